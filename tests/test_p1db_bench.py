# ==============================================================================
# test_p1db_bench.py : compression search on a stage with known compression
# ==============================================================================
import math
import re
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import ngspice_log  # noqa: E402

CASES = HERE / "cases"
NAMES = ["gain_small_db", "p1db_dbm"]


# ------------------------------------------------------------------------------
# Closed form of the toy stage
# ------------------------------------------------------------------------------
# The fundamental of x - k x^3 at a pin amplitude A is A (1 - 3/4 k A^2), and
# the multiplier halves it at the IF. The search refers the compression to the
# gain at its first level, not to the gain at zero amplitude.
SOURCE_VOLT = 0.0803
SOURCE_DBM = -15.0
SMALL_DBM = -25.0
RSOURCE = 20.0
RIN = 100.0
IFGAIN = 4.0


def pin_amplitude(level_dbm):
    return SOURCE_VOLT * 10 ** ((level_dbm - SOURCE_DBM) / 20) * RIN / (RIN + RSOURCE)


def expected(cubic):
    factor = 0.75 * cubic
    small = 1 - factor * pin_amplitude(SMALL_DBM) ** 2
    compressed = 10 ** (-1 / 20) * small
    amplitude_squared = (1 - compressed) / factor
    return {"gain_small_db": 20 * math.log10(IFGAIN / 2 * small),
            "p1db_dbm": 10 * math.log10(amplitude_squared / 2 / 100 / 1e-3)}


# ------------------------------------------------------------------------------
# The bench's own search on the toy stage
# ------------------------------------------------------------------------------
def analysis():
    deck = (ngspice_log.BENCHES / "p1db.sp").read_text()
    found = re.search(r"^\.control$.*?^\.endc$", deck, re.MULTILINE | re.DOTALL)
    assert found, "p1db.sp holds no control block"
    return found[0]


def toy(cubic):
    circuit = (CASES / "p1db_toy.sp").read_text()
    assert ".param cubic=1.5 " in circuit
    return circuit.replace(".param cubic=1.5 ", f".param cubic={cubic} ")


def run_toy(folder, cubic):
    log = ngspice_log.run_deck(folder, "p1db_toy.sp", f"{toy(cubic)}\n{analysis()}\n.end\n")
    return ngspice_log.figures(log, NAMES)


@pytest.mark.parametrize("cubic", [0.6, 1.5, 4.0])
def test_toy_stage_matches_closed_form(tmp_path, cubic):
    result = run_toy(tmp_path, cubic)
    for name, value in expected(cubic).items():
        assert result[name] == pytest.approx(value, abs=0.02), name


def test_closed_form_spans_the_search():
    points = [expected(cubic)["p1db_dbm"] for cubic in (0.6, 1.5, 4.0)]
    assert max(points) - min(points) > 5.0


# ------------------------------------------------------------------------------
# Stages that the search must not bracket
# ------------------------------------------------------------------------------
def test_stage_too_linear_fails(tmp_path):
    with pytest.raises(ngspice_log.BenchError, match="p1db_not_bracketed"):
        run_toy(tmp_path, 0.01)
    assert "at the highest level" in (tmp_path / "p1db_toy.log").read_text()


def test_stage_compressed_at_lowest_level_fails(tmp_path):
    with pytest.raises(ngspice_log.BenchError, match="p1db_not_bracketed"):
        run_toy(tmp_path, 60)
    assert "already at the lowest level" in (tmp_path / "p1db_toy.log").read_text()
