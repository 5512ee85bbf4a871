# ==============================================================================
# test_cmloop_bench.py : loop gain, margins and probe of the cmloop bench
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import cmloop_bench  # noqa: E402
import ngspice_log  # noqa: E402

CASES = HERE / "cases"

# ------------------------------------------------------------------------------
# Two-pole loop, gain 50, poles at 1 and 50 MHz
# ------------------------------------------------------------------------------
# Unity gain where (1 + f^2/p1^2)(1 + f^2/p2^2) = 50^2, which is 39.298 MHz,
# and the margin is 180 - atan(fu/p1) - atan(fu/p2) = 53.29 degrees.
DC_GAIN = 50.0
POLES = (1e6, 50e6)
UNITY_MHZ = 39.298
MARGIN_DEG = 53.29


def frequencies(count=301):
    return [10 ** (3 + 7 * step / (count - 1)) for step in range(count)]


def two_pole(frequency, sign=1):
    """Probe voltages and currents of a loop whose amplifier has a
    transconductance of sign times gm, into its own output admittance,
    closed through the admittance at the amplifier's input."""
    v_first, i_first, v_second, i_second = [], [], [], []
    for f in frequency:
        output = 1e-3 + 2e-3j * f / POLES[1]
        load = 1e-3
        gm = sign * DC_GAIN * 2e-3 / (1 + 1j * f / POLES[0])
        total = output + gm + load
        v_first.append(output / total)
        i_first.append(-load * output / total)
        v_second.append(1 / total)
        i_second.append((output + gm) / total)
    return v_first, i_first, v_second, i_second


def test_two_pole_margin_by_hand():
    frequency = frequencies()
    result = cmloop_bench.margins(frequency, cmloop_bench.loop_gain(*two_pole(frequency)))
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(DC_GAIN), abs=0.05)
    assert result["unity_gain_mhz"] == pytest.approx(UNITY_MHZ, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=0.3)


def test_positive_feedback_has_no_margin():
    frequency = frequencies()
    result = cmloop_bench.margins(frequency, cmloop_bench.loop_gain(*two_pole(frequency, sign=-1)))
    assert result["phase_margin_deg"] <= 0


def test_loop_below_unity_fails():
    frequency = frequencies()
    gain = [0.5 / (1 + 1j * f / POLES[0]) for f in frequency]
    with pytest.raises(cmloop_bench.BenchError, match="never crosses unity"):
        cmloop_bench.margins(frequency, gain)


def test_loop_above_unity_at_sweep_end_fails():
    frequency = frequencies()
    gain = [1e6 / (1 + 1j * f / POLES[0]) for f in frequency]
    with pytest.raises(cmloop_bench.BenchError, match="stays above unity"):
        cmloop_bench.margins(frequency, gain)


# ------------------------------------------------------------------------------
# Same loop in ngspice, probed as the bench probes the LO buffer
# ------------------------------------------------------------------------------
def test_two_pole_loop_in_ngspice(tmp_path):
    circuit = cmloop_bench.insert_probe((CASES / "cmloop_two_pole.sp").read_text())
    control = cmloop_bench.analysis("xlobuf.cm_probe", "v.xlobuf.vprobe#branch", "voltage_run.txt",
                                    "current_run.txt", sweep="dec 40 1k 10g")
    deck = f"{circuit}\n.control\nset num_threads=1\n{control}.endc\n.end\n"
    ngspice_log.run_deck(tmp_path, "two_pole.sp", deck)
    result = cmloop_bench.measure(tmp_path)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(DC_GAIN), abs=0.05)
    assert result["unity_gain_mhz"] == pytest.approx(UNITY_MHZ, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=0.3)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_run_fails(tmp_path):
    with pytest.raises(cmloop_bench.BenchError, match="was not written"):
        cmloop_bench.read_run(tmp_path / "voltage_run.txt")


def test_garbled_run_fails():
    with pytest.raises(cmloop_bench.BenchError, match="line 4"):
        cmloop_bench.read_run(CASES / "cmloop_garbled_run.txt")


def test_short_row_fails(tmp_path):
    table = tmp_path / "current_run.txt"
    table.write_text("frequency v v i i\n1 1 0 0 0\n10 1 0 0\n")
    with pytest.raises(cmloop_bench.BenchError, match="4 columns"):
        cmloop_bench.read_run(table)


def test_missing_operating_point_line_fails():
    with pytest.raises(cmloop_bench.BenchError, match="lob_offset_mv"):
        cmloop_bench.figures("lob_cm_v = 1.37\n", ["lob_cm_v", "lob_offset_mv"])


def test_probe_needs_exactly_one_sense_device():
    with pytest.raises(cmloop_bench.BenchError, match="0 nfets"):
        cmloop_bench.insert_probe(".subckt lo_buffer VSS\nXMAMPR control RFCM amp_tail VSS nfet_01v8\n.ends\n")
    with pytest.raises(cmloop_bench.BenchError, match="2 nfets"):
        cmloop_bench.insert_probe(".subckt lo_buffer VSS\nXA a cm_sense c VSS nfet_01v8\n"
                                  "XB a cm_sense c VSS nfet_01v8\n.ends\n")


def test_probe_takes_the_gate():
    probed = cmloop_bench.insert_probe(".subckt lo_buffer VSS\n"
                                       "XMAMPS amp_mirror cm_sense amp_tail VSS nfet_01v8 W=4\n.ends\n")
    assert "XMAMPS amp_mirror cm_probe amp_tail VSS nfet_01v8 W=4" in probed
    assert "Vprobe cm_probe cm_sense dc 0 ac {probe_v}" in probed
    assert "Iprobe 0 cm_probe dc 0 ac {probe_i}" in probed
