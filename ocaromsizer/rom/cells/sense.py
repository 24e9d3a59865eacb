"""Sense slice: single-ended sense amplifier, output latch, Q driver and Q clamp"""

from dataclasses import dataclass

from ..config import SIZE_BOUNDS
from ..draw import Canvas, DrawError
from .circuit import Circuit

# Sense inverter pfet width over its nfet width
SENSE_RATIO = 1.0

# Length of the decision pair's DB-side nfet, in um. It sets the level of the mux output at which
# the slice changes its result: at 1.0 um that level falls below 20% of the supply at ss, 1.62 V,
# -40 C, and at 2.0 um above 70% of it at tt (study Decision stage of the sense slice).
REF_LENGTH = 1.5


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
    ports = ["MO", "SAE", "PCHB", "RST", "CLAMP", "Q", "VDDI", "VSS"]

    def __init__(self, kit, sizes, name="rom_sense"):
        self.kit = kit
        self.name = name
        self.w_sense = sizes["w_sense"]
        self.w_q = sizes["w_q"]

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Sense the mux output against the inverter's own threshold
        c.inverter("MO", "SN", "VDDI", wn=self.w_sense, wp=SENSE_RATIO * self.w_sense)

        # Decide at SAE's rising edge in a regenerative pair: the tail pulls T low, the D side through
        # SN in series with DB's gate, the DB side through one long nfet on D's gate. D falls if SN is
        # high enough to beat the long nfet, else DB falls, and the fallen side turns the other's pull
        # down off and its pfet on, so the pair holds its decision whatever SN does after it. D and DB
        # are precharged with the bitlines, so no pfet holds either against SAE.
        c.nfet("T", "SAE", "VSS", 0.42)
        c.nfet("X", "SN", "T", 0.42)
        c.nfet("D", "DB", "X", 0.42)
        c.nfet("DB", "D", "T", 0.42, REF_LENGTH)
        c.pfet("D", "DB", "VDDI", 0.42)
        c.pfet("DB", "D", "VDDI", 0.42)
        c.pfet("D", "PCHB", "VDDI", 0.42)
        c.pfet("DB", "PCHB", "VDDI", 0.42)

        # Hold the result in a set-reset latch that only D and DB write
        c.nand(["D", "QB"], "L", "VDDI", wn=0.42, wp=0.42)
        c.nand(["DB", "L"], "QB", "VDDI", wn=0.42, wp=0.42)
        c.nfet("L", "RST", "VSS", 0.42)

        # Drive Q, clamped low from the always-on side
        c.inverter("QB", "Q", "VDDI", wn=q_nfet_width(self.w_q), wp=self.w_q)
        c.nfet("Q", "CLAMP", "VSS", 0.42)
        return c

    def spice(self):
        return self.circuit().spice()


# Slice layout, in nm. Four columns of the array wide, drawn as rows of devices with vertical poly:
# A senses, B decides in the regenerative pair, E carries the pair's long reference nfet, C holds the
# result, D drives Q. Device widths only move heights, so every x below is fixed and the slice draws
# any size within the configured bounds.
SLICE_WIDTH = 2760
MO_TRACK = (230, 460)

# Node and gate centres of a row of 480 nm gate pitch
NODES = (420, 900, 1380, 1860, 2340)
GATES = (660, 1140, 1620, 2100)

# Row E's two nodes keep the node to gate space of the 480 nm pitch on either side of the long gate
LONG_GATE = round(REF_LENGTH * 1000)
E_NODES = (NODES[0], NODES[0] + LONG_GATE + 2 * 165)

# Pads beside their gate by this much, so that their li and met1 clear those of the next column
PAD_SHIFT = 100

# SN drops on met1 between the p strip's DB contact and its middle VDDI contact. D drops past row B's
# n strip over the X node, and DB lands on its gate right of that drop.
SN_DROP_X = 1040
D_DROP_X = 1480
DB_PAD_X = 1820

# Diffusion edge to a poly contact's licon centre, pad pitch and the gap between p and n diffusion.
# The far offset is taken where a gate of the other row ends on the pad's column, to keep poly space.
PAD_OFFSET = 355
FAR_PAD_OFFSET = 505
LEVEL_PITCH = 540
GAP = 700
WELL_EDGE = 450
TAP_HALF = (145, 205)
FLAT_TAP_HALF = (210, 85)

# Where each device of SenseSlice.circuit() is drawn, in the order that it writes them: its strip and the
# indices of its gates in the strip, one for each finger
DRAWN_DEVICES = (
    ("X0", "a_p", (0,)),
    ("X1", "a_n", (0,)),
    ("X2", "b_n", (0,)),
    ("X3", "b_n", (1,)),
    ("X4", "b_n", (2,)),
    ("X5", "e", (0,)),
    ("X6", "b_p", (2,)),
    ("X7", "b_p", (1,)),
    ("X8", "b_p", (3,)),
    ("X9", "b_p", (0,)),
    ("X10", "c_n", (0,)),
    ("X11", "c_n", (1,)),
    ("X12", "c_p", (0,)),
    ("X13", "c_p", (1,)),
    ("X14", "c_n", (3,)),
    ("X15", "c_n", (2,)),
    ("X16", "c_p", (3,)),
    ("X17", "c_p", (2,)),
    ("X18", "d_n", (0,)),
    ("X19", "d_p", (0, 1)),
    ("X20", "d_n", (1,)),
    ("X21", "d_n", (2,)),
)


@dataclass(frozen=True)
class Strip:
    """Devices side by side on one diffusion, aligned on the anchor edge and growing up or down from it, in nm."""

    nodes: tuple
    gates: tuple
    widths: tuple
    anchor: int
    up: bool
    lengths: tuple = None

    def gate_centre(self, index):
        """Middle of a gate's poly across, and of its own device's width along."""
        x = self.gates[index]
        length = self.lengths[index] if self.lengths else 150
        sign = 1 if self.up else -1
        return (x - length // 2 + x + length - length // 2) / 2, self.anchor + sign * self.widths[index] / 2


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
        return self.q_fingers

    # Bottom up: Z0 pads (RST, CLAMP), row D (n, p), Z1 pads, row C (p, n), Z2 pads, row E, E pads,
    # row B (n, gap pads low and high, p), Z3 pads, row A (p, n), Z4
    @property
    def z0_low(self):
        return 300

    @property
    def z0_high(self):
        return self.z0_low + LEVEL_PITCH

    @property
    def d_n_top(self):
        return self.z0_high + PAD_OFFSET + max(self.d_n_widths)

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
        return self.z1 + FAR_PAD_OFFSET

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
    def z2(self):
        return self.c_n_top + PAD_OFFSET

    @property
    def e_bottom(self):
        return self.z2 + FAR_PAD_OFFSET

    @property
    def e_top(self):
        return self.e_bottom + 420

    @property
    def e_pads(self):
        """Above row E, where D lands on the long gate and T crosses to row B."""
        return self.e_top + PAD_OFFSET

    @property
    def b_n_bottom(self):
        return self.e_pads + FAR_PAD_OFFSET

    @property
    def b_n_top(self):
        return self.b_n_bottom + 420

    @property
    def b_gap_low(self):
        """Row B's lower pads: SAE, SN and DB on the n gates."""
        return self.b_n_top + PAD_OFFSET

    @property
    def b_gap_high(self):
        """Row B's upper pads: PCHB and D on the p gates."""
        return self.b_gap_low + LEVEL_PITCH

    @property
    def b_p_bottom(self):
        return self.b_gap_high + PAD_OFFSET

    @property
    def b_p_top(self):
        return self.b_p_bottom + 420

    @property
    def z3(self):
        return self.b_p_top + PAD_OFFSET

    @property
    def a_p_bottom(self):
        return self.z3 + PAD_OFFSET

    @property
    def a_p_top(self):
        return self.a_p_bottom + self.w_sense

    @property
    def a_n_bottom(self):
        return self.a_p_top + GAP

    @property
    def a_n_top(self):
        return self.a_n_bottom + self.w_sense

    @property
    def z4(self):
        return self.a_n_top + PAD_OFFSET

    @property
    def height(self):
        return self.z4 + 400

    @property
    def c_gap_middle(self):
        """Row C's gap, where L meets its gate and QB crosses on met1."""
        return self.c_p_top + GAP // 2

    @property
    def strips(self):
        """Each row's strips of devices, by row and kind; all grow up from their anchor but d_n, which grows down."""
        e_gate = sum(E_NODES) // 2
        return {
            "d_n": Strip(NODES[:4], GATES[:3], self.d_n_widths, self.d_n_top, up=False),
            "d_p": Strip(NODES[1:4], GATES[1:3], self.d_p_widths, self.d_p_bottom, up=True),
            "c_p": Strip(NODES, GATES, (420,) * 4, self.c_p_bottom, up=True),
            "c_n": Strip(NODES, GATES, (420,) * 4, self.c_n_bottom, up=True),
            "e": Strip(E_NODES, (e_gate,), (420,), self.e_bottom, up=True, lengths=(LONG_GATE,)),
            "b_n": Strip(NODES[:4], GATES[:3], (420,) * 3, self.b_n_bottom, up=True),
            "b_p": Strip(NODES, GATES, (420,) * 4, self.b_p_bottom, up=True),
            "a_p": Strip(NODES[:2], GATES[:1], (self.w_sense,), self.a_p_bottom, up=True),
            "a_n": Strip(NODES[:2], GATES[:1], (self.w_sense,), self.a_n_bottom, up=True),
        }

    @property
    def rails(self):
        """Met2 rails and supply regions as (net, y1, y2)."""
        return [
            ("RST", self.z0_low - 165, self.z0_low + 165),
            ("CLAMP", self.z0_high - 165, self.z0_high + 165),
            ("VSS", self.d_n_top - max(self.d_n_widths), self.d_n_top),
            ("VDDI", self.d_p_bottom, self.c_p_top),
            ("VSS", self.c_n_bottom, self.b_n_top),
            ("SAE", self.b_gap_low - 165, self.b_gap_low + 165),
            ("PCHB", self.b_gap_high - 165, self.b_gap_high + 165),
            ("VDDI", self.b_p_bottom, self.a_p_top),
            ("VSS", self.a_n_bottom, self.a_n_top),
        ]

    @property
    def wells(self):
        """The two nwells on VDDI, full width, as (y1, y2)."""
        return [(self.d_n_top + WELL_EDGE, self.c_p_top + 250), (self.b_n_top + WELL_EDGE, self.a_p_top + 250)]

    @property
    def taps(self):
        """Tap centres of the rows that hold one, as (x, y)."""
        return {
            "d_n": (2445, self.d_n_top - TAP_HALF[1]),
            "d_p": (2425, self.d_p_bottom + TAP_HALF[1]),
            "a_p": (1960, self.a_p_bottom + TAP_HALF[1]),
            "a_n": (1960, self.a_n_bottom + TAP_HALF[1]),
        }

    @property
    def z2_tap(self):
        """Centre of the flat tap in Z2, on the VSS bar between rows C and E.

        Once slices abut, the two full-width nwells shut this substrate off from every other tap, and
        Magic's latch-up reach does not cross a well, so the substrate between them needs a tap of its own.
        """
        return NODES[2], self.z2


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

    def lay(self, strip):
        return self.strip(strip.nodes, strip.gates, strip.widths, strip.anchor, strip.up, strip.lengths)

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

    def met1_bar(self, x, y1, y2):
        self.box("met1", x - 70, min(y1, y2), x + 70, max(y1, y2))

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

    def flat_tap(self, x, y):
        hx, hy = FLAT_TAP_HALF
        self.box("tap", x - hx, y - hy, x + hx, y + hy)
        self.square("licon", x, y, 170)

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
        self._row_e(draw, rows)
        self._row_b(draw, rows)
        self._row_a(draw, rows)
        self._wells_and_implants(draw, rows)
        self._supplies(draw, rows)
        if labels:
            self._labels(canvas, rows)
        return canvas

    # Row D: Q driver, clamp and the L reset, n below p, Q down to the bottom edge
    def _row_d(self, draw, rows):
        n_top, p_bottom = rows.d_n_top, rows.d_p_bottom
        n_strip, p_strip = rows.strips["d_n"], rows.strips["d_p"]
        n_nodes, p_nodes = n_strip.nodes, p_strip.nodes
        n_spans = draw.lay(n_strip)
        p_spans = draw.lay(p_strip)
        p_far = p_bottom + max(rows.d_p_widths)
        n_contacts = [draw.node_contacts(x, span) for x, span in zip(n_nodes, n_spans)]
        p_contacts = [draw.node_contacts(x, span) for x, span in zip(p_nodes, p_spans)]

        # Gates: RST and CLAMP from their rails at Z0, CLAMP jogging right; QB on through row C
        draw.poly(GATES[0], rows.z0_low, n_top + 130)
        draw.pad(GATES[0], rows.z0_low, "met2")
        draw.poly(GATES[2], rows.z0_high, n_top + 130)
        draw.box("poly", GATES[2] - 75, rows.z0_high - 165, GATES[3] + 135, rows.z0_high + 165)
        draw.pad(GATES[3], rows.z0_high, "met2")
        draw.poly(GATES[1], n_top - rows.q_nfet - 130, rows.c_n_top + 130)
        draw.poly(GATES[2], p_bottom - 130, p_far + 130)
        draw.box("poly", GATES[1] - 75, p_far + 130, GATES[2] + 75, p_far + 280)

        # Q across the gap and down to the bottom edge
        draw.li_bar(NODES[2], n_contacts[2][0], p_contacts[1][-1])
        q_y = n_contacts[2][0]
        draw.stack(NODES[2], q_y, "met1")
        draw.met1_bar(NODES[2], 0, q_y)

        # L up the left side to row C at Z1
        draw.li_bar(NODES[0], n_contacts[0][0], rows.z1)

        # Supplies and taps
        for index in (1, 3):
            draw.stack(NODES[index], n_contacts[index][-1], "met2")
        for index in (0, 2):
            draw.stack(p_nodes[index], p_contacts[index][0], "met2")
        draw.tap(*rows.taps["d_n"])
        draw.tap(*rows.taps["d_p"])

    # Row C: the set-reset latch, p below n, each output crossing to the other NAND's gate
    def _row_c(self, draw, rows):
        p_spans = draw.lay(rows.strips["c_p"])
        n_spans = draw.lay(rows.strips["c_n"])
        p_contacts = [draw.node_contacts(x, span) for x, span in zip(NODES, p_spans)]
        n_contacts = {index: draw.node_contacts(NODES[index], n_spans[index]) for index in (0, 2, 4)}
        middle = rows.c_gap_middle

        # Gates: D on up to the long gate in row E, DB from Z2, L in the gap; QB is row D's line
        draw.poly(GATES[0], rows.c_p_bottom - 130, rows.e_bottom)
        draw.poly(GATES[3], rows.c_p_bottom - 130, rows.z2)
        draw.pad(GATES[3], rows.z2, across=True)
        draw.poly(GATES[2], rows.c_p_bottom - 130, rows.c_n_top + 130)
        draw.pad(GATES[2], middle, across=True)

        # L from both drains to its gate, and down to the reset pull-down at Z1
        draw.li_bar(NODES[0], middle, n_contacts[0][0])
        draw.li_bar(NODES[1], rows.z1, middle)
        draw.li_run(NODES[0], GATES[2], middle)
        draw.li_run(NODES[0], NODES[1], rows.z1)

        # QB: drains joined on met1 over the gap, then down to its line at Z1
        draw.stack(NODES[3], p_contacts[3][-1], "met1")
        draw.stack(NODES[4], n_contacts[4][0], "met1")
        draw.met1_bar(NODES[3], p_contacts[3][-1], middle)
        draw.box("met1", NODES[3] - 70, middle - 115, NODES[4] + 70, middle + 115)
        draw.met1_bar(NODES[4], middle, n_contacts[4][0])
        draw.li_bar(NODES[3], rows.z1, p_contacts[3][-1])
        draw.li_run(NODES[2], NODES[3], rows.z1)
        draw.pad(NODES[2], rows.z1, across=True)
        draw.box("poly", GATES[1] - 75, rows.z1 - 165, NODES[2] - 135, rows.z1 + 165)

        # Supplies, and the tap in Z2 on the VSS bar
        for index in (0, 2, 4):
            draw.stack(NODES[index], p_contacts[index][0], "met2")
        draw.stack(NODES[2], n_contacts[2][0], "met2")
        draw.flat_tap(*rows.z2_tap)
        draw.li_bar(NODES[2], n_contacts[2][0], rows.z2 + 165)

    # Row E: the long reference nfet, T on the left, DB on the right, its gate on row C's D line
    def _row_e(self, draw, rows):
        strip = rows.strips["e"]
        gate = strip.gates[0]
        spans = draw.lay(strip)
        contacts = [draw.node_contacts(x, span) for x, span in zip(E_NODES, spans)]
        draw.poly(gate, rows.e_bottom - 130, rows.e_top + 130, length=LONG_GATE)
        b_n_contacts = licon_rows(rows.b_n_bottom, rows.b_n_top)

        # T across to row B's tail node at the pads above
        draw.li_bar(E_NODES[0], contacts[0][-1], rows.e_pads)
        draw.li_run(E_NODES[0], NODES[1], rows.e_pads)
        draw.li_bar(NODES[1], rows.e_pads, b_n_contacts[0])

        # D lands on the long gate under row B's D node
        draw.box("poly", NODES[3] - 135, rows.e_top, NODES[3] + 135, rows.e_pads)
        draw.pad(NODES[3], rows.e_pads)
        draw.li_bar(NODES[3], rows.e_pads, b_n_contacts[0])

        # DB from row C's gate at Z2 up past row B's n strip to its pads in the gap
        draw.li_run(GATES[3], E_NODES[1], rows.z2)
        draw.li_bar(E_NODES[1], rows.z2, rows.b_gap_low)

    # Row B: the regenerative pair, n below p. The n strip is the tail, then SN and DB in series up to D;
    # the p strip holds the cross-coupled pfets between the two precharge pfets.
    def _row_b(self, draw, rows):
        n_nodes = rows.strips["b_n"].nodes
        n_spans = draw.lay(rows.strips["b_n"])
        p_spans = draw.lay(rows.strips["b_p"])
        n_contacts = {index: draw.node_contacts(n_nodes[index], n_spans[index]) for index in (0, 1, 3)}
        p_contacts = [draw.node_contacts(x, span) for x, span in zip(NODES, p_spans)]
        low, high = rows.b_gap_low, rows.b_gap_high

        # Gates: SAE and SN to the low pads, PCHB and D to the high pads, DB through both strips to Z3
        draw.poly(GATES[0], rows.b_n_bottom - 130, low)
        draw.pad(GATES[0] - PAD_SHIFT, low, "met2")
        draw.poly(GATES[1], rows.b_n_bottom - 130, low)
        draw.pad(GATES[1], low, "met1")
        draw.poly(GATES[0], high, rows.b_p_top + 130)
        draw.pad(GATES[0] - PAD_SHIFT, high, "met2")
        draw.poly(GATES[1], high, rows.b_p_top + 130)
        draw.pad(GATES[1], high)
        draw.poly(GATES[3], high, rows.b_p_top + 130)
        draw.pad(GATES[3] + PAD_SHIFT, high, "met2")
        draw.poly(GATES[2], rows.b_n_bottom - 130, rows.z3)

        # DB: from row E to its gate at the low pads, and from the p drain to its gate at Z3
        draw.pad(DB_PAD_X, low)
        draw.li_run(DB_PAD_X, E_NODES[1], low)
        draw.li_bar(NODES[1], p_contacts[1][-1], rows.z3)
        draw.li_run(NODES[1], GATES[2], rows.z3)
        draw.pad(GATES[2], rows.z3, across=True)

        # D: the p drain to its gate at the high pads, and down past the n strip to row E's pad
        draw.li_bar(NODES[3], high, p_contacts[3][0])
        draw.li_run(GATES[1], NODES[3], high)
        draw.li_bar(D_DROP_X, rows.e_pads, high)
        draw.li_run(D_DROP_X, NODES[3], rows.e_pads)

        # SN on met1 from Z3, where row A hands it over, down to its pad
        draw.box("met1", NODES[0] - 70, rows.z3 - 70, SN_DROP_X + 70, rows.z3 + 70)
        draw.met1_bar(SN_DROP_X, low, rows.z3)

        # Supplies
        draw.stack(NODES[0], n_contacts[0][0], "met2")
        for index in (0, 2, 4):
            draw.stack(NODES[index], p_contacts[index][0], "met2")

    # Row A: the sense inverter, p below n, MO from the top edge
    def _row_a(self, draw, rows):
        nodes, gate = NODES[:2], GATES[0]
        p_spans = draw.lay(rows.strips["a_p"])
        n_spans = draw.lay(rows.strips["a_n"])
        p_contacts = [draw.node_contacts(x, span) for x, span in zip(nodes, p_spans)]
        n_contacts = [draw.node_contacts(x, span) for x, span in zip(nodes, n_spans)]

        # MO gate from the top
        draw.poly(gate, rows.a_p_bottom - 130, rows.z4)
        draw.pad(gate, rows.z4, "met1")
        draw.box("met1", MO_TRACK[0], rows.z4 - 165, gate + 130, rows.z4 + 165)
        draw.box("met1", MO_TRACK[0], rows.z4 - 165, MO_TRACK[1], rows.height)

        # SN across the gap and down to Z3, where it rises to row B's met1
        draw.li_bar(nodes[0], rows.z3 - 165, n_contacts[0][-1])
        draw.stack(nodes[0], rows.z3, "met1")

        # Supplies and taps
        draw.stack(nodes[1], p_contacts[1][0], "met2")
        draw.stack(nodes[1], n_contacts[1][0], "met2")
        draw.tap(*rows.taps["a_p"])
        draw.tap(*rows.taps["a_n"])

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
        band("psdm", rows.d_p_bottom, rows.d_p_top, tap_box("d_p", to_edge=True))
        band("psdm", rows.c_p_bottom, rows.c_p_top)
        band("nsdm", rows.c_n_bottom, rows.c_n_top)
        band("nsdm", rows.e_bottom, rows.e_top)
        band("nsdm", rows.b_n_bottom, rows.b_n_top)
        band("psdm", rows.b_p_bottom, rows.b_p_top)
        band("psdm", rows.a_p_bottom, rows.a_p_top, tap_box("a_p"))
        band("nsdm", rows.a_n_bottom, rows.a_n_top, tap_box("a_n"))
        x, y = rows.z2_tap
        draw.box("psdm", x - FLAT_TAP_HALF[0] - margin, y - FLAT_TAP_HALF[1] - margin,
                 x + FLAT_TAP_HALF[0] + margin, y + FLAT_TAP_HALF[1] + margin)

        # One npc band for each level of poly contacts; Z2's stops 90 nm short of the tap's licon
        for y1, y2 in ((rows.z0_low, rows.z0_high), (rows.z1, rows.z1), (rows.c_gap_middle, rows.c_gap_middle),
                       (rows.e_pads, rows.e_pads), (rows.b_gap_low, rows.b_gap_high), (rows.z3, rows.z3),
                       (rows.z4, rows.z4)):
            draw.box("npc", 0, y1 - 185, width, y2 + 185)
        draw.box("npc", 0, y - 185, x - 175, y + 185)
        draw.box("npc", x + 175, y - 185, width, y + 185)

    def _supplies(self, draw, rows):
        for net, y1, y2 in rows.rails:
            draw.box("met2", 0, y1, SLICE_WIDTH, y2)

        # Join the supply regions on met3
        vss = [rows.d_n_top - 210, rows.c_n_bottom + 210, rows.a_n_bottom + 210]
        vddi = [rows.d_p_bottom + 210, rows.b_p_bottom + 210, rows.a_p_bottom + 210]
        for (x1, x2), centres in (((300, 700), vss), ((1500, 1900), vddi)):
            for y in centres:
                draw.via2((x1 + x2) // 2, y)
            draw.box("met3", x1, min(centres) - 165, x2, max(centres) + 165)

    def device_fingers(self):
        """Each device of the slice's circuit as (name, gate centre of each of its fingers), in nm."""
        strips = self.rows.strips
        return [(name, tuple(strips[key].gate_centre(index) for index in gates)) for name, key, gates in DRAWN_DEVICES]

    @property
    def q_x(self):
        return NODES[2]

    def control_labels(self):
        """Labels of the controls on their met2 rails, as (metal, text, x, y)."""
        rows = self.rows
        return [("met2", "RST", 100, rows.z0_low), ("met2", "CLAMP", 100, rows.z0_high),
                ("met2", "SAE", 100, rows.b_gap_low), ("met2", "PCHB", 100, rows.b_gap_high)]

    def _labels(self, canvas, rows):
        canvas.label("met1", "MO", sum(MO_TRACK) // 2 // 5 * 5, rows.height - 100)
        canvas.label("met1", "Q", self.q_x, 100)
        for metal, text, x, y in self.control_labels():
            canvas.label(metal, text, x, y)
        canvas.label("met2", "VDDI", 100, rows.a_p_bottom + 210)
        canvas.label("met2", "VSS", 100, rows.c_n_bottom + 210)
