# ==================================================================
# test_crossings.py  Crossing study verdicts and run reading
# ==================================================================

import json

import pytest

from bedcol import crossings

from conftest import ROOT

ROWS = [
    crossings.Row("gain_error", "gain_error_pct", None, 5, False),
    crossings.Row("gain_error_stretch", "gain_error_pct", None, 1, True),
    crossings.Row("sink_headroom", "sink_headroom_mv", 0, None, False),
]
GOOD = {"gain_error_pct": 0.5, "sink_headroom_mv": 120.0}


def _result(name, **figures):
    return crossings.Result(crossings.Case("group", name), "signoff sim", dict(GOOD, **figures), [])


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

def test_rows_come_from_the_configuration_and_its_includes():
    rows = crossings.load_rows(ROOT / "signoff" / "colamp_sky130_crossings.toml", "step")
    names = {row.name for row in rows}
    assert {"gain_error", "settling", "supply_current", "dark_drift", "sink_headroom"} <= names
    assert not any(row.figure.startswith("array") for row in rows)
    assert len({(row.figure, row.low, row.high) for row in rows}) == len(rows)


def test_configuration_that_cannot_be_read_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("include = [\n")
    with pytest.raises(crossings.CrossingError, match="not a valid TOML file"):
        crossings.load_rows(path, "step")
    with pytest.raises(crossings.CrossingError, match="no such configuration file"):
        crossings.load_rows(tmp_path / "absent.toml", "step")


def test_bench_without_rows_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_in_uv"\nmax = 500\n')
    with pytest.raises(crossings.CrossingError, match="no row reads bench step"):
        crossings.load_rows(path, "step")


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------

@pytest.mark.parametrize("value, met", [(4.999, True), (5.001, False)])
def test_maximum_just_past_the_limit(value, met):
    verdict = crossings.judge(dict(GOOD, gain_error_pct=value), ROWS)
    assert verdict.met is met
    assert verdict.stretch_missed == ["gain_error_stretch"]


@pytest.mark.parametrize("value, met", [(0.001, True), (-0.001, False)])
def test_minimum_just_past_the_limit(value, met):
    assert crossings.judge(dict(GOOD, sink_headroom_mv=value), ROWS).met is met


def test_stretch_miss_does_not_fail_the_case():
    verdict = crossings.judge(dict(GOOD, gain_error_pct=1.5), ROWS)
    assert verdict.met
    assert "stretch missed: gain_error_stretch" in verdict.text()


def test_missing_figure_is_no_pass():
    verdict = crossings.judge({"sink_headroom_mv": 50.0}, ROWS)
    assert not verdict.met
    assert verdict.unmeasured == ["gain_error_pct"]


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_worst_of_a_maximum_in_either_order(first, second):
    results = [_result("a", gain_error_pct=first), _result("b", gain_error_pct=second)]
    case, value = crossings.worst(results, ROWS[0])
    assert value == 4.0
    assert case.case.name == ("b" if second > first else "a")


@pytest.mark.parametrize("first, second", [(20.0, 10.0), (10.0, 20.0)])
def test_worst_of_a_minimum_in_either_order(first, second):
    results = [_result("a", sink_headroom_mv=first), _result("b", sink_headroom_mv=second)]
    case, value = crossings.worst(results, ROWS[2])
    assert value == 10.0
    assert case.case.name == ("b" if second < first else "a")


# ------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------

def test_figures_and_notes_are_read():
    figures, notes = crossings.read_figures("gain_error_pct = 0.25\nstep_post: no figure, the column step is off\n")
    assert figures == {"gain_error_pct": 0.25}
    assert notes == ["the column step is off"]


def test_garbled_figure_line_fails():
    with pytest.raises(crossings.CrossingError, match="line 2"):
        crossings.read_figures("gain_error_pct = 0.25\nsettle_ns = fast\n")


CORNERS = {"tt": {"temp": 27.0, "vdd": 1.2}}
TT = {"corner": "tt", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "seed": "",
      "temp": "27", "vdd": "1.2", "vpix": "1.8"}


def _folder(tmp_path, text=None, name="tt", **conditions):
    run = tmp_path / "out" / "spec" / "step" / name
    run.mkdir(parents=True)
    (run / "conditions.json").write_text(json.dumps(dict(TT, **conditions)))
    if text is not None:
        (run / "post.log").write_text(text)
    return tmp_path / "out"


def _collect(out):
    return crossings.collect(crossings.Case("g", "tt"), "cmd", out, "step", 0, CORNERS)


def test_run_of_the_case_is_read(tmp_path):
    result = _collect(_folder(tmp_path, "gain_error_pct = 0.3\n"))
    assert not result.error
    assert result.figures == {"gain_error_pct": 0.3}


def test_run_folders_of_other_settings_are_left_out(tmp_path):
    out = _folder(tmp_path, "gain_error_pct = 0.3\n")
    _folder(tmp_path, "gain_error_pct = 9.0\n", name="tt_temp_-40", temp="-40")
    assert _collect(out).figures == {"gain_error_pct": 0.3}


@pytest.mark.parametrize("key, value", [("temp", "27.001"), ("vpix", "1.62"), ("vdd", "1.08")])
def test_run_of_other_conditions_is_not_the_case(tmp_path, key, value):
    result = _collect(_folder(tmp_path, "gain_error_pct = 0.3\n", **{key: value}))
    assert result.error.startswith("0 of 1 run folders")


def test_run_with_a_parameter_the_case_does_not_set_is_not_the_case(tmp_path):
    result = _collect(_folder(tmp_path, "gain_error_pct = 0.3\n", cload="1p"))
    assert result.error.startswith("0 of 1 run folders")


def test_two_runs_of_the_case_fail(tmp_path):
    out = _folder(tmp_path, "gain_error_pct = 0.3\n")
    _folder(tmp_path, "gain_error_pct = 0.3\n", name="tt_again")
    assert _collect(out).error.startswith("2 of 2 run folders")


def test_run_without_a_post_log_fails(tmp_path):
    assert "no post.log" in _collect(_folder(tmp_path)).error


def test_run_without_conditions_fails(tmp_path):
    out = _folder(tmp_path, "gain_error_pct = 0.3\n")
    (out / "spec" / "step" / "tt" / "conditions.json").unlink()
    assert "no conditions.json" in _collect(out).error


def test_garbled_conditions_fail(tmp_path):
    out = _folder(tmp_path, "gain_error_pct = 0.3\n")
    (out / "spec" / "step" / "tt" / "conditions.json").write_text("{corner")
    assert "not valid JSON" in _collect(out).error


def test_run_without_a_folder_fails(tmp_path):
    assert _collect(tmp_path / "none").error.startswith("no run folder")


def test_run_with_an_empty_post_log_fails(tmp_path):
    assert "no figure" in _collect(_folder(tmp_path, "")).error


def test_case_of_an_unknown_corner_fails():
    with pytest.raises(crossings.CrossingError, match="no corner no_such_corner"):
        crossings.expected_conditions(crossings.Case("g", "no_such_corner"), CORNERS)


def test_command_sets_every_condition():
    case = crossings.Case("g", "tt", (("temp", -40),))
    words = case.command("x.toml", "step", "out", crossings.expected_conditions(case, CORNERS))
    assert " ".join(words).endswith("--at temp=-40 --at vdd=1.2 --at vpix=1.8")


def test_bench_default_pixel_supply_is_the_deck_s():
    deck = (ROOT / "benches" / "step.sp").read_text()
    assert f".param vpix     = {crossings.BENCH_DEFAULTS['vpix']:g}" in deck


def test_every_case_has_a_corner_of_the_configuration():
    corners = crossings.load_corners(ROOT / "signoff" / "colamp_sky130_crossings.toml")
    for case in crossings.CASES:
        crossings.expected_conditions(case, corners)


def test_report_names_every_case_and_its_command(tmp_path):
    results = [_result("tt"), crossings.Result(crossings.Case("g", "ss_hot"), "signoff sim x", {}, [], "broken")]
    text = crossings.report(results, ROWS, "signoff/x.toml", "step", "a test")
    assert "| tt | group | tt | as the corner | met | `signoff sim` |" in text
    assert "could not run: broken" in text
    assert text.startswith("<!-- Generated by a test")


def test_case_names_are_unique():
    names = [case.name for case in crossings.CASES]
    assert len(names) == len(set(names))
