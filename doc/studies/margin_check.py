#!/usr/bin/env python3
"""Margin method against a second simulation: SAE advanced until a bit of word 0 flips"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.spice.runner import CORNERS, compose, run  # noqa: E402

TOLERANCE_MV = 20.0
STEPS = 9

# Fire SAE early by forcing the replica detector's output high through a switch
FORCE = """
Sdet xdut.det force gate 0 detector_force
Vforce force 0 {{vdd}}
Vgate gate 0 pwl(0 0 {start:.4f}n 0 {on:.4f}n 1 {stop:.4f}n 1 {off:.4f}n 0)
.model detector_force sw vt=0.5 vh=0.1 ron=10 roff=1e12
"""

# Word 0's bits after the first read, and the margins at SAE and at the column select's fall
CHECKS = """
setplot tran1
let wrong = 0
let at_select = 10
let first_least = 10
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran held find v(q$bit) at=28.9n
  let wrong = wrong + (held lt half)
  meas tran closing find v(xdut.mo$bit) when v(xdut.cs0)=half fall=1 from=20n
  let at_select = min(at_select, tran2.thresholds[$bit] - closing)
  let first_least = min(first_least, tran2.thresholds[$bit] - falling[$bit])
end
meas tran sae_edge when v(xdut.sae)=half rise=1 from=20n
let word0_margin_mv = first_least*1e3
let select_margin_mv = at_select*1e3
let sae_ns = sae_edge*1e9
print wrong word0_margin_mv select_margin_mv sae_ns
"""


def probe(bench, corner, netlist, start, folder):
    forced = bench.replace("\n.control", FORCE.format(start=start, on=start + 0.01, stop=start + 1.0,
                                                      off=start + 1.01) + ".control")
    deck = compose(forced.replace("\n.endc", CHECKS + ".endc"), corner, [netlist])
    figures = run(deck, folder, ["wrong", "word0_margin_mv", "select_margin_mv", "sae_ns"])
    print(f"  force at {start:.4f} ns: SAE {figures['sae_ns']:.4f} ns, {figures['wrong']:g} bits wrong, "
          f"margin at SAE {figures['word0_margin_mv']:.1f} mV, at the column select {figures['select_margin_mv']:.1f} mV",
          flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--netlist", default=str(ROOT / "build/spice/rom16x16.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/margin_check"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/margin_check.md"))
    args = parser.parse_args()

    corner = CORNERS[args.corner]
    bench = (ROOT / "benches/margin.sp").read_text()
    # Copy the netlist, so that a rebuild during the runs cannot change it
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = (out / "rom16x16.spice").resolve()
    shutil.copyfile(args.netlist, netlist)
    print(f"{STEPS + 2} runs of the margin bench, about 40 s each on one core, one after another")

    # Bracket the flip: forcing as the read starts fires SAE before any input moves
    early, late = 20.8, 21.3
    rows = {early: probe(bench, corner, netlist, early, out / "early"),
            late: probe(bench, corner, netlist, late, out / "late")}
    if not rows[early]["wrong"] or rows[late]["wrong"]:
        sys.exit("the forced detector does not bracket a flip of word 0")

    # Halve the bracket
    for step in range(STEPS):
        middle = round((early + late) / 2, 4)
        rows[middle] = probe(bench, corner, netlist, middle, out / f"step{step}")
        if rows[middle]["wrong"]:
            early = middle
        else:
            late = middle

    failing, passing = rows[early], rows[late]
    agrees = abs(passing["word0_margin_mv"]) <= TOLERANCE_MV
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    command = ("python3 doc/studies/margin_check.py " + " ".join(sys.argv[1:])).strip()
    lines = [
        "# Margin method against advancing SAE",
        "",
        f"Written by doc/studies/margin_check.py at commit {commit}, with `{command}`, at {corner.name} without mismatch.",
        "",
        "Each run is the margin bench with the replica detector's output forced high through a switch from a",
        "given time in the read of word 0, so SAE, the wordline's fall and the column select's fall all come",
        "earlier, as with a faster replica. Halving the forcing time finds the latest SAE edge at which a bit of",
        "word 0 still reads wrong. The margin at SAE is the bench's own figure for word 0 (threshold less the",
        "sense input at the SAE edge, least over the sixteen bits). The margin at the column select is the same",
        "distance taken when the selected column select falls, which is when each sense input stops moving.",
        "",
        "| Forcing time (ns) | SAE edge (ns) | Bits wrong | Margin at SAE (mV) | Margin at the column select (mV) |",
        "|---|---|---|---|---|",
    ]
    for start in sorted(rows):
        figures = rows[start]
        lines.append(f"| {start:.4f} | {figures['sae_ns']:.4f} | {figures['wrong']:g} | "
                     f"{figures['word0_margin_mv']:.1f} | {figures['select_margin_mv']:.1f} |")
    lines += [
        "",
        f"The last failing and first passing SAE edges are {failing['sae_ns']:.4f} ns and {passing['sae_ns']:.4f} ns.",
        f"At the first passing edge the margin at SAE is {passing['word0_margin_mv']:.1f} mV and the margin at the",
        f"column select is {passing['select_margin_mv']:.1f} mV. The method must put the flip where the margin at",
        f"SAE reaches zero within {TOLERANCE_MV:g} mV, and it {'does' if agrees else 'does not'}.",
    ]
    Path(args.report).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.report}")
    sys.exit(0 if agrees else 1)


if __name__ == "__main__":
    main()
