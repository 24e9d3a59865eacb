"""Process kit description for the drawn cells."""

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict
    labels: dict
    rules: dict
    devices: dict = field(default_factory=dict)

    def layer(self, name):
        return self.layers[name]

    def rule(self, name):
        return self.rules[name]


# GDS layer numbers of the SKY130 drawing layers
SKY130_LAYERS = {
    "nwell": Layer("nwell", 64, 20),
    "diff": Layer("diff", 65, 20),
    "tap": Layer("tap", 65, 44),
    "poly": Layer("poly", 66, 20),
    "licon": Layer("licon", 66, 44),
    "npc": Layer("npc", 95, 20),
    "nsdm": Layer("nsdm", 93, 44),
    "psdm": Layer("psdm", 94, 20),
    "li": Layer("li", 67, 20),
    "mcon": Layer("mcon", 67, 44),
    "met1": Layer("met1", 68, 20),
    "via": Layer("via", 68, 44),
    "met2": Layer("met2", 69, 20),
    "via2": Layer("via2", 69, 44),
    "met3": Layer("met3", 70, 20),
}

# Text layers that turn into ports
SKY130_LABELS = {
    "li": Layer("li.label", 67, 5),
    "met1": Layer("met1.label", 68, 5),
    "met2": Layer("met2.label", 69, 5),
    "met3": Layer("met3.label", 70, 5),
}

# Design rules in nm, as the generators use them
SKY130_RULES = {
    "grid": 5,
    "diff.width": 150,
    "diff.space": 270,
    "tap.width": 150,
    "gate.width_min": 420,
    "poly.width": 150,
    "poly.space": 210,
    "poly.diff_space": 75,
    "poly.endcap": 130,
    "poly.sd_overhang": 250,
    "licon.size": 170,
    "licon.space": 170,
    "licon.diff_enclosure": 40,
    "licon.diff_enclosure_one": 60,
    "licon.tap_enclosure_one": 120,
    "licon.gate_space": 55,
    "licon.poly_enclosure": 50,
    "licon.poly_enclosure_one": 80,
    "licon.npc_enclosure": 100,
    "licon.pc_diff_space": 190,
    "licon.pc_pdiff_space": 235,
    "npc.width": 270,
    "npc.space": 270,
    "implant.diff_enclosure": 125,
    "implant.width": 380,
    "nwell.width": 840,
    "nwell.space": 1270,
    "nwell.pdiff_enclosure": 180,
    "nwell.ntap_enclosure": 180,
    "nwell.ndiff_space": 340,
    "nwell.ptap_space": 130,
    "li.width": 170,
    "li.space": 170,
    "li.area": 56100,
    "li.licon_enclosure_one": 80,
    "mcon.size": 170,
    "mcon.space": 190,
    "met1.width": 140,
    "met1.space": 140,
    "met1.area": 83000,
    "met1.mcon_enclosure": 30,
    "met1.mcon_enclosure_one": 60,
    "via.size": 150,
    "via.space": 170,
    "met1.via_enclosure": 55,
    "met1.via_enclosure_one": 85,
    "met2.width": 140,
    "met2.space": 140,
    "met2.area": 67600,
    "via2.size": 200,
    "via2.space": 200,
    "met2.via2_enclosure": 40,
    "met2.via2_enclosure_one": 85,
    "met3.via2_enclosure": 65,
    "met3.width": 300,
    "met3.space": 300,
    "met2.via_enclosure": 55,
    "met2.via_enclosure_one": 85,
    "tap.reach": 15000,
}

SKY130_DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

KNOWN_KITS = ("sky130",)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root)


def load_kit(name="sky130"):
    if name not in KNOWN_KITS:
        raise KitError(
            f"unknown process kit '{name}': this tool draws for {', '.join(KNOWN_KITS)} only"
        )
    root = pdk_root() / "sky130A"
    if not (root / "libs.tech").is_dir():
        raise KitError(f"process kit '{name}' is not installed: {root}/libs.tech is missing")
    return Kit(
        name=name,
        root=root,
        layers=dict(SKY130_LAYERS),
        labels=dict(SKY130_LABELS),
        rules=dict(SKY130_RULES),
        devices=dict(SKY130_DEVICES),
    )
