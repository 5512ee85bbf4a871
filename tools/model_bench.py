#!/usr/bin/env python3
# ==============================================================================
# model_bench.py : fits the model at a corner and compares it
# ==============================================================================
# Every parameter of the model comes from the block runs below, made at the
# corner that this bench runs at. The transistor figures that the model is
# compared with come from the project's own benches, rerun here.
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_fit
from ngspice_log import BenchError, deck_text, figures, logic_include, run_deck

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

LEVEL_M10   = 10 ** (5 / 20)          # -10 dBm tones against the -15 dBm of ip3.sp
TONES_M15   = {"frf1": 1.38e9, "arf1": 0.0803, "frf2": 1.42e9, "arf2": 0.0803}
TONES_M10   = {"frf1": 1.38e9, "arf1": 0.0803 * LEVEL_M10, "frf2": 1.42e9, "arf2": 0.0803 * LEVEL_M10}
GM3_RANGE   = (1e-5, 1.0)
GM3_STEPS   = 12
ILIM_RANGE  = (0.2e-3, 100e-3)
ILIM_STEPS  = 12
PARALLEL_RUNS = 6

# Fitted parameters as printed: name, unit suffix, scale from SI
PRINTED = [("rin", "_ohm", 1), ("att", "", 1), ("step1", "", 1), ("step2", "", 1), ("step3", "", 1), ("frf", "_ghz", 1e-9), ("gm1", "_ms", 1e3),
           ("gm3", "_ma_per_v3", 1e3), ("lo_gain", "", 1), ("lo_amp", "_mv", 1e3), ("vsw", "_mv", 1e3),
           ("ilim", "_ma", 1e3), ("g1", "_ms", 1e3), ("c1", "_ff", 1e15), ("c2", "_ff", 1e15),
           ("ck", "_ff", 1e15), ("a1", "", 1), ("a3", "_per_v2", 1), ("go", "_ms", 1e3),
           ("isink", "_ma", 1e3), ("vcm", "_mv", 1e3)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def grid_lets(frf, flo, grid=10e6):
    """The lets of model_conv.sp for an RF and LO on the 10 MHz grid."""
    nrf, nif = round(frf / grid), round(abs(frf - flo) / grid)
    if abs(nrf * grid - frf) > 1 or abs(nif * grid - abs(frf - flo)) > 1:
        raise BenchError(f"RF {frf:.4g} Hz and LO {flo:.4g} Hz are off the {grid:.3g} Hz grid")
    return {"fgrid": grid, "nif": nif, "nrf": nrf}


def simulate(folder, label, text, wanted):
    log = run_deck(folder, f"{label}.sp", text)
    return figures(log, wanted) if wanted else {}


class Corner:
    """The corner's header, netlist and run folder."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.osdi = self.folder / "mixer.osdi"
        self.card = self.folder / "mixer_fit.spice"

    def transistors(self, label, name, wanted, extra=(), **options):
        before = [f'.include "{self.header}"', f'.include "{self.netlist}"', *extra]
        return simulate(self.folder, label, deck_text(name, before, **options), wanted)

    def model(self, label, name, wanted, **options):
        before = [".control", f"pre_osdi {self.osdi}", ".endc",
                  f'.include "{self.card}"', f".param vdd={self.vdd}"]
        return simulate(self.folder, label, deck_text(name, before, **options), wanted)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def fit(corner, pool):
    lo_run = pool.submit(corner.transistors, "fit_lo", "model_lo.sp", [])
    attenuation = {code: pool.submit(corner.transistors, f"fit_att_{code}", "model_att.sp",
                                     ["gate_att_db", "zin_re_ohm", "zin_im_ohm"], tones={"code": code})
                   for code in range(4)}
    subprocess.run(["openvaf", str(MODEL / "mixer.va"), "-o", str(corner.osdi)],
                   check=True, capture_output=True)

    levels = corner.transistors("fit_core_ac", "model_core_ac.sp", ["load_dc", "if_dc"])
    held = [f".param load_dc={levels['load_dc']:.6f}"]
    corner.transistors("fit_core_held", "model_core_held.sp", [], extra=held)
    corner.transistors("fit_ifbuf_dc", "model_ifbuf_dc.sp", [], extra=held)
    lo_run.result()

    read = lambda name: model_fit.read_columns(corner.folder / name)
    parameters = {}
    parameters.update(model_fit.fit_transconductor(read("core_rf_dc.txt")))
    pole, _, _ = model_fit.fit_rf_pole(read("core_gm_ac.txt"))
    parameters.update(pole)
    parameters.update(model_fit.fit_lo_stage(read("lo_waves.txt"), 1.3e9))
    parameters.update(model_fit.fit_quad(read("core_lo_dc.txt")))
    buffer, buffer_rms = model_fit.fit_if_buffer(read("ifbuf_dc.txt"))
    parameters.update(buffer)
    ladder, ladder_rms = model_fit.fit_ladder(buffer, read("core_ac.txt"), read("core_gm_ac.txt"))
    parameters.update(ladder)
    steps, impedance = fit_steps({code: run.result() for code, run in attenuation.items()})
    parameters.update(steps)
    parameters["ilim"] = ILIM_RANGE[1]
    return parameters, {"buffer_rms_mv": 1e3 * buffer_rms, "ladder_rms_pct": 100 * ladder_rms, **impedance}


def fit_steps(runs):
    """The bank's steps from the gate attenuation at 1.4 GHz in each code,
    LO held, with the gate's own load, and the input impedance of each code."""
    steps = {f"step{code}": 10 ** ((runs[code]["gate_att_db"] - runs[0]["gate_att_db"]) / 20) for code in (1, 2, 3)}
    if not 1 > steps["step1"] > steps["step2"] > steps["step3"] > 0:
        raise BenchError("the gate attenuation does not fall with the code: "
                         + ", ".join(f"{value:.3f}" for value in steps.values()))
    impedance = {}
    for code, run in runs.items():
        impedance[f"zin_code{code}_re_ohm"] = run["zin_re_ohm"]
        impedance[f"zin_code{code}_im_ohm"] = run["zin_im_ohm"]
    return steps, impedance


def write_card(corner, parameters):
    corner.card.write_text(model_fit.model_card(parameters))


def bisect_log(function, target, bounds, rising, steps):
    """The argument, searched on its logarithm within bounds, at which a
    monotonic function meets target. None where the bounds do not bracket it."""
    low, high = (math.log(value) for value in bounds)
    ends = [function(math.exp(low)), function(math.exp(high))]
    if not min(ends) <= target <= max(ends):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(math.exp(middle)) > target
        if above == rising:
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


def fit_distortion(corner, parameters, core_m15_dbm, core_m10_dbm):
    """gm3 and ilim from the core's IIP3 at its load nodes in the transistors'
    two-tone runs: the cubic sets the IIP3 at -15 dBm and the knee of the load
    limit the fall to -10 dBm. Two rounds, because each moves the other a little."""
    trial = dict(parameters)

    def core_iip3(tones, **change):
        write_card(corner, dict(trial, **change))
        return corner.model("fit_distortion", "model_ip3.sp", ["iip3_core_dbm"], tones=tones)["iip3_core_dbm"]

    for _ in range(2):
        gm3 = bisect_log(lambda value: core_iip3(TONES_M15, gm3=value), core_m15_dbm, GM3_RANGE, False, GM3_STEPS)
        if gm3 is None:
            ends = {value: core_iip3(TONES_M15, gm3=value) for value in GM3_RANGE}
            gm3 = min(ends, key=lambda value: abs(ends[value] - core_m15_dbm))
            print("note: no cubic term within its range meets the core's IIP3 at -15 dBm; "
                  "the nearer end is kept, and row model_iip3_m15 judges the result", file=sys.stderr)
        trial["gm3"] = gm3
        ilim = bisect_log(lambda value: core_iip3(TONES_M10, ilim=value), core_m10_dbm, ILIM_RANGE, True, ILIM_STEPS)
        if ilim is None:
            print("note: no load limit within its range meets the core's IIP3 at -10 dBm; "
                  "the widest is kept, and row model_iip3_m10 judges the result", file=sys.stderr)
        trial["ilim"] = ilim if ilim is not None else ILIM_RANGE[1]
    return trial


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner()

    # The transistor references need no fitted parameter, so they run beside
    # the fit, longest first. This bench is the longest single run of CI, and
    # its planted fault repeats it at every corner on one core.
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        references = {
            "band": pool.submit(corner.transistors, "ref_ifband", "ifband.sp",
                                ["gain_50m_db", "gain_100m_db", "gain_200m_db"]),
            "code3": pool.submit(corner.transistors, "ref_code3", "codes.sp", ["gain_from_db", "gain_to_db"],
                                 tones={"code_to": 3}, swaps=logic_include(corner.folder)),
            "ip3_m10": pool.submit(corner.transistors, "ref_ip3_m10", "ip3.sp", ["iip3_dbm", "iip3_core_dbm"],
                                   tones=TONES_M10),
            "ip3_m15": pool.submit(corner.transistors, "ref_ip3_m15", "ip3.sp", ["iip3_dbm", "iip3_core_dbm"]),
            "main": pool.submit(corner.transistors, "ref_main", "main.sp", ["gain_db"]),
        }
        parameters, quality = fit(corner, pool)
        main_run, ip3_m15, ip3_m10, band, code3 = (references[key].result()
                                                   for key in ("main", "ip3_m15", "ip3_m10", "band", "code3"))

    gm3_dc = parameters["gm3"]
    parameters = fit_distortion(corner, parameters, ip3_m15["iip3_core_dbm"], ip3_m10["iip3_core_dbm"])
    write_card(corner, parameters)

    model_gain = {}
    for label, frf in (("50m", 1.35e9), ("100m", 1.40e9), ("200m", 1.50e9)):
        tones = {"frf1": frf, "arf1": 0.0803, "frf2": 1.42e9, "arf2": 0}
        run = corner.model(f"model_conv_{label}", "model_conv.sp", ["gain_db"], tones=tones,
                           lets=grid_lets(frf, 1.3e9))
        model_gain[label] = run["gain_db"]
    # code 3 by its card, against the transistors through the logic block
    write_card(corner, dict(parameters, code=3))
    tones = {"frf1": 1.40e9, "arf1": 0.0803, "frf2": 1.42e9, "arf2": 0}
    model_code3 = corner.model("model_conv_code3", "model_conv.sp", ["gain_db"], tones=tones,
                               lets=grid_lets(1.40e9, 1.3e9))["gain_db"]
    write_card(corner, parameters)

    model_m15 = corner.model("model_ip3_m15", "model_ip3.sp", ["iip3_dbm", "iip3_core_dbm"])
    model_m10 = corner.model("model_ip3_m10", "model_ip3.sp", ["iip3_dbm", "iip3_core_dbm"], tones=TONES_M10)

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    out = {}

    def beside(name, model_value, transistor_value, unit):
        out[f"{name}_{unit}"] = model_value
        out[f"{name}_xtor_{unit}"] = transistor_value
        out[f"{name}_error_db"] = model_value - transistor_value

    beside("gain", model_gain["100m"], main_run["gain_db"], "db")
    beside("gain_code3", model_code3, code3["gain_to_db"], "db")
    beside("iip3_m15", model_m15["iip3_dbm"], ip3_m15["iip3_dbm"], "dbm")
    beside("iip3_m10", model_m10["iip3_dbm"], ip3_m10["iip3_dbm"], "dbm")
    beside("core_iip3_m15", model_m15["iip3_core_dbm"], ip3_m15["iip3_core_dbm"], "dbm")
    beside("core_iip3_m10", model_m10["iip3_core_dbm"], ip3_m10["iip3_core_dbm"], "dbm")
    for label in ("50m", "200m"):
        beside(f"droop_{label}", model_gain[label] - model_gain["100m"],
               band[f"gain_{label}_db"] - band["gain_100m_db"], "db")
    out["gm3_dc_ma_per_v3"] = 1e3 * gm3_dc
    out["fit_buffer_rms_mv"] = quality["buffer_rms_mv"]
    out["fit_ladder_rms_pct"] = quality["ladder_rms_pct"]
    for code in range(4):
        for part in ("re", "im"):
            out[f"zin_code{code}_{part}_ohm"] = quality[f"zin_code{code}_{part}_ohm"]
    for key, unit, scale in PRINTED:
        out[f"par_{key}{unit}"] = parameters[key] * scale
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, subprocess.CalledProcessError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
