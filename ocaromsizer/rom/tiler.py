"""Tiler of the ROM array block"""

from dataclasses import dataclass

import klayout.db as db

from .cells.sense import SenseLayout
from .coordinates import mean_centres
from .draw import Canvas, new_layout, placement
from .leafcells import CellRow, MuxRow, Pitch, PrechargeRow, gate_line, leaf_cells, nm_sizes

GROUP_COLUMNS = 16

# Instance names of the array and the slices in the column block's and the macro's netlists
ARRAY_INSTANCE = "Xarray"
SENSE_INSTANCE = "Xsense"

# Joins of the two precharge rows' VDDI and PCHB at the left edge
VDDI_X = 365
PCHB_X = 835


def centres_um(devices):
    """Each device's mean finger centre in um, from (path, finger centres in nm)."""
    return mean_centres((path, x / 1000, y / 1000) for path, fingers in devices for x, y in fingers)


@dataclass(frozen=True)
class Strap:
    """A tap and contact column between column groups, in nm from its left edge.

    The tap sits 285 nm from the last diffusion of the group on its left, and
    the poly contact 255 nm from the first diffusion on its right, past the
    235 nm that Magic asks between a poly contact and p diffusion.
    """

    width: int = 960
    last_width: int = 640
    implant: int = 565
    tap_x1: int = 150
    tap_x2: int = 440
    contact_center: int = 765
    pad_x1: int = 600
    pad_x2: int = 930
    npc_x1: int = 580
    npc_x2: int = 950
    li_x1: int = 590
    li_x2: int = 940

    @property
    def tap_center(self):
        return (self.tap_x1 + self.tap_x2) // 2


@dataclass(frozen=True)
class Floorplan:
    """Where every part of the array block lies, in nm."""

    rows: int
    columns: int
    bits: int
    pitch: Pitch
    precharge: PrechargeRow
    mux: MuxRow
    cells: CellRow
    line_precharge: CellRow
    well_below: int
    strap: Strap = Strap()
    edge: int = 1140
    well_gap: int = 460
    bar_gap: int = 200

    @property
    def groups(self):
        return self.columns // GROUP_COLUMNS

    @property
    def group_width(self):
        return GROUP_COLUMNS * self.pitch.column

    def group_x(self, group):
        return self.edge + group * (self.strap.width + self.group_width)

    def column_x(self, column):
        group, index = divmod(column, GROUP_COLUMNS)
        return self.group_x(group) + self.strap.width + index * self.pitch.column

    def pair_x(self, column):
        """Left edge of the two columns that share a source with this one."""
        return self.column_x(column - column % 2)

    def bitline_x(self, column):
        """Bitline centre: over the drain, which lies at the outer side of each pair."""
        x = self.pair_x(column)
        drain = self.cells.drain_x
        return x + 2 * self.pitch.column - drain if column % 2 else x + drain

    @property
    def last_strap_x(self):
        return self.group_x(self.groups)

    @property
    def width(self):
        return self.last_strap_x + self.strap.last_width

    # Rows from the bottom: output precharge, mux, bitline precharge, array
    @property
    def out_precharge_y(self):
        return 0

    @property
    def mux_y(self):
        return self.precharge.height + self.well_gap - (self.mux.center(3) - self.mux.island_half)

    @property
    def precharge_y(self):
        """Rail of the bitline precharge row, whose gates face the array."""
        return self.mux_y + self.mux.center(0) + self.mux.island_half + self.well_gap + self.well_below

    @property
    def array_y(self):
        return self.precharge_y + self.pitch.row

    @property
    def array_top(self):
        return self.array_y + (self.rows // 2) * self.pitch.pair

    @property
    def bar_y(self):
        return self.array_top + self.bar_gap

    @property
    def height(self):
        return self.bar_y + 2 * self.pitch.track_half

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def pair_mid(self, pair):
        """Rail of a pair of rows: their shared source line."""
        return self.array_y + pair * self.pitch.pair + self.pitch.row

    def row_rail(self, row):
        """A row's rail and the side its gates face: +1 up for odd rows, -1 down for even ones."""
        return self.pair_mid(row // 2), 1 if row % 2 else -1

    def wordline_y(self, row, group):
        rail, side = self.row_rail(row)
        return rail + side * self.cells.track(side > 0, group)

    def precharge_line_y(self, group):
        return self.precharge_y + self.line_precharge.track(True, group)

    @property
    def vddi_y(self):
        """VDDI rail of the bitline precharge row, where a mirrored row's nearest line would lie."""
        return self.precharge_y - self.cells.low["near"]

    def select_y(self, select):
        return self.mux_y + self.mux.center(select)


def floorplan(rows, columns, bits, kit, cell=(420, 150), precharge=(420, 150), mux_length=150):
    pitch = Pitch.from_kit(kit, *cell)
    cells = CellRow.from_kit(kit, *cell)
    line_precharge = CellRow.from_kit(kit, *precharge, kit.rule("licon.pc_pdiff_space"))
    if line_precharge.row != cells.row:
        raise ValueError("the bitline precharge row must share the array's row pitch")
    tap_half = kit.rule("licon.size") // 2 + kit.rule("licon.tap_enclosure_one")
    return Floorplan(
        rows=rows,
        columns=columns,
        bits=bits,
        pitch=pitch,
        precharge=PrechargeRow.from_kit(kit, pitch, precharge[1]),
        mux=MuxRow.from_kit(kit, pitch, mux_length),
        cells=cells,
        line_precharge=line_precharge,
        well_below=tap_half + kit.rule("nwell.ntap_enclosure"),
    )


def floorplan_for(config, kit):
    sizes = nm_sizes(config)
    cell = (sizes["w_cell"], sizes["l_cell"])
    precharge = (sizes["w_precharge"], sizes["l_precharge"])
    return floorplan(config.rows, config.columns, config.bits, kit, cell, precharge, sizes["l_mux"])


def area_formula_um2(rows, columns, kit):
    """Bounding box of the array block in closed form, for sizing."""
    plan = floorplan(2, GROUP_COLUMNS, 4, kit)
    p, s = plan.pitch, plan.strap
    groups = columns // GROUP_COLUMNS
    width = plan.edge + groups * (s.width + GROUP_COLUMNS * p.column) + s.last_width
    periphery = (
        plan.precharge.height
        + 3 * plan.mux.pitch + 2 * plan.mux.island_half
        + 2 * plan.well_gap
        + plan.well_below
        + p.row
    )
    height = periphery + (rows // 2) * p.pair + plan.bar_gap + 2 * p.track_half
    return width * height / 1e6


# Strap contents, shared with the blocks that continue the array's rows
def square_contact(canvas, plan, layers, cx, cy):
    half = plan.pitch.licon // 2
    for layer in layers:
        canvas.box(layer, cx - half, cy - half, cx + half, cy + half)


def substrate_tap(canvas, plan, x, y1, y2, centers, layers=("licon", "mcon")):
    """A substrate tap in the strap at x from y1 to y2, contacted at each centre."""
    s = plan.strap
    canvas.box("tap", x + s.tap_x1, y1, x + s.tap_x2, y2)
    canvas.box("psdm", x, y1 - plan.pitch.implant, x + s.implant, y2 + plan.pitch.implant)
    for y in centers:
        square_contact(canvas, plan, layers, x + s.tap_center, y)


def row_taps(canvas, plan, x):
    """Substrate taps of the strap at x on every source line of the array's rows."""
    tap_half = plan.well_below - canvas.kit.rule("nwell.ntap_enclosure")
    mids = [plan.pair_mid(pair) for pair in range(plan.rows // 2)]
    substrate_tap(canvas, plan, x, mids[0] - tap_half, mids[-1] + tap_half, mids)


def well_tap(canvas, plan, x, base):
    """Well tap on VDDI of the strap at x, in an output precharge row whose bottom lies at base."""
    s, row = plan.strap, plan.precharge
    y1 = base + row.source_y1 - canvas.kit.rule("licon.tap_enclosure_one")
    y2 = base + row.diff_y2
    canvas.box("tap", x + s.tap_x1, y1, x + s.tap_x2, y2)
    canvas.box("nsdm", x, y1 - plan.pitch.implant, x + s.implant, y2 + plan.pitch.implant)
    square_contact(canvas, plan, ("licon",), x + s.tap_center, base + row.source_center)


def landing(canvas, plan, x, y, via=True):
    s, p = plan.strap, plan.pitch
    cx = x + s.contact_center
    square_contact(canvas, plan, ("mcon",), cx, y)
    canvas.box("met1", x + s.pad_x1, y - p.pad_half, x + s.pad_x2, y + p.pad_half)
    if via:
        canvas.box("via", cx - p.via_half, y - p.via_half, cx + p.via_half, y + p.via_half)


def gate_contact(canvas, plan, x, y, poly_y1, poly_y2, with_npc=True, via=True):
    """Poly contact in the strap at x, joined to the gate line from poly_y1 to poly_y2 on its right."""
    s, p = plan.strap, plan.pitch
    rule = canvas.kit.rule
    half = p.licon // 2
    cx = x + s.contact_center
    enclosure = rule("licon.poly_enclosure")

    # Poly pad, joined to the gate line of the group on the right
    canvas.box("licon", cx - half, y - half, cx + half, y + half)
    canvas.box("poly", x + s.pad_x1, min(y - half - enclosure, poly_y1),
               x + s.pad_x2, max(y + half + enclosure, poly_y2))
    canvas.box("poly", x + s.pad_x2 - 2 * rule("grid"), poly_y1, x + s.width, poly_y2)
    if with_npc:
        margin = rule("licon.npc_enclosure")
        canvas.box("npc", x + s.npc_x1, y - half - margin, x + s.npc_x2, y + half + margin)
    canvas.box("li", x + s.li_x1, y - half, x + s.li_x2, y + half)
    landing(canvas, plan, x, y, via)


class Tiler:
    def __init__(self, config, kit):
        self.config = config
        self.kit = kit
        self.plan = floorplan_for(config, kit)
        self.name = f"{config.name}_array"
        self.leaves = leaf_cells(config, kit)

    def build(self):
        layout = new_layout()
        cells = {key: leaf.draw(layout) for key, leaf in self.leaves.items()}
        self.top = Canvas(layout, self.kit, self.name)

        self._place_array(cells)
        self._place_periphery(cells)
        self._draw_gate_lines()
        self._draw_straps()
        self._draw_rails()
        self._draw_edge()
        return layout

    def write(self, path):
        layout = self.build()
        layout.write(str(path))
        return layout

    def _track(self, cx, y1, y2):
        half = self.plan.pitch.track_half
        self.top.box("met1", cx - half, y1, cx + half, y2)

    # Cells
    def _turned(self, column, rail, side):
        """Origin and mirrors (x, y, mirror_y, mirror_x) of a turned cell in a column, its gates on the side given."""
        plan = self.plan
        x = plan.column_x(column) + (plan.pitch.column if column % 2 else 0)
        return x, rail, side < 0, column % 2 == 1

    def _place_turned(self, cell, column, rail, side):
        self.top.place(cell, *self._turned(column, rail, side))

    def _place_array(self, cells):
        plan, config = self.plan, self.config
        for row in range(config.rows):
            rail, side = plan.row_rail(row)
            for column in range(config.columns):
                self._place_turned(cells[self._bitcell(row, column)], column, rail, side)

    def _bitcell(self, row, column):
        return "contacted" if self.config.programmed(row, column) else "open"

    def _place_periphery(self, cells):
        plan, p = self.plan, self.plan.pitch
        mux_top = plan.mux_y + plan.mux.height
        grid = self.kit.rule("grid")
        jog = (mux_top + plan.precharge_y) // 2 // grid * grid
        half = p.track_half
        for column in range(plan.columns):
            self._place_turned(cells["precharge"], column, plan.precharge_y, 1)

            # Jog the bitline from the mux's column centre to the drains
            center, drain = plan.column_x(column) + p.center, plan.bitline_x(column)
            self._track(center, mux_top, jog + half)
            self.top.box("met1", min(center, drain) - half, jog - half, max(center, drain) + half, jog + half)
            self._track(drain, jog - half, plan.precharge_y)

        for bit in range(plan.bits):
            x = plan.column_x(4 * bit)
            self.top.place(cells["colmux"], *self._mux_origin(bit))
            self.top.place(cells["outprecharge"], *self._out_precharge_origin(bit))
            for slot in range(self.leaves["outprecharge"].fingers):
                cx = x + slot * p.column + p.center
                self._track(cx, plan.precharge.height, plan.mux_y + plan.mux.collector)

    def _mux_origin(self, bit):
        return self.plan.column_x(4 * bit), self.plan.mux_y

    def _out_precharge_origin(self, bit):
        return self.plan.column_x(4 * bit), self.plan.out_precharge_y

    # Gate centres
    def device_fingers(self):
        """Each transistor as (path below the array's subcircuit, gate centre of each finger), in nm in the
        block's frame."""
        plan, config, leaves = self.plan, self.config, self.leaves
        found = []

        def add(instance, leaf, x, y, mirror_y=False, mirror_x=False):
            trans = placement(x, y, mirror_y, mirror_x).to_dtype(1)
            for name, fingers in leaf.device_fingers():
                moved = tuple((point.x, point.y) for point in (trans * db.DPoint(*finger) for finger in fingers))
                found.append((f"{instance}/{name}", moved))

        # Bitcells row by row, then the bitline precharges, then each bit's mux and output precharge
        for row in range(config.rows):
            rail, side = plan.row_rail(row)
            for column in range(config.columns):
                add(f"Xr{row}c{column}", leaves[self._bitcell(row, column)], *self._turned(column, rail, side))
        for column in range(config.columns):
            add(f"Xpc{column}", leaves["precharge"], *self._turned(column, plan.precharge_y, 1))
        for bit in range(config.bits):
            add(f"Xmux{bit}", leaves["colmux"], *self._mux_origin(bit))
            add(f"Xpo{bit}", leaves["outprecharge"], *self._out_precharge_origin(bit))
        return found

    def device_centres(self):
        """Each transistor that this block draws as (path below the array's subcircuit, x_um, y_um), in the frame
        of the cell it draws."""
        return centres_um(self.device_fingers())

    # Gate lines
    def _gate_line(self, row, column, rail, side, track):
        gate_line(self.top, self.plan.pitch, row, self.plan.pair_x(column), rail, side, column % 2 == 0, track)

    def _draw_gate_lines(self):
        plan = self.plan
        met2_half = self.kit.rule("met2.width") // 2

        def rail(y):
            self.top.box("met2", 0, y - met2_half, plan.width, y + met2_half)

        # Wordlines
        for row in range(plan.rows):
            rail_y, side = plan.row_rail(row)
            for column in range(plan.columns):
                self._gate_line(plan.cells, column, rail_y, side, plan.cells.track(side > 0, column % 4))
            for group in range(4):
                rail(plan.wordline_y(row, group))

        # Bitline precharge gates
        for column in range(plan.columns):
            track = plan.line_precharge.track(True, column % 4)
            self._gate_line(plan.line_precharge, column, plan.precharge_y, 1, track)
        for group in range(4):
            rail(plan.precharge_line_y(group))

    # Straps
    def _draw_straps(self):
        plan = self.plan
        for group in range(plan.groups + 1):
            x = plan.group_x(group)
            self._draw_taps(x)
            if group < plan.groups:
                self._draw_gate_contacts(x)

        # Tie the VSS tracks together above the array
        s = plan.strap
        self.top.box("met1", plan.group_x(0) + s.tap_center - plan.pitch.track_half, plan.bar_y,
                     plan.last_strap_x + s.tap_center + plan.pitch.track_half, plan.height)

    def _contact(self, layers, cx, cy):
        square_contact(self.top, self.plan, layers, cx, cy)

    def _draw_taps(self, x):
        plan, s, p = self.plan, self.plan.strap, self.plan.pitch
        top = self.top
        tap_cx = x + s.tap_center
        margin = p.implant
        tap_half = plan.well_below - self.kit.rule("nwell.ntap_enclosure")

        # Array substrate taps on every source line
        row_taps(top, plan, x)

        # Mux substrate taps beside the selects' contacts
        y1 = plan.mux_y + plan.mux.center(3) - plan.mux.island_half
        y2 = plan.mux_y + plan.mux.center(0) + plan.mux.island_half
        top.box("tap", x + s.tap_x1, y1, x + s.tap_x2, y2)
        top.box("psdm", x, y1 - margin, x + s.implant, y2 + margin)
        extra = self.kit.rule("li.licon_enclosure_one") + self.kit.rule("grid")
        for select in range(4):
            y = plan.select_y(select)
            self._contact(("licon", "mcon"), tap_cx, y)
            top.box("li", tap_cx - p.licon // 2, y - p.licon // 2 - extra, tap_cx + p.licon // 2, y + p.licon // 2 + extra)

        # Well taps of both precharge rows on VDDI
        well_tap(top, plan, x, plan.out_precharge_y)

        y = plan.precharge_y
        top.box("tap", x + s.tap_x1, y - tap_half, x + s.tap_x2, y + tap_half)
        top.box("nsdm", x, y - tap_half - margin, x + s.implant, y + tap_half + margin)
        self._contact(("licon",), tap_cx, y)

        # Run the VSS track from the mux to the bar
        self._track(tap_cx, plan.mux_y, plan.height)

    def _gate_contact(self, x, y, poly_y1, poly_y2, with_npc=True):
        gate_contact(self.top, self.plan, x, y, poly_y1, poly_y2, with_npc)

    def _landing(self, x, y):
        landing(self.top, self.plan, x, y)

    def _draw_gate_contacts(self, x):
        plan, p, s = self.plan, self.plan.pitch, self.plan.strap

        # Column selects, closer than the npc space, so under one npc box
        half = p.licon // 2
        margin = self.kit.rule("licon.npc_enclosure")
        length = plan.mux.length
        for select in range(4):
            y = plan.select_y(select)
            self._gate_contact(x, y, y - length // 2, y + length - length // 2, with_npc=False)
        self.top.box("npc", x + s.npc_x1, plan.select_y(3) - half - margin,
                     x + s.npc_x2, plan.select_y(0) + half + margin)

        # Output precharge gate and VDDI landings
        row, base = plan.precharge, plan.out_precharge_y
        gate_y1 = base + row.gate_y1
        self._gate_contact(x, base + row.contact_y, gate_y1, gate_y1 + row.length)
        self._landing(x, base + row.source_center)

        # Bring the bitline precharge row's VDDI from its source line down to its met2 rail
        cx = x + s.contact_center
        self.top.box("li", cx - half, plan.vddi_y - half, cx + half, plan.precharge_y)
        self._landing(x, plan.vddi_y)
        self.top.box("met2", cx - plan.cells.pad_half_x, plan.vddi_y - p.pad_half,
                     cx + plan.cells.pad_half_x, plan.vddi_y + p.pad_half)

    # Rails
    def _draw_rails(self):
        plan, p = self.plan, self.plan.pitch
        top = self.top
        half = p.licon // 2
        met2_half = self.kit.rule("met2.width") // 2

        def rail(y):
            top.box("met2", 0, y - p.pad_half, plan.width, y + p.pad_half)

        for select in range(4):
            rail(plan.select_y(select))

        # Output precharge rails; VDDI and source lines run the whole width in li
        base, row = plan.out_precharge_y, plan.precharge
        rail(base + row.contact_y)
        rail(base + row.source_center)
        top.box("met2", 0, plan.vddi_y - met2_half, plan.width, plan.vddi_y + met2_half)
        x1 = plan.group_x(0) + plan.strap.tap_x1 - 20
        x2 = plan.last_strap_x + plan.strap.tap_x2 + 20
        for y in [base + row.source_center, plan.precharge_y] + [plan.pair_mid(pair) for pair in range(plan.rows // 2)]:
            top.box("li", x1, y - half, x2, y + half)

        # Wells of the precharge rows
        rule = self.kit.rule
        top.box("nwell", plan.group_x(0) - 40, base, plan.width, base + row.height)
        top.box("nwell", plan.group_x(0) - 40, plan.precharge_y - plan.well_below, plan.width,
                plan.precharge_y + plan.line_precharge.diff_y2 + rule("nwell.pdiff_enclosure"))

    # Left edge: joins and port labels
    def _draw_edge(self):
        plan, p = self.plan, self.plan.pitch
        top = self.top
        low = plan.out_precharge_y
        row = plan.precharge

        def via(cx, y):
            top.box("via", cx - p.via_half, y - p.via_half, cx + p.via_half, y + p.via_half)

        # Join VDDI of the output precharge row to the bitline precharge row's rail
        y1, y2 = low + row.source_center, plan.vddi_y
        top.box("met1", VDDI_X - 165, y1 - p.pad_half, VDDI_X + 165, y2 + p.pad_half)
        top.box("met2", VDDI_X - plan.cells.pad_half_x, y2 - p.pad_half, VDDI_X + plan.cells.pad_half_x, y2 + p.pad_half)
        via(VDDI_X, y1)
        via(VDDI_X, y2)

        # Land PCHB of the output precharge row
        y = low + row.contact_y
        top.box("met1", PCHB_X - 165, y - p.pad_half, PCHB_X + 165, y + p.pad_half)
        via(PCHB_X, y)

        for metal, text, x, y in self.port_labels():
            top.label(metal, text, x, y)

    def port_labels(self):
        """Each port's label as (metal, text, x, y), in the block's own nm."""
        plan, p = self.plan, self.plan.pitch
        low = plan.out_precharge_y
        row = plan.precharge
        labels = [("met1", "VDDI", VDDI_X, low + row.source_center), ("met1", "PCHB", PCHB_X, low + row.contact_y)]
        labels += [("met2", f"WL{r}_{group}", 100, plan.wordline_y(r, group))
                   for r in range(plan.rows) for group in range(4)]
        labels += [("met2", f"CS{select}", 100, plan.select_y(select)) for select in range(4)]
        labels += [("met2", f"PCHB_{group}", 100, plan.precharge_line_y(group)) for group in range(4)]
        labels += [("met1", f"MO{bit}", plan.column_x(4 * bit) + p.center, 100) for bit in range(plan.bits)]
        labels.append(("met1", "VSS", plan.group_x(0) + plan.strap.tap_center, plan.bar_y + p.track_half))
        return labels


class ColumnTiler:
    """The array block with a sense slice under every four columns, joined and labelled."""

    def __init__(self, config, kit):
        self.config = config
        self.kit = kit
        self.array = Tiler(config, kit)
        self.plan = self.array.plan
        self.sense = SenseLayout(kit, "rom_sense", config.sizes["w_sense"], config.sizes["w_q"])
        self.name = f"{config.name}_column"

    @property
    def array_y(self):
        return self.sense.height

    @property
    def width(self):
        return self.plan.width

    @property
    def height(self):
        return self.array_y + self.plan.height

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def build(self):
        layout = self.array.build()
        slice_cell = self.sense.draw(layout, labels=False)
        self.top = Canvas(layout, self.kit, self.name)
        self.top.cell.insert(db.CellInstArray(self.array.top.cell.cell_index(), db.Trans(0, self.array_y)))
        for bit in range(self.config.bits):
            self.top.place(slice_cell, self.slice_x(bit), 0)

        self._draw_rails()
        self._join_supplies()
        self._join_precharge()
        self._draw_labels()
        return layout

    def write(self, path):
        layout = self.build()
        layout.write(str(path), db.SaveLayoutOptions())
        return layout

    def slice_x(self, bit):
        return self.plan.column_x(4 * bit)

    # Gate centres
    def device_fingers(self):
        """Each transistor as (instance path in the macro, gate centre of each finger), in nm in the block's frame."""
        found = [(f"{ARRAY_INSTANCE}/{path}", tuple((x, self.array_y + y) for x, y in fingers))
                 for path, fingers in self.array.device_fingers()]
        slice_devices = self.sense.device_fingers()
        for bit in range(self.config.bits):
            x0 = self.slice_x(bit)
            found += [(f"{SENSE_INSTANCE}{bit}/{name}", tuple((x0 + x, y) for x, y in fingers))
                      for name, fingers in slice_devices]
        return found

    def device_centres(self):
        """Each transistor that this block draws as (instance path, x_um, y_um), in the frame of the cell it draws."""
        return centres_um(self.device_fingers())

    def _draw_rails(self):
        rows, plan = self.sense.rows, self.plan

        # Run the slices' met2 across the straps, and their wells
        for _, y1, y2 in rows.rails:
            self.top.box("met2", 0, y1, plan.width, y2)
        for y1, y2 in rows.wells:
            self.top.box("nwell", plan.group_x(0) - 40, y1, plan.width, y2)

    def _via(self, x, y):
        p = self.plan.pitch
        reach = p.via_half + self.kit.rule("met1.via_enclosure_one")
        self.top.box("via", x - p.via_half, y - p.via_half, x + p.via_half, y + p.via_half)
        self.top.box("met1", x - reach, y - reach, x + reach, y + reach)

    def _join_supplies(self):
        rows, plan, p = self.sense.rows, self.plan, self.plan.pitch
        s = plan.strap
        supplies = {}
        for net, y1, y2 in rows.rails:
            supplies.setdefault(net, []).append((y1 + y2) // 2 // 5 * 5)

        # VSS: each strap's track down from the mux taps through every VSS region
        for group in range(plan.groups + 1):
            cx = plan.group_x(group) + s.tap_center
            bottom = min(supplies["VSS"]) - p.pad_half
            self.top.box("met1", cx - p.track_half, bottom, cx + p.track_half, self.array_y + plan.mux_y)
            for y in supplies["VSS"]:
                self._via(cx, y)

        # VDDI: from each strap's landing on the output precharge rail down through every VDDI region
        landing = self.array_y + plan.out_precharge_y + plan.precharge.source_center
        for group in range(plan.groups):
            cx = plan.group_x(group) + s.contact_center
            bottom = min(supplies["VDDI"]) - p.pad_half
            self.top.box("met1", cx - 130, bottom, cx + 130, landing)
            for y in supplies["VDDI"]:
                self._via(cx, y)

    def _join_precharge(self):
        rows, plan = self.sense.rows, self.plan
        rail = next((y1 + y2) // 2 for net, y1, y2 in rows.rails if net == "PCHB")
        landing = self.array_y + plan.out_precharge_y + plan.precharge.contact_y

        # Run the array's PCHB join at the left edge down to the slices' rail
        self.top.box("met1", PCHB_X - 165, rail - plan.pitch.pad_half, PCHB_X + 165, landing)
        self._via(PCHB_X, rail)

    def _draw_labels(self):
        rows, plan = self.sense.rows, self.plan

        # The array's ports, again in the top cell
        for metal, text, x, y in self.array.port_labels():
            self.top.label(metal, text, x, self.array_y + y)

        # Outputs and controls
        for bit in range(plan.bits):
            self.top.label("met1", f"Q{bit}", plan.column_x(4 * bit) + self.sense.q_x, 100)
        for metal, text, x, y in self.sense.control_labels():
            self.top.label(metal, text, x, y)
