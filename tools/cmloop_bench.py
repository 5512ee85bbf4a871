#!/usr/bin/env python3
# ==============================================================================
# cmloop_bench.py : LO buffer common-mode loop gain by Tian's method
# ==============================================================================
# The loop stays closed at DC with every load in place. A voltage source in
# series and a current source in shunt are placed at the error amplifier's
# sense gate, and two AC runs give the loop gain (M. Tian, V. Visvanathan,
# J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE
# Circuits and Devices Magazine, 2001).
import cmath
import math
import os
import sys
from pathlib import Path

import netlist_probe
from ngspice_log import BenchError, figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mixer_top.spice"

SENSE_CELL = "lo_buffer"
SENSE_GATE = "cm_sense"
PROBE_NODE = "cm_probe"
PROBE_PATH = "xmixer.xlobuf"
SWEEP      = "dec 20 1 20g"

# The loop must hold the quad gates near RFCM plus 0.27 V, or the small-signal
# figures belong to some other operating point.
OFFSET_WINDOW_MV = (170.0, 370.0)


# ------------------------------------------------------------------------------
# Probe insertion
# ------------------------------------------------------------------------------
def insert_probe(netlist, node=PROBE_NODE):
    """The netlist with the probe between the amplifier's sense gate and
    cm_sense. The sense device is the LO buffer's one nfet gated by cm_sense."""
    device = netlist_probe.find_mos(netlist, SENSE_CELL, gate=SENSE_GATE, polarity="n")
    return netlist_probe.insert_probe(netlist, device, node)


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------
def analysis(node, branch, first, second, sweep=SWEEP):
    """Control lines of the two AC runs, voltage injection then current
    injection, each writing the probe node's voltage and the series source's
    current."""
    return f"""set wr_singlescale
set wr_vecnames
alterparam probe_v=1
alterparam probe_i=0
reset
ac {sweep}
wrdata {first} v({node}) {branch}
alterparam probe_v=0
alterparam probe_i=1
reset
ac {sweep}
wrdata {second} v({node}) {branch}
"""


def deck_text(header, netlist, corner):
    node = f"{PROBE_PATH}.{PROBE_NODE}"
    branch = f"v.{PROBE_PATH}.vprobe#branch"
    return f"""* cmloop at corner {corner}
.include "{header}"
.include "{netlist}"
.include "{TOP}"
.param probe_v=0 probe_i=0

* ------------------------------------------------------------------------------
* Whole circuit, LO quiet, RF common mode 1.10 V
* ------------------------------------------------------------------------------
Vdd     vdd     0       {{vdd}}
Vrfcm   rfcm    0       1.10
Rrfp    rfcm    rf_p    10
Rrfn    rfcm    rf_n    10
Rlop    lo_p    0       50
Rlon    lo_n    0       50
Xmixer  vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 0 0 0 0 0  mixer_top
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
let lob_cm_v = (v(xmixer.lob_p) + v(xmixer.lob_n)) / 2
let lob_offset_mv = 1000 * (lob_cm_v - v(xmixer.rfcm))
print lob_cm_v lob_offset_mv
{analysis(node, branch, "voltage_run.txt", "current_run.txt")}.endc
.end
"""


# ------------------------------------------------------------------------------
# Data reading
# ------------------------------------------------------------------------------
def read_run(path):
    """Frequency, probe voltage and probe current of one wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise BenchError(f"{path.name} holds no sweep")
    frequency, voltage, current = [], [], []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != 5:
            raise BenchError(f"{path.name} line {number} has {len(fields)} columns, not 5")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numbers: {row.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name} line {number} holds a value that is not finite")
        frequency.append(values[0])
        voltage.append(complex(values[1], values[2]))
        current.append(complex(values[3], values[4]))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BenchError(f"{path.name} does not sweep upwards in frequency")
    return frequency, voltage, current


# ------------------------------------------------------------------------------
# Loop gain and margins
# ------------------------------------------------------------------------------
def loop_gain(v_first, i_first, v_second, i_second):
    """Tian's loop gain from the voltage-injection run (first) and the
    current-injection run (second). The current is the one ngspice reports
    through the series source, which enters at the probe node."""
    gains = []
    for v1, i1, v2, i2 in zip(v_first, i_first, v_second, i_second):
        inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        gains.append(-1 / (1 - 1 / inner))
    return gains


def margins(frequency, gain):
    """DC gain, unity-gain frequency and phase margin of a loop gain that
    starts at the sweep's lowest frequency.

    The phase is unwrapped from the lowest frequency. A loop gain whose phase
    there lies beyond +90 degrees is positive feedback and is counted from
    near -180 degrees, so its margin reads near zero or less. With more than one crossing of unity the
    smallest margin is given, at its own frequency."""
    magnitude = [abs(value) for value in gain]
    if magnitude[0] <= 1:
        raise BenchError(f"the loop gain is {20 * math.log10(magnitude[0]):.2f} dB at "
                         f"{frequency[0]:g} Hz and never crosses unity")

    phase = []
    for value in gain:
        angle = math.degrees(cmath.phase(value))
        if not phase:
            angle = angle - 360 if angle > 90 else angle
        else:
            angle += 360 * round((phase[-1] - angle) / 360)
        phase.append(angle)

    crossings = []
    for index in range(len(gain) - 1):
        if magnitude[index] > 1 >= magnitude[index + 1]:
            low, high = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
            share = low / (low - high)
            log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            crossings.append((180 + angle, 10 ** log_f))
    if not crossings:
        raise BenchError(f"the loop gain stays above unity up to {frequency[-1]:g} Hz")

    margin, unity = min(crossings)
    return {"dc_gain_db": 20 * math.log10(magnitude[0]),
            "unity_gain_mhz": unity / 1e6,
            "phase_margin_deg": margin}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def measure(folder):
    first = read_run(folder / "voltage_run.txt")
    second = read_run(folder / "current_run.txt")
    if first[0] != second[0]:
        raise BenchError("the two AC runs do not share one frequency sweep")
    return margins(first[0], loop_gain(first[1], first[2], second[1], second[2]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    probed = folder / "cells_probed.spice"
    probed.write_text(insert_probe(netlist.read_text()))
    for stale in ("voltage_run.txt", "current_run.txt"):
        (folder / stale).unlink(missing_ok=True)
    log = run_deck(folder, "cmloop.sp", deck_text(header, probed, corner))

    state = figures(log, ["lob_cm_v", "lob_offset_mv"])
    low, high = OFFSET_WINDOW_MV
    if not low <= state["lob_offset_mv"] <= high:
        raise BenchError(f"the loop holds the LO common mode {state['lob_offset_mv']:.1f} mV above RFCM, "
                         f"outside {low:.0f} to {high:.0f} mV")
    result = measure(folder)

    print(f"lob_cm_v = {state['lob_cm_v']:.4f}")
    print(f"lob_offset_mv = {state['lob_offset_mv']:.2f}")
    print(f"dc_gain_db = {result['dc_gain_db']:.3f}")
    print(f"unity_gain_mhz = {result['unity_gain_mhz']:.4f}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"cmloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
