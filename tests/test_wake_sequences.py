"""What the three wake sequence benches measure, on stand-ins of known behaviour"""

from pathlib import Path

import pytest

from ocaromsizer.spice.runner import CORNERS, SpiceError, compose, run
from stubs_wake import wake_sequence_stub

ROOT = Path(__file__).resolve().parent.parent
TT = CORNERS["tt"]

IDLE = ["idle_after_wake_na", "idle_after_read_na", "idle_after_wake_ratio", "good_after_release_ns"]
SHORT = ["wake_short_pd_ns"]
STALE = ["wake_stale_ns", "wake_stale_errors", "en_after_good_ns"]


def run_on_stub(tmp_path, name, stub, expect):
    path = tmp_path / "stub.spice"
    path.write_text(stub)
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    return run(compose(deck, TT, [path]), tmp_path / name, expect)


def check(figures, expected, tolerance):
    for name, value in expected.items():
        print(f"  {name} = {figures[name]:.4f}, expected {value:.4f}")
        assert figures[name] == pytest.approx(value, abs=tolerance)


# Idle after a wake: the reference window is 38 to 43 ns, and the wake's window starts 20 ns after
# RST's last fall past PD's release at 65 ns. Every step is linear over 100 ps and the simulator
# lands on its corners, so the averages are exact to the printed digits; 0.5 nA covers them.

def test_idle_is_the_current_after_the_wake_over_that_after_the_read(tmp_path):
    stub = wake_sequence_stub({}, [3, 67], load=[(0.5, 0.5e-6), (75, 0.2e-6)])
    figures = run_on_stub(tmp_path, "wake_idle", stub, IDLE)
    check(figures, {"idle_after_wake_na": 200, "idle_after_read_na": 500, "good_after_release_ns": 2.025}, 0.5)
    check(figures, {"idle_after_wake_ratio": 0.4}, 0.002)


def test_idle_ratio_keeps_its_sense_when_the_wake_draws_more(tmp_path):
    stub = wake_sequence_stub({}, [3, 67], load=[(0.5, 0.2e-6), (75, 0.5e-6)])
    figures = run_on_stub(tmp_path, "wake_idle", stub, IDLE)
    check(figures, {"idle_after_wake_na": 500, "idle_after_read_na": 200}, 0.5)
    check(figures, {"idle_after_wake_ratio": 2.5}, 0.01)


def test_idle_window_follows_the_reset_release(tmp_path):
    # Window 89.025 to 94.025 ns: 2.5 ns at 300 nA, the 100 ps step, then 2.4 ns at 100 nA
    stub = wake_sequence_stub({}, [3, 69], load=[(0.5, 0.5e-6), (75, 0.3e-6), (91.525, 0.1e-6)])
    figures = run_on_stub(tmp_path, "wake_idle", stub, IDLE)
    check(figures, {"idle_after_wake_na": (0.75 + 0.02 + 0.24) / 5 * 1e3}, 0.5)


@pytest.mark.parametrize("release,passes", [(69.9, True), (70.1, False)], ids=["in_time", "just_late"])
def test_idle_needs_the_reset_released_within_the_run(tmp_path, release, passes):
    print(f"  RST falls at {release} ns; its window must end before 95 ns")
    stub = wake_sequence_stub({}, [3, release], load=[(0.5, 0.5e-6)])
    if passes:
        check(run_on_stub(tmp_path, "wake_idle", stub, IDLE), {"idle_after_wake_ratio": 1.0}, 0.002)
    else:
        with pytest.raises(SpiceError):
            run_on_stub(tmp_path, "wake_idle", stub, IDLE)


def test_idle_refuses_a_q_high_after_the_wake(tmp_path):
    print("  Q4 rises at 80 ns with no EN")
    stub = wake_sequence_stub({4: 80}, [3, 67], load=[(0.5, 0.5e-6)])
    with pytest.raises(SpiceError, match="idle_after_wake_na was not printed"):
        run_on_stub(tmp_path, "wake_idle", stub, IDLE)


def test_idle_fails_when_reset_is_never_released(tmp_path):
    stub = wake_sequence_stub({}, [3], load=[(0.5, 0.5e-6)])
    with pytest.raises(SpiceError):
        run_on_stub(tmp_path, "wake_idle", stub, IDLE)


# Short power-down: PD's release crosses half VDD at 70 ns, each Q at 25 ps past its step

def rises_after(start, late):
    rises = {bit: start for bit in range(16)}
    rises.update(late)
    return rises


@pytest.mark.parametrize("late,expected", [({3: 75.5, 12: 74.0}, 5.525), ({3: 74.0, 12: 76.0}, 6.025)],
                         ids=["bit3", "bit12"])
def test_short_takes_the_last_q_after_the_release(tmp_path, late, expected):
    stub = wake_sequence_stub(rises_after(72, late), [3, 71])
    check(run_on_stub(tmp_path, "wake_short", stub, SHORT), {"wake_short_pd_ns": expected}, 0.005)


def test_short_refuses_a_q_that_never_rises(tmp_path):
    rises = rises_after(72, {})
    del rises[9]
    with pytest.raises(SpiceError):
        run_on_stub(tmp_path, "wake_short", wake_sequence_stub(rises, [3, 71]), SHORT)


def test_short_refuses_a_q_high_before_the_release(tmp_path):
    print("  Q0 rises at 60 ns, inside the power-down")
    with pytest.raises(SpiceError):
        run_on_stub(tmp_path, "wake_short", wake_sequence_stub(rises_after(72, {0: 60}), [3, 71]), SHORT)


# Stale request: PD's release crosses half VDD at 45 ns and EN at 48.05 ns

@pytest.mark.parametrize("late,expected", [({7: 51.5, 2: 50.5}, 6.525), ({7: 50.5, 2: 52.0}, 7.025)],
                         ids=["bit7", "bit2"])
def test_stale_takes_the_last_q_of_word_0(tmp_path, late, expected):
    stub = wake_sequence_stub(rises_after(50, late), [3, 47.35])
    figures = run_on_stub(tmp_path, "wake_stale", stub, STALE)
    check(figures, {"wake_stale_ns": expected, "wake_stale_errors": 0, "en_after_good_ns": 0.675}, 0.005)


def test_stale_counts_bits_that_rise_before_the_request(tmp_path):
    print("  Q2 and Q11 rise at 47.5 ns, before EN")
    stub = wake_sequence_stub(rises_after(50, {2: 47.5, 11: 47.5}), [3, 47.35])
    check(run_on_stub(tmp_path, "wake_stale", stub, STALE), {"wake_stale_errors": 2}, 0)


def test_stale_counts_a_bit_that_never_shows_word_0(tmp_path):
    rises = rises_after(50, {})
    del rises[13]
    figures = run_on_stub(tmp_path, "wake_stale", wake_sequence_stub(rises, [3, 47.35]), ["wake_stale_errors"])
    print(f"  figures {figures}")
    assert figures["wake_stale_errors"] == 1
    assert "wake_stale_ns" not in figures
