# -----------------------------------------------------------------------------
# post.py    Bench figures from the files each deck writes
# -----------------------------------------------------------------------------
"""Prints a bench's figures as `name = value` from its run folder.

Usage: python3 -m pepcap.post BENCH [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR. Exits 1 where a figure can't be had.
"""
import math
import os
import sys

import numpy as np

from pepcap import measure
from pepcap.measure import MeasureError

SIGNAL_HZ = 1e3
BAND_HZ = (20.0, 20e3)
# overload burst of benches/burst.sp, its recovery time and averaging window
BURST_S = (1e-3, 11e-3)
RECOVERY_S = 10e-3
WINDOW_S = 0.5e-3
# What is left of the gmin across the junctions at -40 C (about -3e-18 S),
# far below a conductance whose noise would show at the input
JUNCTION_ROUNDING_S = 1e-16
# time of the trim change in benches/code_step.sp, and of the HOLD pulse in
# benches/code_step_hold.sp
CODE_STEP_S = 2e-3
# settle band of the OTA's filtered nodes IBF and INPF (V)
FILTER_TOLERANCE = 0.010


def channel(folder):
    table = measure.read_table(os.path.join(folder, "channel.txt"), ["time", "v(out)", "v(src)", "v(vdd)"])
    out, _, mean = measure.tone(table["time"], table["v(out)"], SIGNAL_HZ, 2)
    source = measure.tone(table["time"], table["v(src)"], SIGNAL_HZ, 2)[0]
    half_supply = np.mean(table["v(vdd)"][-len(table["time"]) // 2:]) / 2
    return {"gain_db": 20 * math.log10(out / source),
            "out_mid_mv": 1e3 * (mean - half_supply)}


def thd(folder):
    table = measure.read_table(os.path.join(folder, "thd.txt"), ["time", "v(out)"])
    return {"thd_pct": measure.harmonic_distortion(table["time"], table["v(out)"], SIGNAL_HZ, 2)}


def ac(folder):
    table = measure.read_table(os.path.join(folder, "ac.txt"), ["frequency", "gain_re", "gain_im"])
    low, high = measure.band_edges(table["frequency"], table["gain_re"] + 1j * table["gain_im"], SIGNAL_HZ)
    return {"f_low_hz": low, "f_high_khz": high / 1e3}


def _loop(folder, name):
    voltage = measure.read_table(os.path.join(folder, name + "_voltage.txt"),
                                 ["frequency", "drive_re", "drive_im", "load_re", "load_im"])
    current = measure.read_table(os.path.join(folder, name + "_current.txt"),
                                 ["frequency", "probe_re", "probe_im"])
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise MeasureError("the two injections were swept over different frequencies")
    drive = voltage["drive_re"] + 1j * voltage["drive_im"]
    load = voltage["load_re"] + 1j * voltage["load_im"]
    probe = current["probe_re"] + 1j * current["probe_im"]
    loop = measure.loop_gain(-drive / load, probe)
    margin, crossing = measure.phase_margin(voltage["frequency"], loop)
    return {"pm_deg": margin, "f_cross_hz": crossing}


def loop(folder):
    return _loop(folder, "loop")


def servo(folder):
    return _loop(folder, "servo")


def psrr(folder):
    table = measure.read_table(os.path.join(folder, "psrr.txt"), ["signal", "supply"])
    signal, supply = table["signal"][0], table["supply"][0]
    if signal <= 0 or supply <= 0:
        raise MeasureError("a transfer is zero")
    return {"psrr_db": 20 * math.log10(signal / supply)}


def supply(folder):
    table = measure.read_table(os.path.join(folder, "supply.txt"), ["time", "i(vdd)"])
    return {"idd_ua": -1e6 * float(np.mean(table["i(vdd)"]))}


def codes(folder):
    table = measure.read_table(os.path.join(folder, "codes.txt"), ["code", "gain_db"])
    if list(table["code"]) != list(range(16)):
        raise MeasureError("codes.txt does not hold codes 0 to 15 in order")
    span, step = measure.code_steps(table["gain_db"])
    return {"span_db": span, "step_db": step}


def leak(folder):
    table = measure.read_table(os.path.join(folder, "leak.txt"), ["current"])
    return {"i_in_fa": 1e15 * table["current"][0]}


def pseudo(folder):
    table = measure.read_table(os.path.join(folder, "pseudo.txt"), ["conductance", "susceptance"])
    conductance = table["conductance"][0]
    capacitance = abs(table["susceptance"][0]) / (2 * math.pi * SIGNAL_HZ)
    if conductance <= 0:
        raise MeasureError(f"pseudo-resistor conductance is {conductance} S, not positive")
    return {"f_corner_hz": conductance / (2 * math.pi * capacitance),
            "r_gohm": 1e-9 / conductance,
            "cx_pf": 1e12 * capacitance}


def noise(folder):
    gain = measure.read_table(os.path.join(folder, "noise_gain.txt"), ["gain"])["gain"][0]
    if gain <= 0:
        raise MeasureError("zero gain at 1 kHz")
    conductance = measure.read_table(os.path.join(folder, "junctions.txt"), ["g_mic"])["g_mic"][0]
    if conductance < -JUNCTION_ROUNDING_S:
        raise MeasureError(f"conductance at MIC is {conductance} S, negative")
    stacks = measure.read_table(os.path.join(folder, "stacks.txt"), ["r_bias", "r_input"])
    if min(stacks["r_bias"][0], stacks["r_input"][0]) <= 0:
        raise MeasureError("a filter stack's resistance is not positive")
    figures = {"g_mic_fs": 1e15 * conductance,
               "r_bias_gohm": 1e-9 * stacks["r_bias"][0],
               "r_input_gohm": 1e-9 * stacks["r_input"][0]}
    for label, name, column in (("vn_transistors_uv", "noise_transistors.txt", "transistors"),
                                ("vn_uv", "noise_total.txt", "total")):
        table = measure.read_table(os.path.join(folder, name), ["frequency", column])
        figures[label] = 1e6 * measure.integrated_rms(table["frequency"], table[column], *BAND_HZ) / gain
        if column == "total":
            weighted = table["total"] * np.sqrt(measure.a_weighting(table["frequency"]))
            figures["vn_a_uv"] = 1e6 * measure.integrated_rms(table["frequency"], weighted, *BAND_HZ) / gain
    return figures


def startup(folder):
    table = measure.read_table(os.path.join(folder, "startup.txt"),
                               ["time", "v(out)", "v(vdd)", "v(x1.vref)"])
    vref_op = measure.read_table(os.path.join(folder, "startup_op.txt"), ["vref_op"])["vref_op"][0]
    time = table["time"]
    out_settled = measure.settle_time(time, table["v(out)"], table["v(vdd)"] / 2, 0.050)
    vref_settled = measure.settle_time(time, table["v(x1.vref)"], vref_op, 0.05 * abs(vref_op))
    return {"t_settle_ms": 1e3 * max(out_settled, vref_settled)}


def burst(folder):
    """Filtered reference and OUT 10 ms after a 10 ms overload burst, against the reference before it."""
    table = measure.read_table(os.path.join(folder, "burst.txt"), ["time", "v(out)", "v(vdd)", "v(x1.xota.inpf)"])
    time = table["time"]
    start, stop = BURST_S
    after = stop + RECOVERY_S
    vref_before = measure.window_mean(time, table["v(x1.xota.inpf)"], start - WINDOW_S, start)
    vref_after = measure.window_mean(time, table["v(x1.xota.inpf)"], after, after + WINDOW_S)
    out_after = measure.window_mean(time, table["v(out)"], after, after + WINDOW_S)
    half_supply = measure.window_mean(time, table["v(vdd)"], after, after + WINDOW_S) / 2
    return {"vref_shift_mv": 1e3 * (vref_after - vref_before),
            "out_mid_mv": 1e3 * (out_after - half_supply)}


def stress(folder):
    table = measure.read_table(os.path.join(folder, "stress.txt"), ["current", "node", "out", "vdd"])
    current = table["current"]
    rest = current == 0
    injected = current != 0
    if np.count_nonzero(rest) != 1 or not np.any(current > 0) or not np.any(current < 0):
        raise MeasureError("stress.txt needs one run at zero current and at least one in each direction")
    shift = table["node"][injected] - table["node"][rest][0]
    out_mid = table["out"][injected] - table["vdd"][injected] / 2
    return {"shift_mv": 1e3 * float(np.max(np.abs(shift))),
            "out_mid_mv": 1e3 * float(out_mid[np.argmax(np.abs(out_mid))])}


def startup_filters(folder):
    table = measure.read_table(os.path.join(folder, "startup_filters.txt"),
                               ["time", "v(out)", "v(vdd)", "v(x1.xota.inpf)", "v(x1.xota.ibf)"])
    rest = measure.read_table(os.path.join(folder, "startup_filters_op.txt"), ["inpf_op", "ibf_op"])
    time = table["time"]
    settled = [measure.settle_time(time, table["v(out)"], table["v(vdd)"] / 2, 0.050),
               measure.settle_time(time, table["v(x1.xota.inpf)"], rest["inpf_op"][0], FILTER_TOLERANCE),
               measure.settle_time(time, table["v(x1.xota.ibf)"], rest["ibf_op"][0], FILTER_TOLERANCE)]
    return {"t_settle_ms": 1e3 * max(settled)}


def code_step(folder):
    """OUT less half the supply before a code change at CODE_STEP_S and at the record's end."""
    table = measure.read_table(os.path.join(folder, "code_step.txt"), ["time", "v(out)", "v(vdd)"])
    time, out_mid = table["time"], table["v(out)"] - table["v(vdd)"] / 2
    before = measure.window_mean(time, out_mid, CODE_STEP_S - WINDOW_S, CODE_STEP_S)
    after = measure.window_mean(time, out_mid, time[-1] - WINDOW_S, time[-1])
    step = out_mid[time >= CODE_STEP_S]
    largest = float(step[np.argmax(np.abs(step - before))])
    return {"out_before_mv": 1e3 * before, "out_step_mv": 1e3 * (largest - before),
            "out_end_mv": 1e3 * after}


BENCHES = {function.__name__: function for function in
           (channel, thd, ac, loop, servo, psrr, supply, codes, leak, pseudo, noise, startup, burst,
            stress, startup_filters, code_step)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m pepcap.post {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
