"""Deliberate test bug: bitline-to-wordline short in the built macro GDS.

This script damages a built file on purpose so that sign-off's lvs must fail.
It draws met1 from the bitline of column 0 to the met1 strip that takes the
gate of row 0, column 0 down to its local wordline, joining BL0 to WL0_0, in the
array cell that the macro's top cell places.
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
gds = root / "build" / "gds" / f"{config.name}.gds"

# Join the column 0 bitline to the strip over the pair's shared source, at the strip's via
layout = db.Layout()
layout.read(str(gds))
top = layout.cell(f"{config.name}_array")
met1 = layout.layer(68, 20)
y = plan.wordline_y(0, 0)
x1 = plan.bitline_x(0)
x2 = plan.pair_x(0) + plan.pitch.column
top.shapes(met1).insert(db.Box(x1, y - 100, x2, y + 100))
layout.write(str(gds))
print(f"planted bl_wl_short: met1 from x {x1} to {x2} nm at y {y} nm in {top.name} of {gds.name}")
