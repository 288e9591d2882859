# ==================================================================
# measure.py  Step bench figures from simulator output
# ==================================================================

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bedcol import BedcolError

FULL_SCALE_V   = 0.150
STEP_TOLERANCE = 0.02
SETTLE_BAND_V  = 3e-3
NOMINAL_GAIN   = 2.0
MIN_POINTS     = 100
DRIFT_SKIP     = 500e-9      # the drift is read from the end of the settling window on

# i(vcolumn) is the current from the pixel into the column line, which is the sink's own
# drain current over whole periods. vdsat_sink is the saturation voltage of the bench's
# reference device, a unit of the sink at the same gate voltage and current density.
WAVE_COLUMNS = ("time", "v(out)", "v(col)", "i(vdd)", "i(vcolumn)", "i(vref)", "vdsat_sink")
PROBES = ("v(xdut.x)", "v(xdut.gn)", "v(xdut.gp)")
PIXEL_COLUMNS = ("v(xpixel.pd)", "v(col_kit)", "v(xkit.pd)")
TIME_KEYS = ("period", "dark_start", "full_start", "long_dark_start", "long_full_start",
             "az_end_at", "signal_at", "phi2_start", "reset_at", "long_reset_at")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(BedcolError):
    """Simulator output that is missing, garbled or too short to measure."""


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

@dataclass
class Wave:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        return self.signals[name]


def read_wave(path, columns=WAVE_COLUMNS):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")

    table = np.array(rows)
    time = table[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return Wave(time, {name: table[:, header.index(name)] for name in columns if name != "time"})


def read_values(path, keys=TIME_KEYS):
    """Read lines 'name = number'. Every name in keys must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not NUMBER.fullmatch(value.strip()):
            raise MeasureError(f"{path}:{number}: not 'name = number': '{line.strip()}'")
        found[name.strip()] = float(value)
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return found


# ------------------------------------------------------------------
# Samples and integrals
# ------------------------------------------------------------------

def value_at(wave, name, time):
    if not wave.time[0] <= time <= wave.time[-1]:
        raise MeasureError(f"{name} at {time:.4g} s lies outside the run ({wave.time[0]:.4g} to {wave.time[-1]:.4g} s)")
    return float(np.interp(time, wave.time, wave[name]))


def integral(wave, values, start, stop):
    """Trapezoidal integral of values from start to stop, ends interpolated."""
    if not wave.time[0] <= start < stop <= wave.time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (wave.time > start) & (wave.time < stop)
    time = np.concatenate(([start], wave.time[inside], [stop]))
    level = np.concatenate(([np.interp(start, wave.time, values)], values[inside],
                            [np.interp(stop, wave.time, values)]))
    return float(np.sum(np.diff(time) * (level[1:] + level[:-1]) / 2))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def column_step(wave, times, start):
    """Column change from the signal sample to the reset sample of one period."""
    signal = value_at(wave, "v(col)", start + times["signal_at"])
    reset = value_at(wave, "v(col)", start + times["reset_at"])
    return reset - signal


def step_in_range(dvcol, target=FULL_SCALE_V, tolerance=STEP_TOLERANCE):
    return abs(dvcol - target) <= tolerance * target


def gain_error_pct(dvout, dvcol, gain=NOMINAL_GAIN):
    """Percent error of an inverting gain, or None where the signs agree."""
    if dvcol == 0 or dvout == 0 or (dvout > 0) == (dvcol > 0):
        return None
    return abs(1 + dvout / (gain * dvcol)) * 100


def settle_time(wave, start, stop, band=SETTLE_BAND_V):
    """Last time after start at which out lies outside the band around out at stop, or None
    for an output that never leaves the band, which is no proof of settling."""
    inside = (wave.time >= start) & (wave.time <= stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {start:.4g} to {stop:.4g} s, "
                           f"at least {MIN_POINTS} are needed")
    time = wave.time[inside]
    error = np.abs(wave["v(out)"][inside] - value_at(wave, "v(out)", stop))
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last + 1 == time.size:
        return float(time[-1] - start)

    # band crossing between the last sample outside and the first inside
    before, after = error[last], error[last + 1]
    fraction = (before - band) / (before - after)
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def supply_current(wave, start, period, opens=None):
    """Mean current of vdd and of the column-line sink over one period, plus vref's net
    charge. The pixel supplies are not read, so the pixel's reset charge is not counted.
    opens, where given, is where the charge is first read, for a run whose first point
    lies after the period's start."""
    opens = start if opens is None else opens
    drawn = -wave["i(vdd)"] + wave["i(vcolumn)"]
    charge = integral(wave, drawn, opens, start + period)
    reference = abs(integral(wave, -wave["i(vref)"], opens, start + period))
    return (charge + reference) / period


def drift(wave, name, start, stop):
    """Magnitude of the mean slope of a signal from start to stop, in volts per second."""
    return abs(value_at(wave, name, stop) - value_at(wave, name, start)) / (stop - start)


def sink_headroom(wave, start, stop):
    """Least drain-source voltage of the sink less its saturation voltage, with the column
    at its lowest level between start and stop."""
    inside = (wave.time >= start) & (wave.time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no points from {start:.4g} to {stop:.4g} s")
    lowest = np.argmin(wave["v(col)"][inside])
    return float(wave["v(col)"][inside][lowest] - wave["vdsat_sink"][inside][lowest])


# ------------------------------------------------------------------
# Step bench
# ------------------------------------------------------------------

def _greater(first, second):
    """The greater of two figures, or None where either could not be formed."""
    if first is None or second is None:
        return None
    return max(first, second)


@dataclass
class StepResult:
    col_dark_v: float
    dvcol_mv: float
    dvout_mv: float
    dvcol_settled_mv: float
    dvout_settled_mv: float
    gain_error_end_pct: float | None
    gain_error_settled_pct: float | None
    settle_dark_ns: float | None
    settle_full_ns: float | None
    idd_dark_ua: float
    idd_full_ua: float
    dark_drift_mv_per_us: float
    sink_headroom_mv: float
    nodes_v: dict
    pixel: dict
    reason: str = ""

    @property
    def gain_error_pct(self):
        return _greater(self.gain_error_end_pct, self.gain_error_settled_pct)

    @property
    def settle_ns(self):
        return _greater(self.settle_dark_ns, self.settle_full_ns)

    @property
    def idd_ua(self):
        return max(self.idd_dark_ua, self.idd_full_ua)

    def lines(self):
        """Lines 'name = number'. A column step off full scale voids every figure."""
        found = [("col_dark_v", self.col_dark_v), ("dvcol_mv", self.dvcol_mv), ("dvout_mv", self.dvout_mv),
                 ("dvcol_settled_mv", self.dvcol_settled_mv), ("dvout_settled_mv", self.dvout_settled_mv)]
        found += [(f"{node}_phi1_v", value) for node, value in self.nodes_v.items()]
        found += list(self.pixel.items())
        if not self.reason:
            found += [("gain_error_end_pct", self.gain_error_end_pct),
                      ("gain_error_settled_pct", self.gain_error_settled_pct),
                      ("gain_error_pct", self.gain_error_pct),
                      ("settle_dark_ns", self.settle_dark_ns), ("settle_full_ns", self.settle_full_ns),
                      ("settle_ns", self.settle_ns),
                      ("idd_dark_ua", self.idd_dark_ua), ("idd_full_ua", self.idd_full_ua), ("idd_ua", self.idd_ua),
                      ("dark_drift_mv_per_us", self.dark_drift_mv_per_us),
                      ("sink_headroom_mv", self.sink_headroom_mv)]
        return [f"{name} = {value:.6g}" for name, value in found if value is not None]

    def notes(self):
        if self.reason:
            return [self.reason]
        notes = []
        if self.gain_error_end_pct is None or self.gain_error_settled_pct is None:
            notes.append("the output moved the same way as the column, so there is no gain error")
        for period, value in (("dark", self.settle_dark_ns), ("full-scale", self.settle_full_ns)):
            if value is None:
                notes.append(f"the {period} output never left the settling band, so there is no settling time")
        return notes


def _drift_window(times):
    """From the end of the settling window of the dark repeat's long phi2 to its end."""
    long_dark = times["long_dark_start"]
    return long_dark + times["phi2_start"] + DRIFT_SKIP, long_dark + times["long_reset_at"]


def pixel_figures(wave, times, junction_ff):
    """Levels and dark drift of the bench pixel beside those of the kit-junction pixel."""
    dark, full = times["dark_start"], times["full_start"]
    figures = {
        "pd_dark_v":     value_at(wave, "v(xpixel.pd)", dark + times["signal_at"]),
        "col_full_v":    value_at(wave, "v(col)", full + times["signal_at"]),
        "pd_dark_kit_v": value_at(wave, "v(xkit.pd)", dark + times["signal_at"]),
        "col_dark_kit_v": value_at(wave, "v(col_kit)", dark + times["signal_at"]),
        "col_full_kit_v": value_at(wave, "v(col_kit)", full + times["signal_at"]),
    }
    kit_line = Wave(wave.time, {"v(col)": wave["v(col_kit)"]})
    figures["dvcol_kit_mv"] = 1e3 * (column_step(kit_line, times, full) - column_step(kit_line, times, dark))
    figures["dark_drift_kit_mv_per_us"] = drift(wave, "v(col_kit)", *_drift_window(times)) * 1e-3
    figures["junction_ff"] = junction_ff
    return figures


def step_bench(wave, times, junction_ff):
    period = times["period"]
    dark, full = times["dark_start"], times["full_start"]
    long_dark, long_full = times["long_dark_start"], times["long_full_start"]

    dvcol = column_step(wave, times, full) - column_step(wave, times, dark)
    dvout = (value_at(wave, "v(out)", full + times["reset_at"])
             - value_at(wave, "v(out)", dark + times["reset_at"]))

    # settled values at the end of the long phi2 repeats
    long_times = dict(times, reset_at=times["long_reset_at"])
    dvcol_settled = column_step(wave, long_times, long_full) - column_step(wave, long_times, long_dark)
    dvout_settled = (value_at(wave, "v(out)", long_full + times["long_reset_at"])
                     - value_at(wave, "v(out)", long_dark + times["long_reset_at"]))

    settles = [settle_time(wave, start + times["phi2_start"], start + times["long_reset_at"])
               for start in (long_dark, long_full)]
    currents = [supply_current(wave, start, period) for start in (dark, full)]
    dark_drift = drift(wave, "v(col)", *_drift_window(times))
    headroom = sink_headroom(wave, full, full + period)
    nodes = {name[len("v(xdut."):-1]: value_at(wave, name, full + times["az_end_at"]) for name in PROBES}
    nodes["out"] = value_at(wave, "v(out)", full + times["az_end_at"])

    reason = ""
    for label, step in (("column step", dvcol), ("column step of the long repeats", dvcol_settled)):
        if not step_in_range(step):
            reason = f"the {label} of {step * 1e3:.2f} mV is more than {STEP_TOLERANCE:.0%} from full scale"
            break
    return StepResult(
        col_dark_v=value_at(wave, "v(col)", dark + times["signal_at"]),
        dvcol_mv=dvcol * 1e3,
        dvout_mv=dvout * 1e3,
        dvcol_settled_mv=dvcol_settled * 1e3,
        dvout_settled_mv=dvout_settled * 1e3,
        gain_error_end_pct=gain_error_pct(dvout, dvcol),
        gain_error_settled_pct=gain_error_pct(dvout_settled, dvcol_settled),
        settle_dark_ns=None if settles[0] is None else settles[0] * 1e9,
        settle_full_ns=None if settles[1] is None else settles[1] * 1e9,
        idd_dark_ua=currents[0] * 1e6,
        idd_full_ua=currents[1] * 1e6,
        dark_drift_mv_per_us=dark_drift * 1e-3,
        sink_headroom_mv=headroom * 1e3,
        nodes_v=nodes,
        pixel=pixel_figures(wave, times, junction_ff),
        reason=reason,
    )


def step_folder(folder):
    folder = Path(folder)
    junction = read_values(folder / "step_pixel.txt", ("junction_ff",))["junction_ff"]
    return step_bench(read_wave(folder / "step_wave.txt", WAVE_COLUMNS + PROBES + PIXEL_COLUMNS),
                      read_values(folder / "step_times.txt"), junction)


# ------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------

def post(name, read, conditions=False):
    """The body of a bench's post script: the figures of the run folder that
    signoff names in SIGNOFF_DIR, one 'name = number' a line, and a note for each
    figure that is not formed. With conditions, the run's conditions are kept
    beside its figures, for the crossing study."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if conditions:
        found = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
                 if key.startswith("SIGNOFF_") and key not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        with open(os.path.join(folder, "conditions.json"), "w") as handle:
            json.dump(found, handle, indent=1, sort_keys=True)
    try:
        result = read(folder)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(line)
    for note in result.notes():
        print(f"{name}: no figure, {note}")
    return 0
