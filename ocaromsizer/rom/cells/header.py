"""Power-down header between VDD and VDDI"""

import math
from dataclasses import dataclass

from ..config import SIZE_BOUNDS
from ..draw import Canvas, DrawError
from .circuit import Circuit, named_centres
from .sense import SliceCanvas

# Widest header finger, in um
FINGER = 2.0


def finger_widths(width):
    """Finger widths in um that add up to width: as few as FINGER allows, on the 5 nm grid, widest first."""
    steps = round(width * 200)
    fingers = math.ceil(steps / round(FINGER * 200))
    base, extra = divmod(steps, fingers)
    return [(base + 1) / 200] * extra + [base / 200] * (fingers - extra)


def header_bound_sizes():
    """Header sizes at the lower and the upper bounds, in um."""
    return {label: {key: SIZE_BOUNDS[key][index] for key in ("w_header", "l_header")}
            for index, label in enumerate(("min", "max"))}


class Header:
    ports = ["PD", "VDDI", "VDD", "VSS"]

    def __init__(self, kit, sizes, name="rom_header"):
        self.kit = kit
        self.name = name
        self.width = sizes["w_header"]
        self.length = sizes["l_header"]
        self.widths = finger_widths(self.width)
        self.fingers = len(self.widths)

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)
        for finger in self.widths:
            c.pfet("VDDI", "PD", "VDD", finger, self.length, body="VDD")

        # Discharge VDDI while PD is high
        c.nfet("VDDI", "PD", "VSS", 0.42)
        return c

    def spice(self):
        return self.circuit().spice()


# Header layout, in nm. One row of pfet fingers with vertical poly, sources and drains taking turns
# between shared nodes, in an nwell over the VDD rail and its n-tap. Above the row, one poly bar joins
# the gates under an li strap, the VDDI rail crosses, and the pull-down nfet sits between the VDDI
# rail and the VSS rail with its p-tap. The even nodes drop to VDD and the odd ones rise to VDDI on
# met1, and the three rails are met1 under met2.
RAIL = 1000
VSS_RAIL = 600
EDGE = 325
NODE_TO_GATE = 165
DIFF_END = 145
PAD_OFFSET = 355
PAD_HALF = 165
NPC_HALF = 185
FINGER_HALF = 115
TAP_HALF = 145
TAP_END = 125
NFET_WIDTH = 420
NFET_LENGTH = 150
MCON_PITCH = 360
VIA_PITCH = 320


def centres(low, high, pitch, margin):
    """Centres at the pitch between low and high, at least margin inside either end, centred, on the grid."""
    count = max(1, (high - low - 2 * margin) // pitch + 1)
    first = (low + high) // 2 - (count - 1) * pitch // 2
    return [first // 5 * 5 + index * pitch for index in range(count)]


def on_grid(value):
    """True when a size in um lies on the 5 nm grid."""
    steps = value * 200
    return abs(steps - round(steps)) < 1e-6


@dataclass(frozen=True)
class HeaderPlan:
    """Places of the header's parts for one size, in nm from the bottom left corner."""

    widths: tuple
    length: int
    implant: int
    endcap: int
    diff_tap: int
    well: int
    poly_diff: int
    met1_space: int

    @property
    def fingers(self):
        return len(self.widths)

    @property
    def pitch(self):
        return self.length + 2 * NODE_TO_GATE

    def node(self, index):
        return EDGE + index * self.pitch

    def gate(self, index):
        """Left edge of a finger's gate."""
        return self.node(index) + NODE_TO_GATE

    def gate_contact(self, index):
        return self.gate(index) + self.length // 10 * 5

    @property
    def width(self):
        return self.node(self.fingers) + EDGE

    @property
    def diff_x(self):
        return self.node(0) - DIFF_END, self.node(self.fingers) + DIFF_END

    # Bottom up: VDD rail over the n-tap, the pfet row, the PD bar, the VDDI rail, the nfet, the VSS rail
    # over the p-tap
    @property
    def vdd_tap(self):
        return RAIL // 2

    @property
    def p_bottom(self):
        """Clear of the n-tap, and of the VDD rail by a met1 space for the fingers that rise to VDDI."""
        return max(self.vdd_tap + TAP_HALF + self.diff_tap, RAIL + self.met1_space)

    @property
    def p_top(self):
        return self.p_bottom + max(self.widths)

    @property
    def pd(self):
        return self.p_top + PAD_OFFSET

    @property
    def vddi_bottom(self):
        return self.pd + PAD_HALF + self.met1_space

    @property
    def vddi_top(self):
        return self.vddi_bottom + RAIL

    @property
    def n_bottom(self):
        return self.vddi_top + 200

    @property
    def n_top(self):
        return self.n_bottom + NFET_WIDTH

    @property
    def n_contact(self):
        return self.n_bottom + NFET_WIDTH // 2

    @property
    def vss_tap(self):
        """Past the nfet's poly end, and far enough up that the VSS rail clears the drain's met1."""
        return max(self.n_top + self.diff_tap + TAP_HALF, self.n_contact + 145 + self.met1_space + VSS_RAIL // 2)

    @property
    def height(self):
        return self.vss_tap + VSS_RAIL // 2

    @property
    def nfet_nodes(self):
        """Source under the first pfet node, drain a gate pitch of 150 nm to its right."""
        source = self.node(0)
        return source, source + 2 * NODE_TO_GATE + NFET_LENGTH

    @property
    def rails(self):
        """Met1 and met2 rails as (net, y1, y2)."""
        return [("VDD", 0, RAIL), ("VDDI", self.vddi_bottom, self.vddi_top),
                ("VSS", self.vss_tap - VSS_RAIL // 2, self.height)]

    def node_span(self, index):
        """The diffusion under a node's contacts: that of its narrower neighbour."""
        near = [self.widths[finger] for finger in (index - 1, index) if 0 <= finger < self.fingers]
        return self.p_bottom, self.p_bottom + min(near)


class HeaderLayout:
    """Geometry of the power-down header at the given sizes in um."""

    instance = "Xheader"

    def __init__(self, kit, name, w_header, l_header):
        self.kit = kit
        self.name = name
        for key, value in (("w_header", w_header), ("l_header", l_header)):
            low, high = SIZE_BOUNDS[key]
            if type(value) not in (int, float) or not low <= value <= high or not on_grid(value):
                raise DrawError(f"{name}: {key} = {value!r} um is not on the 5 nm grid within {low:g} to {high:g} um")
        rule = kit.rule
        self.plan = HeaderPlan(
            widths=tuple(round(finger * 1000) for finger in finger_widths(w_header)),
            length=round(l_header * 1000),
            implant=rule("implant.diff_enclosure"),
            endcap=rule("poly.endcap"),
            diff_tap=rule("diff.space"),
            well=rule("nwell.pdiff_enclosure"),
            poly_diff=rule("poly.diff_space"),
            met1_space=rule("met1.space"),
        )
        self.schematic = Header(kit, {"w_header": w_header, "l_header": l_header}, name)

    @property
    def width(self):
        return self.plan.width

    @property
    def height(self):
        return self.plan.height

    def draw(self, layout, labels=True):
        canvas = Canvas(layout, self.kit, self.name)
        draw = SliceCanvas(canvas)
        plan = self.plan
        self._pfets(draw, plan)
        self._gate_bar(draw, plan)
        self._nfet(draw, plan)
        self._taps(draw, plan)
        self._rails(draw, plan)
        if labels:
            self._labels(canvas, plan)
        return canvas

    def device_centres(self):
        """Each transistor that this block draws as (instance path, x_um, y_um), in the frame of the cell it draws."""
        plan = self.plan
        drawn = [("pfet", "PD", width, plan.length, plan.gate(index) + plan.length / 2, plan.p_bottom + width / 2)
                 for index, width in enumerate(plan.widths)]
        drawn.append(("nfet", "PD", NFET_WIDTH, NFET_LENGTH, plan.gate(0) + NFET_LENGTH / 2,
                      (plan.n_bottom + plan.n_top) / 2))
        return named_centres(self.instance, self.schematic.circuit(), drawn)

    # The pfet row. A finger 5 nm wider than its neighbour keeps its extra width to one poly space short
    # of the neighbour's gate, so that its own gate has the whole overhang of a pmos on that side.
    def _pfets(self, draw, plan):
        x1, x2 = plan.diff_x
        bottom = plan.p_bottom
        widths = plan.widths
        for index, width in enumerate(widths):
            left, right = plan.node(index), plan.node(index + 1)
            if index == 0:
                left = x1
            elif width > widths[index - 1]:
                left = plan.gate(index - 1) + plan.length + plan.poly_diff
            if index == plan.fingers - 1:
                right = x2
            elif width > widths[index + 1]:
                right = plan.gate(index + 1) - plan.poly_diff
            draw.box("diff", left, bottom, right, bottom + width)
            draw.box("poly", plan.gate(index), bottom - plan.endcap, plan.gate(index) + plan.length, plan.pd)

        # Contacts up each node, VDD fingers down to the VDD rail and VDDI fingers up to the VDDI rail
        for index in range(plan.fingers + 1):
            x = plan.node(index)
            licons = draw.node_contacts(x, plan.node_span(index))
            mcons = centres(licons[0], licons[-1], MCON_PITCH, 0)
            for y in mcons:
                draw.square("mcon", x, y, 170)
            if index % 2:
                draw.box("met1", x - FINGER_HALF, mcons[0] - 145, x + FINGER_HALF, plan.vddi_bottom)
            else:
                draw.box("met1", x - FINGER_HALF, RAIL, x + FINGER_HALF, mcons[-1] + 145)

        # Well and implant
        draw.box("nwell", 0, plan.vdd_tap - TAP_HALF - plan.well, plan.width, plan.p_top + plan.well)
        draw.box("psdm", x1 - plan.implant, plan.p_bottom - plan.diff_tap // 2, x2 + plan.implant,
                 plan.p_top + plan.implant)

    # The PD bar: poly over every gate, a contact above each, an li strap to the PD pad over node 0
    def _gate_bar(self, draw, plan):
        first, last = plan.gate_contact(0), plan.gate_contact(plan.fingers - 1)
        y = plan.pd
        draw.box("poly", first - 135, y - PAD_HALF, last + 135, y + PAD_HALF)
        for index in range(plan.fingers):
            draw.square("licon", plan.gate_contact(index), y, 170)
        draw.box("npc", first - NPC_HALF, y - NPC_HALF, last + NPC_HALF, y + NPC_HALF)
        pad = plan.node(0)
        draw.box("li", pad - PAD_HALF, y - 85, last + PAD_HALF, y + 85)
        draw.square("mcon", pad, y, 170)
        draw.box("met1", pad - 145, y - PAD_HALF, pad + 145, y + PAD_HALF)

    # The pull-down nfet, its gate the first finger's gate line carried up past the VDDI rail
    def _nfet(self, draw, plan):
        source, drain = plan.nfet_nodes
        gate = plan.gate(0)
        bottom, top = plan.n_bottom, plan.n_top
        draw.box("diff", source - DIFF_END, bottom, drain + DIFF_END, top)
        draw.box("poly", gate, plan.pd, gate + NFET_LENGTH, top + plan.endcap)
        draw.box("nsdm", source - DIFF_END - plan.implant, bottom - plan.implant, drain + DIFF_END + plan.implant,
                 top + plan.diff_tap // 2)
        y = plan.n_contact
        for x in (source, drain):
            draw.square("licon", x, y, 170)

        # Drain down to the VDDI rail on met1, source up to the p-tap on li
        draw.box("li", drain - 85, y - 165, drain + 85, y + 165)
        draw.square("mcon", drain, y, 170)
        draw.box("met1", drain - FINGER_HALF, plan.vddi_top - FINGER_HALF, drain + FINGER_HALF, y + 145)
        draw.box("li", source - 85, y - 165, source + 85, plan.vss_tap)

    # Full-width taps under the VDD and VSS rails, each with its li strap and contacts up to met1
    def _taps(self, draw, plan):
        x1, x2 = plan.diff_x
        for y in (plan.vdd_tap, plan.vss_tap):
            draw.box("tap", x1, y - TAP_HALF, x2, y + TAP_HALF)
            licons = centres(x1, x2, 340, TAP_END + 85)
            for x in licons:
                draw.square("licon", x, y, 170)
            draw.box("li", x1, y - 85, x2, y + 85)
            for x in centres(licons[0], licons[-1], MCON_PITCH, 0):
                draw.square("mcon", x, y, 170)

        # Implants, each short of the other kind by half a diffusion space
        implant, near = plan.implant, plan.diff_tap // 2
        draw.box("nsdm", x1 - implant, plan.vdd_tap - TAP_HALF - implant, x2 + implant, plan.vdd_tap + TAP_HALF + near)
        draw.box("psdm", x1 - implant, plan.vss_tap - TAP_HALF - near, x2 + implant, plan.vss_tap + TAP_HALF + implant)

    def _rails(self, draw, plan):
        for _, y1, y2 in plan.rails:
            draw.box("met1", 0, y1, plan.width, y2)
            draw.box("met2", 0, y1, plan.width, y2)

            # Fill each rail with vias
            for y in centres(y1, y2, VIA_PITCH, 85 + 75):
                for x in centres(0, plan.width, VIA_PITCH, 85 + 75):
                    draw.square("via", x, y, 150)

    def _labels(self, canvas, plan):
        canvas.label("met1", "PD", plan.node(0), plan.pd)
        for net, y1, y2 in plan.rails:
            canvas.label("met2", net, 200, (y1 + y2) // 2 // 5 * 5)
