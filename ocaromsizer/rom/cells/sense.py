"""Sense slice: single-ended sense amplifier, output latch, Q driver and Q clamp"""

from dataclasses import dataclass

from ..config import SIZE_BOUNDS
from ..draw import Canvas, DrawError
from .circuit import Circuit

# Sense inverter pfet width over its nfet width
SENSE_RATIO = 1.0


def q_nfet_width(w_q):
    """Half the Q driver's pfet width, on the 5 nm grid, at least 0.42 um."""
    return max(420, round(w_q * 1000) // 10 * 5) / 1000


def sense_bound_sizes():
    """Slice sizes at the lower bounds, the middle and the upper bounds, in um."""
    sizes = {}
    for label, pick in (("min", lambda low, high: low), ("mid", lambda low, high: (low + high) / 2),
                        ("max", lambda low, high: high)):
        sizes[label] = {key: round(pick(*SIZE_BOUNDS[key]) * 200) / 200 for key in ("w_sense", "w_q")}
    return sizes


class SenseSlice:
    ports = ["MO", "SAE", "RST", "CLAMP", "Q", "VDDI", "VSS"]

    def __init__(self, kit, sizes, name="rom_sense"):
        self.kit = kit
        self.name = name
        self.w_sense = sizes["w_sense"]
        self.w_q = sizes["w_q"]

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Sense the mux output against the inverter's own threshold
        c.inverter("MO", "SN", "VDDI", wn=self.w_sense, wp=SENSE_RATIO * self.w_sense)
        c.inverter("SN", "SNB", "VDDI", wn=0.42, wp=0.42)

        # Write the latch through one SAE foot
        c.nfet("LB", "SN", "F", 0.42)
        c.nfet("L", "SNB", "F", 0.42)
        c.nfet("F", "SAE", "VSS", 0.84)

        # Hold the result; the write stack overpowers these pfets. LB's pfet is drawn long, because
        # a read that writes a 1 pulls LB down against it, and a short one wastes that fight's charge
        c.inverter("L", "LB", "VDDI", wn=0.42, wp=0.42, lp=0.3)
        c.inverter("LB", "L", "VDDI", wn=0.42, wp=0.42)
        c.nfet("L", "RST", "VSS", 0.42)

        # Drive Q, clamped low from the always-on side
        c.inverter("L", "QB", "VDDI", wn=0.42, wp=0.84)
        c.inverter("QB", "Q", "VDDI", wn=q_nfet_width(self.w_q), wp=self.w_q)
        c.nfet("Q", "CLAMP", "VSS", 0.42)
        return c

    def spice(self):
        return self.circuit().spice()


# Slice layout, in nm. Four columns of the array wide, drawn as four rows of devices with vertical
# poly: A senses, B writes the latch, C holds it, D drives Q. Device widths only move heights, so
# every x below is fixed and the slice draws any size within the configured bounds.
SLICE_WIDTH = 2760
MO_TRACK = (230, 460)

# Node and gate centres of a row of 480 nm gate pitch
NODES = (420, 900, 1380, 1860, 2340)
GATES = (660, 1140, 1620, 2100)

# Row C makes room for the long latch pfet under its first gate
C_NODES = (420, 1000, 1480, 1960)
C_GATES = (710, 1240, 1720)

# Diffusion edge to a poly contact's licon centre, pad pitch and the gap between p and n diffusion
PAD_OFFSET = 355
FAR_PAD_OFFSET = 505
LEVEL_PITCH = 540
GAP = 700
WELL_EDGE = 450
TAP_HALF = (145, 205)


@dataclass(frozen=True)
class SliceRows:
    """Heights of the slice's rows for one pair of sizes, in nm from the bottom edge."""

    w_sense: int
    w_q: int

    @property
    def q_fingers(self):
        first = self.w_q // 10 * 5
        return first, self.w_q - first

    @property
    def q_nfet(self):
        return round(q_nfet_width(self.w_q / 1000) * 1000)

    @property
    def d_n_widths(self):
        return (420, self.q_nfet, 420)

    @property
    def d_p_widths(self):
        return (840, *self.q_fingers)

    @property
    def a_widths(self):
        return (self.w_sense, 420)

    # Bottom up: Z0 pads, row D (n, p), Z1 pads, row C (p, n), Z2 pads, row B, Z3 pads, row A (n, p), Z4
    @property
    def z0(self):
        return 300

    @property
    def d_n_top(self):
        return self.z0 + PAD_OFFSET + max(self.d_n_widths)

    @property
    def d_p_bottom(self):
        return self.d_n_top + GAP

    @property
    def d_p_top(self):
        return self.d_p_bottom + max(self.d_p_widths)

    @property
    def z1(self):
        return self.d_p_top + PAD_OFFSET

    @property
    def c_p_bottom(self):
        return self.z1 + PAD_OFFSET

    @property
    def c_p_top(self):
        return self.c_p_bottom + 420

    @property
    def c_n_bottom(self):
        return self.c_p_top + GAP

    @property
    def c_n_top(self):
        return self.c_n_bottom + 420

    @property
    def z2_low(self):
        return self.c_n_top + PAD_OFFSET

    @property
    def z2_high(self):
        return self.z2_low + LEVEL_PITCH

    @property
    def b_bottom(self):
        return self.z2_high + 695

    @property
    def b_top(self):
        return self.b_bottom + 420

    @property
    def f_join(self):
        return self.b_bottom - 275

    @property
    def z3(self):
        return self.b_top + FAR_PAD_OFFSET

    @property
    def a_n_top(self):
        return self.z3 + FAR_PAD_OFFSET + max(self.a_widths)

    @property
    def a_p_bottom(self):
        return self.a_n_top + GAP

    @property
    def a_p_top(self):
        return self.a_p_bottom + max(self.a_widths)

    @property
    def z4(self):
        return self.a_p_top + PAD_OFFSET

    @property
    def height(self):
        return self.z4 + 400

    @property
    def rails(self):
        """Met2 rails and supply regions as (net, y1, y2)."""
        return [
            ("CLAMP", self.z0 - 165, self.z0 + 165),
            ("VSS", self.d_n_top - max(self.d_n_widths), self.d_n_top),
            ("VDDI", self.d_p_bottom, self.c_p_top),
            ("VSS", self.c_n_bottom, self.c_n_top),
            ("RST", self.z2_low - 165, self.z2_low + 165),
            ("SAE", self.z2_high - 165, self.z2_high + 165),
            ("VSS", self.b_bottom, self.a_n_top),
            ("VDDI", self.a_p_bottom, self.a_p_top),
        ]

    @property
    def wells(self):
        """The two nwells on VDDI, full width, as (y1, y2)."""
        return [(self.d_n_top + WELL_EDGE, self.c_p_top + 250), (self.a_n_top + WELL_EDGE, self.height)]

    @property
    def taps(self):
        """Tap centres of the rows that hold one, as (x, y)."""
        return {
            "d_n": (2445, self.d_n_top - TAP_HALF[1]),
            "c_p": (2100, self.c_p_bottom + 210),
            "a_n": (1960, self.a_n_top - TAP_HALF[1]),
            "a_p": (1960, self.a_p_bottom + TAP_HALF[1]),
        }

    @property
    def c_gap_middle(self):
        """Row C's gap, where L arrives on met1 and the long gate narrows."""
        return self.c_p_top + 350


def licon_rows(y1, y2):
    """Licon centres along a node of diffusion from y1 to y2, 340 nm apart, centred."""
    count = max(1, (y2 - y1 - 290) // 340 + 1)
    first = (y1 + y2) // 2 - (count - 1) * 170
    return [first // 5 * 5 + index * 340 for index in range(count)]


class SliceCanvas:
    """Drawing steps of the sense slice over a Canvas."""

    def __init__(self, canvas):
        self.canvas = canvas

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, y1, x2, y2)

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half)

    def strip(self, nodes, gates, widths, anchor, up, lengths=None):
        """Diffusion of devices side by side, aligned on the anchor edge; returns each node's span."""
        lengths = lengths or [150] * len(gates)
        sign = 1 if up else -1
        for index, width in enumerate(widths):
            if index == 0:
                left = nodes[0] - 145
            elif width <= widths[index - 1]:
                left = gates[index - 1]
            else:
                left = gates[index - 1] + lengths[index - 1] // 2 + 75
            if index == len(gates) - 1:
                right = nodes[-1] + 145
            elif width <= widths[index + 1]:
                right = gates[index + 1]
            else:
                right = gates[index + 1] - lengths[index + 1] // 2 - 75
            far = anchor + sign * width
            self.box("diff", left, min(anchor, far), right, max(anchor, far))

        # Node heights: the narrower neighbour sets where contacts fit
        spans = []
        for index in range(len(nodes)):
            height = min(widths[gate] for gate in (index - 1, index) if 0 <= gate < len(gates))
            far = anchor + sign * height
            spans.append((min(anchor, far), max(anchor, far)))
        return spans

    def node_contacts(self, x, span):
        """Licons up a node, with the li bar over them; returns the licon centres."""
        centres = licon_rows(*span)
        for y in centres:
            self.square("licon", x, y, 170)
        self.box("li", x - 85, centres[0] - 165, x + 85, centres[-1] + 165)
        return centres

    def li_bar(self, x, y1, y2):
        self.box("li", x - 85, min(y1, y2), x + 85, max(y1, y2))

    def li_run(self, x1, x2, y):
        self.box("li", min(x1, x2) - 85, y - 85, max(x1, x2) + 85, y + 85)

    def poly(self, x, y1, y2, length=150):
        half = length // 2
        self.box("poly", x - half, min(y1, y2), x + length - half, max(y1, y2))

    def pad(self, x, y, metal=None, across=False):
        """Poly contact up to li, and on to met1 or met2 when asked; a pad on an li run lies across it."""
        self.box("poly", x - 135, y - 165, x + 135, y + 165)
        self.square("licon", x, y, 170)
        if across:
            self.box("li", x - 165, y - 85, x + 165, y + 85)
        else:
            self.box("li", x - 85, y - 165, x + 85, y + 165)
        if metal:
            self.stack(x, y, metal)

    def stack(self, x, y, metal):
        """Mcon from li to a met1 pad, and a via to met2 when metal is met2."""
        self.square("mcon", x, y, 170)
        self.box("met1", x - 130, y - 165, x + 130, y + 165)
        if metal == "met2":
            self.square("via", x, y, 150)

    def tap(self, x, y):
        hx, hy = TAP_HALF
        self.box("tap", x - hx, y - hy, x + hx, y + hy)
        self.square("licon", x, y, 170)
        self.box("li", x - 85, y - 165, x + 85, y + 165)
        self.stack(x, y, "met2")

    def via2(self, x, y):
        self.square("via2", x, y, 200)


class SenseLayout:
    """Geometry of one sense slice at the given sizes in um."""

    def __init__(self, kit, name, w_sense, w_q):
        self.kit = kit
        self.name = name
        for key, value in (("w_sense", w_sense), ("w_q", w_q)):
            low, high = SIZE_BOUNDS[key]
            if type(value) not in (int, float) or not low <= value <= high or round(value * 1000) % 5:
                raise DrawError(f"{name}: {key} = {value!r} um is not on the 5 nm grid within {low:g} to {high:g} um")
        self.rows = SliceRows(round(w_sense * 1000), round(w_q * 1000))

    @property
    def width(self):
        return SLICE_WIDTH

    @property
    def height(self):
        return self.rows.height

    def draw(self, layout, labels=True):
        canvas = Canvas(layout, self.kit, self.name)
        draw = SliceCanvas(canvas)
        rows = self.rows
        self._row_d(draw, rows)
        self._row_c(draw, rows)
        self._row_b(draw, rows)
        self._row_a(draw, rows)
        self._wells_and_implants(draw, rows)
        self._supplies(draw, rows)
        if labels:
            self._labels(canvas, rows)
        return canvas

    # Row D: Q driver and clamp, n below p, Q down to the bottom edge
    def _row_d(self, draw, rows):
        n_top, p_bottom = rows.d_n_top, rows.d_p_bottom
        nodes, gates = NODES[:4], GATES[:3]
        n_spans = draw.strip(nodes, gates, rows.d_n_widths, n_top, up=False)
        p_spans = draw.strip(nodes, gates, rows.d_p_widths, p_bottom, up=True)
        p_far = p_bottom + max(rows.d_p_widths)

        # Contact every node; QB and Q cross the gap
        n_contacts = [draw.node_contacts(x, span) for x, span in zip(nodes, n_spans)]
        p_contacts = [draw.node_contacts(x, span) for x, span in zip(nodes, p_spans)]
        for index in (0, 2):
            draw.li_bar(nodes[index], n_contacts[index][0], p_contacts[index][-1])

        # Gates: L from Z1, QB at Z0 and over the p row, CLAMP jogs right at Z0
        draw.poly(gates[0], n_top - rows.d_n_widths[0] - 130, rows.z1)
        draw.poly(gates[1], rows.z0, p_far + 130)
        draw.poly(gates[2], p_bottom - 130, p_far + 130)
        draw.box("poly", gates[1] - 75, p_far + 130, gates[2] + 75, p_far + 280)
        draw.poly(gates[2], rows.z0, n_top + 130)
        draw.box("poly", gates[2] - 75, rows.z0 - 165, GATES[3] + 135, rows.z0 + 165)
        draw.pad(gates[1], rows.z0, across=True)
        draw.pad(GATES[3], rows.z0, "met2")

        # QB from its drains to the gate contact
        draw.li_bar(nodes[0], rows.z0, n_contacts[0][0])
        draw.li_run(nodes[0], gates[1], rows.z0)

        # Q down to the bottom edge
        q_y = n_contacts[2][0]
        draw.stack(nodes[2], q_y, "met1")
        draw.box("met1", nodes[2] - 70, 0, nodes[2] + 70, q_y)

        # Supplies and the substrate tap
        for index in (1, 3):
            draw.stack(nodes[index], n_contacts[index][-1], "met2")
            draw.stack(nodes[index], p_contacts[index][0], "met2")
        draw.tap(*rows.taps["d_n"])

    # Row C: latch, p below n
    def _row_c(self, draw, rows):
        p_top, n_bottom = rows.c_p_top, rows.c_n_bottom
        p_spans = draw.strip(C_NODES[:3], C_GATES[:2], (420, 420), p_top, up=False, lengths=[300, 150])
        n_spans = draw.strip(C_NODES, C_GATES, (420, 420, 420), n_bottom, up=True)
        p_contacts = [draw.node_contacts(x, span) for x, span in zip(C_NODES[:3], p_spans)]
        n_contacts = [draw.node_contacts(x, span) for x, span in zip(C_NODES, n_spans)]

        # LB and L cross the gap
        for index in (0, 2):
            draw.li_bar(C_NODES[index], p_contacts[index][0], n_contacts[index][-1])

        # Gate L: long over the pfet, shared contact with row D's L at Z1
        middle = rows.c_gap_middle
        draw.poly(C_GATES[0], rows.z1, middle, length=300)
        draw.poly(C_GATES[0], middle, rows.c_n_top + 130)
        shared = (GATES[0] + C_GATES[0]) // 2
        draw.pad(shared, rows.z1, across=True)
        draw.li_bar(C_NODES[2], rows.z1, p_contacts[2][0])
        draw.li_run(shared, C_NODES[2], rows.z1)

        # Gate LB from the LB drains at Z2; RST from its rail
        draw.poly(C_GATES[1], rows.c_p_bottom - 130, rows.z2_low)
        draw.pad(C_GATES[1], rows.z2_low, across=True)
        draw.li_run(C_NODES[0], C_GATES[1], rows.z2_low)
        draw.poly(C_GATES[2], n_bottom - 130, rows.z2_low)
        draw.pad(C_GATES[2], rows.z2_low, "met2")

        # L arrives on met1 from row B, across the gap
        draw.stack(C_NODES[2], middle, "met1")
        draw.box("met1", C_NODES[2], middle - 115, NODES[4] + 70, middle + 115)

        # Supplies and the well tap
        draw.stack(C_NODES[1], p_contacts[1][-1], "met2")
        for index in (1, 3):
            draw.stack(C_NODES[index], n_contacts[index][0], "met2")
        draw.tap(*rows.taps["c_p"])

    # Row B: the latch's write stack, two SAE fingers in the middle
    def _row_b(self, draw, rows):
        bottom, top = rows.b_bottom, rows.b_top
        spans = draw.strip(NODES, GATES, (420,) * 4, bottom, up=True)
        contacts = [draw.node_contacts(x, span) for x, span in zip(NODES, spans)]

        # SN and SNB from Z3
        for gate in (GATES[0], GATES[3]):
            draw.poly(gate, bottom - 130, rows.z3)
            draw.pad(gate, rows.z3, across=True)

        # SAE: both fingers joined under the row
        for gate in (GATES[1], GATES[2]):
            draw.poly(gate, rows.z2_high, top + 130)
        draw.box("poly", GATES[1] - 75, rows.z2_high - 165, GATES[2] + 75, rows.z2_high + 165)
        draw.pad(NODES[2], rows.z2_high, "met2")

        # Join the two F nodes under the row
        for index in (1, 3):
            draw.li_bar(NODES[index], rows.f_join, contacts[index][0])
        draw.li_run(NODES[1], NODES[3], rows.f_join)

        # LB straight down to row C; L on met1
        c_p_contact = licon_rows(rows.c_p_bottom, rows.c_p_top)[0]
        draw.li_bar(NODES[0], c_p_contact, contacts[0][-1])
        draw.stack(NODES[4], contacts[4][0], "met1")
        draw.box("met1", NODES[4] - 70, rows.c_gap_middle, NODES[4] + 70, contacts[4][0])

        # Supply
        draw.stack(NODES[2], contacts[2][0], "met2")

    # Row A: sense inverter and its buffer, n below p, MO from the top edge
    def _row_a(self, draw, rows):
        n_top, p_bottom = rows.a_n_top, rows.a_p_bottom
        nodes, gates = NODES[:3], GATES[:2]
        n_spans = draw.strip(nodes, gates, rows.a_widths, n_top, up=False)
        p_spans = draw.strip(nodes, gates, rows.a_widths, p_bottom, up=True)
        n_contacts = [draw.node_contacts(x, span) for x, span in zip(nodes, n_spans)]
        p_contacts = [draw.node_contacts(x, span) for x, span in zip(nodes, p_spans)]

        # SN and SNB cross the gap
        for index in (0, 2):
            draw.li_bar(nodes[index], n_contacts[index][0], p_contacts[index][-1])

        # MO gate from the top
        draw.poly(gates[0], n_top - rows.w_sense - 130, rows.z4)
        draw.pad(gates[0], rows.z4, "met1")
        draw.box("met1", MO_TRACK[0], rows.z4 - 165, gates[0] + 130, rows.z4 + 165)
        draw.box("met1", MO_TRACK[0], rows.z4 - 165, MO_TRACK[1], rows.height)

        # SN to its own gate and to row B's, at Z3
        draw.poly(gates[1], rows.z3, p_bottom + 420 + 130)
        draw.pad(gates[1], rows.z3, across=True)
        draw.li_bar(nodes[0], rows.z3, n_contacts[0][0])
        draw.li_run(nodes[0], gates[1], rows.z3)

        # SNB across the gap, down the right side to row B's gate
        middle = n_top + GAP // 2
        draw.li_run(nodes[2], NODES[4], middle)
        draw.li_bar(NODES[4], rows.z3, middle)
        draw.li_run(GATES[3], NODES[4], rows.z3)

        # Supplies and taps
        draw.stack(nodes[1], n_contacts[1][-1], "met2")
        draw.stack(nodes[1], p_contacts[1][0], "met2")
        draw.tap(*rows.taps["a_n"])
        draw.tap(*rows.taps["a_p"])

    def _wells_and_implants(self, draw, rows):
        width = SLICE_WIDTH
        margin = 125

        # Wells, full width so that slices join
        for y1, y2 in rows.wells:
            draw.box("nwell", 0, y1, width, y2)

        # Implants of each row, cut around the taps of the other kind
        def band(kind, y1, y2, tap=None):
            other = "psdm" if kind == "nsdm" else "nsdm"
            if tap is None:
                draw.box(kind, 0, y1 - margin, width, y2 + margin)
                return
            x1, x2, ty1, ty2 = tap
            draw.box(kind, 0, y1 - margin, x1, y2 + margin)
            if x2 < width:
                draw.box(kind, x2, y1 - margin, width, y2 + margin)
            draw.box(other, x1, ty1 - margin, x2, ty2 + margin)

        def tap_box(key, to_edge=False):
            x, y = rows.taps[key]
            return (x - TAP_HALF[0] - margin, width if to_edge else x + TAP_HALF[0] + margin,
                    y - TAP_HALF[1], y + TAP_HALF[1])

        d_n_far = rows.d_n_top - max(rows.d_n_widths)
        band("nsdm", d_n_far, rows.d_n_top, tap_box("d_n", to_edge=True))
        band("psdm", rows.d_p_bottom, rows.d_p_top)
        band("psdm", rows.c_p_bottom, rows.c_p_top, tap_box("c_p"))
        band("nsdm", rows.c_n_bottom, rows.c_n_top)
        band("nsdm", rows.b_bottom, rows.b_top)
        a_far = rows.a_n_top - max(rows.a_widths)
        band("nsdm", a_far, rows.a_n_top, tap_box("a_n"))
        band("psdm", rows.a_p_bottom, rows.a_p_top, tap_box("a_p"))

        # One npc band for each level of poly contacts
        for y1, y2 in ((rows.z0, rows.z0), (rows.z1, rows.z1), (rows.z2_low, rows.z2_high),
                       (rows.z3, rows.z3), (rows.z4, rows.z4)):
            draw.box("npc", 0, y1 - 185, width, y2 + 185)

    def _supplies(self, draw, rows):
        for net, y1, y2 in rows.rails:
            draw.box("met2", 0, y1, SLICE_WIDTH, y2)

        # Join the supply regions on met3
        vss = [rows.d_n_top - 210, rows.c_n_bottom + 210, rows.b_bottom + 210]
        vddi = [rows.d_p_bottom + 210, rows.a_p_bottom + 210]
        for (x1, x2), centres in (((300, 700), vss), ((1500, 1900), vddi)):
            for y in centres:
                draw.via2((x1 + x2) // 2, y)
            draw.box("met3", x1, min(centres) - 165, x2, max(centres) + 165)

    @property
    def q_x(self):
        return NODES[2]

    def control_labels(self):
        """Labels of the controls on their met2 rails, as (metal, text, x, y)."""
        rows = self.rows
        return [("met2", "CLAMP", 100, rows.z0), ("met2", "RST", 100, rows.z2_low),
                ("met2", "SAE", 100, rows.z2_high)]

    def _labels(self, canvas, rows):
        canvas.label("met1", "MO", sum(MO_TRACK) // 2 // 5 * 5, rows.height - 100)
        canvas.label("met1", "Q", self.q_x, 100)
        for metal, text, x, y in self.control_labels():
            canvas.label(metal, text, x, y)
        canvas.label("met2", "VDDI", 100, rows.a_p_bottom + 210)
        canvas.label("met2", "VSS", 100, rows.b_bottom + 210)
