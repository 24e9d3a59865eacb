"""Margin method check: the margin bench's figure against the series offset that flips the worst bit"""

import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.netlister import macro_netlist
from ocaromsizer.spice.runner import SpiceError

from margin_method import (BENCH, TOLERANCE_MV, Forcing, agrees, bench_figures, bench_step, cut_sae,
                           flip_offset, offset_deck, split_input)

ROOT = Path(__file__).resolve().parent.parent
LATE = ROOT / "tests/cases/margin_late.patch"

# SAE as the design fires it, and forced this many ps after the worst falling bit's crossing
TIMINGS = {"own": None, "sae_10ps": 10.0, "sae_30ps": 30.0}
WORDS = {"word0": True, "word15": False}
CASES = [f"{timing}-{word}" for timing in TIMINGS for word in WORDS]

# Cases where the offset and the bench disagree, each kept as a listed miss. Word 0 agrees at the
# design's own timing, where the input moves slowly at SAE. With SAE forced close to the crossing,
# the falling input still moves fast while the pair regenerates, and the bit stands a larger offset
# than the held-input threshold gives. Word 15's offset is 50 to 53 mV below the bench's figure at
# every timing; the offset run shifts the input through the precharge too, where the bench holds a
# level, and no run has isolated which of the two the slice follows.
MISSES = {
    "own-word15": "miss:margin_method_own_word15",
    "sae_10ps-word0": "miss:margin_method_sae_10ps_word0",
    "sae_10ps-word15": "miss:margin_method_sae_10ps_word15",
    "sae_30ps-word0": "miss:margin_method_sae_30ps_word0",
    "sae_30ps-word15": "miss:margin_method_sae_30ps_word15",
}


def case_param(case):
    if case in MISSES:
        return pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case]))
    return case


@pytest.fixture(scope="module")
def netlist():
    return macro_netlist(load_config(ROOT / "designs/rom16x16.toml"), load_kit())


@pytest.fixture(scope="module")
def late_bench(tmp_path_factory):
    """A copy of the bench with the planted bug applied"""
    folder = tmp_path_factory.mktemp("late")
    copy = folder / "margin.sp"
    copy.write_text(BENCH.read_text())
    result = subprocess.run(["patch", "-s", str(copy), str(LATE)], capture_output=True, text=True)
    if result.returncode:
        raise SpiceError(f"the planted patch does not apply: {result.stdout}{result.stderr}")
    return copy.read_text()


@pytest.fixture(scope="module")
def runs(netlist, late_bench, tmp_path_factory):
    """Every bench and offset run of the check, two at a time"""
    root = tmp_path_factory.mktemp("method")
    with ThreadPoolExecutor(2) as pool:
        own = pool.submit(bench_figures, netlist, root / "own")
        late = pool.submit(bench_figures, netlist, root / "late", None, late_bench)
        own = own.result()
        forcings = {timing: None if delay is None else Forcing(
            own["crossing_ps"] + delay, own["sae_rise_ps"], own["sae_fall_ps"], own["sae_end_ps"],
            own["first_ns"], own["cycle_ns"]) for timing, delay in TIMINGS.items()}
        benches = {timing: pool.submit(bench_figures, netlist, root / timing, forcing)
                   for timing, forcing in forcings.items() if forcing}
        benches = {"own": own, **{timing: job.result() for timing, job in benches.items()}}
        flips = {}
        for timing, figures in benches.items():
            for word, falling in WORDS.items():
                bit = int(figures["falling_bit" if falling else "steady_bit"])
                flips[f"{timing}-{word}"] = pool.submit(flip_offset, netlist, root / f"{timing}-{word}", bit,
                                                        falling, forcings[timing])
        late = late.result()
        late_bit = int(late["falling_bit"])
        if late_bit == int(own["falling_bit"]):
            late_flip = flips["own-word0"]
        else:
            late_flip = pool.submit(flip_offset, netlist, root / "late-word0", late_bit, True)
        flips = {case: job.result() for case, job in flips.items()}
        return {"benches": benches, "flips": flips, "late": late, "late_flip": late_flip.result()}


def margin_of(figures, falling):
    return figures["falling_margin_mv" if falling else "steady_margin_mv"]


@pytest.mark.parametrize("case", [case_param(case) for case in CASES])
def test_offset_agrees_with_the_bench(runs, case):
    timing, word = case.split("-")
    figures = runs["benches"][timing]
    margin = margin_of(figures, WORDS[word])
    offset, bracketed = runs["flips"][case]
    print(f"{case}: bench {margin:.1f} mV, offset {offset:.1f} mV, SAE edge {figures['sae_edge_ps']:.1f} ps, "
          f"worst crossing {figures['crossing_ps']:.1f} ps")
    assert bracketed, f"{case}: the offset bracket did not hold the flip"
    assert agrees(offset, margin), f"{case}: offset {offset:.1f} mV against the bench's {margin:.1f} mV"


# With the divided wordlines and the replica on them, SAE fires about 130 ps after the worst crossing at tt and
# the falling input has settled within a few mV of VSS, so a bench that reads it 100 ps late sees the same level
@pytest.mark.xfail(strict=True, reason="miss:margin_method_late_bench")
def test_a_bench_that_measures_late_fails_the_check(runs):
    offset, bracketed = runs["late_flip"]
    margin = runs["late"]["falling_margin_mv"]
    print(f"late bench: {margin:.1f} mV, offset {offset:.1f} mV")
    assert bracketed
    assert not agrees(offset, margin), f"the late bench's {margin:.1f} mV agrees with the offset {offset:.1f} mV"


def test_agreement_just_inside_and_past_the_tolerance():
    assert agrees(100.0, 100.0 + TOLERANCE_MV - 0.1)
    assert agrees(100.0 + TOLERANCE_MV - 0.1, 100.0)
    assert not agrees(100.0, 100.0 + TOLERANCE_MV + 0.1)
    assert not agrees(100.0 + TOLERANCE_MV + 0.1, 100.0)


def test_a_garbled_figure_is_refused():
    with pytest.raises(SpiceError):
        agrees(float("nan"), 100.0)
    with pytest.raises(SpiceError):
        agrees(100.0, "100")


def test_the_offset_runs_take_the_bench_step():
    step = bench_step(BENCH.read_text())
    assert f"tran {step} $&taken" in offset_deck(3, True)
    with pytest.raises(SpiceError):
        bench_step("* no transient\n.end\n")


def test_a_netlist_without_the_lines_to_rewire_is_refused(netlist):
    with pytest.raises(SpiceError):
        cut_sae(netlist.replace("Xcontrol EN PD DET SAE", "Xcontrol EN PD DET SAX"))
    with pytest.raises(SpiceError):
        split_input(netlist.replace("Xsense4 MO4", "Xsense4 MOX"), 4)
    assert "Xsense4 MOS4 " in split_input(netlist, 4)


def test_a_forced_pulse_that_ends_before_it_rises_is_refused():
    with pytest.raises(SpiceError):
        Forcing(500.0, 40.0, 40.0, 480.0, 8.8, 3.0).source()


def test_the_planted_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in LATE.read_text().splitlines()[0].lower()
