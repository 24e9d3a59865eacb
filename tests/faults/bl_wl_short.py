"""Deliberate test bug: bitline-to-wordline short in the built array GDS.

This script damages a built file on purpose so that sign-off's lvs must fail.
It draws met1 from the wordline contact of row 0 in the first strap to the
bitline of column 0, joining BL0 to WL0.
"""

import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.tiler import floorplan_for

config = load_config(root / "designs" / "rom16x16.toml")
kit = load_kit()
plan = floorplan_for(config, kit)
gds = root / "build" / "gds" / f"{config.name}_array.gds"

# Join the row 0 contact pad to the column 0 bitline
layout = db.Layout()
layout.read(str(gds))
top = layout.top_cell()
met1 = layout.layer(68, 20)
y = plan.wordline_contact_y(0)
x1 = plan.group_x(0) + plan.strap.pad_x1
x2 = plan.column_x(0) + plan.pitch.center
top.shapes(met1).insert(db.Box(x1, y - 100, x2, y + 100))
layout.write(str(gds))
print(f"planted bl_wl_short: met1 from x {x1} to {x2} nm at y {y} nm in {gds.name}")
