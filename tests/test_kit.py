"""Tests of the kit description"""

import pytest

from ocaromsizer.kit import KitError, load_kit


def test_sky130_layers_and_devices():
    kit = load_kit("sky130")
    assert kit.layer("met1").layer == 68 and kit.layer("met1").datatype == 20
    assert kit.layer("licon").layer == 66 and kit.layer("licon").datatype == 44
    assert kit.devices["nfet"] == "sky130_fd_pr__nfet_01v8"
    assert kit.devices["pfet"] == "sky130_fd_pr__pfet_01v8"
    assert kit.rule("poly.width") == 150
    print("sky130 layers, devices and rules read")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown process kit 'nokit'"):
        load_kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("sky130")


def test_kit_not_installed_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        load_kit("sky130")


def test_build_with_unknown_kit_fails(tmp_path, capsys):
    from ocaromsizer.cli import main

    status = main(["build", "designs/rom16x16.toml", "--out", str(tmp_path), "--kit", "nokit"])
    assert status == 1
    assert "unknown process kit 'nokit'" in capsys.readouterr().err
