"""Leaf cells of the ROM array block"""

import math
from dataclasses import dataclass

from .cells.circuit import diffusion
from .draw import Canvas


def um(value_nm):
    return f"{value_nm / 1000:g}"


def snap_up(value, grid):
    return math.ceil(value / grid) * grid


def middle(low, high):
    return (low + high) / 2


@dataclass(frozen=True)
class Pitch:
    """Pitches and contact sizes derived from the kit's rules, in nm."""

    width: int
    length: int
    column: int
    row: int
    licon: int
    gate_space: int
    diff_space: int
    track_half: int
    li_half: int
    pad_half: int
    via_half: int
    end: int
    implant: int

    @classmethod
    def from_kit(cls, kit, width=420, length=150):
        rule = kit.rule
        licon = rule("licon.size")

        # Make li pads 20 nm longer than the minimum area needs
        li_width = max(snap_up(rule("li.area") / licon, rule("grid")) + 4 * rule("grid"),
                       licon + 2 * rule("li.licon_enclosure_one"))
        return cls(
            width=width,
            length=length,
            column=width + rule("diff.space"),
            row=CellRow.from_kit(kit, width, length).row,
            licon=licon,
            gate_space=rule("licon.gate_space"),
            diff_space=rule("diff.space"),
            track_half=rule("mcon.size") // 2 + rule("met1.mcon_enclosure"),
            li_half=li_width // 2,
            pad_half=rule("via.size") // 2 + rule("met1.via_enclosure"),
            via_half=rule("via.size") // 2,
            end=rule("met1.mcon_enclosure_one"),
            implant=rule("implant.diff_enclosure"),
        )

    @property
    def center(self):
        return self.column // 2

    @property
    def pair(self):
        return 2 * self.row


@dataclass(frozen=True)
class CellRow:
    """A row of turned cells, each gate a poly stub of its own with a contact up to its line.

    In nm: x from the left edge of the two columns that share a source, y from the
    row's rail, which the row shares with its mirror image. The left cell's gate
    comes down to a low track through a met1 strip over the shared source, the
    right cell's gate goes up to a high track; 'near' and 'far' are the two track
    sets that the pairs of a row and of its mirror image take in turn.
    """

    column: int
    licon: int
    length: int
    gate_x1: int
    drain_x: int
    diff_x1: int
    diff_y1: int
    diff_y2: int
    endcap: int
    source_y1: int
    source_top: int
    drain_y1: int
    gate_licon_x1: int
    gate_licon_y1: int
    poly_enclosure: int
    poly_enclosure_one: int
    npc_enclosure: int
    li_enclosure: int
    li_space: int
    exit_y1: int
    strip_top: int
    pad_half: int
    pad_half_x: int
    low: dict
    high: dict
    row: int

    @classmethod
    def from_kit(cls, kit, width=420, length=150, contact_space=None):
        rule = kit.rule
        grid = rule("grid")
        licon = rule("licon.size")
        half = licon // 2
        gate_space = rule("licon.gate_space")
        column = width + rule("diff.space")

        # Lay a pair out across: drain, gate, shared source at the pair's centre, gate, drain
        source_half = gate_space + half
        gate_x1 = column - source_half - length
        drain_x1 = gate_x1 - gate_space - licon
        diff_x1 = drain_x1 - rule("licon.diff_enclosure")
        if diff_x1 < rule("diff.space") // 2:
            raise ValueError(f"a turned cell of length {length} nm does not fit a {column} nm column")

        # Stack up from the rail: the poly ends of the two rows facing across it, then the diffusion
        endcap = rule("poly.endcap")
        diff_y1 = snap_up(endcap + rule("poly.space") / 2, grid)
        diff_y2 = diff_y1 + width
        source_y1 = diff_y1 + rule("licon.diff_enclosure")
        drain_y1 = diff_y1 + rule("licon.diff_enclosure_one")
        li_enclosure = rule("li.licon_enclosure_one")
        li_space = rule("li.space")

        # Enclose the source contact in li at its top; the drain li leaves no room for the enclosure at its sides
        source_top = source_y1 + licon + li_enclosure

        # Put the left cell's gate contact past the diffusion, one li space left of the source's li
        if contact_space is None:
            contact_space = rule("licon.pc_diff_space")
        gate_licon_y1 = diff_y2 + contact_space
        gate_licon_x1 = column - half - li_space - licon

        # Leave the pair's centre with the left gate's li above the source and drain li
        exit_y1 = max(source_top, drain_y1 + licon) + li_space
        strip_top = exit_y1 + licon + rule("met1.mcon_enclosure")

        # Neighbouring tracks never have pads in the same pair, so each runs narrow past the other's pads
        pad_half = rule("via.size") // 2 + rule("met1.via_enclosure")
        pad_half_x = rule("via.size") // 2 + rule("met1.via_enclosure_one")
        track = pad_half + rule("met2.space") + rule("met2.width") // 2
        near_low = track // 2
        near_high = strip_top + rule("met1.space") + pad_half
        low = {"near": near_low, "far": near_low + track}
        high = {"near": near_high, "far": near_high + track}
        return cls(
            column=column,
            licon=licon,
            length=length,
            gate_x1=gate_x1,
            drain_x=drain_x1 + half,
            diff_x1=diff_x1,
            diff_y1=diff_y1,
            diff_y2=diff_y2,
            endcap=endcap,
            source_y1=source_y1,
            source_top=source_top,
            drain_y1=drain_y1,
            gate_licon_x1=gate_licon_x1,
            gate_licon_y1=gate_licon_y1,
            poly_enclosure=rule("licon.poly_enclosure"),
            poly_enclosure_one=rule("licon.poly_enclosure_one"),
            npc_enclosure=rule("licon.npc_enclosure"),
            li_enclosure=li_enclosure,
            li_space=li_space,
            exit_y1=exit_y1,
            strip_top=strip_top,
            pad_half=pad_half,
            pad_half_x=pad_half_x,
            low=low,
            high=high,
            row=high["far"] + track // 2,
        )

    @property
    def pair(self):
        return 2 * self.row

    @property
    def gate_centre(self):
        """Centre of the left cell's gate over its diffusion, in the cell's frame."""
        return middle(self.gate_x1, self.gate_x1 + self.length), middle(self.diff_y1, self.diff_y2)

    @staticmethod
    def variant(upper, pair_in_quad):
        """Track set of a pair: an upper row takes 'near' in the quad's first pair."""
        return "near" if upper == (pair_in_quad == 0) else "far"

    def track(self, upper, group):
        """Offset of a group's line from the rail, away from the row's mirror image."""
        pair_in_quad, side = divmod(group, 2)
        tracks = self.high if side else self.low
        return tracks[self.variant(upper, pair_in_quad)]


# Contact stacks drawn inside the cells
def drain_contact(canvas, cx, y1, pitch):
    licon = pitch.licon
    canvas.box("licon", cx - licon // 2, y1, cx + licon - licon // 2, y1 + licon)
    canvas.box("li", cx - pitch.li_half, y1, cx + pitch.li_half, y1 + licon)
    canvas.box("mcon", cx - licon // 2, y1, cx + licon - licon // 2, y1 + licon)


def metal_track(canvas, pitch, cx, y1, y2):
    canvas.box("met1", cx - pitch.track_half, y1, cx + pitch.track_half, y2)


# Gate wiring of turned cells, drawn in the frame of a pair
def turned_box(canvas, layer, x0, rail, side, x1, y1, x2, y2):
    """A box given in the pair's frame, where y runs from the rail towards the row's gates."""
    ya, yb = sorted((rail + side * y1, rail + side * y2))
    canvas.box(layer, x0 + x1, ya, x0 + x2, yb)


def via_stack(canvas, pitch, row, x0, rail, side, cx, y):
    half = pitch.via_half
    turned_box(canvas, "via", x0, rail, side, cx - half, y - half, cx + half, y + half)
    turned_box(canvas, "met2", x0, rail, side, cx - row.pad_half_x, y - row.pad_half,
               cx + row.pad_half_x, y + row.pad_half)


def gate_line(canvas, pitch, row, x0, rail, side, left, track):
    """Contact a gate stub to its line: the pair's left cell down through a strip, its right cell up."""
    cx, half = row.column, row.licon // 2
    licon_x1, licon_y1 = row.gate_licon_x1, row.gate_licon_y1

    def box(layer, x1, y1, x2, y2):
        turned_box(canvas, layer, x0, rail, side, x1, y1, x2, y2)

    if left:
        # Run li from the stub's contact to the pair's centre, above the drain and source li
        top = licon_y1 + row.licon + row.li_enclosure
        box("li", licon_x1, row.exit_y1, licon_x1 + row.licon, top)
        box("li", licon_x1, row.exit_y1, cx + half, row.exit_y1 + row.licon)
        box("mcon", cx - half, row.exit_y1, cx + half, row.exit_y1 + row.licon)

        # Drop a met1 strip over the shared source to the low track
        box("met1", cx - row.pad_half_x, track - row.pad_half, cx + row.pad_half_x, row.strip_top)
    else:
        # Raise li from the mirrored stub's contact to the high track
        x2 = 2 * cx - licon_x1
        box("li", x2 - row.licon, licon_y1 - row.li_enclosure, x2, track + half)
        box("li", cx - half, track - half, x2, track + half)
        box("mcon", cx - half, track - half, cx + half, track + half)
        box("met1", cx - row.pad_half_x, track - row.pad_half, cx + row.pad_half_x, track + row.pad_half)
    via_stack(canvas, pitch, row, x0, rail, side, cx, track)


def draw_turned_cell(canvas, pitch, row, implant, contacted):
    """The left cell of a pair; the right one is its mirror image about the pair's centre."""
    cx = row.column
    half = row.licon // 2

    # Draw the device, its gate stub and the stub's contact
    canvas.box("diff", row.diff_x1, row.diff_y1, cx, row.diff_y2)
    canvas.box(implant, 0, 0, cx, row.diff_y2 + pitch.implant)
    x1, y1 = row.gate_licon_x1, row.gate_licon_y1
    x2, y2 = x1 + row.licon, y1 + row.licon
    canvas.box("poly", row.gate_x1, row.diff_y1 - row.endcap, row.gate_x1 + row.length, y1 - row.poly_enclosure_one)
    canvas.box("poly", min(x1 - row.poly_enclosure, row.gate_x1), y1 - row.poly_enclosure_one,
               max(x2 + row.poly_enclosure, row.gate_x1 + row.length), y2 + row.poly_enclosure_one)
    canvas.box("licon", x1, y1, x2, y2)
    canvas.box("npc", x1 - row.npc_enclosure, y1 - row.npc_enclosure, x2 + row.npc_enclosure, y2 + row.npc_enclosure)

    # Draw the shared source contact and its li down to the rail, whole, in both mirrored halves
    canvas.box("licon", cx - half, row.source_y1, cx + half, row.source_y1 + row.licon)
    canvas.box("li", cx - half, 0, cx + half, row.source_top)

    # Program the drain
    if contacted:
        drain_contact(canvas, row.drain_x, row.drain_y1, pitch)

    metal_track(canvas, pitch, row.drain_x, 0, row.row)
    return canvas


class Bitcell:
    """One nfet turned across its column, its source shared with the next column and its gate a stub of its own."""

    def __init__(self, kit, pitch, contacted):
        self.kit = kit
        self.pitch = pitch
        self.contacted = contacted
        self.name = "rom_bitcell_c" if contacted else "rom_bitcell_u"
        self.ports = ["BL", "WL", "VSS"] if contacted else ["WL", "VSS"]
        self.row = CellRow.from_kit(kit, pitch.width, pitch.length)

    def spice(self):
        nfet = self.kit.devices["nfet"]
        drain = "BL" if self.contacted else "D"
        size = f"w={um(self.pitch.width)} l={um(self.pitch.length)} {diffusion(self.pitch.width / 1000)}"
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            f"X0 {drain} WL VSS VSS {nfet} {size}",
            ".ends",
        ])

    def device_fingers(self):
        """Each device that spice() writes, in its order, as (name, gate centre of each finger) in nm."""
        return [("X0", (self.row.gate_centre,))]

    def draw(self, layout):
        canvas = Canvas(layout, self.kit, self.name)
        return draw_turned_cell(canvas, self.pitch, self.row, "nsdm", self.contacted)


@dataclass(frozen=True)
class PrechargeRow:
    """Geometry shared by the two precharge rows, in nm from the row's bottom."""

    diff_y1: int
    source_y1: int
    source_center: int
    gate_y1: int
    drain_y1: int
    diff_y2: int
    height: int
    contact_y: int
    length: int

    @classmethod
    def from_kit(cls, kit, pitch, length=150):
        rule = kit.rule
        enclosure = rule("licon.diff_enclosure_one")

        # Leave room below the source contact for the well tap and its well
        diff_y1 = rule("nwell.ntap_enclosure") + rule("licon.tap_enclosure_one") - enclosure
        source_y1 = diff_y1 + enclosure
        gate_y1 = source_y1 + pitch.licon + pitch.gate_space
        drain_y1 = gate_y1 + length + pitch.gate_space
        diff_y2 = drain_y1 + pitch.licon + enclosure

        # Put the gate contact one met2 space above the VDDI landing
        source_center = source_y1 + pitch.licon // 2
        contact_y = source_center + 2 * pitch.pad_half + rule("met2.space") + 2 * rule("grid")
        return cls(diff_y1, source_y1, source_center, gate_y1, drain_y1, diff_y2,
                   diff_y2 + diff_y1, contact_y, length)


def draw_pfet_slot(canvas, p, row, x0, width):
    cx = x0 + p.center
    half = p.licon // 2
    canvas.box("diff", cx - width // 2, row.diff_y1, cx + width - width // 2, row.diff_y2)
    canvas.box("licon", cx - half, row.source_y1, cx + half, row.source_y1 + p.licon)
    drain_contact(canvas, cx, row.drain_y1, p)


def draw_precharge_lines(canvas, p, row, span, length, implant="psdm"):
    canvas.box("li", 0, row.source_y1, span, row.source_y1 + p.licon)
    canvas.box("poly", 0, row.gate_y1, span, row.gate_y1 + length)
    canvas.box(implant, 0, row.diff_y1 - p.implant, span, row.diff_y2 + p.implant)


class Precharge:
    """A pfet from VDDI to a bitline or mux output, drawn as parallel fingers, one per column slot."""

    def __init__(self, kit, pitch, name, drain, slots, width, length, finger=420):
        fingers = round(width / finger)
        if fingers < 1 or fingers > slots or fingers * finger != width:
            raise ValueError(f"{name}: width {width} nm is not one to {slots} fingers of {finger} nm")
        self.kit = kit
        self.pitch = pitch
        self.name = name
        self.ports = [drain, "PCHB", "VDDI"]
        self.slots = slots
        self.width = width
        self.length = length
        self.finger = finger
        self.fingers = fingers
        self.row = PrechargeRow.from_kit(kit, pitch, length)

    def spice(self):
        pfet = self.kit.devices["pfet"]
        drain = self.ports[0]
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            f"X0 {drain} PCHB VDDI VDDI {pfet} w={um(self.width)} l={um(self.length)} {diffusion(self.width / 1000)}",
            ".ends",
        ])

    def device_fingers(self):
        """Each device that spice() writes, in its order, as (name, gate centre of each finger) in nm."""
        p, row, width = self.pitch, self.row, self.finger
        y = middle(row.gate_y1, row.gate_y1 + self.length)
        centres = []
        for slot in range(self.fingers):
            cx = slot * p.column + p.center
            centres.append((middle(cx - width // 2, cx + width - width // 2), y))
        return [("X0", tuple(centres))]

    def draw(self, layout):
        p, row = self.pitch, self.row
        canvas = Canvas(layout, self.kit, self.name)
        for slot in range(self.fingers):
            x0 = slot * p.column
            draw_pfet_slot(canvas, p, row, x0, self.finger)

            # Run every drain up; slot 0 also runs down through the row
            bottom = 0 if slot == 0 else row.drain_y1 - p.end
            metal_track(canvas, p, x0 + p.center, bottom, row.height)

        draw_precharge_lines(canvas, p, row, self.slots * p.column, self.length)
        return canvas


class BitlinePrecharge(Precharge):
    """The bitline's precharge pfet, turned like the bitcells so that its gate reaches its group's line."""

    def __init__(self, kit, pitch, width, length):
        super().__init__(kit, pitch, "rom_precharge", "BL", 1, width, length)
        self.turned = CellRow.from_kit(kit, width, length, kit.rule("licon.pc_pdiff_space"))

    def device_fingers(self):
        return [("X0", (self.turned.gate_centre,))]

    def draw(self, layout):
        canvas = Canvas(layout, self.kit, self.name)
        return draw_turned_cell(canvas, self.pitch, self.turned, "psdm", contacted=True)


@dataclass(frozen=True)
class MuxRow:
    """Geometry of the 4:1 mux, in nm from the collector's bottom edge."""

    collector: int
    island_half: int
    reach: int
    pitch: int
    last_center: int
    implant: int
    length: int

    @classmethod
    def from_kit(cls, kit, pitch, length=150):
        rule = kit.rule
        reach = pitch.gate_space + length // 2
        island_half = rule("licon.diff_enclosure_one") + pitch.licon + reach

        # Keep each select line off the other selects' islands
        row_pitch = island_half + rule("poly.diff_space") + length // 2 + 2 * rule("grid")
        return cls(
            collector=2 * pitch.track_half,
            island_half=island_half,
            reach=reach,
            pitch=row_pitch,
            last_center=island_half + pitch.implant,
            implant=pitch.implant,
            length=length,
        )

    def center(self, select):
        return self.last_center + (3 - select) * self.pitch

    @property
    def height(self):
        return self.center(0) + self.island_half + self.implant


class ColumnMux:
    """Four nfet pass gates from a bit's bitlines to its mux output."""

    name = "rom_colmux"
    ports = ["BL0", "BL1", "BL2", "BL3", "CS0", "CS1", "CS2", "CS3", "MO", "VSS"]

    def __init__(self, kit, pitch, width=420, length=150):
        self.kit = kit
        self.pitch = pitch
        self.width = width
        self.length = length
        self.row = MuxRow.from_kit(kit, pitch, length)

    def spice(self):
        nfet = self.kit.devices["nfet"]
        size = f"w={um(self.width)} l={um(self.length)} {diffusion(self.width / 1000)}"
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for select in range(4):
            lines.append(f"X{select} BL{select} CS{select} MO VSS {nfet} {size}")
        lines.append(".ends")
        return "\n".join(lines)

    def device_fingers(self):
        """Each device that spice() writes, in its order, as (name, gate centre of each finger) in nm."""
        p, mux = self.pitch, self.row
        found = []
        for select in range(4):
            y, cx = mux.center(select), select * p.column + p.center
            x = middle(cx - self.width // 2, cx + self.width - self.width // 2)
            found.append((f"X{select}", ((x, middle(y - self.length // 2, y + self.length - self.length // 2)),)))
        return found

    def draw(self, layout):
        p, mux = self.pitch, self.row
        canvas = Canvas(layout, self.kit, self.name)
        span = 4 * p.column
        top = mux.height
        for select in range(4):
            y = mux.center(select)
            cx = select * p.column + p.center

            # Draw the pass gate
            canvas.box("diff", cx - self.width // 2, y - mux.island_half,
                       cx + self.width - self.width // 2, y + mux.island_half)
            canvas.box("poly", 0, y - self.length // 2, span, y + self.length - self.length // 2)
            drain_contact(canvas, cx, y + mux.reach, p)
            drain_contact(canvas, cx, y - mux.reach - p.licon, p)

            # Split the column's track into bitline and output
            metal_track(canvas, p, cx, y + mux.reach - p.end, top)
            metal_track(canvas, p, cx, 0, y - mux.reach + p.end)

        canvas.box("met1", p.center - p.track_half, 0, 3 * p.column + p.center + p.track_half, mux.collector)
        canvas.box("nsdm", 0, mux.center(3) - mux.island_half - p.implant, span, top)
        return canvas


def nm_sizes(config):
    return {key: round(value * 1000) for key, value in config.sizes.items()}


def leaf_cells(config, kit):
    nm = nm_sizes(config)
    pitch = Pitch.from_kit(kit, nm["w_cell"], nm["l_cell"])
    return {
        "contacted": Bitcell(kit, pitch, True),
        "open": Bitcell(kit, pitch, False),
        "precharge": BitlinePrecharge(kit, pitch, nm["w_precharge"], nm["l_precharge"]),
        "outprecharge": Precharge(kit, pitch, "rom_outprecharge", "MO", 4, nm["w_precharge_out"], nm["l_precharge"]),
        "colmux": ColumnMux(kit, pitch, nm["w_mux"], nm["l_mux"]),
    }
