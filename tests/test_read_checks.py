"""The macro's read path at tt, against a stage-delay sum, a one-device run and a swapped copy"""

import re
from pathlib import Path

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.estimate import CONSTANTS_DECK, Constants, access_estimate, header_deck, within
from ocaromsizer.rom.image import read_image
from ocaromsizer.rom.netlister import macro_netlist, periphery_cells
from ocaromsizer.spice.runner import CORNERS, compose, run

ROOT = Path(__file__).resolve().parent.parent
TT = CORNERS["tt"]
TOLERANCE = 0.30


@pytest.fixture(scope="module")
def design():
    return load_config(ROOT / "designs/rom16x16.toml")


@pytest.fixture(scope="module")
def netlist(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("macro") / "rom16x16.spice"
    path.write_text(macro_netlist(design, load_kit()))
    return path


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def test_access_time_against_the_stage_sum(netlist, tmp_path):
    constants = Constants.from_figures(TT.vdd, run(compose(CONSTANTS_DECK, TT), tmp_path / "constants"))
    rows, estimate = access_estimate(netlist.read_text(), "rom16x16", constants)
    for net, edge, delay, time in rows:
        print(f"  {net:16} {edge:4} {delay * 1000:6.1f} ps  {time:6.3f} ns")
    access = run(compose(bench("read"), TT, [netlist]), tmp_path / "read", ["access_ns"])["access_ns"]
    difference = within(access, estimate, TOLERANCE)
    print(f"  read bench {access:.3f} ns, stage sum {estimate:.3f} ns, {difference:+.1%}")


def test_leakage_against_the_header_off_current(design, netlist, tmp_path):
    header = periphery_cells(design, load_kit())["header"]
    finger = design.sizes["w_header"] / header.fingers
    deck = header_deck(finger, design.sizes["l_header"], header.fingers)
    off = run(compose(deck, TT), tmp_path / "header", ["header_na"])["header_na"]
    leak = run(compose(bench("leak"), TT, [netlist]), tmp_path / "leak", ["pd_na"])["pd_na"]
    difference = within(leak, off, TOLERANCE)
    print(f"  leak bench {leak:.3f} nA, header off-current {off:.3f} nA, {difference:+.1%}")


def test_pattern_finds_two_swapped_q_bits(netlist, tmp_path):
    # Deliberate test bug: Q[0] and Q[1] are swapped in a copy of the macro netlist
    text = netlist.read_text()
    text = re.sub(r"^(Xsense0 .*) Q\[0\]", r"\1 Q[X]", text, flags=re.M)
    text = re.sub(r"^(Xsense1 .*) Q\[1\]", r"\1 Q[0]", text, flags=re.M)
    text = text.replace(" Q[X] ", " Q[1] ")
    assert text != netlist.read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)

    image = read_image(ROOT / "tests/cases/rom16x16_ci.hex", 16, 16)
    expected = 2 * sum((word & 1) != (word >> 1 & 1) for word in image)
    errors = run(compose(bench("pattern"), TT, [swapped]), tmp_path / "pattern", ["errors"])["errors"]
    print(f"  errors = {errors:g}, {expected} bits differ between Q[0] and Q[1] over the image")
    assert errors == expected
