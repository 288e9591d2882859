# ==================================================================
# startup.py  Start-up bench figures from simulator output
# ==================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bedcol import measure
from bedcol.measure import MeasureError, read_values, read_wave, value_at

OUT_BAND_V         = measure.SETTLE_BAND_V
GAIN_ERROR_MAX_PCT = 5.0
CURRENT_MAX_UA     = 3.0
BIAS_BAND_V        = 1e-3
MIN_PERIODS        = 30

# The steady levels are the mean of the run's last periods, four of each kind. Those
# periods must agree among themselves within a tenth of the band that each level is
# held to, or the run has not reached its steady state and forms no figure.
STEADY_PERIODS  = 8
OUT_SPREAD_V    = OUT_BAND_V / 10
BIAS_SPREAD_V   = BIAS_BAND_V / 10

# A uic run records no point at 0 s. The first period's charge is read from the first
# point when it lies this close to the start.
FIRST_POINT_S = 1e-9

# The step bench's levels are held within the band of the out criterion, which a
# factor of 2 in the step (300 mV) or a level read on the wrong edge (the auto-zero
# level, about 180 mV from the dark level) exceeds many times over.
STEP_BENCH_BAND_V = OUT_BAND_V

BIAS_LINES   = ("vbp", "vbn", "vcp", "vcn")
WAVE_COLUMNS = ("time", "v(out)", "v(col)", "i(vdd)", "i(vcolumn)", "i(vref)") + \
               tuple(f"v({line})" for line in BIAS_LINES)
TIME_KEYS    = ("period", "periods", "signal_at", "reset_at")
KINDS        = ("dark", "full")


# ------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------

@dataclass
class Period:
    number: int
    kind: str
    out_v: float
    step_v: float
    idd_ua: float
    bias_v: dict
    gain_error_pct: float | None = None
    failures: list = field(default_factory=list)


def read_periods(wave, times):
    """Out, column step, supply current and bias levels of every period, numbered from 1.
    Odd periods are dark and even ones full scale, so each pair is a dark period and the
    full-scale period after it."""
    count = times["periods"]
    if count != int(count) or count < MIN_PERIODS or count % 2:
        raise MeasureError(f"{count:g} periods, an even number of at least {MIN_PERIODS} is needed")
    period = times["period"]
    periods = []
    for index in range(int(count)):
        start = index * period
        opens = wave.time[0] if start < wave.time[0] <= start + FIRST_POINT_S else None
        reset = start + times["reset_at"]
        periods.append(Period(
            number=index + 1,
            kind=KINDS[index % 2],
            out_v=value_at(wave, "v(out)", reset),
            step_v=measure.column_step(wave, times, start),
            idd_ua=measure.supply_current(wave, start, period, opens) * 1e6,
            bias_v={line: value_at(wave, f"v({line})", reset) for line in BIAS_LINES},
        ))

    for dark, full in zip(periods[0::2], periods[1::2]):
        error = measure.gain_error_pct(full.out_v - dark.out_v, full.step_v - dark.step_v)
        dark.gain_error_pct = full.gain_error_pct = error
    return periods


# ------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------

@dataclass
class StartupResult:
    periods: list
    steady_v: dict
    final_v: dict
    dvcol_mv: float
    reason: str = ""

    def last_failing(self, what=None):
        """Number of the last period that fails, for any cause or for one, 0 for none."""
        failing = [period.number for period in self.periods
                   if any(what is None or cause == what for cause in period.failures)]
        return failing[-1] if failing else 0

    @property
    def startup_periods(self):
        return None if self.reason else 1 + self.last_failing()

    def lines(self):
        """Lines 'name = number'. An unsteady end, a failing steady period or a column
        step off full scale voids the count."""
        first_dark, first_full = self.periods[0], self.periods[1]
        steady = self.periods[-STEADY_PERIODS:]
        found = [("dvcol_first_mv", (first_full.step_v - first_dark.step_v) * 1e3),
                 ("dvout_first_mv", (first_full.out_v - first_dark.out_v) * 1e3),
                 ("gain_error_first_pct", first_dark.gain_error_pct),
                 ("dvcol_mv", self.dvcol_mv),
                 ("steady_dark_v", self.steady_v["dark"]),
                 ("steady_full_v", self.steady_v["full"]),
                 ("gain_error_steady_pct", steady[-1].gain_error_pct),
                 ("idd_steady_ua", max(period.idd_ua for period in steady)),
                 ("last_failing_gain", self.last_failing("gain")),
                 ("last_failing_current", self.last_failing("current"))]
        if not self.reason:
            found += [("last_failing_out", self.last_failing("out"))]
            found += [(f"last_failing_{line}", self.last_failing(line)) for line in BIAS_LINES]
            found += [("startup_periods", self.startup_periods)]
        return [f"{name} = {value:.6g}" for name, value in found if value is not None]

    def notes(self):
        return [self.reason] if self.reason else []


def _spread(values):
    return max(values) - min(values)


def startup_bench(wave, times):
    periods = read_periods(wave, times)
    steady = periods[-STEADY_PERIODS:]
    reasons = []

    # steady levels of each kind
    steady_v, final_v = {}, {}
    for kind in KINDS:
        outs = [period.out_v for period in steady if period.kind == kind]
        if _spread(outs) > OUT_SPREAD_V:
            reasons.append(f"out at the end of the last {kind} periods spreads over "
                           f"{_spread(outs) * 1e3:.3f} mV, more than {OUT_SPREAD_V * 1e3:g} mV")
        steady_v[kind] = float(np.mean(outs))
        for line in BIAS_LINES:
            levels = [period.bias_v[line] for period in steady if period.kind == kind]
            if _spread(levels) > BIAS_SPREAD_V:
                reasons.append(f"{line} over the last {kind} periods spreads over "
                               f"{_spread(levels) * 1e3:.3f} mV, more than {BIAS_SPREAD_V * 1e3:g} mV")
            final_v[kind, line] = float(np.mean(levels))

    # column step of the steady pairs
    steps = [full.step_v - dark.step_v for dark, full in zip(steady[0::2], steady[1::2])]
    for step in steps:
        if not measure.step_in_range(step):
            reasons.append(f"a column step of {step * 1e3:.2f} mV in the last periods is more than "
                           f"{measure.STEP_TOLERANCE:.0%} from full scale")
            break

    # failures of every period
    for period in periods:
        if abs(period.out_v - steady_v[period.kind]) > OUT_BAND_V:
            period.failures.append("out")
        if period.gain_error_pct is None or period.gain_error_pct > GAIN_ERROR_MAX_PCT:
            period.failures.append("gain")
        if period.idd_ua > CURRENT_MAX_UA:
            period.failures.append("current")
        for line in BIAS_LINES:
            if abs(period.bias_v[line] - final_v[period.kind, line]) > BIAS_BAND_V:
                period.failures.append(line)

    failing = [period for period in steady if period.failures]
    if failing:
        reasons.append(f"period {failing[-1].number} of the last {STEADY_PERIODS} fails "
                       f"({', '.join(failing[-1].failures)}), so start-up does not end inside the run")

    return StartupResult(periods=periods, steady_v=steady_v, final_v=final_v,
                         dvcol_mv=steps[-1] * 1e3, reason="; ".join(reasons))


def startup_folder(folder):
    folder = Path(folder)
    return startup_bench(read_wave(folder / "startup_wave.txt", WAVE_COLUMNS),
                         read_values(folder / "startup_times.txt", TIME_KEYS))


# ------------------------------------------------------------------
# Against the step bench
# ------------------------------------------------------------------

def step_bench_levels(folder):
    """Out at the end of phi2 in the step bench's full-scale period and in the dark
    period after it. In the start-up run every dark period follows a full-scale one."""
    folder = Path(folder)
    wave = read_wave(folder / "step_wave.txt", ("time", "v(out)"))
    times = read_values(folder / "step_times.txt")
    full = times["full_start"]
    return {"dark": value_at(wave, "v(out)", full + times["period"] + times["reset_at"]),
            "full": value_at(wave, "v(out)", full + times["reset_at"])}


def against_step_bench(startup, step, band=STEP_BENCH_BAND_V):
    """Lines comparing the start-up run's steady levels with the step bench's, and
    whether every level lies within the band."""
    if startup.reason:
        return [f"no steady levels: {startup.reason}"], False
    lines, held = [], True
    for kind in KINDS:
        difference = startup.steady_v[kind] - step[kind]
        held = held and abs(difference) <= band
        lines.append(f"{kind:<4}  start-up {startup.steady_v[kind]:.5f} V  step {step[kind]:.5f} V  "
                     f"difference {difference * 1e3:+.3f} mV")
    return lines, held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bedcol.startup")
    parser.add_argument("startup_folder", help="run folder of the start-up bench")
    parser.add_argument("step_folder", help="run folder of the step bench at the same corner")
    arguments = parser.parse_args(argv)
    try:
        lines, held = against_step_bench(startup_folder(arguments.startup_folder),
                                         step_bench_levels(arguments.step_folder))
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"{'held' if held else 'not held'} within {STEP_BENCH_BAND_V * 1e3:g} mV")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
