# ==================================================================
# test_compare.py  Predicted against measured row values
# ==================================================================

import io
import json
import math
import re

import pytest

from bedcol import compare

SAMPLES = [2.0, 2.4, 2.2, 2.6]


def _run(tmp_path, predictions, values, items=None, no_prediction=None, pending=""):
    """Write a design record, a signoff report folder and a pending list, then compare them."""
    tmp_path.mkdir(exist_ok=True)
    design = tmp_path / "design.json"
    design.write_text(json.dumps({"generator": "test", "kit": "sky130", "config": "configs/sky130.toml",
                                  "predictions": predictions, "no_prediction": no_prediction or {}}))
    folder = tmp_path / "colamp_sky130"
    (folder / "spec").mkdir(parents=True)
    if items is None:
        items = [{"name": row, "status": "pass", "text": "measured"} for row in dict.fromkeys(row for row, _, _ in values)]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass", "items": items}}}))
    # signoff quotes a where that holds a comma
    lines = ["row,where,value,unit,netlist"] + [f"{row},{chr(34) + where + chr(34) if ',' in where else where},{value},ns,layout"
                                                for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "pending").write_text(pending)
    out = io.StringIO()
    code = compare.main(design, folder, tmp_path / "pending", out)
    return code, out.getvalue()


def _prediction(row, where, value, statistic=None):
    entry = {"row": row, "figure": f"step.{row}_ns", "where": where, "value": value, "inputs": {}}
    if statistic is not None:
        entry["statistic"] = statistic
    return entry


def _line(text, row):
    """The cells of a row's line in the printed table."""
    return next(re.split(r" {2,}", line.strip()) for line in text.splitlines() if line.startswith(row + " "))


# ------------------------------------------------------------------
# Window
# ------------------------------------------------------------------

@pytest.mark.parametrize("predicted, measured, code", [
    (0.69, 1.0, 1), (1.41, 1.0, 1), (0.71, 1.0, 0), (1.39, 1.0, 0),
    (0.7, 1.0, 0), (1.4, 1.0, 0), (4.2, 3.0, 0), (2.1, 3.0, 0),
])
def test_window_limits_are_inclusive(tmp_path, predicted, measured, code):
    result, text = _run(tmp_path, [_prediction("settling", "tt", predicted)], [("settling", "tt", measured)])
    assert result == code, text
    assert ("OUT" in _line(text, "settling")[-1]) is bool(code)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_is_farthest_in_log(tmp_path, order):
    predictions = [_prediction("settling", "tt", 1.3), _prediction("supply_current", "ss_hot", 0.75)][::order]
    values = [("settling", "tt", 1.0), ("supply_current", "ss_hot", 1.0)][::order]
    code, text = _run(tmp_path, predictions, values)
    assert code == 0, text
    assert abs(math.log(0.75)) > abs(math.log(1.3))
    assert "worst ratio 0.75, supply_current at ss_hot" in text


# ------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------

def test_report_without_spec_section_fails(tmp_path):
    _run(tmp_path, [], [])
    (tmp_path / "colamp_sky130" / "report.json").write_text(json.dumps({"checks": {"drc": {}}}))
    out = io.StringIO()
    assert compare.main(tmp_path / "design.json", tmp_path / "colamp_sky130", tmp_path / "pending", out) == 1
    assert out.getvalue() == f"compare: {tmp_path / 'colamp_sky130' / 'report.json'}: no checks.spec.items\n"


def test_missing_values_fail(tmp_path):
    _run(tmp_path, [], [])
    (tmp_path / "colamp_sky130" / "spec" / "values.csv").unlink()
    out = io.StringIO()
    assert compare.main(tmp_path / "design.json", tmp_path / "colamp_sky130", tmp_path / "pending", out) == 1
    assert "values.csv: no such file" in out.getvalue()


def test_unparsed_values_line_fails(tmp_path):
    code, text = _run(tmp_path, [_prediction("gain_error", "tt", 0.4)], [("gain_error", "tt", "abc")])
    assert code == 1
    assert "line 2: 'abc' is not a number" in text


def test_missing_design_fails(tmp_path):
    _run(tmp_path, [], [])
    out = io.StringIO()
    assert compare.main(tmp_path / "absent.json", tmp_path / "colamp_sky130", tmp_path / "pending", out) == 1
    assert out.getvalue().startswith("compare: ") and "absent.json: no such file" in out.getvalue()


@pytest.mark.parametrize("predictions, values, message", [
    ([_prediction("settling", "ss_hot", 380.0)], [("settling", "tt", 375.0)], "settling at ss_hot: no measured value"),
    ([_prediction("settling", "tt", float("nan"))], [("settling", "tt", 375.0)], "has no finite value"),
    ([_prediction("sink_headroom", "tt", 400.0)], [("sink_headroom", "tt", 0.0)], "zero or negative"),
    ([], [("settling", "tt", 375.0)], "settling: measured, but neither predicted"),
])
def test_unmatched_or_unusable_values_fail(tmp_path, predictions, values, message):
    code, text = _run(tmp_path, predictions, values)
    assert code == 1
    assert message in text


# ------------------------------------------------------------------
# Pending rows and listed misses
# ------------------------------------------------------------------

def test_pending_row_is_not_measured(tmp_path):
    items = [{"name": "settling", "status": "pass", "text": ""},
             {"name": "noise", "status": "fail", "text": "there is no [[bench]] named noise yet",
              "pending": "not built yet: SKY130 noise bench"}]
    predictions = [_prediction("settling", "tt", 380.0), _prediction("noise", "tt", 210.0)]
    code, text = _run(tmp_path, predictions, [("settling", "tt", 375.0)], items,
                      {"dark_drift": "no equation for the pixel leakage"})
    assert code == 0, text
    assert _line(text, "noise")[-1] == "not measured"
    assert _line(text, "dark_drift")[-1] == "not predicted: no equation for the pixel leakage"


def test_listed_miss_holds_and_goes_stale(tmp_path):
    pending = "# open items\nbedcol:miss:prediction_settling   the slew phase is left out of the equation\n"
    code, text = _run(tmp_path, [_prediction("settling", "tt", 600.0)], [("settling", "tt", 375.0)], pending=pending)
    assert code == 0, text
    assert _line(text, "settling")[-1] == "listed miss"

    code, text = _run(tmp_path / "stale", [_prediction("settling", "tt", 380.0)], [("settling", "tt", 375.0)],
                      pending=pending)
    assert code == 1
    assert "bedcol:miss:prediction_settling: every ratio of settling is inside" in text


# ------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------

def test_samples_against_mean_and_sigma(tmp_path):
    values = [(row, f"tt sample {number}", value) for row in ("settling_mismatch", "supply_current_mismatch")
              for number, value in enumerate(SAMPLES, start=1)]
    predictions = [_prediction("settling_mismatch", "tt samples", 2.4, ""),
                   _prediction("supply_current_mismatch", "tt samples", 0.3, "sigma")]
    code, text = _run(tmp_path, predictions, values)
    assert code == 0, text

    # mean 2.3, sigma sqrt(0.2 / 3) with deviations -0.3, 0.1, -0.1, 0.3
    assert _line(text, "settling_mismatch") == ["settling_mismatch", "tt samples (mean of 4)", "2.4", "2.3", "1.043", "ok"]
    assert _line(text, "supply_current_mismatch") == ["supply_current_mismatch", "tt samples (sigma of 4)", "0.3", "0.2582", "1.162", "ok"]

    predictions[1]["value"] = 0.4
    code, text = _run(tmp_path / "wide", predictions, values)
    assert code == 1
    assert "ratio 1.549 is outside" in text


def test_unmeasured_stretch_row_in_the_notes_is_not_measured(tmp_path):
    predictions = [_prediction("settling", "tt", 1.0), _prediction("psrr", "tt", 52.0)]
    values = [("settling", "tt", 1.0)]
    design_dir = tmp_path / "a"
    code, text = _run(design_dir, predictions, values)
    assert code == 1, text
    report = design_dir / "colamp_sky130" / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["notes"] = ["stretch row psrr, not measured: there is no [[bench]] named psrr yet"]
    report.write_text(json.dumps(data))
    out = io.StringIO()
    assert compare.main(design_dir / "design.json", design_dir / "colamp_sky130", design_dir / "pending", out) == 0
    assert "not measured" in _line(out.getvalue(), "psrr")[-1]


def test_sigma_row_read_from_its_summary(tmp_path):
    predictions = [_prediction("offset", "tt samples", 0.6, "sigma")]
    code, text = _run(tmp_path, predictions, [("offset", "tt, sigma of 40 samples", 0.65)])
    assert code == 0, text
    assert _line(text, "offset") == ["offset", "tt samples (sigma of 40)", "0.6", "0.65", "0.9231", "ok"]

    code, text = _run(tmp_path / "far", predictions, [("offset", "tt, sigma of 40 samples", 0.3)])
    assert code == 1
    assert "ratio 2 is outside" in text
