# ==================================================================
# test_zdomain.py  z-domain check on synthetic runs
# ==================================================================

import re
import subprocess
import sys

import numpy as np
import pytest

from bedcol import config as config_file, measure, zdomain

from conftest import CASES, ROOT

SLICE_CASE = CASES / "zdomain_slice.spice"
KIT_VALUES = {("sky130_fd_pr__cap_mim_m3_1", 4.0, 3.0): 25e-15, ("sky130_fd_pr__cap_mim_m3_1", 8.0, 3.0): 50e-15}
FF = 1e-15

# synthetic slice
GAIN       = 250.0
GATE_N     = 0.1
GATE_P     = 0.4
CHANNEL    = 8.0 * FF
FO_DEVICES = 3.5 * FF
X_DEVICES  = 1.0 * FF
FO_OFFSET  = -0.03
DELTA      = 0.05
HELD       = (500.0, -0.2, 0.7)
CX         = (212 + 106 + 75 * (1 - GATE_N) + 100 * (1 - GATE_P) + 7 + 1) * FF
G          = 1 / (1 + CX / (GAIN * 106 * FF))
RATIO      = 212 / 106

# Cf/A 0.424 fF, fo-out 7.5 fF, half the channel 4 fF, on fo 133.5 + 3.5 fF
CARRY      = 1 + (106 / 250 - 7.5 + 4) / 137


def levels(step, delay=0, sign=1.0):
    """Out at the end of each phi2 and fo at the end of each phi1 of a slice that obeys
    the finite-gain form exactly."""
    out, fo_gap = [0.32], [zdomain.FO_START_V]
    for _ in range(zdomain.SAMPLES):
        fo_gap.append(CARRY * out[-1] + FO_OFFSET)
        out.append(G * fo_gap[-1] - sign * G * RATIO * step + DELTA - G * FO_OFFSET)
    out = np.array(out)
    if delay:
        out = np.concatenate((out[:1].repeat(delay), out[:-delay]))
    return out, np.array(fo_gap)


def write_wave(path, stop_ns, value_at, names=zdomain.COLUMNS):
    """A table on a 2 ns grid; every read time falls on a grid point or between two
    points of the same phase."""
    rows = [" ".join(names)]
    for time in range(0, stop_ns + 1, 2):
        values = value_at(time)
        rows.append(f"{time * 1e-9:.9e} " + " ".join(f"{values[name]:.12e}" for name in names[1:]))
    path.write_text("\n".join(rows) + "\n")


def write_integrator(path, step, delay=0, sign=1.0, stop_ns=None, devices=False):
    out, fo_gap = levels(step, delay, sign)
    x = 0.612 - (out - 0.5) / GAIN

    def value_at(time):
        period, offset = divmod(time, zdomain.PERIOD_NS)
        period = min(period, zdomain.SAMPLES)
        before = zdomain.COLUMN_V + step * max(period - 1, 0)
        if offset < zdomain.PHI2_START:
            values = {"v(out)": 0.47, "v(col)": before, "v(xdut.x)": 0.6, "v(xdut.fo)": fo_gap[period],
                      "v(xdut.gn)": 0.45, "v(xdut.gp)": 0.70, "channel": 0.5 * FF, "fo_devices": FO_DEVICES,
                      "x_devices": 2 * X_DEVICES}
        else:
            values = {"v(out)": out[period], "v(col)": before + (step if period else 0.0), "v(xdut.x)": x[period],
                      "v(xdut.fo)": out[period], "v(xdut.gn)": 0.466 + GATE_N * (x[period] - 0.612),
                      "v(xdut.gp)": 0.706 + GATE_P * (x[period] - 0.612), "channel": CHANNEL,
                      "fo_devices": 2 * FO_DEVICES, "x_devices": X_DEVICES}
        return values

    names = zdomain.DEVICE_COLUMNS if devices else zdomain.COLUMNS
    write_wave(path, stop_ns or (zdomain.SAMPLES + 1) * zdomain.PERIOD_NS, value_at, names)


def write_gain(path, gain=HELD[0]):
    first, second = zdomain.gain_reads()

    def value_at(time):
        dx = 0.0 if time <= first + 1 else 0.2 / gain
        return {"v(out)": 0.657 - gain * dx, "v(col)": 0.45, "v(xdut.x)": 0.612 + dx,
                "v(xdut.fo)": 0.657 - gain * dx, "v(xdut.gn)": 0.466 + HELD[1] * dx,
                "v(xdut.gp)": 0.706 + HELD[2] * dx}

    write_wave(path, second + 11, value_at)


@pytest.fixture
def run_folder(tmp_path):
    sizes = zdomain.kit_sizes(zdomain.read_capacitors(SLICE_CASE.read_text()))
    lines = [f"kitcap_{index} = {KIT_VALUES[size]:.6e}" for index, size in enumerate(sizes)]
    (tmp_path / "zdomain_kitcap.txt").write_text("\n".join(lines) + "\n")
    write_gain(tmp_path / "zdomain_gain.txt")
    write_integrator(tmp_path / "zdomain_step.txt", zdomain.STEP_V)
    write_integrator(tmp_path / "zdomain_zero.txt", 0.0, devices=True)
    return tmp_path


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ------------------------------------------------------------------
# Finite-gain form
# ------------------------------------------------------------------

def test_finite_gain_by_hand():
    # Cx 600 fF, Cf 100 fF, A 300: g = 1 / (1 + 600 / 30000) = 0.980392
    assert zdomain.finite_gain(600 * FF, 100 * FF, 300.0) == pytest.approx(0.980392, abs=1e-6)


def test_leak_of_a_parasitic_free_fo_is_the_textbook_one():
    # with nothing else on fo, k = 1 + 1/A and r = (Cx - Cf) / (A Cf + Cx) = 500 / 30600
    caps = zdomain.Capacitances(cs=200 * FF, cf=100 * FF, ccn=150 * FF, ccp=150 * FF, x_other=0.0,
                                fo_out=0.0, fo_total=100 * FF)
    carry = zdomain.carry_from_capacitors(caps, 300.0)
    assert carry == pytest.approx(1 + 1 / 300)
    gain_factor = zdomain.finite_gain(caps.cx(), caps.cf, 300.0)
    assert zdomain.leak(gain_factor, carry) == pytest.approx(500 / 30600, rel=1e-9)


def test_carry_with_the_switch_channel_by_hand():
    # fo 140 fF in all, fo-out 8 fF, Cf 100 fF, A 200, channel 9 fF:
    # k = 1 + (0.5 - 8 + 4.5) / 140 = 0.978571
    caps = zdomain.Capacitances(cs=200 * FF, cf=100 * FF, ccn=150 * FF, ccp=150 * FF, x_other=0.0,
                                fo_out=8 * FF, fo_total=136 * FF, channel=9 * FF, fo_devices=4 * FF)
    assert zdomain.carry_from_capacitors(caps, 200.0) == pytest.approx(0.978571, abs=1e-6)


def test_device_capacitance_on_x_counts_in_full():
    caps = zdomain.Capacitances(cs=200 * FF, cf=100 * FF, ccn=150 * FF, ccp=150 * FF, x_other=5 * FF,
                                fo_out=0.0, fo_total=100 * FF, x_devices=2 * FF)
    assert caps.cx(0.5, 0.5) == pytest.approx(457 * FF)


def test_predict_matches_the_recursion_by_hand():
    # g 0.98, Cs/Cf 2, r 0.04, delta 1 mV, u 10 mV: Y1 = -19.6 + 1 = -18.6 mV,
    # Y2 = 0.96 * -18.6 - 19.6 + 1 = -36.456 mV
    levels = zdomain.predict([0.01, 0.01], 0.98, 2.0, 0.04, 0.001)
    assert levels == pytest.approx([0.0, -0.0186, -0.036456])


def test_high_gain_limit_is_the_ideal_integrator():
    caps = zdomain.Capacitances(cs=200 * FF, cf=100 * FF, ccn=150 * FF, ccp=150 * FF, x_other=0.0,
                                fo_out=0.0, fo_total=100 * FF)
    gain_factor = zdomain.finite_gain(caps.cx(), caps.cf, 1e9)
    leak_r = zdomain.leak(gain_factor, zdomain.carry_from_capacitors(caps, 1e9))
    assert gain_factor == pytest.approx(1.0, abs=1e-8) and leak_r == pytest.approx(0.0, abs=1e-8)
    assert zdomain.predict([0.01] * 3, gain_factor, 2.0, leak_r, 0.0) == pytest.approx([0, -0.02, -0.04, -0.06])


def test_offset_per_sample_of_a_zero_run():
    zero = 0.3 + zdomain.predict([0.0] * 16, 0.98, 2.0, 0.04, 0.002)
    assert zdomain.offset_per_sample(zero, 0.04) == pytest.approx(0.002)


def test_carry_factor_of_a_line():
    levels = np.linspace(0.3, 0.8, 16)
    assert zdomain.carry_factor(levels, 0.97 * levels - 0.02) == pytest.approx(0.97)


@pytest.mark.parametrize("levels, floating", [([0.3, 0.4], [0.3, 0.4]), ([0.5] * 5, [0.4] * 5),
                                              ([0.3, 0.4, 0.5], [0.3, 0.4])])
def test_carry_factor_needs_spread_levels(levels, floating):
    with pytest.raises(zdomain.ZdomainError):
        zdomain.carry_factor(levels, floating)


# ------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------

def _sequences(delay=0, sign=1.0):
    zero, _ = levels(0.0)
    samples, _ = levels(zdomain.STEP_V, delay, sign)
    leak_r = zdomain.leak(G, CARRY)
    predicted = zdomain.predict([zdomain.STEP_V] * zdomain.SAMPLES, G, RATIO, leak_r,
                                zdomain.offset_per_sample(zero, leak_r))
    return samples - zero[0], predicted


def test_correct_finite_gain_sequence_passes():
    samples, predicted = _sequences()
    assert zdomain.error_ratio(samples, predicted)[0] < 1e-6


def test_one_sample_delay_fails():
    samples, predicted = _sequences(delay=1)
    assert zdomain.error_ratio(samples, predicted)[0] > 1


def test_sign_error_fails():
    samples, predicted = _sequences(sign=-1.0)
    assert zdomain.error_ratio(samples, predicted)[0] > 1


@pytest.mark.parametrize("where", [1, -1])
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_tolerance_edge(where, scale, passes):
    samples, predicted = _sequences()
    tolerance = zdomain.TOLERANCE_V + zdomain.TOLERANCE_FRACTION * abs(predicted[where])
    samples[where] = predicted[where] + scale * tolerance
    ratio, at = zdomain.error_ratio(samples, predicted)
    assert (ratio <= 1) == passes
    assert at == where % len(samples)


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_worst_sample_in_both_orders(first, second):
    predicted = np.array([0.0, 0.1, 0.2])
    samples = predicted.copy()
    samples[1] += first * (zdomain.TOLERANCE_V + 0.002)
    samples[2] += second * (zdomain.TOLERANCE_V + 0.004)
    ratio, at = zdomain.error_ratio(samples, predicted)
    assert ratio == pytest.approx(max(first, second))
    assert at == (1 if first > second else 2)


def test_sample_count_must_match():
    with pytest.raises(zdomain.ZdomainError):
        zdomain.error_ratio(np.zeros(16), np.zeros(17))


@pytest.mark.parametrize("scale, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_column_step_tolerance(scale, passes):
    steps = [zdomain.STEP_V] * 15 + [scale * zdomain.STEP_V]
    if passes:
        zdomain.check_steps(steps)
    else:
        with pytest.raises(zdomain.ZdomainError):
            zdomain.check_steps(steps)


# ------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_held_gain_in_both_orders(order):
    points = [{"out": 0.657, "x": 0.6121, "gn": 0.4668, "gp": 0.7052},
              {"out": 0.457, "x": 0.6125, "gn": 0.4667, "gp": 0.7055}]
    gain, gate_n, gate_p = zdomain.open_loop_gain(*points[::order])
    assert gain == pytest.approx(500.0) and gate_n == pytest.approx(-0.25) and gate_p == pytest.approx(0.75)


@pytest.mark.parametrize("second", [{"out": 0.457, "x": 0.6121, "gn": 0.4, "gp": 0.7},
                                    {"out": 0.457, "x": 0.6117, "gn": 0.4, "gp": 0.7}])
def test_held_gain_refuses_a_still_or_non_inverting_x(second):
    with pytest.raises(zdomain.ZdomainError):
        zdomain.open_loop_gain({"out": 0.657, "x": 0.6121, "gn": 0.4, "gp": 0.7}, second)


def test_read_time_gain_of_a_line():
    out = np.linspace(0.3, 0.9, 17)
    x = 0.612 - (out - 0.5) / 230
    found = zdomain.read_time_gain({"out": out, "x": x, "gn": 0.466 + 0.05 * x, "gp": 0.7 + 0.4 * x})
    assert found == pytest.approx((230.0, 0.05, 0.4))


def test_read_time_gain_refuses_a_non_inverting_slice():
    out = np.linspace(0.3, 0.9, 17)
    with pytest.raises(zdomain.ZdomainError):
        zdomain.read_time_gain({"out": out, "x": 0.6 + out / 230, "gn": out, "gp": out})


# ------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------

def test_capacitances_of_the_case_by_hand():
    capacitors = zdomain.read_capacitors(SLICE_CASE.read_text())
    assert zdomain.kit_sizes(capacitors) == sorted(KIT_VALUES)
    caps = zdomain.Capacitances.from_pairs(zdomain.pair_totals(capacitors, KIT_VALUES))
    assert caps.cs == pytest.approx(212 * FF)
    assert caps.cf == pytest.approx(106 * FF)
    assert caps.ccn == pytest.approx(75 * FF)
    assert caps.ccp == pytest.approx(100 * FF)
    assert caps.x_other == pytest.approx(7 * FF)
    assert caps.fo_out == pytest.approx(7.5 * FF)
    assert caps.fo_total == pytest.approx(133.5 * FF)
    assert caps.cx(GATE_N, GATE_P) == pytest.approx(CX)


@pytest.mark.parametrize("word, farads", [("12f", 12e-15), ("0.01p", 1e-14), ("6e-15", 6e-15),
                                          ("1.5FF", 1.5e-15), ("2meg", 2e6)])
def test_spice_numbers(word, farads):
    assert zdomain.spice_number(word) == pytest.approx(farads)


@pytest.mark.parametrize("change, message", [
    (("Cw0 col x 12f", "Cw0 col x twelve"), "not a number"),
    (("Cw0 col x 12f", "Cw0 col x"), "garbled capacitor"),
    (("Xcs_0 x col sky130_fd_pr__cap_mim_m3_1 w=8 l=3", "Xcs_0 x col sky130_fd_pr__cap_mim_m3_1 w=8"), "garbled kit"),
    (("Xcs_0 x col sky130_fd_pr__cap_mim_m3_1 w=8 l=3", "Xcs_0 x col sky130_fd_pr__cap_mim_m3_1 w=8 l=3 m=4"), "m="),
    (("Cw0 col x 12f", "Rw0 col x__1 12"), "resistor"),
    ((".ends col_slice", ""), "no .ends"),
    (("col_slice col", "other_cell col"), "no subcircuit"),
])
def test_bad_netlists_are_refused(change, message):
    text = SLICE_CASE.read_text().replace(*change)
    with pytest.raises(zdomain.ZdomainError, match=message):
        zdomain.read_capacitors(text)


def test_a_missing_coupling_capacitor_is_refused():
    text = re.sub(r"(?m)^Xccp_\d .*\n", "", SLICE_CASE.read_text())
    capacitors = zdomain.read_capacitors(text)
    with pytest.raises(zdomain.ZdomainError, match="ccp"):
        zdomain.Capacitances.from_pairs(zdomain.pair_totals(capacitors, KIT_VALUES))


def test_device_sums_of_the_case():
    sums = zdomain.device_sums(zdomain.read_transistors(SLICE_CASE.read_text()))
    assert sums["channel"] == [f"@m.xdut.{name}.msky130_fd_pr__{kind}_01v8_lvt[{parameter}]"
                               for name, kind in (("x2", "nfet"), ("x3", "pfet"))
                               for parameter in ("cdd", "css", "cds", "csd")]
    assert sums["fo_devices"] == ["@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[capbd]",
                                  "@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[cgdo]",
                                  "@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[cdd]",
                                  "@m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt[capbs]",
                                  "@m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt[cgso]",
                                  "@m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt[css]",
                                  "@m.xdut.x4.msky130_fd_pr__pfet_01v8_lvt[capbs]",
                                  "@m.xdut.x4.msky130_fd_pr__pfet_01v8_lvt[cgso]",
                                  "@m.xdut.x4.msky130_fd_pr__pfet_01v8_lvt[css]"]
    assert sums["x_devices"] == ["@m.xdut.x5.msky130_fd_pr__pfet_01v8_lvt[capbd]",
                                 "@m.xdut.x5.msky130_fd_pr__pfet_01v8_lvt[cgdo]",
                                 "@m.xdut.x5.msky130_fd_pr__pfet_01v8_lvt[cdd]"]


def test_one_half_of_the_switch_is_summed_alone():
    text = SLICE_CASE.read_text().replace("X3 out phi2_b fo", "X3 out phi2_b nc")
    sums = zdomain.device_sums(zdomain.read_transistors(text))
    assert [term.split(".")[2] for term in sums["channel"]] == ["x2"] * 4


@pytest.mark.parametrize("changes, message", [
    ((("X2 fo phi2 out", "X2 fo phi2 nc"), ("X3 out phi2_b fo", "X3 out phi2_b nc")), "between fo and out"),
    ((("X5 x phi1_b vref", "X5 nc phi1_b vref"),), "no transistor on x"),
    ((("X4 vref rst_b fo vdd", "X4 vref fo nc vdd"),), "gate or body on fo"),
    ((("X4 vref rst_b fo vdd", "X4 vref rst_b fo"),), "garbled transistor"),
    ((("w=0.84 l=0.35\nX4", "w=0.84 l=0.35 m=2\nX4"),), "m="),
])
def test_device_sums_refuse_what_the_form_does_not_cover(changes, message):
    text = SLICE_CASE.read_text()
    for change in changes:
        text = text.replace(*change)
    with pytest.raises(zdomain.ZdomainError, match=message):
        zdomain.device_sums(zdomain.read_transistors(text))


def test_a_kit_capacitor_without_a_value_is_refused():
    capacitors = zdomain.read_capacitors(SLICE_CASE.read_text())
    with pytest.raises(zdomain.ZdomainError, match="no simulated value"):
        zdomain.pair_totals(capacitors, {("sky130_fd_pr__cap_mim_m3_1", 8.0, 3.0): 50e-15})


# ------------------------------------------------------------------
# Whole check on synthetic simulator output
# ------------------------------------------------------------------

def test_synthetic_runs_pass_with_the_hand_values(run_folder):
    found = figures(zdomain.analyse(run_folder, SLICE_CASE.read_text()).lines())
    assert found["error_ratio"] < 1e-3
    assert found["channel_ff"] == pytest.approx(CHANNEL / FF)
    assert found["fo_devices_ff"] == pytest.approx(FO_DEVICES / FF)
    assert found["x_devices_ff"] == pytest.approx(X_DEVICES / FF)
    assert found["cx_ff"] == pytest.approx(CX / FF, rel=1e-4)
    assert found["inverter_gain"] == pytest.approx(GAIN, rel=1e-4)
    assert found["inverter_gain_held"] == pytest.approx(HELD[0], rel=1e-4)
    assert found["gain"] == pytest.approx(G, rel=1e-5)
    assert found["gain_observed"] == pytest.approx(G, rel=1e-5)
    assert found["carry"] == pytest.approx(CARRY, rel=1e-5)
    assert found["carry_read"] == pytest.approx(CARRY, rel=1e-5)
    assert found["carry_wiring"] == pytest.approx(1 + (106 / 250 - 7.5) / 133.5, rel=1e-5)
    assert found["leak_r"] == pytest.approx(1 - G * CARRY, rel=1e-4)
    assert found["error_ratio_wiring"] > 1
    assert found["ideal_error_ratio"] > 1


@pytest.mark.parametrize("delay, sign", [(1, 1.0), (0, -1.0)])
def test_synthetic_runs_with_a_planted_error_fail(run_folder, delay, sign):
    write_integrator(run_folder / "zdomain_step.txt", zdomain.STEP_V, delay, sign)
    found = figures(zdomain.analyse(run_folder, SLICE_CASE.read_text()).lines())
    assert found["error_ratio"] > 1


@pytest.mark.parametrize("name", ["zdomain_step.txt", "zdomain_zero.txt", "zdomain_gain.txt", "zdomain_kitcap.txt"])
def test_missing_output_fails(run_folder, name):
    (run_folder / name).unlink()
    with pytest.raises(measure.MeasureError):
        zdomain.analyse(run_folder, SLICE_CASE.read_text())


@pytest.mark.parametrize("name", ["zdomain_step.txt", "zdomain_zero.txt", "zdomain_gain.txt"])
def test_garbled_output_fails(run_folder, name):
    path = run_folder / name
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        zdomain.analyse(run_folder, SLICE_CASE.read_text())


def test_a_zero_run_without_device_capacitances_fails(run_folder):
    write_integrator(run_folder / "zdomain_zero.txt", 0.0)
    with pytest.raises(measure.MeasureError, match="no column"):
        zdomain.analyse(run_folder, SLICE_CASE.read_text())


def test_a_device_capacitance_of_zero_fails(run_folder):
    path = run_folder / "zdomain_zero.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("channel")
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        words[column] = "0.0"
        lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(zdomain.ZdomainError, match="channel is not a positive"):
        zdomain.analyse(run_folder, SLICE_CASE.read_text())


def test_a_run_that_stopped_early_fails(run_folder):
    write_integrator(run_folder / "zdomain_zero.txt", 0.0, stop_ns=16500, devices=True)
    with pytest.raises(zdomain.ZdomainError, match="outside the run"):
        zdomain.analyse(run_folder, SLICE_CASE.read_text())


def test_garbled_kit_values_fail(run_folder):
    (run_folder / "zdomain_kitcap.txt").write_text("kitcap_0 = 2.5e-14\nkitcap_1 = 5.0E-14 F\n")
    with pytest.raises(measure.MeasureError):
        zdomain.analyse(run_folder, SLICE_CASE.read_text())


def test_a_failed_simulator_run_raises(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    with pytest.raises(zdomain.ZdomainError, match="ngspice failed"):
        zdomain.ngspice(tmp_path, "deck.sp")


def test_a_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(zdomain.ZdomainError, match="not on PATH"):
        zdomain.ngspice(tmp_path, "deck.sp")


def test_no_figure_without_a_netlist(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PATH": "/usr/bin:/bin"}
    (tmp_path / "cells.spice").write_text("* empty\n")
    result = subprocess.run([sys.executable, "-m", "bedcol.zdomain"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""


def test_outside_signoff_the_check_refuses(tmp_path):
    result = subprocess.run([sys.executable, "-m", "bedcol.zdomain"], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def _sources(text):
    return {line.split()[0]: line for line in re.sub(r"\n\+", " ", text).splitlines() if line[:1] and line[0] in "VE"}


def _points(line):
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(time.rstrip("n")), level) for time, level in zip(words[0::2], words[1::2])]


def test_bias_levels_follow_the_configuration():
    sky130 = config_file.load(ROOT / "configs" / "sky130.toml")
    assert zdomain.VREF_V == sky130.bias["vref"] and zdomain.IBIAS_UA == sky130.bias["ibias_ua"]


def test_integrator_deck_holds_rst_and_steps_inside_phi2():
    text = zdomain.integrator_deck("h.spice", "n.spice", zdomain.STEP_V, "wave.txt")
    sources = _sources(text)
    assert sources["Vrst"].split()[1:] == ["rst_in", "0", "0"]
    assert re.search(r"(?m)^\.ic v\(xdut\.fo\) = 0\.25$", text)
    phi2 = _points(sources["Vphi2"])
    highs = [time for time, level in phi2 if level == "{vdd}"]
    rises, falls = highs[0::2], highs[1::2]
    column = _points(sources["Vcol"])[1:]
    assert len(column) == 2 * zdomain.SAMPLES
    for index, (start, end) in enumerate(zip(column[0::2], column[1::2])):
        period = (index + 1) * zdomain.PERIOD_NS
        assert period + zdomain.PHI2_START < start[0] < end[0] < period + zdomain.READ_AT
        assert float(end[1]) - float(start[1]) == pytest.approx(zdomain.STEP_V)
    assert len(rises) == len(falls) == zdomain.SAMPLES + 1
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        period = index * zdomain.PERIOD_NS
        assert rise == period + zdomain.PHI2_START + 1 and fall == period + zdomain.PHI2_END - 1
        assert period + zdomain.READ_AT == fall


def test_zero_deck_saves_and_sums_the_device_capacitances():
    sums = {"channel": ["@a[cdd]", "@b[css]"], "fo_devices": ["@a[capbd]"], "x_devices": ["@c[capbd]"]}
    lines = zdomain.integrator_deck("h.spice", "n.spice", 0.0, "wave.txt", sums).splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    assert saves and max(saves) < tran
    assert lines[saves[0]] == "save " + " ".join(zdomain.PROBES)
    assert "let channel = channel + @b[css]" in lines[tran:]
    assert lines[tran:][-4].split()[2:] == list(zdomain.PROBES + zdomain.DEVICE_SUMS)


def test_step_deck_saves_nothing_more():
    text = zdomain.integrator_deck("h.spice", "n.spice", zdomain.STEP_V, "wave.txt")
    assert "save " not in text and "let " not in text


def test_gap_read_lies_between_phi1_and_phi2():
    text = zdomain.integrator_deck("h.spice", "n.spice", 0.0, "wave.txt")
    phi1 = _points(_sources(text)["Vphi1"])
    assert phi1[:3] == [(0.0, "{vdd}"), (469.0, "{vdd}"), (470.0, "0")]
    assert zdomain.PHI1_END < zdomain.GAP_AT < zdomain.PHI2_START
    assert "Vcol" in _sources(text) and len(_points(_sources(text)["Vcol"])) == 1


def test_gain_deck_resets_cf_and_steps_half_way():
    sizes = sorted(KIT_VALUES)
    text = zdomain.gain_deck("h.spice", "n.spice", sizes, "gain.txt", "kitcap.txt")
    sources = _sources(text)
    assert "phi1_in" in sources["Erst"] and "Vrst" not in sources
    assert ".ic" not in text
    column = _points(sources["Vcol"])
    first, second = zdomain.gain_reads()
    assert first < column[1][0] < column[2][0] < second
    assert len(re.findall(r"(?m)^Xkitcap_\d kitcap 0 sky130_fd_pr__cap_mim_m3_1", text)) == len(sizes)
