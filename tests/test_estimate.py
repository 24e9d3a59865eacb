"""Tests of the stage-delay estimate and its comparison"""

import math

import pytest

from ocaromsizer.rom.estimate import Constants, EstimateError, Network, Stage, stage_delay, within
from ocaromsizer.rom.flat import Device

FIGURES = {"on_n": 5e-4, "on_p": 2e-4, "on_p_long": 1e-4, "gate_n": 1e-15, "gate_p": 1e-15,
           "drain_n": 0.5e-15, "drain_p": 0.5e-15, "overlap_n": 0.1e-15, "overlap_p": 0.1e-15}


@pytest.mark.parametrize("figure,reference", [(1.299, 1.0), (0.701, 1.0), (1.0, 1.0)])
def test_within_passes_up_to_the_tolerance(figure, reference):
    assert abs(within(figure, reference, 0.30)) <= 0.30


@pytest.mark.parametrize("figure,reference", [(1.301, 1.0), (0.699, 1.0), (2.0, 1.0), (1.0, 2.0)])
def test_within_refuses_past_the_tolerance(figure, reference):
    with pytest.raises(EstimateError):
        within(figure, reference, 0.30)


@pytest.mark.parametrize("figure,reference", [(None, 1.0), (1.0, math.nan), (-1.0, 1.0), (1.0, 0.0), ("1", 1.0)])
def test_within_refuses_garbled_figures(figure, reference):
    with pytest.raises(EstimateError):
        within(figure, reference, 0.30)


def test_constants_need_every_figure():
    with pytest.raises(EstimateError):
        Constants.from_figures(1.8, {key: value for key, value in FIGURES.items() if key != "gate_p"})
    with pytest.raises(EstimateError):
        Constants.from_figures(1.8, FIGURES | {"on_n": 0.0})


def test_resistance_follows_width_and_kind():
    constants = Constants.from_figures(1.8, FIGURES)
    narrow = Device("nfet", "Y", "A", "VSS", "VSS", 1.0, 0.15)
    wide = Device("nfet", "Y", "A", "VSS", "VSS", 2.0, 0.15)
    pfet = Device("pfet", "Y", "A", "VDD", "VDD", 1.0, 0.15)
    assert constants.resistance(narrow) == pytest.approx(0.75 * 1.8 / 5e-4)
    assert constants.resistance(wide) == pytest.approx(constants.resistance(narrow) / 2)
    assert constants.resistance(pfet) == pytest.approx(2.5 * constants.resistance(narrow))


@pytest.mark.parametrize("first,second", [(1.0, 0.42), (0.42, 1.0)])
def test_the_weaker_chain_sets_the_delay(first, second):
    constants = Constants.from_figures(1.8, FIGURES)
    devices = [
        Device("nfet", "Y", "A", "VSS", "VSS", first, 0.15),
        Device("nfet", "Y", "A", "VSS", "VSS", second, 0.15),
        Device("pfet", "Z", "Y", "VDD", "VDD", 4.0, 0.15),
    ]
    network = Network(devices, constants)

    # Expected: the narrower nfet's resistance times both drains and the pfet gate
    load = (0.5e-15 + 2 * 0.1e-15) * (first + second) + 1e-15 * 4.0
    expected = 0.75 * 1.8 / (5e-4 * min(first, second)) * load
    assert network.time_constant(Stage("Y", "fall", "A")) == pytest.approx(expected)


def test_a_net_with_no_driver_fails():
    network = Network([Device("nfet", "Y", "A", "VSS", "VSS", 1.0, 0.15)], Constants.from_figures(1.8, FIGURES))
    with pytest.raises(EstimateError):
        network.time_constant(Stage("Y", "rise", "A"))
    with pytest.raises(EstimateError):
        network.time_constant(Stage("Y", "fall", "B"))


def test_ramp_delay_in_closed_form():
    # 1 ps time constant after a 10 ps input edge: hypot(0.693, 5) ps
    delay, transition = stage_delay(1e-12, 10e-12)
    assert delay == pytest.approx(math.hypot(math.log(2), 5) * 1e-12)
    assert transition == pytest.approx(2.2e-12)
