"""Leaf cells of the ROM array block"""

import math
from dataclasses import dataclass

from .cells.circuit import diffusion
from .draw import Canvas


def um(value_nm):
    return f"{value_nm / 1000:g}"


def snap_up(value, grid):
    return math.ceil(value / grid) * grid


@dataclass(frozen=True)
class Pitch:
    """Pitches and contact sizes derived from the kit's rules, in nm."""

    width: int
    length: int
    column: int
    row: int
    licon: int
    drain: int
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
        gate_space = rule("licon.gate_space")
        diff_space = rule("diff.space")
        drain = rule("licon.diff_enclosure_one") + licon + gate_space
        source_half = gate_space + licon // 2
        row = diff_space // 2 + drain + length + source_half

        # Make li pads 20 nm longer than the minimum area needs
        li_width = max(snap_up(rule("li.area") / licon, rule("grid")) + 4 * rule("grid"),
                       licon + 2 * rule("li.licon_enclosure_one"))
        return cls(
            width=width,
            length=length,
            column=width + diff_space,
            row=row,
            licon=licon,
            drain=drain,
            gate_space=gate_space,
            diff_space=diff_space,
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


# Contact stacks drawn inside the cells
def drain_contact(canvas, cx, y1, pitch):
    licon = pitch.licon
    canvas.box("licon", cx - licon // 2, y1, cx + licon - licon // 2, y1 + licon)
    canvas.box("li", cx - pitch.li_half, y1, cx + pitch.li_half, y1 + licon)
    canvas.box("mcon", cx - licon // 2, y1, cx + licon - licon // 2, y1 + licon)


def metal_track(canvas, pitch, cx, y1, y2):
    canvas.box("met1", cx - pitch.track_half, y1, cx + pitch.track_half, y2)


class Bitcell:
    """One nfet with its drain at the top and half the shared source at the bottom edge."""

    def __init__(self, kit, pitch, contacted):
        self.kit = kit
        self.pitch = pitch
        self.contacted = contacted
        self.name = "rom_bitcell_c" if contacted else "rom_bitcell_u"
        self.ports = ["BL", "WL", "VSS"] if contacted else ["WL", "VSS"]

    def spice(self):
        nfet = self.kit.devices["nfet"]
        drain = "BL" if self.contacted else "D"
        size = f"w={um(self.pitch.width)} l={um(self.pitch.length)} {diffusion(self.pitch.width / 1000)}"
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            f"X0 {drain} WL VSS VSS {nfet} {size}",
            ".ends",
        ])

    def draw(self, layout):
        p = self.pitch
        canvas = Canvas(layout, self.kit, self.name)
        cx = p.center
        x1, x2 = cx - p.width // 2, cx + p.width - p.width // 2
        gate_y1 = p.gate_space + p.licon // 2
        gate_y2 = gate_y1 + p.length
        diff_top = gate_y2 + p.drain

        # Draw the device
        canvas.box("diff", x1, 0, x2, diff_top)
        canvas.box("poly", 0, gate_y1, p.column, gate_y2)
        canvas.box("nsdm", 0, 0, p.column, p.row)

        # Draw the shared source contact, whole, in both mirrored halves
        half = p.licon // 2
        canvas.box("licon", cx - half, -half, cx + half, half)

        # Program the drain
        if self.contacted:
            drain_contact(canvas, cx, gate_y2 + p.gate_space, p)

        metal_track(canvas, p, cx, 0, p.row)
        return canvas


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


def draw_precharge_lines(canvas, p, row, span, length):
    canvas.box("li", 0, row.source_y1, span, row.source_y1 + p.licon)
    canvas.box("poly", 0, row.gate_y1, span, row.gate_y1 + length)
    canvas.box("psdm", 0, row.diff_y1 - p.implant, span, row.diff_y2 + p.implant)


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
        "precharge": Precharge(kit, pitch, "rom_precharge", "BL", 1, nm["w_precharge"], nm["l_precharge"]),
        "outprecharge": Precharge(kit, pitch, "rom_outprecharge", "MO", 4, nm["w_precharge_out"], nm["l_precharge"]),
        "colmux": ColumnMux(kit, pitch, nm["w_mux"], nm["l_mux"]),
    }
