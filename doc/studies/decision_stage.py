#!/usr/bin/env python3
"""Decision stage of the sense slice: threshold and margin against the length of the DB-side nfet"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.cells import sense  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.netlister import macro_netlist  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, STUDY_CORNERS, SpiceError, compose, run  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from margin_cold import lengthen_cycle  # noqa: E402

LENGTHS = (1.0, 1.5, 2.0)
ALL_CORNERS = {**CORNERS, **STUDY_CORNERS}

# Range of the sixteen thresholds from the first read's state, appended to the margin bench
RANGE = """
if found eq 1
  let lowest_threshold_mv = vecmin(threshold_a)*1e3
  let highest_threshold_mv = vecmax(threshold_a)*1e3
  print lowest_threshold_mv highest_threshold_mv
end
"""
FIGURES = ["sense_margin_mv", "falling_margin_mv", "steady_margin_mv", "lowest_threshold_mv",
           "highest_threshold_mv"]


def netlist(config, kit, length):
    """The macro with the DB-side nfet of every slice at the given length"""
    kept = sense.REF_LENGTH
    sense.REF_LENGTH = length
    try:
        return macro_netlist(config, kit)
    finally:
        sense.REF_LENGTH = kept


def one(text, bench, length, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rom16x16.spice"
    path.write_text(text)
    if corner in STUDY_CORNERS:
        bench = lengthen_cycle(bench)
    deck = compose(bench.replace("\n.endc", RANGE + ".endc", 1), ALL_CORNERS[corner], [path])
    try:
        figures = run(deck, folder / "run", FIGURES)
    except SpiceError as error:
        log = folder / "run" / "run.log"
        errors = [line.strip() for line in log.read_text().splitlines() if line.startswith("error:")] if log.is_file() else []
        if not errors:
            raise
        print(f"  {corner:8} {length:.1f} um: {len(errors)} searches failed", flush=True)
        return corner, length, {"failed": errors}
    print(f"  {corner:8} {length:.1f} um: thresholds {figures['lowest_threshold_mv']:.0f} to "
          f"{figures['highest_threshold_mv']:.0f} mV, margin {figures['sense_margin_mv']:.1f} mV", flush=True)
    return corner, length, figures


def report(rows, commit, command):
    lines = [
        "# Decision stage of the sense slice",
        "",
        f"Written by doc/studies/decision_stage.py at commit {commit}, with `{command}`.",
        "",
        "The slice decides in a regenerative pair at SAE's rising edge: the D side pulls down through the",
        "sense node SN in series with DB's gate, the DB side through one long nfet on D's gate. The length of",
        f"that nfet sets the mux output level at which the slice changes its result. The design uses {sense.REF_LENGTH:g} um.",
        "Each run is the margin bench on the macro's schematic without mismatch, with every slice's DB-side",
        "nfet at the given length. The thresholds are the sixteen slices' levels from the first read's state,",
        "and the margins are the bench's figures; at ss, 1.62 V, -40 C the bench's slow cycle is lengthened",
        "as in the study Sense margin at ss, 1.62 V, -40 C. A run whose threshold lies outside the bench's bracket",
        "(20% to 70% of the supply) gives no figure; its searches are counted instead.",
        "",
        "| Corner | Length (um) | Thresholds (mV) | Word 0 margin (mV) | Word 15 margin (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner, length, figures in rows:
        if "failed" in figures:
            lines.append(f"| {corner} | {length:g} | outside the bracket ({len(figures['failed'])} searches failed) | - | - |")
            continue
        lines.append(f"| {corner} | {length:g} | {figures['lowest_threshold_mv']:.0f} to "
                     f"{figures['highest_threshold_mv']:.0f} | {figures['falling_margin_mv']:.1f} | "
                     f"{figures['steady_margin_mv']:.1f} |")
    lines += [
        "",
        "## Earlier attempts",
        "",
        "Two other decision stages were tried before this one, in prototype runs whose scripts were not kept;",
        "the figures below are as they were noted from those runs, at tt without mismatch, with the bench",
        "stepping at 10 ps.",
        "",
        "- A race of SN against SAE, each pulling one of two cross-coupled nodes down: the bench gave word 0",
        "  735 mV where a series source at the input flipped the bit at 331 mV, because SN still moved the",
        "  race after SAE's edge.",
        "- A StrongARM pair with the mux output itself on the input nfet's gate: word 0 agreed (982 against",
        "  974 mV), but word 15 gave about 800 mV against 611 mV and, with SAE forced 30 ps after the",
        "  slowest crossing, 583 against 946 mV, since SAE's edge kicks the floating mux output by about",
        "  150 mV through the input gate.",
        "",
        "The SN-input pair keeps the kick off the mux output behind the sense inverter.",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/studies/decision_stage"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/decision_stage.md"))
    args = parser.parse_args()

    config = load_config(ROOT / "designs/rom16x16.toml")
    kit = load_kit()
    bench = (ROOT / "benches/margin.sp").read_text()
    texts = {length: netlist(config, kit, length) for length in LENGTHS}
    jobs = [(length, corner) for corner in ALL_CORNERS for length in LENGTHS]
    print(f"{len(jobs)} runs of the margin bench on {args.workers} workers")

    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(one, texts[length], bench, length, corner,
                               Path(args.out) / f"{corner}_{length:g}") for length, corner in jobs]
        rows = [future.result() for future in futures]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    command = "python3 doc/studies/decision_stage.py " + " ".join(sys.argv[1:])
    Path(args.report).write_text(report(rows, commit, command.strip()))
    print(f"wrote {args.report}")


if __name__ == "__main__":
    main()
