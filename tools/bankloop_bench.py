#!/usr/bin/env python3
# ==============================================================================
# bankloop_bench.py : loop gain of the bank's replica gate level
# ==============================================================================
# The same two-run probe as the LO common-mode loop, at the gate of the
# replica, with every leg closed so that the drivers and switch gates load VON.
# Both amplifier inputs follow the replica (rhalf by half), so the loop is
# broken at the one net that they share.
import os
import sys
from pathlib import Path

import netlist_probe
from cmloop_bench import analysis, measure
from ngspice_log import BenchError, figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mixer_top.spice"

REPLICA_CELL  = "bank_bias"
REPLICA_GATE  = "VON"
REPLICA_DRAIN = "rsw"
PROBE_NODE    = "bank_probe"
PROBE_PATH    = "xmixer.xbank"

# VON must lie where the second stage and the drivers work, at least 0.9 V
# and 0.15 V below VDD for the output stage's load, and the replica must sit
# at the resistance of XRREF, or the small-signal figures belong to another
# operating point.
VON_LOWEST_V = 0.9
VON_HEADROOM_V = 0.15
ERROR_WINDOW_PCT = (-2.0, 2.0)


def insert_probe(netlist, node=PROBE_NODE):
    """The netlist with the probe between the replica's gate and VON."""
    device = netlist_probe.find_mos(netlist, REPLICA_CELL, gate=REPLICA_GATE, diffusion=REPLICA_DRAIN)
    return netlist_probe.insert_probe(netlist, device, node)


def deck_text(header, netlist, corner):
    node = f"{PROBE_PATH}.{PROBE_NODE}"
    branch = f"v.{PROBE_PATH}.vprobe#branch"
    return f"""* bankloop at corner {corner}
.include "{header}"
.include "{netlist}"
.include "{TOP}"
.param probe_v=0 probe_i=0

* ------------------------------------------------------------------------------
* Whole circuit, LO quiet, RF common mode 1.10 V, every leg closed
* ------------------------------------------------------------------------------
Vdd     vdd     0       {{vdd}}
Vrfcm   rfcm    0       1.10
Rrfp    rfcm    rf_p    10
Rrfn    rfcm    rf_n    10
Rlop    lo_p    0       50
Rlon    lo_n    0       50
Xmixer  vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 0 0 vdd vdd vdd  mixer_top
Rload   if_p    if_n    200
Cloadp  if_p    0       0.3p
Cloadn  if_n    0       0.3p

* working state of the reference
.nodeset v(xmixer.xbias.nbias)=0.55 v(xmixer.xbias.pbias)=1.1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let von_v = v(xmixer.xbank.von)
let replica_error_pct = 100 * (v(xmixer.xbank.rsw) - v(xmixer.xbank.rhalf)) / v(xmixer.xbank.rhalf)
print von_v replica_error_pct
{analysis(node, branch, "voltage_run.txt", "current_run.txt")}.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    probed = folder / "cells_probed.spice"
    probed.write_text(insert_probe(netlist.read_text()))
    for stale in ("voltage_run.txt", "current_run.txt"):
        (folder / stale).unlink(missing_ok=True)
    log = run_deck(folder, "bankloop.sp", deck_text(header, probed, corner))

    state = figures(log, ["von_v", "replica_error_pct"])
    von_window = (VON_LOWEST_V, float(os.environ["SIGNOFF_VDD"]) - VON_HEADROOM_V)
    for name, (low, high) in (("von_v", von_window), ("replica_error_pct", ERROR_WINDOW_PCT)):
        if not low <= state[name] <= high:
            raise BenchError(f"{name} is {state[name]:.3f}, outside {low} to {high}")
    result = measure(folder)

    print(f"von_v = {state['von_v']:.4f}")
    print(f"replica_error_pct = {state['replica_error_pct']:.3f}")
    print(f"dc_gain_db = {result['dc_gain_db']:.3f}")
    print(f"unity_gain_mhz = {result['unity_gain_mhz']:.4f}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"bankloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
