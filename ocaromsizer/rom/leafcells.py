"""Leaf cells of the ROM array block"""

from dataclasses import dataclass

from .draw import Canvas


def um(value_nm):
    return f"{value_nm / 1000:g}"


@dataclass(frozen=True)
class Pitch:
    """Column and row pitches derived from the kit's rules, in nm."""

    width: int
    length: int
    column: int
    row: int
    licon: int
    drain: int
    gate_space: int
    diff_space: int

    @classmethod
    def from_kit(cls, kit, width=420, length=150):
        licon = kit.rule("licon.size")
        gate_space = kit.rule("licon.gate_space")
        diff_space = kit.rule("diff.space")
        drain = kit.rule("licon.diff_enclosure_one") + licon + gate_space
        source_half = gate_space + licon // 2
        row = diff_space // 2 + drain + length + source_half
        return cls(
            width=width,
            length=length,
            column=width + diff_space,
            row=row,
            licon=licon,
            drain=drain,
            gate_space=gate_space,
            diff_space=diff_space,
        )

    @property
    def center(self):
        return self.column // 2

    @property
    def pair(self):
        return 2 * self.row


# Contact stacks drawn inside the cells
def drain_contact(canvas, cx, y1, pitch, li_half=175):
    licon = pitch.licon
    canvas.box("licon", cx - licon // 2, y1, cx + licon - licon // 2, y1 + licon)
    canvas.box("li", cx - li_half, y1, cx + li_half, y1 + licon)
    canvas.box("mcon", cx - licon // 2, y1, cx + licon - licon // 2, y1 + licon)


def metal_track(canvas, cx, y1, y2, half=115):
    canvas.box("met1", cx - half, y1, cx + half, y2)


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
        size = f"w={um(self.pitch.width)} l={um(self.pitch.length)}"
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

        metal_track(canvas, cx, 0, p.row)
        return canvas


class PrechargeRow:
    """Geometry shared by the two precharge rows, in nm from the row's bottom."""

    height = 1200
    diff_y1 = 240
    source_y1 = 300
    gate_y1 = 525
    drain_y1 = 730
    diff_y2 = 960
    implant_margin = 125


class Precharge:
    """One pfet from VDDI to a bitline, one column wide."""

    name = "rom_precharge"
    ports = ["BL", "PCHB", "VDDI"]

    def __init__(self, kit, pitch, width=420, length=150):
        self.kit = kit
        self.pitch = pitch
        self.width = width
        self.length = length

    def spice(self):
        pfet = self.kit.devices["pfet"]
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            f"X0 BL PCHB VDDI VDDI {pfet} w={um(self.width)} l={um(self.length)}",
            ".ends",
        ])

    def draw(self, layout):
        p, row = self.pitch, PrechargeRow
        canvas = Canvas(layout, self.kit, self.name)
        draw_pfet_slot(canvas, p, 0, self.width, self.length)
        canvas.box("li", 0, row.source_y1, p.column, row.source_y1 + p.licon)
        canvas.box("poly", 0, row.gate_y1, p.column, row.gate_y1 + self.length)
        canvas.box("psdm", 0, row.diff_y1 - row.implant_margin, p.column, row.diff_y2 + row.implant_margin)
        metal_track(canvas, p.center, 0, row.height)
        return canvas


def draw_pfet_slot(canvas, p, x0, width, length):
    row = PrechargeRow
    cx = x0 + p.center
    half = p.licon // 2
    canvas.box("diff", cx - width // 2, row.diff_y1, cx + width - width // 2, row.diff_y2)
    canvas.box("licon", cx - half, row.source_y1, cx + half, row.source_y1 + p.licon)
    drain_contact(canvas, cx, row.drain_y1, p)


class OutputPrecharge:
    """The mux output's pfet as parallel fingers, one per column slot of a bit."""

    name = "rom_outprecharge"
    ports = ["MO", "PCHB", "VDDI"]

    def __init__(self, kit, pitch, width=840, length=150, finger=420):
        fingers = round(width / finger)
        if fingers < 1 or fingers > 4 or fingers * finger != width:
            raise ValueError(f"output precharge width {width} nm is not one to four {finger} nm fingers")
        self.kit = kit
        self.pitch = pitch
        self.width = width
        self.length = length
        self.finger = finger
        self.fingers = fingers

    def spice(self):
        pfet = self.kit.devices["pfet"]
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            f"X0 MO PCHB VDDI VDDI {pfet} w={um(self.width)} l={um(self.length)}",
            ".ends",
        ])

    def draw(self, layout):
        p, row = self.pitch, PrechargeRow
        canvas = Canvas(layout, self.kit, self.name)
        span = 4 * p.column
        for slot in range(self.fingers):
            x0 = slot * p.column
            draw_pfet_slot(canvas, p, x0, self.finger, self.length)

            # Run the drain up to the mux collector; slot 0 also runs down to the port
            bottom = 0 if slot == 0 else row.drain_y1 - 60
            metal_track(canvas, x0 + p.center, bottom, row.height)

        canvas.box("li", 0, row.source_y1, span, row.source_y1 + p.licon)
        canvas.box("poly", 0, row.gate_y1, span, row.gate_y1 + self.length)
        canvas.box("psdm", 0, row.diff_y1 - row.implant_margin, span, row.diff_y2 + row.implant_margin)
        return canvas


class MuxRow:
    """Geometry of the 4:1 mux, in nm from the collector's bottom edge."""

    collector = 230
    last_center = 640
    pitch = 520
    island_half = 360
    implant_margin = 125

    @classmethod
    def center(cls, select):
        return cls.last_center + (3 - select) * cls.pitch

    @classmethod
    def height(cls):
        return cls.center(0) + cls.island_half + cls.implant_margin


class ColumnMux:
    """Four nfet pass gates from a bit's bitlines to its mux output."""

    name = "rom_colmux"
    ports = ["BL0", "BL1", "BL2", "BL3", "CS0", "CS1", "CS2", "CS3", "MO", "VSS"]

    def __init__(self, kit, pitch, width=420, length=150):
        self.kit = kit
        self.pitch = pitch
        self.width = width
        self.length = length

    def spice(self):
        nfet = self.kit.devices["nfet"]
        size = f"w={um(self.width)} l={um(self.length)}"
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for select in range(4):
            lines.append(f"X{select} BL{select} CS{select} MO VSS {nfet} {size}")
        lines.append(".ends")
        return "\n".join(lines)

    def draw(self, layout):
        p, mux = self.pitch, MuxRow
        canvas = Canvas(layout, self.kit, self.name)
        span = 4 * p.column
        top = mux.height()
        reach = p.gate_space + self.length // 2
        for select in range(4):
            y = mux.center(select)
            cx = select * p.column + p.center

            # Draw the pass gate
            canvas.box("diff", cx - self.width // 2, y - mux.island_half,
                       cx + self.width - self.width // 2, y + mux.island_half)
            canvas.box("poly", 0, y - self.length // 2, span, y + self.length - self.length // 2)
            drain_contact(canvas, cx, y + reach, p)
            drain_contact(canvas, cx, y - reach - p.licon, p)

            # Split the column's track into bitline and output
            metal_track(canvas, cx, y + reach - 60, top)
            metal_track(canvas, cx, 0, y - reach + 60)

        canvas.box("met1", p.center - 115, 0, 3 * p.column + p.center + 115, mux.collector)
        canvas.box("nsdm", 0, mux.center(3) - mux.island_half - mux.implant_margin, span, top)
        return canvas
