"""Read energy by part: a supply-split view of the macro and the counts that check it"""

import re
from dataclasses import dataclass

from .flat import subcircuits

SUPPLIES = ("VDDI", "VDD")
LOAD = 20e-15


@dataclass(frozen=True)
class Part:
    key: str
    label: str
    allocation: float
    meters: tuple


# Parts and their first allocations in pJ, in the order of the architecture's energy table
PARTS = (
    Part("q_drivers", "Q drivers' own load and crossover", 0.10, ("q_drivers",)),
    Part("bitlines", "bitlines and sense inputs", 0.25, ("bitlines",)),
    Part("wordline", "wordline", 0.12, ("wordline",)),
    Part("precharge", "precharge gate line", 0.12, ("precharge",)),
    Part("column_select", "column select", 0.06, ("column_select",)),
    Part("sae", "SAE and latch clocks", 0.15, ("sae",)),
    Part("sense", "sense amplifiers and latches", 0.18, ("sense",)),
    Part("control", "decoder, replica and control", 0.20, ("decoder", "replica", "sequencer", "always_on")),
)


class EnergyError(ValueError):
    pass


def part_of(cell, drain):
    """The part that pays for a device of a periphery cell, by the net it drives."""
    if cell == "rom_sense":
        return "q_drivers" if drain in ("QB", "Q") else "sense"
    if cell == "rom_rowdec":
        if re.fullmatch(r"WL\d+(_\d+)?", drain):
            return "wordline"
        if re.fullmatch(r"CS\d+", drain):
            return "column_select"
        if re.fullmatch(r"PCHB_\d+", drain):
            return "precharge"
        return "decoder"
    if cell == "rom_control":
        if drain == "PCHB":
            return "precharge"
        if drain in ("SAE", "SAEB"):
            return "sae"
        return "sequencer"
    if cell == "rom_replica":
        return "replica"
    if cell.endswith("_column"):
        if re.fullmatch(r"xarray_bl\d+|MO\d+", drain):
            return "bitlines"
        if re.fullmatch(r"xsense\d+_qb|Q\d+", drain):
            return "q_drivers"
        if re.fullmatch(r"xsense\d+_\w+", drain):
            return "sense"
    raise EnergyError(f"no part is assigned to the devices of {cell}")


def split_cell(name, ports, lines):
    """Give each part its own supply ports in one periphery cell."""
    split, used, shared = [], [], []
    for words in lines:
        words = list(words)
        if len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            if any(word in SUPPLIES for word in words[1:5]):
                # An extracted device may name its source first
                part = part_of(name, words[3] if words[1] in SUPPLIES else words[1])
                if part == "sequencer" and "VDD" in words[1:5]:
                    part = "always_on"
                for index in range(1, 5):
                    if words[index] in SUPPLIES:
                        words[index] = f"{words[index]}_{part}"
                        if words[index] not in used:
                            used.append(words[index])
        else:
            shared += [word for word in words[1:3] if word in SUPPLIES and word not in shared]
        split.append(words)

    # Keep a supply port that wiring capacitance still reaches, unmetered
    return [port for port in ports if port not in SUPPLIES or port in shared] + used, split


def split_view(netlist, top):
    """A study view of the macro in which a 0 V source meters each part's supply.

    The view is never signed off. The array block's supply feeds only its precharge rows,
    so it is metered whole as the bitlines' part.
    """
    bodies = subcircuits(netlist)
    if top not in bodies:
        raise EnergyError(f"{top} is not defined in the netlist")
    top_ports, top_lines = bodies[top]

    # Split the supplies of the cells that the top cell places
    split = {}
    for words in top_lines:
        cell = words[-1]
        ports, lines = bodies[cell]
        if cell in split or not any(port in SUPPLIES for port in ports):
            continue
        if cell.endswith("_array"):
            split[cell] = (ports, lines, {"VDDI": "VDDI_bitlines"})
        elif not cell.endswith("_header"):
            # The header joins VDD to VDDI, which the meters of the parts on VDDI share
            split[cell] = (*split_cell(cell, ports, lines), {})

    # Rewire the top cell's instances and add one meter for each part's supply
    meters, body = [], []
    for words in top_lines:
        cell = words[-1]
        if cell in split:
            ports, _, rename = split[cell]
            old = dict(zip(bodies[cell][0], words[1:-1]))
            nets = []
            for port in ports:
                supply, _, part = port.partition("_")
                if port in rename:
                    nets.append(rename[port])
                elif supply in SUPPLIES and part:
                    nets.append(f"{old[supply]}_{part}")
                else:
                    nets.append(old[port])
            for net in nets:
                supply, _, part = net.partition("_")
                if supply in SUPPLIES and part and (supply, part) not in meters:
                    meters.append((supply, part))
            words = [words[0], *nets, cell]
        body.append(" ".join(words))

    text = []
    for name, (ports, lines) in bodies.items():
        if name == top:
            continue
        if name in split:
            ports, lines = split[name][0], split[name][1]
        text += [f".subckt {name} {' '.join(ports)}", *(" ".join(words) for words in lines), ".ends", ""]
    text += [f".subckt {top} {' '.join(top_ports)}", *body]
    text += [f"Vmeter_{supply}_{part} {supply} {supply}_{part} 0" for supply, part in meters]
    text += [".ends", ""]
    return "\n".join(text), meters


def parts_control(meters, start, stop, idle_from, idle_to, rising):
    """Control lines that print each meter's and each part's energy in one read window, idle current removed.

    The Q drivers' part leaves out C V squared of the 20 fF loads that rise in the window.
    """
    lines = ["* energy by part, metered in the split view"]
    scale = f"({stop}-{start})/({idle_to}-{idle_from})"
    for supply, key in meters:
        name = f"{supply.lower()}_{key}"
        lines += [
            f"meas tran q_{name} integ i(v.xdut.vmeter_{name}) from={start} to={stop}",
            f"meas tran qi_{name} integ i(v.xdut.vmeter_{name}) from={idle_from} to={idle_to}",
            f"let meter_{name}_pj = 1e12*supply*(q_{name} - qi_{name}*{scale})",
        ]
    for part in PARTS:
        names = [f"meter_{supply.lower()}_{key}_pj" for supply, key in meters if key in part.meters]
        if not names:
            raise EnergyError(f"no supply of the split view feeds the part {part.key}")
        loads = f" - {rising}*1e12*load" if part.key == "q_drivers" else ""
        lines.append(f"let part_{part.key}_pj = {' + '.join(names)}{loads}")
    lines.append("print " + " ".join(f"meter_{supply.lower()}_{key}_pj" for supply, key in meters))
    lines.append("print " + " ".join(f"part_{part.key}_pj" for part in PARTS))
    return lines


# The energy bench's first read: word 0 after word 15, every Q rising
WINDOW = ("30e-9", "39e-9")
IDLE = ("26e-9", "28.9e-9")
RISING = 16


def parts_deck(bench, meters):
    """The energy bench with the part lines added before its figures are printed."""
    marker = "* refuse a window"
    if marker not in bench:
        raise EnergyError("the energy bench has no place for the part lines")
    lines = parts_control(meters, *WINDOW, *IDLE, RISING)
    return bench.replace(marker, "\n".join(lines) + "\n\n" + marker)
