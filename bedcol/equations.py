# ==================================================================
# equations.py  Design equations of the column slice
# ==================================================================

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def ktc_rms(capacitance, celsius):
    """Sampled noise of a switch on a capacitor, sqrt(kT/C), in volts."""
    return math.sqrt(BOLTZMANN * kelvin(celsius) / capacitance)


def thermal_density(gm, eps, celsius):
    """Input-referred thermal noise of the inverter, 2kT*eps/gm, in V^2/Hz on both
    sides of zero frequency."""
    return 2 * BOLTZMANN * kelvin(celsius) * eps / gm


def foldover(gb, fs):
    return gb / fs


def sampled_thermal(gm, eps, celsius, beta, load):
    """Variance of the inverter's thermal noise sampled at the output of a loop of
    unity-gain frequency GB = beta*gm/(2*pi*load): the two-sided density integrated
    over the loop's noise bandwidth, kT*eps/(beta*load), in V^2 at the output."""
    gb = beta * gm / (2 * math.pi * load)
    bandwidth = math.pi * gb             # both sides, a single pole
    return thermal_density(gm, eps, celsius) * bandwidth / beta ** 2


# ------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------

def loop_gain_needed(error):
    """A*beta for a static gain error err of a feedback amplifier."""
    return (1 - error) / error


def feedback_factor(cf, cs, cpar, cc, cgg):
    return cf * cc / ((cf + cs + cpar) * (cc + cgg))


def coupled_gain(cs, cf, cgd, cx, cc):
    """Closed-loop gain with the output-to-gate coupling Cgd supplied from x through Cc."""
    return cs / (cf + cgd * cx / cc)


def gain_error_pct(gain, nominal=2.0):
    return abs(1 - gain / nominal) * 100


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def single_pole_settling(tau, travel, band, slew=0.0, drift=0.0, hold=5e-6):
    """Time for a single pole to bring a travel inside the band, after a slew time;
    a travel of 100 bands gives tau*ln(100).

    With a drift (V/s), the band is about the output at the end of a hold of `hold`
    seconds, and the drift takes the same sense as the tail, which is the worst case:
    the time is the first t with travel*exp(-t/tau) + drift*(hold - t) <= band."""
    if tau <= 0:
        raise ValueError(f"settling time constant must be positive, not {tau}")
    drift = abs(drift)
    if drift == 0:
        if abs(travel) <= band:
            return slew
        return slew + tau * math.log(abs(travel) / band)

    def outside(time):
        return abs(travel) * math.exp(-time / tau) + drift * (hold - time) - band

    if outside(0) <= 0:
        return slew
    if outside(hold) > 0:
        return math.inf
    low, high = 0.0, hold
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if outside(middle) > 0 else (low, middle)
    return slew + high


def two_pole_settling(tau, tau_column, step, travel, band, span=5e-6, points=50001, drift=0.0):
    """Last time at which the output lies outside the band about its final value, for
    an output pole tau fed by a column pole tau_column (a step of `step` at the output)
    and a first-order travel of the output's own. The final value is the output at
    the end of `span`; a drift (V/s) adds drift*(span - t) to the error, in the worst
    sense."""
    if tau <= 0:
        raise ValueError(f"settling time constant must be positive, not {tau}")
    time = np.linspace(0, span, points)
    if abs(tau - tau_column) < 1e-3 * tau:
        tau_column = tau * 0.999
    follow = 1 - (tau * np.exp(-time / tau) - tau_column * np.exp(-time / tau_column)) / (tau - tau_column)
    output = step * follow + travel * (1 - np.exp(-time / tau))
    error = np.abs(output - (step + travel)) + abs(drift) * (span - time)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == points - 1:
        return math.inf
    return float(time[outside[-1] + 1])


def two_pole_step(tau, tau_column, time):
    """Share of a step that an output pole fed by a column pole has made by `time`."""
    if tau <= 0 or tau_column < 0:
        raise ValueError(f"time constants must be positive, not {tau} and {tau_column}")
    if abs(tau - tau_column) < 1e-3 * tau:
        tau_column = tau * 0.999
    return 1 - (tau * math.exp(-time / tau) - tau_column * math.exp(-time / tau_column)) / (tau - tau_column)


def az_tracking(gate_dip, tau_x, tau_gate, phase):
    """Voltage across the auto-zero switch at the end of auto-zero that keeps the gate
    following x as x still recovers through its own switch. The output stands this far
    from the gate, and the auto-zero is lost once it leaves the output range."""
    return tau_gate * gate_dip / tau_x * math.exp(-phase / tau_x)


def az_gap_error(gate_dip, tau_x, az_end, phi1_end):
    """Gate error from the part of x's recovery that falls between the opening of the
    auto-zero switch and that of the x switch."""
    return gate_dip * math.exp(-az_end / tau_x) * (1 - math.exp(-(phi1_end - az_end) / tau_x))


# ------------------------------------------------------------------
# Charge network of the slice in phi2
# ------------------------------------------------------------------

def _phi2_matrix(network, gm_n, gm_p, rout):
    """Charge balance at x and both gates, and the output's current balance."""
    n = network
    return np.array([
        [n["cs"] + n["cf"] + n["cpx"] + n["ccn"] + n["ccp"], -n["ccn"], -n["ccp"], -n["cf"]],
        [-n["ccn"], n["ccn"] + n["cgn"] + n["cnp"] + n["cno"] + n["ccoln"], -n["cnp"], -n["cno"]],
        [-n["ccp"], -n["cnp"], n["ccp"] + n["cgp"] + n["cnp"] + n["cpo"] + n["ccolp"], -n["cpo"]],
        [0.0, gm_n, gm_p, 1 / rout],
    ])


def transfer(network, gm_n, gm_p, rout):
    """Static closed-loop gain from the column to the output, with the gates, not x,
    as the virtual ground.

    network holds the capacitances in farads: cs, cf, cpx (x to ground), ccn, ccp,
    cgn and cgp (gates to ground), cnp (gate to gate), cno and cpo (gates to out),
    ccoln and ccolp (column to gates)."""
    matrix = _phi2_matrix(network, gm_n, gm_p, rout)
    drive = np.array([network["cs"], network["ccoln"], network["ccolp"], 0.0])
    x, gate_n, gate_p, out = np.linalg.solve(matrix, drive)
    return -out


def leak_drift(network, gm_n, gm_p, rout, i_gn=0.0, i_gp=0.0):
    """Output slope (V/s) in the hold of phi2 when currents i_gn and i_gp (A) leak
    onto the floating gates, with the column held. The charge network of transfer()
    takes the leaked charge in place of the column's."""
    matrix = _phi2_matrix(network, gm_n, gm_p, rout)
    x, gate_n, gate_p, out = np.linalg.solve(matrix, np.array([0.0, i_gn, i_gp, 0.0]))
    return float(out)


def feedback(network, gm_n, gm_p):
    """The gates' and x's share of an output change, with the column held: (x, gn, gp),
    and the loop transconductance beta*Gm."""
    n = network
    matrix = np.array([
        [n["cs"] + n["cf"] + n["cpx"] + n["ccn"] + n["ccp"], -n["ccn"], -n["ccp"]],
        [-n["ccn"], n["ccn"] + n["cgn"] + n["cnp"] + n["cno"] + n["ccoln"], -n["cnp"]],
        [-n["ccp"], -n["cnp"], n["ccp"] + n["cgp"] + n["cnp"] + n["cpo"] + n["ccolp"]],
    ])
    drive = np.array([n["cf"], n["cno"], n["cpo"]])
    x, gate_n, gate_p = np.linalg.solve(matrix, drive)
    # The inverter drives the output down as its gates rise.
    return (x, gate_n, gate_p), gm_n * gate_n + gm_p * gate_p
