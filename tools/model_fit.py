#!/usr/bin/env python3
# ==============================================================================
# model_fit.py : fits the behavioural model to block simulations
# ==============================================================================
import math

import numpy as np

# The model carries differential voltages and the signal current of one side,
# so a differential load of R is R in its units and a capacitor of C from each
# side to ground is C / 2.
IF_LOAD_OHM = 200.0
IF_LOAD_F   = 0.3e-12 / 2
IF_R2_OHM   = 2 * 840.0
RF_TWO_TONE = 0.0803


class FitError(RuntimeError):
    pass


def read_columns(path):
    """The data columns of an ngspice wrdata file, without its repeated scales."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path} cannot be read: {error}") from None
    if table.size == 0:
        raise FitError(f"{path} holds no data")
    return table


def odd_fit(x, y, powers):
    """Least-squares coefficients of y on odd powers of x."""
    basis = np.column_stack([x ** power for power in powers])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coefficients


# ------------------------------------------------------------------------------
# Attenuator, transconductor, input resistance
# ------------------------------------------------------------------------------
def fit_transconductor(table, gate_span=0.15):
    """rin, att, gm1 and gm3 from the DC sweep of the RF input, LO held. The
    cubic is fitted over the gate span of two -15 dBm tones.
    Columns: rfd, gated, isig, irf (each after its scale)."""
    rfd, gated, isig, irf = table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    small = np.abs(rfd) <= 0.05
    att = odd_fit(rfd[small], gated[small], [1])[0]
    rin = 1.0 / odd_fit(rfd[small], irf[small], [1])[0]
    span = np.abs(gated) <= gate_span
    gm1, gm3 = odd_fit(gated[span], isig[span], [1, 3])
    if gm1 <= 0 or not 0 < att <= 1 or rin <= 0:
        raise FitError(f"transconductor fit out of range: gm1 {gm1:.4g}, att {att:.4g}, rin {rin:.4g}")
    return {"rin": rin, "att": att, "gm1": gm1, "gm3": max(-gm3, 0.0)}


def fit_rf_pole(table, low_hz=1.0e9, high_hz=1.8e9):
    """The RF pole from the AC transconductance, LO held: 1/|H|^2 - 1 = (f/fp)^2."""
    freq = table[:, 0]
    gm = table[:, 1] + 1j * table[:, 2]
    reference = abs(gm[0])
    band = (freq >= low_hz) & (freq <= high_hz)
    excess = (reference / np.abs(gm[band])) ** 2 - 1
    slope = odd_fit(freq[band], excess, [2])[0]
    if slope <= 0:
        raise FitError("the AC transconductance does not fall over the RF band")
    return {"frf": 1.0 / math.sqrt(slope)}, freq, gm


# ------------------------------------------------------------------------------
# LO buffer and quad
# ------------------------------------------------------------------------------
def fit_lo_stage(table, flo):
    """lo_gain from the quad-gate slope at the crossings against the LO pin
    swing, and lo_amp so that lo_amp tanh(lo_gain pin / lo_amp) is the
    quad-gate peak. Columns: time, lod, time, lobd."""
    time, lod, lobd = table[:, 0], table[:, 1], table[:, 3]
    peak = (lobd.max() - lobd.min()) / 2
    pin_amp = (lod.max() - lod.min()) / 2
    slope = np.abs(np.gradient(lobd, time)).max()
    lo_gain = slope / (2 * math.pi * flo * pin_amp)
    drive = lo_gain * pin_amp
    if not 0 < peak < drive:
        raise FitError(f"the quad-gate peak {peak:.4g} V is not below the drive {drive:.4g} V")
    low, high = peak, 100 * drive
    for _ in range(80):
        middle = (low + high) / 2
        if middle * math.tanh(drive / middle) > peak:
            high = middle
        else:
            low = middle
    return {"lo_amp": (low + high) / 2, "lo_gain": lo_gain, "lo_pin_amp": pin_amp}


def fit_quad(table):
    """vsw of isig = i0 tanh(v / vsw) from the DC sweep of the quad gates at a
    fixed RF imbalance, i0 solved for each vsw. Columns: vlod, isig."""
    vlod, isig = table[:, 0], table[:, 1]

    def error(vsw):
        shape = np.tanh(vlod / vsw)
        i0 = shape @ isig / (shape @ shape)
        return np.sum((isig - i0 * shape) ** 2), i0

    candidates = np.geomspace(5e-3, 2.0, 400)
    best = min(candidates, key=lambda vsw: error(vsw)[0])
    fine = np.linspace(best * 0.98, best * 1.02, 81)
    vsw = min(fine, key=lambda value: error(value)[0])
    if error(vsw)[1] <= 0:
        raise FitError("the quad's DC sweep does not switch")
    return {"vsw": vsw}


# ------------------------------------------------------------------------------
# IF buffer
# ------------------------------------------------------------------------------
def follower_output(u, go, isink, rload):
    """vo solving vo / rload = isink tanh(go (u - vo) / isink), by bisection."""
    low = np.minimum(u, 0.0) - 1.0
    high = np.maximum(u, 0.0) + 1.0
    for _ in range(60):
        middle = (low + high) / 2
        excess = middle / rload - isink * np.tanh(go * (u - middle) / isink)
        high = np.where(excess > 0, middle, high)
        low = np.where(excess > 0, low, middle)
    return (low + high) / 2


def fit_if_buffer(table, span=0.8):
    """a1 and go from the small-signal gain into 200 and 400 ohm, then a3 and
    isink from both curves. Columns: vin, v200, v400, cm200."""
    vin, v200, v400, cm200 = table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    small = np.abs(vin) <= 0.02
    gain = {load: odd_fit(vin[small], out[small], [1])[0] for load, out in ((200.0, v200), (400.0, v400))}
    # 1/G = 1/a1 + 1/(a1 go R)
    slope = (1 / gain[200.0] - 1 / gain[400.0]) / (1 / 200.0 - 1 / 400.0)
    a1 = 1.0 / (1 / gain[200.0] - slope / 200.0)
    go = 1.0 / (slope * a1)
    if a1 <= 0 or go <= 0:
        raise FitError(f"IF buffer fit out of range: a1 {a1:.4g}, go {go:.4g}")
    used = np.abs(vin) <= span

    # The two loads reach the sink limit at different output levels, which
    # tells it from the follower's own cubic.
    def error(a3, isink):
        u = a1 * vin[used] + a3 * vin[used] ** 3
        return sum(np.sum((follower_output(u, go, isink, load) - out[used]) ** 2)
                   for load, out in ((200.0, v200), (400.0, v400)))

    # a coarse grid, then a fine one around its best point
    best = min((error(a3, isink), a3, isink)
               for isink in np.linspace(1e-3, 12e-3, 23) for a3 in np.linspace(-0.5, 0.5, 21))
    best = min((error(a3, isink), a3, isink)
               for isink in np.linspace(best[2] - 0.5e-3, best[2] + 0.5e-3, 21)
               for a3 in np.linspace(best[1] - 0.05, best[1] + 0.05, 21))
    rms = math.sqrt(best[0] / (2 * used.sum()))
    zero = np.argmin(np.abs(vin))
    return {"a1": a1, "go": go, "a3": best[1], "isink": best[2], "vcm": cm200[zero]}, rms


# ------------------------------------------------------------------------------
# IF ladder
# ------------------------------------------------------------------------------
def ladder_start(core_ac, gm_ac):
    """A starting point for refine_ladder: the low-frequency load resistance
    and capacitances of the order of the design's."""
    gm = gm_ac[0, 1] + 1j * gm_ac[0, 2]
    v1 = (core_ac[0, 1] + 1j * core_ac[0, 2]) / gm
    return {"g1": 1 / abs(v1), "c1": 0.3e-12, "c2": 0.1e-12, "ck": 0.3e-12}


def ladder_response(parameters, freq):
    """Load-node and IF-output voltage per unit signal current of the fitted
    ladder and linear buffer."""
    p = parameters
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y_out = 1 / IF_LOAD_OHM + s * IF_LOAD_F + p["go"]
    zero = np.zeros_like(s)
    a = np.stack([
        np.stack([p["g1"] + s * (p["c1"] + p["ck"]) + 1 / p["r2"], -1 / p["r2"] + zero, -s * p["ck"]], axis=-1),
        np.stack([-1 / p["r2"] + zero, 1 / p["r2"] + s * p["c2"], zero], axis=-1),
        np.stack([-s * p["ck"], -p["go"] * p["a1"] + zero, y_out + s * p["ck"]], axis=-1),
    ], axis=-2)
    b = np.zeros((len(s), 3, 1), dtype=complex)
    b[:, 0, 0] = 1
    v = np.linalg.solve(a, b)[:, :, 0]
    return v[:, 0], v[:, 2]


def fit_ladder(buffer, core_ac, gm_ac, high_hz=400e6, rounds=60):
    """g1, c1, c2 and ck of the coupled ladder from one AC run of the core and
    IF buffer, LO held: Levenberg-Marquardt on their logarithms, matching the
    load node and the IF output per unit signal current together.
    Columns: f, load re, im, f, if re, im."""
    if not np.allclose(core_ac[:, 0], gm_ac[:, 0]):
        raise FitError("the two AC runs have different frequency grids")
    start = ladder_start(core_ac, gm_ac)
    freq = core_ac[:, 0]
    gm = gm_ac[:, 1] + 1j * gm_ac[:, 2]
    v1 = (core_ac[:, 1] + 1j * core_ac[:, 2]) / gm
    vo = (core_ac[:, 4] + 1j * core_ac[:, 5]) / gm
    band = freq <= high_hz
    freq, v1, vo = freq[band], v1[band], vo[band]
    names = ["g1", "c1", "c2", "ck"]

    def residual(logs):
        trial = dict(buffer, r2=IF_R2_OHM, **{name: math.exp(x) for name, x in zip(names, logs)})
        m1, mo = ladder_response(trial, freq)
        error = np.concatenate([(m1 - v1) / np.abs(v1), (mo - vo) / np.abs(vo)])
        return np.concatenate([error.real, error.imag])

    logs = np.log([max(start[name], 1e-16) for name in names])
    damping = 1e-2
    current = residual(logs)
    for _ in range(rounds):
        jacobian = np.column_stack([(residual(logs + step) - current) / 1e-6
                                    for step in np.eye(len(names)) * 1e-6])
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ current)
        trial = residual(logs + step)
        if trial @ trial < current @ current:
            logs, current, damping = logs + step, trial, damping / 3
        else:
            damping *= 4
    fitted = {name: math.exp(x) for name, x in zip(names, logs)}
    fitted["r2"] = IF_R2_OHM
    return fitted, math.sqrt(current @ current / len(current))


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------
def model_card(parameters, name="mixer_fit"):
    order = ["rin", "att", "step1", "step2", "step3", "frf", "gm1", "gm3", "lo_gain", "lo_amp", "vsw", "ilim",
             "g1", "c1", "r2", "c2", "ck", "a1", "a3", "go", "isink", "vcm"]
    fields = " ".join(f"{key}={parameters[key]:.6g}" for key in order)
    fields += f" code={int(parameters.get('code', 0))}"
    return f".model {name} mixer_model {fields}\n"
