"""Study: drc and lvs of the sense slice over its size bounds"""

import os
import subprocess
import sys
from itertools import product
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from array_sizes import CORNERS, drc_lvs
from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import write_sense_cell
from ocaromsizer.rom.config import SIZE_BOUNDS

SEED = 5
DRAWS = 12

# Bounds, one grid step inside them, the middle, points between, and odd steps that split the Q pfet unevenly
GRID_SENSE = (0.42, 0.425, 0.845, 1.26, 1.675, 2.095, 2.1)
GRID_Q = (0.84, 0.845, 1.265, 2.52, 3.365, 4.195, 4.2)


def drawn_sizes():
    sizes = [(w_sense, w_q) for w_sense, w_q in product(GRID_SENSE, GRID_Q)]

    # Draw more sizes on the 5 nm grid, uniform within the bounds
    generator = np.random.default_rng(SEED)
    for _ in range(DRAWS):
        pick = []
        for key in ("w_sense", "w_q"):
            low, high = (round(value * 200) for value in SIZE_BOUNDS[key])
            pick.append(int(generator.integers(low, high + 1)) / 200)
        sizes.append(tuple(pick))
    return sizes


def git(*args):
    return subprocess.run(["git", *args], cwd=root, text=True, capture_output=True).stdout.strip()


def commit_named():
    """HEAD's short hash, marked when the work tree holds changes that are not committed."""
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        return f"{commit} plus the uncommitted changes of the work tree"
    return commit


def command_named(command="python doc/studies/sense_sizes.py"):
    """The study's command, with the taskset that pinned it when it ran on fewer than every core."""
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) == os.cpu_count():
        return command
    spans = []
    for core in cores:
        if spans and core == spans[-1][1] + 1:
            spans[-1][1] = core
        else:
            spans.append([core, core])
    listed = ",".join(f"{low}-{high}" if high > low else f"{low}" for low, high in spans)
    return f"taskset -c {listed} {command}"


def main():
    folder = root / "build" / "sense_sizes"
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    kit = load_kit()

    # Draw each size as a cell of its own
    rows = []
    config_text = [CORNERS]
    for index, (w_sense, w_q) in enumerate(drawn_sizes()):
        name = f"rom_sense_{index:02d}"
        drawn = write_sense_cell(kit, name, {"w_sense": w_sense, "w_q": w_q}, folder / "gds")
        rows.append((name, w_sense, w_q, drawn.height / 1000))
        config_text.append(
            f'[[cell]]\nname = "{name}"\nlayout = "gds/{name}.gds"\nschematic = "gds/{name}.spice"\n'
        )
    (folder / "signoff" / "sizes.toml").write_text("\n".join(config_text))
    print(f"drew {len(rows)} slices")

    report, status = drc_lvs(folder)

    # Write the report
    passed = sum(value == "pass" for value in status.values())
    lines = [
        "# Sense slice over its size bounds",
        "",
        f"Written by `{command_named()}` at commit {commit_named()}, with signoff {report['version']}.",
        "The script draws the sense slice at every pair of a grid of w_sense and w_q (the bounds, one 5 nm",
        "step inside them, the middle, points between, and odd steps that split the Q driver's pfet into",
        "unequal fingers), and at",
        f"{DRAWS} pairs drawn uniformly on the 5 nm grid within the bounds (numpy seed {SEED}). Each is a cell",
        "of a sign-off configuration of its own in build/sense_sizes, run with `signoff run signoff/sizes.toml",
        "--only drc,lvs`. Every slice is 2.76 um wide.",
        "",
        f"{passed} of {2 * len(rows)} checks passed.",
        "",
        "| Cell | w_sense (um) | w_q (um) | Height (um) | drc | lvs |",
        "|---|---|---|---|---|---|",
    ]
    for name, w_sense, w_q, height in rows:
        lines.append(f"| {name} | {w_sense:g} | {w_q:g} | {height:g} | "
                     f"{status.get(('drc', name), 'not run')} | {status.get(('lvs', name), 'not run')} |")
    report_path = root / "doc" / "studies" / "sense_sizes.md"
    report_path.write_text("\n".join(lines) + "\n")
    print(f"wrote {report_path.relative_to(root)}")
    return 0 if passed == 2 * len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
