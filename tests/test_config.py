"""Compiler configuration tests."""

from pathlib import Path

import pytest

from ocaromsizer.rom.config import ConfigError, DEFAULT_SIZES, check_size, config_for, load_config
from ocaromsizer.rom.image import ci_image

DESIGNS = Path(__file__).parent.parent / "designs"
SIZES = [(words, bits) for words in (8, 16, 32, 64) for bits in (8, 16, 32)]


def test_load_design():
    config = load_config(DESIGNS / "rom16x16.toml")
    assert (config.name, config.words, config.bits) == ("rom16x16", 16, 16)
    assert (config.rows, config.columns, config.mux) == (4, 64, 4)
    assert config.image == ci_image(16, 16)
    assert config.sizes == DEFAULT_SIZES


def test_missing_file(tmp_path):
    with pytest.raises(ConfigError, match="rom.toml: configuration file not found"):
        load_config(tmp_path / "rom.toml")


def test_unknown_key(tmp_path):
    path = tmp_path / "rom.toml"
    path.write_text('[rom]\nname = "r"\nwords = 16\nbits = 16\nimage = "r.hex"\ndepth = 4\n')
    with pytest.raises(ConfigError, match="rom.toml: unknown key 'depth' in \\[rom\\]"):
        load_config(path)


def test_undrawable_size():
    with pytest.raises(ConfigError, match="w_cell = 0.5 um cannot be drawn: use 0.42 um"):
        config_for(16, 16, sizes={"w_cell": 0.5})
    with pytest.raises(ConfigError, match="unknown size 'w_pass'"):
        config_for(16, 16, sizes={"w_pass": 0.42})
    assert config_for(16, 16, sizes={"w_precharge_out": 1.68}).sizes["w_precharge_out"] == 1.68
    with pytest.raises(ConfigError, match="w_precharge_out = 2.1 um cannot be drawn"):
        config_for(16, 16, sizes={"w_precharge_out": 2.1})


@pytest.mark.parametrize("words, bits", [(4, 8), (128, 8), (16, 64), (12, 8), (16, 12)])
def test_unsupported_size(words, bits):
    with pytest.raises(ConfigError, match="is not supported: use a power of two from"):
        check_size(words, bits)


def test_supported_sizes():
    for words, bits in SIZES:
        check_size(words, bits)
        config = config_for(words, bits)
        assert config.name == f"rom{words}x{bits}"
        assert all(config.word_at(w // 4, w % 4) == config.image[w] for w in range(words))


def test_position():
    config = config_for(16, 16)
    assert config.position(0, 0) == (0, 0)
    assert config.position(5, 3) == (1, 13)
    assert config.position(15, 15) == (3, 63)
    assert config.position(6, 0) == (1, 2)
    assert config.programmed(*config.position(6, 7)) and not config.programmed(*config.position(6, 8))
