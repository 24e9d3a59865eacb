"""Tiler of the ROM array block"""

from dataclasses import dataclass

from .draw import Canvas, new_layout
from .leafcells import (
    Bitcell, ColumnMux, MuxRow, OutputPrecharge, Pitch, Precharge, PrechargeRow,
)

GROUP_COLUMNS = 16


@dataclass(frozen=True)
class Strap:
    """A tap and contact column between column groups, in nm from its left edge."""

    width: int = 960
    last_width: int = 640
    implant: int = 565
    tap_x1: int = 150
    tap_x2: int = 440
    track_x1: int = 180
    track_x2: int = 410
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
    strap: Strap = Strap()
    edge: int = 1140
    well_gap: int = 460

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
        return PrechargeRow.height + self.well_gap - (MuxRow.center(3) - MuxRow.island_half)

    @property
    def precharge_y(self):
        return self.mux_y + MuxRow.center(0) + MuxRow.island_half + self.well_gap

    @property
    def array_y(self):
        return self.precharge_y + PrechargeRow.height + self.well_gap - self.pitch.diff_space // 2

    @property
    def array_top(self):
        return self.array_y + (self.rows // 2) * self.pitch.pair

    @property
    def bar_y(self):
        return self.array_top + 200

    @property
    def height(self):
        return self.bar_y + 230

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def pair_mid(self, pair):
        return self.array_y + pair * self.pitch.pair + self.pitch.row

    def wordline_contact_y(self, row):
        offset = 340
        mid = self.pair_mid(row // 2)
        return mid + offset if row % 2 else mid - offset

    def wordline_poly(self, row):
        p = self.pitch
        gate_y1 = p.gate_space + p.licon // 2
        mid = self.pair_mid(row // 2)
        if row % 2:
            return mid + gate_y1, mid + gate_y1 + p.length
        return mid - gate_y1 - p.length, mid - gate_y1

    def select_y(self, select):
        return self.mux_y + MuxRow.center(select)

    def precharge_rows(self):
        return (self.out_precharge_y, self.precharge_y)


def area_formula_um2(rows, columns, pitch, strap=Strap(), edge=1140, well_gap=460):
    """Bounding box of the array block in closed form, for sizing."""
    groups = columns // GROUP_COLUMNS
    width = edge + groups * (strap.width + GROUP_COLUMNS * pitch.column) + strap.last_width
    periphery = (
        2 * PrechargeRow.height
        + MuxRow.center(0) - MuxRow.center(3) + 2 * MuxRow.island_half
        + 3 * well_gap
        - pitch.diff_space // 2
    )
    height = periphery + (rows // 2) * pitch.pair + 200 + 230
    return width * height / 1e6


def floorplan_for(config, kit):
    return Floorplan(
        rows=config.rows,
        columns=config.columns,
        bits=config.bits,
        pitch=Pitch.from_kit(kit),
    )


def leaf_cells(config, kit):
    pitch = Pitch.from_kit(kit)
    sizes = config.sizes
    nm = lambda key: round(sizes[key] * 1000)
    return {
        "contacted": Bitcell(kit, pitch, True),
        "open": Bitcell(kit, pitch, False),
        "precharge": Precharge(kit, pitch, nm("w_precharge"), nm("l_precharge")),
        "outprecharge": OutputPrecharge(kit, pitch, nm("w_precharge_out"), nm("l_precharge")),
        "colmux": ColumnMux(kit, pitch, nm("w_mux"), nm("l_mux")),
    }


class Tiler:
    def __init__(self, config, kit):
        self.config = config
        self.kit = kit
        self.plan = floorplan_for(config, kit)
        self.name = f"{config.name}_array"

    def build(self):
        layout = new_layout()
        cells = {key: leaf.draw(layout) for key, leaf in leaf_cells(self.config, self.kit).items()}
        self.leaves = leaf_cells(self.config, self.kit)
        top = Canvas(layout, self.kit, self.name)
        self.top = top

        self._place_array(top, cells)
        self._place_periphery(top, cells)
        self._draw_straps(top)
        self._draw_rails(top)
        self._draw_edge(top)
        return layout

    def write(self, path):
        layout = self.build()
        layout.write(str(path))
        return layout

    # Cells
    def _place_array(self, top, cells):
        plan, config = self.plan, self.config
        for row in range(config.rows):
            mid = plan.pair_mid(row // 2)
            for column in range(config.columns):
                key = "contacted" if config.programmed(row, column) else "open"
                top.place(cells[key], plan.column_x(column), mid, mirror_y=(row % 2 == 0))

    def _place_periphery(self, top, cells):
        plan, p = self.plan, self.plan.pitch
        fingers = self.leaves["outprecharge"].fingers
        for column in range(plan.columns):
            x = plan.column_x(column)
            top.place(cells["precharge"], x, plan.precharge_y)

            # Bridge the bitline across the well gaps
            cx = x + p.center
            top.box("met1", cx - 115, plan.mux_y + MuxRow.height(), cx + 115, plan.precharge_y)
            top.box("met1", cx - 115, plan.precharge_y + PrechargeRow.height, cx + 115, plan.array_y)

        for bit in range(plan.bits):
            x = plan.column_x(4 * bit)
            top.place(cells["colmux"], x, plan.mux_y)
            top.place(cells["outprecharge"], x, plan.out_precharge_y)
            for slot in range(fingers):
                cx = x + slot * p.column + p.center
                top.box("met1", cx - 115, PrechargeRow.height, cx + 115, plan.mux_y + MuxRow.collector)

    # Straps
    def _draw_straps(self, top):
        plan = self.plan
        for group in range(plan.groups + 1):
            x = plan.group_x(group)
            self._draw_taps(top, x)
            if group < plan.groups:
                self._draw_gate_contacts(top, x)

        # Tie the VSS tracks together above the array
        s = plan.strap
        top.box("met1", plan.group_x(0) + s.track_x1, plan.bar_y,
                plan.last_strap_x + s.track_x2, plan.bar_y + 230)

    def _draw_taps(self, top, x):
        plan, s, p = self.plan, self.plan.strap, self.plan.pitch
        half = p.licon // 2
        tap_cx = x + s.tap_center

        # Array substrate taps on every source line
        y1, y2 = plan.array_y + p.diff_space // 2, plan.array_top - p.diff_space // 2
        top.box("tap", x + s.tap_x1, y1, x + s.tap_x2, y2)
        top.box("psdm", x, y1 - 125, x + s.implant, y2 + 125)
        for pair in range(plan.rows // 2):
            mid = plan.pair_mid(pair)
            top.box("licon", tap_cx - half, mid - half, tap_cx + half, mid + half)
            top.box("mcon", tap_cx - half, mid - half, tap_cx + half, mid + half)

        # Mux substrate taps between the selects' contacts
        y1 = plan.mux_y + MuxRow.center(3) - MuxRow.island_half
        y2 = plan.mux_y + MuxRow.center(0) + MuxRow.island_half
        top.box("tap", x + s.tap_x1, y1, x + s.tap_x2, y2)
        top.box("psdm", x, y1 - 125, x + s.implant, y2 + 125)
        for select in range(4):
            y = plan.select_y(select)
            top.box("licon", tap_cx - half, y - half, tap_cx + half, y + half)
            top.box("li", tap_cx - half, y - half - 85, tap_cx + half, y + half + 85)
            top.box("mcon", tap_cx - half, y - half, tap_cx + half, y + half)

        # Well taps of both precharge rows on VDDI
        for base in plan.precharge_rows():
            row = PrechargeRow
            y1 = base + row.source_y1 - 120
            top.box("tap", x + s.tap_x1, y1, x + s.tap_x2, base + row.diff_y2)
            top.box("nsdm", x, y1 - 125, x + s.implant, base + row.diff_y2 + 125)
            top.box("licon", tap_cx - half, base + row.source_y1, tap_cx + half, base + row.source_y1 + p.licon)

        # Run the VSS track from the mux to the bar
        top.box("met1", x + s.track_x1, plan.mux_y, x + s.track_x2, plan.bar_y + 230)

    def _gate_contact(self, top, x, y, poly_y1, poly_y2, with_npc=True):
        s, p = self.plan.strap, self.plan.pitch
        half = p.licon // 2
        cx = x + s.contact_center
        top.box("licon", cx - half, y - half, cx + half, y + half)
        top.box("poly", x + s.pad_x1, min(y - half - 50, poly_y1), x + s.pad_x2, max(y + half + 50, poly_y2))
        top.box("poly", x + s.pad_x2 - 10, poly_y1, x + s.width, poly_y2)
        if with_npc:
            top.box("npc", x + s.npc_x1, y - half - 100, x + s.npc_x2, y + half + 100)
        top.box("li", x + s.li_x1, y - half, x + s.li_x2, y + half)
        self._metal_landing(top, x, y)

    def _metal_landing(self, top, x, y):
        s, p = self.plan.strap, self.plan.pitch
        half = p.licon // 2
        cx = x + s.contact_center
        top.box("mcon", cx - half, y - half, cx + half, y + half)
        top.box("met1", x + s.pad_x1, y - 130, x + s.pad_x2, y + 130)
        top.box("via", cx - 75, y - 75, cx + 75, y + 75)

    def _draw_gate_contacts(self, top, x):
        plan, p = self.plan, self.plan.pitch

        # Wordlines
        for row in range(plan.rows):
            poly_y1, poly_y2 = plan.wordline_poly(row)
            self._gate_contact(top, x, plan.wordline_contact_y(row), poly_y1, poly_y2)

        # Column selects share one npc box
        s = plan.strap
        half = p.licon // 2
        for select in range(4):
            y = plan.select_y(select)
            self._gate_contact(top, x, y, y - 75, y + 75, with_npc=False)
        top.box("npc", x + s.npc_x1, plan.select_y(3) - half - 100,
                x + s.npc_x2, plan.select_y(0) + half + 100)

        # Precharge gates and VDDI landings
        row = PrechargeRow
        for base in plan.precharge_rows():
            gate_y1 = base + row.gate_y1
            self._gate_contact(top, x, base + 795, gate_y1, gate_y1 + 150)
            self._metal_landing(top, x, base + row.source_y1 + half)

    # Rails
    def _draw_rails(self, top):
        plan, p = self.plan, self.plan.pitch
        width = plan.width
        half = p.licon // 2

        def rail(y):
            top.box("met2", 0, y - 130, width, y + 130)

        for row in range(plan.rows):
            rail(plan.wordline_contact_y(row))
        for select in range(4):
            rail(plan.select_y(select))
        for base in plan.precharge_rows():
            rail(base + 795)
            rail(base + PrechargeRow.source_y1 + half)

            # VDDI and source lines run the whole width in li
            y = base + PrechargeRow.source_y1
            top.box("li", plan.group_x(0) + plan.strap.tap_x1 - 20, y,
                    plan.last_strap_x + plan.strap.tap_x2 + 20, y + p.licon)
        for pair in range(plan.rows // 2):
            mid = plan.pair_mid(pair)
            top.box("li", plan.group_x(0) + plan.strap.tap_x1 - 20, mid - half,
                    plan.last_strap_x + plan.strap.tap_x2 + 20, mid + half)

        # Wells of the precharge rows
        for base in plan.precharge_rows():
            top.box("nwell", plan.group_x(0) - 40, base, plan.width, base + PrechargeRow.height)

    # Left edge: joins and port labels
    def _draw_edge(self, top):
        plan, p = self.plan, self.plan.pitch
        half = p.licon // 2
        low, high = plan.precharge_rows()
        vddi_x, pchb_x = 365, 835

        for cx, offset in ((vddi_x, PrechargeRow.source_y1 + half), (pchb_x, 795)):
            top.box("met1", cx - 165, low + offset - 130, cx + 165, high + offset + 130)
            for base in (low, high):
                top.box("via", cx - 75, base + offset - 75, cx + 75, base + offset + 75)

        top.label("met1", "VDDI", vddi_x, low + PrechargeRow.source_y1 + half)
        top.label("met1", "PCHB", pchb_x, low + 795)
        for row in range(plan.rows):
            top.label("met2", f"WL{row}", 100, plan.wordline_contact_y(row))
        for select in range(4):
            top.label("met2", f"CS{select}", 100, plan.select_y(select))
        for bit in range(plan.bits):
            top.label("met1", f"MO{bit}", plan.column_x(4 * bit) + p.center, 100)
        s = plan.strap
        top.label("met1", "VSS", plan.group_x(0) + (s.track_x1 + s.track_x2) // 2, plan.bar_y + 115)
