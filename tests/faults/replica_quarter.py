"""Deliberate test bug: the replica column drawn with a quarter of its cells.

This script damages built files on purpose so that sign-off's mean sense margin row at
ff_cold, where the replica leads the data path least, must fail. It draws the macro again,
and writes its schematic again, with a quarter of the replica's drains contacted: of its
pull-down cells it keeps the two on WL0_0 and the two on WL3_3, the lines of the margin
bench's words 0 and 15, and of its load cells it keeps half. The other pull-down cells stay
drawn with their drain contacts left out, as unprogrammed cells of the array are, so that
the wordlines keep their load. Every other part stays as the design gives it.
"""

import dataclasses
import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import build_macro, build_macro_layout
from ocaromsizer.rom.cells import replica
from ocaromsizer.rom.cells.rowdec import local_lines
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.draw import placement

# The lines whose pull-down cells keep their drain contacts, as (row, column group)
KEPT = {(0, 0), (3, 3)}

config = load_config(root / "designs" / "rom16x16.toml")
kit = load_kit()
built = replica.Replica(kit, config.sizes, local_lines(config.rows, config.mux))
loads = built.drains // 4 - len(KEPT) * built.cells
quarter = dataclasses.replace(config, sizes={**config.sizes, "replica_loads": loads})


def circuit(self):
    """The schematic's replica as drawn: the dropped cells' drains float."""
    c = replica.Circuit(self.kit, self.name, self.ports)

    # List the pull-down cells in the drawn order, the dropped ones with floating drains
    for row in range(config.rows):
        for group in range(config.mux):
            for cell in range(self.cells):
                drain = "RBL" if (row, group) in KEPT else f"RD{row}_{group}_{cell}"
                c.nfet(drain, f"WL{row}_{group}", "VSS", 0.42)

    # Add the kept load cells, the precharge and the detector
    replica.replica_bitline(c, ["VSS"] * self.loads)
    return c


replica.Replica.circuit = circuit
gds = build_macro_layout(quarter, kit, root / "build" / "gds")
build_macro(quarter, kit, root / "build" / "spice")

# Swap the dropped pull-down cells of the drawn replica for the array's uncontacted cell
drawn = replica.ReplicaLayout(quarter, kit)
plan, pitch = drawn.plan, drawn.plan.pitch
where = {}
for column in range(drawn.pulldowns):
    for row in range(config.rows):
        rail, side = plan.row_rail(row)
        left = column % 2 == 0
        spot = placement(drawn.column_x(column) + (0 if left else pitch.column), rail, side < 0, not left)
        where[str(spot)] = (column, row)
layout = db.Layout()
layout.read(str(gds))
cell = layout.cell(drawn.name)
bare = layout.cell("rom_bitcell_u")
swapped = kept = 0
for inst in list(cell.each_inst()):
    spot = str(inst.trans)
    if spot not in where:
        continue
    column, row = where[spot]
    if (row, drawn.gate(column, row)) in KEPT:
        kept += 1
        continue
    inst.cell_index = bare.cell_index()
    swapped += 1
if kept != len(KEPT) * built.cells or swapped + kept != len(where):
    sys.exit(f"replica_quarter: found {kept} kept and {swapped} dropped cells of {len(where)} in {drawn.name}")
layout.write(str(gds))
print(f"planted replica_quarter: {kept} pull-down cells on {', '.join(f'WL{r}_{g}' for r, g in sorted(KEPT))} "
      f"and {loads} load cells keep their drains, {swapped} pull-down cells lose them: "
      f"{kept + loads} drains of {built.drains}")
