# ==================================================================
# test_measure.py  Step bench figures from synthetic waveforms
# ==================================================================

import math

import numpy as np
import pytest

from bedcol import measure

from conftest import CASES, run_post

TIMES = {
    "period":          1e-6,
    "dark_start":      3e-6,
    "full_start":      4e-6,
    "long_dark_start": 6e-6,
    "long_full_start": 11.5e-6,
    "az_end_at":       464e-9,
    "signal_at":       469e-9,
    "phi2_start":      480e-9,
    "reset_at":        989e-9,
    "long_reset_at":   5489e-9,
}
VREF = 0.63
DARK = 0.45
STEP = 0.150
VDSAT = 0.10
TIME = np.linspace(0, 17e-6, 34001)
PERIODS = (("dark_start", False, False), ("full_start", True, False),
           ("long_dark_start", False, True), ("long_full_start", True, True))


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def settling(start, initial, final, tau):
    """Exponential from initial to final beginning at start."""
    shape = np.where(TIME < start, 0.0, 1 - np.exp(-(TIME - start).clip(0) / tau))
    return initial + (final - initial) * shape


def run(gain=2.0, gain_settled=None, dvcol=STEP, dark_step=0.0, tau_dark=40e-9, tau_full=40e-9,
        vdd_ua=1.0, sink_ua=0.5, vref_ua=0.0, drift_mv_per_us=0.0):
    """A bench run with an ideal column, an output of the given gain and constant currents.

    In every period the column sits dark_step below its reset level during phi1, and a
    further dvcol in the full-scale periods, so the CDS step between them is dvcol. The
    long repeats settle at gain_settled where it is given."""
    gain_settled = gain if gain_settled is None else gain_settled
    col = np.full_like(TIME, DARK)
    out = np.full_like(TIME, VREF)
    for key, full, long in PERIODS:
        start = TIMES[key]
        drop = dark_step + (dvcol if full else 0.0)
        signal = (TIME >= start) & (TIME < start + TIMES["phi2_start"])
        col[signal] = DARK - drop

        # each phi2 starts 300 mV from where it ends
        level = VREF - (gain_settled if long else gain) * drop
        tau = (tau_full if full else tau_dark) if long else 1e-12
        phi2 = start + TIMES["phi2_start"]
        stop = start + (TIMES["long_reset_at"] if long else TIMES["reset_at"]) + 1e-9
        window = (TIME >= phi2) & (TIME <= stop)
        initial = level - 2 * STEP if not full else level + 2 * STEP
        out[window] = settling(phi2, initial, level, tau)[window]

    if drift_mv_per_us:
        phi2 = TIMES["long_dark_start"] + TIMES["phi2_start"]
        window = (TIME >= phi2) & (TIME < TIMES["long_full_start"])
        col[window] += drift_mv_per_us * 1e-3 * (TIME[window] - phi2) / 1e-6
    return {
        "time":       TIME,
        "v(out)":     out,
        "v(col)":     col,
        "i(vdd)":     np.full_like(TIME, -vdd_ua * 1e-6),
        "i(vcolumn)": np.full_like(TIME, sink_ua * 1e-6),
        "i(vref)":    np.full_like(TIME, -vref_ua * 1e-6),
        "vdsat_sink": np.full_like(TIME, VDSAT),
        "v(xdut.x)":  np.full_like(TIME, VREF),
        "v(xdut.gn)": np.full_like(TIME, 0.50),
        "v(xdut.gp)": np.full_like(TIME, 0.62),
        "i(vpix)":    np.full_like(TIME, -0.7e-6),
        "v(xpixel.pd)": col + 0.6,
        "v(col_kit)": col - 0.001,
        "v(xkit.pd)": col + 0.599,
    }


def write_run(folder, columns, times=TIMES):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / "step_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "step_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in times.items()))
    (folder / "step_pixel.txt").write_text("junction_ff = 8.84\n")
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
    assert not {"gain_error_pct", "gain_error_end_pct", "gain_error_settled_pct"} & set(lines)
    assert "settle_ns" in lines and "idd_ua" in lines
    assert result.notes()


def test_bench_prints_gain_error(tmp_path):
    lines = figures(measure.step_folder(write_run(tmp_path, run(gain=2 * 0.955))))
    assert float(lines["gain_error_pct"]) == pytest.approx(4.5, abs=1e-3)
    assert float(lines["dvcol_mv"]) == pytest.approx(150, abs=1e-3)
    assert float(lines["col_dark_v"]) == pytest.approx(DARK)


def test_dark_step_is_subtracted(tmp_path):
    # With the dark period's own 40 mV step, the full-scale period moves the column by
    # 190 mV. Dropping the dark subtraction from either the column or the output step
    # moves these figures.
    lines = figures(measure.step_folder(write_run(tmp_path, run(gain=2 * 0.97, dark_step=0.040))))
    assert float(lines["dvcol_mv"]) == pytest.approx(150, abs=1e-3)
    assert float(lines["dvout_mv"]) == pytest.approx(-2 * 0.97 * 150, abs=1e-3)
    assert float(lines["gain_error_end_pct"]) == pytest.approx(3.0, abs=1e-3)
    assert float(lines["gain_error_settled_pct"]) == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("end, settled, worse", [(2 * 0.99, 2 * 0.96, "settled"), (2 * 0.96, 2 * 0.99, "end")])
def test_greater_of_end_and_settled_gain_error(tmp_path, end, settled, worse):
    result = measure.step_folder(write_run(tmp_path, run(gain=end, gain_settled=settled)))
    lines = figures(result)
    assert float(lines["gain_error_pct"]) == pytest.approx(4.0, abs=1e-3)
    assert float(lines[f"gain_error_{worse}_pct"]) == pytest.approx(4.0, abs=1e-3)
    assert result.gain_error_end_pct != pytest.approx(result.gain_error_settled_pct, abs=1)


def test_settled_error_cancelled_at_the_end_of_phi2_is_reported(tmp_path):
    # The short periods read an ideal gain because an unsettled tail cancels the static
    # error there; the long repeats show the 1.5 % that the output settles to.
    result = measure.step_folder(write_run(tmp_path, run(gain=2.0, gain_settled=2 * 0.985)))
    lines = figures(result)
    assert float(lines["gain_error_end_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(lines["gain_error_pct"]) == pytest.approx(1.5, abs=1e-3)


# ------------------------------------------------------------------
# Column step
# ------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.9801, 1.0199])
def test_step_just_inside_tolerance_forms_figures(tmp_path, scale):
    lines = figures(measure.step_folder(write_run(tmp_path, run(dvcol=STEP * scale))))
    assert {"gain_error_pct", "settle_ns", "idd_ua", "dark_drift_mv_per_us", "sink_headroom_mv"} <= set(lines)


@pytest.mark.parametrize("scale", [0.9799, 1.0201])
def test_step_just_outside_tolerance_forms_no_figure(tmp_path, scale):
    result = measure.step_folder(write_run(tmp_path, run(dvcol=STEP * scale)))
    lines = figures(result)
    assert not {"gain_error_pct", "settle_ns", "idd_ua", "dark_drift_mv_per_us", "sink_headroom_mv"} & set(lines)
    assert float(lines["dvcol_mv"]) == pytest.approx(150 * scale, abs=1e-3)
    assert "from full scale" in result.notes()[0]


def test_long_repeat_step_off_full_scale_forms_no_figure(tmp_path):
    columns = run()
    start = TIMES["long_full_start"]
    signal = (TIME >= start) & (TIME < start + TIMES["phi2_start"])
    columns["v(col)"][signal] += 0.004
    result = measure.step_folder(write_run(tmp_path, columns))
    assert "gain_error_pct" not in figures(result)
    assert "long repeats" in result.notes()[0]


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


def test_settling_band_edge():
    time = np.linspace(0, 1e-6, 1001)
    wave = measure.Wave(time, {"v(out)": np.where(time < 300e-9, 0.5 + 3.01e-3, 0.5)})
    assert measure.settle_time(wave, 0.0, 1e-6) == pytest.approx(300e-9, abs=1e-9)


def test_output_that_never_leaves_the_band_has_no_settling_time():
    time = np.linspace(0, 1e-6, 1001)
    wave = measure.Wave(time, {"v(out)": np.where(time < 300e-9, 0.5 + 2.99e-3, 0.5)})
    assert measure.settle_time(wave, 0.0, 1e-6) is None


def test_stuck_output_prints_no_settling_figure(tmp_path):
    columns = run()
    start = TIMES["long_full_start"] + TIMES["phi2_start"]
    window = (TIME >= start) & (TIME <= TIMES["long_full_start"] + TIMES["long_reset_at"] + 1e-9)
    columns["v(out)"][window] = columns["v(out)"][window][-1]
    result = measure.step_folder(write_run(tmp_path, columns))
    lines = figures(result)
    assert "settle_dark_ns" in lines
    assert not {"settle_full_ns", "settle_ns"} & set(lines)
    assert any("never left" in note for note in result.notes())


def test_output_still_moving_at_the_end_reports_the_whole_window():
    time = np.linspace(0, 1e-6, 1001)
    wave = measure.Wave(time, {"v(out)": 0.5 + 0.02 * time / 1e-6})
    assert measure.settle_time(wave, 0.0, 1e-6) == pytest.approx(850e-9, abs=1e-9)


# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------

def test_current_is_averaged_over_whole_periods(tmp_path):
    columns = run(vdd_ua=1.0, sink_ua=0.5, vref_ua=0.0)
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
    columns = run(vdd_ua=1.0, sink_ua=0.5)
    burst = (TIME >= TIMES[period] + 0.2e-6) & (TIME < TIMES[period] + 0.3e-6)
    columns["i(vdd)"][burst] = -6e-6
    result = measure.step_folder(write_run(tmp_path, columns))
    assert result.idd_dark_ua != pytest.approx(result.idd_full_ua, rel=0.1)
    assert result.idd_ua == getattr(result, f"idd_{worse}_ua")
    assert float(figures(result)["idd_ua"]) == pytest.approx(2.0, rel=2e-3)


@pytest.mark.parametrize("vref_ua", [0.2, -0.2])
def test_reference_charge_adds_in_either_direction(tmp_path, vref_ua):
    result = measure.step_folder(write_run(tmp_path, run(vdd_ua=1.0, sink_ua=0.5, vref_ua=vref_ua)))
    assert result.idd_ua == pytest.approx(1.7, rel=1e-3)


def test_pixel_supply_spike_leaves_the_current_unchanged(tmp_path):
    columns = run(vdd_ua=1.0, sink_ua=0.5)
    reset = (TIME >= TIMES["full_start"] + 481e-9) & (TIME < TIMES["full_start"] + 496e-9)
    columns["i(vpix)"][reset] = -40e-6
    spiked = measure.step_folder(write_run(tmp_path, columns))
    assert spiked.idd_full_ua == pytest.approx(1.5, rel=1e-3)


def test_sink_current_is_counted(tmp_path):
    columns = run(vdd_ua=1.0, sink_ua=0.5)
    burst = (TIME >= TIMES["full_start"] + 0.2e-6) & (TIME < TIMES["full_start"] + 0.3e-6)
    columns["i(vcolumn)"][burst] = 6.5e-6
    result = measure.step_folder(write_run(tmp_path, columns))
    assert result.idd_full_ua == pytest.approx(2.1, rel=2e-3)


def test_window_outside_the_run_fails():
    wave = measure.Wave(TIME, {"i(vdd)": np.zeros_like(TIME)})
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.integral(wave, wave["i(vdd)"], 16.5e-6, 17.5e-6)


# ------------------------------------------------------------------
# Dark drift and sink headroom
# ------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.029, 0.031, -0.031])
def test_dark_drift_is_read_as_a_magnitude(tmp_path, slope):
    result = measure.step_folder(write_run(tmp_path, run(drift_mv_per_us=slope)))
    assert result.dark_drift_mv_per_us == pytest.approx(abs(slope), rel=1e-3)


def test_drift_of_the_full_scale_repeat_is_not_read(tmp_path):
    columns = run()
    start = TIMES["long_full_start"] + TIMES["phi2_start"]
    window = TIME >= start
    columns["v(col)"][window] += 0.05e-3 * (TIME[window] - start) / 1e-6
    result = measure.step_folder(write_run(tmp_path, columns))
    assert result.dark_drift_mv_per_us == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("margin", [0.001, -0.001])
def test_sink_headroom_at_the_lowest_column_level(tmp_path, margin):
    columns = run()
    lowest = DARK - STEP
    columns["vdsat_sink"][:] = lowest - margin
    result = measure.step_folder(write_run(tmp_path, columns))
    assert result.sink_headroom_mv == pytest.approx(margin * 1e3, abs=1e-6)


def test_headroom_takes_the_saturation_voltage_where_the_column_is_lowest(tmp_path):
    columns = run()
    start = TIMES["full_start"]
    signal = (TIME >= start) & (TIME < start + TIMES["phi2_start"])
    columns["vdsat_sink"][signal] = 0.12
    result = measure.step_folder(write_run(tmp_path, columns))
    assert result.sink_headroom_mv == pytest.approx((DARK - STEP - 0.12) * 1e3, abs=1e-6)


def test_kit_pixel_is_printed_beside_the_bench_pixel(tmp_path):
    columns = run(dark_step=0.010)
    phi2 = TIMES["long_dark_start"] + TIMES["phi2_start"]
    window = (TIME >= phi2) & (TIME < TIMES["long_full_start"])
    columns["v(col_kit)"][window] -= 0.1e-3 * (TIME[window] - phi2) / 1e-6
    lines = figures(measure.step_folder(write_run(tmp_path, columns)))
    assert float(lines["col_dark_kit_v"]) == pytest.approx(DARK - 0.011, abs=1e-6)
    assert float(lines["col_full_kit_v"]) == pytest.approx(DARK - STEP - 0.011, abs=1e-6)
    assert float(lines["dvcol_kit_mv"]) == pytest.approx(150, abs=1e-3)
    assert float(lines["dark_drift_kit_mv_per_us"]) == pytest.approx(0.1, rel=1e-3)
    assert float(lines["dark_drift_mv_per_us"]) == pytest.approx(0.0, abs=1e-9)
    assert float(lines["junction_ff"]) == pytest.approx(8.84)


def test_missing_junction_capacitance_fails(tmp_path):
    write_run(tmp_path, run())
    (tmp_path / "step_pixel.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="missing junction_ff"):
        measure.step_folder(tmp_path)


def test_node_levels_at_the_end_of_auto_zero(tmp_path):
    columns = run()
    at = TIMES["full_start"] + TIMES["az_end_at"]
    columns["v(xdut.gn)"] = np.where(TIME < at + 2e-9, 0.55, 0.40)
    lines = figures(measure.step_folder(write_run(tmp_path, columns)))
    assert float(lines["gn_phi1_v"]) == pytest.approx(0.55, abs=1e-3)
    assert float(lines["x_phi1_v"]) == pytest.approx(VREF)


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

def test_missing_wave_file_fails(tmp_path):
    (tmp_path / "step_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in TIMES.items()))
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.step_folder(tmp_path)


def test_missing_wave_column_fails(tmp_path):
    columns = run()
    del columns["vdsat_sink"]
    with pytest.raises(measure.MeasureError, match="no column vdsat_sink"):
        measure.step_folder(write_run(tmp_path, columns))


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

def test_post_prints_figures(tmp_path):
    done = run_post("step_post.py", write_run(tmp_path, run(gain=2 * 0.955)))
    assert done.returncode == 0
    assert "gain_error_pct = 4.5\n" in done.stdout


def test_post_fails_loudly_on_an_empty_folder(tmp_path):
    done = run_post("step_post.py", tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "no such file" in done.stderr
