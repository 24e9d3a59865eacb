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

    # Compare drain contacts with the programmed bits; sources lie at the pairs' centres, off every bitline
    licons = region(66, 44) & region(65, 20)
    bitlines = {plan.bitline_x(c): c for c in range(columns)}
    drains = set()
    for polygon in licons.each():
        center = polygon.bbox().center()
        if not plan.array_y <= center.y < plan.array_top or center.x not in bitlines:
            continue
        pair = (center.y - plan.array_y) // plan.pitch.pair
        row = 2 * pair + (1 if center.y > plan.pair_mid(pair) else 0)
        drains.add((row, bitlines[center.x]))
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
        counts[contacted] = (cell.shapes(layout.layer(66, 44)).size(), cell.shapes(layout.layer(67, 44)).size())
    assert counts == {True: (3, 1), False: (2, 0)}


def gate_lines(layout, cell):
    """Follow each drawn gate through its contacts to the met2 line it lands on: {gate centre: line y}."""
    region = flat_regions(layout, cell)
    poly, diff, licon = region(66, 20), region(65, 20), region(66, 44)
    li, mcon, met1, via, met2 = region(67, 20), region(67, 44), region(68, 20), region(68, 44), region(69, 20)
    lines = {}
    for gate in (poly & diff).each():
        step = poly.interacting(db.Region(gate))
        for layer in (licon, li, mcon, met1, via, met2):
            step = layer.interacting(step)
        boxes = {polygon.bbox() for polygon in step.each()}
        lines[gate.bbox().center()] = [(box.bottom + box.top) // 2 for box in boxes]
    return lines


def test_each_gate_lands_on_its_groups_line(kit):
    config = config_for(16, 16)
    tiler = Tiler(config, kit)
    layout = tiler.build()
    plan = tiler.plan
    lines = gate_lines(layout, tiler.top.cell)

    # Bitcells on their row's local wordline of their column group
    cells, precharges = 0, 0
    for column in range(config.columns):
        x1 = plan.column_x(column)
        for center, ys in lines.items():
            if not x1 < center.x < x1 + plan.pitch.column:
                continue
            if plan.array_y <= center.y < plan.array_top:
                pair = (center.y - plan.array_y) // plan.pitch.pair
                row = 2 * pair + (1 if center.y > plan.pair_mid(pair) else 0)
                assert ys == [plan.wordline_y(row, column % 4)], (row, column)
                cells += 1
            elif plan.precharge_y < center.y < plan.array_y:
                assert ys == [plan.precharge_line_y(column % 4)], column
                precharges += 1
    print(f"  {cells} bitcell gates and {precharges} bitline precharge gates on their group's line")
    assert (cells, precharges) == (config.rows * config.columns, config.columns)

    # Every line a rail of its own
    ys = [plan.wordline_y(row, group) for row in range(config.rows) for group in range(4)]
    ys += [plan.precharge_line_y(group) for group in range(4)]
    assert len(set(ys)) == len(ys)


@pytest.mark.parametrize("words,bits", [(8, 8), (16, 16), (64, 32)])
def test_netlist_divides_wordlines_and_precharge(kit, words, bits):
    config = config_for(words, bits)
    text = array_netlist(config, kit)
    rows, columns = config.rows, config.columns

    # Ports: local wordlines row by row, selects, group precharge lines, then the rest
    wordlines = [f"WL{row}_{group}" for row in range(rows) for group in range(4)]
    assert block_ports(config) == (wordlines + [f"CS{select}" for select in range(4)]
                                   + [f"PCHB_{group}" for group in range(4)] + ["PCHB"]
                                   + [f"MO{bit}" for bit in range(bits)] + ["VDDI", "VSS"])

    # Each bitcell on its group's line, each bitline precharge on its group's line, output precharge on PCHB
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    for row in range(rows):
        for column in range(columns):
            words_of = instances[f"Xr{row}c{column}"]
            assert words_of[-3] == f"WL{row}_{column % 4}"
    for column in range(columns):
        assert instances[f"Xpc{column}"][2] == f"PCHB_{column % 4}"
    for bit in range(bits):
        assert instances[f"Xpo{bit}"][2] == "PCHB"
    print(f"  {config.name}: {rows * columns} bitcells on {len(wordlines)} local wordlines")


def test_column_ports_follow_the_block(kit):
    from ocaromsizer.rom.netlister import column_netlist, column_ports

    config = config_for(16, 16)
    ports = column_ports(config)
    block = block_ports(config)
    assert ports[:block.index("PCHB") + 1] == block[:block.index("PCHB") + 1]
    assert ports.index("PCHB_3") + 1 == ports.index("PCHB")
    text = column_netlist(config, kit)
    assert f"Xarray {' '.join(block)} {config.name}_array" in text
    slices = [line.split() for line in text.splitlines() if line.startswith("Xsense")]
    assert all(words[3] == "PCHB" for words in slices) and len(slices) == config.bits
