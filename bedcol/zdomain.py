# ==================================================================
# zdomain.py  z-domain check of the slice in integrator mode
# ==================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from bedcol import BedcolError
from bedcol.measure import MeasureError, read_values, read_wave

ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "benches" / "bias.spice"

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

# vref and ibias follow [bias] of configs/sky130.toml.
VREF_V       = 0.60
IBIAS_UA     = 0.10
COLUMN_V     = 0.45
STEP_V       = 0.008
GAIN_STEP_V  = 0.100
SAMPLES      = 16
PERIOD_NS    = 1000
HOLD_NS      = 2500
FO_START_V   = 0.25

# times in a period, ns
PHI1_END   = 470
PHI1E_END  = 465
PHI2_START = 480
PHI2_END   = 990
GAP_AT     = 478
READ_AT    = 989
RAMP       = (485, 495)

TOLERANCE_V        = 1e-3
TOLERANCE_FRACTION = 0.02
STEP_TOLERANCE     = 0.02

# Half of the phi2 switch's channel charge is taken to land on fo as it opens, the
# even split of a switch that turns off quickly. It is the one factor of the form
# that is not a capacitance; carry_read checks it.
CHANNEL_SHARE = 0.5

SLICE   = "col_slice"
PROBES  = ("v(out)", "v(col)", "v(xdut.x)", "v(xdut.fo)", "v(xdut.gn)", "v(xdut.gp)")
COLUMNS = ("time",) + PROBES
DEVICE_SUMS    = ("channel", "fo_devices", "x_devices")
DEVICE_COLUMNS = COLUMNS + DEVICE_SUMS
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")


class ZdomainError(MeasureError):
    """A z-domain run that failed or left output that cannot be read."""


# ------------------------------------------------------------------
# Capacitances from the extracted netlist
# ------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


def spice_number(word):
    match = SPICE_NUMBER.fullmatch(word.lower())
    if not match:
        raise ZdomainError(f"'{word}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    farads: float | None = None       # None for a kit capacitor, valued by the simulator
    model: str = ""
    w: float = 0.0
    l: float = 0.0

    @property
    def size(self):
        return (self.model, self.w, self.l)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _body(text, cell):
    body, inside, found = [], False, False
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif inside and keyword == ".ends":
            return body
        elif inside:
            body.append(line)
    if not found:
        raise ZdomainError(f"no subcircuit {cell} in the netlist")
    raise ZdomainError(f"subcircuit {cell} has no .ends")


def read_capacitors(text, cell=SLICE):
    """Every capacitor of one subcircuit. A resistor means an RC extraction, whose split
    nets the sums below cannot follow, so it is refused."""
    capacitors = []
    for line in _body(text, cell):
        words = line.split()
        kind = words[0][0].upper()
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if kind == "R":
            raise ZdomainError(f"resistor in the netlist ({words[0]}); the check needs capacitors only")
        if kind == "C":
            if len(plain) < 3:
                raise ZdomainError(f"garbled capacitor line: {line}")
            capacitors.append(Capacitor(words[0], plain[0], plain[1], spice_number(plain[2])))
        elif kind == "X" and any("cap_mim" in word for word in plain):
            if len(plain) != 3 or "w" not in params or "l" not in params:
                raise ZdomainError(f"garbled kit capacitor line: {line}")
            if "m" in params:
                raise ZdomainError(f"kit capacitor with m= ({words[0]}); repeat the instance instead")
            capacitors.append(Capacitor(words[0], plain[0], plain[1], None, plain[2],
                                        spice_number(params["w"]), spice_number(params["l"])))
    if not capacitors:
        raise ZdomainError(f"subcircuit {cell} holds no capacitor")
    return capacitors


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    multiplied: bool = False

    def probe(self, parameter):
        """The simulator's name for one of the device's operating-point values. A kit
        transistor is a subcircuit around one BSIM4 device named after the model."""
        return f"@m.xdut.{self.name.lower()}.m{self.model}[{parameter}]"


def read_transistors(text, cell=SLICE):
    transistors = []
    for line in _body(text, cell):
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0].upper() != "X" or not any("fet" in word for word in plain):
            continue
        if len(plain) != 5 or "fet" not in plain[4]:
            raise ZdomainError(f"garbled transistor line: {line}")
        multiplied = any(word.lower().startswith("m=") for word in words[1:])
        transistors.append(Transistor(words[0], *plain, multiplied))
    return transistors


def device_sums(transistors):
    """Expressions for the three device capacitances that the form adds to the netlist's
    capacitors: the channel capacitance of the fo-out switch (the slope of its channel
    charge with the level it passes), and the junction, overlap and intrinsic capacitance
    of every drain or source on fo and on x."""
    for device in transistors:
        if device.multiplied and {"fo", "x"} & {device.drain, device.source}:
            raise ZdomainError(f"{device.name} has m=, whose device values the sums would count once")
    switch = [device for device in transistors if {device.drain, device.source} == {"fo", "out"}]
    if not switch:
        raise ZdomainError("no transistor between fo and out, so the phi2 switch cannot be found")
    channel = [device.probe(parameter) for device in switch for parameter in ("cdd", "css", "cds", "csd")]
    sums = {"channel": channel}
    for net in ("fo", "x"):
        terms = []
        for device in transistors:
            if net in (device.gate, device.body):
                raise ZdomainError(f"{device.name} has its gate or body on {net}, which the form does not cover")
            if device.drain == net:
                terms += [device.probe(parameter) for parameter in ("capbd", "cgdo", "cdd")]
            if device.source == net:
                terms += [device.probe(parameter) for parameter in ("capbs", "cgso", "css")]
        if not terms:
            raise ZdomainError(f"no transistor on {net}")
        sums[f"{net}_devices"] = terms
    return sums


def kit_sizes(capacitors):
    return sorted({capacitor.size for capacitor in capacitors if capacitor.farads is None})


def pair_totals(capacitors, kit_values):
    """Capacitance between every pair of nets, keyed by the sorted pair."""
    totals = {}
    for capacitor in capacitors:
        if capacitor.plus == capacitor.minus:
            continue
        farads = capacitor.farads
        if farads is None:
            if capacitor.size not in kit_values:
                raise ZdomainError(f"no simulated value for {capacitor.model} w={capacitor.w:g} l={capacitor.l:g}")
            farads = kit_values[capacitor.size]
        key = tuple(sorted((capacitor.plus, capacitor.minus)))
        totals[key] = totals.get(key, 0.0) + farads
    return totals


@dataclass
class Capacitances:
    cs: float              # x to col
    cf: float              # x to fo, and x to out if any
    ccn: float             # x to gn
    ccp: float             # x to gp
    x_other: float         # x to every other net
    fo_out: float          # fo to out
    fo_total: float        # everything on fo
    channel: float = 0.0     # phi2 switch channel, end of phi2
    fo_devices: float = 0.0  # transistors on fo, phi1
    x_devices: float = 0.0   # transistors on x, phi2

    @classmethod
    def from_pairs(cls, totals):
        def between(first, second):
            return totals.get(tuple(sorted((first, second))), 0.0)

        def on(net):
            return sum(value for pair, value in totals.items() if net in pair)

        found = cls(cs=between("x", "col"), cf=between("x", "fo") + between("x", "out"),
                    ccn=between("x", "gn"), ccp=between("x", "gp"), x_other=0.0,
                    fo_out=between("fo", "out"), fo_total=on("fo"))
        found.x_other = on("x") - found.cs - found.cf - found.ccn - found.ccp
        missing = [name for name in ("cs", "cf", "ccn", "ccp") if getattr(found, name) <= 0]
        if missing:
            raise ZdomainError(f"no capacitor for {', '.join(missing)} on x")
        return found

    def cx(self, gate_n=0.0, gate_p=0.0):
        """Capacitance that x charges per volt it moves in phi2. A coupling capacitor
        counts as far as its gate does not follow x (gate_n, gate_p are dg/dx)."""
        return (self.cs + self.cf + self.ccn * (1 - gate_n) + self.ccp * (1 - gate_p)
                + self.x_other + self.x_devices)


# ------------------------------------------------------------------
# Finite-gain form
# ------------------------------------------------------------------

def finite_gain(cx, cf, gain):
    """g = 1 / (1 + Cx / (A Cf))."""
    if gain <= 0 or cf <= 0 or cx <= 0:
        raise ZdomainError(f"no finite-gain factor for A = {gain:g}, Cx = {cx:g}, Cf = {cf:g}")
    return 1.0 / (1.0 + cx / (gain * cf))


def leak(gain_factor, carry):
    """r = 1 - g k, where k carries fo's level across phi1."""
    return 1.0 - gain_factor * carry


def carry_from_capacitors(caps, gain):
    """fo's carry factor, from the charge on fo between the end of phi2 and the end of
    phi1. out's return to its auto-zero level pulls fo through fo-out, x's return to vref
    pushes it through Cf, and the opening phi2 switch leaves its share of a channel charge
    that grows with the level. The column does not move in that time, so its coupling to
    fo drops out."""
    moved = caps.cf / gain - caps.fo_out + CHANNEL_SHARE * caps.channel
    return 1.0 + moved / (caps.fo_total + caps.fo_devices)


def predict(steps, gain_factor, ratio, leak_r, delta):
    """Y[n] = (1 - r) Y[n-1] - g (Cs/Cf) u[n] + delta from Y[0] = 0; steps holds u[1..N]."""
    levels = [0.0]
    for step in steps:
        levels.append((1 - leak_r) * levels[-1] - gain_factor * ratio * step + delta)
    return np.array(levels)


def offset_per_sample(zero, leak_r):
    """delta of the zero-step run: mean of Z[n] - (1 - r) Z[n-1], Z taken from Z[0]."""
    zero = np.asarray(zero, dtype=float) - zero[0]
    if zero.size < 2:
        raise ZdomainError("the zero-step run has fewer than two samples")
    return float(np.mean(zero[1:] - (1 - leak_r) * zero[:-1]))


def carry_factor(levels, floating):
    """Slope of fo at the end of phi1 (floating, period n+1) against out at the end of
    phi2 (levels, period n)."""
    levels, floating = np.asarray(levels, dtype=float), np.asarray(floating, dtype=float)
    if levels.size != floating.size or levels.size < 3:
        raise ZdomainError(f"{levels.size} levels and {floating.size} fo values; at least 3 pairs are needed")
    if np.ptp(levels) <= 0:
        raise ZdomainError("the zero-step run's output never moved, so fo's carry cannot be read")
    return float(np.polyfit(levels, floating, 1)[0])


def error_ratio(samples, predicted):
    """Worst |error| / (1 mV + 2 % of |predicted|), and the sample where it lies."""
    samples, predicted = np.asarray(samples, dtype=float), np.asarray(predicted, dtype=float)
    if samples.shape != predicted.shape or samples.size == 0:
        raise ZdomainError(f"{samples.size} samples against {predicted.size} predicted values")
    ratios = np.abs(samples - predicted) / (TOLERANCE_V + TOLERANCE_FRACTION * np.abs(predicted))
    worst = int(np.argmax(ratios))
    return float(ratios[worst]), worst


def open_loop_gain(first, second):
    """A = -dout/dx and each gate's dg/dx between two settled points of one transfer phase."""
    dx = second["x"] - first["x"]
    if dx == 0:
        raise ZdomainError("x did not move between the two settled points of the gain run")
    gain = -(second["out"] - first["out"]) / dx
    if gain <= 0:
        raise ZdomainError(f"the inverter does not invert (A = {gain:.4g})")
    return gain, (second["gn"] - first["gn"]) / dx, (second["gp"] - first["gp"]) / dx


def read_time_gain(levels):
    """A = -dout/dx and each gate's dg/dx over the samples of one run, read at the end of
    phi2, where x has not finished settling."""
    out = np.asarray(levels["out"], dtype=float)
    if out.size < 3 or np.ptp(out) <= 0:
        raise ZdomainError("too few distinct output levels to read the gain at the end of phi2")
    slope = {name: float(np.polyfit(out, levels[name], 1)[0]) for name in ("x", "gn", "gp")}
    if slope["x"] >= 0:
        raise ZdomainError(f"x rises with the output (dx/dout = {slope['x']:.4g}), so the inverter does not invert")
    return -1.0 / slope["x"], slope["gn"] / slope["x"], slope["gp"] / slope["x"]


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def _pwl(points):
    words = [f"{time}n {level}" for time, level in points]
    lines = ["+ " + "  ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "PWL(\n" + "\n".join(lines) + " )"


def _phase(starts, rise, falls):
    """High from rise to each fall of its period; a phase high at t = 0 starts high."""
    points = []
    for start, fall in zip(starts, falls):
        if start + rise == 0:
            points.append((0, "{vdd}"))
        else:
            points += [(start + rise, 0), (start + rise + 1, "{vdd}")]
        points += [(start + fall - 1, "{vdd}"), (start + fall, 0)]
    return points


def _column(steps):
    """A staircase from COLUMN_V; steps holds (time the ramp starts, step)."""
    level, points = COLUMN_V, [(0, f"{COLUMN_V:.6g}")]
    for time, step in steps:
        if step:
            points.append((time, f"{level:.6g}"))
            level += step
            points.append((time + RAMP[1] - RAMP[0], f"{level:.6g}"))
    return points


def _device_control(sums):
    """Save every device value that a sum needs, and add each sum up a term a line."""
    saves = [f"save {' '.join(PROBES)}"]
    lets = []
    for name, terms in sums.items():
        saves += [f"save {term}" for term in terms]
        lets.append(f"let {name} = {terms[0]}")
        lets += [f"let {name} = {name} + {term}" for term in terms[1:]]
    return saves, lets


def deck(title, header, netlist, starts, phi2_ends, steps, integrate, wave, extra_control=(), extra=(),
         sums=None):
    """One bench deck. In integrator mode rst stays low, so sw_rst never conducts, and fo
    starts from FO_START_V; otherwise rst follows phi1 as in the step bench."""
    stop = starts[-1] + phi2_ends[-1] + PERIOD_NS - PHI2_END
    saves, lets = _device_control(sums) if sums else ([], [])
    lines = [
        title,
        "",
        f".include {header}",
        f".include {netlist}",
        f".include {BIAS}",
        "",
        f".param vref_v   = {VREF_V}",
        f".param ibias_ua = {IBIAS_UA}",
        "",
        "Vdd   vdd  0 {vdd}",
        "Vss   vss  0 0",
        "Vref  vref 0 {vref_v}",
        "Cout  out  0 500f",
        "Ccol  col  0 500f",
        "Vcol  col  0 " + _pwl(_column(steps)),
        "",
        "Vphi1  phi1_in  0 " + _pwl(_phase(starts, 0, [PHI1_END] * len(starts))),
        "Vphi1e phi1e_in 0 " + _pwl(_phase(starts, 0, [PHI1E_END] * len(starts))),
        "Vphi2  phi2_in  0 " + _pwl(_phase(starts, PHI2_START, phi2_ends)),
        "Ephi1b  phi1_b_in  0 vdd phi1_in  1",
        "Ephi1eb phi1e_b_in 0 vdd phi1e_in 1",
        "Ephi2b  phi2_b_in  0 vdd phi2_in  1",
    ]
    if integrate:
        lines += ["Vrst  rst_in   0 0", "Erstb rst_b_in 0 vdd rst_in 1"]
    else:
        lines += ["Erst  rst_in   0 phi1_in   0 1", "Erstb rst_b_in 0 phi1_b_in 0 1"]
    lines += [
        "",
        "Xbphi1   phi1_in    phi1    vdd vss phase_buffer",
        "Xbphi1b  phi1_b_in  phi1_b  vdd vss phase_buffer",
        "Xbphi1e  phi1e_in   phi1e   vdd vss phase_buffer",
        "Xbphi1eb phi1e_b_in phi1e_b vdd vss phase_buffer",
        "Xbphi2   phi2_in    phi2    vdd vss phase_buffer",
        "Xbphi2b  phi2_b_in  phi2_b  vdd vss phase_buffer",
        "Xbrst    rst_in     rst     vdd vss phase_buffer",
        "Xbrstb   rst_b_in   rst_b   vdd vss phase_buffer",
        "",
        f"Xdut col out vref vbp vbn vcp vcn phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b vdd vss {SLICE}",
        *extra,
    ]
    if integrate:
        lines.append(f".ic v(xdut.fo) = {FO_START_V}")
    lines += [
        ".options reltol=1e-5",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *saves,
        f"tran 0.2n {stop}n 0 2n",
        *lets,
        f"wrdata {wave} " + " ".join(PROBES + tuple(sums or ())),
        *extra_control,
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def integrator_deck(header, netlist, step, wave, sums=None):
    starts = [index * PERIOD_NS for index in range(SAMPLES + 1)]
    steps = [(start + RAMP[0], step) for start in starts[1:]]
    title = f"col_slice integrator, {step * 1e3:g} mV column step per period"
    return deck(title, header, netlist, starts, [PHI2_END] * len(starts), steps, True, wave, sums=sums)


def gain_reads():
    """The two settled points of the gain run's transfer phase, ns."""
    return [PHI2_START + HOLD_NS - 1, PHI2_START + 2 * HOLD_NS - 1]


def gain_deck(header, netlist, sizes, wave, values):
    """One transfer phase held for twice HOLD_NS, with a GAIN_STEP_V column step half way,
    so both settled points share one auto-zero and one charge on x. One kit capacitor of
    every size in the slice sits on its own node, so the simulator gives its value at
    this corner. c1 is the capacitor inside the kit's MIM subcircuit."""
    starts, ends = [0], [PHI2_START + 2 * HOLD_NS]
    extra = ["Vkitcap kitcap 0 0"]
    control = []
    for index, (model, w, l) in enumerate(sizes):
        extra.append(f"Xkitcap_{index} kitcap 0 {model} w={w:g} l={l:g}")
        control.append(f"let kitcap_{index} = @c.xkitcap_{index}.c1[capacitance]")
        redirect = ">" if index == 0 else ">>"
        control.append(f'echo "kitcap_{index} = $&kitcap_{index}" {redirect} {values}')
    return deck("col_slice open-loop gain in the transfer phase", header, netlist, starts, ends,
                [(PHI2_START + HOLD_NS, GAIN_STEP_V)], False, wave, control, extra)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def ngspice(folder, name):
    """Run one deck single-threaded; a failed run raises."""
    log = folder / (Path(name).stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ZdomainError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    if (result.returncode != 0 or re.search(r"(?im)^\s*error", text) or "aborted" in text
            or "Timestep too small" in text):
        raise ZdomainError(f"ngspice failed on {name} (see {log})")


def read_levels(wave, times_ns, names=PROBES):
    """Probe values at the given times, each time inside the run."""
    levels = {}
    for name in names:
        values = []
        for time in times_ns:
            seconds = time * 1e-9
            if not wave.time[0] <= seconds <= wave.time[-1]:
                raise ZdomainError(f"{name} at {time} ns lies outside the run")
            values.append(float(np.interp(seconds, wave.time, wave[name])))
        levels[name] = np.array(values)
    return levels


def sample_times(offset):
    return [index * PERIOD_NS + offset for index in range(SAMPLES + 1)]


def integrator_levels(path, devices=False):
    """Levels at the end of every phi2 and in the gap before it. With devices, also the
    device capacitances: the channel at the end of the phi2 that each carry starts from,
    x in the phi2 of every sample, and fo in the phi1 that follows each sample."""
    wave = read_wave(path, DEVICE_COLUMNS if devices else COLUMNS)
    names = PROBES + (DEVICE_SUMS if devices else ())
    ends = read_levels(wave, sample_times(READ_AT), names)
    gaps = read_levels(wave, sample_times(GAP_AT), names)
    levels = {"out": ends["v(out)"], "x": ends["v(xdut.x)"], "gn": ends["v(xdut.gn)"], "gp": ends["v(xdut.gp)"],
              "fo_gap": gaps["v(xdut.fo)"], "step": ends["v(col)"][1:] - gaps["v(col)"][1:]}
    if devices:
        levels.update(channel=ends["channel"][:-1], x_devices=ends["x_devices"][1:], fo_devices=gaps["fo_devices"][1:])
        for name in DEVICE_SUMS:
            if not np.all(levels[name] > 0):
                raise ZdomainError(f"{name} is not a positive capacitance in {path}")
    return levels


def gain_levels(path):
    wave = read_wave(path, COLUMNS)
    levels = read_levels(wave, gain_reads())
    keys = {"out": "v(out)", "x": "v(xdut.x)", "gn": "v(xdut.gn)", "gp": "v(xdut.gp)"}
    return [{key: float(levels[name][index]) for key, name in keys.items()} for index in range(2)]


def check_steps(steps, target=STEP_V):
    steps = np.asarray(steps, dtype=float)
    wrong = np.abs(steps - target) > STEP_TOLERANCE * target
    if steps.size == 0 or np.any(wrong):
        raise ZdomainError(f"column steps {np.round(steps * 1e3, 3).tolist()} mV are not within "
                           f"{STEP_TOLERANCE:.0%} of {target * 1e3:g} mV")
    return steps


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

@dataclass
class Result:
    caps: Capacitances
    gain: float            # A at the end of phi2, from the zero-step run
    gate_n: float
    gate_p: float
    static: tuple          # A, dgn/dx, dgp/dx of the held transfer phase
    carry_read: float      # fo's carry as the zero-step run shows it
    samples: np.ndarray
    zero: np.ndarray
    steps: np.ndarray
    zero_fo_gap: np.ndarray

    @property
    def cx(self):
        return self.caps.cx(self.gate_n, self.gate_p)

    @property
    def ratio(self):
        return self.caps.cs / self.caps.cf

    @property
    def gain_factor(self):
        return finite_gain(self.cx, self.caps.cf, self.gain)

    @property
    def carry(self):
        return carry_from_capacitors(self.caps, self.gain)

    @property
    def leak_r(self):
        return leak(self.gain_factor, self.carry)

    @property
    def delta(self):
        return offset_per_sample(self.zero, self.leak_r)

    def form(self, gain_factor, leak_r):
        return predict(self.steps, gain_factor, self.ratio, leak_r, offset_per_sample(self.zero, leak_r))

    def predicted(self):
        return self.form(self.gain_factor, self.leak_r)

    def observed_gain_factor(self):
        """g seen directly in the zero-step run, as the slope of out at the end of phi2
        against fo at the end of phi1 of the same period."""
        return float(np.polyfit(self.zero_fo_gap[1:], self.zero[1:], 1)[0])

    def lines(self):
        relative = self.samples - self.zero[0]
        predicted = self.predicted()
        worst, at = error_ratio(relative, predicted)

        # the same form with the held gain, with the netlist's capacitors alone,
        # and the ideal integrator, each with its own offset from the zero-step run
        static_gain, static_n, static_p = self.static
        static_factor = finite_gain(self.caps.cx(static_n, static_p), self.caps.cf, static_gain)
        static_carry = carry_from_capacitors(self.caps, static_gain)
        static_ratio, _ = error_ratio(relative, self.form(static_factor, leak(static_factor, static_carry)))
        wiring = replace(self.caps, channel=0.0, fo_devices=0.0, x_devices=0.0)
        wiring_factor = finite_gain(wiring.cx(self.gate_n, self.gate_p), wiring.cf, self.gain)
        wiring_carry = carry_from_capacitors(wiring, self.gain)
        wiring_ratio, _ = error_ratio(relative, self.form(wiring_factor, leak(wiring_factor, wiring_carry)))
        ideal = self.form(1.0, 0.0)
        ideal_ratio, _ = error_ratio(relative, ideal)

        figures = [
            ("cs_ff", self.caps.cs * 1e15), ("cf_ff", self.caps.cf * 1e15),
            ("ccn_ff", self.caps.ccn * 1e15), ("ccp_ff", self.caps.ccp * 1e15),
            ("cx_other_ff", self.caps.x_other * 1e15), ("x_devices_ff", self.caps.x_devices * 1e15),
            ("cx_ff", self.cx * 1e15), ("fo_out_ff", self.caps.fo_out * 1e15),
            ("fo_total_ff", self.caps.fo_total * 1e15), ("fo_devices_ff", self.caps.fo_devices * 1e15),
            ("channel_ff", self.caps.channel * 1e15),
            ("inverter_gain", self.gain), ("gate_n_follow", self.gate_n), ("gate_p_follow", self.gate_p),
            ("inverter_gain_held", static_gain), ("gate_n_follow_held", static_n), ("gate_p_follow_held", static_p),
            ("gain", self.gain_factor), ("gain_held", static_factor), ("gain_observed", self.observed_gain_factor()),
            ("carry", self.carry), ("carry_wiring", wiring_carry), ("carry_read", self.carry_read),
            ("leak_r", self.leak_r), ("delta_mv", self.delta * 1e3), ("step_mv", float(np.mean(self.steps)) * 1e3),
            ("first_v", self.samples[0]), ("last_v", self.samples[-1]), ("zero_last_v", self.zero[-1]),
            ("worst_sample", at), ("worst_error_mv", abs(relative[at] - predicted[at]) * 1e3),
            ("error_ratio", worst), ("error_ratio_held", static_ratio), ("error_ratio_wiring", wiring_ratio),
            ("ideal_error_ratio", ideal_ratio), ("ideal_error_mv", float(np.max(np.abs(relative - ideal))) * 1e3),
        ]
        return [f"{name} = {value:.6g}" for name, value in figures]


def analyse(folder, netlist_text):
    folder = Path(folder)
    capacitors = read_capacitors(netlist_text)
    sizes = kit_sizes(capacitors)
    values = {}
    if sizes:
        values = read_values(folder / "zdomain_kitcap.txt", [f"kitcap_{index}" for index in range(len(sizes))])
    kit_values = {size: values[f"kitcap_{index}"] for index, size in enumerate(sizes)}
    caps = Capacitances.from_pairs(pair_totals(capacitors, kit_values))

    static = open_loop_gain(*gain_levels(folder / "zdomain_gain.txt"))
    step = integrator_levels(folder / "zdomain_step.txt")
    zero = integrator_levels(folder / "zdomain_zero.txt", devices=True)
    caps = replace(caps, **{name: float(np.mean(zero[name])) for name in DEVICE_SUMS})
    gain, gate_n, gate_p = read_time_gain(zero)
    carry_read = carry_factor(zero["out"][:-1], zero["fo_gap"][1:])
    return Result(caps, gain, gate_n, gate_p, static, carry_read, step["out"], zero["out"],
                  check_steps(step["step"]), zero["fo_gap"])


def run(folder, header, netlist):
    folder = Path(folder)
    text = Path(netlist).read_text(errors="replace")
    capacitors = read_capacitors(text)
    sums = device_sums(read_transistors(text))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    decks = {
        "zdomain_gain.sp": gain_deck(header, netlist, kit_sizes(capacitors), "zdomain_gain.txt", "zdomain_kitcap.txt"),
        "zdomain_step.sp": integrator_deck(header, netlist, STEP_V, "zdomain_step.txt"),
        "zdomain_zero.sp": integrator_deck(header, netlist, 0.0, "zdomain_zero.txt", sums),
    }
    for name, text in decks.items():
        (folder / name).write_text(text)
    for name in decks:
        ngspice(folder, name)
    return analyse(folder, Path(netlist).read_text(errors="replace"))


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"zdomain: {', '.join(missing)} not set; the check runs under signoff", file=sys.stderr)
        return 2
    try:
        result = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        lines = result.lines()
    except BedcolError as error:
        print(f"zdomain: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
