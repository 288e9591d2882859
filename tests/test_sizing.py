# ==================================================================
# test_sizing.py  Sizing choices and the design record
# ==================================================================

import copy
import json
import math

import pytest

from bedcol import BedcolError, config as config_file, kits, sizing, spec as spec_file

from conftest import CASES, ROOT

COLD = "ss_hot temp=-40"


class ScaledTables(sizing.Tables):
    """The committed tables, with one device's channel conductance scaled."""

    def __init__(self, device, factor):
        super().__init__("sky130", ROOT)
        self.device, self.factor = device, factor

    def __call__(self, device, process, temp):
        table = super().__call__(device, process, temp)
        if device != self.device:
            return table
        scaled = copy.copy(table)
        scaled.data = dict(table.data, gds_s=table.data["gds_s"] * self.factor)
        return scaled


@pytest.fixture(scope="module")
def context():
    config = config_file.load(CASES / "fixed_sky130.toml", root=ROOT)
    spec = spec_file.load("sky130", ROOT)
    return {"kit": config.kit, "spec": spec, "look": sizing.Tables("sky130", ROOT), "bias": config.bias,
            "pitch": config.pitch_um, "margins": dict(sizing.DEFAULT_MARGINS), "config": config}


@pytest.fixture(scope="module")
def design(context):
    config = context["config"]
    return {"topology": config.topology, "units": dict(config.units), "sizes": copy.deepcopy(config.sizes)}


def _cold(context):
    return [case for case in context["spec"].all_cases() if case.name == COLD]


def _rst_tau(design, context, look):
    point = sizing.operating_point(design, _cold(context)[0], context["kit"], look, context["bias"])
    limit = point["switch_phase"]["rst"] / math.log(1 / sizing.SWITCH_SETTLING) * 0.8
    return point["switch_tau"]["rst"], limit


# ------------------------------------------------------------------
# A table value just past a limit flips the size
# ------------------------------------------------------------------

def test_rst_switch_grows_when_its_table_conductance_falls_just_past_the_limit(context, design):
    cases = _cold(context)
    chosen = sizing.choose_switch(design, context, cases, ("sw_rst",), ("switch rst",))
    assert chosen is not None
    tau, limit = _rst_tau(chosen, context, context["look"])
    assert tau <= limit

    # tau goes as 1/gds, so these factors put the chosen size 1 % inside and 1 % past
    inside = dict(context, look=ScaledTables("pfet_lvt", tau / limit / 0.99))
    past = dict(context, look=ScaledTables("pfet_lvt", tau / limit / 1.01))
    kept = sizing.choose_switch(design, inside, cases, ("sw_rst",), ("switch rst",))
    grown = sizing.choose_switch(design, past, cases, ("sw_rst",), ("switch rst",))
    area = lambda result: result["sizes"]["sw_rst"]["w"] * result["sizes"]["sw_rst"]["fingers"]
    assert area(kept) == area(chosen)
    assert area(grown) > area(chosen)


# ------------------------------------------------------------------
# Row bounds and the mismatch spread
# ------------------------------------------------------------------

def test_bounds_take_the_margin_inward():
    row = spec_file.Row("settling", "step.settle_ns", None, 500, False, ())
    assert sizing._bound(row, 0.1) == ("max", pytest.approx(450))
    row = spec_file.Row("psrr", "psrr.psrr_db", 40, None, False, ())
    assert sizing._bound(row, 0.1) == ("min", pytest.approx(44))


def test_expected_maximum_of_twenty_samples():
    # Blom: the largest of 20 normal draws sits near 1.87 sigma
    assert sizing.expected_maximum(20) == pytest.approx(1.87, abs=0.01)
    assert sizing.expected_maximum(40) > sizing.expected_maximum(20)


def test_evaluate_holds_a_mismatch_row_to_its_spread(context, design):
    spec = context["spec"]
    rows = [row for row in spec.rows if row.name in ("supply_current", "supply_current_mismatch")]
    cases = [case for case in spec.all_cases() if case.name == "tt"]
    result = sizing.evaluate(design, context, cases, rows, switches=False)
    nominal = result.figures["tt"]["step.idd_ua"]
    spread = result.figures["tt"]["step.idd_ua:sigma"]
    assert spread > 0
    tight = dict(context, margins={"supply_current": 1 - (nominal + spread) / 3})
    failures = sizing.evaluate(design, tight, cases, rows, switches=False).failures
    assert [failure[0] for failure in failures] == ["supply_current_mismatch"]


# ------------------------------------------------------------------
# Configuration and design record
# ------------------------------------------------------------------

def test_sized_configuration_without_a_record_is_refused(tmp_path):
    (tmp_path / "configs").mkdir()
    path = tmp_path / "configs" / "sky130.toml"
    path.write_text((ROOT / "configs" / "sky130.toml").read_text())
    with pytest.raises(BedcolError, match="run 'bedcol size"):
        config_file.load(path, root=tmp_path)
    assert config_file.load(path, root=tmp_path, need_design=False).sizes == {}


def test_garbled_design_record_is_refused(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text((ROOT / "configs" / "sky130.toml").read_text())
    record = tmp_path / "build" / "sky130" / "design.json"
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"slice": {"topology": "cascode"}}))
    with pytest.raises(BedcolError, match="not a design record"):
        config_file.load(path, root=tmp_path)


def test_margin_outside_zero_to_one_is_refused(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text((ROOT / "configs" / "sky130.toml").read_text().replace("settling       = 0.10",
                                                                            "settling       = 1.5"))
    with pytest.raises(BedcolError, match="must lie from 0 up to 1"):
        config_file.load(path, root=tmp_path, need_design=False)


# ------------------------------------------------------------------
# Leakage onto the floating gates in the hold
# ------------------------------------------------------------------

HOT = "ff_cold temp=85 vdd=1.32"


class ScaledLeak(sizing.Tables):
    """The committed tables, with one device's off-state current scaled."""

    def __init__(self, device, factor):
        super().__init__("sky130", ROOT)
        self.device, self.factor = device, factor

    def off(self, device, process, temp):
        table = super().off(device, process, temp)
        if device != self.device:
            return table
        scaled = copy.copy(table)
        scaled.current = table.current * self.factor
        return scaled


def _hot(context):
    return [case for case in context["spec"].all_cases() if case.name == HOT]


def _gp_drift(design, context, look):
    point = sizing.operating_point(design, _hot(context)[0], context["kit"], look, context["bias"])
    moved = point["drift_gp_mv_per_us"] * sizing.HOLD * 1e6
    return moved, sizing.HOLD_DRIFT * sizing.BAND * 1e3 * 0.8


def test_bias_switch_lengthens_when_its_off_current_rises_just_past_the_limit(context, design):
    cases = _hot(context)
    assert cases, f"no case {HOT} in the specification"
    lengths = context["kit"]["sizing"]["hold_switch_l"]
    roles, criteria = ("sw_bp_n", "sw_bp_p"), ("switch bp", "hold drift gp")
    chosen = sizing.choose_switch(design, context, cases, roles, criteria, lengths)
    assert chosen is not None
    moved, limit = _gp_drift(chosen, context, context["look"])
    assert moved <= limit

    # the drift goes with the leak, so these factors put the chosen size 1 % inside and 1 % past
    inside = dict(context, look=ScaledLeak("pfet_lvt", limit / moved * 0.99))
    past = dict(context, look=ScaledLeak("pfet_lvt", limit / moved * 1.01))
    kept = sizing.choose_switch(design, inside, cases, roles, criteria, lengths)
    changed = sizing.choose_switch(design, past, cases, roles, criteria, lengths)
    size = lambda result: (result["sizes"]["sw_bp_p"]["w"], result["sizes"]["sw_bp_p"]["fingers"],
                           result["sizes"]["sw_bp_p"]["l"])
    assert size(kept) == size(chosen)
    assert size(changed) != size(chosen)
    assert _gp_drift(changed, past, past["look"])[0] <= limit


def test_hold_drift_lengthens_the_settling_time(context, design):
    case = _hot(context)[0]
    quiet = sizing.operating_point(design, case, context["kit"], ScaledLeak("pfet_lvt", 0.0), context["bias"])
    leaky = sizing.operating_point(design, case, context["kit"], ScaledLeak("pfet_lvt", 10.0), context["bias"])
    # the NMOS half still leaks a little
    assert quiet["drift_gp_mv_per_us"] < 1e-6 < leaky["drift_gp_mv_per_us"]
    bias = context["bias"]
    assert sizing._settling(leaky, bias)[0] > sizing._settling(quiet, bias)[0]
    assert sizing._settling(leaky, bias)[1] > sizing._settling(quiet, bias)[1]


def test_predicted_bias_switch_leak_against_a_fresh_ngspice_point(context):
    """The table's leak at the bias of the open PMOS half of sw_bp at ff, 85 C, 1.32 V
    (gate at 1.32 V, source 1.022 V, drain 1.007 V, bulk at 1.32 V) against an ngspice
    operating point of one 1/0.35 um device at that bias, which gave 10.22 pA."""
    table = context["look"].off("pfet_lvt", "ff", 85.0)
    assert table.leak(0.35, 0.015, 0.298, 0.298) == pytest.approx(10.22e-12, rel=0.10)


# ------------------------------------------------------------------
# The nearer of two designs that miss as many cases
# ------------------------------------------------------------------

def _missing(*failures):
    return sizing.Evaluation({}, {}, {}, list(failures))


def test_shortfall_keeps_the_nearer_design_in_both_orders():
    near = _missing(("settling", "tt", 452.0, 450.0), ("psrr", "tt", 43.0, 44.0))
    far = _missing(("settling", "tt", 470.0, 450.0), ("psrr", "tt", 43.9, 44.0))
    assert min([near, far], key=sizing.shortfall) is near
    assert min([far, near], key=sizing.shortfall) is near


def test_shortfall_counts_failures_first():
    one = _missing(("settling", "tt", 600.0, 450.0))
    two = _missing(("settling", "tt", 451.0, 450.0), ("area", "tt", 1901.0, 1900.0))
    assert min([two, one], key=sizing.shortfall) is one
    assert sizing.shortfall(_missing()) == (0, 0.0)


# ------------------------------------------------------------------
# Switch charge against the supply
# ------------------------------------------------------------------

@pytest.mark.parametrize("kind, track, expected", [
    # 10 fF of channel, 1 fF of overlap, body factor 0.2
    ("nmos", 0.0, -5.0),                       # -0.5*10
    ("nmos", 1.0, 1.0 - 1.2),                  # -0.5*10*(1 - 1.2) - 1*1.2
    ("pmos", 0.0, -1.0 + 1.2),                 # 0.5*10*(-0.2) + 1*1.2
    ("pmos", 1.0, 5.0),                        # 0.5*10
])
def test_switch_supply_charge_against_the_hand_figure(kind, track, expected):
    assert sizing.supply_charge(kind, 10.0, 1.0, 0.2, track) == pytest.approx(expected)


def _symmetric_network(**changes):
    network = {"cs": 200e-15, "cf": 100e-15, "cpx": 0.0, "ccn": 100e-15, "ccp": 100e-15, "cgn": 50e-15,
               "cgp": 50e-15, "cnp": 0.0, "cno": 0.0, "cpo": 0.0, "ccoln": 0.0, "ccolp": 0.0}
    network.update(changes)
    return network


@pytest.mark.parametrize("node", ["q_gn", "q_gp"])
def test_gate_charge_reaches_the_output_as_by_hand(node):
    # With equal gates and gm and no output conductance the gates move in opposite
    # senses, so x = -q/(2*Cc) = -5 mV and out = (Cs + Cf + 2*Cc)*x/Cf = -25 mV.
    out = sizing.charge_to_output(_symmetric_network(), 10e-6, 10e-6, math.inf, **{node: 1e-15})
    assert out == pytest.approx(-25e-3)


def test_charge_on_x_reaches_the_output_through_cf():
    # q on x alone leaves x where it was, so out = -q/Cf
    out = sizing.charge_to_output(_symmetric_network(), 10e-6, 10e-6, math.inf, q_x=1e-15)
    assert out == pytest.approx(-10e-3)


def test_psrr_prediction_adds_the_switch_charge_in_quadrature():
    point = {"gm_n": 20e-6, "gm_p": 20e-6, "out_per_vdd": -0.04}
    terms = sizing._psrr_terms(point)
    assert terms["switch_charge"] == pytest.approx(0.02)
    assert terms["trip_point"] == pytest.approx(2 * math.pi * 1e3 * sizing.READ_SPAN / 2)
    assert sizing._psrr_db(point, {}) == pytest.approx(-20 * math.log10(math.hypot(0.02, terms["trip_point"])))
    assert sizing._psrr_db(dict(point, out_per_vdd=0.0), {}) > 50
    assert sizing._psrr_db(point, {}) < 34


def test_switch_terms_add_up_to_the_slice_figure(context, design):
    case = next(case for case in context["spec"].all_cases() if case.name == "tt")
    point = sizing.operating_point(design, case, context["kit"], context["look"], context["bias"])
    terms = point["supply_out_per_vdd"]
    assert set(terms) == {role for role, _ in sizing.SUPPLY_SWITCHES}
    assert point["out_per_vdd"] == pytest.approx(sum(terms.values()))
    # the auto-zero NMOS takes more channel charge as vdd rises, the bias PMOS less
    assert point["supply_charge_fc"]["sw_az_n"] < 0 < point["supply_charge_fc"]["sw_bp_p"]


# ------------------------------------------------------------------
# Passive corners by the kit's own names
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name, passives, ff_um2, grow", [
    ("sky130", "", 2.0, 0.15), ("sky130", "high", 2.23, 0.245), ("sky130", "low", 1.78, 0.055),
    ("sg13g2", "", 1.5, 0.05), ("sg13g2", "wcs", 1.65, 0.05), ("sg13g2", "bcs", 1.35, 0.05),
])
def test_unit_capacitance_at_each_kit_s_passive_corner(kit_name, passives, ff_um2, grow):
    kit = kits.load(kit_name)
    mim = kit["devices"]["mim"]
    expected = ff_um2 * (mim["unit_w"] + grow) * (mim["unit_l"] + grow) * 1e-15
    assert sizing.unit_capacitance(kit, passives) == pytest.approx(expected)


def test_sg13g2_wcs_unit_is_the_kit_s_figure():
    # 1.65 fF/um2 on a 5.77 um square: 54.93 fF, against 49.94 fF typical
    kit = kits.load("sg13g2")
    assert sizing.unit_capacitance(kit, "wcs") * 1e15 == pytest.approx(54.93, abs=0.01)
    assert sizing.unit_capacitance(kit, "") * 1e15 == pytest.approx(49.94, abs=0.01)


@pytest.mark.parametrize("kit_name, passives", [
    ("sky130", "wcs"), ("sky130", "bcs"), ("sky130", "High"), ("sky130", "nominal"),
    ("sg13g2", "high"), ("sg13g2", "low"), ("sg13g2", "wcs "), ("sg13g2", "typ"),
])
def test_unknown_passive_corner_is_refused(kit_name, passives):
    with pytest.raises(BedcolError, match=f"kit '{kit_name}' has no passive corner '{passives}' \\(known: "):
        sizing.unit_capacitance(kits.load(kit_name), passives)


@pytest.mark.parametrize("kit_name, names", [("sky130", ["", "high", "low"]), ("sg13g2", ["", "wcs", "bcs"])])
def test_locked_corners_name_passives_the_kit_knows(kit_name, names):
    spec = spec_file.load(kit_name, ROOT)
    assert [corner.passives for corner in spec.corners] == names
    kit = kits.load(kit_name)
    values = [sizing.unit_capacitance(kit, corner.passives) for corner in spec.corners]
    assert values[1] > values[0] > values[2]


def test_corner_whose_cap_is_not_a_name_is_refused(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "colamp_sg13g2.toml").write_text(
        '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\nres = "wcs"\ncap = ["wcs"]\n')
    with pytest.raises(BedcolError, match="corner ss_hot lacks a process, vdd or temp, or its cap is not a name"):
        spec_file.load("sg13g2", tmp_path)


# ------------------------------------------------------------------
# Predictions of a kept design record
# ------------------------------------------------------------------

KEPT = CASES / "sg13g2_design_7e0a731.json"


def test_predict_gives_every_figure_at_each_locked_corner():
    config = config_file.load(ROOT / "configs" / "sg13g2.toml", root=ROOT, need_design=False)
    figures = sizing.predict(config, KEPT, ROOT)
    assert list(figures) == ["tt", "ss_hot", "ff_cold"]
    for values in figures.values():
        assert [name for name, _ in sizing.PREDICTED] == list(values)
        assert all(math.isfinite(value) and value > 0 for value in values.values())
    # the wcs unit is 1.1 times the typical one, so ss_hot settles last
    assert figures["ss_hot"]["step.settle_ns"] > figures["tt"]["step.settle_ns"] > figures["ff_cold"]["step.settle_ns"]
    table = sizing.predicted_table(figures).splitlines()
    assert table[0].split()[:3] == ["corner", "gain", "error"] and table[2].startswith("ss_hot")


def test_predict_refuses_a_record_of_another_kit(tmp_path):
    config = config_file.load(CASES / "fixed_sky130.toml", root=ROOT)
    with pytest.raises(BedcolError, match="a design record of kit 'sg13g2', not 'sky130'"):
        sizing.predict(config, KEPT, ROOT)


@pytest.mark.parametrize("text, message", [
    (None, "not a design record"),
    ("{", "not a design record"),
    ('{"kit": "sg13g2"}', "not a design record"),
    ('{"kit": "sg13g2", "slice": {"topology": "cascode", "units": {}, "sizes": {}}}', "lacks a size or unit"),
])
def test_predict_refuses_a_missing_or_garbled_record(tmp_path, text, message):
    config = config_file.load(ROOT / "configs" / "sg13g2.toml", root=ROOT, need_design=False)
    path = tmp_path / "design.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BedcolError, match=message):
        sizing.predict(config, path, ROOT)
