"""Tests of the macro tiler"""

import dataclasses
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.macro import MacroTiler
from ocaromsizer.rom.netlister import macro_ports
from ocaromsizer.rom.tiler import ColumnTiler, Tiler
from test_array import flat_regions

ROOT = Path(__file__).resolve().parents[1]
METALS = {68: "met1", 69: "met2", 70: "met3"}

# The specification's bound on the macro's bounding box
AREA_LIMIT_UM2 = 3000


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def config():
    return load_config(ROOT / "designs" / "rom16x16.toml")


@pytest.fixture(scope="module")
def built(config, kit):
    tiler = MacroTiler(config, kit)
    layout = tiler.build()
    print(f"{tiler.name}: {tiler.width} x {tiler.height} nm")
    return tiler, layout, tiler.top.cell


def top_labels(layout, cell):
    """Each label of the top cell as (text, metal layer number, x, y)."""
    return [(shape.text.string, number, shape.text.x, shape.text.y)
            for number in METALS for shape in cell.shapes(layout.layer(number, 5)).each()]


def probes(config):
    return ["SAE", "RST", "VDDI", "RBL"] + [f"MO{bit}" for bit in range(config.bits)]


def piece(region, x, y):
    """The box of the merged shape of a layer under a point."""
    hits = list(region.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).each())
    assert len(hits) == 1, f"no single shape under ({x}, {y})"
    return hits[0].bbox()


def test_labels_are_the_ports_and_probes(built, config):
    tiler, layout, cell = built
    labels = top_labels(layout, cell)
    texts = [text for text, *_ in labels]
    ports = macro_ports(config)
    print(f"  {len(texts)} labels for {len(ports)} ports")
    assert len(texts) == len(set(texts)), "a net is labelled twice"
    assert set(texts) == set(ports) | set(probes(config))

    # Every label lies on its metal
    region = flat_regions(layout, cell)
    for text, number, x, y in labels:
        piece(region(number, 20), x, y)


def test_pins_on_their_edges(built, config):
    tiler, layout, cell = built
    region = flat_regions(layout, cell)
    found = {text: piece(region(number, 20), x, y) for text, number, x, y in top_labels(layout, cell)}

    # Q down to the bottom edge, the inputs out to the left edge
    for bit in range(config.bits):
        assert found[f"Q[{bit}]"].bottom == 0
    inputs = [f"A[{bit}]" for bit in range(4)] + ["EN", "PD"]
    for name in inputs:
        assert found[name].left == 0, f"{name} does not reach the left edge"

    # Supplies on straps along the bottom, under the control and the slices
    for name in ("VDD", "VSS"):
        box = found[name]
        print(f"  {name} strap from {box.left} to {box.right} nm, {box.bottom} to {box.top} nm")
        assert box.left == 0 and box.right >= tiler.column_right and box.bottom < tiler.column_y


def test_blocks_do_not_overlap(built):
    tiler, layout, cell = built
    boxes = tiler.placements()
    for (one, a), (two, b) in combinations(boxes.items(), 2):
        overlap = db.Box(*a) & db.Box(*b)
        assert overlap.empty() or overlap.area() == 0, f"{one} and {two} overlap"

    # Each placed block fills its planned box
    drawn = sorted((inst.bbox().left, inst.bbox().bottom, inst.bbox().right, inst.bbox().top)
                   for inst in cell.each_inst())
    assert drawn == sorted(boxes.values())
    print(f"  control at {boxes['control']}")


def test_control_ports_leave_on_met2(built):
    """Each of the control's ports on its right edge runs on into the channel on met2."""
    tiler, layout, cell = built
    region = flat_regions(layout, cell)
    nets = set()
    for net, metal, x, y in tiler.control_terminals():
        box = piece(region(69, 20), x + 50, y)
        assert box.right > x + 300, f"{net} stops at the control's edge"
        nets.add(net)
    print(f"  {len(nets)} ports: {sorted(nets)}")
    assert nets == {"EN", "PD", "DET", "SAE", "WLEN", "PCHB", "CLAMP", "RST", "VDDI", "VDD", "VSS"}


def test_channel_tracks_apart(built, kit):
    """The channel's met1 tracks stand a via pad and a met1 space apart, and its met3 drops a met3 space apart."""
    tiler, *_ = built
    xs = sorted(tiler.channel_x.values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 260 + kit.rule("met1.space")
    drops = sorted(tiler.drop_x.values())
    assert min(b - a for a, b in zip(drops, drops[1:])) >= 330 + kit.rule("met3.space")
    assert tiler.control_right < min(xs) and max(xs) < tiler.column_x


def test_bounding_box(built):
    tiler, layout, cell = built
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, tiler.width, tiler.height)
    print(f"  {tiler.width / 1000:g} x {tiler.height / 1000:g} um, {tiler.area_um2:.1f} um2")


# Listed as a miss in signoff/pending: the control and the decoder take more than the specification's area leaves
@pytest.mark.xfail(strict=True, reason="the macro's bounding box exceeds the specification's 3000 um2")
def test_area(built):
    tiler, *_ = built
    print(f"  {tiler.area_um2:.1f} um2 against {AREA_LIMIT_UM2} um2")
    assert tiler.area_um2 <= AREA_LIMIT_UM2


def test_column_block_keeps_the_array_edge(config, kit):
    """The replica was checked against the bare array block; the column block must offer it the same edge."""
    array = Tiler(config, kit)
    layout = array.build()
    bare = flat_regions(layout, array.top.cell)
    column = ColumnTiler(config, kit)
    layout = column.build()
    joined = flat_regions(layout, column.top.cell)
    plan = array.plan
    strip = db.Box(plan.width - 200, 0, plan.width, plan.height)
    shift = db.Trans(0, -column.array_y)
    compared = 0
    for number, datatype in ((64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20)):
        own = bare(number, datatype) & db.Region(strip)
        there = joined(number, datatype).transformed(shift) & db.Region(strip)
        assert (own ^ there).is_empty(), f"layer {number}/{datatype} differs at the array's right edge"
        compared += own.count()
    print(f"  {compared} shapes at the right edge alike")
    assert column.top.cell.bbox().right == plan.width


@pytest.mark.parametrize("w_header", [2.0, 40.0])
def test_macro_takes_the_header_at_its_bounds(config, kit, w_header):
    """The narrowest header takes its VDD tie in the well space, and PD comes down past DET's run."""
    sized = dataclasses.replace(config, sizes={**config.sizes, "w_header": w_header})
    tiler = MacroTiler(sized, kit)
    layout = tiler.build()
    cell = tiler.top.cell
    region = flat_regions(layout, cell)
    met3 = region(70, 20)
    print(f"  w_header {w_header} um: {tiler.width} x {tiler.height} nm, PD down at {tiler.pd_drop_x} nm")
    assert tiler.pd_drop_x >= tiler.det_via[0] + 165 + kit.rule("met3.space") + 150

    # PD's met3 and DET's met3 are apart
    pd = piece(met3, 150, tiler.pd_y)
    det = piece(met3, tiler.det_via[0], tiler.det_via[1])
    assert pd != det
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, tiler.width, tiler.height)
