"""Mixed view of the macro: its schematic with the column block's extracted netlist in place"""

import math
import re
from pathlib import Path

from .extracted import CAPACITOR, SCALE
from .flat import subcircuits
from .netlister import block_ports, column_ports

DEVICE = re.compile(r"^X\S*(\s+\S+){4}\s+sky130_fd_pr__\S+(\s+\w+=[-+0-9.eE]+)*\s*$")
SLICE_PORTS = ("MO", "SAE", "PCHB", "RST", "CLAMP", "Q", "VDDI", "VSS")


class MixedError(ValueError):
    pass


def read_extracted(path, name, ports):
    """Device and capacitor lines of an extracted subcircuit, every line read or refused."""
    path = Path(path)
    if not path.is_file():
        raise MixedError(f"{path}: extracted netlist not found")
    body, inside, found = [], False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found:
                raise MixedError(f"{where}: a second subcircuit, where one was expected")
            if len(words) < 2 or words[1] != name:
                raise MixedError(f"{where}: subcircuit {words[1:2]} is not {name}")
            if words[2:] != list(ports):
                raise MixedError(f"{where}: the ports of {name} differ from the column block's")
            inside = found = True
        elif keyword.startswith(".ends"):
            if not inside:
                raise MixedError(f"{where}: .ends without its subcircuit")
            inside = False
        elif not inside:
            raise MixedError(f"{where}: '{line}' lies outside the subcircuit")
        elif keyword[0] == "x" and DEVICE.match(line):
            body.append(line)
        elif keyword[0] == "c":
            match = CAPACITOR.match(line)
            try:
                femto = float(match.group(3)) * SCALE[match.group(4)] if match else math.nan
            except ValueError:
                femto = math.nan
            if not math.isfinite(femto) or femto < 0:
                raise MixedError(f"{where}: cannot read capacitor '{line}'")
            body.append(line)
        else:
            raise MixedError(f"{where}: cannot read '{line}'")
    if not found:
        raise MixedError(f"{path}: no subcircuit {name}")
    if inside:
        raise MixedError(f"{path}: subcircuit {name} has no .ends")
    if not any(line[0] in "Xx" for line in body):
        raise MixedError(f"{path}: subcircuit {name} holds no device")
    return body


def column_instance(config, array, slices):
    """The column block's instance line, on the nets that the array and the slices were placed on."""
    block = dict(zip(block_ports(config), array[1:-1]))
    for bit, words in enumerate(slices):
        nets = dict(zip(SLICE_PORTS, words[1:-1]))
        for port in ("MO", "PCHB", "VDDI", "VSS"):
            expected = block[f"MO{bit}"] if port == "MO" else block[port]
            if nets[port] != expected:
                raise MixedError(f"slice {words[0]} has {port} on {nets[port]}, the array on {expected}")
        for port in ("SAE", "RST", "CLAMP"):
            if block.setdefault(port, nets[port]) != nets[port]:
                raise MixedError(f"slice {words[0]} has {port} on {nets[port]}, another slice on {block[port]}")
        block[f"Q{bit}"] = nets["Q"]
    return f"Xcolumn {' '.join(block[port] for port in column_ports(config))} {config.name}_column"


def mixed_view(macro, body, config):
    """The macro's netlist with its array and sense slices replaced by the column block's extracted netlist."""
    top, array_cell, column = config.name, f"{config.name}_array", f"{config.name}_column"
    bodies = subcircuits(macro)
    if top not in bodies:
        raise MixedError(f"{top} is not defined in the macro's netlist")

    # Take the array and the slices out of the top cell
    kept, arrays, slices = [], [], []
    for words in bodies[top][1]:
        if words[-1] == array_cell:
            arrays.append(words)
        elif words[-1] == "rom_sense":
            slices.append(words)
        else:
            kept.append(words)
    if len(arrays) != 1 or len(slices) != config.bits:
        raise MixedError(f"{top} places {len(arrays)} array blocks and {len(slices)} slices, "
                         f"not 1 and {config.bits}")
    slices.sort(key=lambda words: int(re.sub(r"\D", "", words[0]) or -1))

    text = [f"* {top}, mixed view: its schematic with the extracted {column} in place, written by ocaromsizer", ""]
    for name, (ports, lines) in bodies.items():
        if name not in (top, array_cell, "rom_sense"):
            text += [f".subckt {name} {' '.join(ports)}", *(" ".join(words) for words in lines), ".ends", ""]
    text += [f".subckt {column} {' '.join(column_ports(config))}", *body, ".ends", ""]
    text += [f".subckt {top} {' '.join(bodies[top][0])}", *(" ".join(words) for words in kept),
             column_instance(config, arrays[0], slices), ".ends", ""]
    return "\n".join(text)


def write_mixed_view(macro_path, extracted_path, config, path):
    """Write the mixed view of the macro and return its path."""
    body = read_extracted(extracted_path, f"{config.name}_column", column_ports(config))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mixed_view(Path(macro_path).read_text(), body, config))
    return path
