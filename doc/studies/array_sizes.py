"""Study: drc and lvs of the array block at every supported size"""

import json
import subprocess
import sys
from itertools import product
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import build_array
from ocaromsizer.rom.config import SUPPORTED_BITS, SUPPORTED_WORDS, config_for
from ocaromsizer.rom.tiler import floorplan_for

CORNERS = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
"""


def drc_lvs(folder):
    """Run drc and lvs on the configuration signoff/sizes.toml in a project of its own; each item's status."""
    command = ["signoff", "run", "signoff/sizes.toml", "--only", "drc,lvs"]
    print("running", " ".join(command), "in", folder.relative_to(root))
    run = subprocess.run(command, cwd=folder, text=True, capture_output=True)
    print(run.stdout[-3000:])
    report = json.loads((folder / "build" / "signoff" / "sizes" / "report.json").read_text())
    status = {
        (check, item["name"]): item["status"]
        for check in ("drc", "lvs")
        for item in report["checks"][check]["items"]
    }
    return report, status


def main():
    folder = root / "build" / "sizes"
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    kit = load_kit()

    # Build every size with a varied output precharge, and two extreme images
    configs = []
    for index, (words, bits) in enumerate(product(SUPPORTED_WORDS, SUPPORTED_BITS)):
        fingers = 1 + index % 4
        configs.append((config_for(words, bits, sizes={"w_precharge_out": 0.42 * fingers}), "CI image"))
    configs.append((config_for(16, 16, image=[0] * 16, name="rom16x16_zeros"), "no bit programmed"))
    configs.append((config_for(16, 16, image=[0xFFFF] * 16, name="rom16x16_ones"), "every bit programmed"))

    rows = []
    config_text = [CORNERS]
    for config, image in configs:
        fingers = round(config.sizes["w_precharge_out"] / 0.42)
        build_array(config, kit, folder / "gds")
        plan = floorplan_for(config, kit)
        name = f"{config.name}_array"
        rows.append((name, image, fingers, plan.width / 1000, plan.height / 1000))
        config_text.append(
            f'[[cell]]\nname = "{name}"\nlayout = "gds/{name}.gds"\nschematic = "gds/{name}.spice"\n'
        )
    (folder / "signoff" / "sizes.toml").write_text("\n".join(config_text))

    report, status = drc_lvs(folder)

    # Write the report
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, text=True,
                            capture_output=True).stdout.strip()
    lines = [
        "# Array block at every supported size",
        "",
        f"Written by `python doc/studies/array_sizes.py` at commit {commit}, with signoff {report['version']}.",
        "The script builds the array block for each supported size, lists them as cells of a sign-off",
        "configuration of their own in build/sizes, and runs `signoff run signoff/sizes.toml --only drc,lvs`.",
        "The output precharge is drawn with one to four fingers, varied with the size, and the 16x16 block",
        "is also built with no bit and with every bit programmed.",
        "",
        "| Block | Image | Output precharge fingers | Width (um) | Height (um) | drc | lvs |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, image, fingers, width, height in rows:
        lines.append(f"| {name} | {image} | {fingers} | {width:g} | {height:g} | "
                     f"{status.get(('drc', name), 'not run')} | {status.get(('lvs', name), 'not run')} |")
    report_path = root / "doc" / "studies" / "array_sizes.md"
    report_path.write_text("\n".join(lines) + "\n")
    print(f"wrote {report_path.relative_to(root)}")
    return 0 if all(value == "pass" for value in status.values()) and len(status) == 2 * len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
