"""ROM image files."""

from pathlib import Path


class ImageError(ValueError):
    pass


def hex_digits(bits):
    return (bits + 3) // 4


def read_image(path, words, bits):
    path = Path(path)
    if not path.is_file():
        raise ImageError(f"{path}: image file not found")

    digits = hex_digits(bits)
    data = []
    extra_line = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("//", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"

        # Check one plain word per line
        if text.startswith("@"):
            raise ImageError(
                f"{where}: address line '{text}' is not supported; "
                f"list all {words} words in order, one per line"
            )
        if len(text.split()) > 1:
            raise ImageError(f"{where}: more than one word on a line: '{text}'")

        # Check digits and width
        for character in text:
            if character not in "0123456789abcdefABCDEF":
                raise ImageError(f"{where}: bad hex digit '{character}' in '{text}'")
        if len(text) != digits:
            raise ImageError(
                f"{where}: word '{text}' has {len(text)} hex digits, "
                f"expected {digits} for a {bits}-bit word"
            )
        value = int(text, 16)
        if value >> bits:
            raise ImageError(f"{where}: word '{text}' does not fit in {bits} bits")

        if len(data) == words:
            extra_line = extra_line or number
        data.append(value)

    if len(data) != words:
        found = f"{path}: found {len(data)} words, expected {words}"
        if extra_line:
            found += f" (extra words start at line {extra_line})"
        raise ImageError(found)
    return data


def write_image(path, data, bits, title):
    digits = hex_digits(bits)
    lines = [f"// {title}"]
    for word, value in enumerate(data):
        if not 0 <= value < 1 << bits:
            raise ImageError(f"word {word} = {value:#x} does not fit in {bits} bits")
        lines.append(f"{value:0{digits}X}")
    Path(path).write_text("\n".join(lines) + "\n")


def ci_image(words, bits):
    data = []
    for w in range(words):
        # Mark the corners
        if w == 0:
            data.append((1 << bits) - 1)
            continue
        if w == words - 1:
            data.append(0)
            continue

        # Walk the bit-index address
        if words >= 16 and 6 <= w <= 9:
            level = 3 - (w - 6)
            data.append(sum(1 << b for b in range(bits) if not (b >> level) & 1))
            continue

        # Fill the checkerboard
        data.append(sum(1 << b for b in range(bits) if (b + w + w // 2) % 2 == 0))
    return data
