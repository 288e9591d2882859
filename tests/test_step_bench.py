# ==================================================================
# test_step_bench.py  Step deck against the configuration
# ==================================================================

import re

import numpy as np
import pytest

from bedcol import config as config_file, measure

from conftest import ROOT

# The bias edge and phase buffers are an include of the deck.
DECK = (ROOT / "benches" / "step.sp").read_text() + (ROOT / "benches" / "bias.spice").read_text()
NS = 1e-9


def _param(name):
    return float(re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", DECK)[1])


def _wave(source):
    """A phase source as (times in ns, levels in units of its high level)."""
    body = re.search(rf"(?ms)^{source} .*?PWL\((.*?)\)", DECK)[1]
    words = body.replace("+", " ").split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [0.0 if word == "0" else 1.0 for word in words[1::2]]
    return np.array(times), np.array(levels)


def _times():
    lines = re.findall(r'(?m)^echo "(\w+)\s*=\s*(\S+)"', DECK)
    return {name: float(value) for name, value in lines if not value.startswith("$")}


def _falls_within(source, when, reach=2.0):
    """True where the source is high at when and starts to fall within reach ns after it."""
    times, levels = _wave(source)
    level = np.interp(when, times, levels)
    later = np.interp(when + reach, times, levels)
    return level == 1.0 and later < 1.0


def edge_errors(times):
    """Each bench time that is not on the phase edge it names."""
    errors = []
    starts = {"dark_start": "reset_at", "full_start": "reset_at",
              "long_dark_start": "long_reset_at", "long_full_start": "long_reset_at"}
    for key, end in starts.items():
        start = times[key] / NS
        checks = [("az_end_at", "Vphi1e", start + times["az_end_at"] / NS),
                  ("signal_at", "Vphi1", start + times["signal_at"] / NS),
                  (end, "Vphi2", start + times[end] / NS)]
        for name, source, when in checks:
            if not _falls_within(source, when):
                errors.append(f"{name} of {key} is not at the end of {source}")
        phi2 = start + times["phi2_start"] / NS
        wave_times, levels = _wave("Vphi2")
        if not (np.interp(phi2, wave_times, levels) == 0.0 and np.interp(phi2 + 2, wave_times, levels) == 1.0):
            errors.append(f"phi2_start of {key} is not at the rise of Vphi2")
    return errors


@pytest.fixture(scope="module")
def sky130():
    return config_file.load(ROOT / "configs" / "sky130.toml")


# ------------------------------------------------------------------
# Levels and bias mirror
# ------------------------------------------------------------------

def test_bias_levels_follow_the_configuration(sky130):
    assert _param("vref_v") == sky130.bias["vref"]
    assert _param("ibias_ua") == sky130.bias["ibias_ua"]


def _reference(prefix):
    """The units of a reference device: (model, w, l) of each, and its series pairs."""
    lines = re.findall(rf"(?m)^{prefix}_\d+\s+(.*)$", DECK)
    units = []
    for line in lines:
        words = line.split()
        sizes = dict(word.split("=") for word in words if "=" in word)
        units.append((words[:3], (words[4], float(sizes["w"]), float(sizes["l"]))))
    return units


@pytest.mark.parametrize("prefix, role", [("Xrefp", "inv_p"), ("Xrefn", "src_col"), ("Xsinkp", "src_col")])
def test_reference_devices_have_the_ratio_of_one_unit(sky130, prefix, role):
    kit = sky130.kit["devices"]
    size = sky130.sizes[role]
    units = _reference(prefix)
    assert units and all(unit == (kit[size["model"]]["spice"], size["w"], size["l"]) for _, unit in units)
    assert len(units) == sky130.kit["sizing"]["reference_units"]

    # the units form strings from the reference's drain to the rail, with as many
    # strings in parallel as units in each string
    pins = [pin for pin, _ in units]
    rail = {pin[2] for pin in pins if pin[2] in ("vss", "vdd")}
    assert len(rail) == 1
    below = {pin[0]: pin[2] for pin in pins}
    tops = [pin[0] for pin in pins if pin[0] not in {other[2] for other in pins}]
    strings = []
    for top in set(tops):
        starts = [pin for pin in pins if pin[0] == top]
        for start in starts:
            length, node = 1, start[2]
            while node not in rail:
                node, length = below[node], length + 1
            strings.append(length)
    assert len(set(strings)) == 1 and strings[0] == len(strings)


@pytest.mark.parametrize("role", ["inv_p", "src_col"])
def test_mirror_ratio_is_eight_or_more(sky130, role):
    assert sky130.sizes[role]["fingers"] >= 8


def test_bias_block_leaves_the_finger_counts_to_the_sizing():
    # The sizing chooses the inverter PMOS and column source counts, so the bench
    # states none that could go stale.
    assert "whole numbers of the units, as the sizing chooses" in " ".join(DECK.replace("*", " ").split())
    assert not re.search(r"inverter PMOS is \d+", DECK)


# ------------------------------------------------------------------
# Times
# ------------------------------------------------------------------

def test_times_file_names_every_time():
    assert set(measure.TIME_KEYS) <= set(_times())


def test_times_sit_on_their_phase_edges():
    assert edge_errors(_times()) == []


@pytest.mark.parametrize("key, value", [("reset_at", 481e-9), ("signal_at", 1e-9), ("az_end_at", 469e-9),
                                        ("phi2_start", 470e-9)])
def test_time_on_the_wrong_edge_is_found(key, value):
    assert edge_errors(dict(_times(), **{key: value}))


def test_light_falls_before_the_full_scale_periods_only():
    times = _times()
    light, _ = _wave("Vlight")
    for key in ("full_start", "long_full_start"):
        assert round(times[key] / NS) - 1 in {round(point) for point in light}
    dark = times["dark_start"] / NS
    assert not any(dark - 20 < point < dark + times["reset_at"] / NS + 1 for point in light)
