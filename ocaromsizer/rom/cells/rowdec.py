"""Row decoder: address predecode, wordline and column select drivers on VDDI"""

from .circuit import Circuit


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

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)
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
        return c

    def spice(self):
        return self.circuit().spice()
