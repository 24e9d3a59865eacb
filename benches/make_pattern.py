#!/usr/bin/env python3
"""Write the pattern bench from the CI image"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ocaromsizer.rom.image import read_image  # noqa: E402

IMAGE = ROOT / "tests/cases/rom16x16_ci.hex"
DECK = ROOT / "benches/pattern.sp"
WORDS, BITS = 16, 16

# Stated cycle time and the first read after power-up, in ns
CYCLE = 5
FIRST = 20

# Word 12 follows word 0, the worst case for the output precharge
ORDER = [15, 0, 12, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 13, 14]


def address_source(bit):
    points = ["0 0"]
    level = 0
    for index, word in enumerate(ORDER):
        value = word >> bit & 1
        if value != level:
            change = FIRST + index * CYCLE - 1
            points += [f"{change}n {'{vdd}' if level else 0}", f"{change}.05n {'{vdd}' if value else 0}"]
            level = value
    return f"Va{bit} a{bit} 0 pwl({' '.join(points)})"


def deck(image):
    stop = FIRST + len(ORDER) * CYCLE
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [
        "rom16x16 pattern bench: every word of the CI image read once at the stated cycle time",
        f"* Written by benches/make_pattern.py from tests/cases/rom16x16_ci.hex; cycle {CYCLE} ns",
        "Vdd vdd 0 pwl(0 0 1n {vdd})",
        "Vpd pd 0 0",
        f"Ven en 0 pulse(0 {{vdd}} {FIRST}n 50p 50p 2n {CYCLE}n {len(ORDER)})",
    ]
    lines += [address_source(bit) for bit in range(4)]
    lines.append(f"Xdut a0 a1 a2 a3 en pd {outputs} vdd 0 rom16x16")
    lines += [f"C{bit} q{bit} 0 20f" for bit in range(BITS)]
    lines += [".control", f"tran 50p {stop}n", "let half = 0.5*v(vdd)[length(v(vdd))-1]", "let errors = 0"]
    bit_list = " ".join(str(bit) for bit in range(BITS))
    for index, word in enumerate(ORDER):
        expected = " ".join(str(image[word] >> bit & 1) for bit in range(BITS))
        sample = FIRST + index * CYCLE + CYCLE - 0.5
        lines += [
            f"* word {word} = 0x{image[word]:04X}, sampled at {sample:g} ns",
            f"compose expected values {expected}",
            f"foreach bit {bit_list}",
            f"  meas tran q find v(q$bit) at={sample:g}n",
            "  let got = q gt half",
            "  let errors = errors + abs(got - expected[$bit])",
            "end",
        ]
    lines += ["print errors", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    image = read_image(IMAGE, WORDS, BITS)
    DECK.write_text(deck(image))
    print(f"wrote {DECK.relative_to(ROOT)}: {len(ORDER)} reads at {CYCLE} ns")


if __name__ == "__main__":
    main()
