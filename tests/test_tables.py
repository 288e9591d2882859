# ==================================================================
# test_tables.py  gm/ID table files, look-up, check and charts
# ==================================================================

import copy
import math

import numpy as np
import pytest

from bedcol import BedcolError, charts, tables, tables_check

DEVICE = "nfet_lvt"
SPICE = "sky130_fd_pr__nfet_01v8_lvt"
PROCESS = "tt"
TEMP = 27.0
WIDTH = 2.0
VTH = 0.3
SLOPE = 0.04          # n*UT of the weak-inversion exponential (V)
HEADER_LINES = 18     # title, three notes and one line per column


# ------------------------------------------------------------------
# Synthetic device
# ------------------------------------------------------------------

def drain(length, vds, vgs):
    """Square-law current above VTH and an exponential below it, per um of width."""
    k = 2e-4 / length
    modulation = 0.1 / length
    if vgs > VTH:
        current, gm = k * (vgs - VTH) ** 2, 2 * k * (vgs - VTH)
    else:
        current = 1e-9 / length * math.exp((vgs - VTH) / SLOPE)
        gm = current / SLOPE
    scale = 1 + modulation * vds
    return current * scale, gm * scale, modulation * current


@pytest.fixture
def kit():
    """The SKY130 kit cut down to 2 lengths, 1 VSB, 2 VDS and 5 VGS points."""
    result = copy.deepcopy(tables.settings("sky130"))
    result["tables"].update(devices=[DEVICE], width=WIDTH, lengths=[0.5, 1.0], vsb=[0.0],
                            vds=[0.3, 0.6], vgs_step=0.2, vgs_max=0.8)
    result["tables"]["off"] = {"vds": [0.015, 0.05], "vgs_step": 0.1, "vgs_max": 0.4}
    return result


def rows(kit):
    grid = tables.grid(kit, DEVICE)
    steps = round(grid["vgs_max"] / grid["vgs_step"])
    result = []
    for vsb in grid["vsb"]:
        for vds in grid["vds"]:
            for step in range(steps + 1):
                vgs = step * grid["vgs_step"]
                for length in grid["lengths"]:
                    current, gm, gds = drain(length, vds, vgs)
                    gate = gate_capacitance(length)
                    frequency = tables.read_frequency(gm / (2 * math.pi * gate))
                    eps, read = (0.8 + vgs, frequency) if frequency else (math.nan, math.nan)
                    result.append([length, vsb, vds, vgs, current, gm, gds, 0.2 * gm,
                                   gate, 0.3e-15, VTH, eps, read, 1e-10])
    return result


def gate_capacitance(length):
    return (1.0 + 1.5 * length) * 1e-15


def leak(length, vds, vgs_off):
    """Off-state current per um: the weak-inversion exponential below VGS 0."""
    return 1e-9 / length * math.exp((-vgs_off - VTH) / SLOPE) * (1 - math.exp(-vds / 0.026))


def off_rows(kit):
    grid = tables.off_grid(kit, DEVICE)
    steps = round(grid["vgs_max"] / grid["vgs_step"])
    return [[length, vsb, vds, round(step * grid["vgs_step"], 6), leak(length, vds, step * grid["vgs_step"])]
            for vsb in grid["vsb"] for vds in grid["vds"] for step in range(steps + 1) for length in grid["lengths"]]


def write(kit, root, process=PROCESS, temp=TEMP, table_rows=None):
    path = tables.table_path("sky130", SPICE, PROCESS, TEMP, root)
    tables.write_table(path, kit, DEVICE, process, temp, rows(kit) if table_rows is None else table_rows)
    tables.write_off_table(tables.off_path("sky130", SPICE, PROCESS, TEMP, root), kit, DEVICE, process, temp,
                           off_rows(kit))
    return path


def rounded(value):
    return float(f"{value:.4g}")


# ------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------

def test_table_reads_back_its_axes_and_title(kit, tmp_path):
    table = tables.read_table(write(kit, tmp_path))
    assert (table.kit, table.spice, table.process, table.temp) == ("sky130", SPICE, PROCESS, TEMP)
    assert table.lengths.tolist() == [0.5, 1.0]
    assert table.vsb.tolist() == [0.0]
    assert table.vds.tolist() == [0.3, 0.6]
    assert table.vgs == pytest.approx([0.0, 0.2, 0.4, 0.6, 0.8])
    assert table.data["id_a"].shape == (2, 1, 2, 5)


def test_values_round_trip_to_four_digits(kit, tmp_path):
    table = tables.read_table(write(kit, tmp_path))
    for row in rows(kit):
        a = list(table.lengths).index(row[0])
        c = list(table.vds).index(row[2])
        d = int(np.argmin(abs(table.vgs - row[3])))
        for column, name in enumerate(tables.COLUMNS[4:], 4):
            assert np.array_equal(table.data[name][a, 0, c, d], rounded(row[column]), equal_nan=True), name


def test_lookup_at_a_grid_point_gives_the_grid_value(kit, tmp_path):
    table = tables.read_table(write(kit, tmp_path))
    current, gm, gds = drain(0.5, 0.3, 0.6)
    assert table.lookup("id_w", 0.5, 0.3, vgs=0.6) == rounded(current)
    assert table.value("gm_gds", 0.5, 0.3, 0.6) == pytest.approx(gm / gds, rel=1e-3)
    assert table.lookup("gm_id", 1.0, 0.6, vgs=0.8) == pytest.approx(2 / 0.5, rel=1e-3)


def test_lookup_between_lengths_is_linear_in_log_length(kit, tmp_path):
    table = tables.read_table(write(kit, tmp_path))
    short = table.lookup("id_w", 0.5, 0.6, vgs=0.6)
    long = table.lookup("id_w", 1.0, 0.6, vgs=0.6)
    assert table.lookup("id_w", math.sqrt(0.5), 0.6, vgs=0.6) == pytest.approx((short + long) / 2)


def test_lookup_inverts_gm_id(kit, tmp_path):
    # At L 1 um gm/ID is 2/(VGS - VTH), 6.667 at 0.6 V and 4 at 0.8 V. A gm/ID of 5
    # lies 0.625 of the way between them, at VGS 0.725 V, where the straight line
    # between the two currents gives k*(1 + 0.1*0.6)*(0.09 + 0.625*0.16).
    table = tables.read_table(write(kit, tmp_path))
    assert table.lookup("vgs", 1.0, 0.6, gm_id=5.0) == pytest.approx(0.725, rel=1e-3)
    assert table.lookup("id_w", 1.0, 0.6, gm_id=5.0) == pytest.approx(2e-4 * 1.06 * 0.19, rel=1e-3)


def test_lookup_takes_the_strong_inversion_crossing(kit, tmp_path):
    # gm/ID is 25 in weak inversion and 20 at 0.4 V, so 22 is met only on the
    # falling edge from 0.2 V to 0.4 V.
    table = tables.read_table(write(kit, tmp_path))
    assert table.lookup("vgs", 1.0, 0.6, gm_id=22.0) == pytest.approx(0.32, rel=1e-3)


# ------------------------------------------------------------------
# Refused look-ups
# ------------------------------------------------------------------

@pytest.mark.parametrize("length, vds, vsb, message", [
    (2.0, 0.6, 0.0, "L 2 is outside the table"),
    (0.4, 0.6, 0.0, "L 0.4 is outside the table"),
    (1.0, 0.9, 0.0, "VDS 0.9 is outside the table"),
    (1.0, 0.1, 0.0, "VDS 0.1 is outside the table"),
    (1.0, 0.6, 0.3, "VSB 0.3 is outside the table"),
])
def test_lookup_refuses_a_point_outside_the_table(kit, tmp_path, length, vds, vsb, message):
    table = tables.read_table(write(kit, tmp_path))
    with pytest.raises(BedcolError, match=message):
        table.lookup("id_w", length, vds, vsb, vgs=0.6)


def test_lookup_refuses_a_vgs_outside_the_sweep(kit, tmp_path):
    table = tables.read_table(write(kit, tmp_path))
    with pytest.raises(BedcolError, match="VGS 1.2 is outside the table"):
        table.lookup("id_w", 1.0, 0.6, vgs=1.2)


@pytest.mark.parametrize("target", [30.0, 1.0])
def test_lookup_refuses_a_gm_id_never_reached(kit, tmp_path, target):
    table = tables.read_table(write(kit, tmp_path))
    with pytest.raises(BedcolError, match=f"gm_id {target:g} is not reached at L 1 um, VDS 0.6 V"):
        table.lookup("vgs", 1.0, 0.6, gm_id=target)


def test_lookup_refuses_an_unknown_quantity_or_two_keys(kit, tmp_path):
    table = tables.read_table(write(kit, tmp_path))
    with pytest.raises(BedcolError, match="no quantity 'fmax'"):
        table.lookup("fmax", 1.0, 0.6, vgs=0.6)
    with pytest.raises(BedcolError, match="exactly one"):
        table.lookup("id_w", 1.0, 0.6, vgs=0.6, gm_id=10)


# ------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------

def _field(lines, index, column, text):
    fields = lines[index].split("\t")
    fields[column] = text
    lines[index] = "\t".join(fields)


def _drop_header(lines):
    lines[:] = [line for line in lines if not line.startswith("#")]


def _drop_process(lines):
    lines[0] = lines[0].split(" process")[0] + ", process"


def _rename_column(lines):
    lines[HEADER_LINES] = lines[HEADER_LINES].replace("gm_s", "gm")


def _keep_column_line(lines):
    del lines[HEADER_LINES + 1:]


def _short_row(lines):
    lines[HEADER_LINES + 3] = lines[HEADER_LINES + 3].rsplit("\t", 1)[0]


def _repeat_row(lines):
    # The next row holds the same point at the other length.
    lines[HEADER_LINES + 4] = lines[HEADER_LINES + 3]


def _set_read(lines, vgs, column, text):
    """Rewrite one column of every row at a gate voltage."""
    for index in range(HEADER_LINES + 1, len(lines)):
        if float(lines[index].split("\t")[3]) == vgs:
            _field(lines, index, column, text)


GARBLED_READS = {
    "above ft": (lambda lines: (_set_read(lines, 0.2, 11, "1.2"), _set_read(lines, 0.2, 12, "1e+05")),
                 r"eps read at 100000 Hz, above fT/10 \(fT/10 \d\.\d+e\+0[34] Hz\), at L 0.5 um"),
    "under band": (lambda lines: _set_read(lines, 0.4, 12, "5e+04"), "eps read at 50000 Hz, outside the noise band"),
    "over band": (lambda lines: _set_read(lines, 0.4, 12, "2e+07"), "eps read at 2e.07 Hz, outside the noise band"),
    "eps alone": (lambda lines: _set_read(lines, 0.2, 11, "1.2"), "eps and eps_hz must be blank together"),
    "frequency alone": (lambda lines: _set_read(lines, 0.4, 12, "nan"), "eps and eps_hz must be blank together"),
}


GARBLED = {
    "no header":       (_drop_header, "not a bedcol gm/ID table"),
    "garbled title":   (_drop_process, "garbled title line"),
    "column line":     (_rename_column, "the column line must be l_um vsb_v"),
    "no rows":         (_keep_column_line, "no rows"),
    "non-number":      (lambda lines: _field(lines, HEADER_LINES + 3, 5, "1.2.3"), r":22: unparsed line"),
    "missing column":  (_short_row, ":22: 13 columns, expected 14"),
    "missing point":   (lambda lines: lines.pop(HEADER_LINES + 5),
                        "19 rows do not fill the grid of 2 x 1 x 2 x 5 points"),
    "extra point":     (lambda lines: lines.append(lines[-1]),
                        "21 rows do not fill the grid of 2 x 1 x 2 x 5 points"),
    "repeated point":  (_repeat_row, "a point is repeated or missing"),
    "not a number":    (lambda lines: _field(lines, HEADER_LINES + 6, 6, "nan"), "not a finite number"),
    "infinite":        (lambda lines: _field(lines, HEADER_LINES + 6, 4, "inf"), "not a finite number"),
    **GARBLED_READS,
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_is_refused(kit, tmp_path, case):
    edit, message = GARBLED[case]
    path = write(kit, tmp_path)
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BedcolError, match=message):
        tables.read_table(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(BedcolError, match="no such gm/ID table; run 'bedcol tables KIT'"):
        tables.read_table(tmp_path / "tables" / "sky130" / "absent.tsv")


def test_load_finds_the_table_by_its_name(kit, tmp_path):
    write(kit, tmp_path)
    assert tables.load("sky130", DEVICE, PROCESS, TEMP, tmp_path).lengths.tolist() == [0.5, 1.0]


@pytest.mark.parametrize("process, temp, named", [("ss", TEMP, "ss 27 C"), (PROCESS, 85.0, "tt 85 C")])
def test_load_refuses_a_table_titled_for_another_condition(kit, tmp_path, process, temp, named):
    write(kit, tmp_path, process=process, temp=temp)
    with pytest.raises(BedcolError, match=f"its title names sky130 {SPICE} {named}, not sky130 {SPICE} tt 27 C"):
        tables.load("sky130", DEVICE, PROCESS, TEMP, tmp_path)


def test_load_refuses_an_unknown_device(tmp_path):
    with pytest.raises(BedcolError, match="kit 'sky130' has no device 'nfet_03v3'"):
        tables.load("sky130", "nfet_03v3", PROCESS, TEMP, tmp_path)


# ------------------------------------------------------------------
# Noise factor
# ------------------------------------------------------------------

@pytest.mark.parametrize("ft, frequency", [
    (1.0001e6, 1e5), (0.9999e6, None), (5e7, 10 ** 6.5), (3.2e7, 10 ** 6.5), (3.15e7, 1e6), (1e12, 1e7),
])
def test_read_frequency_lies_in_the_band_and_under_a_tenth_of_ft(ft, frequency):
    found = tables.read_frequency(ft)
    assert found == (None if frequency is None else pytest.approx(frequency))


def test_sweep_deck_reads_the_noise_band_and_the_flicker_part(kit):
    deck = tables.sweep_deck(kit, DEVICE, PROCESS, TEMP)
    assert "noise v(n0) vg dec 2 1 1e+07 1" in deck
    assert f"let flicker = onoise.m.xm1.m{SPICE}.1overf" in deck
    # 0.1, 0.316, 1, 3.16 and 10 MHz are the 11th to 15th of the sweep's points
    assert "$&f0 $&t10 $&f10 $&t11 $&f11 $&t12 $&f12 $&t13 $&f13 $&t14 $&f14" in deck


def _noise_log(kit, total, flicker, first_flicker=1e-9):
    """A sweep's data file and log with one total and flicker density at every read."""
    grid = tables.grid(kit, DEVICE)
    points = round(grid["vgs_max"] / grid["vgs_step"]) + 1
    sweep, log = [], []
    for vsb in grid["vsb"]:
        for vds in grid["vds"]:
            for step in range(points):
                vgs = step * grid["vgs_step"]
                op = []
                for length in grid["lengths"]:
                    current, gm, gds = drain(length, vds, vgs)
                    op += [current * WIDTH, gm * WIDTH, gds * WIDTH, 0.2 * gm * WIDTH, VTH,
                           gate_capacitance(length) * WIDTH, 0.3e-15 * WIDTH, 0.0, 0.0]
                sweep.append(" ".join(f"{value:g}" for value in [vgs] + op))
                for index in range(len(grid["lengths"])):
                    reads = " ".join(f"{total:g} {flicker:g}" for _ in tables.band_indices())
                    log.append(f"noise {vsb:g} {vds:g} {step} {index} {first_flicker:g} {reads}")
    return "\n".join(sweep), "\n".join(log)


def test_assemble_takes_the_flicker_part_out_of_eps(kit):
    sweep, log = _noise_log(kit, total=5e-12, flicker=3e-12)
    found = tables.assemble(kit, DEVICE, TEMP, sweep, log)
    grid = tables.grid(kit, DEVICE)
    points = round(grid["vgs_max"] / grid["vgs_step"]) + 1
    # VDS 0.3 V, VGS 0.6 V, L 0.5 um: the fourth step of the first VDS, first length
    row = found[(3 * len(grid["lengths"]))]
    assert row[:4] == [0.5, 0.0, 0.3, pytest.approx(0.6)]
    gm = drain(0.5, 0.3, 0.6)[1] * WIDTH
    assert row[11] == pytest.approx(16e-24 / (4 * tables.BOLTZMANN * (TEMP + 273.15) * gm))
    assert row[12] == 1e7
    # VGS 0 has fT/10 under the band, so eps and its frequency are blank
    assert math.isnan(found[0][11]) and math.isnan(found[0][12])
    assert len(found) == len(grid["vsb"]) * len(grid["vds"]) * points * len(grid["lengths"])


def test_assemble_refuses_a_read_with_no_thermal_part(kit):
    sweep, log = _noise_log(kit, total=3e-12, flicker=3e-12)
    with pytest.raises(BedcolError, match="no thermal part at 1e.07 Hz"):
        tables.assemble(kit, DEVICE, TEMP, sweep, log)


def test_assemble_refuses_a_missing_or_garbled_noise_line(kit):
    sweep, log = _noise_log(kit, total=5e-12, flicker=3e-12)
    with pytest.raises(BedcolError, match="noise: 1 points missing from the log"):
        tables.assemble(kit, DEVICE, TEMP, sweep, log.rsplit("\n", 1)[0])
    short = log.rsplit(" ", 1)[0]
    with pytest.raises(BedcolError, match="noise: unparsed line"):
        tables.assemble(kit, DEVICE, TEMP, sweep, short)


def test_table_takes_a_read_just_under_a_tenth_of_ft(kit, tmp_path):
    # At VGS 0.2 V and L 0.5 um fT is 2e-9/0.5/0.04 * e^-2.5 / (2 pi 1.75 fF), about 30 kHz
    table_rows = rows(kit)
    for row in table_rows:
        if row[3] == pytest.approx(0.2):
            row[8] = row[5] / (2 * math.pi * 1e6) * 0.999
            row[11], row[12] = 1.1, 1e5
    table = tables.read_table(write(kit, tmp_path, table_rows=table_rows))
    assert table.lookup("eps", 0.5, 0.3, vgs=0.2) == pytest.approx(1.1)


def test_lookup_refuses_an_eps_where_ft_is_too_low(kit, tmp_path):
    table = tables.read_table(write(kit, tmp_path))
    assert table.lookup("eps", 1.0, 0.6, vgs=0.4) == pytest.approx(1.2)
    with pytest.raises(BedcolError, match="no eps at L 1 um, VDS 0.6 V, VGS 0.2 V"):
        table.lookup("eps", 1.0, 0.6, vgs=0.2)
    with pytest.raises(BedcolError, match="no eps at L 1 um, VDS 0.6 V, VGS 0.3 V"):
        table.lookup("eps", 1.0, 0.6, vgs=0.3)
    with pytest.raises(BedcolError, match="no eps at L 1 um, VDS 0.6 V, gm_id 22"):
        table.lookup("eps", 1.0, 0.6, gm_id=22.0)


def test_lookup_on_a_grid_line_ignores_a_blank_on_the_next(kit, tmp_path):
    # Blank the eps of VDS 0.6 V at VGS 0.4 V; a look-up on VDS 0.3 V must not see it.
    table_rows = rows(kit)
    for row in table_rows:
        if row[2] == 0.6 and row[3] == pytest.approx(0.4):
            row[11] = row[12] = math.nan
    table = tables.read_table(write(kit, tmp_path, table_rows=table_rows))
    assert table.lookup("eps", 1.0, 0.3, vgs=0.4) == pytest.approx(1.2)
    with pytest.raises(BedcolError, match="no eps"):
        table.lookup("eps", 1.0, 0.45, vgs=0.4)


# ------------------------------------------------------------------
# Table check
# ------------------------------------------------------------------

@pytest.mark.parametrize("quantity", ["id", "gm", "eps"])
@pytest.mark.parametrize("margin, passed", [(0.0001, False), (-0.0001, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_result_just_past_and_just_inside_its_limit(quantity, margin, passed, sign):
    limit = tables_check.LIMITS[quantity]
    fresh = 3.7e-6
    result = tables_check.Result("t.tsv", quantity, fresh * (1 + sign * (limit + margin)), fresh, limit)
    assert result.error == pytest.approx(sign * (limit + margin))
    assert result.passed is passed


def test_result_against_a_zero_fresh_value_fails():
    assert not tables_check.Result("t.tsv", "id", 1e-6, 0.0, tables_check.LIMITS["id"]).passed


def test_check_point_lies_on_the_grid(kit):
    assert tables_check.point(kit, DEVICE) == {"length": 1.0, "vds": 0.6, "vsb": 0.0, "vgs": 0.4}


def printed(kit, tmp_path, id_scale=1.0, off_scale=1.0, cgg_scale=1.0):
    """What a fresh run would print if it agreed with the table at the check point."""
    table = tables.load("sky130", DEVICE, PROCESS, TEMP, tmp_path)
    at = tables_check.point(kit, DEVICE)
    gm = table.lookup("gm_w", **at) * WIDTH
    thermal = 4 * tables.BOLTZMANN * (TEMP + 273.15) * gm * table.lookup("eps", **at)
    # a flicker part as large as the thermal one, which the check must take out
    flicker = math.sqrt(thermal)
    off = tables.load_off("sky130", DEVICE, PROCESS, TEMP, tmp_path)
    at_off = tables_check.off_point(kit, DEVICE)
    leaked = off.leak(at_off["length"], at_off["vds"], at_off["vgs_off"], at_off["vsb"]) * WIDTH
    return {"id0": table.lookup("id_w", **at) * WIDTH * id_scale, "gm0": gm,
            "cgg0": gate_capacitance(at["length"]) * WIDTH * cgg_scale,
            "noise0": math.sqrt(thermal + flicker ** 2), "flicker0": flicker, "off0": leaked * off_scale}


def test_compare_passes_a_run_that_agrees(kit, tmp_path):
    write(kit, tmp_path)
    results = tables_check.compare(kit, PROCESS, TEMP, printed(kit, tmp_path), tmp_path)
    assert [result.quantity for result in results] == ["id", "gm", "eps", "off"]
    assert all(result.passed and abs(result.error) < 1e-9 for result in results)
    assert results[0].fresh == pytest.approx(rounded(drain(1.0, 0.6, 0.4)[0]) * WIDTH)


def test_compare_fails_a_current_three_percent_off(kit, tmp_path):
    write(kit, tmp_path)
    results = tables_check.compare(kit, PROCESS, TEMP, printed(kit, tmp_path, id_scale=1.03), tmp_path)
    assert [result.passed for result in results] == [False, True, True, True]


def test_compare_takes_the_flicker_part_out_of_eps(kit, tmp_path):
    write(kit, tmp_path)
    figures = printed(kit, tmp_path)
    assert tables_check.compare(kit, PROCESS, TEMP, figures, tmp_path)[2].passed
    figures["flicker0"] = 0.0
    eps = tables_check.compare(kit, PROCESS, TEMP, figures, tmp_path)[2]
    assert eps.fresh == pytest.approx(2 * eps.tabled) and not eps.passed


@pytest.mark.parametrize("scale, refused", [(1.01, True), (0.99, False)])
def test_compare_refuses_a_read_above_the_fresh_run_s_ft(kit, tmp_path, scale, refused):
    # At the check point the table reads eps at 10 MHz. A fresh gate capacitance
    # that puts fT/10 just under that frequency must fail the check.
    write(kit, tmp_path)
    table = tables.load("sky130", DEVICE, PROCESS, TEMP, tmp_path)
    at = tables_check.point(kit, DEVICE)
    assert table.lookup("eps_hz", **at) == 1e7
    ft = table.lookup("gm_w", **at) / (2 * math.pi * gate_capacitance(at["length"]))
    figures = printed(kit, tmp_path, cgg_scale=ft / 1e8 * scale)
    if refused:
        with pytest.raises(BedcolError, match="reads eps at 1e.07 Hz, above fT/10 of the fresh run"):
            tables_check.compare(kit, PROCESS, TEMP, figures, tmp_path)
    else:
        assert all(result.passed for result in tables_check.compare(kit, PROCESS, TEMP, figures, tmp_path))


@pytest.mark.parametrize("scale, passed", [(1.021, False), (0.979, False), (1.019, True), (0.981, True)])
def test_compare_holds_the_off_current_to_two_percent(kit, tmp_path, scale, passed):
    write(kit, tmp_path)
    results = tables_check.compare(kit, PROCESS, TEMP, printed(kit, tmp_path, off_scale=scale), tmp_path)
    assert [result.passed for result in results] == [True, True, True, passed]


@pytest.mark.parametrize("missing", ["id0", "gm0", "cgg0", "noise0", "flicker0", "off0"])
def test_compare_refuses_a_run_that_printed_no_figure(kit, tmp_path, missing):
    write(kit, tmp_path)
    figures = printed(kit, tmp_path)
    del figures[missing]
    with pytest.raises(BedcolError, match=f"table check tt 27 C: the run printed no {missing}"):
        tables_check.compare(kit, PROCESS, TEMP, figures, tmp_path)


def test_compare_refuses_a_run_that_printed_zero_gm(kit, tmp_path):
    write(kit, tmp_path)
    figures = dict(printed(kit, tmp_path), gm0=0.0)
    with pytest.raises(BedcolError, match="printed gm0 = 0"):
        tables_check.compare(kit, PROCESS, TEMP, figures, tmp_path)


def test_compare_refuses_a_missing_table(kit, tmp_path):
    with pytest.raises(BedcolError, match="no such gm/ID table"):
        tables_check.compare(kit, PROCESS, TEMP, {"id0": 1.0, "gm0": 1.0, "cgg0": 1.0, "noise0": 1.0,
                                                  "flicker0": 0.0, "off0": 1.0}, tmp_path)


def test_compare_refuses_a_missing_off_state_table(kit, tmp_path):
    write(kit, tmp_path)
    tables.off_path("sky130", SPICE, PROCESS, TEMP, tmp_path).unlink()
    with pytest.raises(BedcolError, match="no such off-state table"):
        tables_check.compare(kit, PROCESS, TEMP, printed_without_off(kit, tmp_path), tmp_path)


def printed_without_off(kit, tmp_path):
    table = tables.load("sky130", DEVICE, PROCESS, TEMP, tmp_path)
    at = tables_check.point(kit, DEVICE)
    return {"id0": table.lookup("id_w", **at) * WIDTH, "gm0": table.lookup("gm_w", **at) * WIDTH,
            "cgg0": gate_capacitance(at["length"]) * WIDTH, "noise0": 1e-9, "flicker0": 0.0, "off0": 1e-15}


def test_off_point_lies_on_the_grid(kit):
    assert tables_check.off_point(kit, DEVICE) == {"length": 0.5, "vds": 0.05, "vsb": 0.0, "vgs_off": 0.3}


# ------------------------------------------------------------------
# Off-state tables
# ------------------------------------------------------------------

def test_off_table_round_trip(kit, tmp_path):
    write(kit, tmp_path)
    table = tables.load_off("sky130", DEVICE, PROCESS, TEMP, tmp_path)
    assert table.vgs_off.tolist() == [0.0, 0.1, 0.2, 0.3, 0.4]
    assert table.leak(0.5, 0.05, 0.3) == pytest.approx(rounded(leak(0.5, 0.05, 0.3)), rel=1e-9)


def test_off_table_interpolates_in_log_current(kit, tmp_path):
    write(kit, tmp_path)
    table = tables.load_off("sky130", DEVICE, PROCESS, TEMP, tmp_path)
    # halfway between two gate steps the exponential gives the geometric mean
    between = table.leak(1.0, 0.05, 0.25)
    assert between == pytest.approx(math.sqrt(table.leak(1.0, 0.05, 0.2) * table.leak(1.0, 0.05, 0.3)), rel=1e-9)
    assert between == pytest.approx(leak(1.0, 0.05, 0.25), rel=2e-3)
    # a gate driven further off leaks less, in both orders of the two points
    assert table.leak(1.0, 0.05, 0.4) < table.leak(1.0, 0.05, 0.1)
    assert table.leak(0.5, 0.05, 0.1) > table.leak(1.0, 0.05, 0.1)


@pytest.mark.parametrize("at, named", [((1.0, 0.05, 0.45), "VGS off 0.45"), ((1.0, 0.7, 0.1), "VDS 0.7"),
                                       ((2.0, 0.05, 0.1), "L 2")])
def test_off_table_refuses_a_point_outside_it(kit, tmp_path, at, named):
    write(kit, tmp_path)
    table = tables.load_off("sky130", DEVICE, PROCESS, TEMP, tmp_path)
    with pytest.raises(BedcolError, match=f"{named} is outside the off-state table"):
        table.leak(*at)


OFF_HEADER_LINES = 9      # title, three notes and one line per column


def _drop_field(lines):
    lines[OFF_HEADER_LINES + 3] = lines[OFF_HEADER_LINES + 3].rsplit("\t", 1)[0]

OFF_GARBLED = {
    "no header":      (_drop_header, "not a bedcol off-state table"),
    "column line":    (lambda lines: lines.__setitem__(OFF_HEADER_LINES, lines[OFF_HEADER_LINES].replace("id_a", "id")),
                       "the column line must be l_um vsb_v vds_v vgs_off_v id_a"),
    "no rows":        (lambda lines: lines.__delitem__(slice(OFF_HEADER_LINES + 1, None)), "no rows"),
    "non-number":     (lambda lines: _field(lines, OFF_HEADER_LINES + 3, 4, "1e-9x"), "unparsed line"),
    "extra column":   (lambda lines: _field(lines, OFF_HEADER_LINES + 3, 4, "1e-9\t1e-9"), "6 columns, expected 5"),
    "missing column": (_drop_field, "4 columns, expected 5"),
    "missing point":  (lambda lines: lines.pop(OFF_HEADER_LINES + 5), "rows do not fill the grid"),
}


@pytest.mark.parametrize("case", OFF_GARBLED)
def test_garbled_off_table_is_refused(kit, tmp_path, case):
    edit, message = OFF_GARBLED[case]
    write(kit, tmp_path)
    path = tables.off_path("sky130", SPICE, PROCESS, TEMP, tmp_path)
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BedcolError, match=message):
        tables.read_off_table(path)


def test_missing_off_table_is_refused(tmp_path):
    with pytest.raises(BedcolError, match="no such off-state table; run 'bedcol tables KIT'"):
        tables.read_off_table(tmp_path / "absent_off.tsv")


def test_off_sweep_is_read_from_its_data_file(kit):
    grid = tables.off_grid(kit, DEVICE)
    points = len(grid["vsb"]) * len(grid["vds"]) * 5
    text = "\n".join(f"0 {-1e-12 * (index + 1):g} {-2e-12 * (index + 1):g}" for index in range(points))
    found = tables.assemble_off(kit, DEVICE, text)
    assert len(found) == points * 2
    # magnitudes per um of width, the second length in the second column
    assert found[0][4] == pytest.approx(1e-12 / WIDTH) and found[1][4] == pytest.approx(2e-12 / WIDTH)
    with pytest.raises(BedcolError, match="off sweep: .* points, expected"):
        tables.assemble_off(kit, DEVICE, text.rsplit("\n", 1)[0])
    with pytest.raises(BedcolError, match="unparsed line"):
        tables.assemble_off(kit, DEVICE, text.replace("0 ", "x ", 1))


def test_sweep_deck_holds_the_off_state_sweeps(kit):
    deck = tables.sweep_deck(kit, DEVICE, PROCESS, TEMP)
    assert deck.count("wrdata off.txt") == 2
    # an NMOS gate goes below its source
    assert "dc vg 0 -0.4 -0.1" in deck


# ------------------------------------------------------------------
# Charts
# ------------------------------------------------------------------

def test_charts_draw_one_png_per_table(kit, tmp_path):
    source = write(kit, tmp_path)
    written = charts.write("sky130", tmp_path)
    assert written == [tmp_path / "build" / "charts" / "sky130" / f"{source.stem}.png"]
    assert written[0].stat().st_size > 0
    assert written[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_charts_skip_points_without_current(kit, tmp_path):
    table_rows = rows(kit)
    for row in table_rows:
        if row[3] == 0:
            row[4] = 0.0
    vds, vsb, curves = charts.curves(tables.read_table(write(kit, tmp_path, table_rows=table_rows)))
    assert (vds, vsb) == (0.6, 0.0)
    assert [length for length, *_ in curves] == [0.5, 1.0]
    for length, current, gm_id, gm_gds in curves:
        assert len(current) == len(gm_id) == len(gm_gds) == 4
        assert (current > 0).all()
        assert gm_id[-1] == pytest.approx(2 / 0.5, rel=1e-3)


def test_charts_take_the_nearest_vds(kit, tmp_path):
    kit["tables"]["vds"] = [0.3, 0.8]
    vds, _, _ = charts.curves(tables.read_table(write(kit, tmp_path)))
    assert vds == 0.8


def test_charts_refuse_a_kit_without_tables(tmp_path):
    with pytest.raises(BedcolError, match="kit 'sky130' has no gm/ID tables"):
        charts.write("sky130", tmp_path)
