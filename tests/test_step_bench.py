# ==================================================================
# test_step_bench.py  Step deck against the configuration
# ==================================================================

import re

import pytest

from bedcol import config as config_file, measure

from conftest import ROOT

DECK = (ROOT / "benches" / "step.sp").read_text()


def _param(name):
    return float(re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", DECK)[1])


def _device(name):
    words = re.search(rf"(?m)^{name}\s+(.*)$", DECK)[1].split()
    sizes = dict(word.split("=") for word in words if "=" in word)
    return words[4], float(sizes["w"]), float(sizes["l"])


def _points(source):
    body = re.search(rf"(?ms)^{source} .*?PWL\((.*?)\)", DECK)[1]
    words = body.replace("+", " ").split()
    return {round(float(time.rstrip("n"))) for time in words[0::2] if time != "0"}


def _times():
    lines = re.findall(r'(?m)^echo "(\w+)\s*=\s*(\S+)"', DECK)
    return {name: float(value) for name, value in lines if not value.startswith("$")}


@pytest.fixture(scope="module")
def sky130():
    return config_file.load(ROOT / "configs" / "sky130.toml")


def test_bias_levels_follow_the_configuration(sky130):
    assert _param("vref_v") == sky130.bias["vref"]
    assert _param("ibias_ua") == sky130.bias["ibias_ua"]


def test_reference_devices_match_the_slice(sky130):
    kit = sky130.kit["devices"]
    model, _, length = _device("Xrefp")
    assert (model, length) == (kit[sky130.sizes["inv_p"]["model"]]["spice"], sky130.sizes["inv_p"]["l"])
    model, _, length = _device("Xrefn")
    assert (model, length) == (kit[sky130.sizes["src_col"]["model"]]["spice"], sky130.sizes["src_col"]["l"])


def test_times_file_matches_the_phases():
    times = _times()
    assert set(measure.TIME_KEYS) <= set(times)
    phi1, phi2, light = _points("Vphi1"), _points("Vphi2"), _points("Vlight")
    for key, end in (("dark_start", "reset_at"), ("full_start", "reset_at"),
                     ("long_dark_start", "long_reset_at"), ("long_full_start", "long_reset_at")):
        start = times[key] * 1e9
        assert round(start + times["signal_at"] * 1e9) in phi1
        assert round(start + times["phi2_start"] * 1e9) in phi2
        assert round(start + times[end] * 1e9) in phi2
    for key in ("full_start", "long_full_start"):
        assert round(times[key] * 1e9) - 1 in light
    dark = times["dark_start"] * 1e9
    assert not any(dark - 20 < point < dark + times["reset_at"] * 1e9 + 1 for point in light)
