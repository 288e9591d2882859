# ==================================================================
# bright.py  Bright-pixel bench figures from simulator output
# ==================================================================

from dataclasses import dataclass, field
from pathlib import Path

from bedcol.measure import FULL_SCALE_V, NOMINAL_GAIN, column_step, read_values, read_wave, value_at
from bedcol.offset import STEP_LIMIT_V

LEVELS = ("124n", "1u12")
LIT_PERIODS = 2
FULL_SCALE_OUT_V = NOMINAL_GAIN * FULL_SCALE_V

# A level whose signal sample stays within one full-scale column step of the dark
# column is not a bright pixel. Without this a light source that never came on
# would read as a dark pixel under the bright rows.
LIT_MIN_V = FULL_SCALE_V

WAVE_COLUMNS = ("time", "v(out)", "v(col)")
TIME_KEYS = ("period", "dark_start", "lit_start", "signal_at", "reset_at")


def out_share_pct(out, out_dark):
    """Output change from the dark period as a share of the full-scale output step,
    positive toward full scale, so that a reading darker than black is negative."""
    return -(out - out_dark) / FULL_SCALE_OUT_V * 100


@dataclass
class Dark:
    col_v: float
    out_v: float
    dvcol_mv: float


@dataclass
class Lit:
    signal_mv: float
    dvcol_mv: float
    out_pct: float


@dataclass
class Level:
    dark: Dark
    periods: list
    reasons: list = field(default_factory=list)

    @property
    def worst(self):
        return min(self.periods, key=lambda period: period.out_pct)


@dataclass
class BrightResult:
    levels: dict

    def lines(self):
        """Lines 'name = number'. A level whose dark period is not dark, or whose
        lit periods are not bright, prints its levels but no step or share."""
        found = []
        for name, level in self.levels.items():
            found += [(f"col_dark_{name}_v", level.dark.col_v), (f"out_dark_{name}_v", level.dark.out_v),
                      (f"dvcol_dark_{name}_mv", level.dark.dvcol_mv),
                      (f"bright_signal_{name}_mv", level.worst.signal_mv)]
            if not level.reasons:
                found += [(f"bright_dvcol_{name}_mv", level.worst.dvcol_mv),
                          (f"bright_out_{name}_pct", level.worst.out_pct),
                          (f"bright_out_{name}_last_pct", level.periods[-1].out_pct)]
        return [f"{name} = {value:.6g}" for name, value in found]

    def notes(self):
        return [reason for level in self.levels.values() for reason in level.reasons]


def _dark(wave, times, start):
    return Dark(col_v=value_at(wave, "v(col)", start + times["signal_at"]),
                out_v=value_at(wave, "v(out)", start + times["reset_at"]),
                dvcol_mv=column_step(wave, times, start) * 1e3)


def _lit(wave, times, start, dark):
    signal = value_at(wave, "v(col)", start + times["signal_at"])
    out = value_at(wave, "v(out)", start + times["reset_at"])
    return Lit(signal_mv=(dark.col_v - signal) * 1e3,
               dvcol_mv=column_step(wave, times, start) * 1e3 - dark.dvcol_mv,
               out_pct=out_share_pct(out, dark.out_v))


def bright_level(name, wave, times):
    dark = _dark(wave, times, times["dark_start"])
    level = Level(dark, [_lit(wave, times, times["lit_start"] + index * times["period"], dark)
                         for index in range(LIT_PERIODS)])
    if not abs(dark.dvcol_mv) <= STEP_LIMIT_V * 1e3:
        level.reasons.append(f"the {name}A run's dark period made a column step of {dark.dvcol_mv:.3f} mV, "
                             f"more than {STEP_LIMIT_V * 1e3:g} mV from zero, so it is no dark reference")
    if not level.worst.signal_mv >= LIT_MIN_V * 1e3:
        level.reasons.append(f"the {name}A run's signal sample lies {level.worst.signal_mv:.2f} mV below "
                             f"the dark column, less than the {LIT_MIN_V * 1e3:g} mV of full scale, "
                             f"so the pixel is not bright")
    return level


def bright_folder(folder):
    folder = Path(folder)
    times = read_values(folder / "bright_times.txt", TIME_KEYS)
    return BrightResult({name: bright_level(name, read_wave(folder / f"bright_{name}_wave.txt", WAVE_COLUMNS), times)
                         for name in LEVELS})
