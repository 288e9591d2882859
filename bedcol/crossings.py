# ==================================================================
# crossings.py  Step bench at the corner crossings, outside CI
# ==================================================================

import argparse
import json
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bedcol import BedcolError

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class CrossingError(BedcolError):
    """A crossing run that could not be read."""


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    group: str
    corner: str
    at: tuple = ()           # (name, value) pairs for signoff sim --at

    @property
    def name(self):
        return "_".join([self.corner] + [f"{key}{value}" for key, value in self.at])

    def command(self, config, bench, out, wanted):
        """Every setting is given, so that rows with settings of their own run here too."""
        words = ["signoff", "sim", str(config), bench, "--corner", self.corner, "--samples", "0",
                 "-j", "1", "--out", str(out)]
        for key, value in sorted(wanted.items()):
            words += ["--at", f"{key}={value:g}"]
        return words


def _sweep(group, corner, name, values, **fixed):
    return [Case(group, corner, tuple(sorted({**fixed, name: value}.items()))) for value in values]


COLD = (-40, -20, 0, 27)
BENCH_DEFAULTS = {"vpix": 1.8}    # the pixel supply of benches/step.sp

CASES = (
    [Case("locked corners", corner) for corner in ("tt", "ss_hot", "ff_cold")]
    + _sweep("slow, 1.08 V, passives high", "ss_hot", "temp", COLD)
    + _sweep("slow, 1.08 V, passives low", "ss_low", "temp", COLD)
    + _sweep("typical, 1.08 V", "tt", "temp", COLD, vdd=1.08)
    + _sweep("fast, 85 C, passives high", "ff_high", "vdd", (1.08, 1.32))
    + _sweep("fast, 85 C, passives low", "ff_cold", "vdd", (1.08, 1.32), temp=85)
    + [Case("sf and fs, 27 C, 1.2 V", corner) for corner in ("sf_low", "sf_high", "fs_low", "fs_high")]
    + _sweep("slow, 1.08 V, pixel supply 10 % low", "ss_hot", "temp", (85, -40), vpix=1.62)
    + [Case("between the corners", "ss_hot", (("temp", 50),)),
       Case("between the corners", "ff_high", (("temp", 27), ("vdd", 1.2))),
       Case("between the corners", "tt", (("temp", 85), ("vdd", 1.32)))]
)


# ------------------------------------------------------------------
# Rows and verdicts
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    stretch: bool

    def holds(self, value):
        if self.high is not None and value > self.high:
            return False
        return self.low is None or value >= self.low

    def limit(self):
        bounds = []
        if self.low is not None:
            bounds.append(f"at least {self.low:g}")
        if self.high is not None:
            bounds.append(f"at most {self.high:g}")
        return " and ".join(bounds)


def _tables(config):
    """Every table of a signoff configuration and of the files it includes."""
    found, seen, pending = [], set(), [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise CrossingError(f"{path}: no such configuration file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path}: not a valid TOML file ({error})") from None
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        found.append((path, data))
    return found


def load_rows(config, bench):
    """The spec rows of a signoff configuration and its includes whose figure the bench prints."""
    rows = []
    for path, data in _tables(config):
        for spec in data.get("spec", []):
            figure = spec.get("figure", "")
            if not figure.startswith(f"{bench}.") or "cell" in spec:
                continue
            if "max" not in spec and "min" not in spec:
                raise CrossingError(f"{path}: row {spec.get('name')} has no limit")
            rows.append(Row(spec["name"], figure.split(".", 1)[1], spec.get("min"), spec.get("max"),
                            bool(spec.get("stretch", False))))
    if not rows:
        raise CrossingError(f"{config}: no row reads bench {bench}")

    # rows that repeat a limit on the same figure (mismatch rows) are judged once
    unique = {}
    for row in sorted(rows, key=lambda row: row.name):
        unique.setdefault((row.figure, row.low, row.high, row.stretch), row)
    return sorted(unique.values(), key=lambda row: row.name)


def load_corners(config):
    """Temperature and supply of every corner of a signoff configuration and its includes."""
    corners = {}
    for path, data in _tables(config):
        for corner in data.get("corner", []):
            if not {"name", "temp", "vdd"} <= set(corner):
                raise CrossingError(f"{path}: corner {corner.get('name')} lacks its temp or vdd")
            corners[corner["name"]] = {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    return corners


def read_figures(text):
    """Figures from a post script's output: 'name = number' lines and 'no figure' notes."""
    figures, notes = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if ": no figure, " in line:
            notes.append(line.split(": no figure, ", 1)[1])
            continue
        match = FIGURE_LINE.match(line)
        if not match or not NUMBER.fullmatch(match[2]):
            raise CrossingError(f"line {number}: not 'name = number': '{line}'")
        figures[match[1]] = float(match[2])
    return figures, notes


@dataclass
class Verdict:
    missed: list = field(default_factory=list)
    unmeasured: list = field(default_factory=list)
    stretch_missed: list = field(default_factory=list)

    @property
    def met(self):
        return not self.missed and not self.unmeasured

    def text(self):
        if self.met:
            words = "met"
        else:
            parts = []
            if self.missed:
                parts.append("missed " + ", ".join(self.missed))
            if self.unmeasured:
                parts.append("no figure for " + ", ".join(self.unmeasured))
            words = "; ".join(parts)
        if self.stretch_missed:
            words += " (stretch missed: " + ", ".join(self.stretch_missed) + ")"
        return words


def judge(figures, rows):
    verdict = Verdict()
    for row in rows:
        value = figures.get(row.figure)
        if value is None:
            if not row.stretch and row.figure not in verdict.unmeasured:
                verdict.unmeasured.append(row.figure)
        elif not row.holds(value):
            (verdict.stretch_missed if row.stretch else verdict.missed).append(row.name)
    return verdict


def worst(results, row):
    """The case whose figure lies farthest past, or nearest to, the row's limit."""
    found = [(result, result.figures[row.figure]) for result in results if row.figure in result.figures]
    if not found:
        return None
    if row.high is not None:
        return max(found, key=lambda pair: pair[1])
    return min(found, key=lambda pair: pair[1])


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

@dataclass
class Result:
    case: Case
    command: str
    figures: dict
    notes: list
    error: str = ""


STANDARD = {"cap", "corner", "hbt", "process", "res", "seed", "temp", "vdd"}


def expected_conditions(case, corners):
    """The temperature, supply and parameters that the case's own run folder must show."""
    if case.corner not in corners:
        raise CrossingError(f"case {case.name}: no corner {case.corner} in the configuration")
    wanted = dict(BENCH_DEFAULTS, **corners[case.corner])
    wanted.update({key: float(value) for key, value in case.at})
    return wanted


def matches(conditions, wanted):
    """True where a run's conditions are exactly the wanted ones, with no parameter besides."""
    try:
        values = {key: float(value) for key, value in conditions.items() if key not in STANDARD - {"temp", "vdd"}}
    except ValueError:
        return False
    if set(values) != set(wanted):
        return False
    return all(abs(values[key] - wanted[key]) < 1e-9 for key in wanted)


def collect(case, command, out, bench, returncode, corners):
    """The figures of the case's own run folder. Rows with settings of their own add run
    folders of other conditions, which are left out."""
    root = out / "spec" / bench
    folders = sorted(path for path in root.glob("*") if path.is_dir()) if root.is_dir() else []
    if not folders:
        return Result(case, command, {}, [], f"no run folder in {out}, signoff sim exited {returncode}")
    wanted = expected_conditions(case, corners)
    chosen = []
    for folder in folders:
        path = folder / "conditions.json"
        if not path.is_file():
            return Result(case, command, {}, [], f"no conditions.json in {folder}, signoff sim exited {returncode}")
        try:
            conditions = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            return Result(case, command, {}, [], f"{path}: not valid JSON ({error})")
        if conditions.get("corner") == case.corner and matches(conditions, wanted):
            chosen.append(folder)
    if len(chosen) != 1:
        return Result(case, command, {}, [], f"{len(chosen)} of {len(folders)} run folders in {out} are this case's")
    log = chosen[0] / "post.log"
    if not log.is_file():
        return Result(case, command, {}, [], f"no post.log in {chosen[0]}, signoff sim exited {returncode}")
    try:
        figures, notes = read_figures(log.read_text(errors="replace"))
    except CrossingError as error:
        return Result(case, command, {}, [], f"{log}: {error}")
    if not figures:
        return Result(case, command, {}, notes, f"{log} holds no figure")
    return Result(case, command, figures, notes)


def run_case(case, config, bench, root, corners):
    out = root / case.name
    words = case.command(config, bench, out, expected_conditions(case, corners))
    done = subprocess.run(words, capture_output=True, text=True)
    return collect(case, shlex.join(words), out, bench, done.returncode, corners)


def run_all(cases, config, bench, root, jobs, corners):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: run_case(case, config, bench, root, corners), cases))


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def _format(value):
    return f"{value:.4g}"


def _at(case):
    return ", ".join(f"{key} {value}" for key, value in case.at) or "as the corner"


def report(results, rows, config, bench, generator):
    lines = [
        "<!-- Generated by " + generator + "; do not edit. -->",
        "",
        "# Corner Crossings of the SKY130 Slice",
        "",
        f"The {bench} bench was run on the extracted slice by `signoff sim {config} {bench}`, once for each case "
        "below, each with its own output folder under build/crossings. The corners of the crossings are those of "
        f"`{config}`, and `--at` sets the temperature, the supply and the pixel supply of each case. The verdicts "
        "hold every figure against the rows of the signoff configuration that read this bench. None of these runs "
        "is part of CI, except where a case is kept as rows of its own in the signoff configuration.",
        "",
        "## 1 Verdicts",
        "",
        "Table 1 gives the verdict of each case against the rows and the command that made it.",
        "",
        "| Case | Group | Corner | Set by --at | Verdict | Command |",
        "|------|-------|--------|-------------|---------|---------|",
    ]
    for result in results:
        verdict = f"could not run: {result.error}" if result.error else judge(result.figures, rows).text()
        lines.append(f"| {result.case.name} | {result.case.group} | {result.case.corner} | {_at(result.case)} "
                     f"| {verdict} | `{result.command}` |")

    lines += ["", "## 2 Worst Case of Each Row", "",
              "Table 2 gives, for each row, the case whose figure lies farthest toward its limit.", "",
              "| Row | Figure | Limit | Worst case | Value |", "|-----|--------|-------|------------|-------|"]
    for row in rows:
        found = worst([result for result in results if not result.error], row)
        kind = " (stretch)" if row.stretch else ""
        if found is None:
            lines.append(f"| {row.name}{kind} | {row.figure} | {row.limit()} | no case gave a figure | |")
        else:
            lines.append(f"| {row.name}{kind} | {row.figure} | {row.limit()} | {found[0].case.name} | {_format(found[1])} |")

    names = []
    for result in results:
        names += [name for name in result.figures if name not in names]
    lines += ["", "## 3 Figures", "",
              "Table 3 gives every figure that the bench printed in each case, with its notes.", "",
              "| Case | " + " | ".join(names) + " | Notes |",
              "|" + "---|" * (len(names) + 2)]
    for result in results:
        values = [_format(result.figures[name]) if name in result.figures else "" for name in names]
        notes = "; ".join(result.notes)
        lines.append(f"| {result.case.name} | " + " | ".join(values) + f" | {notes} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bedcol.crossings")
    parser.add_argument("config")
    parser.add_argument("--bench", default="step")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        rows = load_rows(arguments.config, arguments.bench)
        corners = load_corners(arguments.config)
        for case in CASES:
            expected_conditions(case, corners)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    root = Path(arguments.out)
    root.mkdir(parents=True, exist_ok=True)
    print(f"crossings: {len(CASES)} cases of {arguments.bench}, {arguments.jobs} at a time")
    results = run_all(CASES, arguments.config, arguments.bench, root, arguments.jobs, corners)

    generator = ("make crossings (python -m bedcol.crossings " + " ".join(
        [arguments.config, "--bench", arguments.bench, "--out", arguments.out, "--doc", arguments.doc]) + ")")
    Path(arguments.doc).write_text(report(results, rows, arguments.config, arguments.bench, generator))
    failed = [result for result in results if result.error]
    for result in results:
        verdict = f"could not run: {result.error}" if result.error else judge(result.figures, rows).text()
        print(f"{result.case.name:32s} {verdict}")
    print(f"crossings: wrote {arguments.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
