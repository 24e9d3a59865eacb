"""Tests of the array block for every supported size"""

import re
from itertools import product

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import build_leaf_cells
from ocaromsizer.rom.config import SUPPORTED_BITS, SUPPORTED_WORDS, config_for
from ocaromsizer.rom.netlister import array_netlist, block_ports
from ocaromsizer.rom.tiler import Tiler, area_formula_um2

SIZES = list(product(SUPPORTED_WORDS, SUPPORTED_BITS))
DEVICE = re.compile(r"^X\S*\s.*\s(sky130_fd_pr__[np]fet_01v8)\s", re.M)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def flat_regions(layout, cell):
    flat = layout.dup()
    top = flat.cell(cell.name)
    top.flatten(True)

    def region(number, datatype):
        return db.Region(top.begin_shapes_rec(flat.layer(number, datatype))).merged()

    return region


def netlist_devices(text):
    """Count the transistors of a hierarchical netlist, flattened."""
    bodies, current = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
            bodies[current] = []
        elif line.startswith(".ends"):
            current = None
        elif current and line.startswith("X"):
            bodies[current].append(line.split())

    def count(name):
        total = {"nfet": 0, "pfet": 0}
        for words in bodies[name]:
            if words[-1] in bodies:
                inner = count(words[-1])
                total = {kind: total[kind] + inner[kind] for kind in total}
            else:
                model = next(word for word in words if word.startswith("sky130_fd_pr__"))
                total["pfet" if "pfet" in model else "nfet"] += 1
        return total

    return count, bodies


@pytest.mark.parametrize("words,bits", SIZES)
def test_array_block(words, bits, kit):
    fingers = 1 + SIZES.index((words, bits)) % 4
    config = config_for(words, bits, sizes={"w_precharge_out": 0.42 * fingers})
    tiler = Tiler(config, kit)
    layout = tiler.build()
    top = tiler.top.cell
    plan = tiler.plan
    rows, columns = config.rows, config.columns
    print(f"{config.name}: {rows} rows of {columns} columns, {fingers} output precharge fingers")

    # Check the bounding box against the closed-form area
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, plan.width, plan.height)
    assert plan.area_um2 == pytest.approx(area_formula_um2(rows, columns, kit))

    # Count gates in the drawn layout
    region = flat_regions(layout, top)
    gates = region(66, 20) & region(65, 20)
    pgates = gates & region(64, 20)
    assert gates.count() - pgates.count() == rows * columns + 4 * bits
    assert pgates.count() == columns + fingers * bits

    # Count devices in the netlist
    text = array_netlist(config, kit)
    count, bodies = netlist_devices(text)
    devices = count(f"{config.name}_array")
    assert devices == {"nfet": rows * columns + 4 * bits, "pfet": columns + bits}

    # Compare drain contacts with the programmed bits
    licons = region(66, 44) & region(65, 20)
    drains = set()
    for polygon in licons.each():
        center = polygon.bbox().center()
        if not plan.array_y <= center.y < plan.array_top:
            continue
        pair, offset = divmod(center.y - plan.array_y, plan.pitch.pair)
        if offset == plan.pitch.row:
            continue
        row = 2 * pair + (1 if offset > plan.pitch.row else 0)
        column = next(c for c in range(columns) if plan.column_x(c) < center.x < plan.column_x(c) + plan.pitch.column)
        drains.add((row, column))
    programmed = {(r, c) for r in range(rows) for c in range(columns) if config.programmed(r, c)}
    assert drains == programmed
    assert len(programmed) == sum(bin(word).count("1") for word in config.image)
    contacted = len(re.findall(r"rom_bitcell_c$", text, re.M))
    assert contacted == len(programmed)

    # Check the port labels against the netlist's ports
    labels = set()
    for number in (68, 69):
        for shape in top.shapes(layout.layer(number, 5)).each():
            labels.add(shape.text.string)
    assert labels == set(block_ports(config))
    print(f"  {len(programmed)} drain contacts, {devices['nfet']} nfets, {devices['pfet']} pfets in netlist")


def test_leaf_cells_write_spice_and_gds(kit, tmp_path):
    config = config_for(16, 16)
    build_leaf_cells(config, kit, tmp_path)
    for name in ("rom_bitcell_c", "rom_bitcell_u", "rom_precharge", "rom_outprecharge", "rom_colmux"):
        spice = (tmp_path / f"{name}.spice").read_text()
        assert f".subckt {name} " in spice
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert layout.top_cell().name == name


def test_open_bitcell_has_no_drain_contact(kit):
    from ocaromsizer.rom.draw import new_layout
    from ocaromsizer.rom.leafcells import Bitcell, Pitch

    pitch = Pitch.from_kit(kit)
    counts = {}
    for contacted in (True, False):
        layout = new_layout()
        cell = Bitcell(kit, pitch, contacted).draw(layout).cell
        counts[contacted] = cell.shapes(layout.layer(67, 44)).size()
    assert counts == {True: 1, False: 0}
