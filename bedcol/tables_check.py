# ==================================================================
# tables_check.py  Tables against fresh single-point ngspice runs
# ==================================================================

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bedcol import BedcolError, spec as spec_file, tables

# The point lies on each device's grid, so the table is read without
# interpolation. The fresh .noise run reads eps at the frequency the table
# names for the point, less its flicker part, as the table does.
LIMITS = {"id": 0.01, "gm": 0.02, "eps": 0.05, "off": 0.02}
LINE = re.compile(r"^(\w+) = (\S+)$")


@dataclass(frozen=True)
class Result:
    table: str
    quantity: str
    tabled: float
    fresh: float
    limit: float
    hertz: float = 0.0          # where eps was read

    @property
    def error(self):
        if self.fresh == 0:
            return float("inf")
        return self.tabled / self.fresh - 1

    @property
    def passed(self):
        return abs(self.error) <= self.limit


def point(kit, device):
    """The check point of a device: the length of its grid nearest 1 um, VDS 0.6 V, VSB 0
    and a VGS near 45 % of its sweep."""
    settings = tables.grid(kit, device)
    length = min(settings["lengths"], key=lambda value: abs(value - 1.0))
    steps = round(0.45 * settings["vgs_max"] / settings["vgs_step"])
    return {"length": length, "vds": 0.6, "vsb": 0.0, "vgs": round(steps * settings["vgs_step"], 6)}


def off_point(kit, device):
    """The off-state check point: the shortest length, the gate 0.3 V past the source,
    VDS 0.05 V and the VSB of the grid nearest 0.3 V, all on the grid."""
    settings = tables.off_grid(kit, device)
    return {"length": min(settings["lengths"]), "vds": min(settings["vds"], key=lambda value: abs(value - 0.05)),
            "vsb": min(settings["vsb"], key=lambda value: abs(value - 0.3)), "vgs_off": 0.3}


def deck(kit, process, temp, frequencies):
    """One device of each kind at its check point: an operating point and a .noise run
    at the frequency given for each device."""
    devices = kit["tables"]["devices"]
    libraries = dict.fromkeys(tables.grid(kit, device).get("models", kit["models"]) for device in devices)
    lines = [f"* table check, {process}, {temp:g} C"]
    for library in libraries:
        lines += tables.model_lines(kit, process, library)
    lines += [f".temp {temp:g}"]
    size = kit["size_scale"]
    for index, device in enumerate(devices):
        entry = kit["devices"][device]
        sign = -1 if entry["kind"] == "pmos" else 1
        at = point(kit, device)
        width = tables.grid(kit, device)["width"]
        lines += [f"Vgate{index} gate{index} 0 dc {sign * at['vgs']:g} ac 1",
                  f"Vdrain{index} drain{index} 0 dc {sign * at['vds']:g}",
                  f"Vsense{index} drain{index} sense{index} 0",
                  f"Xm{index} sense{index} gate{index} 0 0 {entry['spice']} "
                  f"w={width * size:.6g} l={at['length'] * size:.6g}",
                  f"Hout{index} out{index} 0 Vsense{index} 1"]
        off = off_point(kit, device)
        lines += [f"Voffg{index} offg{index} 0 dc {-sign * off['vgs_off']:g}",
                  f"Voffd{index} offd{index} 0 dc {sign * off['vds']:g}",
                  f"Voffb{index} offb{index} 0 dc {-sign * off['vsb']:g}",
                  f"Xo{index} offd{index} offg{index} 0 offb{index} {entry['spice']} "
                  f"w={width * size:.6g} l={off['length'] * size:.6g}"]
    lines += [".control", "set noaskquit", "op"]
    for index, device in enumerate(devices):
        spice = kit["devices"][device]["spice"]
        for name in ("id", "gm"):
            probe = kit["tables"]["probe"].format(instance=f"xm{index}", spice=spice, name=kit["tables"]["op"][name])
            lines += [f"let value = {probe}", f"echo \"{name}{index} = $&value\""]
        probes = [kit["tables"]["probe"].format(instance=f"xm{index}", spice=spice, name=kit["tables"]["op"][name])
                  for name in ("cgg", "cgso", "cgdo")]
        gate = " + ".join(f"abs({probe})" for probe in probes)
        lines += [f"let value = {gate}", f"echo \"cgg{index} = $&value\""]
        probe = kit["tables"]["probe"].format(instance=f"xo{index}", spice=spice, name=kit["tables"]["op"]["id"])
        lines += [f"let value = {probe}", f"echo \"off{index} = $&value\""]
    for index, device in enumerate(devices):
        frequency = frequencies[device]
        flicker = kit["tables"]["flicker"].format(instance=f"xm{index}", spice=kit["devices"][device]["spice"])
        lines += [f"noise v(out{index}) vgate{index} lin 2 {frequency:g} {2 * frequency:g} 1",
                  "setplot previous", "let value = onoise_spectrum[0]", f"let part = {flicker}",
                  "let value_flicker = part[0]",
                  f"echo \"noise{index} = $&value\"", f"echo \"flicker{index} = $&value_flicker\"",
                  "destroy all", "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _figures(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BedcolError(f"table check: unparsed line: {line}") from None
    return found


def compare(kit, process, temp, printed, root="."):
    """Each device's table entry against what the fresh run printed."""
    results = []
    for index, device in enumerate(kit["tables"]["devices"]):
        table = tables.load(kit["name"], device, process, temp, root)
        name = table.path.name
        for quantity in ("id", "gm", "cgg", "noise", "flicker", "off"):
            if f"{quantity}{index}" not in printed:
                raise BedcolError(f"table check {process} {temp:g} C: the run printed no {quantity}{index}")
        at = point(kit, device)
        width = tables.grid(kit, device)["width"]
        current = table.lookup("id_w", **at) * width
        gm = table.lookup("gm_w", **at) * width
        eps = table.lookup("eps", **at)
        frequency = table.lookup("eps_hz", **at)
        fresh_gm = abs(printed[f"gm{index}"])
        if fresh_gm == 0:
            raise BedcolError(f"table check {process} {temp:g} C: the run printed gm{index} = 0")
        fresh_ft = fresh_gm / (2 * math.pi * abs(printed[f"cgg{index}"])) if printed[f"cgg{index}"] else 0.0
        if frequency > tables.FT_SHARE * fresh_ft * (1 + tables.ROUNDING):
            raise BedcolError(f"table check {process} {temp:g} C: {name} reads eps at {frequency:g} Hz, above "
                              f"fT/10 of the fresh run ({tables.FT_SHARE * fresh_ft:.4g} Hz)")
        thermal = printed[f"noise{index}"] ** 2 - printed[f"flicker{index}"] ** 2
        fresh_eps = thermal / (4 * tables.BOLTZMANN * (temp + 273.15) * fresh_gm)
        results += [Result(name, "id", current, abs(printed[f"id{index}"]), LIMITS["id"]),
                    Result(name, "gm", gm, fresh_gm, LIMITS["gm"]),
                    Result(name, "eps", eps, fresh_eps, LIMITS["eps"], frequency)]
        off = tables.load_off(kit["name"], device, process, temp, root)
        at = off_point(kit, device)
        leak = off.leak(at["length"], at["vds"], at["vgs_off"], at["vsb"]) * width
        results.append(Result(off.path.name, "off", leak, abs(printed[f"off{index}"]), LIMITS["off"]))
    return results


def run(kit_name, process, temp, root="."):
    kit = tables.settings(kit_name)
    folder = Path(root) / "build" / "tables" / kit_name / f"check_{process}_{tables._temperature_tag(temp)}"
    tables.prepare_folder(kit, folder)
    frequencies = {device: tables.load(kit_name, device, process, temp, root).lookup("eps_hz", **point(kit, device))
                   for device in kit["tables"]["devices"]}
    (folder / "check.sp").write_text(deck(kit, process, temp, frequencies))
    try:
        result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=tables.environment(kit),
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BedcolError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BedcolError(f"table check {process} {temp:g} C: ngspice did not finish in 10 minutes") from None
    (folder / "check.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BedcolError(f"table check {process} {temp:g} C: ngspice failed (see {folder / 'check.log'})")
    return compare(kit, process, temp, _figures(result.stdout), root)


def main(kit_name, workers, root="."):
    conditions = spec_file.load(kit_name, root).conditions()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        batches = list(pool.map(lambda pair: run(kit_name, *pair, root), conditions))
    failed = 0
    print(f"{'table':44s} {'quantity':8s} {'table':>11s} {'fresh':>11s} {'error':>8s} {'limit':>6s} {'':4s} "
          f"{'read at':>9s}")
    for result in (item for batch in batches for item in batch):
        verdict = "pass" if result.passed else "FAIL"
        failed += not result.passed
        hertz = f"{result.hertz:9.3g}" if result.hertz else ""
        print(f"{result.table:44s} {result.quantity:8s} {result.tabled:11.4e} {result.fresh:11.4e} "
              f"{100 * result.error:7.2f}% {100 * result.limit:5.1f}% {verdict} {hertz}".rstrip())
    total = sum(len(batch) for batch in batches)
    print(f"table check {kit_name}: {total - failed} of {total} entries within their limits")
    return 1 if failed else 0
