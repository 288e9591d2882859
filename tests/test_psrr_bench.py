# ==================================================================
# test_psrr_bench.py  PSRR decks and figures from synthetic runs
# ==================================================================

import math
import re

import numpy as np
import pytest

from bedcol import config as config_file, psrr
from bedcol.measure import MeasureError, Wave

from conftest import CASES, ROOT, run_post

STEP_DECK   = (ROOT / "benches" / "psrr.sp").read_text()
RIPPLE_DECK = (ROOT / "benches" / "psrr_ripple.sp").read_text()

VDD  = 1.2
OUT  = 0.655
STEP_TIMES = {"period": 1e-6, "read_at": 989e-9, "low_periods": 16, "high_periods": 16}
RIPPLE_TIMES = {"period": 1e-6, "read_at": 989e-9, "first_sample": 16, "samples": 1000, "frequency": 1e3}


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def _instants(first, count, times):
    return (first + np.arange(count)) * times["period"] + times["read_at"]


def _grid(instants, stop):
    """Time points every 100 ns that also hold every sample instant exactly."""
    return np.unique(np.concatenate((np.linspace(0.0, stop, round(stop / 100e-9) + 1), instants)))


def _alternating(time, times):
    """+1 and -1 in turn from period to period, which averages out over any even
    run of periods and holds no 1 kHz component over whole ripple periods."""
    return 1 - 2 * (np.floor(time / times["period"]) % 2)


def step_run(step=10e-3, dvout=200e-6, drift_low=0.0, drift_high=0.0, step_period=16, vdd_scatter=0.0,
             scatter_level=None, times=STEP_TIMES):
    """Supply stepped in phi1 of step_period. The output moves dvout with it, and at
    each level drifts by drift_* per period into its last sample. The supply scatter
    covers both levels, or only the one named by scatter_level."""
    low, high = times["low_periods"], times["high_periods"]
    time = _grid(_instants(0, low + high, times), (low + high) * times["period"])
    period = np.floor(time / times["period"])
    stepped = time >= (step_period + 0.2) * times["period"]
    scattered = {None: np.ones_like(time), "low": ~stepped, "high": stepped}[scatter_level]
    vdd = VDD + step * stepped + vdd_scatter * _alternating(time, times) * scattered
    out = OUT + dvout * stepped
    out += np.where(stepped, drift_high * (period - (low + high - 1)), drift_low * (period - (low - 1)))
    return Wave(time, {"v(out)": out, "v(vdd)": vdd}), dict(times)


def ripple_run(ripple=10e-3, gain=0.02, phase=0.0, frequency=1e3, noise=0.0, out_scatter=0.0,
               vdd_scatter=0.0, times=RIPPLE_TIMES):
    """Sine on the supply from the first sample's period on, and an output that follows
    it with gain and phase, plus fixed-seed noise and scatter that alternates."""
    instants = _instants(times["first_sample"], int(times["samples"]), times)
    time = _grid(instants, instants[-1] + times["period"] / 2)
    start = times["first_sample"] * times["period"]
    angle = 2 * math.pi * frequency * (time - start)
    on = time >= start
    vdd = VDD + ripple * np.sin(angle) * on + vdd_scatter * _alternating(time, times)
    out = OUT + gain * ripple * np.sin(angle + phase) * on + out_scatter * _alternating(time, times)
    out += noise * np.random.default_rng(7).standard_normal(time.size)
    return Wave(time, {"v(out)": out, "v(vdd)": vdd}), dict(times)


def write_folder(folder, run, wave_name, times_name):
    wave, times = run
    rows = np.column_stack([wave.time, wave["v(out)"], wave["v(vdd)"]])
    lines = [" time              v(out)            v(vdd)           "]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / wave_name).write_text("\n".join(lines) + "\n")
    (folder / times_name).write_text("".join(f"{key} = {value}\n" for key, value in times.items()))
    return folder


def figures(result):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in result.lines()))


# ------------------------------------------------------------------
# Ripple form
# ------------------------------------------------------------------

def test_sampled_sine_gives_the_hand_figure():
    # 10 mV on the supply, 200 uV at the output, 100 uV at the input: 40 dB
    result = psrr.ripple_bench(*ripple_run(gain=0.02))
    found = figures(result)
    assert found["psrr_db"] == pytest.approx(40.0, abs=1e-6)
    assert found["ripple_mv"] == pytest.approx(10.0)
    assert found["out_ripple_uv"] == pytest.approx(200.0)


@pytest.mark.parametrize("phase, sense", [(0.0, 1), (math.pi, -1)])
def test_ripple_keeps_the_sense_of_the_output(phase, sense):
    found = figures(psrr.ripple_bench(*ripple_run(gain=0.02, phase=phase)))
    assert found["psrr_db"] == pytest.approx(40.0)
    assert found["out_per_vdd"] == pytest.approx(sense * 0.02)
    assert abs(found["phase_deg"]) == pytest.approx(90 - sense * 90, abs=1e-6)


def test_output_in_quadrature_counts_in_full():
    found = figures(psrr.ripple_bench(*ripple_run(gain=0.02, phase=math.pi / 2)))
    assert found["psrr_db"] == pytest.approx(40.0)
    assert found["phase_deg"] == pytest.approx(90.0)
    assert found["out_per_vdd"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ripple, formed", [(50.1e-3, False), (49.9e-3, True), (0.99e-3, False), (1.01e-3, True)])
def test_ripple_just_past_each_limit(ripple, formed):
    result = psrr.ripple_bench(*ripple_run(ripple=ripple))
    assert ("psrr_db" in figures(result)) == formed
    assert bool(result.notes()) != formed


def test_supply_off_the_ripple_frequency_gives_no_figure():
    result = psrr.ripple_bench(*ripple_run(frequency=1.1e3))
    assert "psrr_db" not in figures(result)
    assert "sine" in result.notes()[0]


def test_output_lost_in_its_scatter_gives_no_figure():
    # 1 uV of ripple under 10 uV rms scatter is about 2 standard errors
    result = psrr.ripple_bench(*ripple_run(gain=1e-4, noise=10e-6))
    assert "psrr_db" not in figures(result)
    assert "standard errors" in result.notes()[0]
    resolved = psrr.ripple_bench(*ripple_run(gain=2e-3, noise=10e-6))
    assert figures(resolved)["psrr_db"] == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("fraction, formed", [(0.0201, False), (0.0199, True)])
def test_supply_scatter_just_past_the_limit(fraction, formed):
    result = psrr.ripple_bench(*ripple_run(vdd_scatter=fraction * 10e-3))
    assert ("psrr_db" in figures(result)) == formed


@pytest.mark.parametrize("errors, formed", [(4.99, False), (5.01, True)])
def test_output_ripple_just_past_the_resolution(errors, formed):
    # The scatter is the residual rms, so the standard error is 10 uV * sqrt(2/1000).
    amplitude = errors * 10e-6 * math.sqrt(2 / 1000)
    result = psrr.ripple_bench(*ripple_run(gain=amplitude / 10e-3, out_scatter=10e-6))
    assert ("psrr_db" in figures(result)) == formed
    assert figures(result)["out_residual_uv"] == pytest.approx(10.0)


def test_samples_that_hold_part_of_a_ripple_period_fail():
    wave, times = ripple_run()
    with pytest.raises(MeasureError, match="whole number"):
        psrr.ripple_bench(wave, dict(times, samples=999))


@pytest.mark.parametrize("samples", [500, 3])
def test_samples_short_of_a_ripple_period_fail(samples):
    wave, times = ripple_run()
    with pytest.raises(MeasureError, match="whole number"):
        psrr.ripple_bench(wave, dict(times, samples=samples))


def test_sine_fit_needs_four_samples():
    with pytest.raises(MeasureError, match="at least 4"):
        psrr.fit_sine([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], 1e3)


def test_samples_past_the_run_fail():
    wave, times = ripple_run()
    with pytest.raises(MeasureError, match="outside the run"):
        psrr.ripple_bench(wave, dict(times, first_sample=17))


# ------------------------------------------------------------------
# Step form
# ------------------------------------------------------------------

@pytest.mark.parametrize("dvout", [200e-6, -200e-6])
def test_step_of_either_sense_gives_the_hand_figure(dvout):
    found = figures(psrr.step_bench(*step_run(dvout=dvout)))
    assert found["psrr_db"] == pytest.approx(40.0)
    assert found["dvout_uv"] == pytest.approx(dvout * 1e6)
    assert found["out_per_vdd"] == pytest.approx(dvout / 10e-3)


def test_falling_supply_gives_the_same_figure():
    found = figures(psrr.step_bench(*step_run(step=-10e-3, dvout=-2e-3)))
    assert found["psrr_db"] == pytest.approx(20.0)
    assert found["out_per_vdd"] == pytest.approx(0.2)


def _drift(fraction, dvout=200e-6):
    """Drift per period that leaves the last two read windows of a level apart by
    fraction of the output step that the bench reads. The last window's mean lies
    1.5 drifts and the one before 5.5 drifts from the last sample."""
    return fraction * dvout / (4 + 1.5 * fraction)


@pytest.mark.parametrize("level", ["drift_low", "drift_high"])
@pytest.mark.parametrize("fraction, formed", [(0.051, False), (0.049, True)])
def test_unsettled_level_just_past_the_limit(level, fraction, formed):
    sign = -1 if level == "drift_low" else 1
    result = psrr.step_bench(*step_run(**{level: sign * _drift(fraction)}))
    assert ("psrr_db" in figures(result)) == formed
    assert figures(result)["unsettled_uv"] == pytest.approx(4 * _drift(fraction) * 1e6, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.03, 0.06), (0.06, 0.03)])
def test_unsettled_level_takes_the_worse_of_the_two(low, high):
    result = psrr.step_bench(*step_run(drift_low=-_drift(low), drift_high=_drift(high)))
    assert "psrr_db" not in figures(result)
    assert figures(result)["unsettled_uv"] == pytest.approx(4 * _drift(0.06) * 1e6, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.01, 0.04), (0.04, 0.01)])
def test_settled_levels_report_the_worse_of_the_two(low, high):
    found = figures(psrr.step_bench(*step_run(drift_low=_drift(low), drift_high=-_drift(high))))
    assert "psrr_db" in found
    assert found["unsettled_uv"] == pytest.approx(4 * _drift(0.04) * 1e6, rel=1e-5)


@pytest.mark.parametrize("step, formed", [(0.99e-3, False), (1.01e-3, True), (-0.99e-3, False)])
def test_supply_step_just_inside_the_lower_limit(step, formed):
    result = psrr.step_bench(*step_run(step=step, dvout=step * 0.02))
    assert ("psrr_db" in figures(result)) == formed


@pytest.mark.parametrize("step, formed", [(50.1e-3, False), (49.9e-3, True), (-50.1e-3, False)])
def test_supply_step_just_past_the_limit(step, formed):
    result = psrr.step_bench(*step_run(step=step, dvout=step * 0.02))
    assert ("psrr_db" in figures(result)) == formed


@pytest.mark.parametrize("step_period", [10, 28])
def test_supply_step_inside_a_read_window_gives_no_figure(step_period):
    result = psrr.step_bench(*step_run(step_period=step_period))
    assert "psrr_db" not in figures(result)
    assert "read window" in result.notes()[0]


@pytest.mark.parametrize("fraction, formed", [(0.0201, False), (0.0199, True)])
def test_supply_scatter_in_the_read_windows_just_past_the_limit(fraction, formed):
    # alternating by +-x gives a spread of 2x
    result = psrr.step_bench(*step_run(vdd_scatter=fraction * 10e-3 / 2))
    assert ("psrr_db" in figures(result)) == formed


@pytest.mark.parametrize("level", ["low", "high"])
@pytest.mark.parametrize("fraction, formed", [(0.0201, False), (0.0199, True)])
def test_supply_scatter_at_either_level_alone_counts(level, fraction, formed):
    result = psrr.step_bench(*step_run(vdd_scatter=fraction * 10e-3 / 2, scatter_level=level))
    assert ("psrr_db" in figures(result)) == formed


def test_output_that_does_not_move_gives_no_figure():
    result = psrr.step_bench(*step_run(dvout=0.0))
    assert "psrr_db" not in figures(result)
    assert result.notes()


@pytest.mark.parametrize("level", ["low_periods", "high_periods"])
def test_levels_too_short_to_read_fail(level):
    wave, times = step_run()
    with pytest.raises(MeasureError, match="at least 8 periods"):
        psrr.step_bench(wave, dict(times, **{level: 7}))


def test_levels_of_eight_periods_are_read():
    times = dict(STEP_TIMES, low_periods=8, high_periods=8)
    found = figures(psrr.step_bench(*step_run(step_period=8, times=times)))
    assert found["psrr_db"] == pytest.approx(40.0)


def test_level_of_part_of_a_period_fails():
    wave, times = step_run()
    with pytest.raises(MeasureError, match="whole number"):
        psrr.step_bench(wave, dict(times, high_periods=15.5))


# ------------------------------------------------------------------
# Files and post script
# ------------------------------------------------------------------

def test_step_folder_reads_the_bench_files(tmp_path):
    write_folder(tmp_path, step_run(), "psrr_wave.txt", "psrr_times.txt")
    assert figures(psrr.step_folder(tmp_path))["psrr_db"] == pytest.approx(40.0)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "psrr_wave.txt").write_text((CASES / "psrr_wave_garbled.txt").read_text())
    (tmp_path / "psrr_times.txt").write_text("".join(f"{k} = {v}\n" for k, v in STEP_TIMES.items()))
    with pytest.raises(MeasureError, match="not a number"):
        psrr.step_folder(tmp_path)


def test_missing_time_fails(tmp_path):
    write_folder(tmp_path, step_run(), "psrr_wave.txt", "psrr_times.txt")
    (tmp_path / "psrr_times.txt").write_text((CASES / "psrr_times_missing.txt").read_text())
    with pytest.raises(MeasureError, match="missing high_periods"):
        psrr.step_folder(tmp_path)


def _ripple_times_file(folder, case):
    (folder / "psrr_ripple_times.txt").write_text((CASES / case).read_text())


@pytest.mark.parametrize("case, message", [("psrr_ripple_times_missing.txt", "missing frequency"),
                                           ("psrr_ripple_times_garbled.txt", "not 'name = number'")])
def test_ripple_times_missing_or_garbled_fail(tmp_path, case, message):
    write_folder(tmp_path, ripple_run(), "psrr_ripple_wave.txt", "psrr_ripple_times.txt")
    _ripple_times_file(tmp_path, case)
    with pytest.raises(MeasureError, match=message):
        psrr.ripple_folder(tmp_path)


def test_garbled_ripple_wave_fails(tmp_path):
    (tmp_path / "psrr_ripple_wave.txt").write_text((CASES / "psrr_wave_garbled.txt").read_text())
    (tmp_path / "psrr_ripple_times.txt").write_text("".join(f"{k} = {v}\n" for k, v in RIPPLE_TIMES.items()))
    with pytest.raises(MeasureError, match="not a number"):
        psrr.ripple_folder(tmp_path)


def test_post_prints_the_ripple_figure(tmp_path):
    done = run_post("psrr_post.py", write_folder(tmp_path, ripple_run(gain=0.02), "psrr_ripple_wave.txt", "psrr_ripple_times.txt"),
                 "ripple")
    assert done.returncode == 0, done.stderr
    assert "psrr_db = 40\n" in done.stdout


def test_post_prints_no_figure_past_a_gate(tmp_path):
    done = run_post("psrr_post.py", write_folder(tmp_path, step_run(step=60e-3), "psrr_wave.txt", "psrr_times.txt"), "step")
    assert done.returncode == 0
    assert "psrr_db" not in done.stdout
    assert "psrr_post: no figure" in done.stdout


def test_post_fails_loudly_on_a_garbled_wave(tmp_path):
    (tmp_path / "psrr_wave.txt").write_text((CASES / "psrr_wave_garbled.txt").read_text())
    (tmp_path / "psrr_times.txt").write_text("".join(f"{k} = {v}\n" for k, v in STEP_TIMES.items()))
    done = run_post("psrr_post.py", tmp_path, "step")
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_post_fails_loudly_on_an_empty_folder(tmp_path):
    for form in ("step", "ripple"):
        done = run_post("psrr_post.py", tmp_path, form)
        assert done.returncode != 0
        assert "no such file" in done.stderr


def test_post_needs_its_form(tmp_path):
    done = run_post("psrr_post.py", tmp_path)
    assert done.returncode != 0


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def _param(deck, name):
    return re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", deck)[1]


def _times(deck):
    return {name: float(value) for name, value in re.findall(r'(?m)^echo "(\w+)\s*=\s*(\S+)"', deck)}


def _section(deck, title):
    return re.search(rf"(?ms)^\* {title}\n\* -+\n(.*?)^\* -+$", deck)[1]


def _seconds(word):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def _tran_stop(deck):
    return _seconds(re.search(r"(?m)^tran \S+ (\S+)", deck)[1])


def test_step_deck_writes_the_step_times():
    assert set(psrr.STEP_KEYS) == set(_times(STEP_DECK))


def test_ripple_deck_writes_the_ripple_times():
    assert set(psrr.RIPPLE_KEYS) == set(_times(RIPPLE_DECK))


@pytest.mark.parametrize("deck", [STEP_DECK, RIPPLE_DECK])
def test_bias_levels_follow_the_configuration(deck):
    sky130 = config_file.load(ROOT / "configs" / "sky130.toml")
    assert float(_param(deck, "vref_v")) == sky130.bias["vref"]
    assert float(_param(deck, "ibias_ua")) == sky130.bias["ibias_ua"]


@pytest.mark.parametrize("title", ["Pixel", "Phases", "Slice"])
def test_both_forms_share_pixel_phases_and_slice(title):
    assert _section(STEP_DECK, title) == _section(RIPPLE_DECK, title)


@pytest.mark.parametrize("deck", [STEP_DECK, RIPPLE_DECK])
def test_only_vdd_carries_the_ripple(deck):
    circuit = deck[:deck.index(".control")].splitlines()[1:]
    users = [line.split()[0] for line in circuit if "ripple" in line and not line.startswith(("*", ".param"))]
    assert users == ["Vdd"]


@pytest.mark.parametrize("deck", [STEP_DECK, RIPPLE_DECK])
def test_read_time_is_the_fall_of_phi2(deck):
    words = re.search(r"(?m)^Vphi2 .*PULSE\(([^)]*)\)", deck)[1].split()
    delay, rise, width = (_seconds(word) for word in (words[2], words[3], words[5]))
    assert delay + rise + width == pytest.approx(_times(deck)["read_at"])


@pytest.mark.parametrize("deck", [STEP_DECK, RIPPLE_DECK])
def test_decks_run_at_the_tight_tolerance(deck):
    assert re.search(r"(?m)^\.options reltol=1e-6$", deck)


def test_supply_steps_in_phi1_of_the_first_high_period():
    times = _times(STEP_DECK)
    words = re.search(r"(?m)^Vdd .*PWL\(([^)]*)\)", STEP_DECK)[1].replace("{", " ").replace("}", " ").split()
    start, stop = _seconds(words[2]), _seconds(words[4])
    first = times["low_periods"] * times["period"]
    assert first < start < stop < first + 464e-9
    assert _tran_stop(STEP_DECK) >= first + (times["high_periods"] - 1) * times["period"] + times["read_at"]


def test_ripple_starts_at_the_first_sample_and_spans_whole_periods():
    times = _times(RIPPLE_DECK)
    words = re.search(r"(?m)^Vdd .*SIN\(([^)]*)\)", RIPPLE_DECK)[1].split()
    assert _seconds(words[2]) == times["frequency"]
    assert _seconds(words[3]) == pytest.approx(times["first_sample"] * times["period"])
    cycles = times["samples"] * times["period"] * times["frequency"]
    assert cycles >= 1 and cycles == round(cycles)
    last = (times["first_sample"] + times["samples"] - 1) * times["period"] + times["read_at"]
    assert _tran_stop(RIPPLE_DECK) >= last


def test_ripple_deck_step_limit_suits_its_length():
    # ngspice stops once the time's resolution reaches about 8 of its least steps
    limit = _seconds(re.search(r"(?m)^tran \S+ \S+ \S+ (\S+)$", RIPPLE_DECK)[1])
    assert np.spacing(_tran_stop(RIPPLE_DECK)) / (1e-11 * limit) < 8


def test_ripple_deck_prints_time_finely_enough_for_its_length():
    # the shortest steps at the phase edges near the end of the run stay apart
    digits = int(re.search(r"(?m)^set numdgt=(\d+)$", RIPPLE_DECK)[1])
    assert 10.0 ** -digits * _tran_stop(RIPPLE_DECK) < 1e-16
