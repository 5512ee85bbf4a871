# ==============================================================================
# test_gain_benches.py : GAIN code and logic include of the gain benches
# ==============================================================================
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import ngspice_log  # noqa: E402


@pytest.mark.parametrize("text, code", [("0", 0), ("3", 3), ("3.0", 3), ("1.0", 1)])
def test_whole_codes_are_read(text, code):
    assert ngspice_log.gain_code(text) == code


@pytest.mark.parametrize("text", ["4", "-1", "2.5", "", "three", None])
def test_other_codes_fail(text):
    with pytest.raises(ngspice_log.BenchError, match="GAIN code"):
        ngspice_log.gain_code(text)


def test_logic_include_names_the_project_root(tmp_path):
    swaps = ngspice_log.logic_include(tmp_path)
    assert swaps == {".include logic_block.spice": f'.include "{tmp_path / "logic_block.spice"}"'}
    text = (tmp_path / "logic_block.spice").read_text()
    assert "$ROOT" not in text
    assert f'"{ngspice_log.ROOT}/build/rtl/mixer_logic.vvp"' in text


def test_static_include_points_at_the_block_copy(tmp_path):
    swaps = ngspice_log.logic_include(tmp_path, "logic_static.spice")
    assert swaps == {".include logic_static.spice": f'.include "{tmp_path / "logic_static.spice"}"'}
    text = (tmp_path / "logic_static.spice").read_text()
    assert f'.include "{tmp_path / "logic_block.spice"}"' in text
    assert ".include logic_block.spice" not in text


def test_unknown_include_fails(tmp_path):
    with pytest.raises(ngspice_log.BenchError, match="not an include"):
        ngspice_log.logic_include(tmp_path, "fixture.spice")


def test_band_deck_takes_code_and_band_end():
    text = ngspice_log.deck_text("band_codes.sp", [], tones={"code": 2, "frf1": 1.8e9, "flo": 1.7e9},
                                 lets={"rf_hz": 1.8e9},
                                 swaps={".include logic_static.spice": '.include "logic.spice"'})
    assert ".param code=2" in text
    assert "frf1=1.8e+09" in text and "flo=1.7e+09" in text
    assert "let rf_hz = 1.8e+09" in text
    assert '.include "logic.spice"' in text


def test_band_deck_without_its_names_fails():
    with pytest.raises(ngspice_log.BenchError, match="sets no"):
        ngspice_log.deck_text("band_codes.sp", [], tones={"gain": 2})
