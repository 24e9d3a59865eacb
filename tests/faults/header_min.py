"""Deliberate test bug: the power-down header at its least width.

This script damages built files on purpose so that sign-off's wake time row must fail.
It draws the macro again, and writes its schematic again, with w_header at its lower
bound; every other size stays as the design gives it.
"""

import dataclasses
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from ocaromsizer.kit import load_kit
from ocaromsizer.rom.build import build_macro, build_macro_layout
from ocaromsizer.rom.config import SIZE_BOUNDS, load_config

config = load_config(root / "designs" / "rom16x16.toml")
least = dataclasses.replace(config, sizes={**config.sizes, "w_header": SIZE_BOUNDS["w_header"][0]})
kit = load_kit()
build_macro_layout(least, kit, root / "build" / "gds")
build_macro(least, kit, root / "build" / "spice")
print(f"planted header_min: the macro's header is {least.sizes['w_header']:g} um wide, "
      f"{config.sizes['w_header']:g} um as built")
