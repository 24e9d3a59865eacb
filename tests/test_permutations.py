"""Read-back permutation tests on the CI image."""

from itertools import combinations

import pytest

from ocaromsizer.rom.config import config_for

CONFIG = config_for(16, 16)
EXPECTED = CONFIG.image


def read_all(select_map=range(4), cells=None):
    return [CONFIG.word_at(w // 4, select_map[w % 4], cells) for w in range(CONFIG.words)]


def swap_bits(word, i, j):
    if (word >> i & 1) != (word >> j & 1):
        word ^= (1 << i) | (1 << j)
    return word


def reverse_bits(word):
    return sum(1 << (CONFIG.bits - 1 - b) for b in range(CONFIG.bits) if word >> b & 1)


def count_errors(case, words):
    errors = sum(read != expected for read, expected in zip(words, EXPECTED))
    print(f"{case}: {errors} of {len(EXPECTED)} words differ")
    return errors


def test_read_back_matches_image():
    assert read_all() == EXPECTED


@pytest.mark.parametrize("i, j", list(combinations(range(CONFIG.bits), 2)))
def test_swapped_q_bits(i, j):
    assert count_errors(f"Q{i} and Q{j} swapped", [swap_bits(word, i, j) for word in read_all()]) > 0


def test_reversed_bit_order():
    assert count_errors("bit order reversed", [reverse_bits(word) for word in read_all()]) > 0


@pytest.mark.parametrize("first, second", list(combinations(range(CONFIG.rows), 2)))
def test_swapped_rows(first, second):
    cells = CONFIG.cells()
    cells[first], cells[second] = cells[second], cells[first]
    assert count_errors(f"rows {first} and {second} swapped", read_all(cells=cells)) > 0


@pytest.mark.parametrize("first, second", list(combinations(range(CONFIG.mux), 2)))
def test_swapped_selects(first, second):
    select_map = list(range(CONFIG.mux))
    select_map[first], select_map[second] = second, first
    assert count_errors(f"selects {first} and {second} swapped", read_all(select_map=select_map)) > 0
