#!/usr/bin/env python3
"""Wake timing: EN before, at and after PD's release, with mismatch samples"""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.spice.runner import CORNERS, STUDY_CORNERS, SpiceError, compose, run  # noqa: E402

OFFSETS = (-1.0, 0.0, 1.0)
WORDS = {0: 0xFFFF, 15: 0x0000}
STUDY = ("ss_hot", "ss_cold")
SEEDS = range(1, 9)
RELEASE = 45.0

DECK = """rom16x16 wake study: read word {before}, power down, wake with EN {offset:+g} ns from PD's release and read word {word}
Vdd vdd 0 pwl(0 0 1n {{vdd}})
Vpd pd 0 pwl(0 0 25n 0 25.05n {{vdd}} 44.975n {{vdd}} 45.025n 0)
Ven en 0 pwl(0 0 20n 0 20.05n {{vdd}} 22n {{vdd}} 22.05n 0 {en:g}n 0 {en_top:g}n {{vdd}} {en_end:g}n {{vdd}} {en_low:g}n 0)
{address}
Xdut a0 a1 a2 a3 en pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rom16x16
{loads}
.control
tran 20p 60n
let half = 0.5*v(vdd)[length(v(vdd))-1]
compose expected values {expected}

* the capture after the release, and no second one
meas tran capture when v(xdut.sae)=half rise=1 from=40n
let quiet_from = capture + 1.5e-9
meas tran later max v(xdut.sae) from=$&quiet_from to=60n
let extra_reads = later gt half
let capture_ns = capture*1e9 - 45

* bits wrong 10 ns after the release, and stale highs on bits that must stay low
let errors = 0
let last = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level find v(q$bit) at=55n
  meas tran highest max v(q$bit) from=45n to=60n
  let errors = errors + abs((level gt half) - expected[$bit])
  let errors = errors + ((expected[$bit] = 0) and (highest gt half))
  if expected[$bit] = 1
    meas tran valid when v(q$bit)=half rise=last from=45n
    let last = max(last, valid)
  end
end
let wake_ns = (last gt 0)*(last*1e9 - 45)
print capture_ns wake_ns errors extra_reads
.endc
.end
"""


def deck(word, offset):
    before = 15 if word == 0 else 0
    en = RELEASE + offset - 0.025
    level = "{vdd}"
    lines = []
    for bit in range(4):
        start = level if before >> bit & 1 else "0"
        end = level if word >> bit & 1 else "0"
        lines.append(f"Va{bit} a{bit} 0 pwl(0 {start} 30n {start} 30.05n {end})")
    loads = "\n".join(f"C{bit} q{bit} 0 20f" for bit in range(16))
    expected = " ".join(str(WORDS[word] >> bit & 1) for bit in range(16))
    return DECK.format(before=before, offset=offset, word=word, en=en, en_top=en + 0.05, en_end=en + 2.0,
                       en_low=en + 2.05, address="\n".join(lines), loads=loads, expected=expected)


def one(netlist, corner, word, offset, seed, folder):
    try:
        figures = run(compose(deck(word, offset), corner, [netlist], seed=seed), folder,
                      ["capture_ns", "wake_ns", "errors", "extra_reads"])
    except SpiceError as error:
        print(f"  {corner.name} word {word} EN {offset:+g} ns seed {seed}: failed, {error}", flush=True)
        return corner.name, word, offset, seed, None
    print(f"  {corner.name} word {word} EN {offset:+g} ns seed {seed}: capture {figures['capture_ns']:.3f} ns, "
          f"wake {figures['wake_ns']:.3f} ns, {figures['errors']:g} errors", flush=True)
    return corner.name, word, offset, seed, figures


def summary(rows, commit, command):
    lines = [
        "# Wake timing with EN before, at and after PD's release",
        "",
        f"Written by doc/studies/wake_timing.py at commit {commit}, with `{command}`.",
        "",
        "Each run powers the schematic macro up, reads the other corner word, holds PD high from 25 ns to 45 ns",
        "(VDDI falls to about 0 V), and releases PD at 45 ns with EN rising 1 ns before, at or 1 ns after the",
        "release, with the address of the word read. The kit's mismatch models are drawn with seeds 1 to 8.",
        "Capture is the first SAE edge after the release, wake is the last Q to rise (word 0 only, because word 15",
        "leaves every Q low), both from the release. Errors count the bits wrong 10 ns after the release and any bit",
        "of word 15 that rose after the release. An extra read is a second SAE pulse after the capture.",
        "",
        "| Corner | Word | EN from release (ns) | Runs | Failed runs | Capture, worst (ns) | Wake, worst (ns) | "
        "Errors | Extra reads |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in STUDY:
        for word in WORDS:
            for offset in OFFSETS:
                group = [row for row in rows if row[:3] == (corner, word, offset)]
                done = [row[4] for row in group if row[4] is not None]
                capture = max((f["capture_ns"] for f in done), default=float("nan"))
                wake = max((f["wake_ns"] for f in done), default=float("nan")) if word == 0 else None
                lines.append(
                    f"| {corner} | {word} | {offset:+g} | {len(group)} | {len(group) - len(done)} | {capture:.3f} | "
                    f"{'-' if wake is None else f'{wake:.3f}'} | {sum(f['errors'] for f in done):g} | "
                    f"{sum(f['extra_reads'] for f in done):g} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlist", default=str(ROOT / "build/spice/rom16x16.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/wake_timing"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/wake_timing.md"))
    args = parser.parse_args()

    # Copy the netlist, so that a rebuild during the runs cannot change it
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "rom16x16.spice"
    shutil.copyfile(args.netlist, netlist)

    corners = {**CORNERS, **STUDY_CORNERS}
    jobs = [(corners[name], word, offset, seed) for name in STUDY for word in WORDS for offset in OFFSETS
            for seed in SEEDS]
    print(f"{len(jobs)} runs, about 40 s each on one core, on {args.workers} workers")
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(one, netlist.resolve(), corner, word, offset, seed,
                               out / f"{corner.name}_w{word}_en{offset:+g}_s{seed}")
                   for corner, word, offset, seed in jobs]
        rows = [future.result() for future in futures]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    command = ("python3 doc/studies/wake_timing.py " + " ".join(sys.argv[1:])).strip()
    Path(args.report).write_text(summary(rows, commit, command))
    print(f"wrote {args.report}")
    if any(row[4] is None for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
