"""Tests of the sense slice layout and the column block"""

import re

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.cells.sense import (SLICE_WIDTH, SenseLayout, SenseSlice, q_nfet_width,
                                         sense_bound_sizes)
from ocaromsizer.rom.config import config_for
from ocaromsizer.rom.draw import DrawError, new_layout
from ocaromsizer.rom.netlister import column_netlist, column_ports
from ocaromsizer.rom.tiler import ColumnTiler
from test_array import flat_regions

SIZES = [(0.42, 0.84), (1.26, 2.52), (2.1, 4.2), (0.425, 0.845), (2.095, 4.195), (0.845, 3.365)]
DEVICE = re.compile(r"^X\d+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8 w=(\S+) l=(\S+)", re.M)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def gates(layout, cell):
    """Drawn gates as (kind, width, length) in nm; width runs along the vertical poly."""
    region = flat_regions(layout, cell)
    poly, diff, nwell = region(66, 20), region(65, 20), region(64, 20)
    found = []
    for gate in (poly & diff).each():
        box = gate.bbox()
        kind = "p" if (db.Region(gate) & nwell).area() else "n"
        found.append((kind, box.height(), box.width()))
    return found


def labels_of(layout, cell):
    return {shape.text.string for number in (68, 69) for shape in cell.shapes(layout.layer(number, 5)).each()}


def schematic_devices(text):
    return [(kind, round(float(w) * 1000), round(float(l) * 1000)) for *_, kind, w, l in DEVICE.findall(text)]


@pytest.mark.parametrize("w_sense,w_q", SIZES)
def test_slice_draws_the_schematic_devices(kit, w_sense, w_q):
    layout = new_layout()
    drawn = SenseLayout(kit, "rom_sense", w_sense, w_q)
    cell = drawn.draw(layout).cell
    print(f"w_sense {w_sense} um, w_q {w_q} um: {drawn.width} x {drawn.height} nm")

    # Pitch-matched to four columns, and nothing past the slice's edges
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, SLICE_WIDTH, drawn.height)
    assert SLICE_WIDTH == 4 * 690

    # Total gate width and every length of each kind, drawn against the schematic
    found = gates(layout, cell)
    wanted = schematic_devices(SenseSlice(kit, {"w_sense": w_sense, "w_q": w_q}).spice())
    for kind in "np":
        drawn_width = sum(width for k, width, _ in found if k == kind)
        wanted_width = sum(width for k, width, _ in wanted if k == kind)
        print(f"  {kind}fets: drawn {drawn_width} nm, schematic {wanted_width} nm")
        assert drawn_width == wanted_width
        assert sorted({length for k, _, length in found if k == kind}) == \
            sorted({length for k, _, length in wanted if k == kind})

    # The Q pfet is drawn as two fingers, every other device as one
    assert len(found) == len(wanted) + 1


@pytest.mark.parametrize("w_sense,w_q", [(2.105, 0.84), (0.415, 0.84), (0.42, 4.205), (0.42, 0.835),
                                         (0.421, 0.84), ("0.42", 0.84), (None, 0.84)])
def test_slice_refuses_sizes_past_its_bounds(kit, w_sense, w_q):
    with pytest.raises(DrawError, match="5 nm grid within"):
        SenseLayout(kit, "rom_sense", w_sense, w_q)


def test_slice_labels_are_its_ports(kit):
    layout = new_layout()
    cell = SenseLayout(kit, "rom_sense", 0.42, 0.84).draw(layout).cell
    assert labels_of(layout, cell) == set(SenseSlice.ports)


def test_slice_heights_grow_with_the_sizes(kit):
    heights = [SenseLayout(kit, "s", w_sense, w_q).height for w_sense, w_q in ((0.42, 0.84), (1.26, 2.52), (2.1, 4.2))]
    print(f"  heights {heights} nm")
    assert heights == sorted(heights) and len(set(heights)) == 3


def test_bound_sizes_are_the_configured_bounds():
    assert sense_bound_sizes() == {
        "min": {"w_sense": 0.42, "w_q": 0.84},
        "mid": {"w_sense": 1.26, "w_q": 2.52},
        "max": {"w_sense": 2.1, "w_q": 4.2},
    }


@pytest.mark.parametrize("w_q,expected", [(0.84, 0.42), (0.845, 0.42), (2.525, 1.26), (4.2, 2.1)])
def test_q_nfet_is_half_the_pfet_on_the_grid(w_q, expected):
    assert q_nfet_width(w_q) == pytest.approx(expected)


def test_column_block(kit):
    config = config_for(16, 16)
    tiler = ColumnTiler(config, kit)
    layout = tiler.build()
    top = tiler.top.cell
    plan = tiler.plan
    print(f"{tiler.name}: {tiler.width / 1000:g} x {tiler.height / 1000:g} um, {tiler.area_um2:.1f} um2")

    # Bounding box and area
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, tiler.width, tiler.height)
    assert tiler.height == plan.height + tiler.sense.height

    # A slice under every four columns, at their pitch
    places = sorted(inst.trans.disp.x for inst in top.each_inst() if inst.cell.name == "rom_sense")
    assert places == [plan.column_x(4 * bit) for bit in range(config.bits)]

    # Gates: the array's, and twenty-two devices in twenty-three fingers in each slice
    found = gates(layout, top)
    array_gates = config.rows * config.columns + 4 * config.bits + config.columns + config.bits
    assert len(found) == array_gates + 23 * config.bits

    # Labels in the top cell name every port and nothing else
    assert labels_of(layout, top) == set(column_ports(config))
    text = column_netlist(config, kit)
    assert f".subckt {tiler.name} {' '.join(column_ports(config))}" in text
    assert text.count(" rom_sense\n") == config.bits


def test_column_slices_carry_no_labels(kit):
    tiler = ColumnTiler(config_for(16, 16), kit)
    layout = tiler.build()
    cell = layout.cell("rom_sense")
    assert all(cell.shapes(layout.layer(number, 5)).is_empty() for number in (68, 69))


@pytest.mark.parametrize("words,bits", [(8, 8), (16, 32), (64, 16)])
def test_column_block_at_other_sizes(kit, words, bits):
    config = config_for(words, bits)
    tiler = ColumnTiler(config, kit)
    layout = tiler.build()
    top = tiler.top.cell
    box = top.bbox()
    print(f"{tiler.name}: {tiler.width / 1000:g} x {tiler.height / 1000:g} um")
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, tiler.width, tiler.height)
    assert labels_of(layout, top) == set(column_ports(config))
    assert sum(1 for inst in top.each_inst() if inst.cell.name == "rom_sense") == bits
