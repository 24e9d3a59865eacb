"""Tests of the power-down header and its layout"""

import math
import re

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import build_header
from ocaromsizer.rom.cells.header import FINGER, Header, HeaderLayout, finger_widths, header_bound_sizes
from ocaromsizer.rom.config import SIZE_BOUNDS, config_for
from ocaromsizer.rom.draw import DrawError, new_layout
from test_array import flat_regions

# Bounds, the design, one grid step inside each bound, and odd sizes whose fingers differ by 5 nm
SIZES = [(2.0, 0.15), (40.0, 0.5), (30.0, 0.16), (2.005, 0.155), (39.995, 0.495), (7.335, 0.235), (13.01, 0.43)]
DEVICE = re.compile(r"^X\d+ \S+ \S+ \S+ \S+ sky130_fd_pr__([np])fet_01v8 w=(\S+) l=(\S+)", re.M)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def drawn_devices(layout, cell):
    """Every gate as (kind, width, length) in nm; the poly runs up and down, so the width is a gate's height."""
    region = flat_regions(layout, cell)
    poly, diff, nwell = region(66, 20), region(65, 20), region(64, 20)
    found = []
    for gate in (poly & diff).each():
        assert gate.is_box(), f"gate {gate} is not a rectangle"
        box = gate.bbox()
        inside = (db.Region(gate) & nwell).area()
        assert inside in (0, box.area()), f"gate {gate} crosses the nwell's edge"
        found.append(("p" if inside else "n", box.height(), box.width()))
    return sorted(found)


def netlist_devices(text):
    return sorted((kind, round(float(w) * 1000), round(float(l) * 1000)) for kind, w, l in DEVICE.findall(text))


def drawn(kit, w_header, l_header, name="rom_header"):
    layout = new_layout()
    geometry = HeaderLayout(kit, name, w_header, l_header)
    return layout, geometry, geometry.draw(layout).cell


@pytest.mark.parametrize("w_header,l_header", SIZES)
def test_header_draws_the_schematic_devices(kit, w_header, l_header):
    layout, geometry, cell = drawn(kit, w_header, l_header)
    sizes = {"w_header": w_header, "l_header": l_header}
    print(f"w_header {w_header} um, l_header {l_header} um: {geometry.width} x {geometry.height} nm")

    # Nothing past the cell's edges
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, geometry.width, geometry.height)

    # Every finger and the pull-down, width and length, drawn as the netlist has them
    found = drawn_devices(layout, cell)
    wanted = netlist_devices(Header(load_kit(), sizes).spice())
    pfets = [width for kind, width, _ in found if kind == "p"]
    print(f"  {len(pfets)} pfet fingers, {sum(pfets)} nm in all, widths {sorted(set(pfets))} nm")
    assert found == wanted
    assert sum(pfets) == round(w_header * 1000)
    assert [device for device in found if device[0] == "n"] == [("n", 420, 150)]


def test_header_labels_are_its_ports(kit):
    layout, _, cell = drawn(kit, 7.335, 0.235)
    texts = [shape.text.string for number in (68, 69) for shape in cell.shapes(layout.layer(number, 5)).each()]
    assert sorted(texts) == sorted(Header.ports)


@pytest.mark.parametrize("w_header,l_header", [(2.0, 0.15), (40.0, 0.5)])
def test_supplies_run_on_wide_metal(kit, w_header, l_header):
    layout, _, cell = drawn(kit, w_header, l_header)
    region = flat_regions(layout, cell)
    for number in (68, 69):
        metal = region(number, 20)
        for shape in cell.shapes(layout.layer(number, 5)).each():
            point = shape.text.position()
            under = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            assert not under.is_empty(), f"label {shape.text.string} has no metal under it"
            if shape.text.string in ("VDD", "VDDI"):
                rail = max(under.each(), key=lambda polygon: polygon.area()).bbox()
                print(f"  {shape.text.string} on layer {number}: {rail.width()} x {rail.height()} nm")
                assert rail.height() >= 1000 and rail.width() == cell.bbox().width()


@pytest.mark.parametrize("w_header,l_header", [(1.995, 0.16), (40.005, 0.16), (30.0, 0.145), (30.0, 0.505),
                                               (7.333, 0.16), (30.0, 0.152), (2.0001, 0.15), ("30", 0.16),
                                               (30.0, None)])
def test_header_refuses_sizes_past_its_bounds(kit, w_header, l_header):
    with pytest.raises(DrawError, match="5 nm grid within"):
        HeaderLayout(kit, "rom_header", w_header, l_header)


def test_fingers_split_every_width_on_the_grid():
    low, high = (round(value * 200) for value in SIZE_BOUNDS["w_header"])
    for steps in range(low, high + 1):
        widths = [round(finger * 1000) for finger in finger_widths(steps / 200)]
        assert sum(widths) == steps * 5
        assert len(widths) == math.ceil(steps * 5 / (FINGER * 1000))
        assert all(width % 5 == 0 and width <= FINGER * 1000 for width in widths)
        assert widths == sorted(widths, reverse=True) and widths[0] - widths[-1] <= 5
    print(f"  {high - low + 1} widths from {low / 200:g} to {high / 200:g} um")


def test_design_header_is_fifteen_fingers_of_two():
    header = Header(load_kit(), config_for(16, 16).sizes)
    assert header.fingers == 15 and set(header.widths) == {2.0}


def test_bound_sizes_are_the_configured_bounds():
    assert header_bound_sizes() == {
        "min": {"w_header": 2.0, "l_header": 0.15},
        "max": {"w_header": 40.0, "l_header": 0.5},
    }


def test_build_writes_the_three_headers(kit, tmp_path):
    build_header(config_for(16, 16), kit, tmp_path)
    for name in ("rom_header", "rom_header_min", "rom_header_max"):
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.each_cell()] == [name]
        assert f".subckt {name} PD VDDI VDD VSS" in (tmp_path / f"{name}.spice").read_text()
