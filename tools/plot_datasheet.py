#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py : datasheet curves from the tt bench runs
# ==============================================================================
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
IMAGES = ROOT / "doc" / "img"


def columns(path, count):
    """wrdata writes a time and a value column for every vector."""
    if not path.exists():
        raise SystemExit(f"no waveform file {path}: run the bench at tt first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path} has {data.shape} values, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def finish(figure, axes, unit, what, bench, name):
    """Label the IF trace and name the run that made the figure."""
    axes.set_ylabel("IF_P - IF_N (mV)")
    axes.set_xlabel(f"time ({unit})")
    figure.suptitle(f"{what}\nextracted core, other blocks schematic, bench {bench} at tt "
                    f"(signoff sim signoff/mixer.toml {bench} --corner tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=90)


# ------------------------------------------------------------------------------
# Conversion at 1.4 GHz
# ------------------------------------------------------------------------------
def main_plot():
    time, (if_out, rf_in) = columns(RUNS / "mixer.sim.main/spec/main/tt/main_waves.txt", 2)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(time * 1e9, rf_in * 1e3, linewidth=0.6)
    axes[0].set_ylabel("RF_P - RF_N (mV)")
    axes[1].plot(time * 1e9, if_out * 1e3, linewidth=0.8)
    finish(figure, axes[1], "ns", "Conversion of 1.4 GHz at -15 dBm, LO 1.3 GHz", "main", "main_tt.png")


# ------------------------------------------------------------------------------
# Test mode with the sequencer acting
# ------------------------------------------------------------------------------
def test_plot():
    time, (if_out, lo_sel, test_p, test_n) = columns(RUNS / "mixer.sim.test/spec/test/tt/test_mode_waves.txt", 4)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    axes[0].plot(time * 1e6, lo_sel, label="LO_SEL")
    axes[0].plot(time * 1e6, test_p + 2.2, label="TEST_P + 2.2 V")
    axes[0].plot(time * 1e6, test_n + 4.4, label="TEST_N + 4.4 V")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].plot(time * 1e6, if_out * 1e3)
    finish(figure, axes[1], "us", "Test mode, +40 mV then -40 mV DC input, sequencer RTL in d_cosim", "test",
           "test_mode_tt.png")


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    main_plot()
    test_plot()
