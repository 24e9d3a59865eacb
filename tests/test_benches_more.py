"""What the energy, margin and wake benches measure, on stand-ins of known behaviour"""

from pathlib import Path

import pytest

from ocaromsizer.spice.runner import CORNERS, SpiceError, compose, run
from stubs_more import MARGIN_TOLERANCE_MV as TOLERANCE_MV, energy_stub, margin_case, margin_stub, wake_stub

ROOT = Path(__file__).resolve().parent.parent
TT = CORNERS["tt"]

# Energy of one 20 fF load charged from VDD, in pJ
LOAD_PJ = 20e-3 * TT.vdd ** 2

ENERGY = ["read_pj", "read_total_pj", "address_pj", "idle_ua"]
MARGIN = ["sense_margin_mv", "falling_margin_mv", "steady_margin_mv", "falling_bit", "steady_bit",
          "worst_threshold_mv"]
WAKE = ["wake_ns", "vddi_mv"]


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def run_on_stub(tmp_path, name, stub, expect):
    path = tmp_path / "stub.spice"
    path.write_text(stub)
    return run(compose(bench(name), TT, [path]), tmp_path / name, expect)


def report(figures, expected):
    for name, value in expected.items():
        print(f"  {name} = {figures[name]:.4f}, expected {value:.4f}")


# Energy: the stand-in's supply current is piecewise linear and the simulator lands on every
# corner of it, so the integrals are exact to the printed digits; 1 fJ covers the rounding.

def test_energy_is_the_charge_above_idle_times_supply(tmp_path):
    # Hold MO5 and RBL just above 0.98 VDD at the ends of their windows
    stub = energy_stub((2.0, 1.0), (0.5, 0.3), late=[("MO5", 39, 0.99), ("RBL", 49, 0.99)])
    figures = run_on_stub(tmp_path, "energy", stub, ENERGY)

    expected = {"read_total_pj": 1.8 * 2.0, "read_pj": 1.8 * 2.0 - 16 * LOAD_PJ, "address_pj": 1.8 * 0.5,
                "idle_ua": 20.0}
    report(figures, expected)
    assert expected["read_pj"] == pytest.approx(2.5632)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("charges,decoded,total,internal,address", [
    ((2.5, 1.0), (0.6, 0.2), 4.5, 4.5 - 16 * LOAD_PJ, 1.08),
    ((1.0, 2.5), (0.2, 0.6), 4.5, 4.5, 1.08),
    ((2.0, 1.5), (0.0, 0.0), 3.6, 2.7, 0.0),
], ids=["all_first", "all_second", "total_first_internal_second"])
def test_energy_takes_the_worst_window(tmp_path, charges, decoded, total, internal, address):
    figures = run_on_stub(tmp_path, "energy", energy_stub(charges, decoded), ENERGY)
    expected = {"read_total_pj": total, "read_pj": internal, "address_pj": address}
    report(figures, expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3)


def test_energy_takes_off_only_the_loads_that_rise(tmp_path):
    figures = run_on_stub(tmp_path, "energy", energy_stub((2.0, 1.0), rising=range(10)), ENERGY)
    expected = {"read_pj": 3.6 - 10 * LOAD_PJ}
    report(figures, expected)
    assert figures["read_pj"] == pytest.approx(expected["read_pj"], abs=1e-3)


@pytest.mark.parametrize("net,end", [("MO5", 39), ("RBL", 49)])
def test_energy_refuses_a_window_not_restored(tmp_path, net, end):
    print(f"  {net} at 0.97 VDD at {end} ns")
    with pytest.raises(SpiceError, match="read_pj was not printed"):
        run_on_stub(tmp_path, "energy", energy_stub((2.0, 1.0), late=[(net, end, 0.97)]), ENERGY)


def test_energy_fails_without_the_replica_bitline(tmp_path):
    with pytest.raises(SpiceError, match="xdut.rbl"):
        run_on_stub(tmp_path, "energy", energy_stub((2.0, 1.0), omit=("RBL",)), ENERGY)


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
    figures = run_on_stub(tmp_path, "margin", margin_stub(thresholds, falling, steady), MARGIN)
    report(figures, {"sense_margin_mv": expected})
    assert figures["sense_margin_mv"] == pytest.approx(expected, abs=TOLERANCE_MV)
    assert (figures["falling_bit"], figures["steady_bit"]) == (2, 13)
    assert min(figures["falling_margin_mv"], figures["steady_margin_mv"]) == figures["sense_margin_mv"]
    worst = "falling_margin_mv" if bit == 2 else "steady_margin_mv"
    assert figures[worst] == figures["sense_margin_mv"]


def test_margin_takes_the_threshold_from_each_reads_prior_state(tmp_path):
    # Bit 4 switches at 0.9 V from a 0 and at 1.1 V from a 1; word 15 reads it from a 1
    thresholds, falling, steady = margin_case(steady={4: 1.3})
    recovered = list(thresholds)
    recovered[4] = 1.1
    figures = run_on_stub(tmp_path, "margin", margin_stub(thresholds, falling, steady, recovered), MARGIN)
    report(figures, {"steady_margin_mv": 200.0, "falling_margin_mv": 600.0})
    assert figures["steady_margin_mv"] == pytest.approx(200.0, abs=TOLERANCE_MV)
    assert figures["falling_margin_mv"] == pytest.approx(600.0, abs=TOLERANCE_MV)
    assert figures["steady_bit"] == 4


@pytest.mark.parametrize("threshold,figure,expected", [
    (0.38, "falling_margin_mv", 80.0),
    (1.24, "steady_margin_mv", 560.0),
], ids=["low", "high"])
def test_margin_finds_a_threshold_just_inside_the_bracket(tmp_path, threshold, figure, expected):
    # The bracket runs from 0.36 V to 1.26 V at tt, and its outermost trials lie 14 mV inside it
    thresholds, falling, steady = margin_case({9: threshold})
    figures = run_on_stub(tmp_path, "margin", margin_stub(thresholds, falling, steady), MARGIN)
    report(figures, {figure: expected})
    assert figures[figure] == pytest.approx(expected, abs=TOLERANCE_MV)
    assert figures["sense_margin_mv"] == figures[figure]


@pytest.mark.parametrize("threshold", [0.35, 1.27], ids=["below", "above"])
def test_margin_fails_when_a_slice_never_switches(tmp_path, threshold):
    print(f"  bit 9 threshold {threshold} V")
    thresholds, falling, steady = margin_case({9: threshold})
    with pytest.raises(SpiceError, match="whole bracket"):
        run_on_stub(tmp_path, "margin", margin_stub(thresholds, falling, steady), MARGIN)


def test_margin_fails_without_the_second_sae_edge(tmp_path):
    thresholds, falling, steady = margin_case()
    with pytest.raises(SpiceError):
        run_on_stub(tmp_path, "margin", margin_stub(thresholds, falling, steady, second=False), MARGIN)


# Wake: PD and every Q step linearly over 50 ps and the simulator lands on the corners, so the
# half-VDD crossings are exact; 5 ps covers the printed digits.

def wake_rises(late):
    rises = {bit: 47.0 for bit in range(16)}
    rises.update(late)
    return rises


def test_wake_is_pd_release_to_the_last_q(tmp_path):
    # Hold VDDI just under 0.1 V at the release, after a stray pulse on Q3 and Q12
    stub = wake_stub(wake_rises({3: 48.2}), vddi_release=0.09, stray=(3, 12))
    figures = run_on_stub(tmp_path, "wake", stub, WAKE)
    expected = {"wake_ns": 48.225 - 45.0, "vddi_mv": 90.0}
    report(figures, expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.005)


@pytest.mark.parametrize("late,expected", [
    ({3: 48.7, 12: 48.2}, 3.725),
    ({3: 48.2, 12: 49.0}, 4.025),
], ids=["bit3", "bit12"])
def test_wake_takes_the_last_q(tmp_path, late, expected):
    figures = run_on_stub(tmp_path, "wake", wake_stub(wake_rises(late)), WAKE)
    report(figures, {"wake_ns": expected})
    assert figures["wake_ns"] == pytest.approx(expected, abs=0.005)


def test_wake_counts_a_q_from_its_last_rise(tmp_path):
    # Q5 rises at 46 ns, falls at 46.5 ns and rises again at 48.5 ns
    stub = wake_stub(wake_rises({5: 46.0}), after=[(5, 46.5, 0), (5, 48.5, 1)])
    figures = run_on_stub(tmp_path, "wake", stub, WAKE)
    report(figures, {"wake_ns": 3.525})
    assert figures["wake_ns"] == pytest.approx(3.525, abs=0.005)


def test_wake_refuses_a_q_that_ends_low(tmp_path):
    print("  Q9 rises at 47 ns and falls at 50 ns")
    with pytest.raises(SpiceError, match="wake_ns was not printed"):
        run_on_stub(tmp_path, "wake", wake_stub(wake_rises({}), after=[(9, 50.0, 0)]), WAKE)


def test_wake_refuses_vddi_not_discharged(tmp_path):
    print("  VDDI at 0.11 V at the release")
    with pytest.raises(SpiceError, match="wake_ns was not printed"):
        run_on_stub(tmp_path, "wake", wake_stub(wake_rises({}), vddi_release=0.11), WAKE)


def test_wake_fails_when_a_q_never_rises(tmp_path):
    rises = wake_rises({})
    del rises[7]
    with pytest.raises(SpiceError, match="valid"):
        run_on_stub(tmp_path, "wake", wake_stub(rises), WAKE)


def test_wake_fails_without_vddi(tmp_path):
    with pytest.raises(SpiceError, match="xdut.vddi"):
        run_on_stub(tmp_path, "wake", wake_stub(wake_rises({}), vddi=False), WAKE)
