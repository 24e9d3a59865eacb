"""Tests of the wiring capacitance read from an extracted netlist"""

from pathlib import Path

import pytest

from ocaromsizer.rom.extracted import ExtractedError, group_capacitance, group_of, net_capacitance

CASES = Path(__file__).parent / "cases"


def test_capacitance_by_net_and_group():
    nets, total = net_capacitance(CASES / "extracted_small.spice")
    print(f"  nets {nets}, total {total} fF")
    assert total == pytest.approx(4.75)
    assert nets["WL0"] == pytest.approx(3.5)
    assert nets["MO0"] == pytest.approx(1.0)
    assert nets["SAE"] == pytest.approx(0.5)
    groups = group_capacitance(nets)
    assert groups["wordlines"] == (pytest.approx(3.5), 1)
    assert groups["bitlines"] == (pytest.approx(0.75), 1)


@pytest.mark.parametrize("net,group", [
    ("xarray_bl12", "bitlines"), ("MO3", "mux outputs (sense inputs)"), ("xsense4_db", "latch nodes"),
    ("xsense4_sn", "sense nodes"), ("xsense10_t", "latch nodes"), ("xsense0_qb", "Q driver nodes and Q"),
    ("Q15", "Q driver nodes and Q"), ("net_1_2", "other nets"),
])
def test_nets_fall_in_their_groups(net, group):
    assert group_of(net) == group


@pytest.mark.parametrize("line,message", [
    ("C0 WL0 VSS", "cannot read"),
    ("C0 WL0 VSS 1e-15 extra", "cannot read"),
    ("C0 WL0 VSS -1e-15", "finite positive"),
    ("C0 WL0 VSS 1.2.3e-15", "not a number"),
])
def test_a_garbled_capacitor_fails(tmp_path, line, message):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt blk WL0 VSS\n{line}\n.ends\n")
    with pytest.raises(ExtractedError, match=message):
        net_capacitance(path)


def test_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="not found"):
        net_capacitance(tmp_path / "none.spice")
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ExtractedError, match="no .subckt"):
        net_capacitance(path)
