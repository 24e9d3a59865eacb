"""Netlister of the ROM array block and macro"""

from .cells.control import Control
from .cells.header import Header
from .cells.replica import Replica
from .cells.rowdec import RowDecoder
from .cells.sense import SenseSlice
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


def column_ports(config):
    return (
        [f"WL{row}" for row in range(config.rows)]
        + [f"CS{select}" for select in range(config.mux)]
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


# Contacted cells on the replica bitline for each array row
REPLICA_LOAD = 12


def address_bits(config):
    return (config.words - 1).bit_length()


def macro_ports(config):
    return ([f"A[{bit}]" for bit in range(address_bits(config))] + ["EN", "PD"]
            + [f"Q[{bit}]" for bit in range(config.bits)] + ["VDD", "VSS"])


def periphery_cells(config, kit):
    rows_bits = address_bits(config) - 2
    decoder_inputs = (rows_bits + 1) // 2 + 1
    return {
        "rowdec": RowDecoder(kit, config.sizes, config.rows, address_bits(config)),
        "replica": Replica(kit, config.sizes, config.columns, decoder_inputs, REPLICA_LOAD * config.rows),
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
    rows = " ".join(f"WL{row}" for row in range(config.rows))
    selects = " ".join(f"CS{select}" for select in range(config.mux))
    outputs = " ".join(f"MO{bit}" for bit in range(config.bits))
    lines.append(f"Xarray {rows} {selects} PCHB {outputs} VDDI VSS {name}_array")
    lines.append(f"Xrowdec {' '.join(f'A[{bit}]' for bit in bits)} WLEN {rows} {selects} VDDI VSS rom_rowdec")
    lines.append("Xreplica WLEN PCHB RBL DET VDDI VSS rom_replica")
    lines.append("Xcontrol EN PD DET SAE WLEN PCHB CLAMP RST VDDI VDD VSS rom_control")
    for bit in range(config.bits):
        lines.append(f"Xsense{bit} MO{bit} SAE PCHB RST CLAMP Q[{bit}] VDDI VSS rom_sense")
    lines.append("Xheader PD VDDI VDD VSS rom_header")
    lines += [".ends", ""]
    return "\n".join(lines)
