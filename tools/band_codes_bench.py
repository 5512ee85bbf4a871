#!/usr/bin/env python3
# ==============================================================================
# band_codes_bench.py : gain at 1.8 GHz against 1.0 GHz with GAIN at a code
# ==============================================================================
# The co-simulated logic block does not survive a second transient in one
# ngspice run, so each band end is a run of its own, and this script joins
# their figures.
import os
import sys
from pathlib import Path

from ngspice_log import BenchError, deck_text, figures, gain_code, logic_include, run_deck

BAND_ENDS = {"1g0": (1.0e9, 0.9e9), "1g8": (1.8e9, 1.7e9)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = gain_code(os.environ.get("SIGNOFF_CODE", "0"))
    swaps = logic_include(folder, "logic_static.spice")

    gains = {}
    for name, (rf_hz, lo_hz) in BAND_ENDS.items():
        text = deck_text("band_codes.sp", [f'.include "{header}"', f'.include "{netlist}"'],
                         tones={"code": code, "frf1": rf_hz, "flo": lo_hz}, lets={"rf_hz": rf_hz},
                         swaps=swaps)
        gains[name] = figures(run_deck(folder, f"band_{name}.sp", text), ["gain_db"])["gain_db"]

    print(f"code = {code}")
    print(f"gain_1g0_db = {gains['1g0']:.4f}")
    print(f"gain_1g8_db = {gains['1g8']:.4f}")
    print(f"droop_db = {gains['1g8'] - gains['1g0']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"band_codes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
