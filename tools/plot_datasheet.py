#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py : datasheet curves from the sign-off run and the sweeps
# ==============================================================================
# Reads the folder of the last `signoff run signoff/mixer.toml` (make test)
# and the model's sweep records in model/. Every curve names its source.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from ngspice_log import BenchError, figures  # noqa: E402

RUN = ROOT / "build" / "signoff" / "mixer" / "spec"
IMAGES = ROOT / "doc" / "img"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
RUN_NAME = "signoff run signoff/mixer.toml"
SWEEP_NAME = "make sweeps (model/sweep.py)"


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
def printed(bench, corner, names):
    """Figures that a bench printed at a corner in the sign-off run."""
    folder = RUN / bench / corner
    for log in (folder / "run.log", folder / "command.log"):
        if log.exists():
            return figures(log.read_text(), names)
    raise BenchError(f"no log of bench {bench} at {corner} in {RUN}: run make test first")


def row_values(row):
    """Every value of a row in the sign-off run's values.csv, by corner."""
    path = RUN / "values.csv"
    if not path.exists():
        raise BenchError(f"{path} is missing: run make test first")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == row:
                found.setdefault(entry["where"].split()[0], []).append(float(entry["value"]))
    if not found:
        raise BenchError(f"values.csv holds no row {row}")
    return found


def record(name):
    """Rows of a sweep record. A point that failed is reported and left out."""
    path = ROOT / "model" / name
    if not path.exists():
        raise BenchError(f"{path} is missing: run make sweeps first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"{name}: point left out, {row['status']}", file=sys.stderr)
    return [row for row in rows if row["status"] == "ok"]


def column(rows, corner, key, **match):
    chosen = [row for row in rows if row["corner"] == corner
              and all(abs(float(row[k]) - v) < 1 for k, v in match.items())]
    return np.array([float(row[key]) for row in chosen])


def finish(figure, name, source):
    figure.text(0.01, 0.005, source, fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(IMAGES / name, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Gain against RF frequency and across the IF band
# ------------------------------------------------------------------------------
def gain_curves(name, rows, x_key, x_scale, match, bench, points, x_label, extra=()):
    """Model lines at each corner with the transistor points of a bench.
    points maps each x of the bench to the figure that it prints there."""
    figure, axes = plt.subplots(figsize=(6.5, 3.8))
    for corner in CORNERS:
        axes.plot(column(rows, corner, x_key, **match) / x_scale, column(rows, corner, "gain_db", **match),
                  color=COLOURS[corner], label=f"{corner}, model")
        found = printed(bench, corner, list(points.values()))
        axes.plot(list(points), [found[key] for key in points.values()], "o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
    for label, style, other in extra:
        axes.plot(column(rows, "tt", x_key, **other) / x_scale, column(rows, "tt", "gain_db", **other),
                  style, color=COLOURS["tt"], label=label)
    axes.set_xlabel(x_label)
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=6.5, ncol=2)
    axes.grid(alpha=0.3)
    finish(figure, name, f"lines: model, {SWEEP_NAME}; dots: bench {bench}, {RUN_NAME}, extracted core")


def gain_against_rf():
    gain_curves("gain_vs_rf.png", record("rf_band.csv"), "rf_hz", 1e9, {}, "band",
                {1.0: "gain_1g0_db", 1.4: "gain_1g4_db", 1.8: "gain_1g8_db"}, "RF frequency (GHz), IF 100 MHz")


def if_band():
    extra = [(f"tt, model, LO {lo / 1e9:.2f} GHz", style, {"lo_hz": lo}) for lo, style in ((0.95e9, ":"), (1.6e9, "--"))]
    gain_curves("if_band.png", record("if_band.csv"), "if_hz", 1e6, {"lo_hz": 1.3e9}, "ifband",
                {50: "gain_50m_db", 100: "gain_100m_db", 200: "gain_200m_db"},
                "IF frequency (MHz), LO 1.3 GHz unless noted", extra)


# ------------------------------------------------------------------------------
# Third-order intercept against tone level
# ------------------------------------------------------------------------------
def iip3_against_level():
    rows = record("iip3_vs_level.csv")
    figure, (power, intercept) = plt.subplots(1, 2, figsize=(8, 3.8))
    for corner in CORNERS:
        level = column(rows, corner, "tone_dbm")
        power.plot(level, column(rows, corner, "if_fund_dbm"), color=COLOURS[corner], label=f"{corner} IF tone")
        power.plot(level, column(rows, corner, "if_im3_dbm"), "--", color=COLOURS[corner],
                   label=f"{corner} third order")
        intercept.plot(level, column(rows, corner, "iip3_dbm"), color=COLOURS[corner], label=f"{corner}, model")
        model = printed("model", corner, ["iip3_m15_xtor_dbm", "iip3_m10_xtor_dbm"])
        intercept.plot([-15, -10], [model["iip3_m15_xtor_dbm"], model["iip3_m10_xtor_dbm"]], "o",
                       color=COLOURS[corner], label=f"{corner}, transistors")
    power.set_xlabel("each tone at the RF pins (dBm)")
    power.set_ylabel("at the IF pins, 200 ohm (dBm)")
    power.legend(fontsize=6)
    power.grid(alpha=0.3)
    intercept.axhline(5, color="black", linewidth=0.8)
    intercept.set_xlabel("each tone at the RF pins (dBm)")
    intercept.set_ylabel("input IP3 (dBm)")
    intercept.legend(fontsize=6)
    intercept.grid(alpha=0.3)
    finish(figure, "iip3_vs_level.png",
           f"lines: model, {SWEEP_NAME}; dots: bench model's transistor runs, {RUN_NAME}, extracted core")


# ------------------------------------------------------------------------------
# LO feedthrough over the mismatch samples
# ------------------------------------------------------------------------------
def lo_feedthrough():
    values = row_values("lo_feedthrough")
    figure, axes = plt.subplots(figsize=(6.5, 3.4))
    for index, corner in enumerate(CORNERS):
        samples = np.array(values[corner])
        jitter = np.linspace(-0.25, 0.25, len(samples))
        axes.plot(index + jitter, samples, "o", markersize=3, color=COLOURS[corner])
        axes.text(index, samples.max() + 1.5, f"{len(samples)} samples, worst {samples.max():.1f} dBc",
                  ha="center", fontsize=7)
    axes.axhline(-30, color="black", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("LO at the IF pins (dBc)")
    axes.grid(alpha=0.3)
    finish(figure, "lo_feedthrough.png", f"row lo_feedthrough, bench feed, {RUN_NAME}, extracted core, mismatch")


# ------------------------------------------------------------------------------
# Test mode with the sequencer acting
# ------------------------------------------------------------------------------
def waves(path, count):
    """wrdata writes a time and a value column for every vector."""
    if not path.exists():
        raise BenchError(f"no waveform file {path}: run make test first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise BenchError(f"{path} has {data.shape} values, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def test_mode():
    time, (if_out, lo_sel, test_p, test_n) = waves(RUN / "test" / "tt" / "test_mode_waves.txt", 4)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    axes[0].plot(time * 1e6, lo_sel, label="LO_SEL")
    axes[0].plot(time * 1e6, test_p + 2.2, label="TEST_P + 2.2 V")
    axes[0].plot(time * 1e6, test_n + 4.4, label="TEST_N + 4.4 V")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].plot(time * 1e6, if_out * 1e3, linewidth=0.8)
    axes[1].set_ylabel("IF_P - IF_N (mV)")
    axes[1].set_xlabel("time (us)")
    finish(figure, "test_mode_tt.png", f"bench test at tt, sequencer in d_cosim, {RUN_NAME}, extracted core")


def conversion():
    time, (if_out, rf_in) = waves(RUN / "main" / "tt" / "main_waves.txt", 2)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(time * 1e9, rf_in * 1e3, linewidth=0.6)
    axes[0].set_ylabel("RF_P - RF_N (mV)")
    axes[1].plot(time * 1e9, if_out * 1e3, linewidth=0.8)
    axes[1].set_ylabel("IF_P - IF_N (mV)")
    axes[1].set_xlabel("time (ns)")
    finish(figure, "main_tt.png", f"bench main at tt, 1.4 GHz at -15 dBm, LO 1.3 GHz, {RUN_NAME}, extracted core")


# ------------------------------------------------------------------------------
# Gain and IIP3 in each GAIN code
# ------------------------------------------------------------------------------
def coded_values(rows, key):
    """Values of rows in the sign-off run's values.csv, by corner and by the
    GAIN code that the parameter key of their place holds."""
    path = RUN / "values.csv"
    if not path.exists():
        raise BenchError(f"{path} is missing: run make test first")
    coded = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] in rows:
                corner, *at = entry["where"].split()
                fields = dict(item.split("=") for item in at)
                coded.setdefault((corner, int(float(fields[key]))), []).append(float(entry["value"]))
    return coded


def by_code(coded, name, codes):
    """The mean at each corner in each of codes, which must all be there."""
    result = {}
    for corner in CORNERS:
        for code in codes:
            if (corner, code) not in coded:
                raise BenchError(f"values.csv holds no {name} at {corner} in code {code}")
        result[corner] = [float(np.mean(coded[(corner, code)])) for code in codes]
    return result


def codes_values(row, codes_row, key):
    """Code 0 from row and codes 1 to 3 from codes_row, by corner, each the
    mean of the values at that corner and code."""
    base = row_values(row)
    coded = by_code(coded_values(codes_row, key), codes_row, (1, 2, 3))
    return {corner: [float(np.mean(base[corner]))] + coded[corner] for corner in CORNERS}


def gain_and_iip3_against_code():
    gain0 = row_values("gain")
    steps = codes_values("gain", ("step_code1", "step_code2", "step_code3"), "code_to")
    iip3 = codes_values("iip3", ("iip3_codes",), "code")
    noise = by_code(coded_values(("nf_codes",), "code"), "nf_codes", range(4))
    codes = np.arange(4)
    figure, (gain_axes, iip3_axes, noise_axes) = plt.subplots(1, 3, figsize=(11, 3.6))
    for corner in CORNERS:
        base = float(np.mean(gain0[corner]))
        gains = [base] + [base + step for step in steps[corner][1:]]
        gain_axes.plot(codes, gains, "o-", color=COLOURS[corner], label=corner)
        intercepts = [iip3[corner][0]] + [value + 3 * code for code, value in zip((1, 2, 3), iip3[corner][1:])]
        iip3_axes.plot(codes, intercepts, "o-", color=COLOURS[corner], label=corner)
        noise_axes.plot(codes, noise[corner], "o-", color=COLOURS[corner], label=corner)
    iip3_axes.plot(codes, 5 + 3 * codes, color="black", linewidth=0.8, label="limit, +5 + 3k dBm")
    gain_axes.set_xlabel("GAIN code k")
    gain_axes.set_ylabel("conversion gain at 1.4 GHz (dB)")
    iip3_axes.set_xlabel("GAIN code k, tones at -15 + 3k dBm")
    iip3_axes.set_ylabel("input IP3 (dBm)")
    noise_axes.set_xlabel("GAIN code k")
    noise_axes.set_ylabel("SSB noise figure, estimate (dB)")
    for axes in (gain_axes, iip3_axes, noise_axes):
        axes.set_xticks(codes)
        axes.legend(fontsize=6.5)
        axes.grid(alpha=0.3)
    finish(figure, "gain_iip3_vs_code.png",
           f"rows gain, step_code1 to 3 (mean of RF CM 1.05 and 1.15 V), iip3, iip3_codes and nf_codes, "
           f"{RUN_NAME}, extracted core, GAIN through the logic block in d_cosim (noise: leg enables tied, "
           ".noise with the quad frozen)")


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    for plot in (gain_against_rf, if_band, iip3_against_level, lo_feedthrough, test_mode, conversion,
                 gain_and_iip3_against_code):
        plot()


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
