"""What the column margin and energy benches measure, on stand-ins of known behaviour"""

import pytest

from ocaromsizer.spice.runner import CORNERS, SpiceError, figures
from stubs_column import energy_stub, margin_stub
from stubs_more import MARGIN_TOLERANCE_MV as TOLERANCE_MV, margin_case
from test_benches_more import report, run_on_stub

TT = CORNERS["tt"]

# Energy of one 20 fF load charged from VDDI, in pJ
LOAD_PJ = 20e-3 * TT.vdd ** 2

ENERGY = ["read_pj", "wl_pj", "cs_pj", "pchb_pj", "sae_pj"]
SOURCES = ["wl_pj", "cs_pj", "pchb_pj", "sae_pj"]
MARGIN = ["sense_margin_mv", "falling_margin_mv", "steady_margin_mv", "falling_bit", "steady_bit",
          "worst_threshold_mv"]


def printed(tmp_path, name):
    return figures((tmp_path / name / "run.log").read_text())


# Energy: the stand-in's currents are piecewise linear, the bench's sources are flat while they
# flow, and the simulator lands on every corner, so the integrals are exact to the printed
# digits; 1 fJ covers the rounding.

def source_energies(charges):
    return {name: TT.vdd * charge for name, charge in zip(SOURCES, charges)}


def test_energy_is_the_charge_above_idle_times_supply(tmp_path):
    # Hold MO5 just above 0.98 VDD at the end of each window
    sources = ((0.1, 0.05, 0.2, 0.15), (0.01, 0.01, 0.01, 0.01))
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
    sources = ((0.1, 0.2, 0.3, 0.4), (0.5, 0.6, 0.7, 0.8))
    values = run_on_stub(tmp_path, "column_energy", energy_stub(charges, sources), ENERGY)
    expected = {"read_pj": internal, **source_energies(sources[window])}
    report(values, expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-3)


def test_energy_counts_only_charge_out_of_a_source(tmp_path):
    # The column select gives charge back in the first window, which must count as nothing
    sources = ((0.1, -0.05, 0.2, 0.15), (0.01, 0.01, 0.01, 0.01))
    values = run_on_stub(tmp_path, "column_energy", energy_stub((2.0, 1.0), sources), ENERGY)
    expected = {"wl_pj": 1.8 * 0.1, "cs_pj": 0.0, "pchb_pj": 1.8 * 0.2, "sae_pj": 1.8 * 0.15}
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
