"""Tests of the mixed view: the macro's schematic with the column block's extracted netlist"""

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.energy import EnergyError, part_of, split_view
from ocaromsizer.rom.flat import subcircuits
from ocaromsizer.rom.mixed import MixedError, column_instance, mixed_view, read_extracted, write_mixed_view
from ocaromsizer.rom.netlister import column_ports, macro_netlist

DESIGN = "designs/rom16x16.toml"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# A few devices of each part, named as Magic names the column block's nets
BODY = [
    f"X0 VDDI PCHB xarray_bl5 VDDI {PFET} ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=0.15",
    f"X1 xarray_bl5 WL1_1 VSS VSS {NFET} w=0.42 l=0.15",
    f"X2 MO1 PCHB VDDI VDDI {PFET} w=0.42 l=0.15",
    f"X3 xsense1_d xsense1_db VDDI VDDI {PFET} w=0.42 l=0.15",
    f"X4 Q1 xsense1_qb VDDI VDDI {PFET} w=0.84 l=0.15",
    f"X5 VDDI xsense1_l xsense1_qb VDDI {PFET} w=0.42 l=0.15",
    "Cw0 xarray_bl5 VSS 1.5e-15",
    "Cw1 VDDI xsense1_d 0.2f",
]


@pytest.fixture(scope="module")
def design():
    return load_config(DESIGN), load_kit()


def extracted(config, body=BODY, ports=None):
    ports = column_ports(config) if ports is None else ports
    return "\n".join(["* column block, extracted", f".subckt {config.name}_column {' '.join(ports)}", *body,
                      f".ends {config.name}_column", ""])


def test_the_column_block_takes_the_array_and_slices_place(design, tmp_path):
    config, kit = design
    source = tmp_path / "column.spice"
    source.write_text(extracted(config))
    macro = tmp_path / "macro.spice"
    macro.write_text(macro_netlist(config, kit))
    path = write_mixed_view(macro, source, config, tmp_path / "mixed.spice")
    bodies = subcircuits(path.read_text())
    print(f"  wrote {path} with {len(bodies)} subcircuits")

    # One column block on the array's and slices' nets, and neither of them left
    cells = [words[-1] for words in bodies[config.name][1]]
    assert cells.count(f"{config.name}_column") == 1
    assert f"{config.name}_array" not in cells and "rom_sense" not in cells
    assert f"{config.name}_array" not in bodies and "rom_sense" not in bodies
    line = next(words for words in bodies[config.name][1] if words[0] == "Xcolumn")
    nets = dict(zip(column_ports(config), line[1:-1]))
    assert nets["WL2_1"] == "WL2_1" and nets["PCHB_3"] == "PCHB_3" and nets["MO7"] == "MO7" and nets["SAE"] == "SAE"
    assert nets["Q3"] == "Q[3]" and nets["VDDI"] == "VDDI"
    assert len(bodies[f"{config.name}_column"][1]) == len(BODY)


def test_the_split_view_meters_the_column_block_by_part(design, tmp_path):
    config, kit = design
    path = tmp_path / "column.spice"
    path.write_text(extracted(config))
    body = read_extracted(path, f"{config.name}_column", column_ports(config))
    view, meters = split_view(mixed_view(macro_netlist(config, kit), body, config), config.name)
    print(f"  meters {meters}")
    assert {("VDDI", "bitlines"), ("VDDI", "sense"), ("VDDI", "q_drivers")} <= set(meters)

    # A device that names its source first is metered by its drain, and the wiring keeps VDDI
    column = subcircuits(view)[f"{config.name}_column"]
    lines = {words[0]: words for words in column[1]}
    assert lines["X0"][1] == "VDDI_bitlines" and lines["X5"][1] == "VDDI_q_drivers"
    assert lines["X3"][3] == "VDDI_sense" and lines["X4"][3] == "VDDI_q_drivers"
    assert "VDDI" in column[0] and lines["Cw1"][1] == "VDDI"


def test_a_device_of_no_part_fails(design):
    config, kit = design
    body = [f"X0 net_1_2 PCHB VDDI VDDI {PFET} w=0.42 l=0.15"]
    with pytest.raises(EnergyError, match="no part"):
        split_view(mixed_view(macro_netlist(config, kit), body, config), config.name)


def test_a_missing_netlist_fails(design, tmp_path):
    config, _ = design
    with pytest.raises(MixedError, match="not found"):
        read_extracted(tmp_path / "none.spice", f"{config.name}_column", column_ports(config))


@pytest.mark.parametrize("line,message", [
    ("C9 WL0 VSS", "cannot read capacitor"),
    ("C9 WL0 VSS 1.2.3e-15", "cannot read capacitor"),
    ("C9 WL0 VSS -1e-15", "cannot read capacitor"),
    ("R9 WL0 VSS 10", "cannot read"),
    ("+ w=0.42", "cannot read"),
    (f"X9 a b c {NFET} w=0.42 l=0.15", "cannot read"),
    (f"X9 a b c d {NFET} w=0.42 l=", "cannot read"),
    ("X9 a b c d rom_bitcell_c", "cannot read"),
])
def test_a_garbled_line_fails(design, tmp_path, line, message):
    config, _ = design
    path = tmp_path / "column.spice"
    path.write_text(extracted(config, BODY + [line]))
    with pytest.raises(MixedError, match=message):
        read_extracted(path, f"{config.name}_column", column_ports(config))


@pytest.mark.parametrize("text,message", [
    ("* nothing\n", "no subcircuit"),
    (".subckt other A B\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "is not"),
    (".subckt rom16x16_column A B\n.ends\n", "ports"),
    ("{head}\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
    ("{head}\nCw0 a VSS 1f\n.ends\n", "no device"),
    ("{head}\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
     "outside"),
    ("{head}\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n{head}\n.ends\n", "second"),
])
def test_a_netlist_of_the_wrong_shape_fails(design, tmp_path, text, message):
    config, _ = design
    path = tmp_path / "column.spice"
    path.write_text(text.format(head=f".subckt {config.name}_column {' '.join(column_ports(config))}"))
    with pytest.raises(MixedError, match=message):
        read_extracted(path, f"{config.name}_column", column_ports(config))


def test_a_slice_off_its_bit_fails(design):
    config, kit = design
    top = subcircuits(macro_netlist(config, kit))[config.name][1]
    array = next(words for words in top if words[-1].endswith("_array"))
    slices = [list(words) for words in top if words[-1] == "rom_sense"]
    slices[2][1] = "MO3"
    with pytest.raises(MixedError, match="MO on MO3"):
        column_instance(config, array, slices)
    slices = [list(words) for words in top if words[-1] == "rom_sense"]
    slices[5][2] = "SAE2"
    with pytest.raises(MixedError, match="SAE on SAE2"):
        column_instance(config, array, slices)


@pytest.mark.parametrize("drain,part", [
    ("WL2", "wordline"), ("WL2_3", "wordline"), ("CS1", "column_select"), ("PCHB_1", "precharge"),
    ("WL2B", "decoder"), ("PCHB_1B", "decoder"),
])
def test_a_divided_decoder_is_metered_by_the_line_it_drives(drain, part):
    assert part_of("rom_rowdec", drain) == part


@pytest.mark.parametrize("drain,part", [
    ("xarray_bl63", "bitlines"), ("MO15", "bitlines"), ("xsense3_qb", "q_drivers"), ("Q3", "q_drivers"),
    ("xsense3_d", "sense"), ("xsense3_l_n0", "sense"),
])
def test_an_extracted_column_device_is_metered_by_its_drain(drain, part):
    assert part_of("rom16x16_column", drain) == part
