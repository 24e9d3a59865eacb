#!/usr/bin/env python3
"""SAE time against replica cell count, at the three corners"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.cells.replica import Replica  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.netlister import macro_netlist, periphery_cells  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, compose, run  # noqa: E402

COUNTS = (12, 24, 36, 48)
BIT_LIST = " ".join(str(bit) for bit in range(16))
FIGURES = ["rwl_ns", "det_ns", "sae_ns", "cross_ns", "sense_margin_mv"]

# Edges of the first read, appended after the margin bench's own figures
TIMES = f"""
* Time the first read's edges from EN at 50%
if found eq 1
  meas tran en_edge when v(en)=half rise=1 from=$&tfirst
  meas tran rwl_edge when v(xdut.xreplica.rwl)=half rise=1 from=$&tfirst
  meas tran det_edge when v(xdut.det)=half rise=1 from=$&tfirst
  meas tran sae_edge when v(xdut.sae)=half rise=1 from=$&tfirst

  * Find the last input through its own threshold
  let slowest = 0
  foreach bit {BIT_LIST}
    let own_level = threshold_a[$bit]
    meas tran crossing when v(xdut.mo$bit)=$&own_level fall=1 from=$&tfirst
    if crossing gt slowest
      let slowest = crossing
    end
  end

  * Refuse an edge that belongs to the second read
  if (slowest gt t2) or (sae_edge gt t2) or (det_edge gt t2)
    echo "error: an edge of the first read came after the second read's start"
  end

  let rwl_ns = (rwl_edge - en_edge)*1e9
  let det_ns = (det_edge - en_edge)*1e9
  let sae_ns = (sae_edge - en_edge)*1e9
  let cross_ns = (slowest - en_edge)*1e9
  print rwl_ns det_ns sae_ns cross_ns
end
"""


def netlist(config, kit, cells):
    """The macro with a replica column of the given cell count and the configured pull-downs."""
    text = macro_netlist(config, kit)
    normal = periphery_cells(config, kit)["replica"]
    study = Replica(kit, config.sizes, config.columns, normal.decoder_inputs, cells)
    if cells != normal.length:
        text = text.replace(normal.spice(), study.spice())
    return text


def derived(figures):
    """Lead, T_rbl, chain, data path and chain lead, in ps"""
    rwl, det, sae, cross = (figures[name] * 1e3 for name in FIGURES[:4])
    return {
        "lead": cross - sae,
        "t_rbl": det - rwl,
        "chain": sae - det,
        "data": cross - rwl,
        "chain_lead": (cross - rwl) - (sae - det),
    }


def one(config, kit, bench, cells, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rom16x16.spice"
    path.write_text(netlist(config, kit, cells))
    deck = compose(bench.replace(".endc", TIMES + ".endc"), CORNERS[corner], [path])
    started = time.monotonic()
    figures = run(deck, folder / "run", FIGURES)
    seconds = time.monotonic() - started
    parts = derived(figures)
    print(f"  {corner:8} {cells:3} cells in {seconds:.0f} s: SAE {figures['sae_ns']:.3f} ns, slowest crossing "
          f"{figures['cross_ns']:.3f} ns, lead {parts['lead']:.1f} ps, T_rbl {parts['t_rbl']:.1f} ps, "
          f"chain lead {parts['chain_lead']:.1f} ps, margin {figures['sense_margin_mv']:.1f} mV", flush=True)
    return corner, cells, figures


def review(rows, design, quarter):
    """The design review's two replica conditions, at each corner"""
    by_run = {(corner, cells): derived(figures) for corner, cells, figures in rows}
    sentences = []
    for corner in CORNERS:
        if (corner, design) not in by_run:
            continue
        parts = by_run[(corner, design)]
        needed = -parts["lead"]
        rbl_holds = parts["t_rbl"] >= 4 / 3 * needed
        chain_holds = parts["chain_lead"] >= parts["t_rbl"] / 4
        sentence = (f"At {corner}, T_rbl is {parts['t_rbl']:.0f} ps against 4/3 of the needed {needed:.0f} ps "
                    f"({4 / 3 * needed:.0f} ps), so the first condition {'holds' if rbl_holds else 'does not hold'}, "
                    f"and the chain leads the data path by {parts['chain_lead']:.0f} ps against T_rbl/4 of "
                    f"{parts['t_rbl'] / 4:.0f} ps, so the second {'holds' if chain_holds else 'does not hold'}.")
        if (corner, quarter) in by_run:
            cut = 1 - by_run[(corner, quarter)]["t_rbl"] / parts["t_rbl"]
            lead = by_run[(corner, quarter)]["lead"]
            when = "before" if lead > 0 else "after"
            sentence += (f" The quarter replica's T_rbl is {by_run[(corner, quarter)]['t_rbl']:.0f} ps, "
                         f"{cut:.0%} below the design's rather than the 75% that both conditions assume, and it "
                         f"fires SAE {abs(lead):.0f} ps {when} the slowest crossing.")
        sentences.append(sentence)

    # Say whether a fault test could catch the quarter
    early = [corner for corner in CORNERS if (corner, quarter) in by_run and by_run[(corner, quarter)]["lead"] > 0]
    late = [corner for corner in CORNERS if (corner, quarter) in by_run and corner not in early]
    if late:
        sentences.append(f"The quarter replica fires SAE after the slowest crossing at {', '.join(late)}, so a "
                         f"fault test that relies on an early SAE would not catch it there.")
    if early:
        sentences.append(f"The quarter replica fires SAE before the slowest crossing at {', '.join(early)}.")
    return " ".join(sentences)


def provenance():
    """HEAD, and any uncommitted files under the folders that the runs read"""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "benches", "designs",
                             "ocaromsizer"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    changed = [line[3:] for line in status.splitlines()]
    if changed:
        return f"{commit} with uncommitted changes to {', '.join(changed)}"
    return commit


def report(rows, source, command, minutes, workers, step, design):
    quarter = design // 4
    lines = [
        "# SAE time against replica cell count",
        "",
        f"Written by doc/studies/replica_sweep.py at commit {source}, with `{command}`.",
        "",
        "Each run is the margin bench (benches/margin.sp, time step " + step + ") on the macro's schematic, without",
        "mismatch, with the replica column drawn with the given number of contacted cells and the configured",
        f"pull-down cells on the replica wordline. The design has {design} contacted cells and the quarter replica",
        f"{quarter}. Every time comes from the bench's first read (word 0, every mux output falls), and SAE and",
        "the slowest crossing are timed from EN at 50%. The slowest crossing is the last time that a mux",
        "output falls through its own slice's threshold from the first read's state (threshold_a of the same",
        "run). Lead is the slowest crossing less SAE, so a positive lead means that SAE fires before the slowest",
        "crossing. T_rbl runs from the replica wordline's 50% rise to the detector output's 50% rise, the chain",
        "from that detector edge to SAE's 50% rise, and the data path from the replica wordline's 50% rise to the",
        "slowest crossing. Chain lead is the data path less the chain. The margin is the bench's sense_margin_mv.",
        "",
        "| Corner | Replica cells | SAE (ns) | Slowest crossing (ns) | Lead (ps) | T_rbl (ps) | Chain (ps) "
        "| Data path (ps) | Chain lead (ps) | Margin (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, cells, figures in rows:
        parts = derived(figures)
        lines.append(f"| {corner} | {cells} | {figures['sae_ns']:.3f} | {figures['cross_ns']:.3f} | "
                     f"{parts['lead']:.0f} | {parts['t_rbl']:.0f} | {parts['chain']:.0f} | {parts['data']:.0f} | "
                     f"{parts['chain_lead']:.0f} | {figures['sense_margin_mv']:.0f} |")
    lines += [
        "",
        "## Review conditions",
        "",
        f"The design review asks, at every corner, that T_rbl be at least 4/3 of the lead that SAE needs after the "
        f"slowest crossing, and that the chain lead the data path by at least T_rbl/4. The needed lead is taken "
        f"here as the time by which the {design}-cell design fires SAE after the slowest crossing (the negated "
        f"lead). Note that the chain lead equals the lead plus T_rbl, so on one run the two conditions are the "
        f"same inequality. " + review(rows, design, quarter),
        "",
        f"The sweep of {len(rows)} runs took {minutes:.0f} minutes on {workers} "
        f"{'worker' if workers == 1 else 'workers'}, one core each.",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--counts", type=int, nargs="+", default=list(COUNTS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build/studies/replica_sweep"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/replica_sweep.md"))
    args = parser.parse_args()

    config = load_config(ROOT / "designs/rom16x16.toml")
    kit = load_kit()
    design = periphery_cells(config, kit)["replica"].length
    bench = (ROOT / "benches/margin.sp").read_text()
    source = provenance()
    step = re.search(r"^tran (\S+)", bench, re.M).group(1)
    jobs = [(cells, corner) for corner in args.corners for cells in args.counts]
    print(f"{len(jobs)} runs of the margin bench, about 2 minutes each on one core, on {args.workers} workers")

    # Run every count at every corner
    started = time.monotonic()
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(one, config, kit, bench, cells, corner, Path(args.out) / f"{corner}_{cells}")
                   for cells, corner in jobs]
        rows = [future.result() for future in futures]
    minutes = (time.monotonic() - started) / 60

    command = "python3 doc/studies/replica_sweep.py " + " ".join(sys.argv[1:])
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) < os.cpu_count():
        command = f"taskset -c {','.join(map(str, cores))} {command}"
    Path(args.report).write_text(report(rows, source, command.strip(), minutes, args.workers, step, design))
    print(f"wrote {args.report}")


if __name__ == "__main__":
    main()
