# ==================================================================
# test_startup.py  Start-up bench figures and deck
# ==================================================================

import re

import numpy as np
import pytest

from bedcol import measure, startup

from conftest import CASES, ROOT, run_post

DECK = (ROOT / "benches" / "startup.sp").read_text()
PERIODS = 40
PERIOD = 1e-6
TIMES = {"period": PERIOD, "periods": PERIODS, "signal_at": 469e-9, "reset_at": 989e-9}
DARK_COLUMN = 0.75
STEP = 0.150
DARK_OUT = 0.66
FULL_OUT = DARK_OUT - 2 * STEP
IDD_UA = 2.0
BIAS = {"vbp": 0.70, "vbn": 0.53, "vcp": 0.39, "vcn": 0.67}

# 10 ns points, the first 2 ps in as in a uic run
TIME = np.arange(PERIODS * 100 + 1) * 10e-9
TIME[0] = 2e-12
NUMBER = np.minimum((TIME // PERIOD).astype(int), PERIODS - 1) + 1
OFFSET = TIME - (NUMBER - 1) * PERIOD


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def run(step=STEP):
    """A run that is steady from its first period: dark and full-scale periods alternate,
    the column falls by step in the phi1 of every even period, and out ends each phi2 at
    exactly twice the step below the dark level."""
    full = NUMBER % 2 == 0
    phi1 = OFFSET < 480e-9
    columns = {
        "time":       TIME,
        "v(out)":     np.where(full, DARK_OUT - 2 * step, DARK_OUT),
        "v(col)":     np.where(full & phi1, DARK_COLUMN - step, DARK_COLUMN),
        "i(vdd)":     np.full_like(TIME, -IDD_UA * 1e-6),
        "i(vcolumn)": np.zeros_like(TIME),
        "i(vref)":    np.zeros_like(TIME),
    }
    for line, level in BIAS.items():
        columns[f"v({line})"] = np.full_like(TIME, level)
    return columns


def shift(columns, name, number, amount):
    """Move a signal by amount through the whole of one period."""
    columns[name] = np.where(NUMBER == number, columns[name] + amount, columns[name])
    return columns


def extra_current(columns, number, amount_ua):
    """Raise one period's mean current by amount_ua with a burst from 200 to 300 ns. The
    trapezoid reads its 11 points as 110 ns."""
    burst = (NUMBER == number) & (OFFSET >= 200e-9 - 1e-12) & (OFFSET <= 300e-9 + 1e-12)
    columns["i(vdd)"] = np.where(burst, columns["i(vdd)"] - amount_ua * 1e-6 * PERIOD / 110e-9,
                                 columns["i(vdd)"])
    return columns


def scale_step(columns, number, factor):
    """Scale the column step of one full-scale period."""
    phi1 = (NUMBER == number) & (OFFSET < 480e-9)
    columns["v(col)"] = np.where(phi1, DARK_COLUMN - STEP * factor, columns["v(col)"])
    return columns


def write_run(folder, columns, times=TIMES):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "startup_wave.txt", table, fmt="%.12e", header=" ".join(names), comments="")
    (folder / "startup_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in times.items()))
    return folder


def measured(tmp_path, columns, times=TIMES):
    return startup.startup_folder(write_run(tmp_path, columns, times))


def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.lines())}


# ------------------------------------------------------------------
# Count
# ------------------------------------------------------------------

def test_run_that_never_fails_counts_one(tmp_path):
    lines = figures(measured(tmp_path, run()))
    assert lines["startup_periods"] == 1
    assert lines["steady_dark_v"] == pytest.approx(DARK_OUT)
    assert lines["steady_full_v"] == pytest.approx(FULL_OUT)
    assert lines["dvcol_mv"] == pytest.approx(150)
    assert lines["gain_error_steady_pct"] == pytest.approx(0, abs=1e-9)
    assert lines["idd_steady_ua"] == pytest.approx(IDD_UA)


@pytest.mark.parametrize("amount, count", [(3.01e-3, 13), (-3.01e-3, 13), (2.99e-3, 1), (-2.99e-3, 1)])
def test_out_band(tmp_path, amount, count):
    result = measured(tmp_path, shift(run(), "v(out)", 12, amount))
    assert result.startup_periods == count


@pytest.mark.parametrize("error_pct, count", [(5.01, 13), (4.99, 1)])
def test_gain_error_limit(tmp_path, error_pct, count):
    # A larger column step under the same output step leaves out on its steady level.
    result = measured(tmp_path, scale_step(run(), 12, 1 / (1 - error_pct / 100)))
    assert result.periods[11].gain_error_pct == pytest.approx(error_pct, abs=1e-6)
    assert result.startup_periods == count
    assert result.last_failing("out") == 0


def test_pair_whose_output_moves_with_the_column_fails(tmp_path):
    result = measured(tmp_path, shift(run(), "v(out)", 11, -0.600))
    assert result.periods[10].gain_error_pct is None
    assert result.last_failing("gain") == 12
    assert result.startup_periods == 13


@pytest.mark.parametrize("amount_ua, count", [(1.001, 13), (0.999, 1)])
def test_current_limit(tmp_path, amount_ua, count):
    result = measured(tmp_path, extra_current(run(), 12, amount_ua))
    assert result.periods[11].idd_ua == pytest.approx(IDD_UA + amount_ua, abs=1e-6)
    assert result.startup_periods == count


@pytest.mark.parametrize("line", list(BIAS))
@pytest.mark.parametrize("amount, count", [(1.001e-3, 13), (-1.001e-3, 13), (0.999e-3, 1)])
def test_bias_line_band(tmp_path, line, amount, count):
    result = measured(tmp_path, shift(run(), f"v({line})", 12, amount))
    assert result.startup_periods == count
    assert figures(result)[f"last_failing_{line}"] == (12 if count > 1 else 0)


def test_period_that_holds_by_chance_is_not_the_end(tmp_path):
    columns = run()
    for number in list(range(1, 21)) + [23]:
        shift(columns, "v(out)", number, 0.010)
    result = measured(tmp_path, columns)
    assert not result.periods[20].failures and not result.periods[21].failures
    assert result.startup_periods == 24


@pytest.mark.parametrize("early, late", [("v(out)", "v(vcp)"), ("v(vcp)", "v(out)")])
def test_last_failing_period_in_either_order(tmp_path, early, late):
    columns = shift(shift(run(), early, 5, 0.004), late, 15, 0.004)
    result = measured(tmp_path, columns)
    assert result.startup_periods == 16
    assert result.last_failing(early[2:-1]) == 5
    assert result.last_failing(late[2:-1]) == 15


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_greatest_steady_current_is_printed(tmp_path, first, second):
    columns = extra_current(extra_current(run(), PERIODS - 3, first), PERIODS - 1, second)
    assert figures(measured(tmp_path, columns))["idd_steady_ua"] == pytest.approx(IDD_UA + 0.4, abs=1e-6)


# ------------------------------------------------------------------
# Steady end
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, spread, steady",
                         [("v(out)", 0.31e-3, False), ("v(out)", 0.29e-3, True),
                          ("v(vcn)", 0.11e-3, False), ("v(vcn)", 0.09e-3, True)])
def test_end_that_is_not_steady_forms_no_figure(tmp_path, name, spread, steady):
    result = measured(tmp_path, shift(run(), name, PERIODS, spread))
    assert ("startup_periods" in figures(result)) == steady
    assert bool(result.notes()) != steady


def test_failing_period_in_the_steady_end_forms_no_figure(tmp_path):
    result = measured(tmp_path, extra_current(run(), PERIODS, 1.5))
    assert "startup_periods" not in figures(result)
    assert "does not end inside the run" in result.notes()[0]


@pytest.mark.parametrize("factor, formed", [(0.9799, False), (1.0201, False), (0.9801, True), (1.0199, True)])
def test_steady_column_step_off_full_scale_forms_no_figure(tmp_path, factor, formed):
    result = measured(tmp_path, run(step=STEP * factor))
    assert ("startup_periods" in figures(result)) == formed
    assert figures(result)["dvcol_mv"] == pytest.approx(150 * factor)


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

def test_missing_wave_file_fails(tmp_path):
    write_run(tmp_path, run())
    (tmp_path / "startup_wave.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        startup.startup_folder(tmp_path)


def test_missing_bias_line_fails(tmp_path):
    columns = run()
    del columns["v(vcp)"]
    with pytest.raises(measure.MeasureError, match=r"no column v\(vcp\)"):
        measured(tmp_path, columns)


def test_garbled_wave_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wave(CASES / "startup_wave_garbled.txt", startup.WAVE_COLUMNS)


def test_missing_time_fails():
    with pytest.raises(measure.MeasureError, match="missing periods"):
        measure.read_values(CASES / "startup_times_missing.txt", startup.TIME_KEYS)


@pytest.mark.parametrize("periods", [28, 41, 40.5])
def test_too_few_or_unpaired_periods_fail(tmp_path, periods):
    with pytest.raises(measure.MeasureError, match="even number"):
        measured(tmp_path, run(), dict(TIMES, periods=periods))


def test_run_shorter_than_its_periods_fails(tmp_path):
    columns = {name: values[TIME < 38.5e-6] for name, values in run().items()}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measured(tmp_path, columns)


def test_run_that_starts_late_fails(tmp_path):
    columns = run()
    columns["time"] = np.where(TIME < 1e-9, 5e-9, TIME)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measured(tmp_path, columns)


def test_post_prints_the_count(tmp_path):
    done = run_post("startup_post.py", write_run(tmp_path, shift(run(), "v(out)", 7, 0.005)))
    assert done.returncode == 0
    assert "startup_periods = 8\n" in done.stdout


def test_post_fails_loudly_on_an_empty_folder(tmp_path):
    done = run_post("startup_post.py", tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "no such file" in done.stderr


# ------------------------------------------------------------------
# Against the step bench
# ------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["dark", "full"])
@pytest.mark.parametrize("difference, held", [(2.99e-3, True), (-2.99e-3, True), (3.01e-3, False), (-3.01e-3, False)])
def test_step_bench_levels_band(tmp_path, kind, difference, held):
    step = {"dark": DARK_OUT, "full": FULL_OUT}
    step[kind] += difference
    assert startup.against_step_bench(measured(tmp_path, run()), step)[1] == held


def test_unsteady_run_is_not_held_against_the_step_bench(tmp_path):
    result = measured(tmp_path, shift(run(), "v(out)", PERIODS, 0.001))
    assert startup.against_step_bench(result, {"dark": DARK_OUT, "full": FULL_OUT})[1] is False


def test_step_bench_dark_level_follows_its_full_scale_period(tmp_path):
    times = {"period": 1e-6, "dark_start": 3e-6, "full_start": 4e-6, "long_dark_start": 6e-6,
             "long_full_start": 11.5e-6, "az_end_at": 464e-9, "signal_at": 469e-9,
             "phi2_start": 480e-9, "reset_at": 989e-9, "long_reset_at": 5489e-9}
    time = np.linspace(0, 17e-6, 1701)
    out = np.select([time < 4e-6, time < 5e-6, time < 6e-6], [0.655, 0.360, 0.657], 0.5)
    np.savetxt(tmp_path / "step_wave.txt", np.column_stack([time, out]), header="time v(out)", comments="")
    (tmp_path / "step_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in times.items()))
    assert startup.step_bench_levels(tmp_path) == pytest.approx({"dark": 0.657, "full": 0.360})


def test_comparison_fails_without_a_step_run(tmp_path):
    write_run(tmp_path, run())
    assert startup.main([str(tmp_path), str(tmp_path / "missing")]) == 1


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def _pulse(source):
    """(initial, pulsed, delay, rise, fall, width, period) of a PULSE source, in s."""
    words = re.search(rf"(?m)^{source}\s+\S+\s+\S+\s+PULSE\((.*?)\)", DECK)[1].split()
    scale = {"n": 1e-9, "u": 1e-6}
    return [float(word.rstrip("nu")) * scale.get(word[-1], 1.0) for word in words]


def _level(source, time):
    initial, pulsed, delay, rise, fall, width, period = _pulse(source)
    offset = (time - delay) % period
    if offset < rise:
        return initial + (pulsed - initial) * offset / rise
    if offset <= rise + width:
        return pulsed
    if offset < rise + width + fall:
        return pulsed + (initial - pulsed) * (offset - rise - width) / fall
    return initial


def _times():
    return {name: float(value) for name, value in re.findall(r'(?m)^echo "(\w+)\s*=\s*([-\d.e]+)"', DECK)}


def test_read_times_sit_at_the_end_of_their_phases():
    times = _times()
    for source, at in (("Vphi1_unit", "signal_at"), ("Vphi2_unit", "reset_at")):
        assert _level(source, times[at]) > 0.99 and _level(source, times[at] + 1.5e-9) == 0


def test_light_falls_before_the_even_periods_only():
    for number in range(1, 9):
        start = (number - 1) * PERIOD
        lit = any(_level("Vlight", start - gap * 1e-9) > 0 for gap in range(1, 11))
        assert lit == (number % 2 == 0 and number > 1)


def test_run_covers_its_periods():
    stop = re.search(r"(?m)^tran \S+ (\d+)u \S+ \S+ uic$", DECK)[1]
    assert float(stop) == _times()["periods"] >= startup.MIN_PERIODS
