# ==============================================================================
# test_crossings_table.py : worst values at the crossings
# ==============================================================================
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import crossings_table  # noqa: E402

CASES = HERE / "cases"
BOUNDS = {"gain": (0.0, None, False), "headroom_m1": (50.0, None, False),
          "test_gain": (-1.5, 1.5, False), "lo_feedthrough": (None, -30.0, False)}
KNOWN = {"ss_cold": {"process": "ss", "vdd": 1.71, "temp": -20, "res": "high", "cap": "high"},
         "ff_hot": {"process": "ff", "vdd": 1.89, "temp": 85, "res": "low", "cap": "low"},
         "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": -20, "res": "low", "cap": "low"},
         "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": 85, "res": "high", "cap": "high"}}


def table():
    entries = crossings_table.values(CASES / "crossings_a" / "spec" / "values.csv")
    return crossings_table.worst(entries, BOUNDS, KNOWN)


def test_crossing_drops_common_mode_and_sample_and_keeps_overrides():
    assert crossings_table.crossing("ff_hot rfcm=1.15 temp=85.0 vdd=1.71", KNOWN) == "ff, 1.71 V, 85 C, R low, C low"
    assert crossings_table.crossing("ff_rc_high sample 9", KNOWN) == "ff, 1.89 V, 85 C, R high, C high"


def test_lowest_value_is_worst_for_a_minimum_in_either_order():
    worst = table()
    assert worst[("headroom_m1", "ff, 1.71 V, 85 C, R low, C low")] == pytest.approx(21.1)
    assert worst[("gain", "ss, 1.71 V, 85 C, R high, C high")] == pytest.approx(2.5)
    assert worst[("gain", "ss, 1.71 V, -20 C, R high, C high")] == pytest.approx(3.4)


def test_highest_value_is_worst_for_a_maximum_and_nearest_bound_for_a_window():
    worst = table()
    assert worst[("lo_feedthrough", "ff, 1.89 V, 85 C, R high, C high")] == pytest.approx(-36.0)
    assert worst[("test_gain", "ss, 1.71 V, -20 C, R low, C low")] == pytest.approx(-1.6)


def test_misses_are_marked():
    text = crossings_table.render(table(), BOUNDS)
    assert "21.1 (missed)" in text
    assert "-1.6 (missed)" in text
    assert "2.5 (missed)" not in text


def test_garbled_value_fails():
    with pytest.raises(crossings_table.TableError):
        crossings_table.values(CASES / "crossings_garbled" / "spec" / "values.csv")


def test_unknown_corner_fails():
    with pytest.raises(crossings_table.TableError):
        crossings_table.crossing("nokit_corner temp=85.0", KNOWN)


def test_missing_run_fails(tmp_path):
    assert crossings_table.main(["crossings_table.py", str(tmp_path)]) == 1


def test_a_crossing_without_a_row_is_reported():
    worst = table()
    assert ("gain", "ff, 1.71 V, 85 C, R low, C low") in crossings_table.missing_cells(worst)


def test_row_with_no_limit_gives_its_range():
    bounds = dict(BOUNDS, nf_codes=(None, None, True))
    entries = [("nf_codes", "ss_cold temp=85.0 code=1", 20.5), ("nf_codes", "ss_cold temp=85.0 code=3", 27.5),
               ("nf_codes", "ss_cold temp=85.0 code=0", 18.4)]
    worst = crossings_table.worst(entries, bounds, KNOWN)
    assert worst[("nf_codes", "ss, 1.71 V, 85 C, R high, C high")] == (18.4, 27.5)
    text = crossings_table.render(worst, bounds)
    assert "no limit" in text and "18.4 to 27.5" in text
