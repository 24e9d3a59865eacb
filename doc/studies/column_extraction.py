"""Study: the column block's margin and energy on its schematic and after extraction"""

import csv
import json
import shutil
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from ocaromsizer.rom.extracted import group_capacitance, net_capacitance

CONFIG = "signoff/rom16x16.toml"
BENCHES = ["column_margin", "column_energy"]
CELL = "rom16x16_column"
CORNERS = ("tt", "ss_hot", "ff_cold")
VDD = {"tt": 1.8, "ss_hot": 1.62, "ff_cold": 1.98}
MOVED = 0.10

# The macro's schematic figures at commit 036e346: margins from Read path of the ROM macro, Figures on the
# schematic, and the parts of the read at tt from the study Read energy by part
MACRO_MARGIN = {"tt": (647.2, 60.5), "ss_hot": (571.6, 97.7), "ff_cold": (680.0, 73.1)}
MACRO_PARTS = (
    ("column_read_energy", "Q drivers, bitlines and sense inputs, sense amplifiers and latches", 0.070 + 0.344 + 0.497),
    ("column_wordline_energy", "wordline", 0.116),
    ("column_select_energy", "column select", 0.038),
    ("column_precharge_gate_energy", "precharge gate line", 0.131),
    ("column_sae_energy", "SAE and latch clocks", 0.094),
)

# The nets whose capacitance each row's figure depends on, and for a driven line how many of its nets switch
SENSED = ("mux outputs (sense inputs)", "bitlines", "sense nodes")
ROWS = {
    **{f"column_sense_margin_{statistic}_{corner}": (SENSED, None)
       for statistic in ("mean", "sigma") for corner in ("tt", "ss_hot", "ff_cold")},
    "column_read_energy": (("bitlines", "mux outputs (sense inputs)", "sense nodes", "latch nodes",
                            "Q driver nodes and Q"), None),
    "column_wordline_energy": (("wordlines",), 1),
    "column_select_energy": (("column selects",), 1),
    "column_precharge_gate_energy": (("precharge gate line",), 1),
    "column_sae_energy": (("SAE",), 1),
}


def run(command):
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=root, text=True, capture_output=True)
    if done.returncode:
        print(done.stdout[-3000:], done.stderr[-2000:])
        raise SystemExit(f"{command[0]} failed with exit {done.returncode}")
    return done.stdout


def corners_of(row):
    """A margin row holds at its own corner; the energy rows at all three."""
    return [corner for corner in CORNERS if row.endswith(corner)] or list(CORNERS)


def figures(schematic):
    """Each row's value at each corner, from the values that signoff sim leaves."""
    command = ["signoff", "sim", CONFIG, *BENCHES] + (["--schematic"] if schematic else [])
    run(command)
    values = root / "build" / "signoff" / f"rom16x16.sim.{'+'.join(BENCHES)}" / "spec" / "values.csv"
    kept = root / "build" / "studies" / "column_extraction" / f"values_{'schematic' if schematic else 'extracted'}.csv"
    kept.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(values, kept)
    found = {}
    with kept.open() as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ROWS:
                corner = record["where"].split(",")[0].strip()
                found[(record["row"], corner)] = float(record["value"])
    missing = [(row, corner) for row in ROWS for corner in corners_of(row) if (row, corner) not in found]
    if missing:
        raise SystemExit(f"no figure for {missing} in {kept}")
    return found


def main():
    commit = run(["git", "rev-parse", "--short", "HEAD"]).strip()

    # Wiring capacitance, checked against signoff's own figure
    run(["signoff", "extract", CONFIG, CELL])
    nets, total = net_capacitance(root / "build" / "extracted" / f"{CELL}.spice")
    run(["signoff", "run", CONFIG, "--only", "pex"])
    report = json.loads((root / "build" / "signoff" / "rom16x16" / "report.json").read_text())
    wiring = report["figures"][f"{CELL}.wiring_fF"]
    print(f"wiring capacitance {total:.2f} fF from the netlist, {wiring:.2f} fF from signoff")
    if abs(total - wiring) > 0.01 * wiring:
        raise SystemExit("the netlist's capacitors do not add up to signoff's wiring figure")
    groups = group_capacitance(nets)

    # Both netlists at the three corners
    schematic = figures(schematic=True)
    extracted = figures(schematic=False)

    lines = [
        "# Column block after extraction",
        "",
        f"Written by `python doc/studies/column_extraction.py` at commit {commit}, with signoff {report['version']}.",
        f"The script runs `signoff sim {CONFIG} {' '.join(BENCHES)}` on the schematic (`--schematic`) and on the",
        f"extracted netlist of {CELL}, at the three corners, with 16 mismatch samples for the margin. The benches",
        "drive the wordlines, column selects, precharge, SAE, RST and CLAMP from sources timed as the macro's",
        "schematic times them at each corner, so the decoder, replica and control are not in these figures.",
        "",
        "| Row | Corner | Schematic | Extracted | Change |",
        "|---|---|---|---|---|",
    ]
    moved = []
    for row in ROWS:
        for corner in corners_of(row):
            before, after = schematic[(row, corner)], extracted[(row, corner)]
            change = (after - before) / abs(before) if before else float("inf")
            lines.append(f"| {row} | {corner} | {before:.4g} | {after:.4g} | {100 * change:+.1f}% |")
            if abs(change) > MOVED:
                moved.append((row, corner, before, after, change))

    # Mean less four sigma, as the specification's goal takes it
    lines += ["", "| Corner | Mean less 4 sigma, schematic (mV) | Mean less 4 sigma, extracted (mV) |", "|---|---|---|"]
    for corner in CORNERS:
        mean, sigma = f"column_sense_margin_mean_{corner}", f"column_sense_margin_sigma_{corner}"
        spread = [values[mean, corner] - 4 * values[sigma, corner] for values in (schematic, extracted)]
        lines.append(f"| {corner} | {spread[0]:.1f} | {spread[1]:.1f} |")
    lines += [
        "",
        "The margin bench fires SAE from a source at the time that the macro's schematic fires it, so the",
        "replica, which in the macro would gain wiring too, does not track the slower extracted mux outputs here.",
    ]

    # Against the macro's schematic figures
    lines += [
        "",
        "## Against the macro's schematic figures",
        "",
        "The macro's figures below are from its schematic at commit 036e346 (Read path of the ROM macro, Figures",
        "on the schematic, and the study Read energy by part). The macro's VDDI droops during a read and its",
        "SAE comes from the replica, so the column block's own schematic figures differ from them too.",
        "",
        "| Figure | Corner | Macro, schematic | Column block, schematic | Column block, extracted |",
        "|---|---|---|---|---|",
    ]
    for corner, (mean, sigma) in MACRO_MARGIN.items():
        lines.append(f"| margin mean (mV) | {corner} | {mean:.1f} | {schematic[f'column_sense_margin_mean_{corner}', corner]:.1f}"
                     f" | {extracted[f'column_sense_margin_mean_{corner}', corner]:.1f} |")
        lines.append(f"| margin sigma (mV) | {corner} | {sigma:.1f} | {schematic[f'column_sense_margin_sigma_{corner}', corner]:.1f}"
                     f" | {extracted[f'column_sense_margin_sigma_{corner}', corner]:.1f} |")
    for row, part, value in MACRO_PARTS:
        lines.append(f"| {part} (pJ) | tt | {value:.3f} | {schematic[row, 'tt']:.3f} | {extracted[row, 'tt']:.3f} |")

    # Wiring by group of nets
    lines += [
        "",
        f"The extracted netlist holds {total:.1f} fF of wiring capacitance, which equals signoff's figure",
        f"{CELL}.wiring_fF ({wiring:.1f} fF). A capacitor between two nets counts on both in the table below,",
        "so the groups add up to more than the total.",
        "",
        "| Nets | Count | Wiring capacitance (fF) | Per net (fF) |",
        "|---|---|---|---|",
    ]
    for group, (femto, count) in sorted(groups.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {group} | {count} | {femto:.2f} | {femto / count:.2f} |")

    # Where extraction moved a figure past 10%, name the nets and check a driven line by C V squared
    lines += ["", "## Figures moved by more than 10%", ""]
    if not moved:
        lines.append("Extraction moved no figure by more than 10%.")
    for row, corner, before, after, change in moved:
        names, switching = ROWS[row]
        carried = ", ".join(f"{name} {groups.get(name, (0.0, 0))[0]:.1f} fF" for name in names)
        text = (f"{row} at {corner} moved from {before:.4g} to {after:.4g} ({100 * change:+.1f}%). "
                f"The added capacitance is on the {carried}.")
        if not switching and row == "column_read_energy":
            femto = sum(groups.get(name, (0.0, 0))[0] for name in names)
            text += (f" If every one of these nets swung fully once, C V squared of their wiring would add "
                     f"{femto * VDD[corner] ** 2 * 1e-3:.3f} pJ, against {after - before:+.3f} pJ simulated.")
        if switching:
            femto, count = groups[names[0]]
            expected = switching * femto / count * VDD[corner] ** 2 * 1e-3
            which = f"One of the {count} nets switches" if count > 1 else "The line switches"
            text += (f" {which} in a read, so C V squared of its wiring adds "
                     f"{expected:.4f} pJ, against {after - before:+.4f} pJ simulated.")
        lines += [text, ""]

    path = root / "doc" / "studies" / "column_extraction.md"
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
