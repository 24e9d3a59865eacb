"""Tests of the gate centres of the row decoder and the control"""

from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.cells.control import Control, ControlLayout
from ocaromsizer.rom.cells.gates import ROW
from ocaromsizer.rom.cells.rowdec import GateLog, RowDecoder, RowDecoderLayout, wordline_fingers
from ocaromsizer.rom.cells.rows import Device
from ocaromsizer.rom.config import config_for, load_config
from ocaromsizer.rom.coordinates import check_centres, gates, transistors
from ocaromsizer.rom.draw import DrawError, new_layout
from ocaromsizer.rom.netlister import macro_netlist

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("rowdec", "control")

# Axis of each block's channel width: the decoder's poly runs along x, the control's along y
ACROSS = {"rowdec": "x", "control": "y"}


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def config():
    return load_config(ROOT / "designs" / "rom16x16.toml")


@pytest.fixture(scope="module")
def netlist(kit, config):
    return macro_netlist(config, kit)


@pytest.fixture(scope="module", params=BLOCKS)
def block(request, kit, config, netlist):
    """A block drawn alone, with its transistors from the macro netlist."""
    geometry = RowDecoderLayout(kit, config) if request.param == "rowdec" else ControlLayout(kit)
    layout = new_layout()
    cell = geometry.draw(layout)
    expected = [device for device in transistors(netlist, config.name)
                if device.path.startswith(geometry.instance + "/")]
    print(f"{request.param}: {len(expected)} transistors under {geometry.instance} in the macro netlist")
    return request.param, geometry, layout, cell, expected


def finger_lists(geometry):
    fingers = {}
    for path, x, y in geometry.finger_centres():
        fingers.setdefault(path, []).append((x, y))
    return fingers


def strict_problems(fingers, centres, expected, layout, cell, across):
    """Problems past check_centres: each finger inside exactly one gate of its kind, every gate held by one
    finger, the gates of the device's length adding up to its width, and a device at its one finger's centre
    or within its fingers' span."""
    devices = {device.path: device for device in expected}
    polygons = [(kind, polygon.to_dtype(layout.dbu)) for kind, region in gates(layout, cell).items()
                for polygon in region.each()]
    held = Counter()
    problems = []
    for path, x, y in centres:
        device = devices[path]
        boxes = []
        for fx, fy in fingers[path]:
            inside = [index for index, (kind, polygon) in enumerate(polygons)
                      if kind == device.kind and polygon.inside(db.DPoint(fx, fy))]
            if len(inside) != 1:
                problems.append(f"{path}: a finger at ({fx:.4f}, {fy:.4f}) um lies in {len(inside)} {device.kind} gates")
                continue
            held[inside[0]] += 1
            if not polygons[inside[0]][1].is_box():
                problems.append(f"{path}: the gate at ({fx:.4f}, {fy:.4f}) um is not a rectangle")
            boxes.append(polygons[inside[0]][1].bbox())
        if len(boxes) != len(fingers[path]):
            continue

        # Size of the gates under the fingers
        widths = [box.width() if across == "x" else box.height() for box in boxes]
        lengths = {round(1000 * (box.height() if across == "x" else box.width())) for box in boxes}
        if round(1000 * sum(widths)) != round(1000 * device.width) or lengths != {round(1000 * device.length)}:
            problems.append(f"{path}: gates of {sum(widths):.3f} um by {sorted(lengths)} nm under its fingers, "
                            f"w = {device.width:g} um and l = {device.length:g} um in the netlist")

        # Centre of one finger, or within the fingers' span
        if len(boxes) == 1:
            if (x, y) != fingers[path][0]:
                problems.append(f"{path}: at ({x:.4f}, {y:.4f}) um, not at its finger's centre")
        else:
            span = db.DBox()
            for box in boxes:
                span += box
            if not span.contains(db.DPoint(x, y)):
                problems.append(f"{path}: at ({x:.4f}, {y:.4f}) um, outside its fingers' span {span}")
    for index, (kind, polygon) in enumerate(polygons):
        if held[index] != 1:
            problems.append(f"the {kind} gate at {polygon.bbox()} is held by {held[index]} fingers")
    return problems


def test_every_transistor_has_one_centre_on_a_gate_of_its_kind(block):
    name, geometry, layout, cell, expected = block
    centres = geometry.device_centres()
    problems = check_centres(centres, expected, layout, cell)
    fingered = sum(count > 1 for count in Counter(path for path, *_ in geometry.finger_centres()).values())
    print(f"  {name}: {len(centres)} centres, {fingered} devices drawn in fingers, {len(problems)} problems")
    assert problems == []
    assert len(centres) == len(expected) > 0
    assert [path for path, *_ in centres] == [device.path for device in expected], "not in the netlist's order"


def test_centres_lie_inside_their_own_gates(block):
    name, geometry, layout, cell, expected = block
    fingers = finger_lists(geometry)
    problems = strict_problems(fingers, geometry.device_centres(), expected, layout, cell, ACROSS[name])
    print(f"  {name}: {sum(map(len, fingers.values()))} fingers on {len(fingers)} devices, {len(problems)} problems")
    assert problems == []


def test_block_names_devices_as_the_macro_writes_them(block, kit, netlist):
    name, geometry, *_ = block
    if name == "rowdec":
        schematic = geometry.decoder
        log = GateLog(kit, schematic.name, schematic.ports)
        schematic.add_gates(log)
        written = log.spice()
    else:
        schematic = Control(kit)
        written = geometry.spice()
    print(f"  {name}: {written.count(chr(10)) - 1} device lines, as the macro's {schematic.name}")
    assert written == schematic.spice()
    assert schematic.spice() in netlist


def test_wrong_lists_are_reported(block):
    name, geometry, layout, cell, expected = block
    centres = geometry.device_centres()
    kinds = {device.path: device.kind for device in expected}
    at = {path: (x, y) for path, x, y in centres}

    # Move the topmost device up by one row pitch, past every gate
    if name == "rowdec":
        pitch = ROW / 1000
    else:
        rows = geometry.block.rows
        pitch = (rows[-1].low_edge - rows[-2].low_edge) / 1000
    top = max(centres, key=lambda centre: centre[2])[0]
    moved = [(path, x, y + pitch if path == top else y) for path, x, y in centres]
    assert any(top in problem and "is not within" in problem for problem in check_centres(moved, expected, layout, cell))

    # Swap the names of the first pfet and the first nfet
    pfet = next(path for path, x, y in centres if kinds[path] == "pfet")
    nfet = next(path for path, x, y in centres if kinds[path] == "nfet")
    names = {pfet: nfet, nfet: pfet}
    swapped = [(names.get(path, path), x, y) for path, x, y in centres]
    problems = check_centres(swapped, expected, layout, cell)
    assert {pfet, nfet} <= {problem.split()[0] for problem in problems if "is not within" in problem}

    # Drop one device, repeat another, name one not in the netlist
    dropped = centres[:3] + centres[4:]
    assert check_centres(dropped, expected, layout, cell) == [f"{centres[3][0]} has no coordinate"]
    repeated = centres + [centres[5]]
    assert check_centres(repeated, expected, layout, cell) == [f"{centres[5][0]} has 2 coordinates"]
    unknown = centres + [(f"{geometry.instance}/X9999", *at[pfet])]
    assert check_centres(unknown, expected, layout, cell) == [f"{geometry.instance}/X9999 is not a transistor of the netlist"]
    print(f"  {name}: moved {top} by {pitch:g} um, swapped {pfet} and {nfet}, dropped, repeated and unknown "
          "devices each reported")


def test_strict_check_reports_a_swap_of_one_kind(block):
    name, geometry, layout, cell, expected = block
    fingers = finger_lists(geometry)
    centres = geometry.device_centres()
    sizes = {device.path: (device.kind, device.width, device.length) for device in expected}

    # Swap two single-finger nfets of different widths, which check_centres cannot tell apart
    single = [path for path, *_ in centres if len(fingers[path]) == 1 and sizes[path][0] == "nfet"]
    first = single[0]
    second = next(path for path in single if sizes[path] != sizes[first])
    names = {first: second, second: first}
    swapped = [(names.get(path, path), x, y) for path, x, y in centres]
    swapped_fingers = {names.get(path, path): points for path, points in fingers.items()}
    assert check_centres(swapped, expected, layout, cell) == []
    problems = strict_problems(swapped_fingers, swapped, expected, layout, cell, ACROSS[name])
    print(f"  {name}: {first} and {second} swapped: {problems}")
    assert {problem.split(":")[0] for problem in problems} == {first, second}

    # Move a fingered device 1 um along its width, out of its fingers' span
    wide = next(path for path, points in fingers.items() if len(points) > 1)
    shift = (1.0, 0.0) if ACROSS[name] == "x" else (0.0, 1.0)
    outside = [(path, x + shift[0], y + shift[1]) if path == wide else (path, x, y) for path, x, y in centres]
    problems = strict_problems(fingers, outside, expected, layout, cell, ACROSS[name])
    print(f"  {name}: {wide} moved by {shift} um: {problems}")
    assert len(problems) == 1 and problems[0].startswith(f"{wide}: at"), problems


@pytest.mark.parametrize("words, w_wordline", [(16, 0.84), (16, 0.845), (16, 4.195), (16, 4.2), (8, 1.26),
                                               (32, 1.26), (64, 2.1)])
def test_decoder_centres_hold_across_sizes(kit, words, w_wordline):
    config = config_for(words, 16, sizes={"w_wordline": w_wordline})
    geometry = RowDecoderLayout(kit, config)
    layout = new_layout()
    cell = geometry.draw(layout)
    expected = [replace(device, path=f"{geometry.instance}/{device.path}")
                for device in transistors(geometry.decoder.spice(), geometry.name)]
    fingers = finger_lists(geometry)
    centres = geometry.device_centres()
    problems = check_centres(centres, expected, layout, cell)
    problems += strict_problems(fingers, centres, expected, layout, cell, "x")
    local = len(wordline_fingers(round(w_wordline * 1000)))
    counts = Counter(len(points) for points in fingers.values())
    print(f"  {words} words, w_wordline {w_wordline} um: {len(centres)} devices, fingers per device {dict(counts)}")
    assert problems == []
    assert counts[2] == 2 * (4 * config.rows * (local == 2) + 4)


@pytest.mark.parametrize("w_wordline", [0.835, 4.205])
def test_decoder_past_its_bounds_gives_no_centres(kit, w_wordline):
    config = config_for(16, 16)
    config.sizes["w_wordline"] = w_wordline
    with pytest.raises(DrawError, match="5 nm grid within"):
        RowDecoderLayout(kit, config).device_centres()


class SpareGate(RowDecoder):
    """The decoder's subcircuit with one gate more than the layout draws."""

    def add_gates(self, c):
        super().add_gates(c)
        c.inverter("WLEN", "SPARE", "VDDI")


class RenamedInput(RowDecoder):
    """The decoder's subcircuit with WLEN renamed on every NAND."""

    def add_gates(self, c):
        nand = c.nand
        c.nand = lambda inputs, y, supply, **sizes: nand(["WLEN2" if net == "WLEN" else net for net in inputs],
                                                         y, supply, **sizes)
        super().add_gates(c)


class BareDevice(RowDecoder):
    """The decoder's subcircuit with an nfet added outside any gate."""

    def add_gates(self, c):
        super().add_gates(c)
        c.nfet("SPARE", "WLEN", "VSS", 0.42)


@pytest.mark.parametrize("schematic, message", [(SpareGate, r"gates drive \['SPARE'\] that no drawn gate drives"),
                                                (RenamedInput, r"on WLEN2, has no gate row of its own"),
                                                (BareDevice, r"the nfet on WLEN is added outside any gate")])
def test_decoder_refuses_a_subcircuit_that_its_drawing_misses(kit, config, schematic, message):
    geometry = RowDecoderLayout(kit, config)
    geometry.decoder = schematic(kit, config.sizes, config.rows, geometry.bits)
    with pytest.raises(DrawError, match=message):
        geometry.device_centres()


def test_control_refuses_a_device_that_it_does_not_draw(kit):
    geometry = ControlLayout(kit)
    geometry.recorder.devices.append(Device("n", "SPARE", "WLEN", "VSS", 420, 150, "X999"))
    with pytest.raises(DrawError, match=r"devices \['X999'\] are not drawn"):
        geometry.device_centres()

    # A finger drawn under a name the subcircuit never wrote
    geometry = ControlLayout(kit)
    cell = geometry.block.rows[0].cells[0]
    column = cell.columns[0]
    column.p = replace(column.p, name="X998")
    with pytest.raises(DrawError, match=r"\['X998'\] are drawn but not written"):
        geometry.device_centres()
    print("  a written device with no finger and a finger of no written device each refused")
