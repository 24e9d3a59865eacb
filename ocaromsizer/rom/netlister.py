"""Netlister of the ROM array block"""

from .leafcells import leaf_cells


def block_ports(config):
    return (
        [f"WL{row}" for row in range(config.rows)]
        + [f"CS{select}" for select in range(config.mux)]
        + ["PCHB"]
        + [f"MO{bit}" for bit in range(config.bits)]
        + ["VDDI", "VSS"]
    )


def array_netlist(config, kit):
    leaves = leaf_cells(config, kit)
    name = f"{config.name}_array"
    lines = [f"* {name}: array block of {config.name}, written by the ocaromsizer netlister", ""]
    for key in ("contacted", "open", "precharge", "colmux", "outprecharge"):
        lines += [leaves[key].spice(), ""]

    lines.append(f".subckt {name} {' '.join(block_ports(config))}")

    # Bitcells, one per word bit position
    for row in range(config.rows):
        for column in range(config.columns):
            if config.programmed(row, column):
                lines.append(f"Xr{row}c{column} BL{column} WL{row} VSS rom_bitcell_c")
            else:
                lines.append(f"Xr{row}c{column} WL{row} VSS rom_bitcell_u")

    # Precharge and mux
    for column in range(config.columns):
        lines.append(f"Xpc{column} BL{column} PCHB VDDI rom_precharge")
    selects = " ".join(f"CS{select}" for select in range(config.mux))
    for bit in range(config.bits):
        bitlines = " ".join(f"BL{4 * bit + select}" for select in range(config.mux))
        lines.append(f"Xmux{bit} {bitlines} {selects} MO{bit} VSS rom_colmux")
        lines.append(f"Xpo{bit} MO{bit} PCHB VDDI rom_outprecharge")
    lines += [".ends", ""]
    return "\n".join(lines)
