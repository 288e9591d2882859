# ==================================================================
# config.py  Configuration files and their checks
# ==================================================================

import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bedcol import BedcolError, kits

ROLES = {
    "inv_n":   "nmos",
    "inv_p":   "pmos",
    "cas_n":   "nmos",
    "cas_p":   "pmos",
    "sw_az_n": "nmos",
    "sw_az_p": "pmos",
    "sw_bp_n": "nmos",
    "sw_bp_p": "pmos",
    "sw_x":    "pmos",
    "sw_rst":  "pmos",
    "sw_f2_n": "nmos",
    "sw_f2_p": "pmos",
    "src_col": "nmos",
}
CAPACITORS = ("cs", "cf", "ccn", "ccp")
TOPOLOGIES = ("cascode", "plain")
SIZING = ("fixed", "sized")


@dataclass
class Config:
    name: str
    path: Path
    kit: dict
    columns: int
    pitch_um: float
    topology: str
    sizing: str
    units: dict
    sizes: dict
    bias: dict
    margins: dict = field(default_factory=dict)
    inverter_units: int = 0      # reference units of the inverter PMOS that the sizing must keep, 0 for its own choice

    @property
    def kit_name(self):
        return self.kit["name"]


def _number(table, key, where, positive=True):
    if key not in table:
        raise BedcolError(f"{where}: missing '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BedcolError(f"{where}: '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise BedcolError(f"{where}: '{key}' must be positive, not {value!r}")
    return value


def _choice(table, key, choices, where):
    value = table.get(key)
    if value not in choices:
        raise BedcolError(f"{where}: '{key}' must be one of {', '.join(choices)}, not {value!r}")
    return value


def load(path, root=".", need_design=True):
    path = Path(path)
    if not path.is_file():
        raise BedcolError(f"{path}: no such configuration file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BedcolError(f"{path}: not a valid TOML file ({error})") from None
    where = str(path)

    if "kit" not in data:
        raise BedcolError(f"{where}: missing 'kit'")
    kit = kits.load(data["kit"])

    columns = _number(data, "columns", where)
    if not isinstance(columns, int):
        raise BedcolError(f"{where}: 'columns' must be a whole number, not {columns!r}")
    pitch = float(_number(data, "pitch_um", where))

    slice_table = data.get("slice")
    if not isinstance(slice_table, dict):
        raise BedcolError(f"{where}: missing table [slice]")
    sizing = _choice(slice_table, "sizing", SIZING, f"{where} [slice]")

    margins = data.get("margins", {})
    if not isinstance(margins, dict):
        raise BedcolError(f"{where}: [margins] must be a table")
    for key in margins:
        value = _number(margins, key, f"{where} [margins]", positive=False)
        if not 0 <= value < 1:
            raise BedcolError(f"{where} [margins]: '{key}' must lie from 0 up to 1, not {value!r}")

    inverter_units = 0
    if "inverter_units" in slice_table:
        inverter_units = _number(slice_table, "inverter_units", f"{where} [slice]")
        if sizing != "sized" or int(inverter_units) != inverter_units:
            raise BedcolError(f"{where} [slice]: 'inverter_units' must be a whole number, and only with sizing = \"sized\"")
        inverter_units = int(inverter_units)

    if sizing == "fixed":
        topology, units, sizes = _slice(slice_table, data.get("sizes"), kit, where)
    else:
        record = Path(root) / "build" / path.stem / "design.json"
        if record.is_file():
            try:
                design = json.loads(record.read_text())["slice"]
                units_table = {f"{name}_units": count for name, count in design["units"].items()}
                topology, units, sizes = _slice(dict(units_table, topology=design["topology"]), design["sizes"],
                                                kit, str(record))
            except (json.JSONDecodeError, KeyError, TypeError) as error:
                raise BedcolError(f"{record}: not a design record ({error})") from None
        elif need_design:
            raise BedcolError(f"{where}: no design record {record}; run 'bedcol size {path}' first")
        else:
            topology, units, sizes = None, {}, {}

    bias = data.get("bias", {})
    if not isinstance(bias, dict):
        raise BedcolError(f"{where}: [bias] must be a table")
    for key in ("vref", "ibias_ua"):
        _number(bias, key, f"{where} [bias]")

    return Config(path.stem, path, kit, columns, pitch, topology, sizing, units, sizes, bias, margins, inverter_units)


def _slice(slice_table, size_table, kit, where):
    """Topology, capacitor units and device sizes, from a configuration or a design record."""
    topology = _choice(slice_table, "topology", TOPOLOGIES, f"{where} [slice]")
    units = {}
    for name in CAPACITORS:
        count = _number(slice_table, f"{name}_units", f"{where} [slice]")
        if not isinstance(count, int):
            raise BedcolError(f"{where} [slice]: '{name}_units' must be a whole number")
        units[name] = count
    if units["cs"] != 2 * units["cf"]:
        raise BedcolError(f"{where} [slice]: cs_units ({units['cs']}) must be exactly twice cf_units ({units['cf']})")

    if not isinstance(size_table, dict):
        raise BedcolError(f"{where}: missing table [sizes]")
    sizes = {}
    needed = [role for role in ROLES if topology == "cascode" or not role.startswith("cas_")]
    for role in needed:
        entry = size_table.get(role)
        if not isinstance(entry, dict):
            raise BedcolError(f"{where} [sizes]: missing '{role}'")
        model = entry.get("model")
        if model not in kit["devices"]:
            raise BedcolError(f"{where} [sizes] {role}: unknown device '{model}' for kit {kit['name']}")
        if kit["devices"][model]["kind"] != ROLES[role]:
            raise BedcolError(f"{where} [sizes] {role}: '{model}' is not an {ROLES[role]}")
        w = float(_number(entry, "w", f"{where} [sizes] {role}"))
        l = float(_number(entry, "l", f"{where} [sizes] {role}"))
        fingers = entry.get("fingers", 1)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise BedcolError(f"{where} [sizes] {role}: 'fingers' must be a whole number of at least 1")
        limits = kit["devices"][model]
        if w < limits["w_min"] or l < limits["l_min"]:
            raise BedcolError(
                f"{where} [sizes] {role}: w {w} l {l} is below the model's minimum "
                f"(w {limits['w_min']}, l {limits['l_min']})")
        sizes[role] = {"model": model, "w": w, "l": l, "fingers": fingers}
    unknown = set(size_table) - set(needed)
    if unknown:
        raise BedcolError(f"{where} [sizes]: unknown roles {', '.join(sorted(unknown))}")
    return topology, units, sizes
