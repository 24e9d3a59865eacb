"""Gate-centre coordinates of every transistor of a macro"""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ocaromsizer.kit import SKY130_LAYERS

from .flat import flatten, subcircuits

DEVICES = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
HEADER = "device,x_um,y_um"
SEPARATOR = "/"


class CoordinateError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    path: str
    kind: str
    width: float
    length: float


def transistors(text, top):
    """Every transistor under the subcircuit top, by its instance path (X names joined by '/')."""
    if top not in subcircuits(text):
        raise CoordinateError(f"no subcircuit {top} in the netlist")
    try:
        devices = flatten(text, top)
    except (KeyError, ValueError) as error:
        raise CoordinateError(f"{top} does not flatten to transistors: {error}") from error
    unknown = [device.path for device in devices if device.model not in DEVICES]
    if unknown:
        raise CoordinateError(f"{', '.join(unknown[:3])} is not a transistor of the kinds the macro draws")
    return [Transistor(device.path, DEVICES[device.model], device.width, device.length) for device in devices]


def mean_centres(fingers):
    """Each device's mean finger centre as (path, x, y), in the order that the devices first appear."""
    grouped = {}
    for path, x, y in fingers:
        grouped.setdefault(path, []).append((x, y))
    return [(path, sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for path, points in grouped.items()]


def write_centres(path, centres, source):
    """Write (device, x, y) rows in um below a line that names what wrote them."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# gate centres of {source}, written by the ocaromsizer macro tiler\n{HEADER}\n")
        for device, x, y in centres:
            handle.write(f"{device},{x:.4f},{y:.4f}\n")


def read_centres(path):
    """Read a coordinate file; a missing file, a missing header, a garbled row or a repeated device fails."""
    path = Path(path)
    if not path.is_file():
        raise CoordinateError(f"{path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise CoordinateError(f"{path} is not text") from error
    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body or body[0][1].strip() != HEADER:
        raise CoordinateError(f"{path}: the first row must be '{HEADER}'")
    centres, seen = [], set()
    for number, line in body[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != 3:
            raise CoordinateError(f"{path}, line {number}: {len(fields)} fields, not 3")
        device = fields[0].strip()
        if not re.fullmatch(r"[A-Za-z0-9_\[\]]+(/[A-Za-z0-9_\[\]]+)*", device):
            raise CoordinateError(f"{path}, line {number}: '{device}' is not an instance path")
        try:
            x, y = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise CoordinateError(f"{path}, line {number}: '{fields[1]}, {fields[2]}' is not a coordinate") from error
        if not (math.isfinite(x) and math.isfinite(y)):
            raise CoordinateError(f"{path}, line {number}: {device} is not at a finite place")
        if device in seen:
            raise CoordinateError(f"{path}, line {number}: {device} has a second coordinate")
        seen.add(device)
        centres.append((device, x, y))
    return centres


def gates(layout, cell):
    """Flat gate regions of a cell by kind: poly over diffusion, a pfet's inside the nwell."""
    def region(name):
        layer = SKY130_LAYERS[name]
        index = layout.find_layer(layer.layer, layer.datatype)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    channel = region("poly") & region("diff")
    well = region("nwell")
    return {"pfet": channel & well, "nfet": channel - well}


def check_centres(centres, expected, layout, cell, reach_um=0.5):
    """Problems with a coordinate list: a transistor with none or more than one, an unknown device, or a
    centre farther than reach_um from every gate of its kind. An empty list means the list is right."""
    problems = []
    counts = {}
    for device, _, _ in centres:
        counts[device] = counts.get(device, 0) + 1
    kinds = {transistor.path: transistor.kind for transistor in expected}
    problems += [f"{path} has no coordinate" for path in kinds if path not in counts]
    problems += [f"{device} has {count} coordinates" for device, count in counts.items() if count > 1]
    problems += [f"{device} is not a transistor of the netlist" for device in counts if device not in kinds]

    # Each centre near a gate of its own kind
    regions = gates(layout, cell)
    # Reach at least one grid step, because a box of no size touches nothing
    reach = max(1, int(round(reach_um / layout.dbu)))
    for device, x, y in centres:
        if device not in kinds:
            continue
        point = db.Box(int(round(x / layout.dbu)) - reach, int(round(y / layout.dbu)) - reach,
                       int(round(x / layout.dbu)) + reach, int(round(y / layout.dbu)) + reach)
        if regions[kinds[device]].interacting(db.Region(point)).is_empty():
            problems.append(f"{device} at ({x:.3f}, {y:.3f}) um is not within {reach_um:g} um of a {kinds[device]} gate")
    return problems
