# ==================================================================
# test_offset_bench.py  Offset bench figures and deck
# ==================================================================

import re

import numpy as np
import pytest

from bedcol import config as config_file, measure, offset

from conftest import CASES, ROOT, run_post

SAMPLE = ROOT / "tests" / "fixtures" / "offset_tt_sample_7"

DECK = (ROOT / "benches" / "offset.sp").read_text()
TIMES = {
    "period":         1e-6,
    "previous_start": 4e-6,
    "last_start":     5e-6,
    "signal_at":      469e-9,
    "reset_at":       989e-9,
}
VREF = 0.60
DARK = 0.747
AUTO_ZERO = 0.47
TIME = np.linspace(0, 6e-6, 6001)


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def run(vos_mv=0.0, previous_mv=None, dvcol=0.0):
    """A bench run whose output ends every phi2 at vref - 2 * vos, after sitting at the
    auto-zero level in phi1, and whose column rises by dvcol in every phi2."""
    previous_mv = vos_mv if previous_mv is None else previous_mv
    col = np.full_like(TIME, DARK)
    out = np.full_like(TIME, AUTO_ZERO)
    for period in range(6):
        start = period * 1e-6
        phi1 = (TIME >= start) & (TIME < start + 480e-9)
        col[phi1] = DARK - dvcol
        phi2 = (TIME >= start + 480e-9) & (TIME < start + 1e-6)
        level = vos_mv if period == 5 else previous_mv
        out[phi2] = VREF - 2 * level * 1e-3
    return {"time": TIME, "v(out)": out, "v(col)": col, "v(vref)": np.full_like(TIME, VREF)}


def write_run(folder, columns, times=TIMES):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "offset_wave.txt", table, fmt="%.10e", header=" ".join(names), comments="")
    (folder / "offset_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in times.items()))
    return folder


def figures(result):
    return dict(line.split(" = ") for line in result.lines())


# ------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------

def test_output_below_vref_is_a_positive_offset(tmp_path):
    # 2 mV below vref at the end of phi2, over the nominal gain of 2
    columns = run()
    columns["v(out)"][TIME >= TIMES["previous_start"] + 480e-9] = VREF - 2e-3
    done = run_post("offset_post.py", write_run(tmp_path, columns))
    assert done.returncode == 0
    assert "vos_mv = 1\n" in done.stdout


@pytest.mark.parametrize("vos_mv", [1.7, -1.7, 0.4, -4.5])
def test_offset_keeps_its_sign(tmp_path, vos_mv):
    result = offset.offset_folder(write_run(tmp_path, run(vos_mv)))
    assert result.vos_mv == pytest.approx(vos_mv, abs=1e-9)
    assert float(figures(result)["vos_mv"]) == pytest.approx(vos_mv, rel=1e-6)


def test_nominal_gain_divides_a_broken_loop(tmp_path):
    columns = run()
    columns["v(out)"][:] = 1.2
    result = offset.offset_folder(write_run(tmp_path, columns))
    assert result.vos_mv == pytest.approx(-300.0)


def test_offset_is_read_at_the_end_of_the_last_phi2(tmp_path):
    columns = run(0.5)
    late = TIME > TIMES["last_start"] + TIMES["reset_at"] + 1e-9
    columns["v(out)"][late] = AUTO_ZERO
    result = offset.offset_folder(write_run(tmp_path, columns))
    assert result.vos_mv == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("last, previous", [(0.300, 0.304), (0.304, 0.300)])
def test_drift_over_the_last_period_is_a_magnitude(tmp_path, last, previous):
    result = offset.offset_folder(write_run(tmp_path, run(last, previous)))
    assert result.vos_mv == pytest.approx(last, abs=1e-9)
    assert result.vos_previous_mv == pytest.approx(previous, abs=1e-9)
    assert float(figures(result)["vos_drift_uv"]) == pytest.approx(4.0, rel=1e-6)


# ------------------------------------------------------------------
# Sample read by hand
# ------------------------------------------------------------------

# The rows at 5.989 us and 4.989 us of the sample's wave file read out = 0.66093258 V
# and 0.66093324 V against vref = 0.6 V, so -(out - vref) / 2 is -30.4663 mV and
# -30.4666 mV. The column read 0.75395673 V at 5.469 us and 0.75505405 V at 5.989 us.
def test_sample_matches_its_wave_file_read_by_hand():
    result = offset.offset_folder(SAMPLE)
    assert result.vos_mv == pytest.approx(-30.4663, abs=2e-4)
    assert result.vos_previous_mv == pytest.approx(-30.4666, abs=2e-4)
    assert result.dvcol_mv == pytest.approx(1.0973, abs=2e-4)
    assert result.dark_level_v == pytest.approx(0.753957, abs=1e-6)


def test_sample_post_prints_the_hand_figure(tmp_path):
    for name in ("offset_wave.txt", "offset_times.txt"):
        (tmp_path / name).write_text((SAMPLE / name).read_text())
    done = run_post("offset_post.py", tmp_path)
    assert done.returncode == 0
    assert "vos_mv = -30.4663\n" in done.stdout


# ------------------------------------------------------------------
# Column step
# ------------------------------------------------------------------

def test_dark_level_and_column_step_are_printed(tmp_path):
    lines = figures(offset.offset_folder(write_run(tmp_path, run(0.2, dvcol=1.0e-3))))
    assert float(lines["dark_level_v"]) == pytest.approx(DARK - 1.0e-3)
    assert float(lines["dvcol_mv"]) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("dvcol", [2.99e-3, -2.99e-3])
def test_step_just_inside_the_gate_forms_the_figure(tmp_path, dvcol):
    result = offset.offset_folder(write_run(tmp_path, run(0.2, dvcol=dvcol)))
    assert "vos_mv" in figures(result)
    assert not result.notes()


@pytest.mark.parametrize("dvcol", [3.01e-3, -3.01e-3])
def test_step_just_past_the_gate_forms_no_figure(tmp_path, dvcol):
    folder = write_run(tmp_path, run(0.2, dvcol=dvcol))
    lines = figures(offset.offset_folder(folder))
    assert float(lines["dvcol_mv"]) == pytest.approx(dvcol * 1e3, rel=1e-6)
    assert not {"vos_mv", "vos_previous_mv", "vos_drift_uv"} & set(lines)

    done = run_post("offset_post.py", folder)
    assert done.returncode == 0
    assert "vos_mv" not in done.stdout
    assert "no figure" in done.stdout and "3 mV" in done.stdout


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

def test_missing_wave_file_fails(tmp_path):
    (tmp_path / "offset_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in TIMES.items()))
    with pytest.raises(measure.MeasureError, match="no such file"):
        offset.offset_folder(tmp_path)
    done = run_post("offset_post.py", tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_missing_reference_column_fails(tmp_path):
    columns = run()
    del columns["v(vref)"]
    with pytest.raises(measure.MeasureError, match=r"no column v\(vref\)"):
        offset.offset_folder(write_run(tmp_path, columns))


def test_garbled_wave_line_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wave(CASES / "offset_wave_garbled.txt", offset.WAVE_COLUMNS)


def test_garbled_time_fails():
    with pytest.raises(measure.MeasureError, match="not 'name = number'"):
        measure.read_values(CASES / "offset_times_garbled.txt", offset.TIME_KEYS)


def test_missing_time_fails(tmp_path):
    times = dict(TIMES)
    del times["previous_start"]
    with pytest.raises(measure.MeasureError, match="missing previous_start"):
        offset.offset_folder(write_run(tmp_path, run(), times))


def test_run_that_ends_before_the_read_fails(tmp_path):
    columns = {name: values[TIME < 5.9e-6] for name, values in run().items()}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        offset.offset_folder(write_run(tmp_path, columns))


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def _param(name):
    return float(re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", DECK)[1])


def _wave(source):
    body = re.search(rf"(?ms)^{source} .*?PWL\((.*?)\)", DECK)[1]
    words = body.replace("+", " ").split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [0.0 if word == "0" else 1.0 for word in words[1::2]]
    return np.array(times), np.array(levels)


def _deck_times():
    lines = re.findall(r'(?m)^echo "(\w+)\s*=\s*(\S+)"', DECK)
    return {name: float(value) for name, value in lines}


def _falls_within(source, when, reach=2.0):
    times, levels = _wave(source)
    return np.interp(when, times, levels) == 1.0 and np.interp(when + reach, times, levels) < 1.0


def test_times_file_names_every_time():
    assert set(offset.TIME_KEYS) <= set(_deck_times())


@pytest.mark.parametrize("key", ["previous_start", "last_start"])
def test_samples_sit_at_the_ends_of_their_phases(key):
    times = _deck_times()
    start = times[key] * 1e9
    assert _falls_within("Vphi1", start + times["signal_at"] * 1e9)
    assert _falls_within("Vphi2", start + times["reset_at"] * 1e9)


def test_run_covers_the_last_period():
    stop = float(re.search(r"(?m)^tran \S+ (\S+)u", DECK)[1]) * 1e-6
    times = _deck_times()
    assert times["last_start"] + times["reset_at"] < stop
    assert times["last_start"] - times["previous_start"] == pytest.approx(times["period"])


def test_pixel_is_dark():
    assert _param("iph") == 0
    assert re.search(r"(?m)^Vlight\s+light\s+0\s+0\s*$", DECK)


def test_levels_and_loads_follow_the_step_bench():
    step = (ROOT / "benches" / "step.sp").read_text()
    sky130 = config_file.load(ROOT / "configs" / "sky130.toml")
    assert _param("vref_v") == sky130.bias["vref"]
    assert _param("ibias_ua") == sky130.bias["ibias_ua"]
    for line in ("Cout  out  0 500f", "Ccol  col  0 500f", ".include pixel3t.spice", ".include bias.spice"):
        assert line in DECK and line in step


# ------------------------------------------------------------------
# Steady output
# ------------------------------------------------------------------

@pytest.mark.parametrize("last, previous, formed", [(0.300, 0.349, True), (0.349, 0.300, True),
                                                    (0.300, 0.351, False), (0.351, 0.300, False)])
def test_offset_that_moves_just_past_the_limit_forms_no_figure(tmp_path, last, previous, formed):
    result = offset.offset_folder(write_run(tmp_path, run(last, previous)))
    assert ("vos_mv" in figures(result)) is formed
    assert bool(result.notes()) is not formed


def test_floating_gate_drift_prints_the_reason(tmp_path):
    # the auto-zero switch left out: about 20 mV a period at the output
    done = run_post("offset_post.py", write_run(tmp_path, run(79.0, 69.0)))
    assert done.returncode == 0
    assert "vos_mv" not in done.stdout and "has not settled" in done.stdout
