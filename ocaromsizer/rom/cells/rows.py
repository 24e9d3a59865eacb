"""Static CMOS gates in rows of vertical poly, wired in a channel through each row"""

import math
from dataclasses import dataclass, field

from ..draw import DrawError
from .circuit import Circuit
from .gates import Sketch
from .header import centres

# A row, outward from its channel: the n strips on one side and the p strips on the other, each aligned
# on the channel's edge, then a diffusion space, a tap under its supply rail. Every gate's poly crosses
# the channel and is contacted at its net's track; every contacted node reaches the channel on met1,
# except the supply nodes, which run out to the tap on li. All in nm.

# Node centre to the edge of either gate beside it, and the diffusion past an end node's centre
NODE_TO_GATE = 265
END = 145

# A wider node steps out this far each side of its centre, a poly space short of the gate beside it
NODE_STEP = 190

# Diffusion space, between two gates' strips and between a strip and its tap
SPACE = 270

# Tracks of met2 along a channel, from this far inside its edges
TRACK_PITCH = 460
TRACK_EDGE = 340
TRACK_HALF = 70

# Tap strips and the met2 rails over them
TAP_HALF = 145
RAIL_HALF = 240

# Widest finger of each kind
FINGER = {"n": 1000, "p": 1260}

# Pitch of the met1 risers right of the rows, which join a net's tracks in several channels and its rail
RISER_PITCH = 460
RISER_GAP = 400

# Nearest two pads of one net on a track may stand before met1 must join them
PAD_REACH = 400


@dataclass(frozen=True)
class Device:
    """A device as the subcircuit adds it; each finger drawn of it keeps the instance name that it is written by."""

    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int
    name: str = field(default="", compare=False)

    def other(self, net):
        return self.source if net == self.drain else self.drain


@dataclass
class Gate:
    """A gate as the subcircuit adds it: its devices, and the order of its inputs along the row.

    A gate is named by its output; a single device by its drain, or by its gate and '_cap' where its
    drain is a rail.
    """

    name: str
    kind: str
    supply: str
    order: list
    devices: list


class GateRecorder(Circuit):
    """Writes the subcircuit as Circuit does, and keeps each gate's devices together for the layout."""

    def __init__(self, kit, name, ports):
        super().__init__(kit, name, ports)
        self.devices = []
        self.gates = []
        self.inside = False

    def mos(self, kind, drain, gate, source, body, width, length=0.15):
        super().mos(kind, drain, gate, source, body, width, length)
        self.devices.append(Device(kind[0], drain, gate, source, round(width * 1000), round(length * 1000),
                                   self.lines[-1].split()[0]))

    def _record(self, name, kind, supply, order, add):
        start = len(self.devices)
        self.inside = True
        add()
        self.inside = False
        self.gates.append(Gate(name, kind, supply, list(order), self.devices[start:]))

    def nfet(self, drain, gate, source, width, length=0.15, body="VSS"):
        if self.inside:
            return Circuit.nfet(self, drain, gate, source, width, length, body)
        name = f"{gate}_cap" if drain == "VSS" else drain
        self._record(name, "device", "VSS", [gate], lambda: Circuit.nfet(self, drain, gate, source, width, length, body))

    def pfet(self, drain, gate, source, width, length=0.15, body=None):
        if self.inside:
            return Circuit.pfet(self, drain, gate, source, width, length, body)
        self._record(drain, "device", body or source, [gate],
                     lambda: Circuit.pfet(self, drain, gate, source, width, length, body))

    def inverter(self, a, y, supply, **sizes):
        self._record(y, "inv", supply, [a], lambda: Circuit.inverter(self, a, y, supply, **sizes))

    def nand(self, inputs, y, supply, **sizes):
        self._record(y, "nand", supply, reversed(inputs), lambda: Circuit.nand(self, inputs, y, supply, **sizes))

    def nor(self, inputs, y, supply, **sizes):
        self._record(y, "nor", supply, inputs, lambda: Circuit.nor(self, inputs, y, supply, **sizes))

    def aoi21(self, pair, single, y, supply, **sizes):
        self._record(y, "aoi21", supply, [pair[0], pair[1], single],
                     lambda: Circuit.aoi21(self, pair, single, y, supply, **sizes))

    def oai21(self, single, pair, y, supply, single_on_top=False, **sizes):
        # With the single input on top, the pair's inner node sits between its two nfets
        order = [pair[1], pair[0], single] if single_on_top else [pair[0], pair[1], single]
        self._record(y, "oai21", supply, order,
                     lambda: Circuit.oai21(self, single, pair, y, supply, single_on_top=single_on_top, **sizes))


def split(width, fingers):
    """Finger widths on the 5 nm grid that add up to width."""
    first = width // (5 * fingers) * 5
    return [first] * (fingers - 1) + [width - first * (fingers - 1)]


def fingered(gate):
    """The gate's columns as (input, n device, p device), wide inverters and single devices split into fingers."""
    by_kind = {kind: [d for d in gate.devices if d.kind == kind] for kind in "np"}
    if gate.kind in ("inv", "device"):
        fingers = max(math.ceil(d.width / FINGER[d.kind]) for d in gate.devices)
        columns = []
        for index in range(fingers):
            parts = []
            for kind in "np":
                device = by_kind[kind][0] if by_kind[kind] else None
                if device:
                    width = split(device.width, fingers)[index]
                    device = Device(kind, device.drain, device.gate, device.source, width, device.length,
                                    device.name)
                parts.append(device)
            columns.append((gate.order[0], *parts))
        return columns

    columns = []
    for net in gate.order:
        parts = []
        for kind in "np":
            device = next(d for d in by_kind[kind] if d.gate == net)
            by_kind[kind].remove(device)
            parts.append(device)
        columns.append((net, *parts))
    return columns


def orient(devices):
    """Nets of the nodes between devices in a row, each device joining the node before and after it."""
    if not devices:
        return []
    for first in (devices[0].source, devices[0].drain):
        nodes = [first]
        for device in devices:
            if nodes[-1] not in (device.drain, device.source):
                break
            nodes.append(device.other(nodes[-1]))
        else:
            return nodes
    raise DrawError(f"devices {devices} do not share diffusion in this order")


@dataclass
class Column:
    x: int
    net: str
    n: Device
    p: Device

    def length(self, kind):
        return getattr(self, kind).length


@dataclass
class Node:
    x: int
    nets: dict
    widths: dict


@dataclass
class Cell:
    """A gate placed in a row: its gate columns and the nodes between them."""

    gate: Gate
    columns: list = field(default_factory=list)
    nodes: list = field(default_factory=list)

    def place(self, left):
        """Columns and nodes from the strip's left end; returns the strip's right end."""
        columns = fingered(self.gate)
        x = left + END
        self.nodes, self.columns = [], []
        for net, n, p in columns:
            length = max(d.length for d in (n, p) if d)
            centre = x + NODE_TO_GATE + length // 2
            self.columns.append(Column(centre, net, n, p))
            x = centre + length // 2 + NODE_TO_GATE
        nets = {kind: orient([getattr(c, kind) for c in self.columns if getattr(c, kind)]) for kind in "np"}
        x = left + END
        for index in range(len(self.columns) + 1):
            widths = {}
            for kind in "np":
                around = [getattr(self.columns[i], kind) for i in (index - 1, index) if 0 <= i < len(self.columns)]
                widths[kind] = max((d.width for d in around if d), default=0)
            self.nodes.append(Node(x, {kind: nets[kind][index] if nets[kind] else None for kind in "np"}, widths))
            if index < len(self.columns):
                column = self.columns[index]
                x = column.x + max(d.length for d in (column.n, column.p) if d) // 2 + NODE_TO_GATE
        return self.nodes[-1].x + END


class Row:
    """A row of cells around its channel; up puts the n strips below the channel."""

    def __init__(self, name, supply, cells, up):
        self.name = name
        self.supply = supply
        self.cells = cells
        self.up = up
        self.tracks = {}
        self.count = 0

    def place(self, left):
        x = left
        for cell in self.cells:
            x = cell.place(x) + SPACE
        self.right = x - SPACE
        return self.right

    def depth(self, kind):
        return max((d.width for cell in self.cells for c in cell.columns for d in (c.n, c.p)
                    if d and d.kind == kind), default=420)

    @property
    def lower(self):
        return "n" if self.up else "p"

    @property
    def upper(self):
        return "p" if self.up else "n"

    def rail(self, kind):
        return "VSS" if kind == "n" else self.supply

    def pins(self, contacted):
        """Channel pins as (net, x, where), where is 'gate', 'n' or 'p'."""
        found = []
        for cell in self.cells:
            for column in cell.columns:
                found.append((column.net, column.x, "gate"))
            for node in cell.nodes:
                for kind in "np":
                    net = node.nets[kind]
                    if net and net != self.rail(kind) and net in contacted:
                        found.append((net, node.x, kind))
        return found

    def assign(self, spans, pins):
        """Tracks by the left edge, bottom up, a net held above any net whose node lies under it."""
        below = {net: set() for net in spans}
        at = {}
        for net, x, where in pins:
            if where != "gate":
                at.setdefault(x, {})[where] = net
        for nets in at.values():
            low, high = nets.get(self.lower), nets.get(self.upper)
            if low and high and low != high:
                below[high].add(low)

        placed = {}
        track = 0
        while len(placed) < len(spans):
            ready = sorted((spans[net], net) for net in spans if net not in placed and below[net] <= set(placed))
            end = None
            for (x1, x2), net in ready:
                if end is None or x1 >= end + 140:
                    placed[net] = track
                    end = x2
            if end is None:
                raise DrawError(f"{self.name}: the channel's nets hold each other above themselves")
            track += 1
        self.tracks = placed
        self.count = track


class RowBlock:
    """Rows of gates on their own supplies, risers beside them, and met2 rails and ports on the right edge."""

    def __init__(self, kit, name, rows, ports):
        self.kit = kit
        self.name = name
        self.rows = rows
        self.ports = ports
        self._plan()

    # Plan: x of every column and node, tracks, risers, then every height
    def _plan(self):
        length = max(row.place(0) for row in self.rows)

        # Contact every node whose net appears more than once
        counts = {}
        for row in self.rows:
            for cell in row.cells:
                for column in cell.columns:
                    counts[column.net] = counts.get(column.net, 0) + 2
                for node in cell.nodes:
                    for net in node.nets.values():
                        if net:
                            counts[net] = counts.get(net, 0) + 1
        self.contacted = {net for net, count in counts.items() if count > 1}

        # Risers for the nets in several channels and the rails' nets in a channel, each on the side
        # nearer its pins; a port leaves by the right edge from the first channel it is in
        self.rail_nets = {"VSS"} | {row.supply for row in self.rows}
        reached = {}
        for index, row in enumerate(self.rows):
            for net, x, _ in row.pins(self.contacted):
                reached.setdefault(net, {}).setdefault(index, []).append(x)
        risers = sorted(net for net, rows in reached.items() if len(rows) > 1 or net in self.rail_nets)
        if "VSS" not in risers:
            risers.append("VSS")
        middle = {net: sum(sum(xs) for xs in reached.get(net, {0: [length]}).values())
                  / sum(len(xs) for xs in reached.get(net, {0: [length]}).values()) for net in risers}
        left = [net for net in risers if middle[net] < length / 2]
        right = [net for net in risers if net not in left]
        self.left = len(left) * RISER_PITCH + RISER_GAP if left else 180
        self.riser_x = {net: RISER_GAP + index * RISER_PITCH for index, net in enumerate(left)}
        self.content_right = max(row.place(self.left) for row in self.rows) + 200
        first = self.content_right + RISER_GAP
        self.riser_x.update({net: first + index * RISER_PITCH for index, net in enumerate(right)})
        self.width = first + max(len(right) - 1, 0) * RISER_PITCH + RISER_GAP
        self.risers = left + right
        self.exits = {}
        for net in self.ports:
            if net in reached:
                self.exits[net] = min(reached[net])

        # Tracks of each channel
        for index, row in enumerate(self.rows):
            pins = row.pins(self.contacted)
            xs = {}
            for net, x, _ in pins:
                xs.setdefault(net, []).append(x)
            spans = {net: self.span(index, net, found) for net, found in xs.items()}
            row.assign({net: (x1 - 160, x2 + 160) for net, (x1, x2) in spans.items()}, pins)
        self._heights()

    def span(self, index, net, xs):
        """The ends of a net's track in a channel: its pins, its riser, and the right edge for a port."""
        x1, x2 = min(xs), max(xs)
        if net in self.riser_x:
            x1, x2 = min(x1, self.riser_x[net]), max(x2, self.riser_x[net])
        if self.exits.get(net) == index:
            x2 = self.width
        return x1, x2

    def _heights(self):
        """Rails and channel edges bottom up; a row's lower strips start a diffusion space past its rail."""
        y = TAP_HALF + SPACE // 2
        self.rails = []
        for index, row in enumerate(self.rows):
            if index == 0:
                self.rails.append(("VSS" if row.up else row.supply, y))
            low, high = row.depth(row.lower), row.depth(row.upper)
            row.low_edge = y + TAP_HALF + SPACE + low
            row.high_edge = row.low_edge + 2 * TRACK_EDGE + (row.count - 1) * TRACK_PITCH
            y = row.high_edge + high + SPACE + TAP_HALF
            self.rails.append((row.rail(row.upper), y))
            if index + 1 < len(self.rows):
                after = self.rows[index + 1]
                if after.rail(after.lower) != row.rail(row.upper):
                    raise DrawError(f"{self.name}: rows {row.name} and {after.name} do not share their rail")
        self.height = y + TAP_HALF + 180

    def track_y(self, row, net):
        return row.low_edge + TRACK_EDGE + row.tracks[net] * TRACK_PITCH

    def edge(self, row, kind):
        """The channel's edge on the kind's side, and the sign of the way out from the channel."""
        return (row.low_edge, -1) if kind == row.lower else (row.high_edge, 1)

    def rail_y(self, row, kind):
        edge, away = self.edge(row, kind)
        return edge + away * (row.depth(kind) + SPACE + TAP_HALF)

    def finger_centres(self):
        """Each finger's gate centre as (instance name, x, y) in nm, row by row and left to right."""
        fingers = []
        for row in self.rows:
            for cell in row.cells:
                for column in cell.columns:
                    for kind in "np":
                        device = getattr(column, kind)
                        if not device:
                            continue
                        edge, away = self.edge(row, kind)
                        fingers.append((device.name, column.x, edge + away * device.width / 2))
        return fingers

    # Drawing
    def draw(self, layout):
        sketch = Sketch(self.kit)
        self.points = {}
        self.riser_at = {}
        for row in self.rows:
            for cell in row.cells:
                for column in cell.columns:
                    self._column(sketch, row, column)
                for index, node in enumerate(cell.nodes):
                    self._node(sketch, row, cell, index, node)
            self._tracks(sketch, row)
        self._taps(sketch)
        self._implants(sketch)
        self._wells(sketch)
        self._risers(sketch)
        for metal, text, x, y in self.port_labels():
            sketch.label(metal, text, x, y)
        return sketch.write(layout, self.name)

    def _column(self, sketch, row, column):
        """Poly of a gate column across the channel, its devices' gates, and its contact at its track."""
        t = self.track_y(row, column.net)
        ends = [t - 165, t + 165]
        for kind in "np":
            device = getattr(column, kind)
            if not device:
                continue
            edge, away = self.edge(row, kind)
            half = device.length // 2
            sketch.box("poly", column.x - half, edge - away * 130, column.x + half, edge + away * (device.width + 130))
            ends.append(edge - away * 130)

        # Across the channel as wide as the contact's pad, so that no notch is left beside the pad
        sketch.box("poly", column.x - 135, min(ends), column.x + 135, max(ends))
        self._poly_contact(sketch, column.x, t)
        self._via(sketch, row, column.net, column.x, t)

    def _poly_contact(self, sketch, x, y):
        sketch.box("poly", x - 135, y - 165, x + 135, y + 165)
        sketch.square("licon", x, y, 170)
        sketch.square("npc", x, y, 370)
        sketch.box("li", x - 85, y - 165, x + 85, y + 165)
        sketch.square("mcon", x, y, 170)

    def _via(self, sketch, row, net, x, y):
        sketch.box("met1", x - 130, y - 160, x + 130, y + 160)
        sketch.square("via", x, y, 150)
        sketch.box("met2", x - 160, y - 130, x + 160, y + 130)
        self.points.setdefault((id(row), net), []).append(x)

    def _node(self, sketch, row, cell, index, node):
        last = len(cell.nodes) - 1
        for kind in "np":
            width = node.widths[kind]
            if not width:
                continue
            edge, away = self.edge(row, kind)
            left = END if index == 0 else NODE_STEP
            right = END if index == last else NODE_STEP

            # Diffusion of the node and of the device to its right, out from the channel's edge
            sketch.box("diff", node.x - left, edge, node.x + right, edge + away * width)
            if index < last:
                device = getattr(cell.columns[index], kind)
                sketch.box("diff", node.x, edge, cell.nodes[index + 1].x, edge + away * device.width)

            net = node.nets[kind]
            if net not in self.contacted:
                continue
            depths = centres(0, width, 340, 145)
            for depth in depths:
                sketch.square("licon", node.x, edge + away * depth, 170)
            near, far = depths[0] - 165, depths[-1] + 165
            if net == row.rail(kind):
                far = row.depth(kind) + SPACE + TAP_HALF
            sketch.box("li", node.x - 85, edge + away * near, node.x + 85, edge + away * far)
            if net == row.rail(kind):
                continue

            # Mcon on the contact nearest the channel, met1 in to the net's track
            y = edge + away * depths[0]
            sketch.square("mcon", node.x, y, 170)
            sketch.box("met1", node.x - 115, y - 145, node.x + 115, y + 145)
            t = self.track_y(row, net)
            sketch.box("met1", node.x - 70, min(y, t), node.x + 70, max(y, t))
            if kind == row.lower or node.nets[row.lower] != net:
                self._via(sketch, row, net, node.x, t)

    def _tracks(self, sketch, row):
        index = self.rows.index(row)
        for net in row.tracks:
            t = self.track_y(row, net)
            xs = sorted(set(self.points[(id(row), net)]))
            x1, x2 = self.span(index, net, xs)
            if net in self.riser_x:
                self.riser_points(net, t)
            sketch.box("met2", x1, t - TRACK_HALF, x2, t + TRACK_HALF)

            # Join pads of one net closer than a met1 space
            for a, b in zip(xs, xs[1:]):
                if b - a < PAD_REACH:
                    sketch.box("met1", a, t - 160, b, t + 160)

    def riser_points(self, net, y):
        self.riser_at.setdefault(net, []).append(y)

    def _taps(self, sketch):
        x1, x2 = self.left, self.content_right
        licons = centres(x1, x2, 340, 145)
        mcons = centres(x1, x2, 360, 200)
        vias = centres(x1, x2, 320, 160)
        for net, y in self.rails:
            kind = "n" if net == "VSS" else "p"
            sketch.box("tap", x1, y - TAP_HALF, x2, y + TAP_HALF)
            for x in licons:
                sketch.square("licon", x, y, 170)
            sketch.box("li", x1, y - 85, x2, y + 85)
            for x in mcons:
                sketch.square("mcon", x, y, 170)
            sketch.box("met1", x1, y - TAP_HALF, x2, y + TAP_HALF)
            for x in vias:
                sketch.square("via", x, y, 150)
            sketch.box("met2", 0, y - RAIL_HALF, self.width, y + RAIL_HALF)
            implant = "psdm" if kind == "n" else "nsdm"
            sketch.box(implant, x1 - 125, y - TAP_HALF - SPACE // 2, x2 + 125, y + TAP_HALF + SPACE // 2)
            self.riser_points(net, y)

    def _implants(self, sketch):
        """Each band's implant from inside the channel to half a diffusion space short of its tap."""
        for row in self.rows:
            for kind in "np":
                edge, away = self.edge(row, kind)
                implant = "nsdm" if kind == "n" else "psdm"
                far = edge + away * (row.depth(kind) + SPACE // 2)
                sketch.box(implant, self.left - 125, edge - away * 125, self.content_right + 125, far)

    def _wells(self, sketch):
        """One well over each run of p strips and n-taps on one supply."""
        spans = []
        for row in self.rows:
            edge, away = self.edge(row, "p")
            outer = self.rail_y(row, "p") + away * (TAP_HALF + 180)
            spans.append((row.supply, min(edge - away * 180, outer), max(edge - away * 180, outer)))
        merged = []
        for supply, y1, y2 in spans:
            if merged and merged[-1][0] == supply and y1 <= merged[-1][2]:
                merged[-1] = (supply, merged[-1][1], max(y2, merged[-1][2]))
            else:
                merged.append((supply, y1, y2))
        for _, y1, y2 in merged:
            sketch.box("nwell", self.left - 180, y1, self.content_right + 180, y2)

    def _risers(self, sketch):
        for net, x in self.riser_x.items():
            ys = sorted(set(self.riser_at.get(net, [])))
            if len(ys) < 2:
                raise DrawError(f"{self.name}: the riser of {net} joins nothing")
            sketch.box("met1", x - 70, ys[0], x + 70, ys[-1])
            for y in ys:
                sketch.box("met1", x - 130, y - 160, x + 130, y + 160)
                sketch.square("via", x, y, 150)
                sketch.box("met2", x - 160, y - 130, x + 160, y + 130)

    def port_labels(self):
        """Each port's label as (metal, text, x, y) on the right edge, in the block's own nm."""
        x = self.width - 100
        labels = []
        for net, y in self.rails:
            if net in self.ports and net not in [text for _, text, *_ in labels]:
                labels.append(("met2", net, x, y))
        for net, index in self.exits.items():
            if net not in self.rail_nets:
                labels.append(("met2", net, x, self.track_y(self.rows[index], net)))
        return labels
