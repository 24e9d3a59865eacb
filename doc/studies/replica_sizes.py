"""Study: drc and lvs of the replica block over its counts, alone and joined to the array block"""

import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from array_sizes import CORNERS, drc_lvs
from sense_sizes import command_named, commit_named
from ocaromsizer.kit import load_kit
from ocaromsizer.rom.cells.replica import ReplicaLayout
from ocaromsizer.rom.config import COUNTS, config_for, load_config
from ocaromsizer.rom.draw import new_layout
from ocaromsizer.rom.netlister import array_netlist, block_ports
from ocaromsizer.rom.tiler import Tiler

# Replica cells and load cells: the design's, the bounds, and counts that leave the last load column part full
CELLS, LOADS = COUNTS["replica_cells"], COUNTS["replica_loads"]
COUNTS_16X16 = [(2, 16), (CELLS[0], LOADS[0]), (CELLS[0], 1), (3, 17), (5, 70), (CELLS[1], LOADS[0]),
                (CELLS[0], LOADS[1]), (CELLS[1], LOADS[1])]
OTHER_SIZES = [(8, 8), (32, 16), (64, 32)]
JOINED = [(16, 16, 2, 16), (16, 16, CELLS[0], LOADS[0]), (16, 16, CELLS[1], LOADS[1]), (8, 8, 2, 16),
          (64, 8, 2, 16)]


def replica_config(words, bits, cells, loads):
    if (words, bits, cells, loads) == (16, 16, 2, 16):
        return load_config(root / "designs" / "rom16x16.toml")
    return config_for(words, bits, sizes={"replica_cells": cells, "replica_loads": loads})


def counts_named(config):
    return f"c{config.sizes['replica_cells']}_l{config.sizes['replica_loads']}"


def write_replica(config, kit, folder):
    replica = ReplicaLayout(config, kit, f"{config.name}_replica_{counts_named(config)}")
    replica.write(folder / f"{replica.name}.gds")
    (folder / f"{replica.name}.spice").write_text(replica.schematic.spice() + "\n")
    return replica


def write_joined(config, kit, folder, replica):
    """The array block with the replica abutted at its right edge, in one top cell, and its schematic."""
    tiler = Tiler(config, kit)
    array_gds = folder / f"{tiler.name}.gds"
    tiler.write(array_gds)

    # Read both blocks into one layout; their leaf cells are the same cells, so keep the first of each
    layout = new_layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    layout.read(str(array_gds), options)
    layout.read(str(folder / f"{replica.name}.gds"), options)
    name = f"{config.name}_joined_{counts_named(config)}"
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(layout.cell(tiler.name).cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(layout.cell(replica.name).cell_index(), db.Trans(tiler.plan.width, 0)))

    # Join the two VSS bars across the array's last strap, as the macro will
    plan = tiler.plan
    met1 = layout.layer(kit.layer("met1").layer, kit.layer("met1").datatype)
    top.shapes(met1).insert(db.Box(plan.last_strap_x + plan.strap.tap_center, plan.bar_y, plan.width, plan.height))

    # Label the array's ports and the replica's own
    labels = tiler.port_labels() + [(metal, text, x + tiler.plan.width, y)
                                    for metal, text, x, y in replica.port_labels() if text in ("RBL", "DET")]
    for metal, text, x, y in labels:
        spec = kit.labels[metal]
        top.shapes(layout.layer(spec.layer, spec.datatype)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(folder / f"{name}.gds"))

    ports = block_ports(config) + ["RBL", "DET"]
    (folder / f"{name}.spice").write_text("\n".join([
        array_netlist(config, kit),
        replica.schematic.spice(),
        "",
        f".subckt {name} {' '.join(ports)}",
        f"Xarray {' '.join(block_ports(config))} {tiler.name}",
        f"Xreplica {' '.join(replica.ports)} {replica.name}",
        ".ends",
        "",
    ]))
    return name, (tiler.plan.width + replica.width) / 1000


def main():
    folder = root / "build" / "replica_sizes"
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    gds = folder / "gds"
    gds.mkdir(exist_ok=True)
    kit = load_kit()

    # Draw the replica alone at each count and size, and joined to its array at some of them
    cases = [(16, 16, cells, loads) for cells, loads in COUNTS_16X16]
    cases += [(words, bits, 2, 16) for words, bits in OTHER_SIZES]
    rows = []
    replicas = {}
    for words, bits, cells, loads in cases:
        config = replica_config(words, bits, cells, loads)
        replica = write_replica(config, kit, gds)
        replicas[(words, bits, cells, loads)] = (config, replica)
        rows.append((replica.name, f"{words}x{bits}", cells, loads, replica.columns, "alone",
                     replica.width / 1000, replica.height / 1000))
        print(f"drew {replica.name}: {replica.columns} columns, {replica.width / 1000:g} x {replica.height / 1000:g} um")
    for words, bits, cells, loads in JOINED:
        key = (words, bits, cells, loads)
        if key not in replicas:
            config = replica_config(*key)
            replicas[key] = (config, write_replica(config, kit, gds))
        config, replica = replicas[key]
        name, width = write_joined(config, kit, gds, replica)
        rows.append((name, f"{words}x{bits}", cells, loads, replica.columns, "joined to the array block",
                     width, replica.height / 1000))
        print(f"joined {name}: {width:g} um wide")

    config_text = [CORNERS] + [f'[[cell]]\nname = "{name}"\nlayout = "gds/{name}.gds"\nschematic = "gds/{name}.spice"\n'
                               for name, *_ in rows]
    (folder / "signoff" / "sizes.toml").write_text("\n".join(config_text))
    report, status = drc_lvs(folder)

    # Write the report
    passed = sum(value == "pass" for value in status.values())
    lines = [
        "# Replica block over its counts, alone and joined to the array block",
        "",
        f"Written by `{command_named('python doc/studies/replica_sizes.py')}` at commit {commit_named()}, "
        f"with signoff {report['version']}.",
        "The script draws the replica block at the design's counts, at the bounds of replica_cells and",
        "replica_loads and at counts between them that leave the last load column part full, and at the",
        "design's counts for other word counts. It joins some of them to their array block, abutted at",
        "the array's right edge in one top cell whose schematic holds both blocks. That top cell joins the",
        "two VSS bars with metal1 across the array's last strap, as the macro must: the array's bar stops",
        "0.23 um short of its right edge, and without the join lvs finds the replica's VSS joined to the",
        "array's only through the substrate. Each is a cell of a",
        "sign-off configuration of its own in build/replica_sizes, run with",
        "`signoff run signoff/sizes.toml --only drc,lvs`.",
        "",
        f"{passed} of {2 * len(rows)} checks passed.",
        "",
        "| Cell | Size | replica_cells | replica_loads | Columns | Drawn | Width (um) | Height (um) | drc | lvs |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, size, cells, loads, columns, drawn, width, height in rows:
        lines.append(f"| {name} | {size} | {cells} | {loads} | {columns} | {drawn} | {width:g} | {height:g} | "
                     f"{status.get(('drc', name), 'not run')} | {status.get(('lvs', name), 'not run')} |")
    report_path = root / "doc" / "studies" / "replica_sizes.md"
    report_path.write_text("\n".join(lines) + "\n")
    print(f"wrote {report_path.relative_to(root)}")
    return 0 if passed == 2 * len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
