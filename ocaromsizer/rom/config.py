"""ROM compiler configuration."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ocaromsizer.rom.image import ci_image, read_image


class ConfigError(ValueError):
    pass


SUPPORTED_WORDS = (8, 16, 32, 64)
SUPPORTED_BITS = (8, 16, 32)
MUX = 4

# Device sizes in um, and the replica's cell counts
DEFAULT_SIZES = {
    "w_cell": 0.42,
    "l_cell": 0.15,
    "w_precharge": 0.42,
    "w_precharge_out": 0.42,
    "w_mux": 0.42,
    "l_precharge": 0.15,
    "l_mux": 0.15,
    "w_wordline": 1.26,
    "replica_cells": 2,
    "replica_loads": 16,
    "w_sense": 0.42,
    "w_q": 0.84,
    "w_header": 30.0,
    "l_header": 0.16,
}

# Periphery sizes the sizing engine may choose, in um, on the 5 nm grid
SIZE_BOUNDS = {
    "w_wordline": (0.84, 4.2),
    "w_sense": (0.42, 2.1),
    "w_q": (0.84, 4.2),
    "w_header": (2.0, 40.0),
    "l_header": (0.15, 0.5),
}

# Replica pull-down cells on each local wordline, and load cells with their gates on VSS, as counts
COUNTS = {
    "replica_cells": (1, 8),
    "replica_loads": (0, 256),
}

# Sizes the array layout can draw, in nm
DRAWABLE_SIZES = {
    "w_cell": (420,),
    "l_cell": (150,),
    "w_precharge": (420,),
    "w_precharge_out": (420, 840, 1260, 1680),
    "w_mux": (420,),
    "l_precharge": (150,),
    "l_mux": (150,),
}

ROM_KEYS = ("name", "words", "bits", "image")


def check_size(words, bits):
    for label, value, supported in (("words", words, SUPPORTED_WORDS), ("bits", bits, SUPPORTED_BITS)):
        if type(value) is not int or value not in supported:
            raise ConfigError(
                f"{label} = {value!r} is not supported: use a power of two "
                f"from {supported[0]} to {supported[-1]}"
            )


def check_sizes(sizes):
    for key, value in sizes.items():
        if key not in DEFAULT_SIZES:
            raise ConfigError(f"unknown size '{key}': known sizes are {', '.join(DEFAULT_SIZES)}")
        if key in COUNTS:
            low, high = COUNTS[key]
            if type(value) is not int or not low <= value <= high:
                raise ConfigError(f"{key} = {value!r} must be a whole number from {low} to {high}")
            continue
        if type(value) not in (int, float):
            raise ConfigError(f"size {key} = {value!r} is not a number")

        # Periphery sizes lie within bounds on the 5 nm grid
        if key in SIZE_BOUNDS:
            low, high = SIZE_BOUNDS[key]
            if not low <= value <= high:
                raise ConfigError(f"size {key} = {value:g} um is outside {low:g} to {high:g} um")
            if round(value * 1000) % 5:
                raise ConfigError(f"size {key} = {value:g} um is off the 5 nm grid")
            continue

        # Compare on the 1 nm grid
        allowed = DRAWABLE_SIZES[key]
        if round(value * 1000) not in allowed:
            listed = " or ".join(f"{nm / 1000:g}" for nm in allowed)
            raise ConfigError(f"size {key} = {value:g} um cannot be drawn: use {listed} um")


@dataclass
class RomConfig:
    name: str
    words: int
    bits: int
    image: list
    sizes: dict = field(default_factory=lambda: dict(DEFAULT_SIZES))

    def __post_init__(self):
        check_size(self.words, self.bits)
        check_sizes(self.sizes)
        self.sizes = {**DEFAULT_SIZES, **self.sizes}
        if len(self.image) != self.words:
            raise ConfigError(f"image has {len(self.image)} words, expected {self.words}")
        for word, value in enumerate(self.image):
            if not 0 <= value < 1 << self.bits:
                raise ConfigError(f"image word {word} = {value:#x} does not fit in {self.bits} bits")

    @property
    def rows(self):
        return self.words // MUX

    @property
    def columns(self):
        return MUX * self.bits

    @property
    def mux(self):
        return MUX

    def position(self, word, bit):
        return word // MUX, MUX * bit + word % MUX

    def programmed(self, row, column):
        if not (0 <= row < self.rows and 0 <= column < self.columns):
            raise ConfigError(f"cell ({row}, {column}) is outside the {self.rows}x{self.columns} array")
        word = MUX * row + column % MUX
        return bool(self.image[word] >> (column // MUX) & 1)

    def cells(self):
        return [[self.programmed(row, column) for column in range(self.columns)] for row in range(self.rows)]

    def word_at(self, row, select, cells=None):
        """Read back the word on a selected row; cells replaces the drawn array."""
        cells = cells if cells is not None else self.cells()
        return sum(1 << b for b in range(self.bits) if cells[row][MUX * b + select])


def config_for(words, bits, image=None, name=None, sizes=None):
    check_size(words, bits)
    return RomConfig(
        name=name or f"rom{words}x{bits}",
        words=words,
        bits=bits,
        image=list(image) if image is not None else ci_image(words, bits),
        sizes=dict(sizes or {}),
    )


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration file not found")

    # Parse the tables
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    unknown = sorted(set(table) - {"rom", "sizes"})
    if unknown:
        raise ConfigError(f"{path}: unknown table '{unknown[0]}': use [rom] and [sizes]")
    rom = table.get("rom", {})
    sizes = table.get("sizes", {})

    # Check the [rom] keys
    unknown = sorted(set(rom) - set(ROM_KEYS))
    if unknown:
        raise ConfigError(f"{path}: unknown key '{unknown[0]}' in [rom]: known keys are {', '.join(ROM_KEYS)}")
    missing = [key for key in ROM_KEYS if key not in rom]
    if missing:
        raise ConfigError(f"{path}: [rom] is missing {', '.join(missing)}")
    for key in ("name", "image"):
        if not isinstance(rom[key], str):
            raise ConfigError(f"{path}: [rom] {key} must be a string")

    # Check sizes before reading the image
    try:
        check_size(rom["words"], rom["bits"])
        check_sizes(sizes)
    except ConfigError as error:
        raise ConfigError(f"{path}: {error}") from None

    image = read_image(path.parent / rom["image"], rom["words"], rom["bits"])
    return RomConfig(name=rom["name"], words=rom["words"], bits=rom["bits"], image=image, sizes=dict(sizes))
