# ==================================================================
# spec.py  Corners and rows of a kit's signoff configuration
# ==================================================================

import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bedcol import BedcolError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = ""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple
    at: dict = field(default_factory=dict, hash=False, compare=False)
    samples: int = 0
    statistic: str = ""


@dataclass(frozen=True)
class Case:
    """One condition at which a row is held: a corner, with the row's own settings."""
    corner: Corner
    temp: float
    vdd: float
    settings: tuple = ()

    @property
    def name(self):
        words = [self.corner.name] + [f"{key}={value:g}" for key, value in self.settings]
        return " ".join(words)

    @property
    def process(self):
        return self.corner.process


@dataclass
class Spec:
    kit: str
    path: Path
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise BedcolError(f"{self.path}: no corner named '{name}'")

    def cases(self, row):
        """Every case at which signoff holds the row."""
        names = row.corners or tuple(corner.name for corner in self.corners)
        keys = sorted(row.at)
        values = [row.at[key] if isinstance(row.at[key], list) else [row.at[key]] for key in keys]
        result = []
        for name in names:
            corner = self.corner(name)
            for combination in itertools.product(*values):
                settings = tuple(zip(keys, combination))
                given = dict(settings)
                result.append(Case(corner, float(given.get("temp", corner.temp)),
                                   float(given.get("vdd", corner.vdd)), settings))
        return result

    def all_cases(self):
        seen, result = set(), []
        for row in self.rows:
            for case in self.cases(row):
                if case.name not in seen:
                    seen.add(case.name)
                    result.append(case)
        return result

    def conditions(self):
        """The distinct (process, temperature) pairs of every case, locked corners first."""
        pairs = [(corner.process, corner.temp) for corner in self.corners]
        pairs += [(case.process, case.temp) for case in self.all_cases()]
        return list(dict.fromkeys(pairs))

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise BedcolError(f"{self.path}: no row named '{name}'")


def _read(path, seen, root):
    if path in seen:
        raise BedcolError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise BedcolError(f"{path}: no such signoff configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BedcolError(f"{path}: not a valid TOML file ({error})") from None
    parts = [data]
    include = data.get("include")
    if include:
        for name in include if isinstance(include, list) else [include]:
            parts += _read(Path(root) / name, seen, root)
    return parts


def load(kit, root="."):
    """The corners and rows of signoff/colamp_KIT.toml and the files it includes."""
    path = Path(root) / "signoff" / f"colamp_{kit}.toml"
    corners, rows = [], []
    for part in _read(path, set(), root):
        for entry in part.get("corner", []):
            try:
                passives = entry.get("cap", "")
                if not isinstance(passives, str):
                    raise TypeError
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), passives))
            except (KeyError, TypeError, ValueError):
                raise BedcolError(f"{path}: corner {entry.get('name', '?')} lacks a process, vdd or temp, or its cap "
                                  "is not a name") from None
        for entry in part.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise BedcolError(f"{path}: a [[spec]] row lacks its name or figure")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            bool(entry.get("stretch", False)), tuple(entry.get("corners", ())),
                            dict(entry.get("at", {})), int(entry.get("samples", 0)),
                            entry.get("statistic", "")))
    if not corners:
        raise BedcolError(f"{path}: no corners")
    return Spec(kit, path, corners, rows)
