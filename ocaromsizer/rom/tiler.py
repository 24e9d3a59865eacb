"""Tiler of the ROM array block"""

from dataclasses import dataclass

import klayout.db as db

from .cells.sense import SenseLayout
from .draw import Canvas, new_layout
from .leafcells import MuxRow, Pitch, PrechargeRow, leaf_cells, nm_sizes

GROUP_COLUMNS = 16

# Joins of the two precharge rows' VDDI and PCHB at the left edge
VDDI_X = 365
PCHB_X = 835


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
    li_space: int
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
        return self.mux_y + self.mux.center(0) + self.mux.island_half + self.well_gap

    @property
    def array_y(self):
        return self.precharge_y + self.precharge.height + self.well_gap - self.pitch.diff_space // 2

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
        return self.array_y + pair * self.pitch.pair + self.pitch.row

    @property
    def wordline_offset(self):
        """Wordline contacts sit one li space past the source line."""
        return self.pitch.licon + self.li_space

    def wordline_contact_y(self, row):
        mid = self.pair_mid(row // 2)
        return mid + self.wordline_offset if row % 2 else mid - self.wordline_offset

    def wordline_poly(self, row):
        p = self.pitch
        gate_y1 = p.gate_space + p.licon // 2
        mid = self.pair_mid(row // 2)
        if row % 2:
            return mid + gate_y1, mid + gate_y1 + p.length
        return mid - gate_y1 - p.length, mid - gate_y1

    def select_y(self, select):
        return self.mux_y + self.mux.center(select)

    def precharge_rows(self):
        return (self.out_precharge_y, self.precharge_y)


def floorplan(rows, columns, bits, kit, cell=(420, 150), lengths=(150, 150)):
    pitch = Pitch.from_kit(kit, *cell)
    precharge_length, mux_length = lengths
    return Floorplan(
        rows=rows,
        columns=columns,
        bits=bits,
        pitch=pitch,
        precharge=PrechargeRow.from_kit(kit, pitch, precharge_length),
        mux=MuxRow.from_kit(kit, pitch, mux_length),
        li_space=kit.rule("li.space"),
    )


def floorplan_for(config, kit):
    sizes = nm_sizes(config)
    cell = (sizes["w_cell"], sizes["l_cell"])
    lengths = (sizes["l_precharge"], sizes["l_mux"])
    return floorplan(config.rows, config.columns, config.bits, kit, cell, lengths)


def area_formula_um2(rows, columns, kit):
    """Bounding box of the array block in closed form, for sizing."""
    plan = floorplan(2, GROUP_COLUMNS, 4, kit)
    p, s = plan.pitch, plan.strap
    groups = columns // GROUP_COLUMNS
    width = plan.edge + groups * (s.width + GROUP_COLUMNS * p.column) + s.last_width
    periphery = (
        2 * plan.precharge.height
        + 3 * plan.mux.pitch + 2 * plan.mux.island_half
        + 3 * plan.well_gap
        - p.diff_space // 2
    )
    height = periphery + (rows // 2) * p.pair + plan.bar_gap + 2 * p.track_half
    return width * height / 1e6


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
    def _place_array(self, cells):
        plan, config = self.plan, self.config
        for row in range(config.rows):
            mid = plan.pair_mid(row // 2)
            for column in range(config.columns):
                key = "contacted" if config.programmed(row, column) else "open"
                self.top.place(cells[key], plan.column_x(column), mid, mirror_y=(row % 2 == 0))

    def _place_periphery(self, cells):
        plan, p = self.plan, self.plan.pitch
        for column in range(plan.columns):
            x = plan.column_x(column)
            self.top.place(cells["precharge"], x, plan.precharge_y)

            # Bridge the bitline across the well gaps
            cx = x + p.center
            self._track(cx, plan.mux_y + plan.mux.height, plan.precharge_y)
            self._track(cx, plan.precharge_y + plan.precharge.height, plan.array_y)

        for bit in range(plan.bits):
            x = plan.column_x(4 * bit)
            self.top.place(cells["colmux"], x, plan.mux_y)
            self.top.place(cells["outprecharge"], x, plan.out_precharge_y)
            for slot in range(self.leaves["outprecharge"].fingers):
                cx = x + slot * p.column + p.center
                self._track(cx, plan.precharge.height, plan.mux_y + plan.mux.collector)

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
        half = self.plan.pitch.licon // 2
        for layer in layers:
            self.top.box(layer, cx - half, cy - half, cx + half, cy + half)

    def _draw_taps(self, x):
        plan, s, p = self.plan, self.plan.strap, self.plan.pitch
        top = self.top
        tap_cx = x + s.tap_center
        margin = p.implant

        # Array substrate taps on every source line
        y1, y2 = plan.array_y + p.diff_space // 2, plan.array_top - p.diff_space // 2
        top.box("tap", x + s.tap_x1, y1, x + s.tap_x2, y2)
        top.box("psdm", x, y1 - margin, x + s.implant, y2 + margin)
        for pair in range(plan.rows // 2):
            self._contact(("licon", "mcon"), tap_cx, plan.pair_mid(pair))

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
        row = plan.precharge
        for base in plan.precharge_rows():
            y1 = base + row.source_y1 - self.kit.rule("licon.tap_enclosure_one")
            y2 = base + row.diff_y2
            top.box("tap", x + s.tap_x1, y1, x + s.tap_x2, y2)
            top.box("nsdm", x, y1 - margin, x + s.implant, y2 + margin)
            self._contact(("licon",), tap_cx, base + row.source_center)

        # Run the VSS track from the mux to the bar
        self._track(tap_cx, plan.mux_y, plan.height)

    def _gate_contact(self, x, y, poly_y1, poly_y2, with_npc=True):
        s, p = self.plan.strap, self.plan.pitch
        rule = self.kit.rule
        half = p.licon // 2
        top = self.top
        cx = x + s.contact_center
        enclosure = rule("licon.poly_enclosure")

        # Poly pad, joined to the gate line of the group on the right
        top.box("licon", cx - half, y - half, cx + half, y + half)
        top.box("poly", x + s.pad_x1, min(y - half - enclosure, poly_y1),
                x + s.pad_x2, max(y + half + enclosure, poly_y2))
        top.box("poly", x + s.pad_x2 - 2 * rule("grid"), poly_y1, x + s.width, poly_y2)
        if with_npc:
            margin = rule("licon.npc_enclosure")
            top.box("npc", x + s.npc_x1, y - half - margin, x + s.npc_x2, y + half + margin)
        top.box("li", x + s.li_x1, y - half, x + s.li_x2, y + half)
        self._landing(x, y)

    def _landing(self, x, y):
        s, p = self.plan.strap, self.plan.pitch
        cx = x + s.contact_center
        self._contact(("mcon",), cx, y)
        self.top.box("met1", x + s.pad_x1, y - p.pad_half, x + s.pad_x2, y + p.pad_half)
        self.top.box("via", cx - p.via_half, y - p.via_half, cx + p.via_half, y + p.via_half)

    def _draw_gate_contacts(self, x):
        plan, p, s = self.plan, self.plan.pitch, self.plan.strap

        # Wordlines
        for row in range(plan.rows):
            poly_y1, poly_y2 = plan.wordline_poly(row)
            self._gate_contact(x, plan.wordline_contact_y(row), poly_y1, poly_y2)

        # Column selects, closer than the npc space, so under one npc box
        half = p.licon // 2
        margin = self.kit.rule("licon.npc_enclosure")
        length = plan.mux.length
        for select in range(4):
            y = plan.select_y(select)
            self._gate_contact(x, y, y - length // 2, y + length - length // 2, with_npc=False)
        self.top.box("npc", x + s.npc_x1, plan.select_y(3) - half - margin,
                     x + s.npc_x2, plan.select_y(0) + half + margin)

        # Precharge gates and VDDI landings
        row = plan.precharge
        for base in plan.precharge_rows():
            gate_y1 = base + row.gate_y1
            self._gate_contact(x, base + row.contact_y, gate_y1, gate_y1 + row.length)
            self._landing(x, base + row.source_center)

    # Rails
    def _draw_rails(self):
        plan, p = self.plan, self.plan.pitch
        top = self.top
        half = p.licon // 2

        def rail(y):
            top.box("met2", 0, y - p.pad_half, plan.width, y + p.pad_half)

        for row in range(plan.rows):
            rail(plan.wordline_contact_y(row))
        for select in range(4):
            rail(plan.select_y(select))

        # VDDI and source lines run the whole width in li
        x1 = plan.group_x(0) + plan.strap.tap_x1 - 20
        x2 = plan.last_strap_x + plan.strap.tap_x2 + 20
        for base in plan.precharge_rows():
            rail(base + plan.precharge.contact_y)
            rail(base + plan.precharge.source_center)
            y = base + plan.precharge.source_center
            top.box("li", x1, y - half, x2, y + half)
        for pair in range(plan.rows // 2):
            mid = plan.pair_mid(pair)
            top.box("li", x1, mid - half, x2, mid + half)

        # Wells of the precharge rows
        for base in plan.precharge_rows():
            top.box("nwell", plan.group_x(0) - 40, base, plan.width, base + plan.precharge.height)

    # Left edge: joins and port labels
    def _draw_edge(self):
        plan, p = self.plan, self.plan.pitch
        top = self.top
        low, high = plan.precharge_rows()
        row = plan.precharge

        for cx, offset in ((VDDI_X, row.source_center), (PCHB_X, row.contact_y)):
            top.box("met1", cx - 165, low + offset - p.pad_half, cx + 165, high + offset + p.pad_half)
            for base in (low, high):
                top.box("via", cx - p.via_half, base + offset - p.via_half, cx + p.via_half, base + offset + p.via_half)

        for metal, text, x, y in self.port_labels():
            top.label(metal, text, x, y)

    def port_labels(self):
        """Each port's label as (metal, text, x, y), in the block's own nm."""
        plan, p = self.plan, self.plan.pitch
        low = plan.out_precharge_y
        row = plan.precharge
        labels = [("met1", "VDDI", VDDI_X, low + row.source_center), ("met1", "PCHB", PCHB_X, low + row.contact_y)]
        labels += [("met2", f"WL{wordline}", 100, plan.wordline_contact_y(wordline)) for wordline in range(plan.rows)]
        labels += [("met2", f"CS{select}", 100, plan.select_y(select)) for select in range(4)]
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
            self.top.place(slice_cell, self.plan.column_x(4 * bit), 0)

        self._draw_rails()
        self._join_supplies()
        self._join_precharge()
        self._draw_labels()
        return layout

    def write(self, path):
        layout = self.build()
        layout.write(str(path), db.SaveLayoutOptions())
        return layout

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
