#!/usr/bin/env python3
"""SAE time against replica cell count, at the three corners"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.cells.replica import Replica  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.netlister import REPLICA_LOAD, macro_netlist, periphery_cells  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, compose, run  # noqa: E402

COUNTS = (12, 24, 36, 48)
MO_NODES = " ".join(f"xdut.mo{bit}" for bit in range(16))

# Times of the first read, appended to the margin bench
TIMES = f"""
setplot tran1
meas tran en_edge when v(en)=half rise=1 from=19n
meas tran sae_edge when v(xdut.sae)=half rise=1 from=20n
let slowest = 0
let bit = 0
foreach node {MO_NODES}
  let level = tran2.thresholds[bit]
  meas tran crossing when v($node)=$&level fall=1 from=20n
  let slowest = max(slowest, crossing)
  let bit = bit + 1
end
let sae_ns = (sae_edge - en_edge)*1e9
let cross_ns = (slowest - en_edge)*1e9
print sae_ns cross_ns
"""


def netlist(config, kit, cells):
    """The macro with a replica column of the given cell count and the configured pull-downs."""
    text = macro_netlist(config, kit)
    normal = periphery_cells(config, kit)["replica"]
    study = Replica(kit, config.sizes, config.columns, normal.decoder_inputs, cells)
    if cells != normal.length:
        text = text.replace(normal.spice(), study.spice())
    return text


def one(config, kit, bench, cells, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rom16x16.spice"
    path.write_text(netlist(config, kit, cells))
    deck = compose(bench.replace(".endc", TIMES + ".endc"), CORNERS[corner], [path])
    figures = run(deck, folder / "run", ["sae_ns", "cross_ns", "sense_margin_mv"])
    print(f"  {corner:8} {cells:3} cells: SAE {figures['sae_ns']:.3f} ns, slowest crossing "
          f"{figures['cross_ns']:.3f} ns, margin {figures['sense_margin_mv']:.1f} mV", flush=True)
    return corner, cells, figures


def report(rows, commit, command):
    lines = [
        "# SAE time against replica cell count",
        "",
        f"Written by doc/studies/replica_sweep.py at commit {commit}, with `{command}`.",
        "",
        "Each run reads word 0 (0xFFFF) with the margin bench on the macro's schematic, with the replica column",
        f"drawn with the given number of contacted cells ({REPLICA_LOAD * 4} in the design) and the configured pull-down cells on the",
        "replica wordline. SAE and the slowest crossing are timed from EN at 50%. The slowest crossing is the last",
        "time that a mux output falls through its own slice's threshold, which the same run measures. Lead is the",
        "crossing time less the SAE time, so a positive lead means that SAE fires before the slowest mux output has",
        "crossed. The margin is the margin bench's figure, without mismatch.",
        "",
        "| Corner | Replica cells | SAE (ns) | Slowest crossing (ns) | Lead (ps) | Margin (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, cells, figures in rows:
        lead = (figures["cross_ns"] - figures["sae_ns"]) * 1e3
        lines.append(f"| {corner} | {cells} | {figures['sae_ns']:.3f} | {figures['cross_ns']:.3f} | {lead:.0f} | "
                     f"{figures['sense_margin_mv']:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/studies/replica_sweep"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/replica_sweep.md"))
    args = parser.parse_args()

    config = load_config(ROOT / "designs/rom16x16.toml")
    kit = load_kit()
    bench = (ROOT / "benches/margin.sp").read_text()
    jobs = [(cells, corner) for corner in CORNERS for cells in COUNTS]
    print(f"{len(jobs)} runs of the margin bench, about 40 s each on one core, on {args.workers} workers")

    # Run every count at every corner
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(one, config, kit, bench, cells, corner, Path(args.out) / f"{corner}_{cells}")
                   for cells, corner in jobs]
        rows = [future.result() for future in futures]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    command = "python3 doc/studies/replica_sweep.py " + " ".join(sys.argv[1:])
    Path(args.report).write_text(report(rows, commit, command.strip()))
    print(f"wrote {args.report}")


if __name__ == "__main__":
    main()
