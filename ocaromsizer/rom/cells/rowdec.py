"""Row decoder: address predecode, wordline and column select drivers on VDDI"""

from dataclasses import dataclass

from ..config import SIZE_BOUNDS
from ..coordinates import mean_centres
from ..draw import DrawError
from ..tiler import floorplan_for
from .circuit import Circuit
from .gates import (GAP, GATES, NODES, PAIR, RAIL_HALF, RAIL_OFFSET, ROW, TRACKS, Band, Sketch, draw_gate,
                    inverter, nand, reach)


def predecode(c, bits, prefix):
    """One-hot lines of two or one address bits, as (line name, list of lines)."""
    for bit in bits:
        c.inverter(f"A{bit}", f"A{bit}B", "VDDI", wp=0.42)
        c.inverter(f"A{bit}B", f"A{bit}T", "VDDI", wp=0.42)
    if len(bits) == 1:
        return [f"A{bits[0]}B", f"A{bits[0]}T"]
    lines = []
    for value in range(4):
        low = f"A{bits[0]}{'T' if value & 1 else 'B'}"
        high = f"A{bits[1]}{'T' if value & 2 else 'B'}"
        line = f"{prefix}{value}"
        c.nand([low, high], f"{line}B", "VDDI", wn=0.84, wp=0.42)
        c.inverter(f"{line}B", line, "VDDI", wn=0.42, wp=0.42)
        lines.append(line)
    return lines


def select_lines(groups):
    """Every combination of one line from each group, lowest group fastest."""
    combos = [[]]
    for group in groups:
        combos = [combo + [line] for line in group for combo in combos]
    return combos


def local_lines(rows, groups=4):
    """Local wordlines, one for each row and column group, row by row."""
    return [f"WL{row}_{group}" for row in range(rows) for group in range(groups)]


class RowDecoder:
    """Predecode, a short row line each row, and a local wordline for each row and column group.

    The local driver gates the row line with the column group's predecode, which is steady through the
    read, so only the selected group's local wordline rises. The groups not read keep their bitline
    precharge on.
    """

    name = "rom_rowdec"

    def __init__(self, kit, sizes, rows, address_bits):
        self.kit = kit
        self.rows = rows
        self.address_bits = address_bits
        self.w_wordline = sizes["w_wordline"]
        self.locals = local_lines(rows)
        self.ports = ([f"A{bit}" for bit in range(address_bits)] + ["WLEN", "PCHB"] + self.locals
                      + [f"CS{select}" for select in range(4)] + [f"PCHB_{group}" for group in range(4)]
                      + ["VDDI", "VSS"])

    def predecoded(self, c):
        """Predecode the column bits and the row bits in pairs; return the column lines and the row groups."""
        columns = predecode(c, [0, 1], "PC")
        row_bits = list(range(2, self.address_bits))
        groups = [predecode(c, row_bits[i:i + 2], f"PR{i // 2}_") for i in range(0, len(row_bits), 2)]
        return columns, groups

    @staticmethod
    def column_selects(c, columns):
        for select, line in enumerate(columns):
            c.nand([line, "WLEN"], f"CS{select}B", "VDDI", wn=0.84, wp=0.42)
            c.inverter(f"CS{select}B", f"CS{select}", "VDDI", wn=0.42, wp=0.84)

    def add_gates(self, c):
        columns, groups = self.predecoded(c)

        # Drive the column selects
        self.column_selects(c, columns)

        # Gate each row line with the column group's predecode into the local wordlines
        for row, lines in enumerate(select_lines(groups)):
            c.nand(lines + ["WLEN"], f"WL{row}B", "VDDI", wn=0.84, wp=0.42)
            c.inverter(f"WL{row}B", f"WL{row}", "VDDI", wn=0.42, wp=0.84)
            for group, column in enumerate(columns):
                line = f"WL{row}_{group}"
                c.nand([f"WL{row}", column], f"{line}B", "VDDI", wn=0.84, wp=0.42)
                c.inverter(f"{line}B", line, "VDDI", wn=self.w_wordline, wp=self.w_wordline)

        # Release only the selected group's bitline precharge
        for group, line in enumerate(columns):
            c.nand([line, "PCHB"], f"PCHB_{group}B", "VDDI", wn=0.84, wp=0.42)
            c.inverter(f"PCHB_{group}B", f"PCHB_{group}", "VDDI", wn=0.84, wp=1.68)

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)
        self.add_gates(c)
        return c

    def spice(self):
        return self.circuit().spice()


class GateLog(Circuit):
    """Writes the subcircuit as Circuit does, and keeps each gate's output with its devices as
    (instance name, kind, input), the name as the written line gives it."""

    def __init__(self, kit, name, ports):
        super().__init__(kit, name, ports)
        self.gates = []
        self.inside = False

    def mos(self, kind, drain, gate, source, body, width, length=0.15):
        if not self.inside:
            raise DrawError(f"{self.name}: the {kind} on {gate} is added outside any gate")
        super().mos(kind, drain, gate, source, body, width, length)
        self.gates[-1][1].append((self.lines[-1].split()[0], kind[0], gate))

    def _gate(self, y, add):
        self.gates.append((y, []))
        self.inside = True
        add()
        self.inside = False

    def inverter(self, a, y, supply, **sizes):
        self._gate(y, lambda: super(GateLog, self).inverter(a, y, supply, **sizes))

    def nand(self, inputs, y, supply, **sizes):
        self._gate(y, lambda: super(GateLog, self).nand(inputs, y, supply, **sizes))


# Layout, in nm. The block shares the array block's y origin, so that each output's met2 leaves its right
# edge at the height of the array's label; its supply buses lie below that origin. Every gate is drawn
# across a band of one array row with horizontal poly (cells/gates.py), and every stripe of diffusion
# runs up the block under its own met1 rail.

# Pitch of the met1 lanes that carry a bus up the block. Along x, pads on neighbouring gate rows stand
# 470 nm apart to keep poly space at their corners, a pad stands 275 nm before n diffusion and 320 nm
# before p diffusion, and a bar pad 475 nm past the poly end of the gate before it.
LANE = 400

# Middle track of a band, where WLEN and PCHB are fed to their poly rows
FEED = 840

# Supply buses on met2 below the lowest band
VSS_Y = -800
VDDI_Y = -1400
BUS_HALF = 200
BOTTOM = -1600

# Band of each predecode chain in a unit: the address inverters, then the four lines
ADDRESS_BANDS = (-4, -3)
LINE_BANDS = (-2, -1, 0, 1)
PRECHARGE_BAND = -1
SELECT_BAND = -2

# Output tracks of a unit's predecode lines in the lower and the upper band of a pair, by the unit's place
# from the right; the two bands of a pair take different tracks so that their via stacks stay apart
LINE_TRACKS = ((170, 510), (510, 170), (1165, 1165))

# Heights from the pair's middle of the select band's tracks: group 0's NAND output runs on the track
# that CS0 leaves by, and the other selects drop on met1 below the band to theirs
SELECT_TRACKS = (1205, 170, 510, 850)


def wordline_fingers(width):
    """The local inverter's fingers: two of equal width, or one where the width is an odd count of grid steps.

    Two unequal fingers would need a step in the diffusion, and no step keeps the source and drain
    overhang that the rules ask of both gates.
    """
    count = 2 if width // 5 % 2 == 0 else 1
    return inverter("A", "Y", width, width, fingers=count).n_widths


@dataclass
class Unit:
    """A predecode unit: its bus of lanes and one chain of two gates in each band it uses."""

    bits: list
    lines: list
    column: bool
    x: int = 0
    tracks: tuple = ()

    @property
    def lane_names(self):
        names = [f"A{bit}" for bit in self.bits]
        if len(self.bits) == 2:
            names += [f"A{bit}{level}" for level in "BT" for bit in self.bits]
        return names

    @property
    def n_slot(self):
        return 840 if len(self.bits) == 2 else 420

    def lane(self, name):
        return self.x + 200 + self.lane_names.index(name) * LANE

    @property
    def pad_a(self):
        return self.lane(self.lane_names[-1]) + 300

    @property
    def pad_b(self):
        return self.pad_a + 470

    @property
    def n1(self):
        return self.pad_b + 275

    @property
    def p1(self):
        return self.n1 + self.n_slot + GAP

    @property
    def bar(self):
        return self.p1 + 420 + 475

    @property
    def p2(self):
        return self.bar + 320

    @property
    def n2(self):
        return self.p2 + 420 + GAP

    @property
    def end(self):
        return self.n2 + 420 + 320

    @property
    def stripes(self):
        bands = ADDRESS_BANDS[:len(self.bits)] + (LINE_BANDS if len(self.bits) == 2 else ())
        return [(self.n1, self.n_slot, "n", bands, 2), (self.p1, 420, "p", bands, 2),
                (self.p2, 420, "p", bands, 2), (self.n2, 420, "n", bands, 2)]


class RowDecoderLayout:
    """Geometry of the row decoder for one configuration, beside the array block's left edge."""

    name = RowDecoder.name
    instance = "Xrowdec"

    def __init__(self, kit, config):
        low, high = SIZE_BOUNDS["w_wordline"]
        value = config.sizes["w_wordline"]
        if type(value) not in (int, float) or not low <= value <= high or round(value * 1000) % 5:
            raise DrawError(f"{self.name}: w_wordline = {value!r} um is not on the 5 nm grid within "
                            f"{low:g} to {high:g} um")
        self.kit = kit
        self.config = config
        self.rows = config.rows
        self.bits = (config.words - 1).bit_length()
        self.decoder = RowDecoder(kit, config.sizes, config.rows, self.bits)
        self.plan = floorplan_for(config, kit)
        if self.plan.pitch.row != ROW:
            raise DrawError(f"{self.name}: the decoder is drawn for a {ROW} nm row, not {self.plan.pitch.row} nm")
        self.w_wordline = round(value * 1000)
        self._place()

    # Floorplan in x, left to right: predecode units, transfer lanes of the column lines, the row bus,
    # the row gates, the NAND block and the inverter block of the local and group drivers
    def _place(self):
        row_bits = list(range(2, self.bits))
        units = []
        for index in range(0, len(row_bits), 2):
            bits = row_bits[index:index + 2]
            if len(bits) == 2:
                lines = [f"PR{index // 2}_{value}" for value in range(4)]
            else:
                lines = [f"A{bits[0]}B", f"A{bits[0]}T"]
            units.append(Unit(bits, lines, column=False))
        self.row_units = units
        self.units = list(reversed(units)) + [Unit([0, 1], [f"PC{value}" for value in range(4)], column=True)]
        x = 0
        for position, unit in enumerate(self.units):
            unit.x = x
            unit.tracks = LINE_TRACKS[len(self.units) - 1 - position]
            x = unit.end
        self.transfer = {f"PC{value}": x + 200 + value * LANE for value in range(4)}
        x = self.transfer["PC3"] + 200

        # Row bus: predecode lines, then WLEN and PCHB
        # A one-bit unit's two lines land on one track apart, so WLEN lies between their lanes
        single = [unit.lines for unit in self.row_units if len(unit.bits) == 1]
        names = ([lines[0] for lines in single] + [line for unit in self.row_units if len(unit.bits) == 2
                                                   for line in unit.lines]
                 + ["WLEN"] + [lines[1] for lines in single] + ["PCHB"])
        self.bus = {name: x + 200 + index * LANE for index, name in enumerate(names)}
        x = self.bus["PCHB"] + 300

        # Row gates: NAND of the predecode lines and WLEN, then the inverter to the row line
        self.row_pad_a = x
        self.row_pad_b = x + 470
        self.row_n1 = self.row_pad_b + 275
        self.row_p1 = self.row_n1 + 840 + GAP
        self.row_bar = self.row_p1 + 420 + 475
        self.row_p2 = self.row_bar + 320
        self.row_n2 = self.row_p2 + 840 + GAP
        self.line_pad = self.row_n2 + 695

        # NAND block, one NAND per group, past the pads of the row lines and of PCHB
        self.nand_lane = []
        lane = self.line_pad + 940
        for group in range(4):
            self.nand_lane.append(lane)
            lane = self.nand_p(group) + 1090
        self.line_end = self.nand_p(3) + 420 + 130

        # Inverter block: slots wide enough for the local, precharge and select inverters
        fingers = wordline_fingers(self.w_wordline)
        self.inv_p_slot = max(max(fingers), 840)
        self.inv_n_slot = max(max(fingers), 420)
        self.inv_bar = []
        bar = self.nand_p(3) + 1135
        for group in range(4):
            self.inv_bar.append(bar)
            bar = self.inv_n(group) + self.inv_n_slot + 475
        self.riser = self.inv_n(3) + max(self.inv_n_slot + 300, 640)
        self.width = self.riser + 460

    def nand_n(self, group):
        return self.nand_lane[group] + 275

    def nand_p(self, group):
        return self.nand_n(group) + 840 + GAP

    def nand_out(self, group):
        return self.nand_p(group) + 675

    def inv_p(self, group):
        return self.inv_bar[group] + 320

    def inv_n(self, group):
        return self.inv_p(group) + self.inv_p_slot + GAP

    # Bands
    def band(self, sketch, index):
        mid = self.plan.array_y + (index // 2) * PAIR + ROW
        return Band(sketch, mid, 1 if index % 2 else -1)

    def output_d(self, band, index, group):
        """Height of a group's output track in a band, from the pair's middle."""
        if index == SELECT_BAND:
            return SELECT_TRACKS[group]
        y = self.plan.precharge_line_y(group) if index == PRECHARGE_BAND else self.plan.wordline_y(index, group)
        return abs(y - band.mid)

    def port_labels(self):
        """Each port's label as (metal, text, x, y), in the block's own nm."""
        labels = [("met1", f"A{bit}", self._input_lane(f"A{bit}"), BOTTOM + 100) for bit in range(self.bits)]
        labels += [("met1", name, self.bus[name], BOTTOM + 100) for name in ("WLEN", "PCHB")]
        edge = self.width - 100
        labels += [("met2", f"WL{row}_{group}", edge, self.plan.wordline_y(row, group))
                   for row in range(self.rows) for group in range(4)]
        labels += [("met2", f"CS{group}", edge, self.plan.select_y(group)) for group in range(4)]
        labels += [("met2", f"PCHB_{group}", edge, self.plan.precharge_line_y(group)) for group in range(4)]
        labels += [("met2", "VDDI", 300, VDDI_Y), ("met2", "VSS", 300, VSS_Y)]
        return labels

    def _input_lane(self, name):
        unit = next(unit for unit in self.units if name in unit.lane_names)
        return unit.lane(name)

    # Drawing
    def draw(self, layout):
        cell = self._sketch().write(layout, self.name)
        self.box = cell.bbox()
        return cell

    def _sketch(self):
        sketch = Sketch(self.kit)
        self.stripes = []
        self.lane_points = {}
        for unit in self.units:
            self._draw_unit(sketch, unit)
        self._draw_transfer(sketch)
        self._draw_row_gates(sketch)
        for index in (SELECT_BAND, PRECHARGE_BAND) + tuple(range(self.rows)):
            self._draw_drivers(sketch, index)
        self._draw_feeds(sketch)
        self._draw_lanes(sketch)
        self._draw_stripes(sketch)
        self._draw_supplies(sketch)
        for metal, text, x, y in self.port_labels():
            sketch.label(metal, text, x, y)
        return sketch

    def _pad_input(self, band, pad_x, d, lane_x, gate_x, shared=False):
        """A gate row's poly from its pad to the gate, and li from the pad to its lane.

        A shared pad lies on the pair's middle and serves the first gate row of both bands.
        """
        if shared:
            band.pair_pad(pad_x)
            band.poly_line(pad_x, gate_x, d)
            d = 0
        else:
            band.poly_pad(pad_x, d)
            band.poly_line(pad_x, gate_x, d)
        band.li_run(lane_x, pad_x, d)
        band.mcon(lane_x, d)
        self.lane_points.setdefault(lane_x, []).append(band.y(d))

    def _bar_input(self, band, gate, x, gate_x):
        """A second gate's rows joined by a poly bar, contacted on its middle node's height."""
        band.box("poly", x - 75, x + 75, GATES[0] - 75, GATES[gate.rows - 1] + 75)
        band.poly_pad(x, NODES[1], across=False)
        for row in range(gate.rows):
            band.poly_line(x, gate_x, GATES[row])

    def _chain(self, band, first, second, x_n1, x_p1, bar, x_p2, x_n2):
        one = draw_gate(band, first, x_n1, x_p1)
        two = draw_gate(band, second, x_n2, x_p2)
        self._bar_input(band, second, bar, x_p2)
        band.li_run(x_p1 + 380, bar, NODES[1])
        return one, two

    def _to_lane(self, band, x1, lane_x, d):
        """Output track from a via stack to a lane, and the via down to it."""
        band.track(min(x1, lane_x), max(x1, lane_x), d)
        band.via(lane_x, d)
        self.lane_points.setdefault(lane_x, []).append(band.y(d))

    def _draw_unit(self, sketch, unit):
        self.stripes += unit.stripes

        # Address inverters, their outputs back to the unit's bus or on to the row bus
        for index, bit in zip(ADDRESS_BANDS, unit.bits):
            band = self.band(sketch, index)
            first = inverter(f"A{bit}", f"A{bit}B", 420, 420)
            second = inverter(f"A{bit}B", f"A{bit}T", 420, 420)
            one, two = self._chain(band, first, second, unit.n1, unit.p1, unit.bar, unit.p2, unit.n2)
            pad = unit.pad_a if index == ADDRESS_BANDS[0] else unit.pad_b
            self._pad_input(band, pad, GATES[0], unit.lane(f"A{bit}"), unit.n1)
            for placed, net, back, ahead in ((one, f"A{bit}B", TRACKS[2], TRACKS[0]),
                                            (two, f"A{bit}T", TRACKS[3], TRACKS[1])):
                d = back if len(unit.bits) == 2 else ahead
                band.li_bar(placed.gap, NODES[1], d)
                band.via_stack(placed.gap, d)
                self._to_lane(band, placed.gap, unit.lane(net) if len(unit.bits) == 2 else self.bus[net], d)
        if len(unit.bits) == 1:
            return

        # One NAND and inverter for each predecode line
        low, high = unit.bits
        for value, index in enumerate(LINE_BANDS):
            band = self.band(sketch, index)
            line = unit.lines[value]
            inputs = [f"A{low}{'T' if value & 1 else 'B'}", f"A{high}{'T' if value & 2 else 'B'}"]
            first = nand(inputs, f"{line}B", 840, 420)
            second = inverter(f"{line}B", line, 420, 420)
            one, two = self._chain(band, first, second, unit.n1, unit.p1, unit.bar, unit.p2, unit.n2)
            self._pad_input(band, unit.pad_a, GATES[0], unit.lane(first.row_input(0)), unit.n1, shared=True)
            self._pad_input(band, unit.pad_b, GATES[1], unit.lane(first.row_input(1)), unit.n1)
            track = unit.tracks[band.side > 0]
            band.li_bar(two.gap, NODES[1], track)
            band.via_stack(two.gap, track)
            self._to_lane(band, two.gap, self.transfer[line] if unit.column else self.bus[line], track)

    def _channel_y(self, value):
        # Neighbouring transfer lanes land on tracks that are not neighbours
        return self.band(None, ADDRESS_BANDS[1]).y(TRACKS[(0, 2, 1, 3)[value]])

    def _draw_transfer(self, sketch):
        """Each column line down its transfer lane to a channel track, and on to its group's lane."""
        band = Band(sketch, 0, 1)
        for value in range(4):
            y = self._channel_y(value)
            x = self.transfer[f"PC{value}"]
            band.via(x, y)
            self.lane_points.setdefault(x, []).append(y)
            self._to_lane(band, x, self.nand_lane[value], y)

    def _draw_row_gates(self, sketch):
        groups = [unit.lines for unit in self.row_units]
        reach_rows = 1 + len(groups)
        self.stripes += [(self.row_n1, 840, "n", tuple(range(self.rows)), reach_rows),
                         (self.row_p1, 420, "p", tuple(range(self.rows)), reach_rows),
                         (self.row_p2, 840, "p", tuple(range(self.rows)), 1),
                         (self.row_n2, 420, "n", tuple(range(self.rows)), 1)]
        for row, lines in enumerate(select_lines(groups)):
            band = self.band(sketch, row)
            first = nand(lines + ["WLEN"], f"WL{row}B", 840, 420)
            second = inverter(f"WL{row}B", f"WL{row}", 420, 840)
            self._chain(band, first, second, self.row_n1, self.row_p1, self.row_bar, self.row_p2, self.row_n2)
            for gate_row in range(first.rows):
                pad = self.row_pad_b if gate_row % 2 else self.row_pad_a
                self._pad_input(band, pad, GATES[gate_row], self.bus[first.row_input(gate_row)], self.row_n1,
                                shared=gate_row == 0)

            # Row line to the poly row of its local NANDs
            band.li_run(self.row_n2 + 380, self.line_pad, NODES[1])
            band.li_bar(self.line_pad, NODES[1], GATES[1])
            band.poly_pad(self.line_pad, GATES[1])
            band.poly_line(self.line_pad, self.line_end, GATES[1])

    def _driver_gates(self, index, group):
        if index == SELECT_BAND:
            return (nand([f"PC{group}", "WLEN"], f"CS{group}B", 840, 420),
                    inverter(f"CS{group}B", f"CS{group}", 420, 840))
        if index == PRECHARGE_BAND:
            return (nand([f"PC{group}", "PCHB"], f"PCHB_{group}B", 840, 420),
                    inverter(f"PCHB_{group}B", f"PCHB_{group}", 840, 1680, fingers=2))
        line = f"WL{index}_{group}"
        fingers = len(wordline_fingers(self.w_wordline))
        return (nand([f"WL{index}", f"PC{group}"], f"{line}B", 840, 420),
                inverter(f"{line}B", line, self.w_wordline, self.w_wordline, fingers=fingers))

    def _draw_drivers(self, sketch, index):
        band = self.band(sketch, index)

        # The row of the NAND's own group line is padded to its lane; the other row runs through the block
        pad_row = GATES[0] if index >= 0 else GATES[1]
        for group in range(4):
            first, second = self._driver_gates(index, group)
            d = self.output_d(band, index, group)
            lane, x_n, x_p = self.nand_lane[group], self.nand_n(group), self.nand_p(group)
            draw_gate(band, first, x_n, x_p)
            self._pad_input(band, lane, pad_row, lane, x_n, shared=index >= 0)
            out = self.nand_out(group)
            band.li_run(x_p + 380, out, NODES[1])
            band.li_bar(out, NODES[1], d)
            band.via_stack(out, d)
            band.track(out, self.inv_bar[group], d)

            # Inverter from the track to its output
            bar, p, n = self.inv_bar[group], self.inv_p(group), self.inv_n(group)
            placed = draw_gate(band, second, n, p)
            self._bar_input(band, second, bar, p)
            band.li_bar(bar, NODES[1], d)
            band.via_stack(bar, d)
            if index == SELECT_BAND and group:
                self._drop_select(band, placed.gap, group)
            else:
                band.li_bar(placed.gap, NODES[1], d)
                band.via_stack(placed.gap, d)
                band.track(placed.gap, self.width, d)

    def _drop_select(self, band, x, group):
        """A select's output down on met1 to its array rail below the band, and on to the edge."""
        y = self.plan.select_y(group)
        band.mcon(x, NODES[1])
        band.sketch.box("met1", x - 115, y, x + 115, band.y(NODES[1]))
        flat = Band(band.sketch, 0, 1)
        flat.via(x, y)
        flat.track(x, self.width, y)

    def _draw_feeds(self, sketch):
        """WLEN and PCHB from their lanes on the middle track to the poly row through the NAND block."""
        for index, name, pad in ((SELECT_BAND, "WLEN", self.line_pad), (PRECHARGE_BAND, "PCHB", self.line_pad + 470)):
            band = self.band(sketch, index)
            lane = self.bus[name]
            band.track(lane, pad, FEED)
            band.via(lane, FEED)
            self.lane_points.setdefault(lane, []).append(band.y(FEED))
            band.via_stack(pad, FEED)
            band.li_bar(pad, GATES[0], FEED)
            band.poly_pad(pad, GATES[0])
            band.poly_line(pad, self.line_end, GATES[0])

    def _draw_lanes(self, sketch):
        """Each lane of met1 from its lowest to its highest contact; inputs run down to the bottom edge."""
        inputs = {self._input_lane(f"A{bit}") for bit in range(self.bits)} | {self.bus["WLEN"], self.bus["PCHB"]}
        for x, points in self.lane_points.items():
            low = BOTTOM if x in inputs else min(points) - 160
            sketch.box("met1", x - 70, low, x + 70, max(points) + 160)

    def _stripe_y(self, bands, gates):
        """Tap heights of a stripe: each pair's edges, or only past the outer two where a strip reaches
        too near the edge for a tap."""
        edges = set()
        for index in bands:
            mid = self.plan.array_y + (index // 2) * PAIR + ROW
            edges |= {mid - ROW, mid + ROW}
        edges = sorted(edges)
        if reach(gates) <= 1000:
            return edges
        return [edges[0] - 500, edges[-1] + 500]

    def _draw_stripes(self, sketch):
        flat = Band(sketch, 0, 1)
        wells = []
        for x, slot, kind, bands, gates in self.stripes + self._driver_stripes():
            taps = self._stripe_y(bands, gates)
            rail = x + RAIL_OFFSET
            for y in taps:
                flat.tap(rail, y, kind)
            bus = VSS_Y if kind == "n" else VDDI_Y
            sketch.box("met1", rail - RAIL_HALF, bus - 160, rail + RAIL_HALF, taps[-1] + 145)
            flat.via(rail, bus)
            if kind == "p":
                wells.append([x - 180, x + slot + 180, taps[0] - 265, taps[-1] + 265])

        # Wells closer than their space share one well; no n diffusion lies between such wells
        wells.sort()
        merged = [wells[0]]
        for well in wells[1:]:
            last = merged[-1]
            if well[0] - last[1] < self.kit.rule("nwell.space"):
                last[:] = [last[0], max(last[1], well[1]), min(last[2], well[2]), max(last[3], well[3])]
            else:
                merged.append(well)
        # A well of one narrow strip widens away from its n strip, which lies on its left
        for x1, x2, y1, y2 in merged:
            sketch.box("nwell", x1, y1, max(x2, x1 + self.kit.rule("nwell.width")), y2)

    def _driver_stripes(self):
        bands = (SELECT_BAND, PRECHARGE_BAND) + tuple(range(self.rows))
        stripes = []
        for group in range(4):
            stripes += [(self.nand_n(group), 840, "n", bands, 2), (self.nand_p(group), 420, "p", bands, 2),
                        (self.inv_p(group), self.inv_p_slot, "p", bands, 2),
                        (self.inv_n(group), self.inv_n_slot, "n", bands, 2)]
        return stripes

    def _draw_supplies(self, sketch):
        for y in (VSS_Y, VDDI_Y):
            sketch.box("met2", 0, y - BUS_HALF, self.width, y + BUS_HALF)

        # VDDI up the right side to the array's VDDI rail above the selects
        flat = Band(sketch, 0, 1)
        y = self.plan.vddi_y
        sketch.box("met1", self.riser - 70, VDDI_Y, self.riser + 70, y)
        flat.via(self.riser, VDDI_Y)
        flat.via(self.riser, y)
        flat.track(self.riser, self.width, y)

    # Gate centres
    def finger_centres(self):
        """Each finger's gate centre as (instance path, x_um, y_um), in the frame of the cell it draws; a device
        drawn as several fingers appears once for each.

        Each device the subcircuit writes is named as written and found by its gate's output, its kind and its
        input among the gate rows drawn, so that a row drawn for no device or for two fails here.
        """
        drawn = {}
        for placed in self._sketch().gates:
            if placed.gate.output in drawn:
                raise DrawError(f"{self.name}: two gates drawn drive {placed.gate.output}")
            drawn[placed.gate.output] = placed
        log = GateLog(self.kit, self.name, self.decoder.ports)
        self.decoder.add_gates(log)
        outputs = [output for output, _ in log.gates]
        if sorted(outputs) != sorted(drawn):
            raise DrawError(f"{self.name}: the subcircuit's gates drive {sorted(set(outputs) - set(drawn))} "
                            f"that no drawn gate drives, the drawing {sorted(set(drawn) - set(outputs))} that no "
                            f"gate of the subcircuit drives, or one gate is written twice")

        # Name each drawn gate row by the device on its input
        fingers = []
        for output, devices in log.gates:
            rows = {kind: drawn[output].rows(kind) for kind in "np"}
            claimed = set()
            for name, kind, net in devices:
                found = [index for index, (row_input, _, _) in enumerate(rows[kind]) if row_input == net]
                if not found or claimed & {(kind, index) for index in found}:
                    raise DrawError(f"{self.name}: {name}, the {kind}fet of {output} on {net}, has no gate row "
                                    "of its own")
                for index in found:
                    claimed.add((kind, index))
                    _, x, y = rows[kind][index]
                    fingers.append((f"{self.instance}/{name}", x / 1000, y / 1000))
            if len(claimed) != sum(len(found) for found in rows.values()):
                raise DrawError(f"{self.name}: a gate row drawn for {output} stands for no device")
        return fingers

    def device_centres(self):
        """Each transistor that this block draws as (instance path, x_um, y_um), in the frame of the cell it draws."""
        return mean_centres(self.finger_centres())
