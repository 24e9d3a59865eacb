"""ROM image tests."""

from pathlib import Path

import pytest

from ocaromsizer.rom.image import ImageError, ci_image, read_image, write_image

CASES = Path(__file__).parent / "cases"


def write_lines(tmp_path, lines):
    path = tmp_path / "image.hex"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ci_image_file_matches_rule():
    data = read_image(CASES / "rom16x16_ci.hex", 16, 16)
    assert data == ci_image(16, 16)

    # Check corners and address walk
    assert [data[w] for w in (0, 6, 7, 8, 9, 15)] == [0xFFFF, 0x00FF, 0x0F0F, 0x3333, 0x5555, 0x0000]

    # Check checkerboard words by hand
    assert [data[w] for w in (1, 2, 3, 4, 5)] == [0xAAAA, 0xAAAA, 0x5555, 0x5555, 0xAAAA]


def test_ci_image_small_and_wide():
    assert ci_image(8, 8) == [0xFF, 0xAA, 0xAA, 0x55, 0x55, 0xAA, 0xAA, 0x00]
    assert ci_image(16, 32)[6:10] == [0x00FF00FF, 0x0F0F0F0F, 0x33333333, 0x55555555]


def test_round_trip_with_comments(tmp_path):
    path = tmp_path / "image.hex"
    write_image(path, ci_image(8, 8), 8, "round trip")
    lines = path.read_text().splitlines()
    assert lines[0] == "// round trip"
    assert all(len(line) == 2 for line in lines[1:])

    path.write_text("// title\n\n" + "\n".join(f"{line}  // word" for line in lines[1:]) + "\n")
    assert read_image(path, 8, 8) == ci_image(8, 8)


def test_missing_file(tmp_path):
    with pytest.raises(ImageError, match="image.hex: image file not found"):
        read_image(tmp_path / "image.hex", 16, 16)


def test_one_word_short(tmp_path):
    path = write_lines(tmp_path, ["FFFF"] * 15)
    with pytest.raises(ImageError, match="found 15 words, expected 16"):
        read_image(path, 16, 16)


def test_one_word_too_many(tmp_path):
    path = write_lines(tmp_path, ["// title"] + ["FFFF"] * 17)
    with pytest.raises(ImageError, match=r"found 17 words, expected 16 \(extra words start at line 18\)"):
        read_image(path, 16, 16)


def test_wrong_word_width(tmp_path):
    path = write_lines(tmp_path, ["FFFF", "FFF"] + ["FFFF"] * 14)
    with pytest.raises(ImageError, match=r"image.hex:2: word 'FFF' has 3 hex digits, expected 4 for a 16-bit word"):
        read_image(path, 16, 16)


def test_bad_hex_digit(tmp_path):
    path = write_lines(tmp_path, ["FFFF"] * 3 + ["FFGF"] + ["FFFF"] * 12)
    with pytest.raises(ImageError, match=r"image.hex:4: bad hex digit 'G'"):
        read_image(path, 16, 16)


def test_address_line(tmp_path):
    path = write_lines(tmp_path, ["@0"] + ["FFFF"] * 16)
    with pytest.raises(ImageError, match=r"image.hex:1: address line '@0' is not supported"):
        read_image(path, 16, 16)
