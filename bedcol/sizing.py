# ==================================================================
# sizing.py  Slice sizing from the gm/ID tables
# ==================================================================

import copy
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bedcol import BedcolError, equations as eq, spec as spec_file, tables

# ------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------

LOAD       = 500e-15      # on out
COLUMN     = 500e-15      # column line, about 128 rows
STEP       = 0.150        # full-scale CDS step at the column
GAIN       = 2.0
FS         = 1e6
PHI1       = 470e-9
AZ         = 465e-9
PHI2       = 510e-9
BAND       = 3e-3         # 1 % of the 300 mV output step
READ_SPAN  = AZ + 10e-9 + PHI2   # from the auto-zero opening to the output read
INPUT_VDS  = 0.2          # |VDS| the bench cascode bias leaves each input device (0.18 and 0.21 V at tt)
BRANCHES   = 2.5          # bench reference branches in units of ibias: vbn, vbp, two quarter-current cascode branches
PHASE_LINES = 8
HOLD       = 5e-6         # the long phi2 of the step bench, whose end is the settled value
# |VDS| across the open bias switch in phi2: gp follows x, which stood 12.8 to
# 17.7 mV above vref in phi2 on the extracted sized slices at ff, 85 C, 1.32 V.
BIAS_HOLD_VDS = 0.015
RIPPLE_HZ  = 1e3
# The switches that open onto a floating node, and how far that node follows vdd.
# gp is charged to vbp, which the bias edge holds a PMOS VSG below vdd.
SUPPLY_SWITCHES = (("sw_x", "x"), ("sw_az_n", "gn"), ("sw_az_p", "gn"), ("sw_bp_n", "gp"), ("sw_bp_p", "gp"))
NODE_TRACK = {"x": 0.0, "gn": 0.0, "gp": 1.0}

DEFAULT_MARGINS = {"settling": 0.10, "gain_error": 0.2, "supply_current": 0.1, "noise": 0.15, "offset": 0.2,
                   "width": 0.0, "area": 0.05}


class Tables:
    """The gm/ID tables of one kit, read on first use."""

    def __init__(self, kit_name, root="."):
        self.kit_name = kit_name
        self.root = root
        self._cache = {}

    def mismatch(self):
        if "mismatch" not in self._cache:
            self._cache["mismatch"] = tables.read_mismatch(self.kit_name, self.root)
        return self._cache["mismatch"]

    def off(self, device, process, temp):
        key = ("off", device, process, temp)
        if key not in self._cache:
            self._cache[key] = tables.load_off(self.kit_name, device, process, temp, self.root)
        return self._cache[key]

    def __call__(self, device, process, temp):
        key = (device, process, temp)
        if key not in self._cache:
            self._cache[key] = tables.load(self.kit_name, device, process, temp, self.root)
        return self._cache[key]


def _clamp(value, grid):
    return min(max(value, min(grid)), max(grid))


# ------------------------------------------------------------------
# Operating point at one case
# ------------------------------------------------------------------

@dataclass
class Point:
    case: object
    values: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.values[key]

    def __setitem__(self, key, value):
        self.values[key] = value


def _device(table, kit, device, w, l, vds, vsb=0.0, noise=False, **given):
    """Per-device small-signal values of w um at one bias, given vgs= or id_w=; with
    noise, also the thermal-noise factor, which the table leaves blank where fT is
    too low to read it inside the noise band."""
    grid = tables.grid(kit, device)
    vds = _clamp(vds, grid["vds"])
    vsb = _clamp(vsb, grid["vsb"])
    if "vgs" in given:
        vgs = given["vgs"]
    else:
        vgs = table.lookup("vgs", l, vds, vsb, **given)
    value = {name: table.value(name, l, vds, vgs, vsb) for name in ("id_w", "gm_w", "gds_w", "cgg_w", "cgd_w")}
    gmb = table.value("gmb_gm", l, vds, vgs, vsb) * value["gm_w"]
    result = {"vgs": vgs, "id": value["id_w"] * w, "gm": value["gm_w"] * w, "gds": value["gds_w"] * w,
              "gmb": gmb * w, "cgg": value["cgg_w"] * w, "cgd": value["cgd_w"] * w,
              "gm_id": value["gm_w"] / value["id_w"]}
    if noise:
        result["eps"] = table.value("eps", l, vds, vgs, vsb)
    return result


def unit_capacitance(kit, passives):
    """One capacitor unit at a passive corner named as the kit names it, or at the
    typical values where the corner names none."""
    mim = kit["devices"]["mim"]
    corner = passives or "typical"
    if corner not in mim["ca_ff_um2"] or corner not in mim["grow_um"]:
        known = ", ".join(name for name in mim["ca_ff_um2"] if name != "typical")
        raise BedcolError(f"kit '{kit['name']}' has no passive corner '{passives}' (known: {known})")
    grow = mim["grow_um"][corner]
    return mim["ca_ff_um2"][corner] * (mim["unit_w"] + grow) * (mim["unit_l"] + grow) * 1e-15


def _width(size):
    return size["w"] * size["fingers"]


def _switch_resistance(table, kit, device, size, vgs, vsb):
    """On-resistance at a small drain-source voltage, from the channel conductance."""
    grid = tables.grid(kit, device)
    vgs = min(vgs, grid["vgs_max"])
    gds = table.value("gds_w", size["l"], grid["vds"][0], vgs, _clamp(vsb, grid["vsb"])) * _width(size)
    return 1 / gds if gds > 0 else math.inf


def _body(table, kit, device, length, vsb):
    """d|Vt|/dVSB at vsb, from the table's threshold 0.1 V either side."""
    grid = tables.grid(kit, device)
    span = 0.1
    middle = min(max(vsb, grid["vsb"][0] + span), grid["vsb"][-1] - span)
    vgs = min(grid["vgs_max"], 1.0)
    vth = [abs(table.value("vth", length, grid["vds"][0], vgs, middle + sign * span)) for sign in (-1, 1)]
    return (vth[1] - vth[0]) / (2 * span)


def supply_charge(kind, channel, overlap, body, track):
    """Charge per volt of vdd that a switch leaves on its floating node as it opens.
    Half the channel charge goes to the node. The gate swings between vss and vdd,
    and only the swing after the channel has gone couples through the overlap. The
    node follows vdd by track (0 or 1), and body is d|Vt|/dVSB."""
    if kind == "nmos":
        return -0.5 * channel * (1 - track * (1 + body)) - overlap * track * (1 + body)
    return 0.5 * channel * (track - body * (1 - track)) + overlap * (1 - track) * (1 + body)


def charge_to_output(network, gm_n, gm_p, rout, q_x=0.0, q_gn=0.0, q_gp=0.0):
    """Settled output change in phi2 for charges left on x and the gates as phi1 ends."""
    matrix = eq._phi2_matrix(network, gm_n, gm_p, rout)
    return float(np.linalg.solve(matrix, np.array([q_x, q_gn, q_gp, 0.0]))[3])


def _leak(look, kit, case, size, vgs_off, vsb, vds):
    """Drain current of an open switch from the off-state table, each voltage
    clamped to the grid toward the side that leaks more."""
    table = look.off(size["model"], case.process, case.temp)
    off = tables.off_grid(kit, size["model"])
    vgs_off = min(max(vgs_off, 0.0), off["vgs_max"])
    vsb = min(max(vsb, 0.0), max(off["vsb"]))
    vds = min(max(vds, min(off["vds"])), max(off["vds"]))
    return table.leak(size["l"], vds, vgs_off, vsb) * _width(size)


def hold_leaks(point, case, kit, look, sizes, vref):
    """Currents of the open bias and auto-zero switches onto gp and gn in the hold.
    The NMOS half has its gate at 0 V and its source at the lower terminal, the PMOS
    half its gate at vdd and its source at the higher one."""
    vdd, vbp, v_az = case.vdd, point["vbp"], point["v_az"]
    leaks = {
        "sw_bp_n": _leak(look, kit, case, sizes["sw_bp_n"], vbp, vbp, BIAS_HOLD_VDS),
        "sw_bp_p": _leak(look, kit, case, sizes["sw_bp_p"], vdd - vbp, vdd - vbp, BIAS_HOLD_VDS),
    }
    # The output holds near vref in a dark period and a full step below it.
    low, high = min(v_az, vref - GAIN * STEP), max(v_az, vref)
    swing = max(abs(vref - v_az), abs(vref - GAIN * STEP - v_az))
    leaks["sw_az_n"] = _leak(look, kit, case, sizes["sw_az_n"], low, low, swing)
    leaks["sw_az_p"] = _leak(look, kit, case, sizes["sw_az_p"], vdd - high, vdd - high, swing)
    return leaks


def operating_point(design, case, kit, look, bias):
    """Every quantity of the slice at one case that the row equations read."""
    sizing = kit["sizing"]
    wiring = {key: value * 1e-15 for key, value in sizing["wiring"].items()}
    process, temp, vdd = case.process, case.temp, case.vdd
    sizes, units = design["sizes"], design["units"]
    point = Point(case)
    ibias = bias["ibias_ua"] * 1e-6
    vref = bias["vref"]
    n_model, p_model = sizing["inverter_n"], sizing["inverter_p"]
    table_n, table_p = look(n_model, process, temp), look(p_model, process, temp)

    # mirrors
    unit_p, unit_n = sizing["unit_p"], sizing["unit_n"]
    vsg_ref = 0.6
    for _ in range(3):
        vsg_ref = table_p.lookup("vgs", unit_p["l"], _clamp(vsg_ref, tables.grid(kit, p_model)["vds"]),
                                 id_w=ibias / unit_p["w"])
    table_unit = look(unit_n["model"], process, temp)
    vgs_refn = 0.6
    for _ in range(3):
        vgs_refn = table_unit.lookup("vgs", unit_n["l"], _clamp(vgs_refn, tables.grid(kit, unit_n["model"])["vds"]),
                                     id_w=ibias / unit_n["w"])
    point["vbp"] = vdd - vsg_ref
    point["vgs_refn"] = vgs_refn

    # inverter
    fingers_p = sizes["inv_p"]["fingers"]
    p = _device(table_p, kit, p_model, _width(sizes["inv_p"]), sizes["inv_p"]["l"], INPUT_VDS, noise=True,
                vgs=vsg_ref)
    current = p["id"]
    n = _device(table_n, kit, n_model, _width(sizes["inv_n"]), sizes["inv_n"]["l"], INPUT_VDS, noise=True,
                id_w=current / _width(sizes["inv_n"]))
    point["inverter_ua"] = current * 1e6
    point["mirror_ratio_p"] = current / (fingers_p * ibias)
    v_az = n["vgs"]
    point["v_az"] = v_az
    point["gm_n"], point["gm_p"] = n["gm"], p["gm"]
    point["gm_id_n"], point["gm_id_p"] = n["gm_id"], p["gm_id"]

    if design["topology"] == "cascode":
        cascode = sizes["cas_n"]
        cn = _device(table_n, kit, n_model, _width(cascode), cascode["l"], max(v_az - INPUT_VDS, 0.05), INPUT_VDS,
                     id_w=current / _width(cascode))
        cp = _device(table_p, kit, p_model, _width(sizes["cas_p"]), sizes["cas_p"]["l"],
                     max(vdd - INPUT_VDS - v_az, 0.05), INPUT_VDS, id_w=current / _width(sizes["cas_p"]))
        r_n = (1 + (cn["gm"] + cn["gmb"]) / n["gds"]) / cn["gds"] + 1 / n["gds"]
        r_p = (1 + (cp["gm"] + cp["gmb"]) / p["gds"]) / cp["gds"] + 1 / p["gds"]
        cgd_out_n = n["cgd"] * n["gds"] / (cn["gm"] + cn["gmb"])
        cgd_out_p = p["cgd"] * p["gds"] / (cp["gm"] + cp["gmb"])
        point["cascode_vds_n"] = v_az - INPUT_VDS
    else:
        n_out = _device(table_n, kit, n_model, _width(sizes["inv_n"]), sizes["inv_n"]["l"], v_az,
                        id_w=current / _width(sizes["inv_n"]))
        p_out = _device(table_p, kit, p_model, _width(sizes["inv_p"]), sizes["inv_p"]["l"], vdd - v_az,
                        vgs=vsg_ref)
        r_n, r_p = 1 / n_out["gds"], 1 / p_out["gds"]
        cgd_out_n, cgd_out_p = n["cgd"], p["cgd"]
    rout = 1 / (1 / r_n + 1 / r_p)
    point["rout"] = rout
    point["gain_open"] = (n["gm"] + p["gm"]) * rout

    # capacitor network
    unit = unit_capacitance(kit, case.corner.passives)
    point["unit_ff"] = unit * 1e15
    junction = sizing["junction_ff_um"] * 1e-15
    network = {
        "cs": units["cs"] * unit + wiring["x_col"],
        "cf": units["cf"] * unit + wiring["x_fo"],
        "cpx": wiring["x_ground"] + junction * _width(sizes["sw_x"]),
        "ccn": units["ccn"] * (unit + wiring["x_gn_unit"]),
        "ccp": units["ccp"] * (unit + wiring["x_gp_unit"]),
        "cgn": n["cgg"] + wiring["gn_ground"] + junction * (_width(sizes["sw_az_n"]) + _width(sizes["sw_az_p"])),
        "cgp": p["cgg"] + wiring["gp_ground"] + junction * (_width(sizes["sw_bp_n"]) + _width(sizes["sw_bp_p"])),
        "cnp": wiring["gn_gp"],
        "cno": wiring["gn_out_finger"] * sizes["sw_az_n"]["fingers"] + cgd_out_n,
        "cpo": wiring["gp_out"] + cgd_out_p,
        "ccoln": wiring["col_gn"],
        "ccolp": wiring["col_gp"],
    }
    point["network"] = network
    cx = network["cs"] + network["cf"] + network["cpx"] + network["ccn"] + network["ccp"]
    point["cx"] = cx
    shares, beta_gm = eq.feedback(network, n["gm"], p["gm"])
    point["beta_gm"] = beta_gm
    point["beta"] = beta_gm / (n["gm"] + p["gm"])
    load = (LOAD + wiring["out_ground"] + wiring["fo_col"] + network["cf"] * (1 - shares[0])
            + network["cno"] * (1 - shares[1]) + network["cpo"] * (1 - shares[2])
            + junction * (_width(sizes["sw_f2_n"]) + _width(sizes["sw_f2_p"])))
    point["load_eff"] = load
    point["tau"] = load / beta_gm
    point["gain"] = eq.transfer(network, n["gm"], p["gm"], rout)
    point["gain_coupled"] = eq.coupled_gain(network["cs"], network["cf"], network["cno"] + network["cpo"], cx,
                                            network["ccn"] + network["ccp"])

    # column line
    follower = sizing["follower"]
    table_f = look(follower["model"], process, temp)
    column_current = sizes["src_col"]["fingers"] * ibias
    vrst = case_vpix(case, kit) - kit["sizing"]["pixel"]["reset_drop"]
    level = vrst - 0.8
    for _ in range(4):
        f = _device(table_f, kit, follower["model"], follower["w"], follower["l"], case_vpix(case, kit) - level, level,
                    id_w=column_current / follower["w"])
        level = vrst - f["vgs"]
    point["column_dark"] = level
    point["column_low"] = level - STEP
    table_sink = look(sizes["src_col"]["model"], process, temp)
    sink = _device(table_sink, kit, sizes["src_col"]["model"], _width(sizes["src_col"]), sizes["src_col"]["l"],
                   point["column_low"], vgs=vgs_refn)
    reference = _device(table_unit, kit, unit_n["model"], unit_n["w"], unit_n["l"], vgs_refn, vgs=vgs_refn)
    sink_mean = _device(table_sink, kit, sizes["src_col"]["model"], _width(sizes["src_col"]), sizes["src_col"]["l"],
                        level, noise=True, vgs=vgs_refn)
    point["column_ua"] = sink_mean["id"] * 1e6
    point["mirror_ratio_n"] = sink_mean["id"] / (sizes["src_col"]["fingers"] * reference["id"])
    point["sink_vdsat"] = 2 / sink["gm_id"]
    ccol = (COLUMN + wiring["col_ground"] + network["cs"] + wiring["col_gn"] + wiring["col_gp"]
            + junction * _width(sizes["src_col"]))
    point["column_cap"] = ccol
    point["gm_follower"] = f["gm"] + f["gmb"]
    point["tau_column"] = ccol / (f["gm"] + f["gmb"])

    # switches in the phase where each conducts
    switch = {}
    vbp = point["vbp"]
    switch["x"] = _switch_resistance(table_p, kit, sizes["sw_x"]["model"], sizes["sw_x"], vref, vdd - vref)
    r_az_n = _switch_resistance(table_n, kit, sizes["sw_az_n"]["model"], sizes["sw_az_n"], vdd - v_az, v_az)
    r_az_p = _switch_resistance(table_p, kit, sizes["sw_az_p"]["model"], sizes["sw_az_p"], v_az, vdd - v_az)
    switch["az"] = 1 / (1 / r_az_n + 1 / r_az_p)
    r_bp_n = _switch_resistance(table_n, kit, sizes["sw_bp_n"]["model"], sizes["sw_bp_n"], vdd - vbp, vbp)
    r_bp_p = _switch_resistance(table_p, kit, sizes["sw_bp_p"]["model"], sizes["sw_bp_p"], vbp, vdd - vbp)
    switch["bp"] = 1 / (1 / r_bp_n + 1 / r_bp_p)
    switch["rst"] = _switch_resistance(table_p, kit, sizes["sw_rst"]["model"], sizes["sw_rst"], vref, vdd - vref)
    low = vref - GAIN * STEP
    r_f2 = []
    for level_out in (low, max(v_az, vref)):
        r_n = _switch_resistance(table_n, kit, sizes["sw_f2_n"]["model"], sizes["sw_f2_n"], vdd - level_out, level_out)
        r_p = _switch_resistance(table_p, kit, sizes["sw_f2_p"]["model"], sizes["sw_f2_p"], level_out, vdd - level_out)
        r_f2.append(1 / (1 / r_n + 1 / r_p))
    switch["f2"] = max(r_f2)
    point["switch_ohm"] = switch
    c_gn = network["ccn"] + network["cgn"] + network["cnp"]
    c_gp = network["ccp"] + network["cgp"] + network["cnp"]
    point["switch_tau"] = {
        "x": switch["x"] * cx,
        "az": switch["az"] * c_gn,
        "bp": switch["bp"] * c_gp,
        "rst": switch["rst"] * network["cf"],
        "f2": switch["f2"] * network["cf"],
    }
    point["switch_phase"] = {"x": PHI1, "az": AZ, "bp": PHI1, "rst": PHI1, "f2": PHI2}

    # switch charge against vdd
    levels = {"x": vref, "gn": v_az, "gp": vbp}
    point["supply_charge_fc"], point["supply_out_per_vdd"] = {}, {}
    for role, node in SUPPLY_SWITCHES:
        size = sizes[role]
        model = size["model"]
        kind = kit["devices"][model]["kind"]
        table = look(model, process, temp)
        grid = tables.grid(kit, model)
        level = levels[node]
        vgs_on, vsb = (vdd - level, level) if kind == "nmos" else (level, vdd - level)
        vsb = _clamp(vsb, grid["vsb"])
        vgs_on = min(vgs_on, grid["vgs_max"])
        on = table.value("cgg_w", size["l"], grid["vds"][0], vgs_on, vsb) * _width(size)
        overlap = table.value("cgd_w", size["l"], grid["vds"][0], 0.0, vsb) * _width(size)
        body = _body(table, kit, model, size["l"], vsb)
        charge = supply_charge(kind, on - 2 * overlap, overlap, body, NODE_TRACK[node])
        point["supply_charge_fc"][role] = charge * 1e15
        point["supply_out_per_vdd"][role] = charge_to_output(network, n["gm"], p["gm"], rout, **{f"q_{node}": charge})
    point["out_per_vdd"] = sum(point["supply_out_per_vdd"].values())

    # charge drawn from vdd
    gates = 0.0
    for role in ("sw_x", "sw_az_n", "sw_az_p", "sw_bp_n", "sw_bp_p", "sw_rst", "sw_f2_n", "sw_f2_p"):
        size = sizes[role]
        table = table_n if kit["devices"][size["model"]]["kind"] == "nmos" else table_p
        grid = tables.grid(kit, size["model"])
        gates += table.value("cgg_w", size["l"], grid["vds"][0], min(vdd, grid["vgs_max"]), 0.0) * _width(size)
    buffers = PHASE_LINES * sizing["phase_buffer_ff"] * 1e-15
    point["gate_charge_ua"] = (gates + buffers) * vdd * FS * 1e6
    point["output_charge_ua"] = load * abs(vref - v_az) * FS * 1e6
    point["bias_ua"] = BRANCHES * ibias * 1e6
    point["eps_n"], point["eps_p"] = n["eps"], p["eps"]
    # oxide capacitance from the longest device in strong inversion
    longest = max(tables.grid(kit, n_model)["lengths"])
    point["cox"] = table_n.value("cgg_w", longest, INPUT_VDS, 1.2, 0.0) / (longest * 1e-6) / 1e-6
    mismatch = look.mismatch()
    point["avt"] = {"nmos": mismatch[kit["devices"][n_model]["spice"]], "pmos": mismatch[kit["devices"][p_model]["spice"]]}
    point["c_gn"], point["c_gp"] = c_gn, c_gp
    point["gm_sink"] = sink_mean["gm"]
    point["gm_id_sink"] = sink_mean["gm_id"]
    point["eps_sink"] = sink_mean["eps"]

    # leakage onto the floating gates in the hold, each in its worst sense
    leaks = hold_leaks(point, case, kit, look, sizes, vref)
    point["leak_pa"] = {role: value * 1e12 for role, value in leaks.items()}
    i_gn, i_gp = leaks["sw_az_n"] + leaks["sw_az_p"], leaks["sw_bp_n"] + leaks["sw_bp_p"]
    point["drift_gn_mv_per_us"] = 1e-3 * abs(eq.leak_drift(network, n["gm"], p["gm"], rout, i_gn=i_gn))
    point["drift_gp_mv_per_us"] = 1e-3 * abs(eq.leak_drift(network, n["gm"], p["gm"], rout, i_gp=i_gp))
    point["drift_mv_per_us"] = point["drift_gn_mv_per_us"] + point["drift_gp_mv_per_us"]
    return point


def case_vpix(case, kit):
    return dict(case.settings).get("vpix", kit["sizing"]["pixel"]["supply"])


# ------------------------------------------------------------------
# Row figures
# ------------------------------------------------------------------

def _settling(point, bias):
    vref = bias["vref"]
    travel = vref - point["v_az"]
    drift = point["drift_mv_per_us"] * 1e3
    dark = eq.single_pole_settling(point["tau"], travel, BAND, drift=drift, hold=HOLD)
    full = eq.two_pole_settling(point["tau"], point["tau_column"], -point["gain"] * STEP, travel, BAND, span=HOLD,
                                drift=drift)
    return dark * 1e9, full * 1e9


def _auto_zero(point):
    """The column falls early in phi1 of a full-scale period, so x dips and the NMOS
    gate follows it through Ccn. Returns the voltage across the auto-zero switch at its
    opening, and the gain error of the gate error left between the two openings."""
    network, cx = point["network"], point["cx"]
    gate_dip = STEP * network["cs"] / cx * network["ccn"] / point["c_gn"]
    tau_x = point["switch_tau"]["x"]
    tracking = eq.az_tracking(gate_dip, tau_x, point["switch_ohm"]["az"] * point["c_gn"], AZ)
    error = eq.az_gap_error(gate_dip, tau_x, AZ, PHI1)
    share = point["gm_n"] / (point["gm_n"] + point["gm_p"])
    return tracking, 100 * error * share * cx / network["cf"] / (GAIN * STEP)


def _noise_uv(point, kit):
    """Input-referred rms of one CDS sample from the sampled terms of Table 9."""
    temp = point.case.temp
    network, cx = point["network"], point["cx"]
    cs = network["cs"]
    g_m = point["gm_n"] + point["gm_p"]
    share_n, share_p = point["gm_n"] / g_m, point["gm_p"] / g_m
    eps = (point["eps_n"] * point["gm_n"] + point["eps_p"] * point["gm_p"]) / g_m
    # The auto-zero switch's noise divides between gn and out, which it joins
    # while the loop is far slower than the switch, so gn keeps the out share.
    out = LOAD + kit["sizing"]["wiring"]["out_ground"] * 1e-15
    # gn keeps x's level at the auto-zero opening, so only the change of x's
    # noise over the gap before the x switch opens reaches the output.
    gap = 2 * (1 - math.exp(-(PHI1 - AZ) / point["switch_tau"]["x"]))
    # In auto-zero the inverter's own noise is sampled onto gn through the
    # loop that the NMOS closes, over gn and out together.
    loop = (point["eps_n"] * point["gm_n"] + point["eps_p"] * point["gm_p"]) / point["gm_n"]
    auto_zero = eq.ktc_rms(out + point["c_gn"], temp) * math.sqrt(loop) * share_n * cx / cs
    transfer = math.sqrt(eq.sampled_thermal(g_m, eps, temp, point["beta"], point["load_eff"])) / GAIN
    terms = {
        "x_switch": eq.ktc_rms(cx, temp) * math.sqrt(gap) * share_n * cx / cs,
        "az_switch": eq.ktc_rms(point["c_gn"], temp) * math.sqrt(out / (out + point["c_gn"])) * share_n * cx / cs,
        "vbp_switch": eq.ktc_rms(point["c_gp"], temp) * share_p * cx / cs,
        "rst_switch": eq.ktc_rms(network["cf"], temp) / GAIN,
        "inverter": math.hypot(auto_zero, transfer),
    }
    # The sink's current noise reaches the column through the follower, sampled
    # twice and uncorrelated between the two samples.
    sink = 4 * eq.BOLTZMANN * eq.kelvin(temp) * point["eps_sink"] * point["gm_sink"]
    terms["column_source"] = math.sqrt(2 * sink / point["gm_follower"] ** 2 * point["gm_follower"]
                                       / (4 * point["column_cap"]))
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return total * 1e6, {key: value * 1e6 for key, value in terms.items()}


def _offset_mv(point, kit, design):
    """Sigma of the input-referred offset from the threshold mismatch of the switches
    whose channel charge lands on x and on the gates when they open."""
    sizes = design["sizes"]
    network, cx = point["network"], point["cx"]
    g_m = point["gm_n"] + point["gm_p"]

    def charge(role):
        """Half the channel charge's spread goes each way when the switch opens."""
        size = sizes[role]
        avt = point["avt"][kit["devices"][size["model"]]["kind"]] * 1e-3 * 1e-6
        area = size["w"] * size["l"] * size["fingers"] * 1e-12
        return 0.5 * point["cox"] * avt * math.sqrt(area)

    terms = {
        "x_switch": charge("sw_x") / network["cs"],
        "az_switch": math.hypot(charge("sw_az_n"), charge("sw_az_p")) / point["c_gn"]
                     * point["gm_n"] / g_m * cx / network["cs"],
        "vbp_switch": math.hypot(charge("sw_bp_n"), charge("sw_bp_p")) / point["c_gp"]
                      * point["gm_p"] / g_m * cx / network["cs"],
        "rst_switch": charge("sw_rst") / network["cf"] / GAIN,
    }
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return total * 1e3, {key: value * 1e3 for key, value in terms.items()}


def _psrr_terms(point):
    """Input-referred change per volt of supply at the ripple frequency. The switch
    charge follows the supply level and is not cancelled by the auto-zero. The
    supply's change between the end of auto-zero and the output read moves the
    inverter's trip point by the PMOS share of gm, in quadrature with it."""
    share = point["gm_p"] / (point["gm_n"] + point["gm_p"])
    return {"switch_charge": abs(point["out_per_vdd"]) / GAIN,
            "trip_point": 2 * math.pi * RIPPLE_HZ * READ_SPAN * share}


def _psrr_db(point, bias):
    terms = _psrr_terms(point)
    return -20 * math.log10(math.hypot(terms["switch_charge"], terms["trip_point"]))


def _area_um2(design, kit, pitch):
    """Slice height from the capacitor stack and the transistor rows at the pitch."""
    area = kit["sizing"]["area"]
    stack = sum(design["units"].values()) * area["cap_pitch_um"]
    rows = 0.0
    for role, size in design["sizes"].items():
        per_row = max(1, int((pitch - 2.0) // (size["l"] + area["finger_extra_um"])))
        rows += math.ceil(size["fingers"] / per_row) * (size["w"] + area["row_overhead_um"])
    rows += 4 * area["tap_row_um"]
    return pitch * (stack + rows)


def _mirror_spread(design, point, kit):
    """Relative sigma of the inverter and column currents from the threshold mismatch
    of each mirror against its reference."""
    sizing = kit["sizing"]
    reference = sizing["reference_units"]
    spread = {}
    for role, unit, gm_id in (("inv_p", sizing["unit_p"], point["gm_id_p"]),
                              ("src_col", sizing["unit_n"], point["gm_id_sink"])):
        size = design["sizes"][role]
        kind = kit["devices"][size["model"]]["kind"]
        area = unit["w"] * unit["l"]
        sigma_vt = point["avt"][kind] * 1e-3 * math.sqrt(1 / (size["fingers"] * area) + 1 / (reference * area))
        spread[role] = gm_id * sigma_vt
    # the PMOS reference carries ibias through an NMOS mirror of equal references
    unit = sizing["unit_n"]
    sigma_vt = point["avt"]["nmos"] * 1e-3 * math.sqrt(2 / (reference * unit["w"] * unit["l"]))
    spread["inv_p"] = math.hypot(spread["inv_p"], point["gm_id_sink"] * sigma_vt)
    return spread


def expected_maximum(samples):
    """Mean of the largest of N standard normal draws (Blom's approximation)."""
    from scipy.stats import norm
    return float(norm.ppf((samples - 0.375) / (samples + 0.25)))


def figures(design, point, kit, bias, pitch):
    """Every figure the benches print that a row of the specification reads."""
    dark, full = _settling(point, bias)
    static = eq.gain_error_pct(point["gain"])
    # At the end of phi2 the full-scale period has made only part of its step.
    made = eq.two_pole_step(point["tau"], point["tau_column"], PHI2)
    end = eq.gain_error_pct(point["gain"] * made)
    tracking, switch = _auto_zero(point)
    noise, noise_terms = _noise_uv(point, kit)
    offset, offset_terms = _offset_mv(point, kit, design)
    idd = (point["inverter_ua"] + point["column_ua"] + point["bias_ua"] + point["gate_charge_ua"]
           + point["output_charge_ua"])
    result = {
        "step.gain_error_pct": max(static, end) + switch,
        "step.settle_dark_ns": dark,
        "step.settle_full_ns": full,
        "step.settle_ns": max(dark, full),
        "step.idd_ua": idd,
        "step.sink_headroom_mv": (point["column_low"] - point["sink_vdsat"]) * 1e3,
        "noise.vn_in_uv": noise,
        "offset.vos_mv": offset,
        "psrr.psrr_db": _psrr_db(point, bias),
        "$slice.width_um": pitch,
        "$slice.area_um2": _area_um2(design, kit, pitch),
    }
    spread = _mirror_spread(design, point, kit)
    sigma_idd = math.hypot(point["inverter_ua"] * spread["inv_p"], point["column_ua"] * spread["src_col"])
    result["step.idd_ua:sigma"] = sigma_idd
    # settling scales as 1/gm, and gm with the inverter current
    result["step.settle_ns:sigma"] = result["step.settle_ns"] * spread["inv_p"]
    result["step.gain_error_pct:sigma"] = 0.0
    result["array_step.gain_error_pct"] = result["step.gain_error_pct"]
    result["array_step.settle_ns"] = result["step.settle_ns"]
    result["array_step.idd_ua"] = idd
    result["array_noise.vn_in_uv"] = noise
    result["array_offset.vos_sigma_mv"] = offset
    inputs = {
        "gain_static_pct": static, "gain_end_pct": end, "gain_switch_pct": switch, "az_tracking_mv": tracking * 1e3, "noise_terms_uv": noise_terms,
        "offset_terms_mv": offset_terms,
        "psrr_terms": _psrr_terms(point), "psrr_out_per_vdd": dict(point["supply_out_per_vdd"]),
        "idd_terms_ua": {key: point[key] for key in ("inverter_ua", "column_ua", "bias_ua", "gate_charge_ua",
                                                     "output_charge_ua")},
    }
    return result, inputs


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

TRACKING_LIMIT = 0.020    # V across the auto-zero switch at its opening
X_RESIDUAL     = 0.020    # V of the column's fall left on x at the end of phi1
AZ_RINGING     = 0.20     # share of the auto-zero loop's ringing left when it opens
SWITCH_SETTLING = 1e-3    # share of a step left on a switched node at the end of its phase
HOLD_DRIFT     = 0.1      # share of the settling band that each gate's leakage may move the output in the hold


@dataclass
class Evaluation:
    design: dict
    figures: dict            # case name: {figure: value}
    inputs: dict             # case name: {name: value}
    failures: list           # (row, case, value, bound)

    @property
    def passed(self):
        return not self.failures

    def current(self):
        return max(values["step.idd_ua"] for values in self.figures.values())


def shortfall(result):
    """How far a design falls short: its count of failed row cases, then the worst
    ratio of a failed value to its bound, so that of two designs that miss as
    many cases the nearer one is kept."""
    worst = 0.0
    for _, _, value, bound in result.failures:
        value, bound = abs(float(value)), abs(float(bound))
        if bound > 0 and value > 0:
            worst = max(worst, value / bound, bound / value)
    return len(result.failures), worst


def _bound(row, margin):
    if row.high is not None:
        return "max", row.high * (1 - margin)
    return "min", row.low * (1 + margin) if row.low > 0 else row.low


def evaluate(design, context, cases=None, rows=None, switches=True, strict=1.0):
    kit, spec, look, bias, pitch, margins = (context[key] for key in ("kit", "spec", "look", "bias", "pitch", "margins"))
    rows = [row for row in (rows or spec.rows) if not row.stretch]
    wanted = cases or spec.all_cases()
    figures, inputs, failures = {}, {}, []
    for case in wanted:
        point = operating_point(design, case, kit, look, bias)
        values, extra = figures_of(design, point, kit, bias, pitch)
        figures[case.name], inputs[case.name] = values, extra
        if not switches:
            continue
        tracking = extra["az_tracking_mv"] * 1e-3
        if tracking > TRACKING_LIMIT * strict:
            failures.append(("auto-zero tracking", case.name, tracking, TRACKING_LIMIT))
        # The auto-zero loop is the inverter into C_L and the switch into the gate;
        # with R_az*C_gn above a quarter of C_L/gm it rings, decaying as 2*R_az*C_gn.
        ringing = math.exp(-AZ / (2 * point["switch_tau"]["az"]))
        extra["az_ringing"] = ringing
        if ringing > AZ_RINGING * strict:
            failures.append(("auto-zero ringing", case.name, ringing, AZ_RINGING))
        residual = STEP * point["network"]["cs"] / point["cx"] * math.exp(-PHI1 / point["switch_tau"]["x"])
        extra["x_residual_mv"] = residual * 1e3
        if residual > X_RESIDUAL * strict:
            failures.append(("x residual", case.name, residual, X_RESIDUAL))
        for gate, criterion in (("gn", "hold drift gn"), ("gp", "hold drift gp")):
            moved = point[f"drift_{gate}_mv_per_us"] * 1e-3 * HOLD * 1e6
            if moved > HOLD_DRIFT * BAND * strict:
                failures.append((criterion, case.name, moved, HOLD_DRIFT * BAND))
        for name in ("bp", "rst", "f2"):
            limit = point["switch_phase"][name] / math.log(1 / SWITCH_SETTLING) * strict
            if point["switch_tau"][name] > limit:
                failures.append((f"switch {name}", case.name, point["switch_tau"][name], limit))
    names = {case.name for case in wanted}
    for row in rows:
        keys = [key for key in margins if row.name == key or row.name.startswith(key + "_")]
        margin = margins[max(keys, key=len)] if keys else 0.0
        kind, bound = _bound(row, margin)
        for case in spec.cases(row):
            if case.name not in names or row.figure not in figures[case.name]:
                continue
            value = figures[case.name][row.figure]
            if row.samples and not row.statistic and f"{row.figure}:sigma" in figures[case.name]:
                value += expected_maximum(row.samples) * figures[case.name][f"{row.figure}:sigma"]
            if (kind == "max" and value > bound) or (kind == "min" and value < bound):
                failures.append((row.name, case.name, value, bound))
    return Evaluation(design, figures, inputs, failures)


figures_of = figures


def _with(design, role=None, **changes):
    result = copy.deepcopy(design)
    if role:
        result["sizes"][role].update(changes)
    else:
        result.update(changes)
    return result


def _start(kit, topology):
    sizing = kit["sizing"]
    unit_p, unit_n = sizing["unit_p"], sizing["unit_n"]
    n_model, p_model = sizing["inverter_n"], sizing["inverter_p"]
    switch_l = sizing["switch_l"]
    widest = max(sizing["switch_w"])
    hold_l = min(sizing.get("hold_switch_l", [switch_l]))

    def mos(model, w, l, fingers=1):
        return {"model": model, "w": w, "l": l, "fingers": fingers}

    sizes = {
        "inv_n":   mos(n_model, 4.0, 1.0),
        "inv_p":   mos(unit_p["model"], unit_p["w"], unit_p["l"], 12),
        "sw_az_n": mos(n_model, widest, hold_l, 2),
        "sw_az_p": mos(p_model, widest, hold_l, 2),
        "sw_bp_n": mos(n_model, widest, hold_l),
        "sw_bp_p": mos(p_model, widest, hold_l),
        "sw_x":    mos(p_model, widest, switch_l, 2),
        "sw_rst":  mos(p_model, widest, switch_l),
        "sw_f2_n": mos(n_model, widest, switch_l),
        "sw_f2_p": mos(p_model, widest, switch_l),
        "src_col": mos(unit_n["model"], unit_n["w"], unit_n["l"], 8),
    }
    if topology == "cascode":
        cascode = sizing["cascode"]
        sizes["cas_n"] = mos(n_model, cascode["w"], cascode["l"])
        sizes["cas_p"] = mos(p_model, cascode["w"], cascode["l"])
    return {"topology": topology, "units": {"cf": 2, "cs": 4, "ccn": 8, "ccp": 8}, "sizes": sizes}


def _smallest(designs, context, cases, rows=None, switches=True):
    """The first design of the list that meets every row at the cases given."""
    tried = []
    for design in designs:
        result = evaluate(design, context, cases, rows, switches)
        tried.append(result)
        if result.passed:
            return result, tried
    return None, tried


def _units(design, cf, cc):
    return _with(design, units={"cf": cf, "cs": 2 * cf, "ccn": cc, "ccp": cc})


def _rows(spec, *names):
    return [row for row in spec.rows if row.name in names]


def choose_switch(design, context, cases, roles, criteria, lengths=None):
    """The size of least gate area, one for every role given, that meets the criteria
    at every case; None when even the widest misses. The lengths default to the kit's
    switch length alone."""
    sizing = context["kit"]["sizing"]
    lengths = lengths or [sizing["switch_l"]]
    options = sorted(((w, fingers, l) for w in sizing["switch_w"] for fingers in sizing["switch_fingers"]
                      for l in lengths), key=lambda size: (size[0] * size[1] * size[2], size[1], size[2]))
    for w, fingers, l in options:
        trial = design
        for role in roles:
            trial = _with(trial, role, w=w, fingers=fingers, l=l)
        # Sized to 80 % of each limit, so that the currents chosen later keep them.
        failures = evaluate(trial, context, cases, [], strict=0.8).failures
        if not any(failure[0] in criteria for failure in failures):
            return trial
    return None


def _inverter(design, context, cases, log, topology):
    """Of the inverter NMOS sizes that keep the gain row, the fastest; with none, the
    one of least gain error."""
    kit, spec = context["kit"], context["spec"]
    sizing = kit["sizing"]
    options = [_with(design, "inv_n", w=w, l=l) for l in sizing["inverter_l"] for w in sizing["inverter_w"]]
    results = [evaluate(option, context, cases, _rows(spec, "gain_error"), switches=False) for option in options]
    passed = [result for result in results if result.passed]
    if passed:
        best = min(passed, key=lambda result: max(values["step.settle_ns"] for values in result.figures.values()))
    else:
        best = min(results, key=lambda result: max(values["step.gain_error_pct"] for values in result.figures.values()))
        log(f"{topology}: no inverter NMOS meets the gain error row")
    return best.design, bool(passed)


def search(context, topology, log):
    """The inverter NMOS, then the capacitors, then the switches, then the currents,
    each the smallest that meets the rows it bears on at every case. Returns the
    evaluation of the design and whether it meets every row."""
    kit, spec = context["kit"], context["spec"]
    sizing = kit["sizing"]
    cases = spec.all_cases()
    design, _ = _inverter(_start(kit, topology), context, cases, log, topology)

    # capacitors, smallest total first
    pairs = sorted(((cf, cc) for cf in sizing["cap_units"]["cf"] for cc in sizing["cap_units"]["cc"]),
                   key=lambda pair: (3 * pair[0] + 2 * pair[1], pair[0]))
    found, tried = _smallest([_units(design, cf, cc) for cf, cc in pairs], context, cases,
                             _rows(spec, "gain_error", "noise"), switches=False)
    met = found is not None
    if not met:
        log(f"{topology}: no capacitor units meet gain error and noise")
        found = min(tried, key=shortfall)
    design = found.design
    log(f"{topology}: cf {design['units']['cf']}, cs {design['units']['cs']}, cc {design['units']['ccn']} units")

    design, inverter_met = _inverter(design, context, cases, log, topology)
    met = met and inverter_met
    log(f"{topology}: inverter NMOS {design['sizes']['inv_n']['w']:g}/{design['sizes']['inv_n']['l']:g} um")

    # switches, narrowest first, each against its own criterion
    # The auto-zero and bias switches hold floating gates in phi2, so their
    # lengths are open as well, for the leakage of the hold.
    hold = sizing.get("hold_switch_l", [sizing["switch_l"]])
    groups = [(("sw_x",), ("x residual",), None),
              (("sw_az_n", "sw_az_p"), ("auto-zero tracking", "auto-zero ringing", "hold drift gn"), hold),
              (("sw_bp_n", "sw_bp_p"), ("switch bp", "hold drift gp"), hold), (("sw_rst",), ("switch rst",), None),
              (("sw_f2_n", "sw_f2_p"), ("switch f2",), None)]
    for roles, criterion, lengths in groups:
        chosen = choose_switch(design, context, cases, roles, criterion, lengths)
        if chosen is None:
            log(f"{topology}: no switch size meets {' and '.join(criterion)}")
            met = False
        else:
            design = chosen
    log(f"{topology}: switches " + ", ".join(f"{role} {_width(design['sizes'][role]):g}/{design['sizes'][role]['l']:g}"
                                              for role in design["sizes"] if role.startswith("sw_")))

    # currents, smallest total first
    # The bias edge's reference branches must draw at most an eighth of what they bias.
    least = sizing.get("mirror_ratio_min", 8)
    pinned = context.get("inverter_units")
    inverter = [pinned] if pinned else range(least, 21)
    if pinned:
        log(f"{topology}: inverter held at {pinned} units by the configuration")
    options = sorted(((p, n) for p in inverter for n in range(least, 13)),
                     key=lambda pair: (pair[0] + pair[1], pair[0]))
    # Without a design that keeps every margin, one that meets every limit
    # comes first, so that a margin missed in many cases never outweighs a
    # limit missed in one.
    bare = dict(context, margins={})
    best, best_key = None, None
    for p, n in options:
        trial = _with(_with(design, "inv_p", fingers=p), "src_col", fingers=n)
        result = evaluate(trial, context, cases)
        if result.passed:
            log(f"{topology}: inverter {p} units, column sink {n} units of ibias")
            return result, met
        key = (len(evaluate(trial, bare, cases).failures), *shortfall(result))
        if best is None or key < best_key:
            best, best_key = result, key
    log(f"{topology}: no current meets every row; kept the design with fewest failures, "
        f"{best_key[0]} of them past the limits themselves")
    return best, False


# ------------------------------------------------------------------
# Design record
# ------------------------------------------------------------------

NO_PREDICTION = {
    "dark_drift": "the pixel bench's linear photodiode capacitor has no leakage in the equations",
    "zdomain_error": "a check of the integrator's samples against the finite-gain form, not a figure of the design",
    "startup_periods": "power-on from 0 V on the bench bias edge, whose line charging the equations do not model",
}
for _case in ("x", "az", "vbp", "rst", "held"):
    NO_PREDICTION[f"noise_method_{_case}"] = "a check of the noise sources against kT/C or .noise, not a figure of the design"
for _term in ("x", "az", "vbp", "rst", "inverter", "column", "rst_ss_hot"):
    NO_PREDICTION[f"noise_term_{_term}"] = "a noise term measured over the sizing's own term, so it is the comparison itself"
for _level in ("124n", "1u12"):
    NO_PREDICTION[f"bright_pixel_{_level}"] = "a pixel lit past full scale, which the slice's equations do not cover"


def _where(spec, row, case, slice_name):
    if row.figure.startswith("$slice."):
        return f"the bounding box of {slice_name}"
    if row.samples:
        return f"{case.name} samples"
    return case.name


AMPLIFIER = ("inv_n", "inv_p", "cas_n", "cas_p")


def halved(design, kit):
    """The design with L of every amplifier device halved, each held at its kit's
    shortest length."""
    result = copy.deepcopy(design)
    for role in AMPLIFIER:
        if role in result["sizes"]:
            size = result["sizes"][role]
            if size["model"] not in kit["devices"]:
                raise BedcolError(f"kit '{kit['name']}' has no device '{size['model']}' for {role}")
            size["l"] = max(size["l"] / 2, kit["devices"][size["model"]]["l_min"])
    return result


def _topology_reason(results, met, chosen):
    worst = {topology: max(values["step.gain_error_pct"] for values in results[topology].figures.values())
             for topology in results}
    current = {topology: results[topology].current() for topology in results}
    words = []
    for topology in ("plain", "cascode"):
        state = "meets every row" if met[topology] else f"misses {len(results[topology].failures)} row cases"
        words.append(f"{topology} {state}, gain error up to {worst[topology]:.2f} %, "
                     f"supply current up to {current[topology]:.2f} uA")
    return f"{chosen} chosen: " + "; ".join(words)


def record(config, root=".", log=print):
    """Size the slice and write build/NAME/design.json."""
    from bedcol import __name__ as package
    kit = config.kit
    spec = spec_file.load(config.kit_name, root)
    margins = dict(DEFAULT_MARGINS, **config.margins)
    context = {"kit": kit, "spec": spec, "look": Tables(config.kit_name, root), "bias": config.bias,
               "pitch": config.pitch_um, "margins": margins, "inverter_units": config.inverter_units}
    results, logs, met = {}, {}, {}
    for topology in ("plain", "cascode"):
        lines = []
        results[topology], met[topology] = search(context, topology, lines.append)
        logs[topology] = lines
        for line in lines:
            log(line)
    passing = [topology for topology in ("plain", "cascode") if met[topology]]
    if passing:
        chosen = min(passing, key=lambda topology: results[topology].current())
    else:
        chosen = min(("plain", "cascode"), key=lambda topology: len(results[topology].failures))
        log(f"no design meets every row with the margins; kept the {chosen} design with fewest failures")
    design = results[chosen].design
    full = evaluate(design, context)
    short = halved(design, kit)
    halved_result = evaluate(short, context, rows=[])

    predictions = []
    slice_name = "col_slice"
    for row in spec.rows:
        if row.name in NO_PREDICTION:
            continue
        seen = set()
        for case in spec.cases(row):
            # a sample row without corners runs at the typical corner only
            if row.samples and not row.corners and case.corner != spec.corners[0]:
                continue
            where = _where(spec, row, case, slice_name)
            if where in seen or row.figure not in full.figures[case.name]:
                continue
            seen.add(where)
            value = float(full.figures[case.name][row.figure])
            if row.samples and not row.statistic and f"{row.figure}:sigma" in full.figures[case.name]:
                value = float(full.figures[case.name][row.figure])
            entry = {"row": row.name, "figure": row.figure, "where": where, "value": value,
                     "limit": {"max": row.high} if row.high is not None else {"min": row.low},
                     "case": case.name}
            if row.samples:
                entry["statistic"] = row.statistic
            predictions.append(entry)

    cases = {}
    for case in spec.all_cases():
        point = operating_point(design, case, kit, context["look"], config.bias)
        values = {key: value for key, value in point.values.items() if isinstance(value, (int, float))}
        values["network_ff"] = {key: value * 1e15 for key, value in point["network"].items()}
        values["switch_ohm"] = point["switch_ohm"]
        values["switch_tau_ns"] = {key: value * 1e9 for key, value in point["switch_tau"].items()}
        values["leak_pa"] = point["leak_pa"]
        values["supply_charge_fc"] = point["supply_charge_fc"]
        values.update(full.inputs[case.name])
        cases[case.name] = _plain(values)

    gain_clean = {name: float(values["step.gain_error_pct"]) for name, values in full.figures.items()}
    gain_halved = {name: float(values["step.gain_error_pct"]) for name, values in halved_result.figures.items()}
    result = {
        "generator": "bedcol/sizing.py",
        "command": f"bedcol size {config.path}",
        "kit": config.kit_name,
        "config": str(config.path),
        "margins": margins,
        "topology": design["topology"],
        "why": _topology_reason(results, met, chosen),
        "meets_every_row": bool(passing),
        "log": logs,
        "slice": design,
        "predictions": predictions,
        "no_prediction": NO_PREDICTION,
        "failures": [list(map(str, failure)) for failure in full.failures],
        "cases": cases,
        "halved_l": {
            "l_um": {role: short["sizes"][role]["l"] for role in AMPLIFIER if role in short["sizes"]},
            "gain_error_pct": gain_halved,
            "clean_gain_error_pct": gain_clean,
            "worst_pct": max(gain_halved.values()),
            "supply_current_ua": {name: float(values["step.idd_ua"]) for name, values in halved_result.figures.items()},
            "fails_gain_error": max(gain_halved.values()) > 5,
        },
    }
    return result


PREDICTED = (("step.gain_error_pct", "gain error (%)"), ("step.settle_ns", "settling (ns)"),
             ("step.idd_ua", "supply current (uA)"), ("noise.vn_in_uv", "noise (uV)"),
             ("$slice.area_um2", "area (um2)"))


def predict(config, path, root="."):
    """The predicted figures of the slice in a design record at each locked corner,
    from the present tables and equations, without a search."""
    try:
        saved = json.loads(Path(path).read_text())
        design, kit_name = saved["slice"], saved["kit"]
        design["sizes"], design["units"], design["topology"]
    except (OSError, ValueError, KeyError, TypeError):
        raise BedcolError(f"{path}: not a design record") from None
    if kit_name != config.kit_name:
        raise BedcolError(f"{path}: a design record of kit '{kit_name}', not '{config.kit_name}'")
    spec = spec_file.load(config.kit_name, root)
    context = {"kit": config.kit, "spec": spec, "look": Tables(config.kit_name, root), "bias": config.bias,
               "pitch": config.pitch_um, "margins": {}}
    cases = [spec_file.Case(corner, corner.temp, corner.vdd) for corner in spec.corners]
    try:
        result = evaluate(design, context, cases, rows=[], switches=False)
    except (KeyError, TypeError):
        raise BedcolError(f"{path}: the design record lacks a size or unit") from None
    return {name: {figure: float(values[figure]) for figure, _ in PREDICTED} for name, values in result.figures.items()}


def predicted_table(figures):
    lines = [f"{'corner':10s}" + "".join(f"{label:>22s}" for _, label in PREDICTED)]
    for name, values in figures.items():
        lines.append(f"{name:10s}" + "".join(f"{values[figure]:22.4g}" for figure, _ in PREDICTED))
    return "\n".join(lines)


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if hasattr(value, "item"):
        return value.item()
    return value


def choices(result):
    """A short table of the sizes chosen."""
    design = result["slice"]
    lines = [f"topology {design['topology']}: {result['why']}",
             f"{'role':10s} {'model':10s} {'w (um)':>7s} {'l (um)':>7s} {'fingers':>7s}"]
    for role, size in design["sizes"].items():
        lines.append(f"{role:10s} {size['model']:10s} {size['w']:7.3g} {size['l']:7.3g} {size['fingers']:7d}")
    units = design["units"]
    lines.append("capacitor units: " + ", ".join(f"{name} {count}" for name, count in units.items()))
    lengths = ", ".join(f"{role} {length:g}" for role, length in result["halved_l"]["l_um"].items())
    lines.append(f"amplifier L halved ({lengths} um): gain error up to {result['halved_l']['worst_pct']:.2f} %")
    return "\n".join(lines)


def write(config, root=".", log=print):
    result = record(config, root, log)
    path = Path(root) / "build" / config.name / "design.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(_plain(result), indent=1) + "\n")
    return path, result
