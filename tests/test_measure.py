# ==================================================================
# test_measure.py  Step bench figures from synthetic waveforms
# ==================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from bedcol import measure

from conftest import CASES, ROOT

TIMES = {
    "period":          1e-6,
    "dark_start":      3e-6,
    "full_start":      4e-6,
    "long_dark_start": 6e-6,
    "long_full_start": 11.5e-6,
    "signal_at":       469e-9,
    "phi2_start":      480e-9,
    "reset_at":        989e-9,
    "long_reset_at":   5489e-9,
}
VREF = 0.63
DARK = 0.45
STEP = 0.150
TIME = np.linspace(0, 17e-6, 34001)


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def settling(start, initial, final, tau):
    """Exponential from initial to final beginning at start."""
    shape = np.where(TIME < start, 0.0, 1 - np.exp(-(TIME - start).clip(0) / tau))
    return initial + (final - initial) * shape


def run(gain=2.0, dvcol=STEP, tau_dark=40e-9, tau_full=40e-9, vdd_ua=1.0, pixel_ua=0.5, vref_ua=0.0):
    """A bench run with an ideal column, an output of the given gain and constant currents."""
    col = np.full_like(TIME, DARK)
    out = np.full_like(TIME, VREF)
    for start in (TIMES["full_start"], TIMES["long_full_start"]):
        signal = (TIME >= start) & (TIME < start + TIMES["phi2_start"])
        col[signal] = DARK - dvcol
    # each phi2 starts where the output travels the full 300 mV
    for start, tau, level in ((TIMES["dark_start"], 1e-12, VREF), (TIMES["full_start"], 1e-12, VREF - gain * dvcol),
                              (TIMES["long_dark_start"], tau_dark, VREF),
                              (TIMES["long_full_start"], tau_full, VREF - gain * dvcol)):
        phi2 = start + TIMES["phi2_start"]
        stop = start + (TIMES["long_reset_at"] if start >= TIMES["long_dark_start"] else TIMES["reset_at"]) + 1e-9
        window = (TIME >= phi2) & (TIME <= stop)
        initial = level - 2 * STEP if level == VREF else level + 2 * STEP
        out[window] = settling(phi2, initial, level, tau)[window]
    return {
        "time":    TIME,
        "v(out)":  out,
        "v(col)":  col,
        "i(vdd)":  np.full_like(TIME, -vdd_ua * 1e-6),
        "i(vpix)": np.full_like(TIME, -pixel_ua * 1e-6),
        "i(vrst)": np.zeros_like(TIME),
        "i(vref)": np.full_like(TIME, -vref_ua * 1e-6),
    }


def write_run(folder, columns, times=TIMES):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / "step_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "step_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in times.items()))
    return folder


def figures(result):
    return dict(line.split(" = ") for line in result.lines())


# ------------------------------------------------------------------
# Gain error
# ------------------------------------------------------------------

def test_inverting_stage_with_small_error():
    assert measure.gain_error_pct(-2 * STEP * 0.955, STEP) == pytest.approx(4.5)


def test_inverting_stage_with_both_signs_flipped():
    assert measure.gain_error_pct(2 * STEP * 0.955, -STEP) == pytest.approx(4.5)


@pytest.mark.parametrize("dvout, dvcol", [(2 * STEP * 0.955, STEP), (-2 * STEP * 0.955, -STEP), (0.0, STEP)])
def test_stage_of_wrong_sign_has_no_figure(dvout, dvcol):
    assert measure.gain_error_pct(dvout, dvcol) is None


def test_gain_error_just_past_limit():
    assert measure.gain_error_pct(-2 * STEP * 0.9499, STEP) > 5
    assert measure.gain_error_pct(-2 * STEP * 0.9501, STEP) < 5


def test_bench_with_wrong_sign_prints_no_gain_error(tmp_path):
    result = measure.step_folder(write_run(tmp_path, run(gain=-2.0)))
    lines = figures(result)
    assert "gain_error_pct" not in lines
    assert "settle_ns" in lines and "idd_ua" in lines
    assert result.notes()


def test_bench_prints_gain_error(tmp_path):
    lines = figures(measure.step_folder(write_run(tmp_path, run(gain=2 * 0.955))))
    assert float(lines["gain_error_pct"]) == pytest.approx(4.5, abs=1e-3)
    assert float(lines["dvcol_mv"]) == pytest.approx(150, abs=1e-3)
    assert float(lines["col_dark_v"]) == pytest.approx(DARK)


# ------------------------------------------------------------------
# Column step
# ------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.9801, 1.0199])
def test_step_just_inside_tolerance_forms_figures(tmp_path, scale):
    lines = figures(measure.step_folder(write_run(tmp_path, run(dvcol=STEP * scale))))
    assert {"gain_error_pct", "settle_ns", "idd_ua"} <= set(lines)


@pytest.mark.parametrize("scale", [0.9799, 1.0201])
def test_step_just_outside_tolerance_forms_no_figure(tmp_path, scale):
    result = measure.step_folder(write_run(tmp_path, run(dvcol=STEP * scale)))
    lines = figures(result)
    assert not {"gain_error_pct", "settle_ns", "idd_ua"} & set(lines)
    assert float(lines["dvcol_mv"]) == pytest.approx(150 * scale, abs=1e-3)
    assert "from full scale" in result.notes()[0]


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def test_unsettled_exponential_reports_its_true_time(tmp_path):
    result = measure.step_folder(write_run(tmp_path, run(tau_full=120e-9)))
    assert result.settle_full_ns > 500
    assert result.settle_full_ns == pytest.approx(120 * math.log(0.3 / 3e-3), rel=2e-3)


@pytest.mark.parametrize("tau_dark, tau_full, worse", [(90e-9, 50e-9, "dark"), (50e-9, 90e-9, "full")])
def test_worse_of_dark_and_full_scale_is_printed(tmp_path, tau_dark, tau_full, worse):
    result = measure.step_folder(write_run(tmp_path, run(tau_dark=tau_dark, tau_full=tau_full)))
    expected = getattr(result, f"settle_{worse}_ns")
    assert result.settle_ns == expected
    assert float(figures(result)["settle_ns"]) == pytest.approx(expected, rel=1e-5)
    assert result.settle_dark_ns != result.settle_full_ns


@pytest.mark.parametrize("error, settled", [(3.01e-3, False), (2.99e-3, True)])
def test_settling_band_edge(error, settled):
    time = np.linspace(0, 1e-6, 1001)
    out = np.where(time < 300e-9, 0.5 + error, 0.5)
    wave = measure.Wave(time, {"v(out)": out})
    found = measure.settle_time(wave, 0.0, 1e-6)
    if settled:
        assert found == 0.0
    else:
        assert found == pytest.approx(300e-9, abs=1e-9)


def test_output_still_moving_at_the_end_reports_the_whole_window():
    time = np.linspace(0, 1e-6, 1001)
    wave = measure.Wave(time, {"v(out)": 0.5 + 0.02 * time / 1e-6})
    assert measure.settle_time(wave, 0.0, 1e-6) == pytest.approx(850e-9, abs=1e-9)


# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------

def test_current_is_averaged_over_whole_periods(tmp_path):
    columns = run(vdd_ua=1.0, pixel_ua=0.5, vref_ua=0.0)
    outside = (TIME > TIMES["dark_start"] - 0.2e-6) & (TIME < TIMES["dark_start"])
    inside = (TIME >= TIMES["full_start"] + 0.2e-6) & (TIME < TIMES["full_start"] + 0.3e-6)
    columns["i(vdd)"][outside] = -50e-6
    columns["i(vdd)"][inside] = -11e-6
    result = measure.step_folder(write_run(tmp_path, columns))
    assert result.idd_dark_ua == pytest.approx(1.5, rel=1e-3)
    assert result.idd_full_ua == pytest.approx(2.5, rel=2e-3)
    assert result.idd_ua == result.idd_full_ua


@pytest.mark.parametrize("period, worse", [("dark_start", "dark"), ("full_start", "full")])
def test_greater_of_dark_and_full_scale_current_is_printed(tmp_path, period, worse):
    columns = run(vdd_ua=1.0, pixel_ua=0.5)
    burst = (TIME >= TIMES[period] + 0.2e-6) & (TIME < TIMES[period] + 0.3e-6)
    columns["i(vdd)"][burst] = -6e-6
    result = measure.step_folder(write_run(tmp_path, columns))
    assert result.idd_dark_ua != pytest.approx(result.idd_full_ua, rel=0.1)
    assert result.idd_ua == getattr(result, f"idd_{worse}_ua")
    assert float(figures(result)["idd_ua"]) == pytest.approx(2.0, rel=2e-3)


@pytest.mark.parametrize("vref_ua", [0.2, -0.2])
def test_reference_charge_adds_in_either_direction(tmp_path, vref_ua):
    result = measure.step_folder(write_run(tmp_path, run(vdd_ua=1.0, pixel_ua=0.5, vref_ua=vref_ua)))
    assert result.idd_ua == pytest.approx(1.7, rel=1e-3)


def test_window_outside_the_run_fails():
    wave = measure.Wave(TIME, {"i(vdd)": np.zeros_like(TIME)})
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.integral(wave, wave["i(vdd)"], 16.5e-6, 17.5e-6)


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

def test_missing_wave_file_fails(tmp_path):
    (tmp_path / "step_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in TIMES.items()))
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.step_folder(tmp_path)


def test_unparsable_wave_line_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wave(CASES / "step_wave_garbled.txt")


def test_short_wave_row_fails():
    with pytest.raises(measure.MeasureError, match="values where the header has"):
        measure.read_wave(CASES / "step_wave_short_row.txt")


def test_too_few_points_fail(tmp_path):
    columns = {name: values[:50] for name, values in run().items()}
    write_run(tmp_path, columns)
    with pytest.raises(measure.MeasureError, match="at least"):
        measure.read_wave(tmp_path / "step_wave.txt")


def test_missing_time_fails():
    with pytest.raises(measure.MeasureError, match="missing long_reset_at"):
        measure.read_values(CASES / "step_times_missing.txt")


def test_garbled_time_fails(tmp_path):
    path = tmp_path / "step_times.txt"
    path.write_text("period = 1e-6\ndark_start 6e-6\n")
    with pytest.raises(measure.MeasureError, match="not 'name = number'"):
        measure.read_values(path)


# ------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------

def _post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    done = _post(write_run(tmp_path, run(gain=2 * 0.955)))
    assert done.returncode == 0
    assert "gain_error_pct = 4.5\n" in done.stdout


def test_post_fails_loudly_on_an_empty_folder(tmp_path):
    done = _post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "no such file" in done.stderr
