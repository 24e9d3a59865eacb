"""Replica column: replica bitline on the local wordlines, and its detector"""

import math

import klayout.db as db

from ..draw import Canvas, new_layout, placement
from ..leafcells import (Bitcell, Precharge, PrechargeRow, draw_pfet_slot, draw_precharge_lines, gate_line,
                         metal_track, turned_box)
from ..tiler import GROUP_COLUMNS, floorplan_for, gate_contact, landing, row_taps, substrate_tap, well_tap
from .circuit import Circuit, named_centres
from .rowdec import local_lines

# Detector pfet width, four times its nfet's
DETECTOR_P = 1.68
DETECTOR_N = 0.42


def replica_bitline(c, gates):
    """Contacted cells on RBL with the given gates, its precharge, and the detector."""
    for gate in gates:
        c.nfet("RBL", gate, "VSS", 0.42)
    c.pfet("RBL", "PCHB", "VDDI", 0.42, body="VDDI")

    # Detect early on the replica bitline with a high-threshold inverter
    c.inverter("RBL", "DET", "VDDI", wn=DETECTOR_N, wp=DETECTOR_P)


class Replica:
    """Pull-down cells on every local wordline and load cells on VSS, all on the replica bitline."""

    def __init__(self, kit, sizes, lines, name="rom_replica"):
        self.kit = kit
        self.name = name
        self.lines = list(lines)
        self.cells = sizes["replica_cells"]
        self.loads = sizes["replica_loads"]
        self.ports = [*self.lines, "PCHB", "RBL", "DET", "VDDI", "VSS"]

    @property
    def drains(self):
        return self.cells * len(self.lines) + self.loads

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Replica bitline: every drain contacted, the pull-down cells on the local wordlines
        gates = [line for line in self.lines for _ in range(self.cells)]
        replica_bitline(c, gates + ["VSS"] * self.loads)
        return c

    def spice(self):
        return self.circuit().spice()


def slot_gate(p, row, x0, width):
    """Gate centre of a pfet slot as draw_pfet_slot and draw_precharge_lines draw it, in nm."""
    cx = x0 + p.center
    x1, x2 = cx - width // 2, cx + width - width // 2
    return (x1 + x2) / 2, row.gate_y1 + row.length / 2


def gate_tie(canvas, row, x0, rail, side, left):
    """Tie a load cell's gate stub through li to the source that its pair shares."""
    cx, half = row.column, row.licon // 2
    stub = row.gate_licon_x1 if left else 2 * cx - row.gate_licon_x1 - row.licon
    top = row.gate_licon_y1 + row.licon + row.li_enclosure
    x1, x2 = (stub, cx + half) if left else (cx - half, stub + row.licon)
    for box in ((stub, row.exit_y1, stub + row.licon, top),
                (x1, row.exit_y1, x2, row.exit_y1 + row.licon),
                (cx - half, row.source_top, cx + half, row.exit_y1)):
        turned_box(canvas, "li", x0, rail, side, *box)


class DetectorNfet:
    """The detector's nfet, drawn as one slot of an output precharge row with an n implant."""

    def __init__(self, kit, pitch, name):
        self.kit = kit
        self.pitch = pitch
        self.name = name
        self.width = round(DETECTOR_N * 1000)
        self.row = PrechargeRow.from_kit(kit, pitch)

    def draw(self, layout):
        p, row = self.pitch, self.row
        canvas = Canvas(layout, self.kit, self.name)
        draw_pfet_slot(canvas, p, row, 0, self.width)
        metal_track(canvas, p, p.center, row.drain_y1 - p.end, row.height)
        draw_precharge_lines(canvas, p, row, p.column, row.length, implant="nsdm")
        return canvas


class ReplicaLayout:
    """The replica's cells in columns that continue the array's rows past its right edge, in the array's frame.

    Placed at the array's width, its local wordlines on met2 and its PCHB and VDDI rails meet the
    array's at the left edge. Column c of the pull-down columns takes local wordline c mod 4 of every
    row; the load columns follow, filled from row 0 up, with their gates tied to VSS. A tap strap
    follows every 16 columns. The precharge and the detector lie in the rows of the array's output
    precharge, with the detector's nfet above its pfet.
    """

    instance = "Xreplica"

    def __init__(self, config, kit, name=None):
        self.kit = kit
        self.plan = floorplan_for(config, kit)
        self.rows = config.rows
        self.groups = config.mux
        self.cells = config.sizes["replica_cells"]
        self.loads = config.sizes["replica_loads"]
        self.name = name or f"{config.name}_replica"
        self.lines = local_lines(config.rows, config.mux)
        self.schematic = Replica(kit, config.sizes, self.lines, self.name)
        self.ports = self.schematic.ports
        self.pulldowns = self.groups * self.cells
        self.columns = self.pulldowns + math.ceil(self.loads / self.rows)

    # Columns and straps
    @property
    def strap_width(self):
        return self.plan.strap.last_width

    @property
    def group_span(self):
        return GROUP_COLUMNS * self.plan.pitch.column + self.strap_width

    def column_x(self, column):
        group, index = divmod(column, GROUP_COLUMNS)
        return group * self.group_span + index * self.plan.pitch.column

    def pair_x(self, column):
        return self.column_x(column - column % 2)

    def bitline_x(self, column):
        x, drain = self.pair_x(column), self.plan.cells.drain_x
        return x + 2 * self.plan.pitch.column - drain if column % 2 else x + drain

    @property
    def strap_xs(self):
        """Left edges of the tap straps, each after the last whole pair of its group."""
        groups = math.ceil(self.columns / GROUP_COLUMNS)
        return [self.pair_x(min(GROUP_COLUMNS * (group + 1), self.columns) - 1) + 2 * self.plan.pitch.column
                for group in range(groups)]

    def gate(self, column, row):
        """Local wordline group of a cell, 'VSS' for a load cell, None where no cell is drawn."""
        if column < self.pulldowns:
            return column % self.groups
        index = (column - self.pulldowns) * self.rows + row
        return "VSS" if index < self.loads else None

    def cell_placement(self, column, row):
        """Origin and mirrors (x, y, mirror_y, mirror_x) of a column's cell in a row."""
        rail, side = self.plan.row_rail(row)
        left = column % 2 == 0
        return self.column_x(column) + (0 if left else self.plan.pitch.column), rail, side < 0, not left

    # Precharge and detector, left to right: PCHB contact, precharge, strap, detector
    @property
    def precharge_x(self):
        return self.plan.strap.width

    @property
    def detector_strap_x(self):
        return self.precharge_x + self.plan.pitch.column

    @property
    def detector_x(self):
        return self.detector_strap_x + self.plan.strap.width

    @property
    def detector_fingers(self):
        return round(DETECTOR_P * 1000) // self.plan.pitch.width

    @property
    def detector_rail(self):
        """Source rail of the detector's nfet, mirrored above the output precharge row's well."""
        row = self.plan.precharge
        return self.plan.out_precharge_y + row.height + self.kit.rule("nwell.ndiff_space") + row.diff_y2

    @property
    def well_right(self):
        p = self.plan.pitch
        last = self.detector_x + (self.detector_fingers - 1) * p.column + p.center
        return last + p.width // 2 + self.kit.rule("nwell.pdiff_enclosure")

    @property
    def width(self):
        return max(self.strap_xs[-1] + self.strap_width, self.well_right)

    @property
    def height(self):
        return self.plan.height

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    @property
    def vss_y(self):
        return self.detector_rail - self.plan.precharge.source_center

    def draw(self, layout):
        self.top = Canvas(layout, self.kit, self.name)
        self._draw_columns(layout)
        self._draw_straps()
        self._draw_bitline()
        self._draw_detector(layout)
        for metal, text, x, y in self.port_labels():
            self.top.label(metal, text, x, y)
        return self.top

    def write(self, path):
        layout = new_layout()
        self.draw(layout)
        layout.write(str(path))
        return layout

    def _track(self, cx, y1, y2):
        half = self.plan.pitch.track_half
        self.top.box("met1", cx - half, y1, cx + half, y2)

    def _draw_columns(self, layout):
        plan, p = self.plan, self.plan.pitch
        cell = Bitcell(self.kit, p, True).draw(layout)
        for column in range(self.columns):
            left = column % 2 == 0
            x0 = self.pair_x(column)
            for row in range(self.rows):
                gate = self.gate(column, row)
                if gate is None:
                    continue
                rail, side = plan.row_rail(row)
                self.top.place(cell, *self.cell_placement(column, row))
                if gate == "VSS":
                    gate_tie(self.top, plan.cells, x0, rail, side, left)
                else:
                    gate_line(self.top, p, plan.cells, x0, rail, side, left, plan.cells.track(side > 0, gate))
                partner = column + 1 if left else column - 1
                if partner >= self.columns or self.gate(partner, row) is None:
                    self._close_source(x0, rail, side, left)

        # Run the local wordlines from the left edge over the pull-down columns
        half = self.kit.rule("met2.width") // 2
        end = self.column_x(self.pulldowns - 1) + p.column
        for row in range(self.rows):
            for group in range(self.groups):
                y = plan.wordline_y(row, group)
                self.top.box("met2", 0, y - half, end, y + half)

    def _close_source(self, x0, rail, side, left):
        """Extend a cell's diffusion past the shared source contact where its pair has no other cell."""
        row, p = self.plan.cells, self.plan.pitch
        reach = row.licon // 2 + self.kit.rule("licon.diff_enclosure_one")
        cx = row.column
        for layer, outer, y2 in (("diff", reach, row.diff_y2), ("nsdm", reach + p.implant, row.diff_y2 + p.implant)):
            x1, x2 = (cx, cx + outer) if left else (cx - outer, cx)
            y1 = row.diff_y1 if layer == "diff" else 0
            turned_box(self.top, layer, x0, rail, side, x1, y1, x2, y2)

    def _draw_straps(self):
        plan, p, s = self.plan, self.plan.pitch, self.plan.strap
        half = p.licon // 2
        straps = self.strap_xs
        for x in straps:
            row_taps(self.top, plan, x)

        # Run the source lines to the taps
        for pair in range(self.rows // 2):
            y = plan.pair_mid(pair)
            self.top.box("li", p.column - half, y - half, straps[-1] + s.tap_x2 + 20, y + half)

        # Run VSS up to the bar; the last strap's track also takes the detector's nfet
        for x in straps[:-1]:
            self._track(x + s.tap_center, plan.pair_mid(0) - half - p.end, plan.height)
        self._track(straps[-1] + s.tap_center, self.vss_y - p.track_half, plan.height)
        self.top.box("met1", 0, plan.bar_y, self.width, plan.height)

    def _draw_bitline(self):
        plan, p, row = self.plan, self.plan.pitch, self.plan.precharge
        lowest = min(plan.wordline_y(0, group) for group in range(self.groups))
        top = lowest - plan.cells.pad_half - self.kit.rule("met1.space")
        bottom = top - 2 * p.track_half

        # Join every column's drains under the rows
        for column in range(self.columns):
            self._track(self.bitline_x(column), bottom, plan.array_y)
        trunk = self.detector_strap_x + plan.strap.contact_center
        right = max(self.bitline_x(self.columns - 1), trunk) + p.track_half
        self.top.box("met1", self.bitline_x(0) - p.track_half, bottom, right, top)

        # Bring RBL down to the detector's gates and across to the precharge's drain
        contact = plan.out_precharge_y + row.contact_y
        self._track(trunk, contact - p.pad_half, top)
        self.top.box("met1", self.precharge_x + p.center - p.track_half, contact - p.pad_half,
                     trunk, contact + p.pad_half)

    def detector_cells(self):
        """The precharge, the detector's pfet and its nfet, each with its origin and y mirror in the block."""
        p, row, base = self.plan.pitch, self.plan.precharge, self.plan.out_precharge_y
        fingers = self.detector_fingers
        return {
            "precharge": (Precharge(self.kit, p, f"{self.name}_precharge", "RBL", 1, p.width, row.length),
                          (self.precharge_x, base, False)),
            "pfet": (Precharge(self.kit, p, f"{self.name}_detector_p", "DET", fingers, fingers * p.width, row.length),
                     (self.detector_x, base, False)),
            "nfet": (DetectorNfet(self.kit, p, f"{self.name}_detector_n"), (self.detector_x, self.detector_rail, True)),
        }

    def _draw_detector(self, layout):
        plan, p, s, row = self.plan, self.plan.pitch, self.plan.strap, self.plan.precharge
        base = plan.out_precharge_y
        gate_y1, gate_y2 = base + row.gate_y1, base + row.gate_y1 + row.length
        cells = self.detector_cells()
        precharge, pfet, nfet = (cells[key][0].draw(layout) for key in ("precharge", "pfet", "nfet"))
        fingers = self.detector_fingers

        # Precharge on PCHB, and the VDDI landing, as in the array's straps
        gate_contact(self.top, plan, 0, base + row.contact_y, gate_y1, gate_y2)
        landing(self.top, plan, 0, base + row.source_center)
        self.top.place(precharge, *cells["precharge"][1])

        # Detector pfet, its gate contacted to RBL beside the well tap
        x = self.detector_strap_x
        well_tap(self.top, plan, x, base)
        gate_contact(self.top, plan, x, base + row.contact_y, gate_y1, gate_y2, via=False)
        self.top.place(pfet, *cells["pfet"][1])

        # Detector nfet, mirrored above the well, and its substrate tap
        rail = self.detector_rail
        self.top.place(nfet, *cells["nfet"][1])
        gate_contact(self.top, plan, x, rail - row.contact_y, rail - row.gate_y1 - row.length, rail - row.gate_y1,
                     via=False)
        tap_half = plan.well_below - self.kit.rule("nwell.ntap_enclosure")
        substrate_tap(self.top, plan, x, self.vss_y - tap_half, self.vss_y + tap_half, [self.vss_y], ("licon",))

        # Join the detector's drains and sources
        half = p.licon // 2
        first = self.detector_x + p.center
        last = first + (fingers - 1) * p.column
        self.top.box("met1", first - p.track_half, base + row.height - 2 * p.track_half,
                     last + p.track_half, base + row.height)
        self._track(first, base + row.height, rail - row.height)
        self.top.box("li", x + s.tap_x1 - 20, self.vss_y - half, self.detector_x, self.vss_y + half)
        self.top.box("mcon", first - half, self.vss_y - half, first + half, self.vss_y + half)
        self.top.box("met1", first - half - p.end, self.vss_y - p.track_half,
                     self.strap_xs[-1] + s.tap_center + p.track_half, self.vss_y + p.track_half)

        # VDDI along the sources, its well, and the PCHB and VDDI rails to the left edge
        self.top.box("li", s.li_x1, base + row.source_y1, self.detector_x + fingers * p.column,
                     base + row.source_y1 + p.licon)
        self.top.box("nwell", 0, base, self.well_right, base + row.height)
        for y in (base + row.contact_y, base + row.source_center):
            self.top.box("met2", 0, y - p.pad_half, s.pad_x2, y + p.pad_half)

    def device_centres(self):
        """Each transistor that this block draws as (instance path, x_um, y_um), in the frame of the cell it draws."""
        p = self.plan.pitch

        # Find a cell's gate centre in the cell's own frame
        turned = Bitcell(self.kit, p, True).row
        local = db.DPoint(turned.gate_x1 + turned.length / 2, (turned.diff_y1 + turned.diff_y2) / 2)

        # Collect the cells of each local wordline in column order, and the load cells in filling order
        lines, loads = {}, []
        for column in range(self.columns):
            for row in range(self.rows):
                group = self.gate(column, row)
                if group is None:
                    continue
                centre = db.DTrans(placement(*self.cell_placement(column, row))) * local
                gate = "VSS" if group == "VSS" else f"WL{row}_{group}"
                cell = ("nfet", gate, p.width, p.length, centre.x, centre.y)
                (loads if gate == "VSS" else lines.setdefault(gate, [])).append(cell)
        drawn = [cell for line in self.lines for cell in lines.get(line, [])] + loads

        # Add the precharge and the detector, a fingered device at the mean of its fingers
        cells = self.detector_cells()
        for key, kind, gate in (("precharge", "pfet", "PCHB"), ("pfet", "pfet", "RBL"), ("nfet", "nfet", "RBL")):
            leaf, (x, y, mirror_y) = cells[key]
            fingers, finger = (1, leaf.width) if key == "nfet" else (leaf.fingers, leaf.finger)
            slots = [slot_gate(p, leaf.row, slot * p.column, finger) for slot in range(fingers)]
            mean = db.DPoint(sum(sx for sx, _ in slots) / fingers, sum(sy for _, sy in slots) / fingers)
            centre = db.DTrans(placement(x, y, mirror_y)) * mean
            drawn.append((kind, gate, fingers * finger, leaf.row.length, centre.x, centre.y))
        return named_centres(self.instance, self.schematic.circuit(), drawn)

    def port_labels(self):
        """Each port's label as (metal, text, x, y), in the block's own nm."""
        plan, p, row = self.plan, self.plan.pitch, self.plan.precharge
        base = plan.out_precharge_y
        labels = [("met2", f"WL{r}_{group}", 100, plan.wordline_y(r, group))
                  for r in range(self.rows) for group in range(self.groups)]
        trunk = self.detector_strap_x + plan.strap.contact_center
        labels += [
            ("met2", "PCHB", 100, base + row.contact_y),
            ("met1", "RBL", trunk, (self.detector_rail + plan.array_y) // 2 // 5 * 5),
            ("met1", "DET", self.detector_x + p.column + p.center, base + row.height - p.track_half),
            ("met2", "VDDI", 100, base + row.source_center),
            ("met1", "VSS", 100, plan.bar_y + p.track_half),
        ]
        return labels
