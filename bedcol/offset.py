# ==================================================================
# offset.py  Offset bench figures from simulator output
# ==================================================================

from dataclasses import dataclass
from pathlib import Path

from bedcol.measure import NOMINAL_GAIN, column_step, read_values, read_wave, value_at

# A column step adds to vos_mv one for one, so a step as large as the offset row's
# 3 mV limit would pass for an offset of the whole limit. Such a run is not a
# zero-step run and forms no figure.
STEP_LIMIT_V = 3e-3

# An offset is a steady level. The clean slice's moves by under 1 uV from one
# period to the next; one that moves further is a loop that does not settle,
# such as a gate left floating, and forms no figure.
DRIFT_LIMIT_UV = 50.0

WAVE_COLUMNS = ("time", "v(out)", "v(col)", "v(vref)")
TIME_KEYS = ("period", "previous_start", "last_start", "signal_at", "reset_at")


def offset_mv(out, vref, gain=NOMINAL_GAIN):
    """Input-referred offset in mV, signed, from out at the end of phi2 with a zero
    column step. The nominal gain divides, so a broken loop still gives a number."""
    return -(out - vref) / gain * 1e3


@dataclass
class OffsetResult:
    dark_level_v: float
    dvcol_mv: float
    vos_mv: float
    vos_previous_mv: float
    reason: str = ""

    @property
    def vos_drift_uv(self):
        """How far vos_mv moved over the last period, as a magnitude."""
        return abs(self.vos_mv - self.vos_previous_mv) * 1e3

    def lines(self):
        """Lines 'name = number'. A column step that is not zero voids the offset."""
        found = [("dark_level_v", self.dark_level_v), ("dvcol_mv", self.dvcol_mv)]
        if not self.reason:
            found += [("vos_mv", self.vos_mv), ("vos_previous_mv", self.vos_previous_mv),
                      ("vos_drift_uv", self.vos_drift_uv)]
        return [f"{name} = {value:.6g}" for name, value in found]

    def notes(self):
        return [self.reason] if self.reason else []


def _period_offset(wave, times, start):
    return offset_mv(value_at(wave, "v(out)", start + times["reset_at"]),
                     value_at(wave, "v(vref)", start + times["reset_at"]))


def offset_bench(wave, times):
    last = times["last_start"]
    dvcol = column_step(wave, times, last)
    result = OffsetResult(
        dark_level_v=value_at(wave, "v(col)", last + times["signal_at"]),
        dvcol_mv=dvcol * 1e3,
        vos_mv=_period_offset(wave, times, last),
        vos_previous_mv=_period_offset(wave, times, times["previous_start"]),
    )
    if abs(dvcol) > STEP_LIMIT_V:
        result.reason = (f"the column step of {dvcol * 1e3:.3f} mV is more than {STEP_LIMIT_V * 1e3:g} mV "
                         f"from zero, so the run has no zero step")
    elif not result.vos_drift_uv <= DRIFT_LIMIT_UV:
        result.reason = (f"the offset moved {result.vos_drift_uv:.4g} uV over the last period, more than "
                         f"{DRIFT_LIMIT_UV:g} uV, so the output has not settled")
    return result


def offset_folder(folder):
    folder = Path(folder)
    return offset_bench(read_wave(folder / "offset_wave.txt", WAVE_COLUMNS),
                        read_values(folder / "offset_times.txt", TIME_KEYS))
