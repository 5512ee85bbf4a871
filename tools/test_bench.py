#!/usr/bin/env python3
# ==============================================================================
# test_bench.py : test-mode gain against conversion gain at 1.0 GHz
# ==============================================================================
# The logic block's co-simulation does not survive a second transient in one
# ngspice run, so the test-mode transient (0.5 ns steps) and the RF transient
# (5 ps steps) are two runs, and this script joins their figures.
import os
import sys
from pathlib import Path

from ngspice_log import BenchError, deck_text, figures, gain_code, logic_include, run_deck


def delta_db(test_gain_db, conversion_db):
    return test_gain_db - conversion_db


def simulate(name, folder, header, netlist, wanted, tones=None, swaps=None):
    text = deck_text(name, [f'.include "{header}"', f'.include "{netlist}"'], tones=tones, swaps=swaps)
    return figures(run_deck(folder, name, text), wanted)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = gain_code(os.environ.get("SIGNOFF_GAIN_CODE", "0"))

    mode = simulate("test_mode.sp", folder, header, netlist,
                    ["gain_db", "state_min_ns", "state_max_ns", "state_errors", "input_step_mv", "legs_on_v"],
                    tones={"gain_code": code}, swaps=logic_include(folder))
    if mode["state_errors"] != 0:
        raise BenchError(f"{mode['state_errors']:.0f} test-mode states do not last four TEST_CLK periods "
                         f"({mode['state_min_ns']:.1f} to {mode['state_max_ns']:.1f} ns)")
    conversion = simulate("test_conv.sp", folder, header, netlist, ["conv_1g0_db"])

    print(f"state_min_ns = {mode['state_min_ns']:.3f}")
    print(f"state_max_ns = {mode['state_max_ns']:.3f}")
    print(f"state_errors = {mode['state_errors']:.0f}")
    print(f"input_step_mv = {mode['input_step_mv']:.3f}")
    print(f"legs_on_v = {mode['legs_on_v']:.4f}")
    print(f"gain_db = {mode['gain_db']:.4f}")
    print(f"conv_1g0_db = {conversion['conv_1g0_db']:.4f}")
    print(f"delta_db = {delta_db(mode['gain_db'], conversion['conv_1g0_db']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"test bench failed: {error}", file=sys.stderr)
        sys.exit(1)
