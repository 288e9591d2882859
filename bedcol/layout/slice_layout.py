# ==================================================================
# slice_layout.py  Column slice layout from the device list
# ==================================================================

from collections import defaultdict
from dataclasses import dataclass, field

from bedcol import BedcolError, slice as slice_devices
from bedcol.layout.canvas import Canvas, Rules, nm, snap
from bedcol.layout.devices import Gate, Strip, mim_unit, tap_strip

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Rows from the track band upward. A MOS row names the pin strapped on its lower side and
# the side of its gate contact; a pair is two roles in series, the lower one's source down.
# The order keeps the straps of out and fo away from those of gn, gp and x.
ROWS = [
    ("tap",  "vss"),
    ("mos",  "sw_f2_n", "source", "bottom"),
    ("mos",  "src_col", "drain",  "top"),
    ("mos",  "sw_bp_n", "source", "bottom"),
    ("pair", "inv_n",   "cas_n"),
    ("mos",  "sw_az_n", "source", "bottom"),
    ("tap",  "vss"),
    ("tap",  "vdd"),
    ("pair", "inv_p",   "cas_p"),
    ("mos",  "sw_f2_p", "source", "bottom"),
    ("mos",  "sw_az_p", "source", "bottom"),
    ("mos",  "sw_rst",  "drain",  "top"),
    ("mos",  "sw_x",    "source", "bottom"),
    ("mos",  "sw_bp_p", "drain",  "top"),
    ("tap",  "vdd"),
]

# Capacitor groups from the transistors upward, with the side of their trunk.
CAPACITORS = [("cf", "right"), ("cs", "right"), ("ccn", "left"), ("ccp", "left")]

# Trunk lanes fixed to the cell's sides: (net, lane counted from that side).
LEFT_LANES = {"gp": 0, "gn": 1, "x": 2}
RIGHT_LANES = {"col": 0, "fo": 1, "out": 2}

# Order of the other trunks from left to right; vss and vdd flank them as shields.
MIDDLE_LANES = ["vss", "vbn", "vcn", "nc", "phi1e", "phi1", "phi2", "vbp", "vref", "rst_b",
                "phi2_b", "phi1_b", "phi1e_b", "pc", "vcp", "vdd"]

SUPPLIES = ("vss", "vdd")

LANE_PITCH = 400         # nm, met2 trunk 260 wide with via1 landings
LANE_FIRST = 200
# Diffusion keeps this far from the cell sides: PMOS sits inside the inset nwell, NMOS only
# needs its implant and lvtn bands to stay half their spacing from the edge.
ROW_MARGIN = {"n": 400, "p": 850}
TAP_REACH = 10000        # most diffusion height from the last tap of its well, well inside latch-up
CAP_MARGIN = LANE_FIRST + 2 * LANE_PITCH   # beside the capacitors: two trunk lanes and the via2 tabs
SHIELD_OVERLAP = 400     # shield beyond the plates whose trunks it covers
VIA_OFFSET = 15          # via2 off its lane centre, toward the capacitors
TRACK_WIDTH = 300
SUPPLY_WIDTH = 500
VIA_PAD = 185            # half height of a met2 landing for via2
PAD = 250                # half size of the met3 pads and tabs


@dataclass
class Row:
    kind: str            # "tap" or "mos"
    well: str            # "n" for NMOS and substrate taps, "p" for PMOS and well taps
    strip: Strip = None
    net: str = ""
    below: int = 0
    above: int = 0
    height: int = 0
    y: int = 0           # diffusion bottom, set when placed
    roles: list = field(default_factory=list)


# ------------------------------------------------------------------
# Devices to strips
# ------------------------------------------------------------------

def _roles(config, devices):
    found = {}
    for device in devices:
        if device.kind == "mim":
            continue
        entry = found.setdefault(device.role, {"count": 0, "device": device})
        entry["count"] += 1
    result = {}
    for role, entry in found.items():
        device = entry["device"]
        spice = config.kit["devices"][device.model]["spice"]
        result[role] = {"fingers": entry["count"], "w": nm(device.w), "l": nm(device.l),
                        "kind": device.kind, "lvt": spice.endswith("_lvt"), "model": device.model,
                        "drain": device.pins[0], "gate": device.pins[1], "source": device.pins[2]}
    return result


def _split(strip, rules, room):
    """Cut a strip into rows of as many units as fit the room."""
    fits = 0
    while fits < strip.units:
        trial = Strip(strip.kind, strip.lvt, strip.width, strip.gates, strip.ends, strip.sides, fits + 1)
        if trial.length(rules) > room:
            break
        fits += 1
    if fits == 0:
        raise BedcolError(f"{'+'.join(strip.roles)} does not fit the slice width")
    strips, left = [], strip.units
    while left:
        units = min(fits, left)
        strips.append(Strip(strip.kind, strip.lvt, strip.width, strip.gates, strip.ends, strip.sides, units, strip.roles))
        left -= units
    return strips


def _well(strip):
    return "n" if strip.kind == "nmos" else "p"


def _single(role, entry, down, gate_side):
    up = "drain" if down == "source" else "source"
    gate = Gate(entry["gate"], entry["l"], gate_side, role)
    return Strip(entry["kind"], entry["lvt"], entry["w"], [gate], (entry[down], entry[up]),
                 ("bottom", "top"), entry["fingers"], [role])


def _strips(spec, roles):
    """The strips of one floorplan entry, before cutting to the width."""
    if spec[0] == "mos":
        _, role, down, gate_side = spec
        return [_single(role, roles[role], down, gate_side)]
    _, lower, upper = spec
    if upper not in roles:
        return [_single(lower, roles[lower], "source", "bottom")]
    first, second = roles[lower], roles[upper]
    # Mirrored units would split the middle node into one island per unit, which LVS reads
    # as separate nets, so only single units share their diffusion.
    shared = (first["fingers"] == second["fingers"] == 1 and first["drain"] == second["source"]
              and all(first[key] == second[key] for key in ("w", "kind", "lvt")))
    if shared:
        gates = [Gate(first["gate"], first["l"], "bottom", lower), Gate(second["gate"], second["l"], "top", upper)]
        return [Strip(first["kind"], first["lvt"], first["w"], gates, (first["source"], second["drain"]),
                      ("bottom", "top"), first["fingers"], [lower, upper])]
    return [_single(lower, first, "source", "bottom"), _single(upper, second, "source", "top")]


def _rows(config, devices, rules, width):
    roles = _roles(config, devices)
    rows = []
    for spec in ROWS:
        if spec[0] == "tap":
            well = "n" if spec[1] == "vss" else "p"
            rows.append(Row("tap", well, net=spec[1], height=rules.tap_height))
            continue
        for whole in _strips(spec, roles):
            room = width - 2 * ROW_MARGIN[_well(whole)]
            for strip in _split(whole, rules, room):
                rows.append(Row("mos", _well(strip), strip,
                                below=strip.reach(rules, "bottom"), above=strip.reach(rules, "top"),
                                height=strip.width, roles=strip.roles))
    used = {role for row in rows for role in row.roles}
    missing = set(roles) - used
    if missing:
        raise BedcolError(f"the slice floorplan has no row for {', '.join(sorted(missing))}")
    return rows


# ------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------

def _lane_nets(rows):
    nets = set()
    for row in rows:
        if row.kind == "tap":
            nets.add(row.net)
        else:
            nets.update(row.strip.ends)
            nets.update(gate.net for gate in row.strip.gates)
    return nets


def _lanes(nets, width):
    lanes = {}
    for net, index in LEFT_LANES.items():
        lanes[net] = LANE_FIRST + index * LANE_PITCH
    for net, index in RIGHT_LANES.items():
        lanes[net] = width - LANE_FIRST - index * LANE_PITCH
    middle = [net for net in MIDDLE_LANES if net in nets]
    unknown = nets - set(lanes) - set(MIDDLE_LANES)
    if unknown:
        raise BedcolError(f"no trunk lane is planned for {', '.join(sorted(unknown))}")
    first = LANE_FIRST + len(LEFT_LANES) * LANE_PITCH
    last = width - LANE_FIRST - len(RIGHT_LANES) * LANE_PITCH
    for index, net in enumerate(middle):
        lanes[net] = first + index * LANE_PITCH
    if "vdd" in middle:
        lanes["vdd"] = last
    if middle and first + (len(middle) - 1) * LANE_PITCH > last:
        raise BedcolError(f"{len(middle)} trunks do not fit between the side lanes")
    return lanes


def narrowest_pitch(config):
    """The narrowest slice, in um, that the generator can draw for this configuration."""
    rules = Rules(config.kit)
    devices = slice_devices.devices(config)
    unit = config.kit["devices"]["mim"]
    needs = [nm(unit["unit_w"]) + 2 * CAP_MARGIN]

    roles = _roles(config, devices)
    for spec in ROWS:
        if spec[0] == "tap":
            continue
        for strip in _strips(spec, roles):
            one = Strip(strip.kind, strip.lvt, strip.width, strip.gates, strip.ends, strip.sides, 1)
            needs.append(one.length(rules) + 2 * ROW_MARGIN[_well(strip)])

    rows = [Row("mos", "n", strip) for spec in ROWS if spec[0] != "tap" for strip in _strips(spec, roles)]
    nets = _lane_nets(rows) | set(SUPPLIES)
    middle = len([net for net in MIDDLE_LANES if net in nets])
    sides = len(LEFT_LANES) + len(RIGHT_LANES)
    needs.append(2 * LANE_FIRST + (sides + middle - 1) * LANE_PITCH)
    return snap(max(needs), 10) / 1000


def check_pitch(config):
    narrowest = narrowest_pitch(config)
    if config.pitch_um < narrowest - 1e-9:
        raise BedcolError(f"pitch {config.pitch_um:g} um is below the narrowest slice {narrowest:g} um that can be drawn")


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

class Router:
    """Met1 straps from contacts to vertical met2 trunks, one lane per net."""

    def __init__(self, canvas, lanes):
        self.canvas = canvas
        self.lanes = lanes
        self.points = defaultdict(list)
        self.ends = {}
        self.dives = {}

    def strap(self, contacts):
        rules = self.canvas.rules
        lane = self.lanes[contacts.net]
        half = rules.via_size // 2 + rules.via_enclosure
        end = rules.mcon_size // 2 + rules.met1_mcon_end
        reach = rules.via_size // 2 + rules.via_end
        left = min(min(contacts.xs) - end, lane - reach)
        right = max(max(contacts.xs) + end, lane + reach)
        self.canvas.box("met1", left, contacts.y - half, right, contacts.y + half)
        self.via(contacts.net, contacts.y)

    def via(self, net, y):
        self.canvas.square("via", self.lanes[net], y, self.canvas.rules.via_size)
        self.points[net].append(y)

    def dive(self, net, low, high):
        """Carry a trunk on met1 between low and high, under a met2 shield laid there."""
        self.dives[net] = (low, high)

    def trunks(self):
        rules = self.canvas.rules
        half = rules.via_size // 2 + rules.via_enclosure
        reach = rules.via_size // 2 + rules.via_end
        for net, ys in self.points.items():
            low, high = min(ys) - reach, max(ys) + reach
            if net in self.ends:
                low, high = min(low, self.ends[net][0]), max(high, self.ends[net][1])
            lane = self.lanes[net]
            pieces = [(low, high)]
            if net in self.dives:
                bottom, top = self.dives[net]
                under = bottom - rules.met2_space - reach
                pieces = [(low, bottom - rules.met2_space)]
                self.canvas.square("via", lane, under, rules.via_size)
                if top < high:
                    over = top + rules.met2_space + reach
                    pieces.append((top + rules.met2_space, high))
                    self.canvas.square("via", lane, over, rules.via_size)
                    self.canvas.box("met1", lane - half, under - reach, lane + half, over + reach)
                else:
                    self.canvas.box("met1", lane - half, under - reach, lane + half, high)
            for bottom, top in pieces:
                self.canvas.box("met2", lane - half, bottom, lane + half, top)


def _band(canvas, ports, width):
    """Full-width met1 tracks for supplies, biases and phases, from the bottom edge up."""
    rules = canvas.rules
    nets = [net for net in ports if net not in ("col", "out")]
    nets = ["vss"] + [net for net in nets if net not in SUPPLIES] + ["vdd"]
    tracks = {}
    y = rules.met1_space // 2
    for net in nets:
        size = SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH
        canvas.box("met1", 0, y, width, y + size)
        canvas.label("met1", net, width // 2, y + size // 2)
        tracks[net] = (y, y + size)
        y += size + rules.met1_space
    return tracks, y


def _implant_bands(canvas, rows, width, gap):
    """Implant and threshold layers as full-width bands reaching halfway to the next row."""
    rules = canvas.rules
    margin = rules.implant_space // 2
    for index, row in enumerate(rows):
        low = row.y - row.below - gap // 2
        high = row.y + row.height + row.above + gap // 2
        if index == 0:
            low = row.y - row.below - rules.implant_enclosure
        if index == len(rows) - 1:
            high = row.y + row.height + row.above + rules.implant_enclosure
        n_type = (row.kind == "mos") == (row.well == "n")
        canvas.box("nsdm" if n_type else "psdm", margin, low, width - margin, high)
        if row.kind == "mos" and row.strip.lvt:
            canvas.box("lvtn", margin, low, width - margin, high)


def write(config, devices, path):
    check_pitch(config)
    canvas = Canvas(config.kit, "col_slice")
    rules = canvas.rules
    width = nm(config.pitch_um)
    ports = slice_devices.ports(config)

    tracks, band_top = _band(canvas, ports, width)

    rows = _rows(config, devices, rules, width)
    lanes = _lanes(_lane_nets(rows) | {"x", "gn", "gp", "fo", "col", "out"}, width)
    router = Router(canvas, lanes)

    # rows
    gap = max(rules.npc_space, rules.diff_space, rules.poly_space)
    well_gap = max(gap, rules.nwell_ptap_space + rules.nwell_tap_enclosure)
    y = band_top + gap
    placed, last_tap = [], {}
    for row in rows:
        if placed and placed[-1].well != row.well:
            y += well_gap - gap
        if row.kind == "mos" and y + row.below + row.height - last_tap.get(row.well, y) > TAP_REACH:
            tap = Row("tap", row.well, net="vss" if row.well == "n" else "vdd", height=rules.tap_height)
            tap.y = y
            placed.append(tap)
            y += tap.height + gap
        row.y = y + row.below
        placed.append(row)
        y = row.y + row.height + row.above + gap
        if row.kind == "tap":
            last_tap[row.well] = row.y
    rows = placed
    top_of_rows = y - gap

    for row in rows:
        if row.kind == "tap":
            margin = ROW_MARGIN[row.well]
            router.strap(tap_strip(canvas, row.net, margin, width - margin, row.y))
            continue
        length = row.strip.length(rules)
        x0 = snap((width - length) / 2)
        for contacts in row.strip.draw(canvas, x0, row.y, lanes):
            router.strap(contacts)

    # wells and implants
    _implant_bands(canvas, rows, width, gap)
    pmos = [row for row in rows if row.well == "p"]
    if pmos:
        inset = rules.nwell_space // 2
        low = min(row.y - row.below for row in pmos) - rules.nwell_tap_enclosure
        high = max(row.y + row.height + row.above for row in pmos) + rules.nwell_tap_enclosure
        canvas.box("nwell", inset, low, width - inset, high)

    # track band
    for net, (low, high) in tracks.items():
        if net in router.points:
            router.via(net, (low + high) // 2)
    router.ends["out"] = (0, 0)

    # top plate contact
    x_y = top_of_rows + gap + PAD
    _via_stack(canvas, lanes["x"] + VIA_OFFSET, x_y, lanes["x"], top=True)
    router.points["x"].append(x_y)

    # capacitors
    height, shield = _capacitors(canvas, config, devices, lanes, router, x_y, width)

    # shields over the trunks that pass plates of other nets, tied to the top well tap by a
    # met1 riser between the x and vss lanes
    if shield:
        low, high = shield
        half = rules.via_size // 2 + rules.via_enclosure
        edge = rules.met2_space // 2
        riser = lanes["x"] + LANE_PITCH // 2 + 100
        tap = rows[-1]
        strap_y = tap.y + tap.height // 2
        reach = rules.via_size // 2 + rules.via_end
        canvas.box("met2", edge, low, riser + reach, high)
        canvas.box("met1", riser - half, strap_y - half, riser + half, low + half + reach)
        canvas.square("via", riser, low + half, rules.via_size)
        for net in ("gn", "gp"):
            router.dive(net, low, high)
        bridge = high - SHIELD_OVERLAP
        inner = lanes["fo"] - LANE_PITCH // 2 - half
        canvas.box("met2", edge, bridge, width - edge, high)
        canvas.box("met2", inner, bridge, width - edge, height - edge)
        router.dive("col", bridge, height)

    router.trunks()
    canvas.label("met2", "out", lanes["out"], 200)
    canvas.label("met1" if shield else "met2", "col", lanes["col"], height - 200)
    canvas.box("boundary", 0, 0, width, height)
    canvas.write(path)


def _capacitors(canvas, config, devices, lanes, router, x_y, width):
    """MIM units in groups up the slice, each group on one met3 bottom plate with a tab to its
    trunk, and one met4 top plate over all. Returns the cell height and the span where the
    left trunks pass the right-hand groups, which gets a shield."""
    rules = canvas.rules
    unit = config.kit["devices"]["mim"]
    unit_w, unit_l = nm(unit["unit_w"]), nm(unit["unit_l"])
    counts, plates = defaultdict(int), {}
    for device in devices:
        if device.kind == "mim":
            counts[device.role] += 1
            plates[device.role] = device.pins[1]
    enclosure = rules.capm_met3_enclosure
    capm_gap = max(rules.capm_space, rules.capm_plate_space + 2 * enclosure, rules.capm_met3_space + enclosure)
    left = snap((width - unit_w) / 2)
    right = left + unit_w
    bottom = x_y + PAD + rules.capm_met3_space
    shield, passed = None, False
    for role, side in CAPACITORS:
        if not counts[role]:
            continue
        net = plates[role]
        group_bottom = bottom
        for index in range(counts[role]):
            mim_unit(canvas, left, bottom, unit_w, unit_l)
            bottom += unit_l + capm_gap
        group_top = bottom - capm_gap
        canvas.box("met3", left - enclosure, group_bottom - enclosure, right + enclosure, group_top + enclosure)
        if side == "right" and not passed:
            low = group_bottom - enclosure - SHIELD_OVERLAP if shield is None else shield[0]
            shield = (low, group_top + enclosure + SHIELD_OVERLAP)
        passed = passed or side == "left"

        # The tab stops short of the via2 enclosure so that it keeps capm_met3_space from the
        # neighbouring slice's capacitors.
        tab_y = group_bottom + unit_l // 2
        reach = rules.via2_size // 2 + rules.via2_met3_enclosure
        half, wide = _trunk(rules), _trunk(rules) + 2 * VIA_OFFSET
        if side == "left":
            inner = lanes["gn"]
            canvas.box("met3", inner + VIA_OFFSET - reach, tab_y - PAD, left, tab_y + PAD)
            _via_stack(canvas, inner + VIA_OFFSET, tab_y, inner, top=False)
        else:
            inner = lanes["fo"]
            canvas.box("met3", right, tab_y - PAD, inner - VIA_OFFSET + reach, tab_y + PAD)
            _via_stack(canvas, inner - VIA_OFFSET, tab_y, inner, top=False)

        # an outer trunk jogs to the inner lane, whose own trunk has ended below
        lane = lanes[net]
        if lane != inner and side == "left":
            canvas.box("met2", lane - half, tab_y - VIA_PAD, inner + wide, tab_y + VIA_PAD)
        elif lane != inner:
            canvas.box("met2", inner - wide, tab_y - VIA_PAD, lane + half, tab_y + VIA_PAD)
        router.points[net].append(tab_y)
    top = bottom - capm_gap

    height = top + 600
    canvas.box("met4", left - 200, x_y - PAD, right + 200, top + enclosure)
    router.ends["col"] = (height, height)
    return height, shield


def _trunk(rules):
    return rules.via_size // 2 + rules.via_enclosure


def _via_stack(canvas, x, y, lane, top):
    """via2 from a met2 trunk at lane to met3 at (x, y), and via3 on to met4 when top is set."""
    rules = canvas.rules
    half, wide = _trunk(rules), _trunk(rules) + 2 * VIA_OFFSET
    if x > lane:
        canvas.box("met2", lane - half, y - VIA_PAD, lane + wide, y + VIA_PAD)
    else:
        canvas.box("met2", lane - wide, y - VIA_PAD, lane + half, y + VIA_PAD)
    canvas.square("via2", x, y, rules.via2_size)
    if top:
        canvas.square("met3", x, y, 2 * PAD)
        canvas.square("via3", x, y, rules.via3_size)
