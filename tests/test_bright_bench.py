# ==================================================================
# test_bright_bench.py  Bright-pixel bench figures and deck
# ==================================================================

import re
import tomllib

import numpy as np
import pytest

from bedcol import bright, config as config_file, measure, sizing

from conftest import CASES, ROOT, run_post

DECK = (ROOT / "benches" / "bright.sp").read_text()
TIMES = {
    "period":     1e-6,
    "dark_start": 3e-6,
    "lit_start":  4e-6,
    "signal_at":  469e-9,
    "reset_at":   989e-9,
}
DARK = 0.748
OUT_DARK = 0.656
AUTO_ZERO = 0.472
TIME = np.linspace(0, 6e-6, 6001)


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def run(out_pct=(44.0, 206.0), signal_mv=(376.0, 737.0), dvcol_mv=(-13.0, 332.0), dark_step_mv=1.0):
    """A run of six periods: four dark, then two lit with the given output shares,
    signal samples below the dark column and column steps against the dark period."""
    col = np.full_like(TIME, DARK)
    out = np.full_like(TIME, AUTO_ZERO)
    for period in range(6):
        start = period * 1e-6
        phi1 = (TIME >= start) & (TIME < start + 480e-9)
        phi2 = (TIME >= start + 480e-9) & (TIME < start + 1e-6)
        if period < 4:
            signal, step, level = DARK, dark_step_mv * 1e-3, OUT_DARK
        else:
            lit = period - 4
            signal = DARK - signal_mv[lit] * 1e-3
            step = (dvcol_mv[lit] + dark_step_mv) * 1e-3
            level = OUT_DARK - out_pct[lit] / 100 * 0.3
        col[phi1] = signal
        col[phi2] = signal + step
        out[phi2] = level
    return {"time": TIME, "v(out)": out, "v(col)": col}


def write_wave(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


def write_run(folder, runs=None, times=TIMES):
    runs = runs or {}
    for level in bright.LEVELS:
        write_wave(folder / f"bright_{level}_wave.txt", runs.get(level, run()))
    (folder / "bright_times.txt").write_text("".join(f"{key} = {value}\n" for key, value in times.items()))
    return folder


def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.lines())}


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

@pytest.mark.parametrize("share", [44.05, -18.98, 100.0, 206.39])
def test_output_share_keeps_its_sign(tmp_path, share):
    result = bright.bright_folder(write_run(tmp_path, {"1u12": run(out_pct=(share, share + 50.0))}))
    assert figures(result)["bright_out_1u12_pct"] == pytest.approx(share, abs=1e-6)


def test_full_scale_output_is_one_hundred_percent():
    assert bright.out_share_pct(OUT_DARK - 0.300, OUT_DARK) == pytest.approx(100.0)
    assert bright.out_share_pct(OUT_DARK + 0.057, OUT_DARK) == pytest.approx(-19.0)


def test_column_step_is_taken_against_the_dark_period(tmp_path):
    result = bright.bright_folder(write_run(tmp_path, {"124n": run(dvcol_mv=(-13.4, 331.7), dark_step_mv=0.99)}))
    lines = figures(result)
    assert lines["bright_dvcol_124n_mv"] == pytest.approx(-13.4, abs=1e-6)
    assert lines["dvcol_dark_124n_mv"] == pytest.approx(0.99, abs=1e-6)
    assert lines["bright_signal_124n_mv"] == pytest.approx(376.0, abs=1e-6)
    assert lines["col_dark_124n_v"] == pytest.approx(DARK)
    assert lines["out_dark_124n_v"] == pytest.approx(OUT_DARK)


def test_each_level_reads_its_own_run(tmp_path):
    runs = {"124n": run(out_pct=(44.0, 206.0)), "1u12": run(out_pct=(-19.0, 99.0))}
    lines = figures(bright.bright_folder(write_run(tmp_path, runs)))
    assert lines["bright_out_124n_pct"] == pytest.approx(44.0)
    assert lines["bright_out_1u12_pct"] == pytest.approx(-19.0)


@pytest.mark.parametrize("shares, steps, signals", [((60.0, 120.0), (30.0, 60.0), (300.0, 500.0)),
                                                    ((120.0, 60.0), (60.0, 30.0), (500.0, 300.0))])
def test_darker_lit_period_is_kept_in_either_order(tmp_path, shares, steps, signals):
    columns = run(out_pct=shares, dvcol_mv=steps, signal_mv=signals)
    lines = figures(bright.bright_folder(write_run(tmp_path, {"124n": columns})))
    assert lines["bright_out_124n_pct"] == pytest.approx(60.0)
    assert lines["bright_dvcol_124n_mv"] == pytest.approx(30.0)
    assert lines["bright_signal_124n_mv"] == pytest.approx(300.0)
    assert lines["bright_out_124n_last_pct"] == pytest.approx(shares[1])


def test_post_prints_every_figure(tmp_path):
    done = run_post("bright_post.py", write_run(tmp_path))
    assert done.returncode == 0
    for level in bright.LEVELS:
        for name in ("col_dark_{}_v", "out_dark_{}_v", "dvcol_dark_{}_mv", "bright_signal_{}_mv",
                     "bright_dvcol_{}_mv", "bright_out_{}_pct", "bright_out_{}_last_pct"):
            assert re.search(rf"(?m)^{name.format(level)} = ", done.stdout)
    assert "no figure" not in done.stdout


# ------------------------------------------------------------------
# Dark reference and lit level
# ------------------------------------------------------------------

@pytest.mark.parametrize("dark_step_mv, formed", [(2.99, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_dark_step_just_past_the_limit_forms_no_figure(tmp_path, dark_step_mv, formed):
    result = bright.bright_folder(write_run(tmp_path, {"1u12": run(dark_step_mv=dark_step_mv)}))
    lines = figures(result)
    assert ("bright_out_1u12_pct" in lines) is formed
    assert ("bright_dvcol_1u12_mv" in lines) is formed
    assert lines["dvcol_dark_1u12_mv"] == pytest.approx(dark_step_mv, abs=1e-6)
    assert "bright_out_124n_pct" in lines
    assert bool(result.notes()) is not formed


@pytest.mark.parametrize("signal_mv, formed", [(150.1, True), (149.9, False)])
def test_signal_just_short_of_full_scale_forms_no_figure(tmp_path, signal_mv, formed):
    folder = write_run(tmp_path, {"124n": run(signal_mv=(signal_mv, signal_mv))})
    lines = figures(bright.bright_folder(folder))
    assert ("bright_out_124n_pct" in lines) is formed
    assert lines["bright_signal_124n_mv"] == pytest.approx(signal_mv, abs=1e-6)

    done = run_post("bright_post.py", folder)
    assert done.returncode == 0
    assert ("bright_out_124n_pct" in done.stdout) is formed
    assert ("not bright" in done.stdout) is not formed


def test_dark_light_is_not_read_as_a_bright_pixel(tmp_path):
    dark = run(out_pct=(0.0, 0.0), signal_mv=(0.0, 0.0), dvcol_mv=(0.0, 0.0))
    done = run_post("bright_post.py", write_run(tmp_path, {"124n": dark, "1u12": dark}))
    assert done.returncode == 0
    assert "bright_out_" not in done.stdout
    assert done.stdout.count("not bright") == 2


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

def _fails(folder, match):
    with pytest.raises(measure.MeasureError, match=match):
        bright.bright_folder(folder)
    done = run_post("bright_post.py", folder)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_missing_wave_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "bright_1u12_wave.txt").unlink()
    _fails(tmp_path, "no such file")


def test_garbled_wave_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "bright_124n_wave.txt").write_text((CASES / "bright_wave_garbled.txt").read_text())
    _fails(tmp_path, "not a number")


def test_missing_time_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "bright_times.txt").write_text((CASES / "bright_times_missing.txt").read_text())
    _fails(tmp_path, "missing lit_start")


def test_missing_column_fails(tmp_path):
    columns = run()
    del columns["v(col)"]
    _fails(write_run(tmp_path, {"124n": columns}), r"no column v\(col\)")


def test_run_that_ends_before_the_last_reset_sample_fails(tmp_path):
    short = {name: values[TIME < 5.9e-6] for name, values in run().items()}
    _fails(write_run(tmp_path, {"1u12": short}), "outside the run")


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def _param(name):
    return re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", DECK)[1]


def _deck_times():
    lines = re.findall(r'(?m)^echo "(\w+)\s*=\s*(\S+)"', DECK)
    return {name: float(value) for name, value in lines}


def _pulse(source):
    """(first level is high, delay, rise, fall, width, period) of a PULSE source, in ns."""
    words = re.search(rf"(?m)^{source}\s+\S+\s+0\s+PULSE\((.*)\)", DECK)[1].split()
    numbers = [float(word.rstrip("nu")) * (1000 if word.endswith("u") else 1) for word in words[2:]]
    return (words[0] != "0", *numbers)


def _falls_at(source):
    """Time in the period, in ns, at which the source starts to fall."""
    starts_high, delay, rise, fall, width, period = _pulse(source)
    return (delay if starts_high else delay + rise + width) % period


def test_times_file_names_every_time():
    assert set(bright.TIME_KEYS) <= set(_deck_times())


def test_samples_sit_at_the_ends_of_their_phases():
    times = _deck_times()
    assert _falls_at("Vphi1") == pytest.approx(times["signal_at"] * 1e9)
    assert _falls_at("Vphi2") == pytest.approx(times["reset_at"] * 1e9)
    assert _pulse("Vphi1")[-1] == pytest.approx(times["period"] * 1e9)


def test_light_comes_on_after_the_dark_reset_sample_and_stays_on():
    times = _deck_times()
    words = re.search(r"(?m)^Vlight\s+light\s+0\s+PWL\((.*)\)", DECK)[1].split()
    points = [(float(time.rstrip("n")), float(level)) for time, level in zip(words[0::2], words[1::2])]
    dark_reset = (times["dark_start"] + times["reset_at"]) * 1e9
    on = [time for time, level in points if level > 0]
    assert points[-1][1] == 1
    assert dark_reset < min(on) < times["lit_start"] * 1e9


def test_both_photocurrents_run_and_cover_their_lit_periods():
    times = _deck_times()
    assert _param("iph") == "124n"
    assert re.search(r"(?m)^alterparam iph = 1\.12e-6$", DECK)
    for level in bright.LEVELS:
        assert re.search(rf"(?m)^wrdata bright_{level}_wave\.txt v\(out\) v\(col\)", DECK)
    stops = [float(stop) * 1e-6 for stop in re.findall(r"(?m)^tran \S+ (\S+)u", DECK)]
    last = times["lit_start"] + (bright.LIT_PERIODS - 1) * times["period"] + times["reset_at"]
    assert len(stops) == len(bright.LEVELS) and all(stop > last for stop in stops)


def test_levels_and_loads_follow_the_step_bench():
    step = (ROOT / "benches" / "step.sp").read_text()
    sky130 = config_file.load(ROOT / "configs" / "sky130.toml")
    assert float(_param("vref_v")) == sky130.bias["vref"]
    assert float(_param("ibias_ua")) == sky130.bias["ibias_ua"]
    for line in ("Cout  out  0 500f", "Ccol  col  0 500f", ".include pixel3t.spice", ".include bias.spice"):
        assert line in DECK and line in step
    # the bright bench keeps the tighter reltol that the step bench had; no
    # recorded case of its own allows a looser one
    assert ".options reltol=1e-6" in DECK and ".options reltol=1e-5" in step


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

def test_each_level_has_a_stretch_row_at_full_scale():
    signoff = tomllib.loads((ROOT / "signoff" / "colamp_sky130.toml").read_text())
    rows = {row["figure"]: row for row in signoff["spec"]}
    for level in bright.LEVELS:
        row = rows[f"bright.bright_out_{level}_pct"]
        assert (row["min"], row["stretch"], row["corners"]) == (100, True, ["tt"])
        assert row["name"] in sizing.NO_PREDICTION
