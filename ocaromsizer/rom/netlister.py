"""Netlister of the ROM array block and macro"""

from .cells.control import Control
from .cells.header import Header
from .cells.replica import Replica
from .cells.rowdec import RowDecoder, local_lines
from .cells.sense import SenseSlice
from .leafcells import leaf_cells


def group_precharges(config):
    return [f"PCHB_{group}" for group in range(config.mux)]


def block_ports(config):
    return (
        local_lines(config.rows, config.mux)
        + [f"CS{select}" for select in range(config.mux)]
        + group_precharges(config)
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
                lines.append(f"Xr{row}c{column} BL{column} WL{row}_{column % config.mux} VSS rom_bitcell_c")
            else:
                lines.append(f"Xr{row}c{column} WL{row}_{column % config.mux} VSS rom_bitcell_u")

    # Precharge of each column group, and mux
    for column in range(config.columns):
        lines.append(f"Xpc{column} BL{column} PCHB_{column % config.mux} VDDI rom_precharge")
    selects = " ".join(f"CS{select}" for select in range(config.mux))
    for bit in range(config.bits):
        bitlines = " ".join(f"BL{4 * bit + select}" for select in range(config.mux))
        lines.append(f"Xmux{bit} {bitlines} {selects} MO{bit} VSS rom_colmux")
        lines.append(f"Xpo{bit} MO{bit} PCHB VDDI rom_outprecharge")
    lines += [".ends", ""]
    return "\n".join(lines)


def column_ports(config):
    return (
        local_lines(config.rows, config.mux)
        + [f"CS{select}" for select in range(config.mux)]
        + group_precharges(config)
        + ["PCHB"]
        + [f"MO{bit}" for bit in range(config.bits)]
        + ["SAE", "RST", "CLAMP"]
        + [f"Q{bit}" for bit in range(config.bits)]
        + ["VDDI", "VSS"]
    )


def column_netlist(config, kit):
    name = f"{config.name}_column"
    sense = SenseSlice(kit, config.sizes)
    lines = [array_netlist(config, kit)]
    lines.append(f"* {name}: array, precharge, mux and sense slices of {config.name}, written by the ocaromsizer netlister")
    lines += [sense.spice(), ""]
    lines.append(f".subckt {name} {' '.join(column_ports(config))}")
    lines.append(f"Xarray {' '.join(block_ports(config))} {config.name}_array")
    for bit in range(config.bits):
        lines.append(f"Xsense{bit} MO{bit} SAE PCHB RST CLAMP Q{bit} VDDI VSS rom_sense")
    lines += [".ends", ""]
    return "\n".join(lines)


def address_bits(config):
    return (config.words - 1).bit_length()


def macro_ports(config):
    return ([f"A[{bit}]" for bit in range(address_bits(config))] + ["EN", "PD"]
            + [f"Q[{bit}]" for bit in range(config.bits)] + ["VDD", "VSS"])


def periphery_cells(config, kit):
    return {
        "rowdec": RowDecoder(kit, config.sizes, config.rows, address_bits(config)),
        "replica": Replica(kit, config.sizes, local_lines(config.rows, config.mux)),
        "control": Control(kit),
        "sense": SenseSlice(kit, config.sizes),
        "header": Header(kit, config.sizes),
    }


def macro_netlist(config, kit):
    name = config.name
    cells = periphery_cells(config, kit)
    lines = [array_netlist(config, kit)]
    lines.append(f"* {name}: read path of {config.name}, written by the ocaromsizer netlister")
    for cell in cells.values():
        lines += [cell.spice(), ""]

    lines.append(f".subckt {name} {' '.join(macro_ports(config))}")
    bits = range(address_bits(config))
    wordlines = " ".join(local_lines(config.rows, config.mux))
    selects = " ".join(f"CS{select}" for select in range(config.mux))
    precharges = " ".join(group_precharges(config))
    lines.append(f"Xarray {' '.join(block_ports(config))} {name}_array")
    lines.append(f"Xrowdec {' '.join(f'A[{bit}]' for bit in bits)} WLEN PCHB {wordlines} {selects} {precharges} "
                 f"VDDI VSS rom_rowdec")
    lines.append(f"Xreplica {wordlines} PCHB RBL DET VDDI VSS rom_replica")
    lines.append("Xcontrol EN PD DET SAE WLEN PCHB CLAMP RST VDDI VDD VSS rom_control")
    for bit in range(config.bits):
        lines.append(f"Xsense{bit} MO{bit} SAE PCHB RST CLAMP Q[{bit}] VDDI VSS rom_sense")
    lines.append("Xheader PD VDDI VDD VSS rom_header")
    lines += [".ends", ""]
    return "\n".join(lines)
