"""What the read, pattern and leak benches measure, on stand-ins of known behaviour"""

import sys
from pathlib import Path

import pytest

from ocaromsizer.rom.image import read_image
from ocaromsizer.spice.runner import CORNERS, SpiceError, compose, run
from stubs import output_stub, supply_stub

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import make_pattern  # noqa: E402

TT = CORNERS["tt"]


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def run_on_stub(tmp_path, name, stub, expect):
    path = tmp_path / "stub.spice"
    path.write_text(stub)
    return run(compose(bench(name), TT, [path]), tmp_path / name, expect)


def read_waveforms(rise, fall):
    """Every Q rises 30 ns plus its own delay and falls 40 ns plus its own delay."""
    return {bit: [(30 + rise[bit], 1), (40 + fall[bit], 0)] for bit in range(16)}


@pytest.mark.parametrize("slow_rise,slow_fall,expected", [(1.9, 1.2, 1.925), (1.0, 2.3, 2.325)])
def test_read_takes_the_worst_bit_and_edge(tmp_path, slow_rise, slow_fall, expected):
    rise = [0.8] * 16
    fall = [0.7] * 16
    rise[3], fall[11] = slow_rise, slow_fall
    figures = run_on_stub(tmp_path, "read", output_stub(read_waveforms(rise, fall)), ["access_ns"])
    print(f"  access_ns = {figures['access_ns']:.4f}, expected {expected}")
    assert figures["access_ns"] == pytest.approx(expected, abs=0.005)


def test_read_fails_when_a_bit_never_changes(tmp_path):
    waveforms = read_waveforms([0.8] * 16, [0.7] * 16)
    waveforms[5] = []
    with pytest.raises(SpiceError):
        run_on_stub(tmp_path, "read", output_stub(waveforms), ["access_ns"])


def pattern_waveforms(image, swap=None):
    waveforms = {bit: [] for bit in range(16)}
    for index, word in enumerate(make_pattern.ORDER):
        time = make_pattern.FIRST + index * make_pattern.CYCLE + 1.5
        for bit in range(16):
            source = swap.get(bit, bit) if swap else bit
            waveforms[bit].append((time, image[word] >> source & 1))
    return waveforms


def test_pattern_deck_is_written_from_the_image():
    image = read_image(make_pattern.IMAGE, 16, 16)
    assert bench("pattern") == make_pattern.deck(image)
    assert sorted(make_pattern.ORDER) == list(range(16))
    assert make_pattern.ORDER.index(12) == make_pattern.ORDER.index(0) + 1


def test_pattern_counts_no_error_on_the_image(tmp_path):
    image = read_image(make_pattern.IMAGE, 16, 16)
    figures = run_on_stub(tmp_path, "pattern", output_stub(pattern_waveforms(image)), ["errors"])
    assert figures["errors"] == 0


def test_pattern_counts_each_wrong_bit(tmp_path):
    image = read_image(make_pattern.IMAGE, 16, 16)
    swap = {2: 9, 9: 2}
    expected = 2 * sum((word >> 2 & 1) != (word >> 9 & 1) for word in image)
    figures = run_on_stub(tmp_path, "pattern", output_stub(pattern_waveforms(image, swap)), ["errors"])
    print(f"  errors = {figures['errors']:g}, expected {expected}")
    assert expected > 0 and figures["errors"] == expected


@pytest.mark.parametrize("ohms,expected", [(1.8e9, 1.0), (0.9e9, 2.0)])
def test_leak_reads_the_supply_current_in_nanoamperes(tmp_path, ohms, expected):
    figures = run_on_stub(tmp_path, "leak", supply_stub(ohms), ["pd_na"])
    assert figures["pd_na"] == pytest.approx(expected, rel=0.01)
