# ==============================================================================
# plots.py: the datasheet's curves from a signoff run
# ==============================================================================

import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import macro     # noqa: E402
import measure   # noqa: E402
import noise     # noqa: E402
import transfer  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f4e79", "slow": "#2e7d32", "fast": "#c62828"}
SIZE = (6.4, 4.0)
DPI = 100


# ---- transfer and its deviation ----
def transfer_plot(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True, dpi=DPI)
    for corner in CORNERS:
        data = measure.read_columns(os.path.join(run, "transfer", corner, "transfer.txt"), transfer.COLUMNS)
        celsius = data["celsius"]
        vout = 0.5 * (data["vout_a"] + data["vout_b"])
        slope, _ = measure.linearity(celsius, vout, transfer.FIT_LOW, transfer.FIT_HIGH)
        fit = np.polyfit(celsius[(celsius >= 25) & (celsius <= 45)], vout[(celsius >= 25) & (celsius <= 45)], 1)
        deviation = (vout - np.polyval(fit, celsius)) / slope
        top.plot(celsius, vout, color=COLOURS[corner], label=corner)
        bottom.plot(celsius, deviation, color=COLOURS[corner], label=corner)
    top.set_ylabel("VOUT (V)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.axvspan(25, 45, color="#dddddd", alpha=0.5)
    bottom.set_ylabel("deviation from the 25–45 °C line (°C)")
    bottom.set_xlabel("temperature (°C)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ---- wake-up ----
def wake_plot(run, out):
    data = measure.read_columns(os.path.join(run, "macro", "tt", "macro.txt"), macro.COLUMNS)
    t = data["time"] * 1e6
    shown = t <= macro.windows(data["time"], data["v(clk)"])["final"][1] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, dpi=DPI,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t[shown], data["v(vout)"][shown], color=COLOURS["tt"], label="VOUT")
    top.plot(t[shown], data["v(xdut.vr)"][shown], color="#7f7f7f", label="VR")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.grid(True, alpha=0.3)
    bottom.plot(t[shown], data["v(pd)"][shown], color="#444444", label="PD")
    bottom.plot(t[shown], data["v(ready)"][shown], color="#c62828", label="READY")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (µs)")
    bottom.legend(loc="center right")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ---- noise ----
def noise_plot(run, out):
    folder = os.path.join(run, "noise", "tt")
    pairs = measure.read_raw_ascii(os.path.join(folder, "noise_spectra.raw"))
    vectors = dict(pairs)
    freq = vectors["frequency"]
    totals = noise.devices(vectors)
    instances = noise.chopped_instances(open(os.path.join(folder, "cells.spice")).read())
    chopped = {device for device in totals if noise.is_chopped(device, instances)}
    by_device = noise.estimate(totals, noise.flicker_power(pairs, totals), chopped)
    estimate = np.sqrt(sum(density ** 2 for density in by_device.values()))
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.loglog(freq, vectors["onoise_spectrum"] * 1e9, color="#7f7f7f", label="held phase (.noise)")
    axes.loglog(freq, estimate * 1e9, color=COLOURS["tt"], label="estimate, chopped devices white × π²/8")
    axes.axvspan(0.1, 10, color="#dddddd", alpha=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT noise density (nV/√Hz)")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    run, out = argv[1], argv[2]
    try:
        transfer_plot(run, os.path.join(out, "transfer.png"))
        wake_plot(run, os.path.join(out, "wake.png"))
        noise_plot(run, os.path.join(out, "noise.png"))
    except (measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"plots.py: {error}")
    print(f"plots.py: transfer.png, wake.png, noise.png in {out}")


if __name__ == "__main__":
    main(sys.argv)
