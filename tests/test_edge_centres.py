"""Tests of the replica's and the header's gate centres"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.cells.circuit import Circuit
from ocaromsizer.rom.cells.header import HeaderLayout
from ocaromsizer.rom.cells.replica import ReplicaLayout
from ocaromsizer.rom.config import COUNTS, SIZE_BOUNDS, ConfigError, config_for, load_config
from ocaromsizer.rom.coordinates import check_centres, gates, transistors
from ocaromsizer.rom.draw import DrawError, new_layout
from ocaromsizer.rom.netlister import macro_netlist
from test_replica import gate_nets

ROOT = Path(__file__).resolve().parents[1]
CELLS, LOADS = COUNTS["replica_cells"], COUNTS["replica_loads"]

# The design's counts, the bounds, and counts that leave the last load column part full
REPLICA_CASES = [None, (CELLS[0], LOADS[0]), (CELLS[1], LOADS[1]), (CELLS[0], LOADS[1]), (CELLS[1], LOADS[0]),
                 (1, 1), (3, 17), (5, 70)]

# Bounds, the design, one grid step inside each bound, and odd sizes whose fingers differ by 5 nm
HEADER_SIZES = [(2.0, 0.15), (40.0, 0.5), (30.0, 0.16), (2.005, 0.155), (39.995, 0.495), (7.335, 0.235),
                (13.01, 0.43)]


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def replica_config(counts):
    if counts is None:
        return load_config(ROOT / "designs" / "rom16x16.toml")
    cells, loads = counts
    return config_for(16, 16, sizes={"replica_cells": cells, "replica_loads": loads})


def header_config(w_header, l_header):
    return config_for(16, 16, sizes={"w_header": w_header, "l_header": l_header})


def block_devices(config, kit, instance):
    """The block's transistors in the macro netlist, by path prefix, and the gate net of each."""
    text = macro_netlist(config, kit)
    expected = [device for device in transistors(text, config.name) if device.path.startswith(instance + "/")]

    # Read the gate nets from the block's subcircuit, named by the macro's instance line
    model = re.search(rf"^{instance} .* (\S+)$", text, re.M).group(1)
    body = re.search(rf"^\.subckt {re.escape(model)} .*?\n(.*?)^\.ends", text, re.M | re.S).group(1)
    nets = {f"{instance}/{words[0]}": words[2] for words in map(str.split, body.strip().splitlines())}
    return expected, nets


def drawn_replica(config, kit):
    replica = ReplicaLayout(config, kit)
    layout = new_layout()
    return replica, layout, replica.draw(layout).cell


def drawn_header(kit, w_header, l_header):
    header = HeaderLayout(kit, "rom_header", w_header, l_header)
    layout = new_layout()
    return header, layout, header.draw(layout, labels=False).cell


def nm(value_um):
    return round(value_um * 1000)


def strict_problems(centres, expected, layout, cell):
    """A single-finger device inside a gate of its kind and size, one device to a gate; a fingered device inside
    the span of the gates of its kind and length that no single-finger device takes, at their mean."""
    polygons = {kind: list(region.each()) for kind, region in gates(layout, cell).items()}
    devices = {device.path: device for device in expected}
    problems, taken, fingered = [], {}, []
    for path, x, y in centres:
        device = devices.get(path)
        if device is None:
            continue
        size = sorted((nm(device.width), nm(device.length)))
        fitting = [index for index, polygon in enumerate(polygons[device.kind])
                   if sorted((polygon.bbox().width(), polygon.bbox().height())) == size]
        if not fitting:
            fingered.append((path, x, y, device))
            continue
        point = db.Point(nm(x), nm(y))
        inside = [index for index in fitting if polygons[device.kind][index].inside(point)]
        if len(inside) != 1:
            problems.append(f"{path} at ({x:.4f}, {y:.4f}) um is not inside a {device.kind} gate of "
                            f"{device.width:g} x {device.length:g} um")
            continue
        taken.setdefault((device.kind, inside[0]), []).append(path)
    problems += [f"{' and '.join(paths)} share one gate" for paths in taken.values() if len(paths) > 1]

    # Fingered devices, at most one of each kind and length
    for path, x, y, device in fingered:
        rivals = [other for other in fingered if other[3].kind == device.kind and other[3].length == device.length]
        if len(rivals) > 1:
            problems.append(f"{path}: {len(rivals)} fingered {device.kind}s of one length cannot be told apart")
            continue
        fingers = [polygon for index, polygon in enumerate(polygons[device.kind])
                   if (device.kind, index) not in taken
                   and min(polygon.bbox().width(), polygon.bbox().height()) == nm(device.length)]
        width = sum(max(polygon.bbox().width(), polygon.bbox().height()) for polygon in fingers)
        if not fingers or width != nm(device.width):
            problems.append(f"{path}: its fingers add up to {width} nm, not {nm(device.width)} nm")
            continue
        span = db.Box()
        for polygon in fingers:
            span += polygon.bbox()
        mean_x = sum(polygon.bbox().center().x for polygon in fingers) / len(fingers)
        mean_y = sum(polygon.bbox().center().y for polygon in fingers) / len(fingers)
        if not span.contains(db.Point(nm(x), nm(y))):
            problems.append(f"{path} at ({x:.4f}, {y:.4f}) um is outside its fingers' span {span}")
        elif abs(mean_x - x * 1000) > 1 or abs(mean_y - y * 1000) > 1:
            problems.append(f"{path} at ({x:.4f}, {y:.4f}) um is not at its fingers' mean "
                            f"({mean_x / 1000:.4f}, {mean_y / 1000:.4f}) um")
    return problems


def net_problems(centres, nets, replica, layout, cell):
    """Each pull-down and load cell's gate reaches the local wordline or VSS that the netlist gives it."""
    plan = replica.plan
    lines = {plan.wordline_y(row, group): f"WL{row}_{group}" for row in range(replica.rows)
             for group in range(replica.groups)}
    found, _ = gate_nets(layout, cell)
    regions = gates(layout, cell)["nfet"]
    problems = []
    for path, x, y in centres:
        net = nets.get(path)
        if net is None or not (net == "VSS" or net.startswith("WL")):
            continue
        point = db.Point(nm(x), nm(y))
        hits = [polygon for polygon in regions.each() if polygon.inside(point)]
        if len(hits) != 1:
            problems.append(f"{path}: no single nfet gate at ({x:.4f}, {y:.4f}) um")
            continue
        drawn = found.get(hits[0].bbox().center())
        name = drawn if drawn == "VSS" else lines.get(drawn[0]) if drawn and len(drawn) == 1 else None
        if name != net:
            problems.append(f"{path}: its gate reaches {name or drawn}, not {net}")
    return problems


def replica_problems(centres, case):
    config, replica, layout, cell, expected, nets = case
    return (check_centres(centres, expected, layout, cell) + strict_problems(centres, expected, layout, cell)
            + net_problems(centres, nets, replica, layout, cell))


def header_problems(centres, case):
    _, layout, cell, expected = case
    return check_centres(centres, expected, layout, cell) + strict_problems(centres, expected, layout, cell)


@pytest.fixture(scope="module")
def replica_case(kit):
    config = replica_config(None)
    replica, layout, cell = drawn_replica(config, kit)
    expected, nets = block_devices(config, kit, ReplicaLayout.instance)
    return config, replica, layout, cell, expected, nets


@pytest.fixture(scope="module")
def header_case(kit):
    header, layout, cell = drawn_header(kit, 7.335, 0.235)
    expected, _ = block_devices(header_config(7.335, 0.235), kit, HeaderLayout.instance)
    return header, layout, cell, expected


# Right lists
@pytest.mark.parametrize("counts", REPLICA_CASES)
def test_replica_centres_lie_on_their_gates(kit, counts):
    config = replica_config(counts)
    replica, layout, cell = drawn_replica(config, kit)
    expected, nets = block_devices(config, kit, ReplicaLayout.instance)
    centres = replica.device_centres()
    print(f"{replica.name}: replica_cells {replica.cells}, replica_loads {replica.loads}, "
          f"{len(centres)} centres for {len(expected)} transistors")
    assert len(expected) == replica.cells * len(replica.lines) + replica.loads + 3

    # Near a gate of its own kind, then inside it or within its fingers' span
    assert check_centres(centres, expected, layout, cell) == []
    assert strict_problems(centres, expected, layout, cell) == []
    assert net_problems(centres, nets, replica, layout, cell) == []
    print("  every centre on a gate of its kind and size, every cell's gate on its netlist line")


@pytest.mark.parametrize("w_header,l_header", HEADER_SIZES)
def test_header_centres_lie_on_their_gates(kit, w_header, l_header):
    header, layout, cell = drawn_header(kit, w_header, l_header)
    expected, _ = block_devices(header_config(w_header, l_header), kit, HeaderLayout.instance)
    centres = header.device_centres()
    print(f"w_header {w_header} um, l_header {l_header} um: {len(centres)} centres for {len(expected)} transistors")
    assert check_centres(centres, expected, layout, cell) == []
    assert strict_problems(centres, expected, layout, cell) == []


# Wrong lists, each built from the right one
def moved(centres, path, dx):
    return [(name, x + dx if name == path else x, y) for name, x, y in centres]


def swapped(centres, first, second):
    names = {first: second, second: first}
    return [(names.get(name, name), x, y) for name, x, y in centres]


def test_replica_reports_a_cell_moved_by_one_pitch(replica_case):
    _, replica, *_ = replica_case
    centres = replica.device_centres()
    problems = replica_problems(moved(centres, "Xreplica/X0", replica.plan.pitch.column / 1000), replica_case)
    print(f"  {problems}")
    assert any("Xreplica/X0" in problem for problem in problems)


def test_replica_reports_swapped_pull_downs(replica_case):
    _, replica, *_ = replica_case
    centres = replica.device_centres()
    problems = replica_problems(swapped(centres, "Xreplica/X0", "Xreplica/X2"), replica_case)
    print(f"  {problems}")
    assert any("Xreplica/X0" in problem for problem in problems)
    assert any("Xreplica/X2" in problem for problem in problems)


def test_replica_reports_the_precharge_swapped_with_the_detector(replica_case):
    _, replica, *_ = replica_case
    centres = replica.device_centres()
    precharge, detector = centres[-3][0], centres[-2][0]
    problems = replica_problems(swapped(centres, precharge, detector), replica_case)
    print(f"  {problems}")
    assert any(precharge in problem for problem in problems)
    assert any(detector in problem for problem in problems)


def test_replica_reports_a_missing_and_a_repeated_device(replica_case):
    _, replica, *_ = replica_case
    centres = replica.device_centres()
    missing = [centre for centre in centres if centre[0] != "Xreplica/X5"]
    assert "Xreplica/X5 has no coordinate" in replica_problems(missing, replica_case)
    repeated = centres + [centres[5]]
    assert "Xreplica/X5 has 2 coordinates" in replica_problems(repeated, replica_case)


def test_replica_reports_a_garbled_name(replica_case):
    _, replica, *_ = replica_case
    centres = [("Xreplica/X5/X0" if name == "Xreplica/X5" else name, x, y) for name, x, y in replica.device_centres()]
    problems = replica_problems(centres, replica_case)
    assert "Xreplica/X5/X0 is not a transistor of the netlist" in problems
    assert "Xreplica/X5 has no coordinate" in problems


def test_header_reports_a_finger_moved_by_one_pitch(header_case):
    header, *_ = header_case
    centres = header.device_centres()
    problems = header_problems(moved(centres, "Xheader/X0", header.plan.pitch / 1000), header_case)
    print(f"  {problems}")
    assert any("Xheader/X0" in problem for problem in problems)

    # Past the last finger there is no gate, though one lies within the 0.5 um reach
    last = f"Xheader/X{header.plan.fingers - 1}"
    problems = header_problems(moved(centres, last, header.plan.pitch / 1000), header_case)
    print(f"  {problems}")
    assert any(last in problem and "not inside" in problem for problem in problems)


def test_header_reports_swapped_devices(header_case):
    header, *_ = header_case
    centres = header.device_centres()
    nfet = f"Xheader/X{header.plan.fingers}"
    problems = header_problems(swapped(centres, "Xheader/X0", nfet), header_case)
    print(f"  {problems}")
    assert any("Xheader/X0" in problem and "pfet gate" in problem for problem in problems)
    assert any(nfet in problem and "nfet gate" in problem for problem in problems)

    # Fingers of 1.835 and 1.83 um
    assert header.plan.widths[0] != header.plan.widths[-1]
    last = f"Xheader/X{header.plan.fingers - 1}"
    problems = header_problems(swapped(centres, "Xheader/X0", last), header_case)
    assert any("Xheader/X0" in problem for problem in problems)
    assert any(last in problem for problem in problems)


def test_header_reports_a_missing_and_a_repeated_device(header_case):
    header, *_ = header_case
    centres = header.device_centres()
    assert "Xheader/X1 has no coordinate" in header_problems(centres[:1] + centres[2:], header_case)
    assert "Xheader/X1 has 2 coordinates" in header_problems(centres + [centres[1]], header_case)


# A netlist whose order no longer matches the drawing
class Reordered:
    """A schematic whose circuit() writes the devices of another in a changed order, or one short."""

    def __init__(self, schematic, change):
        self.schematic = schematic
        self.change = change

    def circuit(self):
        circuit = self.schematic.circuit()
        changed = Circuit(circuit.kit, circuit.name, circuit.ports)
        changed.lines = self.change(list(circuit.lines))
        return changed


def renumbered(lines):
    return [re.sub(r"^X\d+", f"X{index}", line) for index, line in enumerate(lines)]


def test_replica_fails_on_a_reordered_netlist(kit):
    replica = ReplicaLayout(replica_config(None), kit)
    schematic = replica.schematic

    # Put the loads first, swap two lines' cells, drop a device
    loads = replica.cells * len(replica.lines)
    for change in (lambda lines: renumbered(lines[loads:-3] + lines[:loads] + lines[-3:]),
                   lambda lines: renumbered(lines[replica.cells:2 * replica.cells] + lines[:replica.cells]
                                            + lines[2 * replica.cells:]),
                   lambda lines: lines[:-1]):
        replica.schematic = Reordered(schematic, change)
        with pytest.raises(DrawError) as error:
            replica.device_centres()
        print(f"  {error.value}")


def test_header_fails_on_a_reordered_netlist(kit):
    header = HeaderLayout(kit, "rom_header", 7.335, 0.235)
    schematic = header.schematic

    # Put the nfet first, swap two fingers of different widths, repeat the nfet
    for change in (lambda lines: renumbered(lines[-1:] + lines[:-1]),
                   lambda lines: renumbered(lines[-2:-1] + lines[1:-2] + lines[:1] + lines[-1:]),
                   lambda lines: lines + lines[-1:]):
        header.schematic = Reordered(schematic, change)
        with pytest.raises(DrawError) as error:
            header.device_centres()
        print(f"  {error.value}")


# Refuse counts and sizes just past each bound, off the grid or not a number, before any centre is given
@pytest.mark.parametrize("cells,loads", [(CELLS[0] - 1, 16), (CELLS[1] + 1, 16), (2, LOADS[0] - 1),
                                         (2, LOADS[1] + 1)])
def test_replica_counts_past_the_bounds_fail(cells, loads):
    with pytest.raises(ConfigError):
        replica_config((cells, loads))


@pytest.mark.parametrize("key,value", [("w_header", SIZE_BOUNDS["w_header"][0] - 0.005),
                                       ("w_header", SIZE_BOUNDS["w_header"][1] + 0.005),
                                       ("l_header", SIZE_BOUNDS["l_header"][0] - 0.005),
                                       ("l_header", SIZE_BOUNDS["l_header"][1] + 0.005),
                                       ("w_header", "30"), ("l_header", 0.1625)])
def test_header_sizes_past_the_bounds_fail(kit, key, value):
    sizes = {"w_header": 30.0, "l_header": 0.16, key: value}
    with pytest.raises(DrawError):
        HeaderLayout(kit, "rom_header", sizes["w_header"], sizes["l_header"])
