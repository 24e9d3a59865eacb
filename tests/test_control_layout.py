"""Tests of the control's layout"""

from collections import Counter
from pathlib import Path

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.cells.control import ROWS, Control, ControlLayout
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.draw import DrawError, new_layout
from ocaromsizer.rom.netlister import periphery_cells
from test_header import DEVICE, drawn_devices

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def drawn(kit):
    geometry = ControlLayout(kit)
    layout = new_layout()
    return layout, geometry, geometry.draw(layout)


def totals(devices):
    """Width in nm summed over each (kind, length), since a wide device is drawn as fingers."""
    found = Counter()
    for kind, width, length in devices:
        found[(kind, length)] += width
    return dict(found)


def schematic_devices(text):
    return [(kind, round(float(w) * 1000), round(float(l) * 1000)) for kind, w, l in DEVICE.findall(text)]


def test_control_draws_the_macro_schematic(drawn, kit):
    layout, geometry, cell = drawn
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, geometry.width, geometry.height)
    found = drawn_devices(layout, cell)
    config = load_config(ROOT / "designs" / "rom16x16.toml")
    wanted = schematic_devices(periphery_cells(config, kit)["control"].spice())
    print(f"  {len(found)} gates drawn for {len(wanted)} devices, {geometry.width} x {geometry.height} nm")
    assert totals(found) == totals(wanted)
    assert len(found) >= len(wanted)

    # The recorder writes the same devices as the control's own subcircuit
    assert sorted(schematic_devices(geometry.spice())) == sorted(wanted)


def test_control_ports_leave_on_the_right_edge(drawn):
    layout, geometry, cell = drawn
    labels = geometry.port_labels()
    assert sorted(text for _, text, _, _ in labels) == sorted(Control.ports)
    for metal, text, x, y in labels:
        assert metal == "met2" and geometry.width - 200 <= x < geometry.width, f"{text} at {x}"
    heights = sorted(y for *_, y in labels)
    assert len(set(heights)) == len(heights), "two ports share a height"


def test_rows_must_place_every_gate_once(kit):
    short = tuple((name, supply, up, [gate for gate in gates if gate != "PCHB"])
                  for name, supply, up, gates in ROWS)
    with pytest.raises(DrawError, match="the rows place"):
        ControlLayout(kit, rows=short)
    twice = ROWS[:2] + ((ROWS[2][0], ROWS[2][1], ROWS[2][2], ROWS[2][3] + ["PCHB"]),)
    with pytest.raises(DrawError, match="the rows place"):
        ControlLayout(kit, rows=twice)


def test_rows_refuse_a_gate_of_another_supply(kit):
    # WLEN's driver is on VDDI; the request row is on VDD
    moved = ((ROWS[0]), (ROWS[1][0], ROWS[1][1], ROWS[1][2], ROWS[1][3] + ["WLEN"]),
             (ROWS[2][0], ROWS[2][1], ROWS[2][2], [gate for gate in ROWS[2][3] if gate != "WLEN"]))
    with pytest.raises(DrawError, match="another supply"):
        ControlLayout(kit, rows=moved)
