# -----------------------------------------------------------------------------
# records.py    Model records too long for CI: spectra and SPL sweep
# -----------------------------------------------------------------------------
"""Runs the Verilog-A model with the parameters of model bench runs.

python3 -m pepcap.records spectra RUNS     noise density, 0.1 Hz to 1 MHz
python3 -m pepcap.records spl-sweep RUNS   output, THD and SNR, 30 to 114 dB SPL

RUNS is the --out folder of `signoff sim ... model`. Every run folder under
it that holds no parameter file is listed in the record as failed.
"""
import glob
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pepcap import measure, model  # noqa: E402
from pepcap.measure import MeasureError  # noqa: E402
from pepcap.model import ModelError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
CORNERS = ("tt", "ss_cold", "ff_hot")
SENSITIVITY = 15e-3         # V/Pa
REFERENCE_PA = 20e-6
LEVELS_DB = tuple(range(30, 115, 6))
SPOT_HZ = (1.0, 10.0, 100.0, 1e3, 10e3, 100e3, 1e6)
TONE_HZ = 1e3
TONE_CYCLES = 2
SETTLE_S = 250e-3


def peak_volts(level_db):
    """Microphone open-circuit peak for a sound pressure level in dB SPL."""
    return math.sqrt(2) * SENSITIVITY * REFERENCE_PA * 10 ** (level_db / 20)


# ---------------------------------------------------------------- runs

def collect(runs):
    """Parameter records and the run folders that left none, by run folder."""
    folders = sorted(os.path.dirname(path) for path in glob.glob(os.path.join(runs, "spec", "model", "*", "command.log")))
    if not folders:
        raise ModelError(f"no model runs under {runs}")
    records, failed = {}, []
    for folder in folders:
        path = os.path.join(folder, "model_parameters.json")
        if os.path.exists(path):
            records[os.path.basename(folder)] = model.read_parameters(path)
        else:
            failed.append(os.path.basename(folder))
    return records, failed


def order(records):
    def key(name):
        record = records[name]
        return CORNERS.index(record["corner"]) if record["corner"] in CORNERS else len(CORNERS), record["temp"]
    return sorted(records, key=key)


NOISE = """noise v(out) vsrc dec 20 {start} {stop}
setplot previous
let input = inoise_spectrum
let output = onoise_spectrum
wrdata {name}.txt input output"""


def model_noise(folder, osdi, record, name, start, stop):
    model.run_model(folder, name, osdi, record["parameters"], record["vdd"],
                    NOISE.format(name=name, start=start, stop=stop))
    try:
        return measure.read_table(os.path.join(folder, f"{name}.txt"), ["frequency", "input", "output"])
    except MeasureError as error:
        raise ModelError(str(error)) from error


def frequency_label(frequency):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1.0, "")):
        if frequency >= scale:
            return f"{frequency / scale:g} {prefix}Hz"
    return f"{frequency:g} Hz"


def band_noise(frequency, density):
    """Unweighted and A-weighted rms over 20 Hz to 20 kHz."""
    weighted = density * np.sqrt(measure.a_weighting(frequency))
    return (measure.integrated_rms(frequency, density, *model.BAND_HZ),
            measure.integrated_rms(frequency, weighted, *model.BAND_HZ))


def banner(title, lines):
    rule = "=" * len(title)
    note = ".. Written by python3 -m pepcap.records; rerun the make target named below rather than edit."
    return "\n".join([note, "", rule, title, rule, ""] + lines) + "\n"


def prepare(runs):
    """Records, failed runs, a work folder with the compiled model, and the run order."""
    records, failed = collect(runs)
    work = os.path.join(runs, "records")
    os.makedirs(work, exist_ok=True)
    return records, failed, work, model.compile_model(ROOT, work), order(records)


# ---------------------------------------------------------------- spectra

def spectra(runs):
    records, failed, work, osdi, names = prepare(runs)
    tables = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {name: pool.submit(model_noise, work, osdi, records[name], f"spectrum_{name}", 0.1, 1e6)
                for name in names}
        for name, job in jobs.items():
            tables[name] = job.result()

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    rows = []
    for name in names:
        record, table = records[name], tables[name]
        frequency, density = table["frequency"], table["input"]
        axes.loglog(frequency, 1e9 * density, label=f"{record['corner']}, {record['temp']:g} C",
                    linestyle={-40.0: ":", 27.0: "-", 85.0: "--"}.get(record["temp"], "-."))
        spots = [1e9 * 10 ** np.interp(math.log10(spot), np.log10(frequency), np.log10(density)) for spot in SPOT_HZ]
        plain, weighted = band_noise(frequency, density)
        rows.append([record["corner"], f"{record['temp']:g}", f"{record['vdd']:g}"]
                    + [f"{spot:.3g}" for spot in spots]
                    + [f"{1e6 * plain:.2f}", f"{1e6 * weighted:.2f}", f"{record['transistors']['noise_uv']:.2f}"])
    axes.axvspan(*model.BAND_HZ, color="0.92", zorder=0)
    axes.set_xlim(0.1, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise density, model\nparameters from make spectra: OTA, array and "
                   "pseudo-resistor extracted", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "plots", "spectra.png"), dpi=90)
    plt.close(figure)

    header = ["Corner", "Temp (C)", "VDD (V)"] + [frequency_label(spot) for spot in SPOT_HZ] + \
             ["20 Hz to 20 kHz (uV)", "A-weighted (uV)", "Transistors (uV)"]
    lines = [
        "The Verilog-A model (model/pepcap.va) was run by ``make spectra``. Its",
        "parameters come from the model bench at each locked corner's process,",
        "supply and passives, at -40 C, 27 C and 85 C, on the extracted OTA,",
        "feedback array and pseudo-resistor with the other blocks as schematics.",
        "The model's .noise then gives the input-referred density from 0.1 Hz to",
        "1 MHz at code 7, with the 1.2 pF microphone as the source. The density",
        "is fitted from 20 Hz to 20 kHz only, so outside that band it is an",
        "extrapolation of the white, 1/f and 1/f^2 terms through the model's",
        "gain. The last column is the noise bench's own figure on transistors",
        "from the same run.",
        "",
        "1 Density",
        "=========",
        "",
        "The following table gives the input-referred density in nV/rtHz at",
        "spot frequencies, and the rms over the band.",
        "",
    ] + list_table(header, rows) + [""]
    if failed:
        lines += ["2 Failed runs", "=============", "",
                  "These runs gave no parameters, so they have no row above:", ""]
        lines += [f"- {name}" for name in failed] + [""]
    lines += [".. image:: plots/spectra.png", ""]
    with open(os.path.join(DOC, "spectra.rst"), "w") as handle:
        handle.write(banner("Pepcap noise spectra from the model", lines))


# ---------------------------------------------------------------- SPL sweep

TONE = """.options reltol=1e-6 vntol=1e-9
tran 1u {stop} 0 1u
linearize v(out)
wrdata {name}.txt v(out)"""


def tone_run(folder, osdi, record, name, level_db):
    source = f"sin(0 {peak_volts(level_db):.6g} {TONE_HZ:g})"
    stop = SETTLE_S + TONE_CYCLES / TONE_HZ
    model.run_model(folder, name, osdi, record["parameters"], record["vdd"],
                    TONE.format(stop=stop, name=name), source=source)
    try:
        table = measure.read_table(os.path.join(folder, f"{name}.txt"), ["time", "v(out)"])
        amplitude = measure.tone(table["time"], table["v(out)"], TONE_HZ, TONE_CYCLES)[0]
        distortion = measure.harmonic_distortion(table["time"], table["v(out)"], TONE_HZ, TONE_CYCLES)
    except MeasureError as error:
        raise ModelError(f"{name}: {error}") from error
    return amplitude, distortion


def spl_sweep(runs):
    records, failed, work, osdi, names = prepare(runs)
    results = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        noise_jobs = {name: pool.submit(model_noise, work, osdi, records[name], f"band_{name}", 10, 40e3)
                      for name in names}
        tone_jobs = {(name, level): pool.submit(tone_run, work, osdi, records[name], f"tone_{name}_{level}", level)
                     for name in names for level in LEVELS_DB}
        noise = {name: band_noise(job.result()["frequency"], job.result()["output"]) for name, job in noise_jobs.items()}
        for key, job in tone_jobs.items():
            results[key] = job.result()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    sections = []
    for number, name in enumerate(names, start=1):
        record = records[name]
        plain, weighted = noise[name]
        rows, snr, thd = [], [], []
        for level in LEVELS_DB:
            amplitude, distortion = results[(name, level)]
            rms = amplitude / math.sqrt(2)
            snr.append(20 * math.log10(rms / plain))
            thd.append(distortion)
            rows.append([f"{level}", f"{1e3 * peak_volts(level):.3g}", f"{20 * math.log10(rms):.2f}",
                         f"{distortion:.2g}", f"{snr[-1]:.1f}", f"{20 * math.log10(rms / weighted):.1f}"])
        top.plot(LEVELS_DB, snr, marker="o", label=f"{record['corner']}, {record['temp']:g} C")
        bottom.semilogy(LEVELS_DB, thd, marker="o", label=f"{record['corner']}, {record['temp']:g} C")
        title = f"{number} {record['corner']}, {record['temp']:g} C, {record['vdd']:g} V"
        sections += [title, "=" * len(title), "",
                     f"The output noise from 20 Hz to 20 kHz is {1e6 * plain:.1f} uV rms, "
                     f"{1e6 * weighted:.1f} uV A-weighted. The following table gives the sweep.", ""]
        sections += list_table(["SPL (dB)", "Input peak (mV)", "Output (dBV rms)", "THD (%)", "SNR (dB)",
                                "SNR, A-weighted (dB)"], rows) + [""]
    top.set_ylabel("SNR, 20 Hz to 20 kHz (dB)")
    bottom.set_ylabel("THD (%)")
    bottom.set_xlabel("sound pressure level (dB SPL), 15 mV/Pa")
    top.set_title("SNR and THD against level, model at code 7\nparameters from make spl-sweep: OTA, array and "
                  "pseudo-resistor extracted", fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "plots", "spl_sweep.png"), dpi=90)
    plt.close(figure)

    lines = [
        "The Verilog-A model (model/pepcap.va) was run by ``make spl-sweep`` at",
        "code 7 with a 1 kHz tone from a 1.2 pF microphone of 15 mV/Pa, from 30",
        "to 114 dB SPL in 6 dB steps. Its parameters come from the model bench",
        "at each locked corner, on the extracted OTA, feedback array and",
        "pseudo-resistor with the other blocks as schematics. The output level",
        "and THD come from a transient of the model, read over the last two",
        "cycles after 250 ms, and SNR is the output's rms over the model's output",
        "noise from 20 Hz to 20 kHz. The model carries a third-order term only,",
        "fitted to the THD bench at 114 dB SPL and code 0, so its THD holds the",
        "third harmonic alone, which falls 12 dB for every 6 dB of level.",
        "Below about 80 dB SPL the THD column shows the transient's numerical",
        "floor instead. The model does not clip at the rails.",
        "",
    ] + sections
    if failed:
        lines += ["Failed runs", "===========", "", "These runs gave no parameters, so they have no table:", ""]
        lines += [f"- {name}" for name in failed] + [""]
    lines += [".. image:: plots/spl_sweep.png", ""]
    with open(os.path.join(DOC, "spl_sweep.rst"), "w") as handle:
        handle.write(banner("Pepcap level sweep from the model", lines))


def list_table(header, rows):
    """An rst simple table, columns as wide as their widest cell."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def main(argv):
    commands = {"spectra": spectra, "spl-sweep": spl_sweep}
    if len(argv) != 3 or argv[1] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[1]](argv[2])
    except (ModelError, MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
