# ==================================================================
# test_noise.py  Noise sources, windows and bench figures
# ==================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from bedcol import noise
from bedcol.equations import BOLTZMANN

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def netlist():
    text = (CASES / "noise_slice.spice").read_text()
    return noise.classify(noise.read_netlist(text, "col_slice"))


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def test_roles_follow_gate_and_channel_in_either_order(netlist):
    roles = {device.name: device.role for device in netlist.transistors}
    assert roles["X2"] == roles["X3"] == "sw_az_n"
    assert roles["X14"] == "inv_n"
    assert roles["X9"] == "sw_f2_p"


def test_node_capacitance_by_hand(netlist):
    # Cs 2 x 25 um2, Cf 25 um2 at 2 fF/um2 and 2 fF of wiring
    assert noise.node_capacitance(netlist, "x") == pytest.approx(100e-15 + 50e-15 + 40e-15 + 40e-15 + 2e-15)
    assert noise.node_capacitance(netlist, "fo") == pytest.approx(51e-15)


def test_unknown_transistor_is_refused():
    text = (CASES / "noise_slice.spice").read_text().replace("X14 nc gn vss", "X14 nc gp vss")
    with pytest.raises(noise.NoiseError, match="no role"):
        noise.classify(noise.read_netlist(text, "col_slice"))


def test_missing_role_is_refused():
    lines = [line for line in (CASES / "noise_slice.spice").read_text().splitlines() if not line.startswith("X10 ")]
    with pytest.raises(noise.NoiseError, match="src_col"):
        noise.classify(noise.read_netlist("\n".join(lines), "col_slice"))


def test_missing_cell_and_garbled_capacitor_fail():
    with pytest.raises(noise.NoiseError, match="no subcircuit"):
        noise.read_netlist("* empty\n", "col_slice")
    text = (CASES / "noise_slice.spice").read_text().replace("Cw0 x vss 2f", "Cw0 x vss two")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_netlist(text, "col_slice")


# ------------------------------------------------------------------
# Steps and amplitudes
# ------------------------------------------------------------------

def test_amplitude_of_a_resistor_by_hand():
    density = 4 * BOLTZMANN * 300 * 1e3          # 1 kohm at 300 K, V^2/Hz
    assert noise.amplitude(density, 1e-9) == pytest.approx(math.sqrt(density / 2e-9))
    assert noise.amplitude(2 * density, 1e-9) / noise.amplitude(density, 1e-9) == pytest.approx(math.sqrt(2))


def test_time_step_passes_keep_and_no_more():
    corner = 50e6
    step = noise.time_step(corner)
    assert noise.passed_share(step, corner) >= noise.KEEP
    assert noise.passed_share(1.05 * step, corner) < noise.KEEP + 0.01
    # a faster pole needs a finer step
    assert noise.time_step(2 * corner) < step


def test_rms_is_raised_by_the_share_its_step_passes():
    # A step of 0.1 us through a 1 MHz pole: the share integrated apart by
    # quadrature over the whole axis, where passed_share stops at 200 times
    # the corner, which leaves 0.3 % of the pole's variance out.
    source = noise.Source("x_switch", "x_switch", "series", "X0", "vref", "", 1e-16, 1e6, step=1e-7)
    apart = quad(lambda x: np.sinc(0.1 * x) ** 4 / (1 + x * x), 0, 2000, limit=2000)[0] / (math.pi / 2)
    assert apart == pytest.approx(0.762, abs=1e-3)
    assert source.share == pytest.approx(apart, abs=5e-3)
    assert source.rms == pytest.approx(math.sqrt(1e-16 / 2e-7) / math.sqrt(apart), rel=5e-3)
    # a step far finer than the pole passes nearly all, and is raised by little
    fine = noise.Source("x_switch", "x_switch", "series", "X0", "vref", "", 1e-16, 1e6, step=1e-10)
    assert fine.rms == pytest.approx(math.sqrt(1e-16 / 2e-10), rel=1e-3)


def test_sized_step_passes_keep_of_the_variance():
    source = noise.Source("az_switch", "az_switch", "series", "X2", "out", "", 1e-16, 4e8)
    assert noise.KEEP <= source.share < noise.KEEP + 0.01


@pytest.mark.parametrize("environment, seed", [
    ({}, 1),
    ({"SIGNOFF_SEED": "7"}, 7),
    ({"SIGNOFF_SEED": "7", "BEDCOL_NOISE_SEED": "31"}, (7, 31)),
    ({"BEDCOL_NOISE_SEED": " 31 "}, (1, 31)),
])
def test_noise_seed_from_the_environment(environment, seed):
    assert noise.noise_seed(environment) == seed


@pytest.mark.parametrize("environment", [{"BEDCOL_NOISE_SEED": "abc"}, {"BEDCOL_NOISE_SEED": ""},
                                         {"BEDCOL_NOISE_SEED": "-3"}, {"SIGNOFF_SEED": "x"}])
def test_garbled_noise_seed_is_refused(environment):
    with pytest.raises(noise.NoiseError, match="whole number"):
        noise.noise_seed(environment)


def test_a_noise_seed_draws_anew_and_none_keeps_the_draw():
    source = _source([(465e-9, 20e-9)])
    _, fixed = source.waveform(3, seed=1)
    _, again = source.waveform(3, seed=noise.noise_seed({}))
    _, new = source.waveform(3, seed=noise.noise_seed({"BEDCOL_NOISE_SEED": "5"}))
    _, other = source.waveform(3, seed=noise.noise_seed({"BEDCOL_NOISE_SEED": "6"}))
    assert np.array_equal(fixed, again)
    assert not np.array_equal(fixed, new)
    assert not np.array_equal(new, other)


def test_bad_step_or_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.amplitude(-1.0, 1e-9)
    with pytest.raises(noise.NoiseError):
        noise.passed_share(0.0, 1e6)


# ------------------------------------------------------------------
# Windows and waveforms
# ------------------------------------------------------------------

def test_windows_end_where_the_noise_is_kept():
    windows = noise.windows_for([465e-9, 990e-9], 10e-9)
    assert windows == [(465e-9, 100e-9), (990e-9, 100e-9)]


def test_a_window_longer_than_its_phase_means_all_the_time():
    assert noise.windows_for([470e-9, 990e-9], 47.1e-9) is None
    assert noise.windows_for([470e-9, 990e-9], 46.9e-9) is not None


def test_a_window_reaching_past_the_period_start_means_all_the_time():
    # the x switch at sf, 27 C, passives low needed 704 ns before 470 ns
    assert noise.windows_for([470e-9], 70.4e-9) is None
    assert noise.windows_for([470e-9], 46.9e-9) == [(470e-9, pytest.approx(469e-9))]


def test_overlapping_or_oversized_windows_fail():
    with pytest.raises(noise.NoiseError, match="overlap"):
        noise.window_times([(470e-9, 100e-9), (500e-9, 100e-9)], 1e-9, 2)
    with pytest.raises(noise.NoiseError, match="does not fit"):
        noise.window_times([(470e-9, 500e-9)], 1e-9, 2)


def test_a_tail_reaching_the_next_window_joins_it():
    # The column source at ff_cold: a step of 26.62 ns and windows of
    # 459 ns ending at 470 and 990 ns. The tail of two steps past 990 ns
    # reached the next period's first window, and the times of the source
    # ran backwards, which stopped ngspice ("breakpoint in the past").
    windows = noise.windows_for([470e-9, 990e-9], 45.9e-9)
    assert windows is not None
    pieces = noise.window_times(windows, 26.62e-9, 3)
    times = np.concatenate(pieces)
    assert np.all(np.diff(times) > 0)
    assert len(pieces) < 3 * len(windows)
    # windows far apart keep a piece each
    assert len(noise.window_times([(465e-9, 20e-9), (990e-9, 20e-9)], 1e-9, 3)) == 6


def _source(windows, step=1e-9, name="az_switch"):
    return noise.Source(name, "az_switch", "series", "X2 X3", "out", "", 1e-16, 1e8, step=step, windows=windows)


def test_waveform_repeats_with_its_seed_and_not_with_another():
    source = _source([(465e-9, 20e-9)])
    times, first = source.waveform(5, seed=7)
    _, again = source.waveform(5, seed=7)
    _, other = source.waveform(5, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.all(np.diff(times) > 0)


def test_sources_of_one_run_draw_apart():
    _, first = _source(None, name="inv_n").waveform(3, seed=1)
    _, second = _source(None, name="inv_p").waveform(3, seed=1)
    assert not np.array_equal(first, second)


def test_window_starts_and_ends_at_zero_and_stays_inside():
    source = _source([(465e-9, 20e-9)])
    times, values = source.waveform(4, seed=1)
    per = times.size // 4
    assert np.all(values[::per] == 0) and np.all(values[per - 1::per] == 0)
    local = times % noise.PERIOD
    assert local.min() >= 445e-9 - 1e-15 and local.max() <= 465e-9 + 2e-9 + 1e-15
    # still at full strength at the end of the window
    assert np.any((local > 463e-9) & (local <= 465e-9) & (values != 0))


def test_nested_steps_share_their_grids():
    sources = [_source(None, step=1.7e-9, name="inv_n"), _source([(465e-9, 20e-9)], step=0.13e-9),
               _source(None, step=50e-9, name="bias_vbn")]
    noise.nest_steps(sources)
    assert sources[1].step == pytest.approx(0.13e-9)
    assert sources[0].step == pytest.approx(0.13e-9 * 8)
    assert sources[2].step == pytest.approx(0.13e-9 * 256)
    inside = lambda times: times[times <= 2 * noise.PERIOD]
    coarse = set(np.round(inside(sources[2].waveform(2, 1)[0]) / 1e-12).astype(int))
    fine = set(np.round(inside(sources[0].waveform(2, 1)[0]) / 1e-12).astype(int))
    assert coarse <= fine


def test_samples_carry_the_sized_rms():
    source = _source(None, step=1e-9)
    _, values = source.waveform(20, seed=3)
    assert np.std(values) == pytest.approx(source.rms, rel=0.02)


def test_pwl_text_starts_at_time_zero():
    text = _source([(465e-9, 5e-9)]).function(2, seed=1)
    assert text.startswith("PWL(\n+ 0 0 ")


# ------------------------------------------------------------------
# Deck and samples
# ------------------------------------------------------------------

def test_deck_periods_from_its_tran_line():
    assert noise.deck_periods("tran 0.2n 103u 0 2n\n") == 103
    with pytest.raises(noise.NoiseError, match="whole number"):
        noise.deck_periods("tran 0.2n 103.5u 0 2n\n")
    with pytest.raises(noise.NoiseError, match="no tran"):
        noise.deck_periods("op\n")


def test_bench_deck_reads_100_samples_after_the_warm_up():
    text = noise.DECK.read_text()
    assert noise.deck_periods(text) - noise.WARMUP >= noise.MIN_SAMPLES
    assert f"while k < {noise.MIN_SAMPLES}" in text


def _write_samples(path, outs):
    path.write_text("".join(f"{out:.9g} 0.748 0.749\n" for out in outs))


def test_vn_in_uv_by_hand(tmp_path):
    outs = 0.655 + np.array([1e-3, -1e-3] * 50)
    _write_samples(tmp_path / "s.txt", outs)
    samples = noise.read_samples(tmp_path / "s.txt")
    assert samples.vn_in_uv == pytest.approx(np.std(outs, ddof=1) / 2 * 1e6)
    assert samples.dvcol_mv == pytest.approx(1.0)


def test_too_few_garbled_or_missing_samples_fail(tmp_path):
    _write_samples(tmp_path / "s.txt", [0.655] * 99)
    with pytest.raises(noise.NoiseError, match="fewer than 100"):
        noise.read_samples(tmp_path / "s.txt")
    (tmp_path / "g.txt").write_text("0.655 0.748\n" * 100)
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_samples(tmp_path / "g.txt")
    (tmp_path / "n.txt").write_text("0.655 nan 0.749\n" * 100)
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_samples(tmp_path / "n.txt")
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.read_samples(tmp_path / "missing.txt")


@pytest.mark.parametrize("offset, formed", [(0.149, True), (0.151, False), (-0.151, False)])
def test_output_mean_just_past_the_window_gives_no_figure(tmp_path, offset, formed):
    _write_samples(tmp_path / "s.txt", 0.6 + offset + np.linspace(-1e-3, 1e-3, 100))
    lines, notes = noise.bench_figures(noise.read_samples(tmp_path / "s.txt"), 0.6)
    assert any(line.startswith("vn_in_uv") for line in lines) is formed
    assert bool(notes) is not formed


# ------------------------------------------------------------------
# Terms run alone
# ------------------------------------------------------------------

def _design(tmp_path, terms):
    folder = tmp_path / "build" / "sky130"
    folder.mkdir(parents=True)
    (folder / "design.json").write_text(json.dumps({"cases": {"tt": {"noise_terms_uv": terms}}}))


def test_predicted_terms_read_and_refused(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.predicted_terms("tt", root=tmp_path)
    _design(tmp_path, {term: 100.0 for term in noise.PREDICTED if term != "inverter"})
    with pytest.raises(noise.NoiseError, match="inverter"):
        noise.predicted_terms("tt", root=tmp_path)
    with pytest.raises(noise.NoiseError, match="ss_hot"):
        noise.predicted_terms("ss_hot", root=tmp_path)


def test_term_ratio_and_zero_result(tmp_path):
    _write_samples(tmp_path / "s.txt", 0.655 + np.array([2e-4, -2e-4] * 50))
    lines, notes = noise.term_figures("az_switch", noise.read_samples(tmp_path / "s.txt"), 100.0)
    ratio = float(lines[-1].split("=")[1])
    assert ratio == pytest.approx(np.std([2e-4, -2e-4] * 50, ddof=1) / 2 * 1e6 / 100.0, rel=1e-5)
    assert not notes
    _write_samples(tmp_path / "z.txt", [0.655] * 100)
    lines, notes = noise.term_figures("az_switch", noise.read_samples(tmp_path / "z.txt"), 100.0)
    assert notes and not any("ratio" in line for line in lines)


@pytest.mark.parametrize("uv, formed", [(0.99, False), (1.01, True)])
def test_term_just_past_zero(tmp_path, uv, formed):
    step = uv * 1e-6 * 2 / np.std([1.0, -1.0] * 50, ddof=1)
    _write_samples(tmp_path / "s.txt", 0.655 + step * np.array([1.0, -1.0] * 50))
    lines, notes = noise.term_figures("rst_switch", noise.read_samples(tmp_path / "s.txt"), 100.0)
    assert any("ratio" in line for line in lines) is formed


# ------------------------------------------------------------------
# Switch sources
# ------------------------------------------------------------------

def test_switch_source_from_its_fingers(netlist):
    conductance = {device.name: 1e-4 for device in netlist.transistors}
    sources = {source.term: source for source in noise.switch_sources(netlist, conductance, 27.0)}
    az = sources["az_switch"]
    assert set(az.device.split()) == {"X2", "X3", "X4"}
    assert az.density == pytest.approx(4 * BOLTZMANN * 300.15 / 3e-4)
    assert az.corner == pytest.approx(3e-4 / (2 * math.pi * 40e-15))
    assert az.windows[0][0] == noise.PHASE_ENDS["phi1e"]


def test_switch_without_conductance_fails(netlist):
    conductance = {device.name: 1e-4 for device in netlist.transistors}
    conductance["X3"] = 0.0
    with pytest.raises(noise.NoiseError, match="X3"):
        noise.switch_sources(netlist, conductance, 27.0)


def test_series_source_moves_the_driven_pin_of_every_finger(netlist):
    conductance = {device.name: 1e-4 for device in netlist.transistors}
    sources = noise.switch_sources(netlist, conductance, 27.0)
    text = noise.insert_series(netlist, sources, "col_slice", 4, 1)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["X2"][3] == "noise_az_switch" and lines["X3"][1] == "noise_az_switch"
    assert lines["X0"][3] == "noise_x_switch"
    assert "Vnoise_az_switch noise_az_switch out PWL(" in text


# ------------------------------------------------------------------
# Sizing's terms by hand
# ------------------------------------------------------------------

def test_sizing_noise_terms_by_hand():
    from types import SimpleNamespace
    from bedcol import sizing

    point = sizing.Point(SimpleNamespace(temp=27.0))
    fF = 1e-15
    point["network"] = {"cs": 200 * fF, "cf": 100 * fF, "ccn": 150 * fF}
    point["cx"] = 600 * fF
    values = {"gm_n": 30e-6, "gm_p": 10e-6, "eps_n": 1.2, "eps_p": 0.8, "c_gn": 200 * fF, "c_gp": 250 * fF,
              "beta": 0.2, "load_eff": 600 * fF, "eps_sink": 1.5, "gm_sink": 10e-6, "gm_follower": 20e-6,
              "column_cap": 700 * fF, "switch_tau": {"x": 20e-9}}
    for key, value in values.items():
        point[key] = value
    kit = {"sizing": {"wiring": {"out_ground": 20.0}}}
    total, terms = sizing._noise_uv(point, kit)

    kt = BOLTZMANN * 300.15
    out = 520 * fF
    refer = 0.75 * 600 / 200                                  # gm_n share, Cx/Cs
    x = math.sqrt(kt / (600 * fF)) * math.sqrt(2 * (1 - math.exp(-5 / 20))) * refer
    az = math.sqrt(kt / (200 * fF)) * math.sqrt(out / (out + 200 * fF)) * refer
    auto_zero = math.sqrt(kt * (1.2 * 30e-6 + 0.8 * 10e-6) / (30e-6 * (out + 200 * fF))) * refer
    transfer = math.sqrt(kt * 1.1 / (0.2 * 600 * fF)) / 2     # eps weighted by gm
    assert terms["x_switch"] == pytest.approx(x * 1e6)
    assert terms["az_switch"] == pytest.approx(az * 1e6)
    assert terms["vbp_switch"] == pytest.approx(math.sqrt(kt / (250 * fF)) * 0.25 * 3 * 1e6)
    assert terms["rst_switch"] == pytest.approx(math.sqrt(kt / (100 * fF)) / 2 * 1e6)
    assert terms["inverter"] == pytest.approx(math.hypot(auto_zero, transfer) * 1e6)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


def test_signoff_parameters_replace_the_deck_values():
    text = ".param vdd      = 1.2\n.param vpix = 1.8\n.param vrst = {vpix - 0.3}\nVdd vdd 0 {vdd}\n"
    out = noise.set_params(text, {"vdd": "1.08", "vpix": "1.62", "dir": "/tmp"})
    assert ".param vdd      = 1.08" in out and ".param vpix = 1.62" in out
    assert ".param vrst = {vpix - 0.3}" in out and "Vdd vdd 0 {vdd}" in out
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.set_params(text, {"vdd": "low"})


def test_bench_deck_runs_at_the_corner_supply(tmp_path):
    run = noise.Run(tmp_path, [".include header.spice"], tmp_path / "cells.spice", 85.0, 1.08, 1, {"vdd": "1.08"})
    params = noise.read_params(noise.deck_text(run))
    assert any(line.split()[1] == "vdd" and line.split()[-1] == "1.08" for line in params)
