"""Tests of the macro netlist and its periphery cells"""

import re
from itertools import product

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import ConfigError, SUPPORTED_BITS, SUPPORTED_WORDS, config_for, load_config
from ocaromsizer.rom.netlister import address_bits, macro_netlist, macro_ports, periphery_cells
from netlist import evaluate, flatten, subcircuits

SIZES = list(product(SUPPORTED_WORDS, SUPPORTED_BITS))
DESIGN = "designs/rom16x16.toml"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def design():
    return load_config(DESIGN)


@pytest.fixture(scope="module")
def macro(kit, design):
    return macro_netlist(design, kit)


def test_ports_follow_the_architecture(design):
    assert macro_ports(design) == (
        [f"A[{bit}]" for bit in range(4)] + ["EN", "PD"] + [f"Q[{bit}]" for bit in range(16)] + ["VDD", "VSS"]
    )


def test_probed_nets_are_named_at_the_top(macro):
    top = subcircuits(macro)["rom16x16"][1]
    nets = {word for words in top for word in words[1:-1]}
    for net in ["SAE", "RBL", "VDDI"] + [f"MO{bit}" for bit in range(16)]:
        print(f"  top-level net {net}")
        assert net in nets


def test_every_instance_is_defined_and_only_kit_devices_remain(macro):
    bodies = subcircuits(macro)
    for name, (_, lines) in bodies.items():
        for words in lines:
            assert words[0].startswith("X"), f"{name}: {words[0]} is not a subcircuit or kit device"
            assert not any(word.lower().startswith("m=") for word in words), f"{name}: m= on {words[0]}"
            if not any(word.startswith("sky130_fd_pr__") for word in words):
                assert words[-1] in bodies, f"{name}: {words[-1]} is not defined"


def test_no_subcircuit_is_written_twice(macro):
    names = re.findall(r"^\.subckt (\S+)", macro, re.M)
    assert len(names) == len(set(names))


def test_sizes_reach_the_devices(kit, design):
    devices = flatten(macro_netlist(design, kit), "rom16x16")
    sizes = design.sizes

    # Header fingers add up to the configured width and length
    header = [d for d in devices if d.kind == "pfet" and d.drain == "VDDI" and d.source == "VDD"]
    assert sum(d.width for d in header) == pytest.approx(sizes["w_header"], abs=0.01)
    assert {d.length for d in header} == {sizes["l_header"]}

    # Q drivers and wordline drivers
    q_drivers = [d for d in devices if d.kind == "pfet" and d.drain.startswith("Q[")]
    assert len(q_drivers) == 16 and {d.width for d in q_drivers} == {sizes["w_q"]}
    wordline = [d for d in devices if d.kind == "pfet" and re.fullmatch(r"WL\d_\d", d.drain)]
    assert len(wordline) == 16 and {d.width for d in wordline} == {sizes["w_wordline"]}

    # Replica: k cells on each local wordline, load cells on VSS
    replica = [d for d in devices if d.kind == "nfet" and d.drain == "RBL"]
    assert len(replica) == 16 * sizes["replica_cells"] + sizes["replica_loads"]
    for row, group in product(range(design.rows), range(4)):
        assert sum(d.gate == f"WL{row}_{group}" for d in replica) == sizes["replica_cells"]
    assert sum(d.gate == "VSS" for d in replica) == sizes["replica_loads"]

    # Sense input devices
    sense = [d for d in devices if d.gate.startswith("MO")]
    assert len(sense) == 32 and {d.width for d in sense} == {sizes["w_sense"]}


def test_one_sae_gate_drives_each_slice(kit, design):
    devices = flatten(macro_netlist(design, kit), "rom16x16")
    for bit in range(16):
        gates = [d for d in devices if d.gate == "SAE" and d.drain.startswith(f"Xsense{bit}.")]
        assert len(gates) == 1


@pytest.mark.parametrize("words,bits", SIZES)
def test_row_decoder_selects_one_local_wordline_and_one_column(kit, words, bits):
    config = config_for(words, bits)
    decoder = periphery_cells(config, kit)["rowdec"]
    devices = flatten(decoder.spice(), decoder.name)
    count = address_bits(config)
    lines = [(row, group) for row in range(config.rows) for group in range(4)]
    for address in range(words):
        inputs = {f"A{bit}": address >> bit & 1 for bit in range(count)} | {"WLEN": 1, "PCHB": 1}
        values = evaluate(devices, inputs)
        high = [line for line in lines if values[f"WL{line[0]}_{line[1]}"]]
        selects = [select for select in range(4) if values[f"CS{select}"]]
        released = [group for group in range(4) if values[f"PCHB_{group}"]]
        assert high == [(address >> 2, address & 3)] and selects == [address & 3], f"address {address}"
        assert released == [address & 3], f"address {address}"

    # Nothing is selected while WLEN is low, and every group precharges while PCHB is low
    values = evaluate(devices, {f"A{bit}": 0 for bit in range(count)} | {"WLEN": 0, "PCHB": 0})
    assert not any(values[f"WL{row}_{group}"] for row, group in lines)
    assert not any(values[f"CS{select}"] for select in range(4))
    assert not any(values[f"PCHB_{group}"] for group in range(4))


def test_each_cell_gate_and_bitline_precharge_is_on_its_group(kit, design):
    devices = flatten(macro_netlist(design, kit), "rom16x16")
    cells = [d for d in devices if d.gate.startswith("WL") and d.source == "VSS" and d.drain.startswith("Xarray.")]
    assert len(cells) == design.rows * design.columns
    for device in cells:
        match = re.search(r"\.(?:BL|Xr\d+c)(\d+)", device.drain) or re.search(r"Xr\d+c(\d+)", device.name)
        row, group = map(int, re.fullmatch(r"WL(\d+)_(\d)", device.gate).groups())
        column = int(match.group(1))
        assert column % 4 == group, f"{device.name} on {device.gate}"
    precharge = [d for d in devices if d.kind == "pfet" and re.fullmatch(r"Xarray\.BL\d+", d.drain)]
    assert len(precharge) == design.columns
    for device in precharge:
        column = int(device.drain.split("BL")[1])
        assert device.gate == f"PCHB_{column % 4}"


@pytest.mark.parametrize("words,bits", SIZES)
def test_every_size_writes_a_macro(kit, words, bits):
    text = macro_netlist(config_for(words, bits), kit)
    devices = flatten(text, f"rom{words}x{bits}")
    print(f"  rom{words}x{bits}: {len(devices)} transistors")
    assert sum(d.drain.startswith("Q[") and d.kind == "pfet" for d in devices) == bits


@pytest.mark.parametrize("key,value", [
    ("w_q", 0.835), ("w_q", 4.205), ("w_header", 1.995), ("w_header", 40.005), ("l_header", 0.145),
    ("l_header", 0.505), ("w_sense", 0.415), ("w_wordline", 4.205), ("w_q", 1.681),
    ("replica_cells", 0), ("replica_cells", 9), ("replica_cells", 2.0), ("w_sense", "wide"),
    ("replica_loads", -1), ("replica_loads", 257), ("replica_loads", 16.0),
])
def test_sizes_outside_bounds_fail(key, value):
    with pytest.raises(ConfigError):
        config_for(16, 16, sizes={key: value})


@pytest.mark.parametrize("key,value", [
    ("w_q", 0.84), ("w_q", 4.2), ("w_header", 2.0), ("w_header", 40.0), ("l_header", 0.15),
    ("l_header", 0.5), ("replica_cells", 1), ("replica_cells", 8), ("replica_loads", 0), ("replica_loads", 256),
])
def test_sizes_at_bounds_pass(key, value):
    assert config_for(16, 16, sizes={key: value}).sizes[key] == value


def test_cell_drains_load_the_replica_bitline(kit, design):
    devices = flatten(macro_netlist(design, kit), "rom16x16")
    drains = sum(d.width for d in devices if "RBL" in (d.drain, d.source))
    gates = sum(d.width for d in devices if d.gate == "RBL")
    print(f"  RBL: {drains:.2f} um of drains, {gates:.2f} um of gates")
    assert drains > 4 * gates
