# ==============================================================================
# test_model_fit.py : model fits on signals with known answers
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
import ngspice_log  # noqa: E402

CASES = HERE / "cases" / "model"


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# ------------------------------------------------------------------------------
# Transconductor and RF pole
# ------------------------------------------------------------------------------
def rf_sweep(gm1=5e-3, gm3=2e-3, att=0.9, rin=1800.0):
    rfd = np.linspace(-0.5, 0.5, 101)
    gated = att * rfd
    isig = gm1 * gated - gm3 * gated ** 3
    irf = rfd / rin
    return np.column_stack([rfd, rfd, rfd, gated, rfd, isig, rfd, irf])


def test_transconductor_recovers_its_terms():
    fitted = model_fit.fit_transconductor(rf_sweep())
    assert close(fitted["gm1"], 5e-3) and close(fitted["gm3"], 2e-3, 0.02)
    assert close(fitted["att"], 0.9) and close(fitted["rin"], 1800.0)


def test_transconductor_rejects_an_inverted_current():
    table = rf_sweep()
    table[:, 5] *= -1
    with pytest.raises(model_fit.FitError):
        model_fit.fit_transconductor(table)


def test_rf_pole_is_found_and_halving_it_shows():
    freq = np.geomspace(10e6, 3e9, 200)
    for pole in (3.5e9, 1.75e9):
        gm = 4e-3 / (1 + 1j * freq / pole)
        fitted, _, _ = model_fit.fit_rf_pole(np.column_stack([freq, gm.real, gm.imag]))
        assert close(fitted["frf"], pole)


def test_rf_pole_needs_a_falling_response():
    freq = np.geomspace(10e6, 3e9, 200)
    gm = 4e-3 * (1 + 1j * freq / 3.5e9)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rf_pole(np.column_stack([freq, gm.real, gm.imag]))


# ------------------------------------------------------------------------------
# LO stage and quad
# ------------------------------------------------------------------------------
def test_lo_stage_reads_swing_and_crossing_slope():
    time = np.arange(0, 10e-9, 1e-12)
    lod = 0.45 * np.sin(2 * math.pi * 1.3e9 * time)
    lobd = 0.68 * np.tanh(3.0 * lod / 0.68)
    fitted = model_fit.fit_lo_stage(np.column_stack([time, lod, time, lobd]), 1.3e9)
    assert close(fitted["lo_amp"], 0.68) and close(fitted["lo_gain"], 3.0)
    assert close(fitted["lo_pin_amp"], 0.45)


def test_quad_switching_voltage():
    vlod = np.linspace(-0.7, 0.7, 281)
    for vsw in (0.2, 0.1):
        isig = 1e-4 * np.tanh(vlod / vsw)
        assert close(model_fit.fit_quad(np.column_stack([vlod, isig]))["vsw"], vsw, 0.02)


def test_quad_that_does_not_switch_fails():
    vlod = np.linspace(-0.7, 0.7, 281)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_quad(np.column_stack([vlod, -1e-4 * np.tanh(vlod / 0.2)]))


# ------------------------------------------------------------------------------
# IF buffer and ladder
# ------------------------------------------------------------------------------
def test_if_buffer_recovers_gain_output_conductance_and_limit():
    vin = np.linspace(-0.8, 0.8, 161)
    a1, a3, go = 0.97, 0.02, 0.022
    for isink in (4.5e-3, 2.25e-3):
        u = a1 * vin + a3 * vin ** 3
        v200 = model_fit.follower_output(u, go, isink, 200.0)
        v400 = model_fit.follower_output(u, go, isink, 400.0)
        table = np.column_stack([vin, vin, vin, v200, vin, v400, vin, 0.68 + 0 * vin])
        fitted, rms = model_fit.fit_if_buffer(table)
        assert close(fitted["a1"], a1) and close(fitted["go"], go, 0.02)
        assert close(fitted["isink"], isink, 0.15) and rms < 2e-3
        assert close(fitted["vcm"], 0.68)


def test_ladder_recovers_its_elements():
    buffer = {"a1": 0.97, "go": 0.022}
    known = dict(buffer, g1=1.14e-3, c1=0.27e-12, c2=0.135e-12, ck=0.57e-12, r2=model_fit.IF_R2_OHM)
    freq = np.geomspace(10e6, 3e9, 200)
    v1, vo = model_fit.ladder_response(known, freq)
    gm = 4e-3 * np.ones_like(freq)
    core_ac = np.column_stack([freq, (v1 * gm).real, (v1 * gm).imag, freq, (vo * gm).real, (vo * gm).imag])
    gm_ac = np.column_stack([freq, gm, 0 * gm])
    fitted, rms = model_fit.fit_ladder(buffer, core_ac, gm_ac)
    for name in ("g1", "c1", "c2", "ck"):
        assert close(fitted[name], known[name], 0.03), name
    assert rms < 1e-3


def test_ladder_needs_one_frequency_grid():
    freq = np.geomspace(10e6, 3e9, 20)
    table = np.column_stack([freq] + [np.ones_like(freq)] * 5)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ladder({"a1": 1, "go": 0.02}, table, np.column_stack([freq * 2, freq, freq]))


# ------------------------------------------------------------------------------
# Files, decks and searches
# ------------------------------------------------------------------------------
def test_garbled_and_empty_records_fail():
    for name in ("garbled.txt", "empty.txt"):
        with pytest.raises(model_fit.FitError):
            model_fit.read_columns(CASES / name)
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(CASES / "missing.txt")


def test_model_card_holds_every_parameter():
    parameters = {key: 1.0 for key in ["rin", "att", "step1", "step2", "step3", "frf", "gm1", "gm3", "lo_gain",
                                       "lo_amp", "vsw", "ilim", "g1", "c1", "r2", "c2", "ck", "a1", "a3", "go",
                                       "isink", "vcm"]}
    card = model_fit.model_card(parameters)
    assert card.startswith(".model mixer_fit mixer_model ") and card.count("=") == len(parameters) + 1
    assert " code=0" in card
    assert " code=3" in model_fit.model_card(dict(parameters, code=3))
    del parameters["step2"]
    with pytest.raises(KeyError):
        model_fit.model_card(parameters)
    del parameters["vsw"]
    with pytest.raises(KeyError):
        model_fit.model_card(parameters)


def test_grid_lets_and_off_grid_tones():
    assert model_bench.grid_lets(1.5e9, 1.3e9) == {"fgrid": 10e6, "nif": 20, "nrf": 150}
    assert model_bench.grid_lets(1.35e9, 1.3e9) == {"fgrid": 10e6, "nif": 5, "nrf": 135}
    with pytest.raises(model_bench.BenchError):
        model_bench.grid_lets(1.385e9, 1.3e9)


def test_deck_text_replaces_tones_and_lets():
    text = ngspice_log.deck_text("model_conv.sp", ["* front"], tones={"frf1": 1.5e9, "arf1": 0.1},
                                 lets={"nif": 20, "nrf": 150})
    assert "* front" in text and ".param frf1=1.5e+09 arf1=0.1 frf2=1.42e9 arf2=0" in text
    assert "let nif = 20" in text and "let nrf = 150" in text and "let fgrid = 10e6" in text
    text = ngspice_log.deck_text("model_conv.sp", [], tones={"flo": 1.2e9})
    assert ".param flo=1.2e+09 alo=0.447" in text and "flo=1.3e9" not in text
    with pytest.raises(model_bench.BenchError):
        ngspice_log.deck_text("model_core_ac.sp", [], tones={"frf1": 1e9})
    with pytest.raises(model_bench.BenchError):
        ngspice_log.deck_text("model_conv.sp", [], lets={"nlo": 3})
    text = ngspice_log.deck_text("model_ip3.sp", [], swaps={"tran 5p 70n 0 5p": "tran 1p 70n 0 1p"})
    assert "tran 1p 70n 0 1p" in text and "tran 5p" not in text
    with pytest.raises(model_bench.BenchError):
        ngspice_log.deck_text("model_ip3.sp", [], swaps={"tran 5p 71n 0 5p": "tran 1p 70n 0 1p"})


def test_bisection_in_both_directions_and_outside_its_range():
    rising = model_bench.bisect_log(lambda x: math.log10(x), 0.5, (1.0, 100.0), True, 30)
    falling = model_bench.bisect_log(lambda x: -math.log10(x), -0.5, (1.0, 100.0), False, 30)
    assert close(rising, math.sqrt(10)) and close(falling, math.sqrt(10))
    assert model_bench.bisect_log(lambda x: x, 500.0, (1.0, 100.0), True, 10) is None
