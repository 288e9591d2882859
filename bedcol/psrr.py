# ==================================================================
# psrr.py  Supply rejection from the PSRR bench runs
# ==================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bedcol.measure import NOMINAL_GAIN, MeasureError, read_values, read_wave

RIPPLE_MIN_V     = 1e-3
RIPPLE_MAX_V     = 50e-3     # small-signal limit on the supply's ripple or step
SUPPLY_RESIDUAL  = 0.02      # of the ripple, for the supply's own sine fit
RESOLVED         = 5.0       # output ripple in standard errors of its fit
SETTLE_FRACTION  = 0.05      # of the output step, between the last two read windows
SUPPLY_FLATNESS  = 0.02      # of the supply step, over both read windows of a level
READ_COUNT       = 4         # samples averaged at each level of the step form

WAVE_COLUMNS = ("time", "v(out)", "v(vdd)")
STEP_KEYS    = ("period", "read_at", "low_periods", "high_periods")
RIPPLE_KEYS  = ("period", "read_at", "first_sample", "samples", "frequency")


# ------------------------------------------------------------------
# Samples and fits
# ------------------------------------------------------------------

def sampled(wave, name, times):
    """The signal at each of times, every one inside the run."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError(f"no sample times for {name}")
    if times.min() < wave.time[0] or times.max() > wave.time[-1]:
        raise MeasureError(f"{name} is sampled from {times.min():.4g} to {times.max():.4g} s, "
                           f"outside the run ({wave.time[0]:.4g} to {wave.time[-1]:.4g} s)")
    return np.interp(times, wave.time, wave[name])


@dataclass
class SineFit:
    mean: float
    amplitude: float
    phase: float             # radians, of amplitude*sin(2*pi*f*t + phase)
    residual: float          # rms
    count: int

    @property
    def standard_error(self):
        """Standard error of the amplitude from the residual scatter."""
        return self.residual * math.sqrt(2 / self.count)


def fit_sine(time, values, frequency):
    """Least-squares sine at a known frequency, with the mean."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 4:
        raise MeasureError(f"{time.size} samples, a sine fit needs at least 4")
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.sin(angle), np.cos(angle)])
    (mean, sine, cosine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([mean, sine, cosine])
    return SineFit(mean=float(mean), amplitude=float(math.hypot(sine, cosine)),
                   phase=float(math.atan2(cosine, sine)),
                   residual=float(np.sqrt(np.mean(residual ** 2))), count=time.size)


def psrr_db(supply_v, output_v, gain=NOMINAL_GAIN):
    """Supply change over the input-referred output change, in dB, or None for an output
    that did not move."""
    if output_v == 0:
        return None
    return 20 * math.log10(abs(supply_v) / (abs(output_v) / gain))


def _ripple_out_of_range(label, value):
    if not RIPPLE_MIN_V <= abs(value) <= RIPPLE_MAX_V:
        return (f"the supply {label} of {abs(value) * 1e3:.3g} mV lies outside "
                f"{RIPPLE_MIN_V * 1e3:g} to {RIPPLE_MAX_V * 1e3:g} mV")
    return ""


# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

@dataclass
class PsrrResult:
    figures: dict
    psrr_db: float | None
    reason: str = ""

    def lines(self):
        found = list(self.figures.items())
        if not self.reason and self.psrr_db is not None:
            found.append(("psrr_db", self.psrr_db))
        return [f"{name} = {value:.6g}" for name, value in found]

    def notes(self):
        if self.reason:
            return [self.reason]
        if self.psrr_db is None:
            return ["the output did not move with the supply"]
        return []


# ------------------------------------------------------------------
# Supply step
# ------------------------------------------------------------------

def _level(values, last):
    """Means of the last read window ending at sample last and of the window before it."""
    window = values[last - READ_COUNT + 1:last + 1]
    before = values[last - 2 * READ_COUNT + 1:last - READ_COUNT + 1]
    return float(np.mean(window)), float(np.mean(before))


def step_bench(wave, times):
    """Output change at the end of phi2 between two settled supply levels."""
    low, high = int(times["low_periods"]), int(times["high_periods"])
    if min(low, high) < 2 * READ_COUNT or low != times["low_periods"] or high != times["high_periods"]:
        raise MeasureError(f"each level needs a whole number of at least {2 * READ_COUNT} periods, "
                           f"not {times['low_periods']:g} and {times['high_periods']:g}")
    instants = np.arange(low + high) * times["period"] + times["read_at"]
    out = sampled(wave, "v(out)", instants)
    vdd = sampled(wave, "v(vdd)", instants)

    out_low, out_low_before = _level(out, low - 1)
    out_high, out_high_before = _level(out, low + high - 1)
    vdd_low, _ = _level(vdd, low - 1)
    vdd_high, _ = _level(vdd, low + high - 1)
    dvdd = vdd_high - vdd_low
    dvout = out_high - out_low
    unsettled = max(abs(out_low - out_low_before), abs(out_high - out_high_before))
    flatness = max(np.ptp(vdd[low - 2 * READ_COUNT:low]), np.ptp(vdd[low + high - 2 * READ_COUNT:]))

    figures = {"supply_step_mv": dvdd * 1e3, "dvout_uv": dvout * 1e6, "unsettled_uv": unsettled * 1e6}
    reason = ""
    if flatness > SUPPLY_FLATNESS * abs(dvdd):
        reason = (f"the supply moved {flatness * 1e3:.3g} mV within the read windows of a level, more than "
                  f"{SUPPLY_FLATNESS:.0%} of its step")
    reason = reason or _ripple_out_of_range("step", dvdd)
    if not reason:
        figures["out_per_vdd"] = dvout / dvdd
    if not reason and unsettled > SETTLE_FRACTION * abs(dvout):
        reason = (f"the output moved {unsettled * 1e6:.3g} uV between the last two read windows of a level, "
                  f"more than {SETTLE_FRACTION:.0%} of its step of {abs(dvout) * 1e6:.3g} uV")
    return PsrrResult(figures=figures, psrr_db=None if reason else psrr_db(dvdd, dvout), reason=reason)


def step_folder(folder):
    folder = Path(folder)
    return step_bench(read_wave(folder / "psrr_wave.txt", WAVE_COLUMNS),
                      read_values(folder / "psrr_times.txt", STEP_KEYS))


# ------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------

def ripple_bench(wave, times):
    """The ripple frequency's component of the output sampled at the end of every phi2."""
    count = int(times["samples"])
    cycles = count * times["period"] * times["frequency"]
    if count != times["samples"] or count < 4 or cycles < 1 - 1e-9 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{times['samples']:g} samples of {times['period']:g} s hold "
                           f"{cycles:.6g} periods of the ripple, not a whole number")
    instants = (times["first_sample"] + np.arange(count)) * times["period"] + times["read_at"]
    supply = fit_sine(instants, sampled(wave, "v(vdd)", instants), times["frequency"])
    output = fit_sine(instants, sampled(wave, "v(out)", instants), times["frequency"])

    # phase of the output against the supply, 0 where the output rises with it
    phase = math.remainder(output.phase - supply.phase, 2 * math.pi)
    figures = {"ripple_mv": supply.amplitude * 1e3, "out_ripple_uv": output.amplitude * 1e6,
               "phase_deg": math.degrees(phase), "out_residual_uv": output.residual * 1e6}
    reason = _ripple_out_of_range("ripple", supply.amplitude)
    if not reason and supply.residual > SUPPLY_RESIDUAL * supply.amplitude:
        reason = (f"the supply departs {supply.residual * 1e3:.3g} mV rms from a sine at "
                  f"{times['frequency']:g} Hz, more than {SUPPLY_RESIDUAL:.0%} of its ripple")
    if not reason:
        figures["out_per_vdd"] = output.amplitude * math.cos(phase) / supply.amplitude
    if not reason and output.amplitude < RESOLVED * output.standard_error:
        reason = (f"the output ripple of {output.amplitude * 1e6:.3g} uV is less than {RESOLVED:g} "
                  f"standard errors of its fit ({output.standard_error * 1e6:.3g} uV)")
    return PsrrResult(figures=figures, reason=reason,
                      psrr_db=None if reason else psrr_db(supply.amplitude, output.amplitude))


def ripple_folder(folder):
    folder = Path(folder)
    return ripple_bench(read_wave(folder / "psrr_ripple_wave.txt", WAVE_COLUMNS),
                        read_values(folder / "psrr_ripple_times.txt", RIPPLE_KEYS))
