"""Tests of the replica block's layout"""

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import build_replica
from ocaromsizer.rom.cells.replica import ReplicaLayout
from ocaromsizer.rom.config import COUNTS, config_for, load_config
from ocaromsizer.rom.draw import new_layout
from ocaromsizer.rom.tiler import Tiler
from test_array import flat_regions

ROOT = Path(__file__).resolve().parents[1]
CELLS, LOADS = COUNTS["replica_cells"], COUNTS["replica_loads"]

# The design's counts, the bounds, and counts that leave the last load column part full
CASES = [None, (CELLS[0], LOADS[0]), (CELLS[1], LOADS[1]), (CELLS[0], LOADS[1]), (CELLS[1], LOADS[0]),
         (1, 1), (3, 17), (5, 70)]
PULLDOWN = re.compile(r"^X\d+ RBL (\S+) VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ", re.M)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def design_config(counts, words=16, bits=16):
    if counts is None:
        return load_config(ROOT / "designs" / "rom16x16.toml")
    cells, loads = counts
    return config_for(words, bits, sizes={"replica_cells": cells, "replica_loads": loads})


def drawn(config, kit):
    replica = ReplicaLayout(config, kit)
    layout = new_layout()
    cell = replica.draw(layout).cell
    return replica, layout, cell


def labels_of(layout, cell):
    """Each label as (text, layer, x, y)."""
    found = []
    for number in (68, 69):
        for shape in cell.shapes(layout.layer(number, 5)).each():
            found.append((shape.text.string, number, shape.text.x, shape.text.y))
    return found


def gate_nets(layout, cell):
    """Follow each drawn gate through its contacts: {gate centre: 'VSS' or the met2 lines it lands on}."""
    region = flat_regions(layout, cell)
    poly, diff, tap, licon = region(66, 20), region(65, 20), region(65, 44), region(66, 44)
    li, mcon, met1, via, met2 = region(67, 20), region(67, 44), region(68, 20), region(68, 44), region(69, 20)
    nets = {}
    for gate in (poly & diff).each():
        step = li.interacting(licon.interacting(poly.interacting(db.Region(gate))))
        if not licon.interacting(step).interacting(tap).is_empty():
            nets[gate.bbox().center()] = "VSS"
            continue
        for layer in (mcon, met1, via, met2):
            step = layer.interacting(step)
        nets[gate.bbox().center()] = sorted((box.bottom + box.top) // 2 for box in (p.bbox() for p in step.each()))
    return nets, region


@pytest.mark.parametrize("counts", CASES)
def test_cells_on_each_local_wordline_match_the_netlist(kit, counts):
    config = design_config(counts)
    replica, layout, cell = drawn(config, kit)
    plan = replica.plan
    print(f"{replica.name}: replica_cells {replica.cells}, replica_loads {replica.loads}, "
          f"{replica.columns} columns, {replica.width / 1000:g} x {replica.height / 1000:g} um")

    # Gates in the rows, by the line that each reaches
    lines = {plan.wordline_y(row, group): f"WL{row}_{group}" for row in range(config.rows) for group in range(4)}
    nets, region = gate_nets(layout, cell)
    found = Counter()
    for center, net in nets.items():
        if not plan.array_y <= center.y < plan.array_top:
            continue
        if net == "VSS":
            found["VSS"] += 1
        else:
            assert len(net) == 1 and net[0] in lines, (center, net)
            found[lines[net[0]]] += 1

    # The same counts from the schematic
    wanted = Counter(PULLDOWN.findall(replica.schematic.spice()))
    print(f"  layout: {dict(found)}")
    assert found == wanted
    assert all(found[line] == replica.cells for line in replica.lines)
    assert found["VSS"] == replica.loads

    # Every cell's drain contacted on the replica bitline
    rbl = next((x, y) for text, _, x, y in labels_of(layout, cell) if text == "RBL")
    bitline = region(68, 20).interacting(db.Region(db.Box(rbl[0] - 1, rbl[1] - 1, rbl[0] + 1, rbl[1] + 1)))
    rows_box = db.Region(db.Box(0, plan.array_y, replica.width, plan.array_top))
    drains = (region(67, 44) & region(66, 44) & region(65, 20)) & rows_box
    print(f"  {drains.count()} drain contacts in the rows, {drains.interacting(bitline).count()} on RBL")
    assert drains.count() == drains.interacting(bitline).count() == replica.schematic.drains

    # Bounding box of the block
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, replica.width, replica.height)


@pytest.mark.parametrize("counts", CASES[:3])
def test_labels_are_the_ports(kit, counts):
    config = design_config(counts)
    replica, layout, cell = drawn(config, kit)
    plan = replica.plan
    labels = labels_of(layout, cell)
    assert sorted(text for text, *_ in labels) == sorted(replica.ports)
    assert replica.ports == [f"WL{row}_{group}" for row in range(config.rows) for group in range(4)] + \
        ["PCHB", "RBL", "DET", "VDDI", "VSS"]

    # Local wordlines on met2 at the left edge, at the array's heights
    for text, number, x, y in labels:
        if text.startswith("WL"):
            row, group = map(int, text[2:].split("_"))
            assert (number, x, y) == (69, 100, plan.wordline_y(row, group)), text
    print(f"  {replica.name}: {len(labels)} labels, one for each port")


def edge_spans(region, x):
    """Vertical extents of the shapes of a merged region that touch the line at x."""
    edge = region & db.Region(db.Box(x - 5, -10**6, x + 5, 10**6))
    return sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in edge.each())


@pytest.mark.parametrize("words,bits", [(16, 16), (8, 8), (64, 32)])
def test_left_edge_meets_the_array(kit, words, bits):
    config = design_config(None) if (words, bits) == (16, 16) else design_config((2, 16), words, bits)
    tiler = Tiler(config, kit)
    array_layout = tiler.build()
    array_met2 = flat_regions(array_layout, tiler.top.cell)(69, 20)
    replica, layout, cell = drawn(config, kit)
    plan = replica.plan

    # Every met2 rail at the replica's left edge continues one of the array's at its right edge
    array_edge = edge_spans(array_met2, plan.width)
    replica_edge = edge_spans(flat_regions(layout, cell)(69, 20), 0)
    print(f"  {config.name}: {len(replica_edge)} met2 rails enter the replica, {len(array_edge)} leave the array")
    assert set(replica_edge) <= set(array_edge)

    # The local wordlines, PCHB and VDDI among them
    half = kit.rule("met2.width") // 2
    wordlines = {(plan.wordline_y(row, group) - half, plan.wordline_y(row, group) + half)
                 for row in range(config.rows) for group in range(4)}
    row, p = plan.precharge, plan.pitch
    supplies = {(row.contact_y - p.pad_half, row.contact_y + p.pad_half),
                (row.source_center - p.pad_half, row.source_center + p.pad_half)}
    assert set(replica_edge) == wordlines | supplies


def test_build_writes_the_replica(kit, tmp_path):
    config = design_config(None)
    gds, spice = build_replica(config, kit, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    text = spice.read_text()
    ports = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    print(f"  {gds.name}: top cell {layout.top_cell().name}")
    assert layout.top_cell().name == ports.group(1) == f"{config.name}_replica" == gds.stem == spice.stem
    assert ports.group(2).split() == ReplicaLayout(config, kit).ports
