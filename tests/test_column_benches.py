"""What the column margin and energy benches measure, on stand-ins of known behaviour"""

import sys
from pathlib import Path

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.netlister import column_netlist, column_ports
from ocaromsizer.spice.runner import CORNERS, SpiceError, figures
from stubs_column import energy_stub, margin_stub
from stubs_more import MARGIN_TOLERANCE_MV as TOLERANCE_MV, margin_case
from test_benches_more import report, run_on_stub

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_column_energy  # noqa: E402
import make_column_margin  # noqa: E402

TT = CORNERS["tt"]

# Energy of one 20 fF load charged from VDDI, in pJ
LOAD_PJ = 20e-3 * TT.vdd ** 2

ENERGY = ["read_pj", "wl_pj", "cs_pj", "pchb_pj", "sae_pj"]
SOURCES = ["wl_pj", "cs_pj", "pchb_pj", "sae_pj"]
MARGIN = ["sense_margin_mv", "falling_margin_mv", "steady_margin_mv", "falling_bit", "steady_bit",
          "worst_threshold_mv"]


def printed(tmp_path, name):
    return figures((tmp_path / name / "run.log").read_text())


def sources(deck):
    """Each source's net and its value, as the deck writes it, by source name"""
    found, name = {}, None
    for line in (ROOT / "benches" / f"{deck}.sp").read_text().splitlines():
        if line.startswith("+") and name:
            found[name][1] += " " + line[1:].strip()
        elif line.startswith("V"):
            name, net, _, value = line.split(" ", 3)
            name = name.lower()
            found[name] = [net, value]
        else:
            name = None
    return found


# Decks: the block's ports, the lines each read drives, and the edge table

@pytest.mark.parametrize("deck", ["column_margin", "column_energy"])
def test_deck_joins_every_port_of_the_block(deck):
    config = load_config(ROOT / "designs" / "rom16x16.toml")
    ports = [port.lower() if port != "VSS" else "0" for port in column_ports(config)]
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    instance = next(line for line in text.splitlines() if line.startswith("Xdut "))
    print(f"  {len(ports)} ports")
    assert instance.split()[1:-1] == ports
    assert instance.split()[-1] == "rom16x16_column"
    assert f".subckt rom16x16_column {' '.join(column_ports(config))}" in column_netlist(config, load_kit())


@pytest.mark.parametrize("deck", ["column_margin", "column_energy"])
def test_deck_raises_only_the_read_words_local_lines(deck):
    found = sources(deck)
    driven = {net for net, value in found.values() if value.strip() != "0"}
    locals_driven = sorted(net for net in driven if net.startswith("wl"))
    groups_driven = sorted(driven & {f"pchb_{group}" for group in range(4)})
    print(f"  local lines driven: {', '.join(locals_driven)}; group precharge lines: {', '.join(groups_driven)}")
    assert locals_driven == ["wl0_0", "wl3_3"]
    assert groups_driven == ["pchb_0", "pchb_3"]
    assert sorted(net for net in driven if net.startswith("cs")) == ["cs0", "cs3"]
    held = {net for net, value in found.values() if value.strip() == "0"}
    assert {f"wl{row}_{group}" for row in range(4) for group in range(4)} - {"wl0_0", "wl3_3"} <= held
    assert {"pchb_1", "pchb_2"} <= held


def test_group_lines_follow_their_own_edges():
    print("  PCHB_0 and PCHB_3 on the pchb_group edges, once in the margin deck's first read and after")
    found = sources("column_margin")
    assert "pchb_group_rise" in found["vpchb_0"][1] and "pchb_group_fall0" in found["vpchb_0"][1]
    assert "pchb_group_rise" in found["vpchb_3"][1] and "pchb_group_fall15" in found["vpchb_3"][1]
    found = sources("column_energy")
    assert found["vpchb_0"][1].count("pchb_group_fall0_end") == 1
    assert found["vpchb_3"][1].count("pchb_group_fall15_end") == 2


@pytest.mark.parametrize("maker", [make_column_margin, make_column_energy], ids=["margin", "energy"])
def test_deck_is_written_from_the_edge_table(tmp_path, monkeypatch, maker):
    # Write the deck again from benches/column_edges.json; it must be the one in the repository
    committed = maker.DECK.read_text()
    monkeypatch.setattr(maker, "DECK", tmp_path / maker.DECK.name)
    maker.main()
    print(f"  {maker.DECK.name} written again from the table")
    assert (tmp_path / maker.DECK.name).read_text() == committed
    record, _ = make_column_margin.load_edges()
    assert record["command"] in committed and record["source"].split()[0] in committed


# Energy: the stand-in's currents are piecewise linear, the bench's sources are flat while they
# flow, and the simulator lands on every corner, so the integrals are exact to the printed
# digits; 1 fJ covers the rounding.

def source_energies(charges):
    """The bench's source energies from the charges of the local wordline, column select, PCHB, group
    precharge line and SAE; pchb_pj counts PCHB's and the group line's together"""
    wordline, select, precharge, group, sense = charges
    return {name: TT.vdd * charge for name, charge in zip(SOURCES, (wordline, select, precharge + group, sense))}


def test_energy_is_the_charge_above_idle_times_supply(tmp_path):
    # Hold MO5 just above 0.98 VDD at the end of each window
    sources = ((0.1, 0.05, 0.2, 0.12, 0.15), (0.01, 0.01, 0.01, 0.01, 0.01))
    stub = energy_stub((2.0, 1.0), sources, late=[("MO5", 39, 0.99), ("MO5", 49, 0.99)])
    values = run_on_stub(tmp_path, "column_energy", stub, ENERGY)

    expected = {"read_pj": 1.8 * 2.0 - 16 * LOAD_PJ, **source_energies(sources[0])}
    report(values, expected)
    assert expected["read_pj"] == pytest.approx(2.5632)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("charges,internal,window", [
    ((2.5, 1.0), 4.5 - 16 * LOAD_PJ, 0),
    ((1.0, 2.5), 4.5, 1),
    ((2.0, 1.5), 2.7, 1),
], ids=["word0_read", "word15_read", "loads_decide"])
def test_energy_takes_the_worst_window(tmp_path, charges, internal, window):
    # Give each window its own source energies, which must follow read_pj's window
    sources = ((0.1, 0.2, 0.3, 0.25, 0.4), (0.5, 0.6, 0.7, 0.65, 0.8))
    values = run_on_stub(tmp_path, "column_energy", energy_stub(charges, sources), ENERGY)
    expected = {"read_pj": internal, **source_energies(sources[window])}
    report(values, expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-3)


def test_energy_counts_only_charge_out_of_a_source(tmp_path):
    # The column select and the group precharge line give charge back in the first window, which must count as nothing
    sources = ((0.1, -0.05, 0.2, -0.08, 0.15), (0.01, 0.01, 0.01, 0.01, 0.01))
    values = run_on_stub(tmp_path, "column_energy", energy_stub((2.0, 1.0), sources), ENERGY)
    expected = {"wl_pj": 1.8 * 0.1, "cs_pj": 0.0, "pchb_pj": 1.8 * 0.2, "sae_pj": 1.8 * 0.15}
    report(values, expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("word", [0, 15])
def test_energy_counts_the_group_precharge_with_pchb(tmp_path, word):
    # Draw from the read group's precharge line alone, in word 0's window or word 15's
    taken = (0, 0, 0, 0.3, 0)
    empty = (0, 0, 0, 0, 0)
    sources = (taken, empty) if word == 0 else (empty, taken)
    charges = (2.0, 1.0) if word == 0 else (1.0, 2.5)
    values = run_on_stub(tmp_path, "column_energy", energy_stub(charges, sources), ENERGY)
    expected = {"pchb_pj": 1.8 * 0.3, "wl_pj": 0.0, "cs_pj": 0.0, "sae_pj": 0.0}
    report(values, expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-3)


def test_energy_takes_off_only_the_loads_that_rise(tmp_path):
    values = run_on_stub(tmp_path, "column_energy", energy_stub((2.0, 1.0), rising=range(10)), ENERGY)
    expected = {"read_pj": 3.6 - 10 * LOAD_PJ}
    report(values, expected)
    assert values["read_pj"] == pytest.approx(expected["read_pj"], abs=1e-3)


@pytest.mark.parametrize("end", [39, 49])
def test_energy_refuses_a_window_not_restored(tmp_path, end):
    print(f"  MO5 at 0.97 VDD at {end} ns")
    with pytest.raises(SpiceError, match="read_pj was not printed"):
        run_on_stub(tmp_path, "column_energy", energy_stub((2.0, 1.0), late=[("MO5", end, 0.97)]), ENERGY)


def test_energy_refuses_an_undriven_mux_output(tmp_path):
    print("  MO11 held by nothing in the block")
    with pytest.raises(SpiceError, match="mo11"):
        run_on_stub(tmp_path, "column_energy", energy_stub((2.0, 1.0), undriven=("MO11",)), ENERGY)
    assert "read_pj" not in printed(tmp_path, "column_energy")


# Margin, within the tolerance that the bisection's resolution leaves

@pytest.mark.parametrize("falling,steady,expected,bit", [
    (0.56, 1.29, 250.0, 2),
    (0.46, 1.19, 200.0, 13),
], ids=["word0_bit2", "word15_bit13"])
def test_margin_takes_the_least_bit_and_read(tmp_path, falling, steady, expected, bit):
    # Give bits 2 and 13 their own thresholds, 0.81 V and 0.99 V
    thresholds, falling, steady = margin_case({2: 0.81, 13: 0.99}, {2: falling}, {13: steady})
    print(f"  bit 2 reads one by {(0.81 - falling[2]) * 1e3:.0f} mV, "
          f"bit 13 reads zero by {(steady[13] - 0.99) * 1e3:.0f} mV")
    values = run_on_stub(tmp_path, "column_margin", margin_stub(thresholds, falling, steady), MARGIN)
    report(values, {"sense_margin_mv": expected})
    assert values["sense_margin_mv"] == pytest.approx(expected, abs=TOLERANCE_MV)
    assert (values["falling_bit"], values["steady_bit"]) == (2, 13)
    assert min(values["falling_margin_mv"], values["steady_margin_mv"]) == values["sense_margin_mv"]
    worst = "falling_margin_mv" if bit == 2 else "steady_margin_mv"
    assert values[worst] == values["sense_margin_mv"]


def test_margin_takes_the_threshold_from_each_reads_prior_state(tmp_path):
    # Bit 4 switches at 0.9 V from a 0 and at 1.1 V from a 1; word 15 reads it from a 1
    thresholds, falling, steady = margin_case(steady={4: 1.3})
    recovered = list(thresholds)
    recovered[4] = 1.1
    values = run_on_stub(tmp_path, "column_margin", margin_stub(thresholds, falling, steady, recovered), MARGIN)
    report(values, {"steady_margin_mv": 200.0, "falling_margin_mv": 600.0})
    assert values["steady_margin_mv"] == pytest.approx(200.0, abs=TOLERANCE_MV)
    assert values["falling_margin_mv"] == pytest.approx(600.0, abs=TOLERANCE_MV)
    assert values["steady_bit"] == 4


def test_margin_is_negative_for_a_bit_read_wrong(tmp_path):
    # Bit 4 reads a 0 in word 0, so word 15 reads it from the same state as word 0. Its input still
    # crosses half the supply, which the bench needs to time the falling trials.
    thresholds, falling, steady = margin_case({4: 0.75}, {4: 0.85})
    values = run_on_stub(tmp_path, "column_margin", margin_stub(thresholds, falling, steady), MARGIN)
    report(values, {"sense_margin_mv": -100.0})
    assert values["sense_margin_mv"] == pytest.approx(-100.0, abs=TOLERANCE_MV)
    assert values["falling_bit"] == 4


@pytest.mark.parametrize("threshold,figure,expected", [
    (0.38, "falling_margin_mv", 80.0),
    (1.24, "steady_margin_mv", 560.0),
], ids=["low", "high"])
def test_margin_finds_a_threshold_just_inside_the_bracket(tmp_path, threshold, figure, expected):
    # The bracket runs from 0.36 V to 1.26 V at tt, and its outermost trials lie 14 mV inside it
    thresholds, falling, steady = margin_case({9: threshold})
    values = run_on_stub(tmp_path, "column_margin", margin_stub(thresholds, falling, steady), MARGIN)
    report(values, {figure: expected})
    assert values[figure] == pytest.approx(expected, abs=TOLERANCE_MV)
    assert values["sense_margin_mv"] == values[figure]


@pytest.mark.parametrize("threshold", [0.35, 1.27], ids=["below", "above"])
def test_margin_fails_when_a_slice_never_switches(tmp_path, threshold):
    print(f"  bit 9 threshold {threshold} V")
    thresholds, falling, steady = margin_case({9: threshold})
    with pytest.raises(SpiceError, match="whole bracket"):
        run_on_stub(tmp_path, "column_margin", margin_stub(thresholds, falling, steady), MARGIN)
    assert "sense_margin_mv" not in printed(tmp_path, "column_margin")


def test_margin_fails_without_the_second_read(tmp_path):
    print("  the slices see only the first SAE pulse")
    thresholds, falling, steady = margin_case()
    with pytest.raises(SpiceError):
        run_on_stub(tmp_path, "column_margin", margin_stub(thresholds, falling, steady, second=False), MARGIN)
    assert "sense_margin_mv" not in printed(tmp_path, "column_margin")
