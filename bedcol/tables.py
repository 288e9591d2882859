# ==================================================================
# tables.py  gm/ID tables from batch ngspice sweeps
# ==================================================================

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bedcol import BedcolError, kits, spec as spec_file

BOLTZMANN = 1.380649e-23
COLUMNS = ["l_um", "vsb_v", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gmb_s",
           "cgg_f", "cgd_f", "vth_v", "eps", "eps_hz", "kf_v2um2"]
UNITS = {
    "l_um":     "channel length (um)",
    "vsb_v":    "|VSB| (V)",
    "vds_v":    "|VDS| (V)",
    "vgs_v":    "|VGS| (V)",
    "id_a":     "|ID| per um of width (A/um)",
    "gm_s":     "gm per um of width (S/um)",
    "gds_s":    "gds per um of width (S/um)",
    "gmb_s":    "gmb per um of width (S/um)",
    "cgg_f":    "gate capacitance with both overlaps, per um of width (F/um)",
    "cgd_f":    "gate-drain capacitance with its overlap, per um of width (F/um)",
    "vth_v":    "|VTH| (V)",
    "eps":      "thermal-noise factor, drain noise 4kT*eps*gm from .noise less its flicker part",
    "eps_hz":   "frequency at which eps was read (Hz); nan where fT/10 lies below the noise band",
    "kf_v2um2": "input-referred flicker noise at 1 Hz times W*L (V^2*um^2/Hz)",
}
OP = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgd", "cgso", "cgdo")

# eps is read inside the band that the noise bench integrates and below a
# tenth of the point's fT. Above that a long device's drain noise rises with
# frequency (a 1/2 um SG13G2 PMOS gives eps 10.2 at 1 GHz against 1.37 at
# 10 MHz), and the bench never sees that part.
NOISE_BAND = (1e5, 1e7)         # Hz
NOISE_SWEEP = (2, 1.0, 1e7)     # points a decade, first and last frequency (Hz)
FT_SHARE    = 0.1
BLANK       = ("eps", "eps_hz")  # columns left nan where no frequency qualifies
ROUNDING    = 2e-3               # relative, for values written to four digits

# The off-state table holds the drain current of a switch that is held off,
# with its gate driven past its source by vgs_off_v; a bias switch whose gate
# sits at a rail only a few hundred mV from its source leaks there.
OFF_COLUMNS = ["l_um", "vsb_v", "vds_v", "vgs_off_v", "id_a"]
OFF_UNITS = {
    "l_um":      "channel length (um)",
    "vsb_v":     "|VSB| (V)",
    "vds_v":     "|VDS| (V)",
    "vgs_off_v": "gate past the source toward off (V): -VGS for NMOS, VGS for PMOS",
    "id_a":      "|ID| per um of width (A/um)",
}


# ------------------------------------------------------------------
# Kits and conditions
# ------------------------------------------------------------------

def settings(kit_name):
    kit = kits.load(kit_name)
    if "tables" not in kit or "sections" not in kit:
        raise BedcolError(f"kit '{kit_name}' has no gm/ID sweep settings")
    return kit


def _temperature_tag(temp):
    return f"m{-temp:g}C" if temp < 0 else f"{temp:g}C"


def table_path(kit_name, spice, process, temp, root="."):
    return Path(root) / "tables" / kit_name / f"{spice}_{process}_{_temperature_tag(temp)}.tsv"


def off_path(kit_name, spice, process, temp, root="."):
    return Path(root) / "tables" / kit_name / f"{spice}_{process}_{_temperature_tag(temp)}_off.tsv"


def off_grid(kit, device):
    """The off-state sweep of one device: its lengths and VSB, and the kit's off
    VDS and gate steps."""
    settings = grid(kit, device)
    off = kit["tables"]["off"]
    return {"lengths": settings["lengths"], "vsb": settings["vsb"], "vds": off["vds"],
            "vgs_step": off["vgs_step"], "vgs_max": off["vgs_max"]}


def _expand(text):
    return os.path.expandvars(text)


def grid(kit, device):
    """The sweep settings of one device: the kit's, with the device's own overrides."""
    settings = {key: value for key, value in kit["tables"].items() if key != "grid"}
    settings.update(kit["tables"].get("grid", {}).get(device, {}))
    return settings


def model_lines(kit, process, library=None):
    if process not in kit["sections"]:
        raise BedcolError(f"kit '{kit['name']}' has no model section for process '{process}'")
    return [f".lib {_expand(library or kit['models'])} {kit['sections'][process]}"]


def prepare_folder(kit, folder):
    """A run folder with the kit's ngspice start-up file, where it needs one."""
    folder.mkdir(parents=True, exist_ok=True)
    if "spiceinit" in kit:
        source = Path(_expand(kit["spiceinit"]))
        if not source.is_file():
            raise BedcolError(f"kit '{kit['name']}': no start-up file {source}")
        shutil.copy(source, folder / ".spiceinit")


def environment(kit):
    result = dict(os.environ, OMP_NUM_THREADS="1")
    result.update(kit.get("environment", {}))
    return result


def _size(kit, value_um):
    return f"{value_um * kit['size_scale']:.6g}"


def noise_frequencies():
    per_decade, first, last = NOISE_SWEEP
    count = int(round(math.log10(last / first) * per_decade)) + 1
    return [first * 10 ** (index / per_decade) for index in range(count)]


def band_indices():
    """Indices of the sweep's frequencies that lie inside the noise band."""
    low, high = NOISE_BAND
    return [index for index, frequency in enumerate(noise_frequencies())
            if low * (1 - ROUNDING) <= frequency <= high * (1 + ROUNDING)]


def read_frequency(ft):
    """The highest frequency of the sweep inside the noise band and at most a
    tenth of fT, or None where fT/10 lies below the band."""
    frequencies = noise_frequencies()
    allowed = [frequencies[index] for index in band_indices() if frequencies[index] <= FT_SHARE * ft]
    return max(allowed) if allowed else None


# ------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------

def _probe(kit, index, device, name):
    spice = kit["devices"][device]["spice"]
    return kit["tables"]["probe"].format(instance=f"xm{index}", spice=spice, name=kit["tables"]["op"][name])


def sweep_deck(kit, device, process, temp):
    table = grid(kit, device)
    entry = kit["devices"][device]
    sign = -1 if entry["kind"] == "pmos" else 1
    lengths = table["lengths"]
    steps = int(round(table["vgs_max"] / table["vgs_step"]))
    lines = [f"* gm/ID sweep of {entry['spice']}, {process}, {temp:g} C"]
    lines += model_lines(kit, process, table.get("models"))
    lines += [f".temp {temp:g}", ".option numdgt=7", "",
              "Vg g 0 dc 0 ac 1", "Vd d 0 dc 0", "Vb b 0 dc 0"]
    for index, length in enumerate(lengths):
        lines += [f"Vd{index} d d{index} 0",
                  f"Xm{index} d{index} g 0 b {entry['spice']} w={_size(kit, table['width'])} l={_size(kit, length)}",
                  f"H{index} n{index} 0 Vd{index} 1"]
    probes = [_probe(kit, index, device, name) for index in range(len(lengths)) for name in OP]
    lines += ["", ".control", "set noaskquit", "set num_threads = 1", "set wr_singlescale",
              "set appendwrite"]
    for vsb in table["vsb"]:
        for vds in table["vds"]:
            lines += [f"alter vb dc = {sign * -vsb:g}", f"alter vd dc = {sign * vds:g}",
                      f"save {' '.join(probes)}",
                      f"dc vg 0 {sign * steps * table['vgs_step']:g} {sign * table['vgs_step']:g}",
                      f"echo \"sweep {vsb:g} {vds:g}\"",
                      f"wrdata sweep.txt {' '.join(probes)}",
                      "destroy all", "delete all"]
            # Each length's drain current reaches its own output node through a
            # current-controlled source, so one .noise run reads one device.
            lines += ["let step = 0", f"while step <= {steps}",
                      f"  let vgate = {sign} * step * {table['vgs_step']:g}",
                      "  alter vg dc = $&vgate"]
            per_decade, first, last = NOISE_SWEEP
            reads = band_indices()
            for index in range(len(lengths)):
                flicker = kit["tables"]["flicker"].format(instance=f"xm{index}", spice=entry["spice"])
                lines += [f"  noise v(n{index}) vg dec {per_decade} {first:g} {last:g} 1", "  setplot previous",
                          "  let total = onoise_spectrum", f"  let flicker = {flicker}",
                          "  let f0 = flicker[0]"]
                for read in reads:
                    lines += [f"  let t{read} = total[{read}]", f"  let f{read} = flicker[{read}]"]
                values = " ".join(f"$&t{read} $&f{read}" for read in reads)
                lines += [f"  echo \"noise {vsb:g} {vds:g} $&step {index} $&f0 {values}\"",
                          "  destroy all", "  setplot const"]
            lines += ["  let step = step + 1", "end"]
    off = off_grid(kit, device)
    currents = [_probe(kit, index, device, "id") for index in range(len(lengths))]
    off_steps = int(round(off["vgs_max"] / off["vgs_step"]))
    for vsb in off["vsb"]:
        for vds in off["vds"]:
            lines += [f"alter vb dc = {sign * -vsb:g}", f"alter vd dc = {sign * vds:g}",
                      f"save {' '.join(currents)}",
                      f"dc vg 0 {-sign * off_steps * off['vgs_step']:g} {-sign * off['vgs_step']:g}",
                      f"wrdata off.txt {' '.join(currents)}",
                      "destroy all", "delete all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Reading a sweep
# ------------------------------------------------------------------

def _floats(words, where):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise BedcolError(f"{where}: unparsed line: {' '.join(words)}") from None


def assemble(kit, device, temp, sweep_text, log_text):
    """The table rows from a sweep's data file and its log."""
    table = grid(kit, device)
    lengths, vds_list, vsb_list = table["lengths"], table["vds"], table["vsb"]
    points = int(round(table["vgs_max"] / table["vgs_step"])) + 1
    count = len(OP) * len(lengths)

    blocks = []
    for number, line in enumerate(sweep_text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        values = _floats(words, f"sweep line {number}")
        if len(values) != count + 1:
            raise BedcolError(f"sweep line {number}: {len(values)} columns, expected {count + 1}")
        blocks.append(values[1:])
    if len(blocks) != len(vsb_list) * len(vds_list) * points:
        raise BedcolError(f"sweep: {len(blocks)} points, expected {len(vsb_list) * len(vds_list) * points}")
    op = np.array(blocks).reshape(len(vsb_list), len(vds_list), points, len(lengths), len(OP))

    # per point: flicker at the first frequency, then total and flicker at each read
    reads = band_indices()
    frequencies = noise_frequencies()
    noise = np.full((len(vsb_list), len(vds_list), points, len(lengths), 1 + 2 * len(reads)), np.nan)
    for line in log_text.splitlines():
        if not line.startswith("noise "):
            continue
        words = line.split()
        if len(words) != 6 + 2 * len(reads):
            raise BedcolError(f"noise: unparsed line: {line}")
        vsb, vds, step, index, *values = _floats(words[1:], "noise")
        noise[vsb_list.index(vsb), vds_list.index(vds), int(step), int(index)] = values
    if np.isnan(noise).any():
        missing = int(np.isnan(noise).any(axis=-1).sum())
        raise BedcolError(f"noise: {missing} points missing from the log")

    width = table["width"]
    four_kt = 4 * BOLTZMANN * (temp + 273.15)
    rows = []
    for a, vsb in enumerate(vsb_list):
        for b, vds in enumerate(vds_list):
            for step in range(points):
                vgs = step * table["vgs_step"]
                for index, length in enumerate(lengths):
                    current, gm, gds, gmb, vth, cgg, cgd, cgso, cgdo = op[a, b, step, index]
                    flicker, *spectrum = noise[a, b, step, index]
                    gm = abs(gm)
                    gate = abs(cgg) + abs(cgso) + abs(cgdo)
                    frequency = read_frequency(gm / (2 * math.pi * gate)) if gm > 0 and gate > 0 else None
                    eps = read_hz = math.nan
                    if frequency is not None:
                        slot = reads.index(frequencies.index(frequency))
                        total, part = spectrum[2 * slot], spectrum[2 * slot + 1]
                        thermal = total ** 2 - part ** 2
                        if thermal <= 0:
                            raise BedcolError(f"noise: no thermal part at {frequency:g} Hz, L {length:g} um, "
                                              f"VDS {vds:g} V, VGS {vgs:g} V")
                        eps, read_hz = thermal / (four_kt * gm), frequency
                    kf = flicker ** 2 / gm ** 2 * width * length if gm > 0 else 0.0
                    rows.append([length, vsb, vds, vgs, abs(current) / width, gm / width, abs(gds) / width,
                                 abs(gmb) / width, gate / width, (abs(cgd) + abs(cgdo)) / width, abs(vth),
                                 eps, read_hz, kf])
    return rows


def assemble_off(kit, device, off_text):
    """The off-state rows from a sweep's off data file."""
    off = off_grid(kit, device)
    lengths, vds_list, vsb_list = off["lengths"], off["vds"], off["vsb"]
    points = int(round(off["vgs_max"] / off["vgs_step"])) + 1
    blocks = []
    for number, line in enumerate(off_text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        values = _floats(words, f"off line {number}")
        if len(values) != len(lengths) + 1:
            raise BedcolError(f"off line {number}: {len(values)} columns, expected {len(lengths) + 1}")
        blocks.append(values[1:])
    if len(blocks) != len(vsb_list) * len(vds_list) * points:
        raise BedcolError(f"off sweep: {len(blocks)} points, expected {len(vsb_list) * len(vds_list) * points}")
    current = np.array(blocks).reshape(len(vsb_list), len(vds_list), points, len(lengths))
    width = grid(kit, device)["width"]
    rows = []
    for a, vsb in enumerate(vsb_list):
        for b, vds in enumerate(vds_list):
            for step in range(points):
                for index, length in enumerate(lengths):
                    rows.append([length, vsb, vds, round(step * off["vgs_step"], 6),
                                 abs(current[a, b, step, index]) / width])
    return rows


# ------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------

def _format(value, column):
    return f"{value:.4g}"


def write_off_table(path, kit, device, process, temp, rows):
    entry = kit["devices"][device]
    header = [
        f"# {entry['spice']} off-state table, kit {kit['name']}, process {process}, {temp:g} C",
        f"# Generated by bedcol/tables.py ('bedcol tables {kit['name']}'); do not edit.",
        f"# model file {grid(kit, device).get('models', kit['models'])}, section {kit['sections'][process]}",
        f"# width {grid(kit, device)['width']:g} um, ngspice 45 DC sweeps of the gate past the source toward off",
    ]
    header += [f"# {name:9s} {OFF_UNITS[name]}" for name in OFF_COLUMNS]
    lines = header + ["\t".join(OFF_COLUMNS)]
    lines += ["\t".join(f"{value:.4g}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_table(path, kit, device, process, temp, rows):
    entry = kit["devices"][device]
    header = [
        f"# {entry['spice']} gm/ID table, kit {kit['name']}, process {process}, {temp:g} C",
        f"# Generated by bedcol/tables.py ('bedcol tables {kit['name']}'); do not edit.",
        f"# model file {grid(kit, device).get('models', kit['models'])}, section {kit['sections'][process]}",
        f"# width {grid(kit, device)['width']:g} um, ngspice 45 DC sweeps, and .noise from 1 Hz to 10 MHz with eps read "
        f"at 0.1 to 10 MHz, below fT/10",
    ]
    header += [f"# {name:9s} {UNITS[name]}" for name in COLUMNS]
    lines = header + ["\t".join(COLUMNS)]
    lines += ["\t".join(_format(value, column) for column, value in enumerate(row)) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@dataclass
class Table:
    path: Path
    kit: str
    spice: str
    process: str
    temp: float
    lengths: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    data: dict          # column name: array [length, vsb, vds, vgs]

    # --------------------------------------------------------------
    # Look-up
    # --------------------------------------------------------------

    def _quantity(self, name):
        data = self.data
        with np.errstate(divide="ignore", invalid="ignore"):
            derived = {
                "id_w":   lambda: data["id_a"],
                "gm_w":   lambda: data["gm_s"],
                "gds_w":  lambda: data["gds_s"],
                "cgg_w":  lambda: data["cgg_f"],
                "cgd_w":  lambda: data["cgd_f"],
                "gm_id":  lambda: data["gm_s"] / data["id_a"],
                "gm_gds": lambda: data["gm_s"] / data["gds_s"],
                "gmb_gm": lambda: data["gmb_s"] / data["gm_s"],
                "ft":     lambda: data["gm_s"] / (2 * math.pi * data["cgg_f"]),
                "vth":    lambda: data["vth_v"],
                "vgs":    lambda: np.broadcast_to(self.vgs, data["id_a"].shape),
                "eps":    lambda: data["eps"],
                "eps_hz": lambda: data["eps_hz"],
                "kf":     lambda: data["kf_v2um2"],
            }
        if name not in derived:
            raise BedcolError(f"{self.path}: no quantity '{name}' (known: {', '.join(sorted(derived))})")
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.asarray(derived[name]())

    def _curve(self, name, length, vds, vsb):
        """The quantity against VGS at one length, VDS and VSB, interpolated linearly
        in log length and in each voltage."""
        values = self._quantity(name)
        for label, grid, point in (("L", np.log(self.lengths), math.log(length)), ("VSB", self.vsb, vsb),
                                   ("VDS", self.vds, vds)):
            if not grid[0] - 1e-9 <= point <= grid[-1] + 1e-9:
                shown = math.exp(point) if label == "L" else point
                raise BedcolError(f"{self.path}: {label} {shown:g} is outside the table")
            if len(grid) == 1:
                values = values[0]
                continue
            upper = int(np.clip(np.searchsorted(grid, point), 1, len(grid) - 1))
            share = (point - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
            values = _blend(values[upper - 1], values[upper], share)
        return values

    def lookup(self, name, length, vds, vsb=0.0, **given):
        """A quantity at one length, VDS and VSB, at a VGS or at a value of another
        quantity (gm_id=15, say), in the style of Jespers and Murmann."""
        if len(given) != 1:
            raise BedcolError("lookup needs exactly one of vgs= or a quantity's value")
        (key, target), = given.items()
        y = self._curve(name, length, vds, vsb)
        if key == "vgs":
            if not self.vgs[0] - 1e-9 <= target <= self.vgs[-1] + 1e-9:
                raise BedcolError(f"{self.path}: VGS {target:g} is outside the table")
            return self._filled(name, float(np.interp(target, self.vgs, y)), length, vds, f"VGS {target:g} V")
        x = self._curve(key, length, vds, vsb)
        usable = np.isfinite(x) & (self.vgs > 0)
        if name not in BLANK:
            usable &= np.isfinite(y)
        xs, ys = x[usable], y[usable]
        # Pick the crossing on the strong-inversion side of the curve's extreme, so a
        # gm/ID that rises and falls gives the higher-current solution.
        for index in range(len(xs) - 1, 0, -1):
            low, high = xs[index - 1], xs[index]
            if min(low, high) <= target <= max(low, high) and low != high:
                share = (target - low) / (high - low)
                value = float(ys[index - 1] + share * (ys[index] - ys[index - 1]))
                return self._filled(name, value, length, vds, f"{key} {target:g}")
        raise BedcolError(f"{self.path}: {key} {target:g} is not reached at L {length:g} um, VDS {vds:g} V")

    def _filled(self, name, value, length, vds, where):
        if math.isnan(value) and name in BLANK:
            raise BedcolError(f"{self.path}: no eps at L {length:g} um, VDS {vds:g} V, {where}, "
                              f"because fT/10 lies below the noise band there")
        return value

    def value(self, name, length, vds, vgs, vsb=0.0):
        return self.lookup(name, length, vds, vsb, vgs=vgs)


def _blend(lower, upper, share):
    """Linear interpolation that takes a grid line whole when the point lies on it,
    so that a blank value on the far line does not spread."""
    if share <= 0:
        return lower
    if share >= 1:
        return upper
    return lower * (1 - share) + upper * share


def _rows(path, lines, body, columns):
    """The numbers of a table's body, after its column line."""
    rows = []
    for number, line in enumerate(body[1:], len(lines) - len(body) + 2):
        fields = line.split("\t")
        if len(fields) != len(columns):
            raise BedcolError(f"{path}:{number}: {len(fields)} columns, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BedcolError(f"{path}:{number}: unparsed line: {line}") from None
    return rows


def _grid(path, rows, blank=()):
    """The rows sorted onto the grid of their first four columns, which they must fill.
    Only the columns given in blank may hold nan."""
    if not rows:
        raise BedcolError(f"{path}: no rows")
    array = np.array(rows)
    finite = np.isfinite(array)
    finite[:, list(blank)] |= np.isnan(array[:, list(blank)])
    if not finite.all():
        raise BedcolError(f"{path}: a value is not a finite number")
    axes = [np.unique(array[:, column]) for column in range(4)]
    shape = tuple(len(axis) for axis in axes)
    if len(array) != math.prod(shape):
        raise BedcolError(f"{path}: {len(array)} rows do not fill the grid of {' x '.join(map(str, shape))} points")
    order = np.lexsort((array[:, 3], array[:, 2], array[:, 1], array[:, 0]))
    array = array[order]
    for column, axis in enumerate(axes):
        expected = np.broadcast_to(axis.reshape([-1 if index == column else 1 for index in range(4)]), shape)
        if not np.allclose(array[:, column].reshape(shape), expected):
            raise BedcolError(f"{path}: rows do not fill the grid (a point is repeated or missing)")
    return array, axes, shape


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BedcolError(f"{path}: no such gm/ID table; run 'bedcol tables KIT'")
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line and not line.startswith("#")]
    if not header or "gm/ID table" not in header[0] or not any("Generated by bedcol" in line for line in header):
        raise BedcolError(f"{path}: not a bedcol gm/ID table (no generator header)")
    try:
        words = header[0].split()
        spice = words[1]
        kit = words[words.index("kit") + 1].rstrip(",")
        process = words[words.index("process") + 1].rstrip(",")
        temp = float(words[words.index("process") + 2])
    except (ValueError, IndexError):
        raise BedcolError(f"{path}: garbled title line: {header[0]}") from None
    if not body or body[0].split("\t") != COLUMNS:
        raise BedcolError(f"{path}: the column line must be {' '.join(COLUMNS)}")
    rows = _rows(path, lines, body, COLUMNS)
    array, axes, shape = _grid(path, rows, [COLUMNS.index(name) for name in BLANK])
    data = {name: array[:, column].reshape(shape) for column, name in enumerate(COLUMNS) if column >= 4}
    _check_reads(path, array)
    return Table(path, kit, spice, process, temp, *axes, data)


def _check_reads(path, array):
    """Every eps must have been read inside the noise band and at most a tenth of
    its point's fT, and a blank eps goes with a blank frequency."""
    column = {name: array[:, COLUMNS.index(name)] for name in COLUMNS}
    blank = np.isnan(column["eps"])
    if (blank != np.isnan(column["eps_hz"])).any():
        raise BedcolError(f"{path}: eps and eps_hz must be blank together")
    low, high = NOISE_BAND
    with np.errstate(divide="ignore", invalid="ignore"):
        ft = column["gm_s"] / (2 * math.pi * column["cgg_f"])
    read = column["eps_hz"]
    outside = ~blank & ((read < low * (1 - ROUNDING)) | (read > high * (1 + ROUNDING)))
    fast = ~blank & ~(read <= FT_SHARE * ft * (1 + ROUNDING))
    for rows, words in ((outside, "outside the noise band"), (fast, "above fT/10")):
        if rows.any():
            row = int(np.flatnonzero(rows)[0])
            raise BedcolError(f"{path}: eps read at {read[row]:g} Hz, {words} (fT/10 {FT_SHARE * ft[row]:.4g} Hz), at "
                              f"L {column['l_um'][row]:g} um, VSB {column['vsb_v'][row]:g} V, "
                              f"VDS {column['vds_v'][row]:g} V, VGS {column['vgs_v'][row]:g} V")


@dataclass
class OffTable:
    path: Path
    lengths: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs_off: np.ndarray
    current: np.ndarray     # per um of width, [length, vsb, vds, vgs_off]

    def leak(self, length, vds, vgs_off, vsb=0.0):
        """Drain current per um of width of a device held off, interpolated linearly
        in log current over each voltage and log length. A point outside the grid
        is an error; the caller clamps toward the side that leaks more."""
        values = np.log(np.maximum(self.current, 1e-30))
        for label, axis, point in (("L", np.log(self.lengths), math.log(length)), ("VSB", self.vsb, vsb),
                                   ("VDS", self.vds, vds), ("VGS off", self.vgs_off, vgs_off)):
            if not axis[0] - 1e-9 <= point <= axis[-1] + 1e-9:
                shown = math.exp(point) if label == "L" else point
                raise BedcolError(f"{self.path}: {label} {shown:g} is outside the off-state table")
            if len(axis) == 1:
                values = values[0]
                continue
            upper = int(np.clip(np.searchsorted(axis, point), 1, len(axis) - 1))
            share = (point - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
            values = values[upper - 1] * (1 - share) + values[upper] * share
        return float(math.exp(values))


def read_off_table(path):
    path = Path(path)
    if not path.is_file():
        raise BedcolError(f"{path}: no such off-state table; run 'bedcol tables KIT'")
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line and not line.startswith("#")]
    if not header or "off-state table" not in header[0] or not any("Generated by bedcol" in line for line in header):
        raise BedcolError(f"{path}: not a bedcol off-state table (no generator header)")
    if not body or body[0].split("\t") != OFF_COLUMNS:
        raise BedcolError(f"{path}: the column line must be {' '.join(OFF_COLUMNS)}")
    rows = _rows(path, lines, body, OFF_COLUMNS)
    array, axes, shape = _grid(path, rows)
    return OffTable(path, *axes, array[:, 4].reshape(shape))


def load_off(kit_name, device, process, temp, root="."):
    kit = settings(kit_name)
    if device not in kit["devices"]:
        raise BedcolError(f"kit '{kit_name}' has no device '{device}'")
    return read_off_table(off_path(kit_name, kit["devices"][device]["spice"], process, temp, root))


def load(kit_name, device, process, temp, root="."):
    kit = settings(kit_name)
    if device not in kit["devices"]:
        raise BedcolError(f"kit '{kit_name}' has no device '{device}'")
    spice = kit["devices"][device]["spice"]
    table = read_table(table_path(kit_name, spice, process, temp, root))
    if (table.kit, table.spice, table.process) != (kit_name, spice, process) or table.temp != temp:
        raise BedcolError(f"{table.path}: its title names {table.kit} {table.spice} {table.process} "
                          f"{table.temp:g} C, not {kit_name} {spice} {process} {temp:g} C")
    return table


# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    device: str
    process: str
    temp: float

    @property
    def name(self):
        return f"{self.device}_{self.process}_{_temperature_tag(self.temp)}"


def jobs(kit_name, root="."):
    kit = settings(kit_name)
    conditions = spec_file.load(kit_name, root).conditions()
    return [Job(device, process, temp) for process, temp in conditions for device in kit["tables"]["devices"]]


def _run(kit, job, folder):
    prepare_folder(kit, folder)
    (folder / "sweep.txt").unlink(missing_ok=True)
    (folder / "off.txt").unlink(missing_ok=True)
    (folder / "sweep.sp").write_text(sweep_deck(kit, job.device, job.process, job.temp))
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment(kit),
                                capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise BedcolError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BedcolError(f"{job.name}: ngspice did not finish in 30 minutes") from None
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stderr:
        raise BedcolError(f"{job.name}: ngspice failed (see {folder / 'sweep.log'})")
    sweep = folder / "sweep.txt"
    if not sweep.is_file():
        raise BedcolError(f"{job.name}: ngspice wrote no sweep data (see {folder / 'sweep.log'})")
    off = folder / "off.txt"
    if not off.is_file():
        raise BedcolError(f"{job.name}: ngspice wrote no off-state data (see {folder / 'sweep.log'})")
    return (assemble(kit, job.device, job.temp, sweep.read_text(), result.stdout),
            assemble_off(kit, job.device, off.read_text()))


def build(kit_name, workers, root=".", progress=sys.stderr):
    kit = settings(kit_name)
    todo = jobs(kit_name, root)
    scratch = Path(root) / "build" / "tables" / kit_name
    done = 0

    def one(job):
        rows, off_rows = _run(kit, job, scratch / job.name)
        spice = kit["devices"][job.device]["spice"]
        path = table_path(kit_name, spice, job.process, job.temp, root)
        write_table(path, kit, job.device, job.process, job.temp, rows)
        write_off_table(off_path(kit_name, spice, job.process, job.temp, root), kit, job.device, job.process,
                        job.temp, off_rows)
        return path

    written = []
    print(f"tables {kit_name}: 0 of {len(todo)} sweeps done", end="", file=progress, flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for path in pool.map(one, todo):
            done += 1
            written.append(path)
            print(f"\rtables {kit_name}: {done} of {len(todo)} sweeps done", end="", file=progress, flush=True)
    print(file=progress)
    written.append(build_mismatch(kit_name, root))
    return written


# ------------------------------------------------------------------
# Threshold mismatch
# ------------------------------------------------------------------

MISMATCH_SAMPLES = 200
MISMATCH_SEED    = 101
MISMATCH_COLUMNS = ["device", "w_um", "l_um", "samples", "vth_mean_v", "vth_sigma_mv", "avt_mv_um"]


def mismatch_path(kit_name, root="."):
    return Path(root) / "tables" / kit_name / "mismatch_tt_27C.tsv"


def mismatch_deck(kit):
    """Many copies of each core device at the kit's switch size, each with its own
    mismatch draw, at one operating point."""
    setting = kit["tables"]["mismatch"]
    size = kit["size_scale"]
    lines = ["* threshold mismatch, tt, 27 C",
             f".lib {_expand(kit['models'])} {setting['section']}"]
    lines += setting.get("lines", [])
    # The mismatch draws follow ngspice's random seed, which is fixed here.
    lines += [f".option seed={MISMATCH_SEED}", ".temp 27", "Vgn gn 0 0.9", "Vdn dn 0 0.05", "Vgp gp 0 -0.9", "Vdp dp 0 -0.05"]
    probes = []
    for device in kit["tables"]["devices"][:2]:
        entry = kit["devices"][device]
        gate, drain = ("gp", "dp") if entry["kind"] == "pmos" else ("gn", "dn")
        for index in range(MISMATCH_SAMPLES):
            name = f"x{device}{index}"
            lines.append(f"{name} {drain} {gate} 0 0 {entry['spice']} w={setting['w'] * size:.6g} l={setting['l'] * size:.6g}")
            probes.append((device, kit["tables"]["probe"].format(instance=name.lower(), spice=entry["spice"],
                                                                 name=kit["tables"]["op"]["vth"])))
    lines += [".control", "set noaskquit", "op"]
    for device, probe in probes:
        lines += [f"let value = {probe}", f"echo \"vth {device} $&value\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def build_mismatch(kit_name, root="."):
    kit = settings(kit_name)
    setting = kit["tables"]["mismatch"]
    folder = Path(root) / "build" / "tables" / kit_name / "mismatch"
    prepare_folder(kit, folder)
    (folder / "mismatch.sp").write_text(mismatch_deck(kit))
    result = subprocess.run(["ngspice", "-b", "mismatch.sp"], cwd=folder, env=environment(kit),
                            capture_output=True, text=True, timeout=600)
    (folder / "mismatch.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BedcolError(f"mismatch run failed (see {folder / 'mismatch.log'})")
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "vth":
            values.setdefault(words[1], []).append(abs(float(words[2])))
    rows = []
    for device in kit["tables"]["devices"][:2]:
        found = np.array(values.get(device, []))
        if len(found) != MISMATCH_SAMPLES:
            raise BedcolError(f"mismatch run: {len(found)} thresholds of {device}, expected {MISMATCH_SAMPLES}")
        sigma = found.std(ddof=1)
        rows.append([kit["devices"][device]["spice"], setting["w"], setting["l"], MISMATCH_SAMPLES, found.mean(),
                     sigma * 1e3, sigma * 1e3 * math.sqrt(setting["w"] * setting["l"])])
    path = mismatch_path(kit_name, root)
    header = [f"# threshold mismatch, kit {kit_name}, process tt, 27 C",
              f"# Generated by bedcol/tables.py ('bedcol tables {kit_name}'); do not edit.",
              f"# model file {kit['models']}, section {setting['section']}, "
              f"{MISMATCH_SAMPLES} copies of each device at |VGS| 0.9 V, |VDS| 0.05 V, seed {MISMATCH_SEED}",
              "\t".join(MISMATCH_COLUMNS)]
    body = ["\t".join(f"{value:.4g}" if not isinstance(value, str) else value for value in row) for row in rows]
    path.write_text("\n".join(header + body) + "\n")
    return path


def read_mismatch(kit_name, root="."):
    path = mismatch_path(kit_name, root)
    if not path.is_file():
        raise BedcolError(f"{path}: no mismatch table; run 'bedcol tables {kit_name}'")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split("\t") != MISMATCH_COLUMNS:
        raise BedcolError(f"{path}: the column line must be {' '.join(MISMATCH_COLUMNS)}")
    result = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        try:
            result[fields[0]] = float(fields[MISMATCH_COLUMNS.index("avt_mv_um")])
        except (ValueError, IndexError):
            raise BedcolError(f"{path}: unparsed line: {line}") from None
    return result
