# ==================================================================
# compare.py  Predicted row values against signoff's measurements
# ==================================================================

import argparse
import csv
import json
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from bedcol import BedcolError

LOW = 0.7
HIGH = 1.4
COLUMNS = ["row", "where", "value", "unit", "netlist"]
MISS = "bedcol:miss:prediction_"


class CompareError(BedcolError):
    """An input file that could not be read."""


@dataclass(frozen=True)
class Prediction:
    row: str
    where: str
    value: float
    statistic: str = ""


@dataclass
class Line:
    row: str
    where: str
    predicted: float | None = None
    measured: float | None = None
    ratio: float | None = None
    verdict: str = ""


def inside(ratio):
    """A ratio that lands on a limit only through rounding (4.2 / 3) is held as on the limit,
    so the comparison carries a relative slack of 1e-9."""
    return LOW * (1 - 1e-9) <= ratio <= HIGH * (1 + 1e-9)


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def _text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot be read ({error})") from None


def _json(path):
    try:
        return json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: not valid JSON ({error})") from None


def load_design(path):
    data = _json(path)
    if not isinstance(data, dict) or not isinstance(data.get("predictions"), list):
        raise CompareError(f"{path}: no list of predictions")
    skipped = data.get("no_prediction", {})
    if not isinstance(skipped, dict) or not all(isinstance(reason, str) and reason for reason in skipped.values()):
        raise CompareError(f"{path}: no_prediction must give a reason for every row")

    predictions = []
    for number, entry in enumerate(data["predictions"], start=1):
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) and entry[key] for key in ("row", "where")):
            raise CompareError(f"{path}: prediction {number} lacks its row or where")
        label = f"prediction {number} ({entry['row']} at {entry['where']})"
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"{path}: {label} has no finite value ({value!r})")
        statistic = entry.get("statistic", "")
        if statistic not in ("", "sigma") or (statistic and not entry["where"].endswith(" samples")):
            raise CompareError(f"{path}: {label} has statistic {statistic!r}, only '' or 'sigma' over samples")
        predictions.append(Prediction(entry["row"], entry["where"], float(value), statistic))
    return predictions, skipped


def load_report(folder):
    path = Path(folder) / "report.json"
    section = _json(path)
    for key in ("checks", "spec", "items"):
        section = section.get(key) if isinstance(section, dict) else None
    if not isinstance(section, list):
        raise CompareError(f"{path}: no checks.spec.items")
    items = {}
    for item in section:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
            raise CompareError(f"{path}: a checks.spec item lacks its name or status")
        items[item["name"]] = item
    # signoff lists a stretch row that it could not measure only among its notes
    report = _json(path)
    notes = report.get("checks", {}).get("spec", {}).get("notes", [])
    for note in notes if isinstance(notes, list) else []:
        match = re.match(r"stretch row (\w+), not measured: (.*)", str(note))
        if match and match.group(1) not in items:
            items[match.group(1)] = {"name": match.group(1), "status": "not measured", "pending": match.group(2)}
    return items


def load_values(folder):
    """{row: {where: value}} from signoff's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        lines = list(csv.reader(_text(path).splitlines()))
    except csv.Error as error:
        raise CompareError(f"{path}: not a CSV file ({error})") from None
    if not lines or lines[0] != COLUMNS:
        raise CompareError(f"{path}: the header is not {','.join(COLUMNS)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise CompareError(f"{path}: line {number} has {len(line)} columns, not {len(COLUMNS)}")
        row, where, text = line[:3]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{path}: line {number}: '{text}' is not a number")
        if where in values.setdefault(row, {}):
            raise CompareError(f"{path}: line {number} repeats {row} at {where}")
        values[row][where] = value
    return values


def load_misses(path):
    """Rows of the pending list whose miss of the window is known and explained."""
    if not Path(path).is_file():
        return set()
    keys = [line.split()[0] for line in _text(path).splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return {key.removeprefix(MISS) for key in keys if key.startswith(MISS)}


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def measure(prediction, values):
    """The measured value that the prediction stands against, and how it was drawn from samples."""
    found = values.get(prediction.row, {})
    if not prediction.where.endswith(" samples"):
        return found.get(prediction.where), ""
    corner = re.escape(prediction.where.removesuffix(" samples"))
    samples = [value for where, value in found.items() if re.fullmatch(rf"{corner} sample \d+", where)]
    if prediction.statistic == "sigma":
        # a row with statistic sigma leaves only its sigma in values.csv
        summary = [(where, value) for where, value in found.items()
                   if re.fullmatch(rf"{corner}, sigma of \d+ samples", where)]
        if not samples and len(summary) == 1:
            where, value = summary[0]
            return value, where.split(", ", 1)[1].removesuffix(" samples")
        return (statistics.stdev(samples) if len(samples) > 1 else None), f"sigma of {len(samples)}"
    return (statistics.fmean(samples) if samples else None), f"mean of {len(samples)}"


def judge(predictions, skipped, items, values, misses):
    lines, faults = [], []
    for prediction in predictions:
        name = f"{prediction.row} at {prediction.where}"
        measured, drawn = measure(prediction, values)
        line = Line(prediction.row, prediction.where + (f" ({drawn})" if drawn else ""), prediction.value)
        lines.append(line)
        item = items.get(prediction.row)

        if measured is None:
            if item and item["status"] != "pass" and item.get("pending") and not values.get(prediction.row):
                line.verdict = "not measured"
            else:
                line.verdict = "no measured value"
                status = f"spec row {item['status']}" if item else "no spec row in report.json"
                faults.append(f"{name}: no measured value in values.csv ({status})")
            continue
        if measured <= 0:
            line.verdict = "no ratio"
            faults.append(f"{name}: measured value {measured:g} is zero or negative, so no ratio can be formed")
            continue

        line.measured, line.ratio = measured, prediction.value / measured
        if inside(line.ratio):
            line.verdict = "ok"
        elif prediction.row in misses:
            line.verdict = "listed miss"
        else:
            line.verdict = "OUT"
            faults.append(f"{name}: ratio {line.ratio:.4g} is outside {LOW} to {HIGH}")

    # rows without a prediction
    predicted = {prediction.row for prediction in predictions}
    for row, reason in skipped.items():
        lines.append(Line(row, "", verdict=f"not predicted: {reason}"))
        if row in predicted:
            faults.append(f"{row}: both predicted and listed under no_prediction")
    for row in items:
        if values.get(row) and row not in predicted and row not in skipped:
            faults.append(f"{row}: measured, but neither predicted nor listed under no_prediction")

    # stale misses
    for row in sorted(misses):
        ratios = [line.ratio for line in lines if line.row == row and line.ratio is not None]
        if ratios and all(inside(ratio) for ratio in ratios):
            faults.append(f"{MISS}{row}: every ratio of {row} is inside {LOW} to {HIGH}, so the pending row must be removed")
    return lines, faults


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def _cell(value):
    return "" if value is None else f"{value:.4g}"


def _distance(ratio):
    return abs(math.log(ratio)) if ratio > 0 else math.inf


def show(lines, faults, out):
    table = [("row", "where", "predicted", "measured", "ratio", "verdict")]
    table += [(line.row, line.where, _cell(line.predicted), _cell(line.measured), _cell(line.ratio), line.verdict)
              for line in lines]
    widths = [max(len(cells[column]) for cells in table) for column in range(5)]
    for cells in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + "  " + cells[5], file=out)

    ratios = [line for line in lines if line.ratio is not None]
    if ratios:
        worst = max(ratios, key=lambda line: _distance(line.ratio))
        print(f"worst ratio {worst.ratio:.4g}, {worst.row} at {worst.where}", file=out)
    else:
        print("worst ratio: none, no prediction was measured", file=out)
    for fault in faults:
        print(f"compare: {fault}", file=out)

    counts = [f"{sum(line.verdict == verdict for line in lines)} {verdict}"
              for verdict in ("ok", "OUT", "listed miss", "not measured")]
    counts.append(f"{sum(line.verdict.startswith('not predicted') for line in lines)} not predicted")
    print(f"compare: {', '.join(counts)}, {len(faults)} faults, {'fail' if faults else 'pass'}", file=out)


def main(design_path, report_folder, pending_path="signoff/pending", out=sys.stdout) -> int:
    try:
        predictions, skipped = load_design(design_path)
        items = load_report(report_folder)
        values = load_values(report_folder)
        misses = load_misses(pending_path)
    except CompareError as error:
        print(f"compare: {error}", file=out)
        return 1
    lines, faults = judge(predictions, skipped, items, values, misses)
    show(lines, faults, out)
    return 1 if faults else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python -m bedcol.compare")
    parser.add_argument("design")
    parser.add_argument("report")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args()
    sys.exit(main(arguments.design, arguments.report, arguments.pending))
