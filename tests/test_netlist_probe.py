# ==============================================================================
# test_netlist_probe.py : loop probes found by their nets
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import bankloop_bench  # noqa: E402
import cmloop_bench  # noqa: E402
import netlist_probe  # noqa: E402

CASES = HERE / "cases"
CELLS = ROOT / "cells"

LO_SENSE       = "XF1 a_2410_120# cm_sense a_2410_n380# VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1"
LO_PROBED      = ("XF1 a_2410_120# cm_probe a_2410_n380# VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58")
REPLICA        = "XF0 VSS VON rsw VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1"
REPLICA_PROBED = ("XF0 VSS bank_probe rsw VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 "
                  "ad=0.725 as=0.725 pd=6.58 ps=6.58")


def extracted(name):
    return (CASES / f"extracted_{name}.spice").read_text()


def untouched(before, after, removed, added):
    """True when after is before with only the lines removed taken out and
    the lines added put in their place."""
    kept = [line for line in before.splitlines() if line not in removed]
    return [line for line in after.splitlines() if line not in added] == kept


# ------------------------------------------------------------------------------
# Extracted LO buffer
# ------------------------------------------------------------------------------
def test_sense_device_of_the_extraction_is_found_by_its_gate():
    device = netlist_probe.find_mos(extracted("lo_buffer"), "lo_buffer", gate="cm_sense", polarity="n")
    assert device.name == "XF1"
    assert (device.drain, device.source, device.body) == ("a_2410_120#", "a_2410_n380#", "VSS")


def test_extracted_sense_gate_alone_is_rewired():
    netlist = extracted("lo_buffer")
    probed = cmloop_bench.insert_probe(netlist)
    added = [LO_PROBED, "Vprobe cm_probe cm_sense dc 0 ac {probe_v}", "Iprobe 0 cm_probe dc 0 ac {probe_i}"]
    assert untouched(netlist, probed, [LO_SENSE, "+ ad=1.16 as=1.16 pd=8.58 ps=8.58"], added)
    lines = probed.splitlines()
    start = lines.index(LO_PROBED)
    assert lines[start:start + 3] == added
    assert start < lines.index(".ends lo_buffer")


def test_extracted_sense_gate_on_a_continuation_line_is_found():
    netlist = extracted("lo_buffer").replace(f"{LO_SENSE}\n", "XF1 a_2410_120#\n+ cm_sense a_2410_n380# VSS "
                                                               "sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1\n")
    probed = cmloop_bench.insert_probe(netlist)
    assert LO_PROBED in probed.splitlines()
    assert "XF1 a_2410_120#" not in probed.splitlines()


def test_extracted_sense_gate_without_its_label_stops():
    netlist = extracted("lo_buffer").replace("cm_sense", "a_1990_310#")
    with pytest.raises(netlist_probe.BenchError, match="lo_buffer holds 0 nfets with gate cm_sense, not exactly one"):
        cmloop_bench.insert_probe(netlist)


def test_extracted_dummy_on_the_sense_gate_stops():
    netlist = extracted("lo_buffer").replace(
        "X31 ", "XF6 VSS cm_sense VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 "
                "ps=8.58\nX31 ")
    with pytest.raises(netlist_probe.BenchError, match=r"lo_buffer holds 2 nfets with gate cm_sense \(XF1, XF6\)"):
        cmloop_bench.insert_probe(netlist)


def test_sense_device_written_as_an_m_line_is_found():
    netlist = extracted("lo_buffer").replace("XF1 ", "M1 ")
    probed = cmloop_bench.insert_probe(netlist)
    assert LO_PROBED.replace("XF1 ", "M1 ") in probed.splitlines()


def test_pfet_on_the_sense_gate_is_not_the_sense_device():
    netlist = extracted("lo_buffer").replace("XF3 VDD a_2410_120# ", "XF3 VDD cm_sense ")
    assert netlist_probe.find_mos(netlist, "lo_buffer", gate="cm_sense", polarity="n").name == "XF1"


# ------------------------------------------------------------------------------
# Extracted bank bias
# ------------------------------------------------------------------------------
def test_extracted_replica_gate_alone_is_rewired():
    netlist = extracted("bank_bias")
    probed = bankloop_bench.insert_probe(netlist)
    added = [REPLICA_PROBED, "Vprobe bank_probe VON dc 0 ac {probe_v}", "Iprobe 0 bank_probe dc 0 ac {probe_i}"]
    assert untouched(netlist, probed, [REPLICA, "+ ad=0.725 as=0.725 pd=6.58 ps=6.58"], added)


def test_extracted_replica_without_its_gate_label_stops():
    netlist = extracted("bank_bias").replace(REPLICA, REPLICA.replace(" VON ", " a_150_700# "))
    with pytest.raises(netlist_probe.BenchError,
                       match="bank_bias holds 0 MOS devices with gate VON and drain rsw, not exactly one"):
        bankloop_bench.insert_probe(netlist)


def test_extracted_second_replica_stops():
    netlist = extracted("bank_bias").replace(
        "X40 ", "XF7 rsw VON VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.18 nf=1 ad=0.725 as=0.725 pd=6.58 "
                "ps=6.58\nX40 ")
    with pytest.raises(netlist_probe.BenchError, match=r"bank_bias holds 2 MOS devices .* \(XF0, XF7\)"):
        bankloop_bench.insert_probe(netlist)


# ------------------------------------------------------------------------------
# Schematics, probed as before the drawing
# ------------------------------------------------------------------------------
def schematics():
    return "\n".join((CELLS / f"{name}.spice").read_text()
                     for name in ("bias_ref", "lo_buffer", "mixer_core", "if_buffer", "bank_bias"))


def test_schematic_sense_device_is_the_amplifier_input():
    probed = cmloop_bench.insert_probe(schematics()).splitlines()
    assert ("XMAMPS amp_mirror cm_probe amp_tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58") in probed
    assert "Vprobe cm_probe cm_sense dc 0 ac {probe_v}" in probed


def test_schematic_replica_is_xmrep():
    probed = bankloop_bench.insert_probe(schematics()).splitlines()
    assert ("XMREP rsw bank_probe VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 "
            "ad=0.725 as=0.725 pd=6.58 ps=6.58") in probed
    assert "Vprobe bank_probe VON dc 0 ac {probe_v}" in probed


def test_gate_net_of_another_cell_is_not_searched():
    netlist = schematics() + "\n.subckt spare A\nXM9 A cm_sense A A sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends spare\n"
    assert netlist_probe.find_mos(netlist, "lo_buffer", gate="cm_sense", polarity="n").name == "XMAMPS"


def test_generator_wrapper_is_not_taken_for_a_device():
    netlist = (".subckt lo_buffer VSS\n"
               "XXMAMPS_0 amp_mirror cm_sense amp_tail VSS sky130_fd_pr__nfet_01v8_lvt_VRLGA9\n"
               ".ends lo_buffer\n")
    with pytest.raises(netlist_probe.BenchError, match="0 nfets"):
        cmloop_bench.insert_probe(netlist)


def test_missing_cell_stops():
    with pytest.raises(netlist_probe.BenchError, match="defines lo_buffer 0 times"):
        cmloop_bench.insert_probe(extracted("bank_bias"))


# ------------------------------------------------------------------------------
# Bench stops before any simulation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench, cell, label, message", [
    ("cmloop", "lo_buffer", "cm_sense", "cmloop bench failed: lo_buffer holds 0 nfets with gate cm_sense"),
    ("bankloop", "bank_bias", "VON", "bankloop bench failed: bank_bias holds 0 MOS devices with gate VON")])
def test_bench_without_its_device_exits_with_the_message(tmp_path, bench, cell, label, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted(cell).replace(label, "a_1990_310#"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / f"{bench}_bench.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / f"{bench}.sp").exists()
