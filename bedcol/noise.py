# ==================================================================
# noise.py  Transient noise sources and the noise bench
# ==================================================================

import argparse
import functools
import json
import math
import os
import re
import shutil
import statistics
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bedcol import BedcolError, kits
from bedcol.equations import BOLTZMANN, kelvin
from bedcol.slice import _connections
from bedcol.zdomain import ZdomainError, _logical_lines, spice_number
from bedcol.zdomain import ngspice as zdomain_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

NOMINAL_GAIN = 2.0
MIN_SAMPLES  = 100
KEEP         = 0.90      # share of a white source's variance that a step passes through its pole
STEP_CEILING = 50e-9     # no source steps more coarsely, so a bias line still sees its band
PERIOD       = 1e-6
WARMUP       = 3         # periods before the first sample, for the bias lines
WINDOW_TAUS  = 10.0      # window length in time constants of the source's own pole
FLAT_SPREAD  = 0.10      # relative spread allowed in a thermal density read at several frequencies
BENCH_LOADS  = {"out": 500e-15, "col": 500e-15}

# Every switch is a Thevenin source in series with its own finger, placed on
# the side that is driven in its conducting phase, so that the source stops
# acting when the finger opens and needs no gating by the phases.
SWITCHES = {
    # role       term           phase   driven side
    "sw_x":    ("x_switch",    "phi1", "vref"),
    "sw_az_n": ("az_switch",   "phi1", "out"),
    "sw_az_p": ("az_switch",   "phi1", "out"),
    "sw_bp_n": ("vbp_switch",  "phi1", "vbp"),
    "sw_bp_p": ("vbp_switch",  "phi1", "vbp"),
    "sw_rst":  ("rst_switch",  "phi1", "vref"),
    "sw_f2_n": ("phi2_switch", "phi2", "out"),
    "sw_f2_p": ("phi2_switch", "phi2", "out"),
}

# Norton sources across drain and source, read on the node whose voltage
# they move in the transfer phase
AMPLIFIERS = {
    # role       term             read on
    "inv_n":   ("inverter",      "out"),
    "inv_p":   ("inverter",      "out"),
    "cas_n":   ("inverter",      "out"),
    "cas_p":   ("inverter",      "out"),
    "src_col": ("column_source", "col"),
}

# Where each term's noise is kept: the end of the phase edge that opens the
# switch, or, for the amplifiers, the auto-zero opening and the output read
PHASE_ENDS = {"phi1": 470e-9, "phi1e": 465e-9, "phi2": 990e-9}
SAMPLED_AT = {
    "x_switch":      ("phi1",),
    "az_switch":     ("phi1e",),
    "vbp_switch":    ("phi1",),
    "rst_switch":    ("phi1",),
    "phi2_switch":   ("phi2",),
    "inverter":      ("phi1e", "phi2"),
    "column_source": ("phi1", "phi2"),
}

TERMS = ("x_switch", "az_switch", "vbp_switch", "rst_switch", "phi2_switch",
         "inverter", "column_source", "bias")

# Levels of the phase sources in each held state, as fractions of vdd
HELD = {
    "phi1": {"phi1": 1, "phi1_b": 0, "phi1e": 1, "phi1e_b": 0, "phi2": 0, "phi2_b": 1, "rst": 1, "rst_b": 0},
    "phi2": {"phi1": 0, "phi1_b": 1, "phi1e": 0, "phi1e_b": 1, "phi2": 1, "phi2_b": 0, "rst": 0, "rst_b": 1},
}
FLOATING = ("x", "gn", "gp")      # nets held through an inductor in the transfer phase
HOLD_HENRY = 1e9
NOISE_SEED = "BEDCOL_NOISE_SEED"  # environment variable of a new draw of the noise sources


class NoiseError(BedcolError):
    """A noise source that cannot be sized, or a bench that cannot form its figure."""


# ------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------

@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    role: str = ""

    def instance(self, path):
        """ngspice's name of the model instance inside the kit's subcircuit."""
        prefix = f"{path}." if path else ""
        return f"m.{prefix}{self.name.lower()}.m{self.model.lower()}"


@dataclass
class Netlist:
    ports: list
    transistors: list
    capacitors: list                      # (name, plus, minus, farads)
    lines: list = field(default_factory=list)


def _farads(token):
    try:
        return spice_number(token)
    except ZdomainError:
        raise NoiseError(f"capacitance '{token}' is not a number") from None


def read_netlist(text, cell, mim_ff_um2=2.0):
    """Transistors and capacitors of one subcircuit, from a schematic or an
    extracted netlist."""
    lines = _logical_lines(text)
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = [word for word in words[2:] if "=" not in word], True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            body.append(line)
    if ports is None:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    if not inside:
        raise NoiseError(f"subcircuit {cell} has no .ends")

    transistors, capacitors = [], []
    for line in body:
        words = line.split()
        if words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            model = next((word for word in words[1:] if "=" not in word and "fet" in word), None)
            if model:
                nets = words[1:words.index(model)]
                if len(nets) != 4:
                    raise NoiseError(f"transistor line with {len(nets)} nets: {line}")
                transistors.append(Transistor(words[0], *nets, model))
            elif any("cap_mim" in word for word in words):
                values = dict(word.split("=", 1) for word in words if "=" in word)
                try:
                    area = float(values["w"]) * float(values["l"])
                except (KeyError, ValueError):
                    raise NoiseError(f"MIM line without w and l: {line}") from None
                capacitors.append((words[0], words[1], words[2], area * mim_ff_um2 * 1e-15))
        elif kind == "C":
            if len(words) < 4:
                raise NoiseError(f"garbled capacitor line: {line}")
            capacitors.append((words[0], words[1], words[2], _farads(words[3])))
    if not transistors:
        raise NoiseError(f"subcircuit {cell} holds no transistor")
    return Netlist(ports, transistors, capacitors, lines)


def classify(netlist, topology="cascode"):
    """Give every transistor its role in the device list by its gate and its
    channel's two nets, which an extracted netlist may swap."""
    connections, _ = _connections(topology)
    keys = {}
    for role, (drain, gate, source, _bulk) in connections.items():
        keys[(gate, frozenset((drain, source)))] = role
    for device in netlist.transistors:
        role = keys.get((device.gate, frozenset((device.drain, device.source))))
        if role is None:
            raise NoiseError(f"{device.name} ({device.drain} {device.gate} {device.source}) has no role in the slice")
        device.role = role
    missing = sorted(set(connections) - {device.role for device in netlist.transistors})
    if missing:
        raise NoiseError(f"no transistor for {', '.join(missing)} in the netlist")
    return netlist


def node_capacitance(netlist, net, extra=0.0):
    """Capacitance on one net from the netlist's capacitors, to any other net."""
    total = extra
    for _name, plus, minus, farads in netlist.capacitors:
        if net in (plus, minus) and plus != minus:
            total += farads
    return total


# ------------------------------------------------------------------
# Time steps, windows and amplitudes
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def passed_share(step, corner):
    """Share of a white source's variance that a source of this step passes
    through a single pole at corner (Hz). The source holds linearly
    interpolated samples, as trnoise does, so its density falls as
    sinc(f*step)^4."""
    if step <= 0 or corner <= 0:
        raise NoiseError("time step and corner frequency must be positive")
    frequency = np.linspace(0, 200 * corner, 200001)
    shape = np.sinc(frequency * step) ** 4
    pole = 1.0 / (1.0 + (frequency / corner) ** 2)
    return float(np.trapezoid(shape * pole, frequency) / np.trapezoid(pole, frequency))


def time_step(corner, keep=KEEP):
    """Coarsest step that passes keep of the variance through a pole at
    corner (Hz), rounded down to three figures."""
    low, high = 1e-4 / corner, 1.0 / corner
    for _ in range(40):
        middle = math.sqrt(low * high)
        if passed_share(middle, corner) >= keep:
            low = middle
        else:
            high = middle
    unit = 10.0 ** (math.floor(math.log10(low)) - 2)
    return min(math.floor(low / unit) * unit, STEP_CEILING)


def amplitude(density, step):
    """rms of the samples of a source with the one-sided density
    (unit^2/Hz) at this step."""
    if density < 0 or step <= 0:
        raise NoiseError("density must not be negative and the step must be positive")
    return math.sqrt(density / (2.0 * step))


def window_times(windows, step, periods, period=PERIOD):
    """Sample times of a source that acts only in its windows (end in the
    period, length) of every period, or over the whole run without any."""
    stop = periods * period
    if not windows:
        return [np.arange(0, math.ceil(stop / step - 1e-6) + 1) * step]
    spans = []
    for end, length in sorted(windows):
        if not 0 < length <= end <= period:
            raise NoiseError(f"window ending at {end:g} s with length {length:g} s does not fit a period")
        if spans and end - length < spans[-1][0]:
            raise NoiseError("windows of one source overlap")
        spans.append((end, length))
    # Every grid is anchored at time zero, so that sources whose steps nest
    # share their time points and the simulator breaks at no more of them.
    # A window runs two steps past its end, so the source is still whole
    # while the switch opens. Where that tail reaches the next window, the
    # two are one piece, so that the times of the source always increase.
    ranges = []
    for index in range(periods):
        for end, length in spans:
            first = math.ceil((index * period + end - length) / step - 1e-6)
            last = math.floor((index * period + end) / step + 1e-6) + 2
            if ranges and first <= ranges[-1][1] + 1:
                ranges[-1][1] = max(ranges[-1][1], last)
            else:
                ranges.append([first, last])
    return [np.arange(first, last + 1) * step for first, last in ranges]


def nest_steps(sources):
    """Round every step down to the finest step times a power of two, so that
    the grids of one run nest."""
    if not sources:
        return sources
    finest = min(source.step for source in sources)
    for source in sources:
        source.step = finest * 2 ** math.floor(math.log2(source.step / finest) + 1e-9)
    return sources


def windows_for(phase_ends, memory, period=PERIOD, taus=WINDOW_TAUS):
    """Windows that end where the source's noise is sampled, each as long as
    taus memory time constants, or None where they would fill the period."""
    length = taus * memory
    ends = sorted(phase_ends)
    starts = [ends[-1] - period] + ends[:-1]
    windows = []
    for start, end in zip(starts, ends):
        # a window may not reach back past the start of the period
        if length >= end - start or length > end:
            return None
        windows.append((end, length))
    return windows


@dataclass
class Source:
    name: str
    term: str
    kind: str            # "series" in a switch finger, "shunt" across a channel
    device: str          # transistor, or role for a lumped shunt
    plus: str
    minus: str
    density: float       # V^2/Hz for series, A^2/Hz for shunt
    corner: float        # Hz, the band the source must cover
    step: float = 0.0
    inside: bool = True  # inside the slice, or a bench device
    windows: list = None # (end in the period, length) in s, or None for all the time
    period: float = PERIOD

    def __post_init__(self):
        if not self.step:
            self.step = time_step(self.corner)

    @property
    def share(self):
        """Share of the source's variance that its step passes through its pole."""
        return passed_share(self.step, self.corner)

    @property
    def rms(self):
        """rms of the samples, divided by the square root of the share that
        the step passes, so that the pole sees the whole density."""
        return amplitude(self.density, self.step) / math.sqrt(self.share)

    def waveform(self, periods, seed):
        """Times and values: Gaussian samples at every step inside the
        windows, zero at each window's ends and between them, from a
        generator of its own. seed is a number or a tuple of numbers."""
        entropy = list(seed) if isinstance(seed, tuple) else [seed]
        rng = np.random.default_rng([*entropy, zlib.crc32(self.name.encode())])
        times, values = [], []
        for piece in window_times(self.windows, self.step, periods, self.period):
            draw = rng.normal(0.0, self.rms, piece.size)
            if self.windows:
                draw[0] = draw[-1] = 0.0
            times.append(piece)
            values.append(draw)
        return np.concatenate(times), np.concatenate(values)

    def function(self, periods, seed):
        times, values = self.waveform(periods, seed)
        pairs = [f"{time:.7e} {value:.5e}" for time, value in zip(times, values)]
        if times[0] > 0:
            pairs.insert(0, "0 0")
        rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        return "PWL(\n+ " + "\n+ ".join(rows) + " )"

    def line(self, periods, seed):
        letter = "V" if self.kind == "series" else "I"
        return f"{letter}noise_{self.name} {self.plus} {self.minus} {self.function(periods, seed)}"


def _windows(term, corner):
    if term not in SAMPLED_AT:
        return None
    return windows_for([PHASE_ENDS[phase] for phase in SAMPLED_AT[term]], 1 / (2 * math.pi * corner))


def switch_sources(netlist, conductance, temp):
    """One series source per switch, 4kT over the on-state conductance of all
    its fingers in parallel, which share both nets."""
    four_kt = 4 * BOLTZMANN * kelvin(temp)
    fingers = {}
    for device in netlist.transistors:
        if device.role in SWITCHES:
            fingers.setdefault(SWITCHES[device.role][0], []).append(device)
    sources = []
    for term, members in fingers.items():
        missing = [device.name for device in members if not conductance.get(device.name, 0) > 0]
        if missing:
            raise NoiseError(f"no on-state conductance for switch finger {', '.join(missing)}")
        total = sum(conductance[device.name] for device in members)
        driven = SWITCHES[members[0].role][2]
        floating = members[0].source if members[0].drain == driven else members[0].drain
        capacitance = node_capacitance(netlist, floating)
        if capacitance <= 0:
            raise NoiseError(f"{floating} has no capacitance in the netlist")
        corner = total / (2 * math.pi * capacitance)
        sources.append(Source(term, term, "series", " ".join(device.name for device in members),
                              driven, "", four_kt / total, corner, windows=_windows(term, corner)))
    return sources


def insert_series(netlist, sources, cell, periods, seed):
    """The subcircuit with each switch's driven pins moved onto a node of its
    own, behind its series source, and the shunt sources added."""
    by_device = {}
    for source in sources:
        if source.kind == "series":
            for name in source.device.split():
                by_device[name] = source
    shunts = [source for source in sources if source.kind == "shunt" and source.inside]
    out, inside = [], False
    for line in netlist.lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            for source in sources:
                if source.kind == "series":
                    out.append(f"Vnoise_{source.name} noise_{source.name} {source.plus} {source.function(periods, seed)}")
            for source in shunts:
                out.append(source.line(periods, seed))
            inside = False
        elif inside and words and words[0] in by_device:
            source = by_device[words[0]]
            if words[1] == source.plus:
                words[1] = f"noise_{source.name}"
            elif words[3] == source.plus:
                words[3] = f"noise_{source.name}"
            else:
                raise NoiseError(f"{words[0]} does not reach {source.plus}")
            out.append(" ".join(words))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------
# Bench bias edge
# ------------------------------------------------------------------

BIAS_LINES = ("vbn", "vbp", "vcp", "vcn")
SUPPLIES = ("vdd", "vss", "0")


def bias_transistors(text):
    """Transistors of the bench's bias edge, each with the bias line its
    string's current sets."""
    devices, depth = [], 0
    for line in _logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            depth += 1
        elif words and words[0].lower() == ".ends":
            depth -= 1
        if depth or not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if "=" not in word and "fet" in word), None)
        if model is None:
            continue
        nets = words[1:words.index(model)]
        if len(nets) != 4:
            raise NoiseError(f"bias transistor line with {len(nets)} nets: {line}")
        devices.append(Transistor(words[0], *nets, model, role="bias"))
    if not devices:
        raise NoiseError("the bias edge holds no transistor")

    # A string's inner nets join exactly two channels; its end nets are lines or supplies.
    channel_count = {}
    for device in devices:
        for net in (device.drain, device.source):
            channel_count[net] = channel_count.get(net, 0) + 1
    lines = {}
    for device in devices:
        seen, frontier, found = set(), [device], None
        while frontier and found is None:
            current = frontier.pop()
            seen.add(current.name)
            for net in (current.drain, current.source):
                if net in BIAS_LINES:
                    found = net
                    break
                if net in SUPPLIES or channel_count.get(net, 0) != 2:
                    continue
                frontier += [other for other in devices
                             if other.name not in seen and net in (other.drain, other.source)]
        if found is None:
            raise NoiseError(f"bias transistor {device.name} reaches no bias line")
        lines[device.name] = found
    return devices, lines


# ------------------------------------------------------------------
# Held circuit
# ------------------------------------------------------------------

def read_params(deck_text):
    """The .param lines of a deck, in order, as written."""
    return [line for line in _logical_lines(deck_text) if line.lower().startswith(".param")]


def held_deck(header, slice_path, params, netlist, bias_devices, bias_lines, vdd, frequencies):
    """Operating points of both phases and .noise of the transfer phase, held."""
    start, stop, per_decade = frequencies
    lines = ["col_slice held in each phase for its noise sources", *header,
             f".include {slice_path}", *params,
             ".include pixel3t.spice", ".include bias.spice", "",
             "Vdd   vdd  0 {vdd}", "Vss   vss  0 0", "Vpix  vpix 0 {vpix}", "Vrst  vrst 0 {vrst}",
             "Vref  vref 0 {vref_v}", "Cout  out  0 500f", "Ccol  col  0 500f", "",
             "* pixel held in reset, so the column sits at its dark level",
             "Xpixel  col_pixel light vpix vrst rst_pix sel_pix vss pixel3t photo=0",
             "Vcolumn col_pixel col 0", "Vsel    sel_pix 0 {vpix}", "Vrstpix rst_pix 0 0",
             "Vlight  light 0 0", "",
             "* input of the .noise runs, apart from the circuit",
             "Vprobe probe 0 dc 0 ac 1", "Rprobe probe 0 1k", ""]
    for net, level in HELD["phi1"].items():
        lines.append(f"Vphase_{net} {net} 0 {level * vdd:g}")
    lines.append("")
    # An inductor holds each floating net at its auto-zero level for the
    # operating point and lets it move above a few hertz. A resistor large
    # enough to leave the loop alone let the off switches' leakage move the
    # gates, and the open loop's gain put the output on a rail.
    lines.append("* the floating nets of the transfer phase, held at their auto-zero levels")
    for net in FLOATING:
        lines.append(f"Rhold_{net} xdut.{net} coil_{net} 1e15")
        lines.append(f"Lhold_{net} coil_{net} hold_{net} {HOLD_HENRY:g}")
        lines.append(f"Vhold_{net} hold_{net} 0 0.5")
    lines.append("")
    lines.append("Xdut col out vref vbp vbn vcp vcn phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b vdd vss col_slice")
    lines.append("")

    # test currents for the transimpedance of each shunt source
    shunts = shunt_groups(netlist, bias_devices, bias_lines)
    for name, group in shunts.items():
        lines.append(f"Iz_{name} {group['plus']} {group['minus']} dc 0 ac 0")
    lines.append("")

    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    # switches in the phase where they conduct
    for phase in ("phi1", "phi2"):
        for net, level in HELD[phase].items():
            control.append(f"alter vphase_{net} dc = {level * vdd:g}")
        if phase == "phi2":
            for net in FLOATING:
                control.append(f"alter vhold_{net} dc = $&hold_{net}")
                control.append(f"alter rhold_{net} = 1")
        control.append("op")
        if phase == "phi1":
            for net in FLOATING:
                control.append(f"let hold_{net} = v(xdut.{net})")
        for device in netlist.transistors:
            if device.role in SWITCHES and SWITCHES[device.role][1] == phase:
                control.append(f"let g = @{device.instance('xdut')}[gds]")
                control.append(f'echo "gds {device.name} = $&g" >> held_values.txt')
        for net in ("out", "col", "xdut.x", "xdut.gn", "xdut.gp", *BIAS_LINES):
            control.append(f"let level = v({net})")
            control.append(f'echo "{phase} v({net}) = $&level" >> held_values.txt')
    for name, group in shunts.items():
        for device in group["devices"]:
            path = "xdut" if group["inside"] else ""
            control.append(f"let g = @{device.instance(path)}[gm]")
            control.append(f'echo "gm {name} {device.name} = $&g" >> held_values.txt')

    # noise of the transfer phase, read on each node that a shunt source moves
    for node in sorted({group["node"] for group in shunts.values()}):
        control.append("destroy all")
        control.append(f"noise v({node}) vprobe dec {per_decade} {start:g} {stop:g} 1")
        control.append("setplot noise1")
        vectors = []
        for name, group in shunts.items():
            if group["node"] != node:
                continue
            for device in group["devices"]:
                base = "onoise." + device.instance("xdut" if group["inside"] else "")
                vectors += [base, base + ".1overf"]
        control.append(f"wrdata noise_{node}.txt {' '.join(vectors)}")
        control.append("setplot const")
    for name, group in shunts.items():
        control.append(f"alter iz_{name} acmag = 1")
        control.append(f"ac dec {per_decade} {start:g} {stop:g}")
        control.append(f"let z = mag(v({group['node']}))")
        control.append(f"wrdata z_{name}.txt z")
        control.append(f"alter iz_{name} acmag = 0")
        control.append("setplot const")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def shunt_groups(netlist, bias_devices, bias_lines):
    """Shunt sources: one per amplifier role of the slice, one per bias transistor."""
    connections, _ = _connections("cascode")
    groups = {}
    for role, (term, node) in AMPLIFIERS.items():
        members = [device for device in netlist.transistors if device.role == role]
        if not members:
            raise NoiseError(f"no transistor for {role}")
        drain, _gate, source, _bulk = connections[role]
        groups[role] = {"term": term, "node": node, "devices": members, "inside": True,
                        "plus": _top(drain), "minus": _top(source)}
    # The bias edge's strings are lumped on the line that each one sets, and the
    # mirrors carry a line's noise on to the lines that it biases.
    for line in BIAS_LINES:
        members = [device for device in bias_devices if bias_lines[device.name] == line]
        if not members:
            raise NoiseError(f"no bias transistor sets {line}")
        groups[f"bias_{line}"] = {"term": "bias", "node": line, "devices": members, "inside": False,
                                  "plus": line, "minus": "vss"}
    return groups


PORTS = ("col", "out", "vref", "vbp", "vbn", "vcp", "vcn", "vdd", "vss")


def _top(net):
    """A slice net as the bench names it."""
    return net if net in PORTS else f"xdut.{net}"


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    header: list          # lines that load the models at this corner
    netlist: Path         # the slice as signoff extracted it
    temp: float
    vdd: float
    seed: int | tuple     # signoff's seed, or that and the noise seed of NOISE_SEED
    overrides: dict = field(default_factory=dict)   # deck parameters that signoff sets

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise NoiseError(f"{', '.join(missing)} not set; the noise bench runs under signoff")
        overrides = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
                     if key.startswith("SIGNOFF_")}
        return cls(Path(os.environ["SIGNOFF_DIR"]), [f".include {os.environ['SIGNOFF_HEADER']}"],
                   Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]),
                   float(os.environ["SIGNOFF_VDD"]), noise_seed(os.environ), overrides)


def noise_seed(environment):
    """The seed of the noise sources' draws: signoff's seed, which moves only
    with the mismatch samples, and, where NOISE_SEED is set, that number
    beside it, for a new draw outside CI. CI leaves NOISE_SEED unset."""
    try:
        base = int(environment.get("SIGNOFF_SEED") or 1)
    except ValueError:
        raise NoiseError(f"SIGNOFF_SEED '{environment.get('SIGNOFF_SEED')}' is not a whole number") from None
    extra = environment.get(NOISE_SEED)
    if extra is None:
        return base
    if not re.fullmatch(r"\d+", extra.strip()):
        raise NoiseError(f"{NOISE_SEED} '{extra}' is not a whole number")
    return (base, int(extra))


def set_params(text, overrides):
    """The deck with each '.param NAME = VALUE' that signoff sets given its
    value. The deck's own line comes after the models' header, so left alone
    it would win over the corner's supply."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(\.param\s+)(\w+)(\s*=\s*)(\S+)(.*)$", line, re.IGNORECASE)
        if match and match.group(2).lower() in overrides:
            value = overrides[match.group(2).lower()]
            try:
                float(value)
            except ValueError:
                raise NoiseError(f"parameter {match.group(2)} = '{value}' is not a number") from None
            line = f"{match.group(1)}{match.group(2)}{match.group(3)}{value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_text(run):
    return set_params(DECK.read_text(), run.overrides)


def ngspice(folder, deck_name):
    """Run one deck single-threaded with the z-domain check's runner; a failed
    run raises."""
    try:
        return zdomain_ngspice(folder, deck_name)
    except ZdomainError as error:
        raise NoiseError(str(error)) from None


def _copy_benches(folder):
    for name in ("pixel3t.spice", "bias.spice"):
        shutil.copy(BENCHES / name, folder / name)


def read_values(path):
    """Lines of 'key = number' (a key may hold spaces)."""
    values = {}
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, _, value = line.rpartition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise NoiseError(f"{path}: garbled line '{line}'") from None
        if not key.strip():
            raise NoiseError(f"{path}: garbled line '{line}'")
    return values


def read_table(path):
    """A wrdata table with a header row of vector names; the scale is dropped
    from every pair but the first."""
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise NoiseError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: garbled data") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise NoiseError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def band_density(frequency, density, low, high, spread=FLAT_SPREAD):
    """Median of a density that must be flat between low and high (Hz)."""
    inside = (frequency >= low) & (frequency <= high) & np.isfinite(density)
    if inside.sum() < 3:
        raise NoiseError(f"fewer than 3 points between {low:g} and {high:g} Hz")
    values = density[inside]
    middle = float(np.median(values))
    if middle <= 0:
        raise NoiseError("a thermal density is not positive")
    if values.max() / values.min() - 1 > spread:
        raise NoiseError(f"a thermal density varies by {values.max() / values.min() - 1:.1%} in its band")
    return middle


# ------------------------------------------------------------------
# Sizing the sources
# ------------------------------------------------------------------

FREQUENCIES = (1e3, 1e9, 4)       # .noise and AC sweep: start, stop, points a decade
THERMAL_BAND = (1e5, 1e7)         # Hz, above every flicker corner and below the nodes' poles
BIAS_BAND    = (1e3, 3e5)         # Hz, below the poles of a string's inner nets


def size_sources(run, netlist, params):
    """Run the held circuit and size every source from it."""
    bias_text = (BENCHES / "bias.spice").read_text()
    bias_devices, bias_lines = bias_transistors(bias_text)
    _copy_benches(run.folder)
    values_path = run.folder / "held_values.txt"
    if values_path.exists():
        values_path.unlink()
    deck = held_deck(run.header, run.netlist, params, netlist, bias_devices, bias_lines, run.vdd, FREQUENCIES)
    (run.folder / "noise_held.sp").write_text(deck)
    ngspice(run.folder, "noise_held.sp")
    return sources_from_held(run.folder, netlist, run.temp)


def sources_from_held(folder, netlist, temp):
    """Every source, sized from the held circuit's operating points, .noise
    and transimpedances in the run folder."""
    bias_text = (BENCHES / "bias.spice").read_text()
    bias_devices, bias_lines = bias_transistors(bias_text)
    values = read_values(folder / "held_values.txt")

    conductance = {}
    for key, value in values.items():
        if key.startswith("gds "):
            conductance[key.split()[1]] = value
    sources = switch_sources(netlist, conductance, temp)

    groups = shunt_groups(netlist, bias_devices, bias_lines)
    spectra = {}
    for node in {group["node"] for group in groups.values()}:
        spectra[node] = read_table(folder / f"noise_{node}.txt")
    bias_caps = read_bias_capacitance(bias_text)
    for name, group in groups.items():
        table = spectra[group["node"]]
        impedance = read_table(folder / f"z_{name}.txt")
        frequency = impedance["frequency"]
        z = impedance["z"]
        thermal = np.zeros_like(frequency)
        for device in group["devices"]:
            base = "onoise." + device.instance("xdut" if group["inside"] else "")
            total, flicker = table.get(base), table.get(base + ".1overf")
            if total is None or flicker is None:
                raise NoiseError(f"no noise of {device.name} in noise_{group['node']}.txt")
            thermal += (total ** 2 - flicker ** 2)
        band = THERMAL_BAND if group["inside"] else BIAS_BAND
        density = band_density(frequency, thermal / z ** 2, *band)
        gm = max(values[f"gm {name} {device.name}"] for device in group["devices"]) if not group["inside"] else \
            sum(values[f"gm {name} {device.name}"] for device in group["devices"])
        if group["inside"]:
            capacitance = node_capacitance(netlist, group["node"], BENCH_LOADS.get(group["node"], 0.0))
            connections, _ = _connections("cascode")
            drain, _gate, source, _bulk = connections[name]
            plus, minus = drain, source
        else:
            capacitance = bias_caps.get(group["node"], 0.0)
            plus, minus = group["plus"], group["minus"]
        if capacitance <= 0:
            raise NoiseError(f"{group['node']} has no capacitance for the band of {name}")
        corner = gm / (2 * math.pi * capacitance)
        sources.append(Source(name, group["term"], "shunt", name, plus, minus, density, corner,
                              inside=group["inside"], windows=_windows(group["term"], corner)))

    # The phi2 switch is inside the transfer loop, so its noise reaches the
    # output read through the loop's band, that of the fastest inverter device.
    loop = max(source.corner for source in sources if source.term == "inverter")
    for index, source in enumerate(sources):
        if source.term == "phi2_switch":
            sources[index] = Source(source.name, source.term, source.kind, source.device, source.plus,
                                    source.minus, source.density, loop, windows=_windows(source.term, loop))
    return nest_steps(sources), values


def read_bias_capacitance(text, ff_um2=2.0):
    """Decoupling on each bias line of the bench's bias edge."""
    capacitance = {}
    for line in _logical_lines(text):
        words = line.split()
        if words and words[0].upper().startswith("X") and any("cap_mim" in word for word in words):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            farads = float(values["w"]) * float(values["l"]) * ff_um2 * 1e-15
            for net in words[1:3]:
                capacitance[net] = capacitance.get(net, 0.0) + farads
    return capacitance


# ------------------------------------------------------------------
# Transient bench
# ------------------------------------------------------------------

DECK = BENCHES / "noise.sp"
OUTPUT_WINDOW = 0.150      # V; an output mean further than this from vref means a broken loop


def bench_deck(run, template):
    """The bench deck with the models and the noisy slice placed after its
    title line."""
    lines = template.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise NoiseError(f"{DECK.name} has no title line")
    return "\n".join([lines[0], *run.header, ".include slice_noisy.spice", *lines[1:]]) + "\n"


def deck_periods(text):
    """Periods that the deck's transient runs, from its tran line."""
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise NoiseError(f"{DECK.name} has no tran line")
    stop = _seconds(match.group(1))
    periods = round(stop / PERIOD)
    if periods <= WARMUP or abs(stop - periods * PERIOD) > 1e-3 * PERIOD:
        raise NoiseError(f"{DECK.name} runs {stop:g} s, not a whole number of periods past the warm-up")
    return periods


def _seconds(token):
    try:
        return spice_number(token)
    except ZdomainError:
        raise NoiseError(f"'{token}' is not a time") from None


def run_bench(run, sources, netlist, terms=None, template=None):
    """The transient with the sources of the chosen terms (all by default,
    none for an empty tuple)."""
    chosen = [source for source in sources if terms is None or source.term in terms]
    if terms and not chosen:
        raise NoiseError(f"no source for {', '.join(terms)}")
    template = template or deck_text(run)
    periods = deck_periods(template)
    (run.folder / "slice_noisy.spice").write_text(insert_series(netlist, chosen, "col_slice", periods, run.seed))
    bias = [source.line(periods, run.seed) for source in chosen if not source.inside]
    (run.folder / "noise_sources.spice").write_text("* bias edge noise, written by bedcol.noise\n"
                                                    + "\n".join(bias) + "\n")
    _copy_benches(run.folder)
    (run.folder / "noise.sp").write_text(bench_deck(run, template))
    samples = run.folder / "noise_samples.txt"
    if samples.exists():
        samples.unlink()
    ngspice(run.folder, "noise.sp")
    return read_samples(samples, minimum=min(MIN_SAMPLES, periods - WARMUP))


@dataclass
class Samples:
    out: np.ndarray
    col_signal: np.ndarray
    col_reset: np.ndarray

    @property
    def vn_in_uv(self):
        return float(np.std(self.out, ddof=1)) / NOMINAL_GAIN * 1e6

    @property
    def dark_level_v(self):
        return float(np.mean(self.col_signal))

    @property
    def dvcol_mv(self):
        return float(np.mean(self.col_reset - self.col_signal)) * 1e3

    @property
    def out_mean_v(self):
        return float(np.mean(self.out))


def read_samples(path, minimum=MIN_SAMPLES):
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}: garbled line '{line}'") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}: garbled line '{line}'")
        rows.append(values)
    if len(rows) < minimum:
        raise NoiseError(f"{path}: {len(rows)} samples, fewer than {minimum}")
    data = np.array(rows)
    return Samples(data[:, 0], data[:, 1], data[:, 2])


def bench_figures(samples, vref):
    """Figures of one noise run; an output far from vref gives no vn_in_uv."""
    lines = [f"dark_level_v = {samples.dark_level_v:.6g}",
             f"dvcol_mv = {samples.dvcol_mv:.6g}",
             f"out_mean_v = {samples.out_mean_v:.6g}",
             f"samples = {len(samples.out)}"]
    notes = []
    if abs(samples.out_mean_v - vref) > OUTPUT_WINDOW:
        notes.append(f"output mean {samples.out_mean_v:.4f} V lies more than "
                     f"{OUTPUT_WINDOW * 1e3:.0f} mV from vref {vref:.3f} V")
    else:
        lines.insert(0, f"vn_in_uv = {samples.vn_in_uv:.6g}")
    return lines, notes


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

# Terms that the sizing predicts, each run alone at tt against its own term
PREDICTED = ("x_switch", "az_switch", "vbp_switch", "rst_switch", "inverter", "column_source")
RATIO_LOW, RATIO_HIGH = 0.7, 1.4
ZERO_UV = 1.0      # a term run alone that reads less than this gave nothing


def predicted_terms(corner, root=ROOT, config="sky130"):
    """The sizing's noise terms (uV) at this corner, from its design record."""
    path = Path(root) / "build" / config / "design.json"
    if not path.is_file():
        raise NoiseError(f"{path}: no such file; run bedcol size first")
    try:
        cases = json.loads(path.read_text())["cases"]
        terms = cases[corner]["noise_terms_uv"]
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no noise terms for corner {corner}") from None
    missing = [term for term in PREDICTED if term not in terms]
    if missing:
        raise NoiseError(f"{path}: no predicted term for {', '.join(missing)}")
    return terms


def term_figures(term, samples, predicted_uv):
    """Figures of a run with one term on; a result that is not above zero
    gives no ratio."""
    value = samples.vn_in_uv
    lines = [f"{term}_uv = {value:.6g}", f"{term}_predicted_uv = {predicted_uv:.6g}"]
    if not value >= ZERO_UV or not math.isfinite(value):
        return lines, [f"the run with only {term} on gave {value:g} uV"]
    return lines + [f"{term}_ratio = {value / predicted_uv:.6g}"], []


def _prepare(run):
    text = run.netlist.read_text(errors="replace")
    netlist = classify(read_netlist(text, "col_slice"))
    params = read_params(deck_text(run))
    sources, _values = size_sources(run, netlist, params)
    return netlist, sources


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bedcol.noise")
    parser.add_argument("what", choices=("bench", "term"))
    parser.add_argument("term", nargs="?", choices=PREDICTED)
    arguments = parser.parse_args(argv)
    try:
        run = Run.from_environment()
        netlist, sources = _prepare(run)
        for source in sources:
            print(f"noise source {source.name}: {source.kind}, density {source.density:.4g}, "
                  f"band {source.corner:.4g} Hz, step {source.step:.4g} s, share {source.share:.4f}, rms {source.rms:.4g}")
        if arguments.what == "bench":
            samples = run_bench(run, sources, netlist)
            lines, notes = bench_figures(samples, _vref(run))
        else:
            if not arguments.term:
                raise NoiseError("give the term to run alone")
            corner = os.environ.get("SIGNOFF_CORNER", "tt")
            predicted = predicted_terms(corner)[arguments.term]
            samples = run_bench(run, sources, netlist, terms=(arguments.term,))
            lines, notes = term_figures(arguments.term, samples, predicted)
    except BedcolError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for note in notes:
        print(f"noise: no figure, {note}")
    return 0


def _vref(run):
    for line in read_params(deck_text(run)):
        match = re.search(r"vref_v\s*=\s*([\d.]+)", line)
        if match:
            return float(match.group(1))
    raise NoiseError(f"{DECK.name} sets no vref_v")


if __name__ == "__main__":
    sys.exit(main())
