# -----------------------------------------------------------------------------
# plots.py    Datasheet plots from a sign-off run's bench data
# -----------------------------------------------------------------------------
"""Writes doc/plots/*.png from the run folders of `signoff run`.

Usage: python3 doc/plots.py [SPEC_FOLDER]   (default build/signoff/pepcap/spec)
Every plot comes from the run of the extracted OTA, feedback array and
pseudo-resistor with the other blocks as schematics, and its title says so.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pepcap import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "plots")


def label(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title + "\nsignoff run: OTA, array and pseudo-resistor extracted, other blocks schematic", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()


def passband(spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_table(os.path.join(spec, "ac", corner, "ac.txt"), ["frequency", "gain_re", "gain_im"])
        axes.semilogx(table["frequency"], 20 * np.log10(np.hypot(table["gain_re"], table["gain_im"])), label=corner)
    axes.set_xlim(0.1, 1e7)
    axes.set_ylim(-30, 12)
    label(axes, "frequency (Hz)", "gain (dB)", "Passband at code 0")
    return figure


def noise(spec):
    folder = os.path.join(spec, "noise", "tt_temp_27_vdd_1.8")
    gain = measure.read_table(os.path.join(folder, "noise_gain.txt"), ["gain"])["gain"][0]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name, column, legend in (("noise_transistors.txt", "transistors", "transistors (.noise)"),
                                 ("noise_total.txt", "total", "with junction, channel and filter-stack noise")):
        table = measure.read_table(os.path.join(folder, name), ["frequency", column])
        axes.loglog(table["frequency"], 1e9 * table[column] / gain, label=legend)
    axes.axvspan(20, 20e3, color="0.9", zorder=0)
    label(axes, "frequency (Hz)", "input noise (nV/rtHz)", "Input-referred noise, tt, 27 C, 1.8 V")
    return figure


def startup(spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_table(os.path.join(spec, "startup", corner, "startup.txt"),
                                   ["time", "v(out)", "v(x1.vref)"])
        line, = axes.plot(1e3 * table["time"], table["v(out)"], label=f"OUT {corner}")
        axes.plot(1e3 * table["time"], table["v(x1.vref)"], color=line.get_color(), linestyle="--")
    axes.set_xlim(0, 4)
    label(axes, "time (ms)", "voltage (V)", "Power-up, OUT and VREF (dashed)")
    return figure


def codes(spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_table(os.path.join(spec, "codes", corner, "codes.txt"), ["code", "gain_db"])
        axes.plot(table["code"], table["gain_db"], marker="o", label=corner)
    axes.axhline(6.0, color="0.5", linewidth=0.8)
    axes.set_xticks(range(16))
    label(axes, "trim code", "gain at 1 kHz (dB)", "Gain against trim code")
    return figure


def main(argv):
    spec = argv[1] if len(argv) > 1 else os.path.join("build", "signoff", "pepcap", "spec")
    os.makedirs(OUT, exist_ok=True)
    for function in (passband, noise, startup, codes):
        figure = function(spec)
        figure.tight_layout()
        figure.savefig(os.path.join(OUT, function.__name__ + ".png"), dpi=90)
        plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
