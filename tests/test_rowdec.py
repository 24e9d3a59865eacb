"""Tests of the row decoder layout"""

import re

import klayout.db as db
import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.cells.rowdec import RowDecoder, RowDecoderLayout, wordline_fingers
from ocaromsizer.rom.config import config_for
from ocaromsizer.rom.draw import DrawError, new_layout
from ocaromsizer.rom.tiler import Tiler
from test_array import flat_regions

DEVICE = re.compile(r"^X\d+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8 w=(\S+) l=(\S+)", re.M)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def drawn(kit, words, w_wordline):
    config = config_for(words, 16, sizes={"w_wordline": w_wordline})
    layout = new_layout()
    decoder = RowDecoderLayout(kit, config)
    cell = decoder.draw(layout)
    return config, decoder, layout, cell


def gates(layout, cell):
    """Drawn gates as (kind, width, length) in nm; the poly runs along x, so the width does too."""
    region = flat_regions(layout, cell)
    poly, diff, nwell = region(66, 20), region(65, 20), region(64, 20)
    found = []
    for gate in (poly & diff).each():
        box = gate.bbox()
        kind = "p" if (db.Region(gate) & nwell).area() else "n"
        found.append((kind, box.width(), box.height()))
    return found


def labels_of(layout, cell):
    return {(shape.text.string, number, shape.text.x, shape.text.y)
            for number in (68, 69) for shape in cell.shapes(layout.layer(number, 5)).each()}


def schematic_devices(text):
    return [(kind, round(float(w) * 1000), round(float(l) * 1000)) for *_, kind, w, l in DEVICE.findall(text)]


@pytest.mark.parametrize("w_wordline", [0.84, 1.26, 4.2, 0.845, 4.195])
def test_decoder_draws_the_schematic_devices(kit, w_wordline):
    config, decoder, layout, cell = drawn(kit, 16, w_wordline)
    box = cell.bbox()
    print(f"w_wordline {w_wordline} um: {box.width() / 1000:g} x {box.height() / 1000:g} um")

    # Gate width and every length of each kind, drawn against the schematic
    found = gates(layout, cell)
    wanted = schematic_devices(decoder.decoder.spice())
    assert len(wanted) == 232
    for kind in "np":
        drawn_width = sum(width for k, width, _ in found if k == kind)
        wanted_width = sum(width for k, width, _ in wanted if k == kind)
        print(f"  {kind}fets: drawn {drawn_width} nm in {sum(k == kind for k, *_ in found)} gates, "
              f"schematic {wanted_width} nm")
        assert drawn_width == wanted_width
        assert {length for k, _, length in found if k == kind} == {150}

    # Each local inverter's fingers are the schematic's width, and so are the precharge drivers' two
    fingers = len(wordline_fingers(round(w_wordline * 1000)))
    extra = 2 * (fingers - 1) * 4 * config.rows + 2 * 4
    assert len(found) == len(wanted) + extra


def test_decoder_outputs_leave_the_right_edge_at_the_array_rows(kit):
    config, decoder, layout, cell = drawn(kit, 16, 1.26)
    box = cell.bbox()
    labels = {text: (metal, x, y) for text, metal, x, y in labels_of(layout, cell)}
    array = Tiler(config, kit).port_labels()
    region = flat_regions(layout, cell)(69, 20)
    checked = 0
    for metal, text, x, y in array:
        if not (text.startswith("WL") or text.startswith("CS") or text.startswith("PCHB_")):
            continue
        assert labels[text] == (69, box.right - 100, y), text

        # Met2 reaches the edge on the label's height
        assert region.interacting(db.Region(db.Box(box.right - 1, y - 1, box.right, y + 1))).count() == 1
        checked += 1
    print(f"  {checked} outputs at the array's heights on the right edge at x = {box.right} nm")
    assert checked == 4 * config.rows + 8

    # VDDI reaches the edge on the array's VDDI rail
    plan = Tiler(config, kit).plan
    assert region.interacting(db.Region(db.Box(box.right - 1, plan.vddi_y - 1, box.right, plan.vddi_y + 1))).count()


@pytest.mark.parametrize("words", [8, 16, 32, 64])
def test_decoder_labels_are_its_ports(kit, words):
    config, decoder, layout, cell = drawn(kit, words, 1.26)
    names = {text for text, *_ in labels_of(layout, cell)}
    print(f"{words} words: {len(names)} labels, {cell.bbox().width() / 1000:g} x {cell.bbox().height() / 1000:g} um")
    assert names == set(decoder.decoder.ports)
    assert len(names) == len(decoder.decoder.ports)

    # Inputs on the bottom edge, everything but the supplies and outputs
    bottom = cell.bbox().bottom
    for text, number, x, y in labels_of(layout, cell):
        if text.startswith("A") or text in ("WLEN", "PCHB"):
            assert (number, y) == (68, bottom + 100), text


@pytest.mark.parametrize("w_wordline", [0.835, 4.205, 1.262, "1.26", None])
def test_decoder_refuses_sizes_past_its_bounds(kit, w_wordline):
    config = config_for(16, 16)
    config.sizes["w_wordline"] = w_wordline
    with pytest.raises(DrawError, match="5 nm grid within"):
        RowDecoderLayout(kit, config)


def test_decoder_width_grows_with_the_wordline_driver(kit):
    widths = [drawn(kit, 16, w)[1].width for w in (0.84, 1.26, 2.1, 4.2)]
    print(f"  widths {widths} nm")
    assert widths == sorted(widths)


def test_decoder_schematic_is_the_netlisters(kit):
    config = config_for(16, 16)
    decoder = RowDecoderLayout(kit, config).decoder
    assert isinstance(decoder, RowDecoder)
    assert decoder.spice().count("\nX") == 232
