"""CI image generator."""

import argparse
from pathlib import Path

from ocaromsizer.rom.image import ci_image, write_image

parser = argparse.ArgumentParser(description="Write the CI image for one ROM size.")
parser.add_argument("words", type=int, nargs="?", default=16)
parser.add_argument("bits", type=int, nargs="?", default=16)
arguments = parser.parse_args()

name = f"rom{arguments.words}x{arguments.bits}"
path = Path(__file__).parent / f"{name}_ci.hex"
print(f"writing {path}")
write_image(
    path,
    ci_image(arguments.words, arguments.bits),
    arguments.bits,
    f"{name} CI image, written by tests/cases/make_ci_image.py",
)
print(f"wrote {arguments.words} words of {arguments.bits} bits")
