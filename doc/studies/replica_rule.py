#!/usr/bin/env python3
"""Replica cell counts against the replica rules, with the quarter replica, at the three corners"""

import argparse
import os
import sys
import time
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc" / "studies"))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.cells.circuit import Circuit  # noqa: E402
from ocaromsizer.rom.cells.replica import Replica, replica_bitline  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.netlister import macro_netlist, periphery_cells  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, SpiceError, compose, run  # noqa: E402

from replica_sweep import FIGURES, TIMES, derived, provenance  # noqa: E402

# Pull-down cells on each local wordline and load cells, as (cells, loads)
COUNTS = ((1, 16), (2, 16), (3, 16), (4, 16), (2, 0), (2, 32))

# The margin bench's first read is word 0, on WL0_0, and its second is word 15, on WL3_3
READ_LINES = ("WL0_0", "WL3_3")


def quarter_replica(kit, sizes, lines):
    """A quarter of the replica bitline's drains, with the pull-down cells kept on the lines that the bench reads."""
    replica = Replica(kit, sizes, lines)
    c = Circuit(kit, replica.name, replica.ports)
    gates = [line for line in READ_LINES for _ in range(replica.cells)]
    loads = replica.drains // 4 - len(gates)
    if loads < 0:
        raise ValueError(f"a quarter of {replica.drains} drains cannot hold {len(gates)} pull-down cells")
    replica_bitline(c, gates + ["VSS"] * loads)
    return replica.spice(), c.spice()


def netlist(config, kit, cells, loads, quarter):
    sized = replace(config, sizes={**config.sizes, "replica_cells": cells, "replica_loads": loads})
    text = macro_netlist(sized, kit)
    if quarter:
        replica = periphery_cells(sized, kit)["replica"]
        design, cut = quarter_replica(kit, sized.sizes, replica.lines)
        if design not in text:
            raise ValueError("the macro's replica is not the one the study rebuilds")
        text = text.replace(design, cut)
    return text


def one(config, kit, bench, cells, loads, quarter, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rom16x16.spice"
    path.write_text(netlist(config, kit, cells, loads, quarter))
    deck = compose(bench.replace(".endc", TIMES.replace("xdut.xreplica.rwl", "xdut.wl0_0") + ".endc"),
                   CORNERS[corner], [path])
    started = time.monotonic()
    try:
        figures = run(deck, folder / "run", FIGURES)
    except SpiceError as error:
        print(f"  {corner:8} {cells} cells, {loads} loads{' quarter' if quarter else ''}: failed ({error})", flush=True)
        return corner, cells, loads, quarter, None
    parts = derived(figures)
    print(f"  {corner:8} {cells} cells, {loads:2} loads{', quarter' if quarter else ''} in "
          f"{time.monotonic() - started:.0f} s: lead {parts['lead']:.1f} ps, T_rbl {parts['t_rbl']:.1f} ps, "
          f"chain lead {parts['chain_lead']:.1f} ps, margin {figures['sense_margin_mv']:.1f} mV", flush=True)
    return corner, cells, loads, quarter, figures


def report(rows, source, command, minutes, workers):
    found = {(corner, cells, loads, quarter): figures for corner, cells, loads, quarter, figures in rows}
    lines = [
        "# Replica cell counts against the replica rules",
        "",
        f"Written by doc/studies/replica_rule.py at commit {source}, with `{command}`.",
        "",
        "Each run is the margin bench (benches/margin.sp) on the macro's schematic without mismatch, with the given",
        "number of pull-down cells on every local wordline and load cells (gates on VSS) on the replica bitline.",
        "Every time comes from the bench's first read (word 0, on WL0_0, every mux output falls), from EN at 50%.",
        "T_rbl runs from WL0_0's 50% rise to the detector output's 50% rise, the chain from there to SAE's 50% rise,",
        "and the data path from WL0_0's 50% rise to the last mux output's crossing of its own slice's threshold.",
        "Lead is that crossing less SAE, so a positive lead fires SAE before the slowest crossing, and the chain",
        "lead is the data path less the chain. The replica rules ask T_rbl of at least 4/3 of the time that SAE",
        "needs after the slowest crossing and a chain lead of at least T_rbl/4; on one run both are the same",
        "inequality, since the needed time is T_rbl less the chain lead. The quarter replica keeps a quarter of the",
        "replica bitline's drains, with the pull-down cells only on WL0_0 and WL3_3, the lines that the bench reads.",
        "The margin is the bench's sense_margin_mv without mismatch.",
        "",
        "| Cells on each line | Load cells | Corner | SAE (ns) | Lead (ps) | T_rbl (ps) | Chain (ps) | Data path (ps) "
        "| Chain lead (ps) | Rule holds | Margin (mV) | Quarter's T_rbl (ps) | Quarter's lead (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cells, loads in dict.fromkeys((cells, loads) for _, cells, loads, _, _ in rows):
        for corner in CORNERS:
            design = found.get((corner, cells, loads, False))
            cut = found.get((corner, cells, loads, True))
            if design is None:
                lines.append(f"| {cells} | {loads} | {corner} | failed | | | | | | | | | |")
                continue
            parts = derived(design)
            holds = "yes" if parts["chain_lead"] >= parts["t_rbl"] / 4 else "no"
            quarter = derived(cut) if cut else None
            lines.append(f"| {cells} | {loads} | {corner} | {design['sae_ns']:.3f} | {parts['lead']:.0f} | "
                         f"{parts['t_rbl']:.0f} | {parts['chain']:.0f} | {parts['data']:.0f} | "
                         f"{parts['chain_lead']:.0f} | {holds} | {design['sense_margin_mv']:.0f} | "
                         + (f"{quarter['t_rbl']:.0f} | {quarter['lead']:.0f} |" if quarter else "failed | failed |"))
    lines += ["", f"The {len(rows)} runs took {minutes:.0f} minutes on {workers} "
              f"{'worker' if workers == 1 else 'workers'}, one core each."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "build/studies/replica_rule"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/replica_rule.md"))
    args = parser.parse_args()

    config = load_config(ROOT / "designs/rom16x16.toml")
    kit = load_kit()
    bench = (ROOT / "benches/margin.sp").read_text()
    source = provenance()
    jobs = [(cells, loads, quarter, corner) for cells, loads in COUNTS for corner in CORNERS
            for quarter in (False, True)]
    print(f"{len(jobs)} runs of the margin bench, about 2 minutes each on one core, on {args.workers} workers")

    # Run every count at every corner, with its quarter
    started = time.monotonic()
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(one, config, kit, bench, cells, loads, quarter, corner,
                               Path(args.out) / f"{corner}_{cells}_{loads}{'_quarter' if quarter else ''}")
                   for cells, loads, quarter, corner in jobs]
        rows = [future.result() for future in futures]
    minutes = (time.monotonic() - started) / 60

    command = "python3 doc/studies/replica_rule.py " + " ".join(sys.argv[1:])
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) < os.cpu_count():
        command = f"taskset -c {','.join(map(str, cores))} {command}"
    Path(args.report).write_text(report(rows, source, command.strip(), minutes, args.workers))
    print(f"wrote {args.report}")


if __name__ == "__main__":
    main()
