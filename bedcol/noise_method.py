# ==================================================================
# noise_method.py  Static checks of the transient noise sources
# ==================================================================

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bedcol import BedcolError
from bedcol import noise
from bedcol.equations import BOLTZMANN, kelvin

TOLERANCE   = 0.15       # rms ratio of the held case, either way
SAMPLED_TOLERANCE = 0.06 # rms ratio of the sampled case, either way (architecture, Section 6.3)
OPENINGS    = 1000       # sampled case: 2.2 % standard error in rms (architecture, Section 6.3)
HELD_SPAN   = 40e-6      # held case transient, s
HELD_SKIP   = 2e-6       # settling after the start, s
HELD_GRID   = 2e-9       # held case read every, s
READ_AFTER  = 10e-9      # sampled case read after the opening edge, s
SETTLE_TAUS = 10.0       # sampled case: the switch conducts this many time constants before its window

# Switches whose sampled noise the bench keeps on a capacitor. The phi2
# switch is left out because its step follows the transfer loop's band.
SAMPLED_TERMS = ("x_switch", "az_switch", "vbp_switch", "rst_switch")
HELD_TERM = "inverter"


class MethodError(BedcolError):
    """A static case that cannot run or cannot be read."""


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------

def ratio_ok(ratio, tolerance=TOLERANCE):
    return math.isfinite(ratio) and abs(ratio - 1.0) <= tolerance


def worst_case(cases):
    """The case whose rms ratio lies furthest from 1."""
    if not cases:
        raise MethodError("no static case ran")
    return max(cases, key=lambda case: abs(case.ratio - 1.0))


def sampled_rms(values):
    values = np.asarray(values, dtype=float)
    if values.size < 20 or not np.all(np.isfinite(values)):
        raise MethodError(f"{values.size} sampled values, at least 20 finite ones are needed")
    return float(np.std(values, ddof=1))


def ktc_rms(capacitance, temp):
    if capacitance <= 0:
        raise MethodError("the sampled capacitance must be positive")
    return math.sqrt(BOLTZMANN * kelvin(temp) / capacitance)


def integrated_rms(frequency, density, low):
    """rms of a one-sided density (V^2/Hz) from low up to the sweep's end."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = frequency >= low
    if inside.sum() < 10 or not np.all(np.isfinite(density[inside])):
        raise MethodError(f"fewer than 10 finite noise points above {low:g} Hz")
    return math.sqrt(float(np.trapezoid(density[inside], frequency[inside])))


# ------------------------------------------------------------------
# Sampled case
# ------------------------------------------------------------------

def _line(netlist, name):
    for line in netlist.lines:
        words = line.split()
        if words and words[0] == name:
            return words
    raise MethodError(f"no line for {name} in the netlist")


def compressed(source, settle=SETTLE_TAUS, read=READ_AFTER):
    """The source with its window in a period of its own, as short as the
    case allows: the switch conducts for settle time constants of its pole
    before the window opens, the window keeps the bench's length, and the
    switch stays open until the read and a guard as long again. The step,
    the rms and the share it passes are the bench's. Returns the source,
    the period and the opening's time in it."""
    if not source.windows:
        end = noise.PHASE_ENDS[noise.SAMPLED_AT[source.term][0]]
        return source, noise.PERIOD, end
    length = max(length for _end, length in source.windows)
    end = settle / (2 * math.pi * source.corner) + length
    period = end + 2 * read
    return dataclasses.replace(source, windows=[(end, length)], period=period), period, end


def sampled_deck(header, netlist, source, levels, vdd, openings=OPENINGS, seed=1):
    """One switch of the slice, its fingers as extracted, its series source
    as the bench has it, onto the capacitance of its floating net, opened
    once in each short period of compressed()."""
    fingers = [device for device in netlist.transistors if device.name in source.device.split()]
    if not fingers:
        raise MethodError(f"no fingers for {source.name}")
    driven = source.plus
    first = fingers[0]
    floating = first.source if first.drain == driven else first.drain
    capacitance = noise.node_capacitance(netlist, floating)
    short, period, end = compressed(source)
    off = period - end - 1e-9

    lines = [f"{source.term} opened {openings} times onto its capacitance", *header,
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vdrive drive 0 {levels[driven]:.6g}",
             f"Vnoise_{source.name} noisy drive {short.function(openings, seed)}",
             f"Vgate_n gate_n 0 PULSE({vdd:g} 0 {end - 1e-9:.6e} 1n 1n {off:.6e} {period:.6e})",
             f"Vgate_p gate_p 0 PULSE(0 {vdd:g} {end - 1e-9:.6e} 1n 1n {off:.6e} {period:.6e})",
             f"Chold held 0 {capacitance:.6e}"]
    for device in fingers:
        words = _line(netlist, device.name)
        nets = {driven: "noisy", floating: "held"}
        drain, source_net = nets.get(device.drain), nets.get(device.source)
        if drain is None or source_net is None:
            raise MethodError(f"{device.name} does not join {driven} and {floating}")
        gate = "gate_p" if "pfet" in device.model else "gate_n"
        bulk = "vdd" if "pfet" in device.model else "vss"
        lines.append(" ".join([words[0], drain, gate, source_net, bulk] + words[5:]))

    control = [".options reltol=1e-5", ".control", "set wr_singlescale",
               f"tran 0.2n {openings * period:.6e} 0 {min(10e-9, period / 10):.6e}",
               "let k = 0", f"while k < {openings}",
               f"  let at_read = {end + READ_AFTER:.6e} + k * {period:.6e}",
               "  meas tran held_read find v(held) at = $&at_read",
               "  echo \"$&held_read\" >> sampled_values.txt",
               "  let k = k + 1", "end", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", capacitance


def read_column(path):
    if not path.is_file():
        raise MethodError(f"{path}: no such file")
    values = []
    for line in path.read_text().splitlines():
        try:
            values.append(float(line))
        except ValueError:
            raise MethodError(f"{path}: garbled line '{line}'") from None
    return np.array(values)


# ------------------------------------------------------------------
# Held case
# ------------------------------------------------------------------

def held_case_deck(held_text, sources, span=HELD_SPAN, seed=1):
    """The held deck's circuit in the transfer phase with the inverter's
    shunt sources, run for span, with .noise of the same devices."""
    body, control = held_text.split(".control", 1)
    lines = [body.rstrip()]
    periods = int(math.ceil(span / noise.PERIOD))
    chosen = [source for source in sources if source.term == HELD_TERM]
    if not chosen:
        raise MethodError("no inverter source for the held case")
    for source in chosen:
        steady = noise.Source(source.name, source.term, source.kind, source.device, _top(source.plus),
                              _top(source.minus), source.density, source.corner, step=source.step)
        lines.append(steady.line(periods, seed))
    setup = []
    for line in control.splitlines():
        if line.startswith(("noise ", "ac ", "wrdata", "setplot", "destroy", "quit", ".endc", ".end")):
            break
        setup.append(line)
    vectors = [f"onoise.{device.instance('xdut')}" for source in chosen
               for device in _devices(source)]
    setup += ["destroy all", "noise v(out) vprobe dec 20 1e3 1e9 1", "setplot noise1",
              "wrdata held_noise.txt " + " ".join(vectors + [vector + ".1overf" for vector in vectors]),
              "setplot const", f"tran 0.2n {span:.6e} 0 {HELD_GRID:g}",
              f"linearize v(out)", "wrdata held_wave.txt v(out)", "quit", ".endc", ".end"]
    return "\n".join(lines + [".options reltol=1e-5", ".control"] + setup) + "\n"


def _top(net):
    return noise._top(net) if net not in ("vdd", "vss") else net


_DEVICES = {}


def _devices(source):
    return _DEVICES.get(source.name, [])


@dataclass
class Case:
    name: str
    measured: float
    expected: float

    @property
    def ratio(self):
        return self.measured / self.expected

    def lines(self):
        return [f"{self.name}_rms_uv = {self.measured * 1e6:.6g}",
                f"{self.name}_expected_uv = {self.expected * 1e6:.6g}",
                f"{self.name}_ratio = {self.ratio:.6g}"]


def held_figures(folder, chosen, skip=HELD_SKIP, span=HELD_SPAN):
    table = noise.read_table(folder / "held_noise.txt")
    frequency = table["frequency"]
    thermal = np.zeros_like(frequency)
    for source in chosen:
        for device in _devices(source):
            base = f"onoise.{device.instance('xdut')}"
            if base not in table or base + ".1overf" not in table:
                raise MethodError(f"no noise of {device.name} in held_noise.txt")
            thermal += table[base] ** 2 - table[base + ".1overf"] ** 2
    expected = integrated_rms(frequency, thermal, 1.0 / (span - skip))
    wave = noise.read_table(folder / "held_wave.txt")
    time, out = wave["time"], wave["v(out)"]
    kept = out[time >= skip]
    if kept.size < 100:
        raise MethodError(f"held_wave.txt holds {kept.size} points after {skip:g} s")
    return Case("held", float(np.std(kept - np.mean(kept))), expected)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def _sources(run):
    text = run.netlist.read_text(errors="replace")
    netlist = noise.classify(noise.read_netlist(text, "col_slice"))
    params = noise.read_params(noise.deck_text(run))
    sources, values = noise.size_sources(run, netlist, params)
    return netlist, sources, values


def run_sampled(run, openings=OPENINGS):
    """The sampled case of every switch that the bench keeps on a capacitor."""
    netlist, sources, values = _sources(run)
    levels = {net: values[f"phi1 v({noise._top(net)})"] for net in ("vref", "out", "vbp")
              if f"phi1 v({noise._top(net)})" in values}
    levels.setdefault("vref", values.get("phi1 v(xdut.x)"))

    cases = []
    for source in sources:
        if source.term not in SAMPLED_TERMS:
            continue
        deck, capacitance = sampled_deck(run.header, netlist, source, levels, run.vdd, openings, run.seed)
        name = f"sampled_{source.term}.sp"
        (run.folder / name).write_text(deck)
        result = run.folder / "sampled_values.txt"
        if result.exists():
            result.unlink()
        noise.ngspice(run.folder, name)
        values_read = read_column(result)
        if values_read.size != openings:
            raise MethodError(f"{name} gave {values_read.size} samples, not {openings}")
        result.rename(run.folder / f"sampled_{source.term}.txt")
        cases.append(Case(source.term.replace("_switch", ""), sampled_rms(values_read),
                          ktc_rms(capacitance, run.temp)))
    if len(cases) != len(SAMPLED_TERMS):
        raise MethodError(f"{len(cases)} sampled cases ran, not {len(SAMPLED_TERMS)}")
    return cases


def run_held(run):
    """The held case of the inverter's sources against its integrated .noise."""
    netlist, sources, _values = _sources(run)
    for source in sources:
        if source.term == HELD_TERM:
            _DEVICES[source.name] = [device for device in netlist.transistors if device.role == source.name]
    held_text = (run.folder / "noise_held.sp").read_text()
    (run.folder / "noise_held_case.sp").write_text(held_case_deck(held_text, sources, seed=run.seed))
    noise.ngspice(run.folder, "noise_held_case.sp")
    return [held_figures(run.folder, [source for source in sources if source.term == HELD_TERM])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bedcol.noise_method")
    parser.add_argument("case", choices=("sampled", "held"))
    arguments = parser.parse_args(argv)
    try:
        case_run = noise.Run.from_environment()
        cases = run_sampled(case_run) if arguments.case == "sampled" else run_held(case_run)
    except BedcolError as error:
        print(f"noise_method: {error}", file=sys.stderr)
        return 1
    for case in cases:
        for line in case.lines():
            print(line)
    worst = worst_case(cases)
    print(f"worst_ratio_error = {abs(worst.ratio - 1.0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
