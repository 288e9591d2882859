# ==================================================================
# test_noise_method.py  Static cases of the noise method
# ==================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from bedcol import noise, noise_method
from bedcol.equations import BOLTZMANN, kelvin

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio, ok", [(1.149, True), (1.151, False), (0.851, True), (0.849, False),
                                       (float("nan"), False), (float("inf"), False)])
def test_ratio_just_past_each_limit(ratio, ok):
    assert noise_method.ratio_ok(ratio) is ok


def test_ktc_by_hand():
    assert noise_method.ktc_rms(100e-15, 27.0) == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 100e-15))
    with pytest.raises(noise_method.MethodError):
        noise_method.ktc_rms(0.0, 27.0)


def test_sampled_case_with_kt_over_c_passes_and_a_factor_of_two_in_power_fails():
    rng = np.random.default_rng(11)
    expected = noise_method.ktc_rms(200e-15, 27.0)
    right = noise_method.Case("az", noise_method.sampled_rms(rng.normal(0.47, expected, 400)), expected)
    doubled = noise_method.Case("az", noise_method.sampled_rms(rng.normal(0.47, expected * math.sqrt(2), 400)),
                                expected)
    halved = noise_method.Case("az", noise_method.sampled_rms(rng.normal(0.47, expected / math.sqrt(2), 400)),
                               expected)
    assert noise_method.ratio_ok(right.ratio)
    assert not noise_method.ratio_ok(doubled.ratio)
    assert not noise_method.ratio_ok(halved.ratio)


def test_too_few_or_garbled_sampled_values_fail(tmp_path):
    with pytest.raises(noise_method.MethodError):
        noise_method.sampled_rms([0.1] * 19)
    with pytest.raises(noise_method.MethodError):
        noise_method.sampled_rms([0.1] * 30 + [float("nan")])
    (tmp_path / "values.txt").write_text("0.47\nbad\n")
    with pytest.raises(noise_method.MethodError, match="garbled"):
        noise_method.read_column(tmp_path / "values.txt")
    with pytest.raises(noise_method.MethodError, match="no such file"):
        noise_method.read_column(tmp_path / "missing.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_both_orders(order):
    cases = [noise_method.Case("x", 1.10, 1.0), noise_method.Case("held", 0.80, 1.0)][::order]
    assert noise_method.worst_case(cases).name == "held"
    cases = [noise_method.Case("x", 1.30, 1.0), noise_method.Case("held", 0.80, 1.0)][::order]
    assert noise_method.worst_case(cases).name == "x"


def test_worst_case_of_nothing_fails():
    with pytest.raises(noise_method.MethodError):
        noise_method.worst_case([])


# ------------------------------------------------------------------
# Sampled case in a second simulation
# ------------------------------------------------------------------

# A switch of 10 kohm onto 100 fF: a pole at 159 MHz, sqrt(kT/C) 203.6 uV
# at 27 C. Each opening is solved exactly for the source's piecewise-linear
# samples through the RC, from rest at the window's start, and read where
# the window ends, where the switch opens.
RESISTANCE, CAPACITANCE = 10e3, 100e-15


def _switch_source(keep=0.75):
    """The switch's source with a step that passes keep of its variance; 0.75
    is coarser than the bench's, so that an uncorrected step reads 0.87."""
    tau = RESISTANCE * CAPACITANCE
    corner = 1 / (2 * math.pi * tau)
    density = 4 * BOLTZMANN * kelvin(27.0) * RESISTANCE
    return noise.Source("x_switch", "x_switch", "series", "X0", "vref", "", density, corner,
                        step=noise.time_step(corner, keep), windows=[(470e-9, noise.WINDOW_TAUS * tau)])


def _rc_sampled(source, openings, seed=1):
    short, period, end = noise_method.compressed(source)
    tau = RESISTANCE * CAPACITANCE
    times, values = short.waveform(openings, seed)
    held = []
    for index in range(openings):
        opens = index * period + end
        inside = (times >= index * period) & (times < (index + 1) * period)
        grid, level = times[inside], values[inside]
        grid = np.append(grid[grid < opens], opens)
        level = np.interp(grid, times[inside], values[inside])
        v = 0.0
        for t0, t1, u0, u1 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
            slope = (u1 - u0) / (t1 - t0)
            decay = math.exp(-(t1 - t0) / tau)
            v = u1 - slope * tau + (v - u0 + slope * tau) * decay
        held.append(v)
    return noise_method.Case("x", noise_method.sampled_rms(held),
                             noise_method.ktc_rms(CAPACITANCE, 27.0))


def test_sampled_case_by_second_simulation_reads_one():
    for keep in (0.75, noise.KEEP):
        source = _switch_source(keep)
        assert keep <= source.share < keep + 0.01
        case = _rc_sampled(source, 4000)
        assert case.ratio == pytest.approx(1.0, abs=0.03)
        assert noise_method.ratio_ok(case.ratio, noise_method.SAMPLED_TOLERANCE)


class _Uncorrected(noise.Source):
    """A planted fault: the step's rms without the share that it passes."""

    @property
    def rms(self):
        return noise.amplitude(self.density, self.step)


def test_planted_uncorrected_step_fails_the_sampled_case():
    right = _switch_source()
    planted = _Uncorrected(**{name: getattr(right, name) for name in right.__dataclass_fields__})
    case = _rc_sampled(planted, 4000)
    assert case.ratio == pytest.approx(math.sqrt(right.share), abs=0.03)
    assert not noise_method.ratio_ok(case.ratio, noise_method.SAMPLED_TOLERANCE)


@pytest.mark.parametrize("ratio, ok", [(1.059, True), (1.061, False), (0.941, True), (0.939, False)])
def test_sampled_ratio_just_past_each_limit(ratio, ok):
    assert noise_method.ratio_ok(ratio, noise_method.SAMPLED_TOLERANCE) is ok


def test_compressed_period_keeps_the_window_and_the_step():
    source = _switch_source()
    short, period, end = noise_method.compressed(source)
    assert short.step == source.step and short.rms == pytest.approx(source.rms)
    assert short.windows == [(end, source.windows[0][1])]
    assert end == pytest.approx(20 * RESISTANCE * CAPACITANCE)
    assert period == pytest.approx(end + 2 * noise_method.READ_AFTER)
    times, values = short.waveform(3, seed=1)
    assert times.max() < 3 * period + 3 * source.step


# ------------------------------------------------------------------
# Held case
# ------------------------------------------------------------------

def _pole(frequency, density=1e-14, corner=1e6):
    return density / (1 + (frequency / corner) ** 2)


def _pole_rms(low, high=1e9, density=1e-14, corner=1e6):
    return math.sqrt(density * corner * (math.atan(high / corner) - math.atan(low / corner)))


def test_integrated_rms_of_a_pole_by_hand():
    frequency = np.logspace(3, 9, 121)
    density = _pole(frequency)
    assert noise_method.integrated_rms(frequency, density, 1e3) == pytest.approx(_pole_rms(1e3), rel=0.01)
    with pytest.raises(noise_method.MethodError):
        noise_method.integrated_rms(frequency, density, 2e9)


def _held_folder(tmp_path, scale=1.0, garble=False):
    device = noise.Transistor("X49", "nc", "gn", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt", role="inv_n")
    source = noise.Source("inv_n", "inverter", "shunt", "inv_n", "nc", "vss", 1e-24, 1e7, step=5e-9)
    noise_method._DEVICES["inv_n"] = [device]
    base = "onoise." + device.instance("xdut")
    frequency = np.logspace(3, 9, 121)
    flicker = np.sqrt(1e-12 * 1e3 / frequency)
    total = np.sqrt(_pole(frequency) + flicker ** 2)
    rows = [f"frequency {base} {base}.1overf"] + [f"{f:.6e} {t:.6e} {k:.6e}" for f, t, k in
                                                   zip(frequency, total, flicker)]
    (tmp_path / "held_noise.txt").write_text("\n".join(rows) + "\n")
    expected = _pole_rms(1.0 / (noise_method.HELD_SPAN - noise_method.HELD_SKIP))
    rng = np.random.default_rng(5)
    time = np.arange(0, noise_method.HELD_SPAN, noise_method.HELD_GRID)
    out = 0.47 + rng.normal(0, expected * scale, time.size)
    lines = ["time v(out)"] + [f"{t:.6e} {v:.9e}" for t, v in zip(time, out)]
    if garble:
        lines[50] = "garbled line"
    (tmp_path / "held_wave.txt").write_text("\n".join(lines) + "\n")
    return [source]


def test_held_case_by_hand(tmp_path):
    case = noise_method.held_figures(tmp_path, _held_folder(tmp_path))
    assert noise_method.ratio_ok(case.ratio)
    assert case.expected == pytest.approx(_pole_rms(1.0 / (noise_method.HELD_SPAN - noise_method.HELD_SKIP)),
                                          rel=0.01)


def test_held_case_with_a_factor_of_two_in_power_fails(tmp_path):
    case = noise_method.held_figures(tmp_path, _held_folder(tmp_path, scale=math.sqrt(2)))
    assert not noise_method.ratio_ok(case.ratio)


def test_held_case_with_a_garbled_wave_fails(tmp_path):
    chosen = _held_folder(tmp_path, garble=True)
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise_method.held_figures(tmp_path, chosen)


def test_held_case_without_a_device_vector_fails(tmp_path):
    chosen = _held_folder(tmp_path)
    text = (tmp_path / "held_noise.txt").read_text().replace(".1overf", ".other", 1)
    (tmp_path / "held_noise.txt").write_text(text)
    with pytest.raises(noise_method.MethodError, match="X49"):
        noise_method.held_figures(tmp_path, chosen)


# ------------------------------------------------------------------
# Sampled deck
# ------------------------------------------------------------------

def test_sampled_deck_keeps_the_fingers_and_the_bench_source():
    netlist = noise.classify(noise.read_netlist((CASES / "noise_slice.spice").read_text(), "col_slice"))
    conductance = {device.name: 1e-4 for device in netlist.transistors}
    source = {item.term: item for item in noise.switch_sources(netlist, conductance, 27.0)}["az_switch"]
    deck, capacitance = noise_method.sampled_deck(["* models"], netlist, source, {"out": 0.47}, 1.2, openings=3)
    assert capacitance == pytest.approx(40e-15)
    assert "Chold held 0 4.000000e-14" in deck
    fingers = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert len(fingers) == 3
    assert all({"noisy", "held"} == {words[1], words[3]} for words in fingers)
    assert "while k < 3" in deck and "Vnoise_az_switch noisy drive PWL(" in deck
