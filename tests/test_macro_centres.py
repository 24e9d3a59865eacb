"""The gate centres of every transistor of the tiled 16x16 macro"""

from pathlib import Path

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import build_macro_layout
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.coordinates import check_centres, read_centres, transistors
from ocaromsizer.rom.macro import MacroTiler
from ocaromsizer.rom.netlister import macro_netlist

ROOT = Path(__file__).resolve().parent.parent

# The blocks' netlist instances, by the box that the tiler places each block in
BLOCKS = {"column": ("Xarray/", "Xsense"), "decoder": ("Xrowdec/",), "replica": ("Xreplica/",),
          "control": ("Xcontrol/",), "header": ("Xheader/",)}


@pytest.fixture(scope="module")
def built():
    kit = load_kit()
    config = load_config(ROOT / "designs" / "rom16x16.toml")
    tiler = MacroTiler(config, kit)
    layout = tiler.build()
    expected = transistors(macro_netlist(config, kit), config.name)
    return tiler, layout, expected, tiler.device_centres()


def test_every_transistor_has_one_centre_on_a_gate_of_its_kind(built):
    tiler, layout, expected, centres = built
    problems = check_centres(centres, expected, layout, tiler.top.cell)
    print(f"  {len(centres)} centres for {len(expected)} transistors, {len(problems)} problems")
    assert len(expected) == 1197
    assert problems == []


def test_each_block_keeps_its_transistors_in_its_own_box(built):
    # A block moved, or the header not turned, puts its transistors outside the box it was placed in
    tiler, _, _, centres = built
    boxes = tiler.placements()
    for block, prefixes in BLOCKS.items():
        x1, y1, x2, y2 = (value / 1000 for value in boxes[block])
        inside = [(path, x, y) for path, x, y in centres if path.startswith(prefixes)]
        outside = [path for path, x, y in inside if not (x1 <= x <= x2 and y1 <= y <= y2)]
        print(f"  {block}: {len(inside)} transistors, {len(outside)} outside its box")
        assert inside and not outside


def test_the_header_is_turned_with_its_block(built):
    # The header's nfet sits at its left end as drawn, so at the macro's right end once turned
    tiler, _, _, centres = built
    header = {path: x for path, x, _ in centres if path.startswith("Xheader/")}
    last = max(header, key=lambda path: int(path.rsplit("X", 1)[1]))
    middle = (tiler.header_x + tiler.header.width / 2) / 1000
    own = {path: x for path, x, _ in tiler.header.device_centres()}
    print(f"  {last} at x = {header[last]:.3f} um in the macro, {own[last]:.3f} um in the header's own frame")
    assert (header[last] - middle) * (own[last] - tiler.header.width / 2000) < 0


def test_a_moved_block_is_reported(built):
    tiler, layout, expected, centres = built
    moved = [(path, x + 3.0, y) if path.startswith("Xcontrol/") else (path, x, y) for path, x, y in centres]
    problems = check_centres(moved, expected, layout, tiler.top.cell)
    print(f"  the control moved 3 um right: {len(problems)} problems")
    assert problems


def test_the_build_writes_the_same_centres(built, tmp_path):
    tiler, _, _, centres = built
    build_macro_layout(tiler.config, tiler.kit, tmp_path)
    written = read_centres(tmp_path / "rom16x16_centres.csv")
    assert [path for path, _, _ in written] == [path for path, _, _ in centres]
    assert all(abs(a[1] - b[1]) < 1e-4 and abs(a[2] - b[2]) < 1e-4 for a, b in zip(written, centres))
