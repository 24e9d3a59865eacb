"""Read energy by part at tt, against a hand count of C V squared"""

from pathlib import Path

import pytest

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.config import load_config
from ocaromsizer.rom.energy import PARTS, EnergyError, parts_deck, split_view
from ocaromsizer.rom.estimate import CONSTANTS_DECK, Constants, EstimateError, within
from ocaromsizer.rom.handcount import CHARGED, WORDLINE, contacted_bitlines, hand_charges, hand_count
from ocaromsizer.rom.netlister import macro_netlist
from ocaromsizer.spice.runner import CORNERS, compose, run

ROOT = Path(__file__).resolve().parent.parent
TOP = "rom16x16"
TT = CORNERS["tt"]
TOLERANCE = 0.25

# Parts that miss the tolerance, each kept as a listed miss. The count takes every gate at its
# capacitance with gate and drain at half the supply, but the contacted cells on the local wordline and
# the mux devices on the column select see their drains fall under a high gate, which draws about twice
# that charge; CS0 dips by a fifth of the supply as the mux outputs fall and its driver pulls it back.
MISSES = {
    "wordline": "miss:energy_hand_count_wordline",
    "column_select": "miss:energy_hand_count_column_select",
}

# Per-um figures for the checks that run no simulator
FIGURES = {"on_n": 5e-4, "on_p": 2e-4, "on_p_long": 1e-4, "gate_n": 1e-15, "gate_p": 1e-15,
           "drain_n": 0.5e-15, "drain_p": 0.5e-15, "overlap_n": 0.1e-15, "overlap_p": 0.1e-15}


@pytest.fixture(scope="module")
def design():
    return load_config(ROOT / "designs/rom16x16.toml")


@pytest.fixture(scope="module")
def netlist(design):
    return macro_netlist(design, load_kit())


@pytest.fixture(scope="module")
def comparison(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")

    # Measure the device figures at tt
    print("\n  running the device constants deck at tt")
    constants = Constants.from_figures(TT.vdd, run(compose(CONSTANTS_DECK, TT), folder / "constants"))

    # Run the energy bench on the split view
    print("  running the split-view energy bench at tt")
    view, meters = split_view(netlist, TOP)
    (folder / "split.spice").write_text(view)
    deck = parts_deck((ROOT / "benches/energy.sp").read_text(), meters)
    names = [f"part_{part.key}_pj" for part in PARTS]
    figures = run(compose(deck, TT, [folder / "split.spice"]), folder / "run", names)

    # Set each part's simulated energy beside its hand count
    hand = hand_count(netlist, constants, TT.vdd)
    rows = {part.key: (figures[f"part_{part.key}_pj"], hand[part.key]) for part in PARTS}
    print(f"  {'part':14} {'simulated pJ':>12} {'hand pJ':>8} {'difference':>10}")
    for key, (simulated, counted) in rows.items():
        print(f"  {key:14} {simulated:12.4f} {counted:8.4f} {(simulated - counted) / counted:+10.1%}")
    return rows


def test_every_part_is_counted_and_simulated(comparison):
    assert set(comparison) == {part.key for part in PARTS}
    for simulated, counted in comparison.values():
        assert simulated > 0 and counted > 0


@pytest.mark.parametrize("key", [
    pytest.param(part.key, marks=pytest.mark.xfail(strict=True, raises=EstimateError, reason=MISSES[part.key]))
    if part.key in MISSES else part.key
    for part in PARTS
])
def test_part_within_tolerance_of_the_hand_count(comparison, key):
    simulated, counted = comparison[key]
    difference = within(simulated, counted, TOLERANCE)
    print(f"  {key}: simulated {simulated:.4f} pJ, hand {counted:.4f} pJ, {difference:+.1%}")


def test_bitlines_follow_the_contacts_of_the_selected_row(design, netlist):
    bitlines = contacted_bitlines(netlist, TOP, WORDLINE)
    contacts = sum(design.programmed(0, column) for column in range(0, design.columns, design.mux))
    print(f"  {len(bitlines)} bitlines on {WORDLINE}, {contacts} contacts in row 0, column group 0 of the image")
    assert len(bitlines) == contacts
    assert all(name.startswith("Xarray.BL") for name in bitlines)


def test_a_missing_net_is_refused(netlist):
    constants = Constants.from_figures(TT.vdd, FIGURES)

    # Refuse a net that the table names and the netlist lacks
    charged = {"sae": {"Xcontrol.SAEX": 1}}
    with pytest.raises(EnergyError, match="Xcontrol.SAEX"):
        hand_count(netlist, constants, TT.vdd, charged=charged)

    # Refuse the slices' X once the sense cell no longer has it
    renamed = netlist.replace(" X SN T ", " XN SN T ").replace(" DB X VSS ", " DB XN VSS ")
    assert renamed.count(" XN ") == 2
    with pytest.raises(EnergyError, match=r"Xsense0\.X"):
        hand_count(renamed, constants, TT.vdd)


def test_doubling_a_net_doubles_its_share(netlist):
    constants = Constants.from_figures(TT.vdd, FIGURES)
    net = "Xcontrol.SAEB"
    once = {charge.net: charge for charge in hand_charges(netlist, constants, TT.vdd)}[net]

    # Count the net's rises twice over
    charged = {part: dict(nets) for part, nets in CHARGED.items()}
    charged["sae"][net] *= 2
    twice = {charge.net: charge for charge in hand_charges(netlist, constants, TT.vdd, charged=charged)}[net]
    assert twice.pj == pytest.approx(2 * once.pj)

    # Check the part by hand: one more share, nothing else
    before = hand_count(netlist, constants, TT.vdd)
    after = hand_count(netlist, constants, TT.vdd, charged=charged)
    assert after["sae"] - before["sae"] == pytest.approx(once.pj)
    assert once.pj == pytest.approx(once.capacitance * TT.vdd ** 2 * 1e12)
    assert {key: value for key, value in after.items() if key != "sae"} == \
        {key: value for key, value in before.items() if key != "sae"}
