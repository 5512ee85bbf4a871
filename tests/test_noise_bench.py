# ==============================================================================
# test_noise_bench.py : noise bench analysis on a network with known noise
# ==============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import ngspice_log  # noqa: E402

CASES = HERE / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FOLD_DB = 3.92

NAMES = ["output_noise_nv", "nf_frozen_db", "nf_ssb_db", "gate_nf_if_db", "rest_at_gate_nv", "gate_nf_rf_db",
         "nf_rf_frozen_db", "nf_ssb_rf_db", "nf_ssb_rf_less_3k_db", "poly_ohm", "poly_kelvin",
         "poly_thermal_nv", "poly_thermal_ratio"]


# ------------------------------------------------------------------------------
# Closed form of the toy network
# ------------------------------------------------------------------------------
# Nodes of the gate network, with rfdcp and rfcm at AC ground. Each resistor
# is a noise current of 4kT/R between its ends.
NODES = ["rf_p", "rf_n", "gate_p", "gate_n", "leg_p", "leg_n"]
RESISTORS = {"rrfp": ("rf_p", None, 50.0), "rrfn": ("rf_n", None, 50.0),
             "rgp": ("rf_p", "gate_p", 75.0), "rgn": ("rf_n", "gate_n", 75.0),
             "rshp": ("gate_p", None, 800.0), "rshn": ("gate_n", None, 800.0),
             "rleg": ("leg_p", "leg_n", 100.0),
             "rdcp": ("leg_p", None, 1e9), "rdcn": ("leg_n", None, 1e9)}
LEG_FARAD = 2e-12
GAIN = 10.0
REST_OHM = 1e3
POLY_OHM = 2.2e3


def gate_noise(frequency):
    """Source and total noise at the differential gate, in V^2/Hz."""
    index = {name: position for position, name in enumerate(NODES)}
    admittance = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def stamp(a, b, y):
        for node, other in ((a, b), (b, a)):
            if node is not None:
                admittance[index[node], index[node]] += y
                if other is not None:
                    admittance[index[node], index[other]] -= y

    for a, b, ohm in RESISTORS.values():
        stamp(a, b, 1 / ohm)
    stamp("gate_p", "leg_p", 2j * math.pi * frequency * LEG_FARAD)
    stamp("gate_n", "leg_n", 2j * math.pi * frequency * LEG_FARAD)
    impedance = np.linalg.inv(admittance)

    def at_gate(node):
        if node is None:
            return 0
        return impedance[index["gate_p"], index[node]] - impedance[index["gate_n"], index[node]]

    share = {name: abs(at_gate(a) - at_gate(b)) ** 2 * 4 * BOLTZMANN * KELVIN / ohm
             for name, (a, b, ohm) in RESISTORS.items()}
    return share["rrfp"] + share["rrfn"], sum(share.values())


def expected(code=2):
    rest = 4 * BOLTZMANN * KELVIN * REST_OHM
    source_if, total_if = gate_noise(100e6)
    source_rf, total_rf = gate_noise(1.4e9)
    nf_frozen = 10 * math.log10((GAIN ** 2 * total_if + rest) / (GAIN ** 2 * source_if))
    nf_rf = 10 * math.log10((total_rf + rest / GAIN ** 2) / source_rf)
    return {"poly_ohm": POLY_OHM,
            "poly_kelvin": KELVIN,
            "poly_thermal_nv": 1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * POLY_OHM),
            "poly_thermal_ratio": 1.0,
            "nf_frozen_db": nf_frozen,
            "nf_ssb_db": nf_frozen + FOLD_DB,
            "gate_nf_if_db": 10 * math.log10(total_if / source_if),
            "rest_at_gate_nv": 1e9 * math.sqrt(rest) / GAIN,
            "gate_nf_rf_db": 10 * math.log10(total_rf / source_rf),
            "nf_rf_frozen_db": nf_rf,
            "nf_ssb_rf_db": nf_rf + FOLD_DB,
            "nf_ssb_rf_less_3k_db": nf_rf + FOLD_DB - 3 * code}


# ------------------------------------------------------------------------------
# The bench's own analysis on the toy network
# ------------------------------------------------------------------------------
def analysis():
    deck = (ngspice_log.BENCHES / "noise.sp").read_text()
    found = re.search(r"^\.control$.*?^\.endc$", deck, re.MULTILINE | re.DOTALL)
    assert found, "noise.sp holds no control block"
    return found[0]


def run_toy(folder, circuit):
    log = ngspice_log.run_deck(folder, "noise_toy.sp", f"{circuit}\n{analysis()}\n.end\n")
    return ngspice_log.figures(log, NAMES)


def test_closed_form_leg_acts_only_at_the_rf():
    gate_if = expected()["gate_nf_if_db"]
    gate_rf = expected()["gate_nf_rf_db"]
    assert gate_rf - gate_if > 2.0


def test_toy_network_matches_closed_form(tmp_path):
    result = run_toy(tmp_path, (CASES / "noise_toy.sp").read_text())
    for name, value in expected().items():
        assert result[name] == pytest.approx(value, abs=0.01), name


def test_rf_estimate_is_not_the_if_estimate(tmp_path):
    result = run_toy(tmp_path, (CASES / "noise_toy.sp").read_text())
    assert result["nf_rf_frozen_db"] - result["nf_frozen_db"] > 2.0


def test_poly_noise_is_taken_at_the_bench_temperature(tmp_path):
    result = run_toy(tmp_path, (CASES / "noise_toy.sp").read_text() + ".temp 85\n")
    hot = 358.15
    assert result["poly_kelvin"] == pytest.approx(hot, abs=1e-3)
    assert result["poly_thermal_nv"] == pytest.approx(1e9 * math.sqrt(4 * BOLTZMANN * hot * POLY_OHM), abs=0.01)
    assert result["poly_thermal_ratio"] == pytest.approx(1.0, abs=1e-4)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_network_without_gate_nets_fails(tmp_path):
    circuit = (CASES / "noise_toy.sp").read_text().replace("gate_", "grid_")
    with pytest.raises(ngspice_log.BenchError):
        run_toy(tmp_path, circuit)


def test_noiseless_poly_resistor_reads_no_thermal_noise(tmp_path):
    circuit = (CASES / "noise_toy.sp").read_text().replace("rbody R0 R1 2.2k", "rbody R0 R1 2.2k noisy=0")
    result = run_toy(tmp_path, circuit)
    assert result["poly_ohm"] == pytest.approx(POLY_OHM, rel=1e-6)
    assert result["poly_thermal_ratio"] == pytest.approx(0.0, abs=1e-6)


def test_network_without_poly_source_fails(tmp_path):
    circuit = (CASES / "noise_toy.sp").read_text().replace("Ipoly   0          poly  dc 0 ac 1\n", "")
    with pytest.raises(ngspice_log.BenchError):
        run_toy(tmp_path, circuit)


def test_network_without_code_level_fails(tmp_path):
    circuit = (CASES / "noise_toy.sp").read_text().replace("Vcode   code_level 0  2\n", "")
    with pytest.raises(ngspice_log.BenchError):
        run_toy(tmp_path, circuit)
