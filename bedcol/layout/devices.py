# ==================================================================
# devices.py  MOS strips, substrate taps and MIM units
# ==================================================================

from dataclasses import dataclass, field

from bedcol.layout.canvas import snap


@dataclass
class Gate:
    net: str
    length: int          # nm
    side: str            # "top" or "bottom": where its poly bar and contact sit
    role: str


@dataclass
class Contacts:
    """Where a strip hands a net to metal1: mcons along one horizontal line."""
    net: str
    y: int
    xs: list


@dataclass
class Strip:
    """Fingers on one diffusion. Each unit is the gates in series from end net a to end net b,
    and every other unit is mirrored so that neighbours share their end contacts."""
    kind: str            # "nmos" or "pmos"
    lvt: bool
    width: int           # nm
    gates: list          # Gate, in series from end a to end b
    ends: tuple          # (net a, net b)
    sides: tuple         # side of the strap of net a, of net b
    units: int
    roles: list = field(default_factory=list)

    # ------------------------------------------------------------------
    # Dimensions
    # ------------------------------------------------------------------

    def _walk(self, rules):
        """Contact columns (x, net) and gates (x, Gate) from the diffusion's left edge."""
        columns, gates = [], []
        contact, end, space = rules.licon_size, rules.licon_diff_end, rules.licon_gate_space
        x = end
        net = self.ends[0]
        for unit in range(self.units):
            columns.append((x + contact // 2, net))
            x += contact + space
            sequence = self.gates if unit % 2 == 0 else self.gates[::-1]
            for index, gate in enumerate(sequence):
                if index:
                    x += rules.series_node
                gates.append((x, gate))
                x += gate.length
            x += space
            net = self.ends[1] if net == self.ends[0] else self.ends[0]
        columns.append((x + contact // 2, net))
        return columns, gates, x + contact + end

    def length(self, rules):
        return self._walk(rules)[2]

    def strap_offset(self, rules):
        """Strap centre from the diffusion edge: the strap clears the edge by a met1 space."""
        return rules.met1_space + rules.via_size // 2 + rules.via_enclosure

    def gate_offset(self, rules):
        strap = self.strap_offset(rules)
        half_strap = rules.via_size // 2 + rules.via_enclosure
        half_pad = rules.licon_size // 2
        return strap + max(2 * half_strap + rules.met1_space,
                           rules.mcon_size // 2 + rules.li_space + half_pad)

    def reach(self, rules, side):
        """How far the strip's shapes reach beyond the diffusion edge on one side."""
        if any(gate.side == side for gate in self.gates):
            return self.gate_offset(rules) + rules.licon_size // 2 + rules.npc_enclosure
        return self.strap_offset(rules) + rules.via_size // 2 + rules.via_enclosure

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, canvas, x0, y0, toward):
        """Draw with the diffusion's lower left corner at (x0, y0). toward[net] is the x that
        the net's metal heads for, which picks the gate finger that carries the contact."""
        rules = canvas.rules
        columns, gates, length = self._walk(rules)
        top = y0 + self.width
        canvas.box("diff", x0, y0, x0 + length, top)

        strap = self.strap_offset(rules)
        gate_y = {"top": top + self.gate_offset(rules), "bottom": y0 - self.gate_offset(rules)}
        strap_y = {"top": top + strap, "bottom": y0 - strap}

        # source and drain contacts
        count = max(1, (self.width - 2 * rules.licon_diff_enclosure - rules.licon_size) // rules.licon_pitch + 1)
        span = (count - 1) * rules.licon_pitch + rules.licon_size
        first = y0 + snap((self.width - span) / 2)
        half = rules.licon_size // 2
        found = {}
        for x, net in columns:
            x += x0
            for index in range(count):
                bottom = first + index * rules.licon_pitch
                canvas.box("licon", x - half, bottom, x + half, bottom + rules.licon_size)
            side = self.sides[self.ends.index(net)]
            y = strap_y[side]
            # li1 overlaps the licons by 0.08 at both ends, so that no two adjacent edges fall short
            reach = rules.li_licon_end
            if side == "top":
                canvas.box("li1", x - half, first - reach, x + half, max(y + half, first + span + reach))
            else:
                canvas.box("li1", x - half, min(y - half, first - reach), x + half, first + span + reach)
            canvas.square("mcon", x, y, rules.mcon_size)
            found.setdefault(net, Contacts(net, y, [])).xs.append(x)

        # gate fingers, bars and contacts
        endcap = rules.gate_endcap
        bar_half = rules.licon_size // 2 + rules.licon_poly_enclosure
        fingers = {}
        for x, gate in gates:
            x += x0
            if gate.side == "top":
                canvas.box("poly", x, y0 - endcap, x + gate.length, gate_y["top"] + bar_half)
            else:
                canvas.box("poly", x, gate_y["bottom"] - bar_half, x + gate.length, top + endcap)
            fingers.setdefault((gate.side, gate.net), []).append((x, x + gate.length))
        for (side, net), spans in fingers.items():
            y = gate_y[side]
            centres = [(left + right) // 2 for left, right in spans]
            target = toward.get(net, x0)
            contact = min(centres, key=lambda centre: abs(centre - target))
            reach = half + rules.licon_poly_end
            left = min(spans[0][0], contact - reach)
            right = max(spans[-1][1], contact + reach)
            canvas.box("poly", left, y - bar_half, right, y + bar_half)
            canvas.square("licon", contact, y, rules.licon_size)
            pad = half + rules.li_licon_end + 10
            canvas.box("li1", contact - pad, y - half, contact + pad, y + half)
            canvas.square("mcon", contact, y, rules.mcon_size)
            npc = half + rules.npc_enclosure
            canvas.box("npc", contact - npc, y - npc, contact + npc, y + npc)
            found[(net, side)] = Contacts(net, y, [contact])
        return list(found.values())


def tap_strip(canvas, net, left, right, y0):
    """A substrate or well tap along x: tap diffusion, licons, li1 and mcons on one line."""
    rules = canvas.rules
    height = rules.tap_height
    canvas.box("tap", left, y0, right, y0 + height)
    y = y0 + height // 2
    half = rules.licon_size // 2
    pitch = rules.licon_size + rules.mcon_space + 150
    first = left + rules.licon_tap_end + half
    count = (right - rules.licon_tap_end - half - first) // pitch + 1
    xs = [first + index * pitch for index in range(count)]
    for x in xs:
        canvas.square("licon", x, y, rules.licon_size)
        canvas.square("mcon", x, y, rules.mcon_size)
    canvas.box("li1", xs[0] - half - rules.li_licon_end, y - half, xs[-1] + half + rules.li_licon_end, y + half)
    return Contacts(net, y, xs)


def mim_unit(canvas, left, bottom, width, length, pitch=800):
    """One cap_mim_m3_1 unit: capm with a via3 field to the top plate. The met3 bottom plate
    and the met4 over it belong to the caller, which shares them between units."""
    rules = canvas.rules
    canvas.box("capm", left, bottom, left + width, bottom + length)
    margin = rules.capm_via3_enclosure
    size = rules.via3_size
    for start, extent, axis in ((left, width, "x"), (bottom, length, "y")):
        room = extent - 2 * margin - size
        count = room // pitch + 1
        offset = snap((room - (count - 1) * pitch) / 2)
        if axis == "x":
            xs = [start + margin + offset + index * pitch for index in range(count)]
        else:
            ys = [start + margin + offset + index * pitch for index in range(count)]
    for x in xs:
        for y in ys:
            canvas.box("via3", x, y, x + size, y + size)
