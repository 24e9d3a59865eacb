"""Static CMOS gates drawn across a band with horizontal poly"""

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from ..draw import DrawError

# A band is one array row high. Its devices run across it with horizontal gates, and two bands mirrored
# about their shared edge form a pair whose source rows meet on that edge. Distances d are in nm from
# the pair's middle, away from it.
ROW = 1675
PAIR = 2 * ROW
NODES = (0, 430, 860, 1290)
GATES = (215, 645, 1075)

# Diffusion past the last node's centre, and the gap between an n strip and a p strip
END = 125
GAP = 520

# Licon pitch along a node row, and how far licons keep from the strip's sides
LICON_PITCH = 340
LICON_SIDE = 145

# A supply rail sits over the first 420 nm of its strip
RAIL_OFFSET = 210
RAIL_HALF = 115

# Tracks of met2 in a band, as the array's wordlines lie
TRACKS = (170, 510, 1165, 1505)


def reach(gates):
    """Diffusion reach from the pair's middle of a strip with this many gates."""
    return NODES[gates] + END


class Sketch:
    """Shapes of one cell, collected by layer and merged when the cell is written."""

    # Gaps under the space rule of these layers are filled when they are merged
    CLOSE = {"npc": 135, "nsdm": 190, "psdm": 190, "nwell": 0}

    def __init__(self, kit):
        self.kit = kit
        self.grid = kit.rule("grid")
        self.regions = defaultdict(db.Region)
        self.labels = []
        self.gates = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            if value % self.grid:
                raise DrawError(f"{layer} box {(x1, y1, x2, y2)} is off the {self.grid} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"empty {layer} box {(x1, y1, x2, y2)}")
        self.regions[layer].insert(db.Box(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half)

    def label(self, metal, text, x, y):
        self.labels.append((metal, text, x, y))

    def merged(self, layer):
        region = self.regions[layer].merged()
        grow = self.CLOSE.get(layer, 0)
        if layer == "npc":
            # Pads closer than the npc space share the box around them, until no two boxes are that close
            count = None
            while count != region.count():
                count = region.count()
                region = db.Region([polygon.bbox().enlarged(-grow, -grow)
                                    for polygon in region.sized(grow).merged().each()]).merged()
        elif grow:
            region = region.sized(grow).merged().sized(-grow)
        if layer == "nsdm":
            region -= self.regions["psdm"]
        return region

    def write(self, layout, name):
        cell = layout.create_cell(name)
        for layer in list(self.regions):
            spec = self.kit.layer(layer)
            cell.shapes(layout.layer(spec.layer, spec.datatype)).insert(self.merged(layer))
        for metal, text, x, y in self.labels:
            spec = self.kit.labels[metal]
            cell.shapes(layout.layer(spec.layer, spec.datatype)).insert(db.Text(text, db.Trans(x, y)))
        return cell


class Band:
    """One band of a pair: y runs from the pair's middle towards the band's far edge."""

    def __init__(self, sketch, mid, side):
        self.sketch = sketch
        self.mid = mid
        self.side = side

    def y(self, d):
        return self.mid + self.side * d

    def box(self, layer, x1, x2, d1, d2):
        self.sketch.box(layer, x1, self.y(d1), x2, self.y(d2))

    def square(self, layer, x, d, size):
        half = size // 2
        self.box(layer, x - half, x + size - half, d - half, d + size - half)

    # Wiring
    def li_bar(self, x, d1, d2):
        self.box("li", x - 85, x + 85, min(d1, d2) - 85, max(d1, d2) + 85)

    def li_run(self, x1, x2, d):
        self.box("li", min(x1, x2) - 85, max(x1, x2) + 85, d - 85, d + 85)

    def poly_line(self, x1, x2, d):
        self.box("poly", x1, x2, d - 75, d + 75)

    def poly_pad(self, x, d, across=True):
        """Poly contact up to li; the poly is wide along x on a line, along d on a vertical bar."""
        if across:
            self.box("poly", x - 165, x + 165, d - 135, d + 135)
        else:
            self.box("poly", x - 135, x + 135, d - 165, d + 165)
        self.box("li", x - 85, x + 85, d - 165, d + 165)
        self.square("licon", x, d, 170)
        self.square("npc", x, d, 370)

    def pair_pad(self, x):
        """One contact on the pair's middle for the first gate row of both bands, which share its input."""
        self.box("poly", x - 165, x + 165, -GATES[0] - 75, GATES[0] + 75)
        self.poly_pad(x, 0)

    def mcon(self, x, d):
        """Mcon from li to a met1 pad."""
        self.square("mcon", x, d, 170)
        self.box("met1", x - 115, x + 115, d - 145, d + 145)

    def via_stack(self, x, d):
        """Mcon, met1 pad and via up to a met2 pad; the li below is the caller's."""
        self.square("mcon", x, d, 170)
        self.box("met1", x - 160, x + 160, d - 145, d + 145)
        self.square("via", x, d, 150)
        self.box("met2", x - 160, x + 160, d - 130, d + 130)

    def via(self, x, d):
        """Via from a met1 lane to a met2 track."""
        self.square("via", x, d, 150)
        self.box("met1", x - 130, x + 130, d - 160, d + 160)
        self.box("met2", x - 160, x + 160, d - 130, d + 130)

    def track(self, x1, x2, d):
        self.box("met2", x1, x2, d - 70, d + 70)

    def tap(self, x, d, kind):
        """A flat tap on the band's edge or past its last strip, contacted up to its rail."""
        self.box("tap", x - 210, x + 210, d - 85, d + 85)
        self.square("licon", x, d, 170)
        self.box("li", x - 170, x + 170, d - 85, d + 85)
        self.mcon(x, d)
        self.box("psdm" if kind == "n" else "nsdm", x - 335, x + 335, d - 210, d + 210)


@dataclass
class Gate:
    """A static CMOS gate: an inverter of one or two fingers, or a NAND of two or three inputs.

    Inputs are listed as the schematic lists them, the first one's nfet next to the output. Widths
    are per gate row in nm, from the pair's middle out.
    """

    kind: str
    inputs: list
    output: str
    n_widths: list
    p_widths: list
    supply: str = "VDDI"
    ground: str = "VSS"

    @property
    def rows(self):
        return len(self.n_widths)

    def row_input(self, row):
        """The input on a gate row: an inverter's every row, a NAND's last input nearest the middle."""
        if self.kind == "inv":
            return self.inputs[0]
        return self.inputs[len(self.inputs) - 1 - row]

    def nodes(self, kind):
        """Net of each node row of the n or p strip; None for an inner node of a stack."""
        count = self.rows + 1
        if self.kind == "inv":
            rail = self.ground if kind == "n" else self.supply
            return [rail if index % 2 == 0 else self.output for index in range(count)]
        if kind == "n":
            return [self.ground] + [None] * (count - 2) + [self.output]
        return [self.supply if index % 2 == 0 else self.output for index in range(count)]

    @property
    def reach(self):
        return reach(self.rows)


def inverter(a, y, wn, wp, fingers=1):
    """An inverter split into fingers that differ by at most one grid step."""
    def split(width):
        first = width // (5 * fingers) * 5
        return [first] * (fingers - 1) + [width - first * (fingers - 1)]
    return Gate("inv", [a], y, split(wn), split(wp))


def nand(inputs, y, wn, wp):
    return Gate("nand", list(inputs), y, [wn] * len(inputs), [wp] * len(inputs))


@dataclass
class Placed:
    """A gate drawn in a band, with the places its wiring needs."""

    gate: Gate
    band: Band
    x_n: int
    x_p: int

    @property
    def n_right(self):
        return self.x_n + max(self.gate.n_widths)

    @property
    def p_right(self):
        return self.x_p + max(self.gate.p_widths)

    @property
    def left(self):
        return min(self.x_n, self.x_p)

    @property
    def right(self):
        return max(self.n_right, self.p_right)

    @property
    def gap(self):
        """Centre of the gap between the two strips."""
        if self.x_n < self.x_p:
            return (self.n_right + self.x_p) // 2 // 5 * 5
        return (self.p_right + self.x_n) // 2 // 5 * 5

    def rows(self, kind):
        """Each gate row of the n or p strip as (input, x, y), its gate's centre in nm."""
        x, widths = (self.x_n, self.gate.n_widths) if kind == "n" else (self.x_p, self.gate.p_widths)
        return [(self.gate.row_input(row), x + widths[row] / 2, self.band.y(GATES[row]))
                for row in range(self.gate.rows)]


def draw_strip(band, x, widths, nets, kind, rail_x):
    """Diffusion, node contacts and supply mcons of one strip; each node's li spans its row."""
    rows = len(widths)
    for index, width in enumerate(widths):
        d1 = -END if index == 0 else NODES[index]
        d2 = NODES[index + 1] + (END if index == rows - 1 else 0)
        band.box("diff", x, x + width, d1, d2)
    for index, net in enumerate(nets):
        if net is None:
            continue
        around = [widths[i] for i in (index - 1, index) if 0 <= i < rows]
        width = min(around)
        count = max(1, (width - 2 * LICON_SIDE) // LICON_PITCH + 1)
        first = x + width // 2 - (count - 1) * LICON_PITCH // 2
        first = first // 5 * 5
        d = NODES[index]
        last = first + (count - 1) * LICON_PITCH
        for step in range(count):
            band.square("licon", first + step * LICON_PITCH, d, 170)
        band.box("li", min(x + 40, first - 165), max(x + width - 40, last + 165), d - 85, d + 85)
        if net in ("VSS", "VDDI"):
            band.mcon(rail_x, d)

    # Implant over the strip, past its ends into the pair's other band
    implant = "nsdm" if kind == "n" else "psdm"
    band.box(implant, x - 125, x + max(widths) + 125, -END - 125, NODES[rows] + END + 125)


def draw_gate(band, gate, x_n, x_p):
    """Both strips of a gate, its poly rows across them and the join of its output's nodes.

    The caller extends the poly rows to their inputs.
    """
    placed = Placed(gate, band, x_n, x_p)
    band.sketch.gates.append(placed)
    draw_strip(band, x_n, gate.n_widths, gate.nodes("n"), "n", x_n + RAIL_OFFSET)
    draw_strip(band, x_p, gate.p_widths, gate.nodes("p"), "p", x_p + RAIL_OFFSET)
    for row in range(gate.rows):
        band.poly_line(placed.left - 130, placed.right + 130, GATES[row])

    # Join the output across the gap
    gap = placed.gap
    n_nodes, p_nodes = gate.nodes("n"), gate.nodes("p")
    n_rows = [NODES[i] for i, net in enumerate(n_nodes) if net == gate.output]
    p_rows = [NODES[i] for i, net in enumerate(p_nodes) if net == gate.output]
    n_edge = x_n + max(gate.n_widths) - 40 if x_n < x_p else x_n + 40
    p_edge = x_p + 40 if x_n < x_p else x_p + max(gate.p_widths) - 40
    for d in n_rows:
        band.li_run(n_edge, gap, d)
    for d in p_rows:
        band.li_run(p_edge, gap, d)
    rows = n_rows + p_rows
    band.li_bar(gap, min(rows), max(rows))
    return placed
