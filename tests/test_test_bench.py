# ==============================================================================
# test_test_bench.py : log reading of the test-mode bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import ngspice_log  # noqa: E402
import test_bench  # noqa: E402

CASES = HERE / "cases"
WANTED = ["gain_db", "state_min_ns", "state_max_ns", "state_errors", "input_step_mv"]


def test_last_printed_value_is_taken():
    found = test_bench.figures((CASES / "test_mode_good.log").read_text(), WANTED)
    assert found["gain_db"] == pytest.approx(3.25)
    assert found["input_step_mv"] == pytest.approx(79.12)
    assert found["state_errors"] == 0


def test_delta_is_test_gain_minus_conversion_gain():
    assert test_bench.delta_db(3.25, 2.0) == pytest.approx(1.25)
    assert test_bench.delta_db(2.0, 3.25) == pytest.approx(-1.25)


def test_garbled_values_fail():
    with pytest.raises(test_bench.BenchError, match="input_step_mv"):
        test_bench.figures((CASES / "test_mode_garbled.log").read_text(), WANTED)


def test_nan_fails():
    with pytest.raises(test_bench.BenchError, match="not finite"):
        test_bench.figures("gain_db = nan\n", ["gain_db"])


def test_missing_figure_fails():
    with pytest.raises(test_bench.BenchError, match="conv_1g0_db"):
        test_bench.figures("gain_db = 1.0\n", ["gain_db", "conv_1g0_db"])


def test_failed_measure_voids_the_log():
    lines = ngspice_log.trouble((CASES / "test_mode_failed_measure.log").read_text())
    assert any("failed!" in line for line in lines)


def test_transient_fallback_voids_the_log():
    assert ngspice_log.trouble("Note: Transient op started\nNote: Transient op finished successfully\n")


def test_clean_log_has_no_trouble():
    assert ngspice_log.trouble((CASES / "test_mode_good.log").read_text()) == []
