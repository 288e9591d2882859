# ==================================================================
# test_equations.py  Design equations against hand calculations
# ==================================================================

import math

import pytest

from bedcol import equations as eq

K = 1.380649e-23
FF = 1e-15

GM_N = 25e-6
GM_P = 15e-6


def network(**change):
    values = {
        "cs":    200 * FF,
        "cf":    100 * FF,
        "cpx":   20 * FF,
        "ccn":   400 * FF,
        "ccp":   400 * FF,
        "cgn":   40 * FF,
        "cgp":   80 * FF,
        "cnp":   0.0,
        "cno":   0.0,
        "cpo":   0.0,
        "ccoln": 0.0,
        "ccolp": 0.0,
    }
    values.update(change)
    return values


def series(a, b):
    return a * b / (a + b)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def test_ktc_on_200_ff():
    # sqrt(1.380649e-23 * 300 / 200e-15) = 143.9 uV
    assert eq.ktc_rms(200 * FF, 26.85) == pytest.approx(143.9e-6, rel=1e-3)


def test_ktc_scaling():
    base = eq.ktc_rms(200 * FF, 26.85)
    assert eq.ktc_rms(800 * FF, 26.85) == pytest.approx(base / 2)
    # 300 K to 1200 K doubles the noise
    assert eq.ktc_rms(200 * FF, 1200 - 273.15) == pytest.approx(base * 2)


def test_thermal_density():
    assert eq.thermal_density(50e-6, 1.0, 27.0) == pytest.approx(2 * K * 300.15 / 50e-6)


def test_foldover():
    assert eq.foldover(8e6, 1e6) == pytest.approx(8)


def test_sampled_thermal_is_kt_eps_over_beta_load():
    gm, eps, celsius, beta, load = 50e-6, 0.8, 85.0, 0.25, 600 * FF
    hand = K * 358.15 * eps / (beta * load)
    value = eq.sampled_thermal(gm, eps, celsius, beta, load)
    assert value == pytest.approx(hand, rel=1e-9)

    # A stray factor of two must be caught.
    assert value != pytest.approx(2 * hand, rel=0.15)


# ------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------

@pytest.mark.parametrize("error, loop_gain", [(0.01, 99), (0.05, 19)])
def test_loop_gain_needed(error, loop_gain):
    assert eq.loop_gain_needed(error) == pytest.approx(loop_gain)


def test_feedback_factor():
    value = eq.feedback_factor(100 * FF, 200 * FF, 50 * FF, 400 * FF, 40 * FF)
    assert value == pytest.approx(100 * 400 / (350 * 440))


@pytest.mark.parametrize("cgd, loss_pct", [
    (1 * FF, 100 * (1 - 100 / 104)),    # 3.85 %
    (2 * FF, 100 * (1 - 100 / 108)),    # 7.41 %, one fF on each gate
])
def test_coupled_gain_loss(cgd, loss_pct):
    gain = eq.coupled_gain(200 * FF, 100 * FF, cgd, 400 * FF, 100 * FF)
    assert gain == pytest.approx(200 / (100 + cgd / FF * 400 / 100))
    assert eq.gain_error_pct(gain) == pytest.approx(loss_pct)


def test_coupled_gain_of_two_gates_is_about_eight_percent():
    gain = eq.coupled_gain(200 * FF, 100 * FF, 2 * FF, 400 * FF, 100 * FF)
    assert 7.0 < eq.gain_error_pct(gain) < 8.0


@pytest.mark.parametrize("gain, error_pct", [(1.9, 5.0), (2.1, 5.0), (2.0, 0.0)])
def test_gain_error_pct(gain, error_pct):
    assert eq.gain_error_pct(gain) == pytest.approx(error_pct, abs=1e-9)


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def test_single_pole_hundred_bands():
    # 50 ns * ln(300 / 3) = 230.26 ns
    value = eq.single_pole_settling(50e-9, 0.3, 0.003)
    assert value == pytest.approx(50e-9 * math.log(100))
    assert value == pytest.approx(230.26e-9, rel=1e-4)


def test_single_pole_inside_band_is_slew_only():
    assert eq.single_pole_settling(50e-9, 0.002, 0.003, slew=40e-9) == 40e-9
    assert eq.single_pole_settling(50e-9, -0.002, 0.003) == 0.0


def test_single_pole_slew_adds():
    value = eq.single_pole_settling(50e-9, -0.3, 0.003, slew=40e-9)
    assert value == pytest.approx(40e-9 + 50e-9 * math.log(100))


def test_two_pole_with_fast_column_is_single_pole():
    value = eq.two_pole_settling(50e-9, 1e-12, -0.3, 0.0, 0.003)
    assert value == pytest.approx(50e-9 * math.log(100), rel=0.01)


def test_two_pole_with_step_and_travel():
    # The output moves by step + travel = -250 mV in all.
    value = eq.two_pole_settling(50e-9, 1e-12, -0.3, 0.05, 0.003)
    assert value == pytest.approx(50e-9 * math.log(250 / 3), rel=0.01)


def test_two_pole_with_slow_column_is_longer():
    single = 50e-9 * math.log(100)
    assert eq.two_pole_settling(50e-9, 40e-9, -0.3, 0.0, 0.003) > 1.1 * single
    assert eq.two_pole_settling(50e-9, 50e-9, -0.3, 0.0, 0.003) > 1.1 * single


def test_two_pole_unsettled_is_infinite():
    # Five time constants in the span leave 2 mV of a 300 mV step.
    assert eq.two_pole_settling(1e-6, 1e-12, -0.3, 0.0, 0.001) == math.inf


def test_two_pole_without_step_is_zero():
    assert eq.two_pole_settling(50e-9, 40e-9, 0.0, 0.0, 0.003) == 0.0


@pytest.mark.parametrize("tau", [-50e-9, 0.0])
def test_single_pole_rejects_bad_tau(tau):
    with pytest.raises(ValueError):
        eq.single_pole_settling(tau, 0.3, 0.003)


@pytest.mark.parametrize("tau", [-50e-9, 0.0])
def test_two_pole_rejects_bad_tau(tau):
    with pytest.raises(ValueError):
        eq.two_pole_settling(tau, 1e-12, -0.3, 0.0, 0.003)


# ------------------------------------------------------------------
# Auto-zero
# ------------------------------------------------------------------

def test_az_tracking():
    # 173 / 343 * 25 mV = 12.61 mV, times exp(-465 / 343) = 0.2578
    value = eq.az_tracking(0.025, 343e-9, 173e-9, 465e-9)
    assert value == pytest.approx(173 / 343 * 0.025 * math.exp(-465 / 343))
    assert value == pytest.approx(3.25e-3, rel=2e-3)


def test_az_gap_error():
    # 25 mV * 0.2578 * (1 - exp(-5 / 343)) = 93 uV
    value = eq.az_gap_error(0.025, 343e-9, 465e-9, 470e-9)
    assert value == pytest.approx(0.025 * math.exp(-465 / 343) * (1 - math.exp(-5 / 343)))
    assert value == pytest.approx(93e-6, rel=0.01)


def test_az_gap_error_without_gap():
    assert eq.az_gap_error(0.025, 343e-9, 465e-9, 465e-9) == 0.0


# ------------------------------------------------------------------
# Charge network
# ------------------------------------------------------------------

def test_ideal_transfer_is_cs_over_cf():
    gain = eq.transfer(network(cpx=0.0), GM_N, GM_P, 1e15)
    assert gain == pytest.approx(2.0, abs=1e-6)


def test_finite_loop_gain_deficit():
    rout = 12e6
    n = network()

    # x share of an output step, then the gates' share of x
    load = n["cs"] + n["cf"] + n["cpx"] + series(n["ccn"], n["cgn"]) + series(n["ccp"], n["cgp"])
    x_share = n["cf"] / load
    gm_beta = GM_N * x_share * 400 / 440 + GM_P * x_share * 400 / 480
    loop_gain = gm_beta * rout          # about 100

    deficit = 1 - eq.transfer(n, GM_N, GM_P, rout) / 2.0
    assert 50 < loop_gain < 200
    assert deficit == pytest.approx(1 / loop_gain, rel=0.10)


@pytest.mark.parametrize("gate", ["ccoln", "ccolp"])
def test_column_to_gate_coupling_raises_gain(gate):
    base = eq.transfer(network(), GM_N, GM_P, 1e15)
    assert eq.transfer(network(**{gate: 2 * FF}), GM_N, GM_P, 1e15) > base


@pytest.mark.parametrize("gate", ["cno", "cpo"])
def test_gate_to_out_coupling_lowers_gain(gate):
    base = eq.transfer(network(), GM_N, GM_P, 1e15)
    assert eq.transfer(network(**{gate: 2 * FF}), GM_N, GM_P, 1e15) < base


def test_gate_to_out_coupling_matches_coupled_gain():
    # With the p gate idle, the n gate alone is the virtual ground, and x sees
    # ccn in full and ccp in series with cgp.
    n = network(cno=1 * FF)
    cx = n["cs"] + n["cf"] + n["cpx"] + n["ccn"] + series(n["ccp"], n["cgp"])
    hand = eq.coupled_gain(n["cs"], n["cf"], n["cno"], cx, n["ccn"])
    assert eq.transfer(n, GM_N, 0.0, 1e15) == pytest.approx(hand, rel=1e-6)


def test_feedback_with_bare_gates():
    n = network(cgn=0.0, cgp=0.0)
    (x, gate_n, gate_p), gm_beta = eq.feedback(n, GM_N, GM_P)
    share = 100 / (200 + 100 + 20)
    assert x == pytest.approx(share)
    assert gate_n == pytest.approx(share)
    assert gate_p == pytest.approx(share)
    assert gm_beta == pytest.approx((GM_N + GM_P) * share)


def test_feedback_matches_hand_beta():
    n = network()
    (x, gate_n, gate_p), gm_beta = eq.feedback(n, GM_N, GM_P)
    load = n["cs"] + n["cf"] + n["cpx"] + series(n["ccn"], n["cgn"]) + series(n["ccp"], n["cgp"])
    assert x == pytest.approx(n["cf"] / load)
    assert gate_n == pytest.approx(x * 400 / 440)
    assert gate_p == pytest.approx(x * 400 / 480)


# ------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------

def test_transfer_missing_key():
    n = network()
    del n["cpo"]
    with pytest.raises(KeyError):
        eq.transfer(n, GM_N, GM_P, 1e15)


def test_feedback_missing_key():
    n = network()
    del n["ccn"]
    with pytest.raises(KeyError):
        eq.feedback(n, GM_N, GM_P)


# ------------------------------------------------------------------
# Leakage in the hold
# ------------------------------------------------------------------

def _network(**given):
    network = dict.fromkeys(("cs", "cf", "cpx", "ccn", "ccp", "cgn", "cgp", "cnp", "cno", "cpo", "ccoln", "ccolp"),
                            0.0)
    network.update(given)
    return network


def test_leak_drift_by_hand():
    # Ccn = Ccp = C with nothing else on the gates and equal gm: gn = x, gp = x + q/C
    # and gn + gp = 0, so x = -q/2C and the charge at x gives
    # out = -q*(cs + cf + 2C)/(2*C*cf): 4, 2 and 3 fF with 1 fA is -1 V/s.
    network = _network(cs=4e-15, cf=2e-15, ccn=3e-15, ccp=3e-15)
    assert eq.leak_drift(network, 1e-5, 1e-5, 1e12, i_gp=1e-15) == pytest.approx(-1.0, rel=1e-4)
    # onto gn the same charge moves the output the same way
    assert eq.leak_drift(network, 1e-5, 1e-5, 1e12, i_gn=1e-15) == pytest.approx(-1.0, rel=1e-4)
    # twice the charge, twice the slope
    assert eq.leak_drift(network, 1e-5, 1e-5, 1e12, i_gp=2e-15) == pytest.approx(-2.0, rel=1e-4)


def test_leak_drift_follows_the_gate_with_the_greater_gm():
    network = _network(cs=4e-15, cf=2e-15, ccn=3e-15, ccp=3e-15)
    strong_p = eq.leak_drift(network, 1e-5, 3e-5, 1e12, i_gp=1e-15)
    strong_n = eq.leak_drift(network, 3e-5, 1e-5, 1e12, i_gp=1e-15)
    # x = -q/C * gm_p/(gm_n + gm_p) and out = ((cs + cf)*x - q)/cf: with gm_p three
    # times gm_n, x = -3/4 q/C and out = -(6*(3/4)/3 + 1)/2 = -1.25 V/s; the other way
    # round, x = -1/4 q/C and out = -(6*(1/4)/3 + 1)/2 = -0.75 V/s
    assert strong_p == pytest.approx(-1.25, rel=1e-4)
    assert strong_n == pytest.approx(-0.75, rel=1e-4)


def test_settling_with_drift_by_hand():
    # 0.3 V in 50 ns against 3 mV, with 100 V/s over a 5 us hold: the drift still to
    # come at 239 ns is 0.476 mV, so the tail must reach 2.524 mV, 50 ns * ln(0.3/2.524 mV).
    value = eq.single_pole_settling(50e-9, 0.3, 0.003, drift=100.0, hold=5e-6)
    assert value == pytest.approx(50e-9 * math.log(0.3 / 2.524e-3), abs=0.3e-9)
    assert value > eq.single_pole_settling(50e-9, 0.3, 0.003)
    # a drift that alone moves 3.5 mV over the hold keeps the output outside the band
    # until 3 mV of it is left, 5 us - 3 mV/(700 V/s) = 714.3 ns, long after the tail
    assert eq.single_pole_settling(50e-9, 0.3, 0.003, drift=700.0, hold=5e-6) == pytest.approx(
        5e-6 - 3e-3 / 700, abs=0.3e-9)
    # the sense of the drift does not matter
    assert eq.single_pole_settling(50e-9, 0.3, 0.003, drift=-100.0, hold=5e-6) == value


def test_two_pole_settling_with_drift():
    still = eq.two_pole_settling(50e-9, 1e-12, -0.3, 0.0, 0.003)
    drifting = eq.two_pole_settling(50e-9, 1e-12, -0.3, 0.0, 0.003, drift=100.0)
    assert drifting == pytest.approx(eq.single_pole_settling(50e-9, 0.3, 0.003, drift=100.0), abs=1e-9)
    assert drifting > still
    assert eq.two_pole_settling(50e-9, 1e-12, -0.3, 0.0, 0.003, drift=700.0) == pytest.approx(
        5e-6 - 3e-3 / 700, abs=1e-9)
