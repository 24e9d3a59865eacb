"""Tests of the ngspice runner"""

import pytest

from ocaromsizer.spice.runner import CORNERS, SpiceError, compose, figures, render, run

DIVIDER = """divider
V1 a 0 2
R1 a b 1k
R2 b 0 1k
.control
op
let half_v = v(b)
{extra}
print half_v
.endc
.end
"""


def test_figures_are_parsed():
    parsed = figures("Circuit: divider\nhalf_v = 1.0e+00\nnoise line\nx = 2\n")
    assert parsed == {"half_v": 1.0, "x": 2.0}


def test_a_good_run_prints_its_figures(tmp_path):
    assert run(DIVIDER.format(extra=""), tmp_path, ["half_v"])["half_v"] == pytest.approx(1.0)


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="not printed"):
        run(DIVIDER.format(extra=""), tmp_path, ["other"])


def test_an_error_line_fails(tmp_path):
    with pytest.raises(SpiceError):
        run(DIVIDER.format(extra="let broken = v(nowhere)"), tmp_path, ["half_v"])


def test_a_non_finite_figure_fails(tmp_path):
    deck = DIVIDER.replace("let half_v = v(b)", "let half_v = 0/0")
    with pytest.raises(SpiceError):
        run(deck, tmp_path, ["half_v"])


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        run("broken\nR1 a\n.end\n", tmp_path, ["half_v"])


def test_a_template_fills_its_values():
    deck = render("divider\nV1 a 0 {{ volts }}\n{% for k in range(2) %}R{{ k }} a 0 {{ ohms }}\n{% endfor %}",
                  {"volts": 2, "ohms": "1k"})
    assert deck == "divider\nV1 a 0 2\nR0 a 0 1k\nR1 a 0 1k\n"


def test_a_template_name_without_a_value_fails():
    with pytest.raises(SpiceError, match="'ohms' is undefined"):
        render("divider\nR1 a 0 {{ ohms }}\n", {"volts": 2})
    with pytest.raises(SpiceError, match="deck template"):
        render("divider\n{% for %}\n", {})


def test_offsets_sit_in_series_with_the_gates():
    deck = render('shifted\n{% import "devices.sp.j2" as device %}\n'
                  '{{ device.nfet("n1", "d", "g", "0", "0", 0.42, 0.15, 0.05) }}\n'
                  '{{ device.pfet("p1", "d", "g", "vdd", "vdd", 0.84, 0.15, 0.05) }}\n', {})
    assert deck.splitlines() == [
        "shifted",
        "Vn1 g n1_g 0.05",
        "Xn1 d n1_g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "Vp1 p1_g g 0.05",
        "Xp1 d p1_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
    ]


def test_a_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        compose("title\n.end\n", CORNERS["tt"])
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(SpiceError, match="not found"):
        compose("title\n.end\n", CORNERS["tt"])


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run(DIVIDER.format(extra=""), tmp_path / "run", ["half_v"])


DEVICE = """one nfet with the kit's models
Vg g 0 {vdd}
Vd d 0 {vdd}
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
op
let on_ua = -i(vd)*1e6
print on_ua
.endc
.end
"""


def test_a_seed_selects_the_mismatch_models():
    plain = compose(DEVICE, CORNERS["ss_hot"])
    drawn = compose(DEVICE, CORNERS["ss_hot"], seed=7)
    assert " ss\n" in plain and ".option seed" not in plain
    assert " ss_mm\n" in drawn and ".option seed=7\n" in drawn


def test_seeds_repeat_and_differ(tmp_path):
    currents = {}
    for label, seed in (("first", 1), ("again", 1), ("other", 2)):
        deck = compose(DEVICE, CORNERS["tt"], seed=seed)
        currents[label] = run(deck, tmp_path / label, ["on_ua"])["on_ua"]
    print(f"  on-current {currents['first']:.3f} uA with seed 1 twice, {currents['other']:.3f} uA with seed 2")
    assert currents["first"] == currents["again"]
    assert currents["first"] != currents["other"]
