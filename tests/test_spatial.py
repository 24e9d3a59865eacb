"""The spatial variability model, its draws, its study view and the engine's spatial term"""

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ocaromsizer.rom.coordinates import CoordinateError, read_centres, transistors, write_centres
from ocaromsizer.rom.spatial_view import SOURCE, study_view
from ocaromsizer.sizing import proof, size, spatial
from ocaromsizer.sizing.spatial import Spatial, SpatialError

ROOT = Path(__file__).resolve().parent.parent
SWAP = ROOT / "tests" / "cases" / "spatial_swap.patch"


def hand_errors(module):
    """rho at d = lambda is e^-1 and at d = 2 lambda e^-2, by hand, for lambda = 50 um."""
    model = module.Spatial(0.010, 50.0)
    errors = []
    for distance, expected in ((50.0, math.exp(-1)), (100.0, math.exp(-2)), (0.0, 1.0)):
        value = float(model.rho(distance))
        print(f"  rho({distance:g} um) = {value:.6f}, by hand {expected:.6f}")
        if abs(value - expected) > 1e-12:
            errors.append((distance, value, expected))
    return errors


def test_rho_matches_the_hand_values():
    assert hand_errors(spatial) == []


def test_the_swapped_distance_and_lambda_fail_the_hand_test(tmp_path):
    # Apply the deliberate test bug to a copy of the module and run the same hand test on it
    copy = tmp_path / "ocaromsizer"
    shutil.copytree(ROOT / "ocaromsizer", copy, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(SWAP)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("swapped_spatial", copy / "sizing" / "spatial.py")
    module = importlib.util.module_from_spec(spec)
    module.__package__ = "ocaromsizer.sizing"
    spec.loader.exec_module(module)
    errors = hand_errors(module)
    print(f"  the patched copy misses at {[distance for distance, *_ in errors]} um")
    assert 100.0 in [distance for distance, *_ in errors]


def test_the_sample_covariance_of_4000_draws_lies_within_its_bounds():
    model = Spatial(0.010, 50.0)
    points = [(0.0, 0.0), (30.0, 40.0), (200.0, 0.0)]
    expected = model.covariance(points)
    draws = model.draw(points, 4000, np.random.default_rng(11))
    sample = np.cov(draws, rowvar=False)

    # The standard error of a sample covariance of normal draws is sqrt((c_ii c_jj + c_ij^2) / n)
    error = np.sqrt((np.outer(np.diag(expected), np.diag(expected)) + expected ** 2) / len(draws))
    print(f"  correlations {np.round(np.corrcoef(draws, rowvar=False)[0], 3)}, model "
          f"{np.round(expected[0] / expected[0, 0], 3)}; largest gap {np.max(np.abs(sample - expected) / error):.2f} SE")
    assert np.all(np.abs(sample - expected) < 4 * error)
    assert expected[0, 1] == pytest.approx(1e-4 * math.exp(-1))


def test_two_devices_at_one_place_draw_the_same_offset():
    model = Spatial()
    draws = model.draw([(5.0, 5.0), (5.0, 5.0), (60.0, 5.0)], 200, np.random.default_rng(3))
    print(f"  largest difference of the shared place {np.abs(draws[:, 0] - draws[:, 1]).max():.2e} V")
    assert np.allclose(draws[:, 0], draws[:, 1], atol=1e-12)
    assert np.std(draws[:, 0]) == pytest.approx(0.010, rel=0.15)


def test_draws_repeat_with_their_seed_and_differ_with_another():
    model = Spatial()
    points = [(0, 0), (10, 0)]
    first = model.draw(points, 5, np.random.default_rng(8))
    assert np.array_equal(first, model.draw(points, 5, np.random.default_rng(8)))
    assert not np.array_equal(first, model.draw(points, 5, np.random.default_rng(9)))


@pytest.mark.parametrize("sigma,length", [(-1e-3, 50.0), (0.01, 0.0), (0.01, -5.0), (float("nan"), 50.0)])
def test_bad_settings_are_refused(sigma, length):
    with pytest.raises(SpatialError):
        Spatial(sigma, length)


def test_the_settings_line_names_both_settings():
    assert Spatial().settings() == "spatial model: sigma 10 mV, correlation length lambda 50 um"


@pytest.mark.parametrize("text,message", [
    ("device,x_um,y_um\nXa/X0,1.0\n", "2 fields"),
    ("device,x_um,y_um\nXa/X0,1.0,north\n", "not a coordinate"),
    ("device,x_um,y_um\nXa/X0,1.0,2.0\nXa/X0,3.0,4.0\n", "second coordinate"),
    ("device,x,y\nXa/X0,1.0,2.0\n", "first row"),
    ("device,x_um,y_um\nXa X0,1.0,2.0\n", "not an instance path"),
    ("device,x_um,y_um\nXa/X0,inf,2.0\n", "finite"),
])
def test_a_garbled_coordinate_file_fails(tmp_path, text, message):
    path = tmp_path / "centres.csv"
    path.write_text(text)
    with pytest.raises(CoordinateError, match=message):
        read_centres(path)


def test_a_missing_coordinate_file_fails(tmp_path):
    with pytest.raises(CoordinateError, match="not found"):
        read_centres(tmp_path / "none.csv")


def test_a_coordinate_file_reads_back_as_written(tmp_path):
    rows = [("Xa/X0", 1.25, -2.5), ("Xb/Xr0c1/X0", 30.0, 4.125)]
    write_centres(tmp_path / "c.csv", rows, "a test")
    assert read_centres(tmp_path / "c.csv") == rows


NETLIST = """* two levels
.subckt leaf A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt top IN OUT VDD VSS
Xa IN MID VDD VSS leaf
Xb MID OUT VDD VSS leaf
.ends
"""


def test_the_study_view_puts_one_source_at_each_gate_with_its_sense():
    offsets = {"Xa/X0": 0.01, "Xa/X1": 0.02, "Xb/X0": -0.03, "Xb/X1": 0.0}
    view = study_view(NETLIST, "top", offsets)
    print(view)
    sources = [line for line in view.splitlines() if line.startswith(SOURCE)]
    assert len(sources) == 4
    assert "VdvtXa__X0 IN Xa__X0__g 0.01" in view
    assert "VdvtXa__X1 Xa__X1__g IN 0.02" in view
    assert "XXb__X0 OUT Xb__X0__g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in view
    assert "XXa__X0 MID Xa__X0__g VSS VSS" in view


def test_the_study_view_needs_an_offset_for_every_transistor():
    with pytest.raises(CoordinateError, match="missing"):
        study_view(NETLIST, "top", {"Xa/X0": 0.0})


def test_the_signed_off_netlist_holds_no_offset_source():
    text = (ROOT / "build" / "spice" / "rom16x16.spice").read_text()
    assert not [line for line in text.splitlines() if line.startswith(("V", "v"))]
    view = study_view(text, "rom16x16", {t.path: 0.0 for t in transistors(text, "rom16x16")})
    assert sum(line.startswith(SOURCE) for line in view.splitlines()) == len(transistors(text, "rom16x16"))


def test_whitening_at_a_point_with_no_spatial_term_matches_the_independent_groups():
    sizing = proof.sizing()
    alone = size.size(sizing, 0.9)
    whitened = size.size(sizing, 0.9, spatial=np.zeros((len(sizing.groups), len(sizing.groups))))
    print(f"  w_3 {alone.design['w_3']:.6f} and {whitened.design['w_3']:.6f}, budget terms "
          f"{alone.rows[0].budget:.5f} and {whitened.rows[0].budget:.5f} ps")
    assert whitened.design == pytest.approx(alone.design, rel=1e-5)
    assert whitened.rows[0].budget == pytest.approx(alone.rows[0].budget, rel=1e-4)


def test_a_spatial_term_from_group_centres_widens_the_budget():
    sizing = proof.sizing()
    names = [group.name for group in sizing.groups]
    centres = spatial.group_centres([(f"X{name}", 4.0 * k, 0.0) for k, name in enumerate(names)],
                                    {name: [f"X{name}"] for name in names})
    term = spatial.group_covariance(Spatial(), centres, names)
    alone = size.size(sizing, 0.9)
    correlated = size.size(sizing, 0.9, spatial=term)
    print(f"  budget term {alone.rows[0].budget:.3f} ps alone, {correlated.rows[0].budget:.3f} ps with the spatial "
          f"term; w_3 {alone.design['w_3']:.4f} and {correlated.design['w_3']:.4f}")
    assert correlated.rows[0].budget > alone.rows[0].budget
    assert correlated.design["w_3"] > alone.design["w_3"]


def test_a_group_without_a_coordinate_fails():
    with pytest.raises(SpatialError, match="Xn9"):
        spatial.group_centres([("Xn1", 0.0, 0.0)], {"n": ["Xn1", "Xn9"]})


@pytest.mark.spice
def test_the_study_view_with_no_offset_reads_as_the_schematic(tmp_path):
    from ocaromsizer.spice.runner import CORNERS, compose, run

    netlist = ROOT / "build" / "spice" / "rom16x16.spice"
    text = netlist.read_text()
    view = tmp_path / "view.spice"
    view.write_text(study_view(text, "rom16x16", {t.path: 0.0 for t in transistors(text, "rom16x16")}))
    bench = (ROOT / "benches" / "read.sp").read_text()
    access = {name: run(compose(bench, CORNERS["tt"], [path]), tmp_path / name, ["access_ns"])["access_ns"]
              for name, path in (("schematic", netlist), ("view", view))}
    print(f"  access at tt: {access}")
    assert access["view"] == pytest.approx(access["schematic"], rel=1e-3)
