"""Build the views of a ROM configuration"""

from pathlib import Path

from ocaromsizer.kit import load_kit

from .config import load_config
from .netlister import array_netlist, column_netlist, macro_netlist, periphery_cells
from .leafcells import leaf_cells
from .coordinates import write_centres
from .macro import MacroTiler
from .tiler import ColumnTiler, Tiler
from .cells.control import ControlLayout
from .cells.header import Header, HeaderLayout, header_bound_sizes
from .cells.replica import ReplicaLayout
from .cells.rowdec import RowDecoderLayout
from .cells.sense import SenseLayout, SenseSlice, sense_bound_sizes
from .draw import new_layout


def build_leaf_cells(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for leaf in leaf_cells(config, kit).values():
        layout = new_layout()
        leaf.draw(layout)
        layout.write(str(folder / f"{leaf.name}.gds"))
        (folder / f"{leaf.name}.spice").write_text(f"* {leaf.name}, written by its generator\n{leaf.spice()}\n")
        print(f"  wrote {leaf.name}.gds and {leaf.name}.spice")


def build_periphery(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in periphery_cells(config, kit).values():
        (folder / f"{cell.name}.spice").write_text(f"* {cell.name}, written by its generator\n{cell.spice()}\n")
        print(f"  wrote {cell.name}.spice")


def build_macro(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{config.name}.spice"
    spice.write_text(macro_netlist(config, kit))
    print(f"  wrote {spice}")
    return spice


def build_array(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tiler = Tiler(config, kit)
    gds = folder / f"{tiler.name}.gds"
    spice = folder / f"{tiler.name}.spice"
    tiler.write(gds)
    spice.write_text(array_netlist(config, kit))
    plan = tiler.plan
    print(f"  wrote {gds} and {spice} ({plan.width / 1000:g} x {plan.height / 1000:g} um)")
    return gds, spice


def write_sense_cell(kit, name, sizes, folder):
    """One sense slice's GDS and SPICE at the given sizes; returns its geometry."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = SenseLayout(kit, name, sizes["w_sense"], sizes["w_q"])
    layout = new_layout()
    drawn.draw(layout)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(f"* {name}, written by its generator\n{SenseSlice(kit, sizes, name).spice()}\n")
    return drawn


def build_sense_bounds(kit, folder):
    """The sense slice drawn at the lower bounds, the middle and the upper bounds of its sizes."""
    for label, sizes in sense_bound_sizes().items():
        name = f"rom_sense_{label}"
        drawn = write_sense_cell(kit, name, sizes, folder)
        print(f"  wrote {name}.gds and {name}.spice (w_sense {sizes['w_sense']:g} um, w_q {sizes['w_q']:g} um, "
              f"{drawn.width / 1000:g} x {drawn.height / 1000:g} um)")


def write_header_cell(kit, name, sizes, folder):
    """The header's GDS and SPICE at the given sizes; returns its geometry."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = HeaderLayout(kit, name, sizes["w_header"], sizes["l_header"])
    layout = new_layout()
    drawn.draw(layout)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(f"* {name}, written by its generator\n{Header(kit, sizes, name).spice()}\n")
    fingers = drawn.plan.fingers
    print(f"  wrote {name}.gds and {name}.spice (w_header {sizes['w_header']:g} um, l_header {sizes['l_header']:g} um, "
          f"{fingers} finger{'s' * (fingers > 1)}, {drawn.width / 1000:g} x {drawn.height / 1000:g} um)")
    return drawn


def build_header(config, kit, folder):
    """The header at the configuration's sizes, and at the lower and upper bounds of w_header and l_header."""
    write_header_cell(kit, "rom_header", config.sizes, folder)
    for label, sizes in header_bound_sizes().items():
        write_header_cell(kit, f"rom_header_{label}", sizes, folder)


def build_column(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tiler = ColumnTiler(config, kit)
    gds = folder / f"{tiler.name}.gds"
    spice = folder / f"{tiler.name}.spice"
    tiler.write(gds)
    spice.write_text(column_netlist(config, kit))
    print(f"  wrote {gds} and {spice} ({tiler.width / 1000:g} x {tiler.height / 1000:g} um)")
    return gds, spice


def build_replica(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    replica = ReplicaLayout(config, kit)
    gds = folder / f"{replica.name}.gds"
    spice = folder / f"{replica.name}.spice"
    replica.write(gds)
    spice.write_text(f"* {replica.name}: replica column of {config.name}, written by its generator\n"
                     f"{replica.schematic.spice()}\n")
    print(f"  wrote {gds} and {spice} ({replica.width / 1000:g} x {replica.height / 1000:g} um, "
          f"{replica.cells} pull-down cells on each local wordline, {replica.loads} load cells)")
    return gds, spice


def build_rowdec(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = RowDecoderLayout(kit, config)
    name = f"{config.name}_rowdec"
    layout = new_layout()
    drawn.draw(layout).name = name
    gds = folder / f"{name}.gds"
    spice = folder / f"{name}.spice"
    layout.write(str(gds))
    text = drawn.decoder.spice().replace(f".subckt {drawn.name} ", f".subckt {name} ", 1)
    spice.write_text(f"* {name}: row decoder of {config.name}, written by its generator\n{text}\n")
    box = drawn.box
    print(f"  wrote {gds} and {spice} ({box.width() / 1000:g} x {box.height() / 1000:g} um, "
          f"from {box.bottom / 1000:g} um in the array block's y)")
    return gds, spice


def build_control(config, kit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = ControlLayout(kit)
    name = f"{config.name}_control"
    layout = new_layout()
    drawn.draw(layout).name = name
    gds = folder / f"{name}.gds"
    spice = folder / f"{name}.spice"
    layout.write(str(gds))
    text = drawn.spice().replace(f".subckt {drawn.name} ", f".subckt {name} ", 1)
    spice.write_text(f"* {name}: control block of {config.name}, written by its generator\n{text}\n")
    print(f"  wrote {gds} and {spice} ({drawn.width / 1000:g} x {drawn.height / 1000:g} um)")
    return gds, spice


def build_macro_layout(config, kit, folder):
    """The whole macro drawn by the macro tiler; its schematic is the netlister's macro."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tiler = MacroTiler(config, kit)
    gds = folder / f"{tiler.name}.gds"
    tiler.write(gds)
    print(f"  wrote {gds} ({tiler.width / 1000:g} x {tiler.height / 1000:g} um, {tiler.area_um2:.1f} um2)")
    centres = folder / f"{tiler.name}_centres.csv"
    write_centres(centres, tiler.device_centres(), tiler.name)
    print(f"  wrote {centres} (the gate centre of each transistor)")
    return gds


def build(config_path, folder, kit_name="sky130"):
    kit = load_kit(kit_name)
    config = load_config(config_path)
    print(f"building {config.name} ({config.words} words of {config.bits} bits) into {folder}")
    build_leaf_cells(config, kit, Path(folder) / "cells")
    build_periphery(config, kit, Path(folder) / "cells")
    build_macro(config, kit, Path(folder) / "spice")
    built = build_array(config, kit, Path(folder) / "gds")
    build_column(config, kit, Path(folder) / "gds")
    build_replica(config, kit, Path(folder) / "gds")
    build_sense_bounds(kit, Path(folder) / "gds")
    build_header(config, kit, Path(folder) / "gds")
    build_rowdec(config, kit, Path(folder) / "gds")
    build_control(config, kit, Path(folder) / "gds")
    build_macro_layout(config, kit, Path(folder) / "gds")
    return built
