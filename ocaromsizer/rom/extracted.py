"""Wiring capacitance of an extracted netlist, by net and by group of nets"""

import math
import re
from collections import defaultdict
from pathlib import Path


class ExtractedError(ValueError):
    pass


CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnum]?)\s*$")
SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}

# Groups of the column block's nets, first match wins
GROUPS = (
    ("bitlines", r"xarray_bl\d+"),
    ("mux outputs (sense inputs)", r"MO\d+"),
    ("wordlines", r"WL\d+"),
    ("column selects", r"CS\d+"),
    ("precharge gate line", r"PCHB"),
    ("SAE", r"SAE"),
    ("latch reset", r"RST"),
    ("Q clamp gate", r"CLAMP"),
    ("sense nodes", r"xsense\d+_sn"),
    ("latch nodes", r"xsense\d+_(t|x|d|db|l)"),
    ("Q driver nodes and Q", r"xsense\d+_qb|Q\d+"),
    ("VDDI", r"VDDI"),
    ("VSS", r"VSS"),
)


def net_capacitance(path):
    """Capacitance on each net in fF, and the total; a capacitor between two nets counts on both."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: extracted netlist not found")
    nets = defaultdict(float)
    total = 0.0
    subcircuit = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        subcircuit = subcircuit or line.lower().startswith(".subckt")
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ExtractedError(f"{path}:{number}: cannot read capacitor '{line}'")
        first, second, value, unit = match.groups()
        try:
            farads = float(value)
        except ValueError:
            raise ExtractedError(f"{path}:{number}: '{value}' is not a number") from None
        femto = farads * SCALE[unit] if unit else farads * 1e15
        if not math.isfinite(femto) or femto < 0:
            raise ExtractedError(f"{path}:{number}: capacitance {value}{unit} is not a finite positive value")
        nets[first] += femto
        if second != first:
            nets[second] += femto
        total += femto
    if not subcircuit:
        raise ExtractedError(f"{path}: no .subckt line, so this is not an extracted netlist")
    return dict(nets), total


def group_of(net):
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, net):
            return group
    return "other nets"


def group_capacitance(nets):
    """Capacitance and net count of each group, in fF."""
    groups = {}
    for net, femto in nets.items():
        group = group_of(net)
        total, count = groups.get(group, (0.0, 0))
        groups[group] = (total + femto, count + 1)
    return groups
