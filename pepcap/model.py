# -----------------------------------------------------------------------------
# model.py    Verilog-A model parameters from block runs, and its bench
# -----------------------------------------------------------------------------
"""Fits model/pepcap.va to block simulations at one corner and compares it.

python3 -m pepcap.model bench    one sign-off run, from the SIGNOFF_* variables

The channel's gain at 1 kHz is simulated only to be compared with the
model, never to set a parameter.
"""
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

from pepcap import measure, trim
from pepcap.measure import MeasureError

SIGNAL_HZ = 1e3
BAND_HZ = (20.0, 20e3)
NOMINAL_CODE = 7
CMIC = 1.2e-12
KREF = 0.35
MODEL_SOURCE = "model/pepcap.va"
# whole cycles of benches/thd.sp's record that the cubic fit reads
THD_CYCLES = 2
# The OTA's input capacitance is read well above its dominant pole, because
# its first stage feeds back onto INN through the layout and corrupts the
# reading near the pole (near zero at 1 kHz at tt, against 1.0 pF from 3 kHz
# to 10 MHz).
INPUT_HZ = 100e3

# every parameter of model/pepcap.va that a fit sets
PARAMETERS = ("cf0", "cf_step", "cg0", "cg_step", "cz", "cin", "gpr",
              "a0", "fp1", "fp2", "gms", "cs", "sw", "kf", "k2", "a3")


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- fits

def fit_line(capacitance):
    """Offset and step of a capacitance taken as a line through codes 0 and 15."""
    if sorted(capacitance) != [0, 15]:
        raise ModelError(f"need the capacitance at codes 0 and 15, got codes {sorted(capacitance)}")
    values = [capacitance[0], capacitance[15]]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("capacitance is not finite")
    return values[0], (values[1] - values[0]) / 15


def fit_ota(frequency, gain):
    """DC gain, dominant and second pole of A(s) = -a0 / ((1 + s/w1) (1 + s/w2)).

    a0 is |A| at the lowest frequency, which must lie a decade under the
    dominant pole. The dominant pole is the -3 dB frequency. The second pole
    is the one that fits A best, in log magnitude and phase, from a tenth of
    the unity-gain frequency to twice it. A zero that lifts the phase above
    the dominant pole's alone pushes it to the top of its range, 1000 times
    the unity-gain frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 8 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise ModelError("OTA sweep is too short or does not rise")
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    if a0 <= 1:
        raise ModelError(f"OTA gain {a0:g} at {frequency[0]:g} Hz is not above one")
    log_frequency = np.log10(frequency)
    below = np.nonzero(magnitude < a0 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("OTA dominant pole lies outside the sweep")
    index = below[0]
    level = math.log10(a0 / math.sqrt(2))
    share = (level - math.log10(magnitude[index - 1])) / (math.log10(magnitude[index]) - math.log10(magnitude[index - 1]))
    fp1 = 10 ** (log_frequency[index - 1] + share * (log_frequency[index] - log_frequency[index - 1]))
    if fp1 < 10 * frequency[0]:
        raise ModelError(f"OTA sweep starts at {frequency[0]:g} Hz, less than a decade under its pole at {fp1:g} Hz")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise ModelError("OTA gain never falls through one")
    unity = frequency[falls[0]]
    inside = (frequency >= unity / 10) & (frequency <= unity * 2)
    if np.count_nonzero(inside) < 4:
        raise ModelError("too few points about the OTA's unity-gain frequency")
    # sign and phase wraps drop out of the ratio to the model
    reference = gain[inside] / -a0 * (1 + 1j * frequency[inside] / fp1)

    def misfit(log_fp2):
        ratio = reference * (1 + 1j * frequency[inside] / 10 ** log_fp2)
        return float(np.sum(np.abs(np.log(ratio)) ** 2))

    bounds = (math.log10(unity), math.log10(1000 * unity))
    best = optimize.minimize_scalar(misfit, bounds=bounds, method="bounded", options={"xatol": 1e-4})
    return {"a0": float(a0), "fp1": float(fp1), "fp2": float(10 ** best.x)}


def input_capacitance(frequency, susceptance, at=INPUT_HZ):
    """Capacitance at at, from a susceptance swept in frequency, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    capacitance = np.asarray(susceptance, dtype=float) / (2 * math.pi * frequency)
    return float(np.interp(math.log10(at), np.log10(frequency), capacitance))


def fit_noise(frequency, density, band=BAND_HZ):
    """sw, kf, k2 of S(f) = sw + kf/f + k2/f^2 (V^2/Hz) from a density in V/rtHz.

    Least squares on the relative error over the band, every term at least zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ModelError("noise sweep does not rise or holds a density that is not positive")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 6:
        raise ModelError("too few noise points in the band")
    power = density[inside] ** 2
    basis = np.column_stack([np.ones(np.count_nonzero(inside)), 1 / frequency[inside], 1 / frequency[inside] ** 2])
    weighted = basis / power[:, None]
    terms, _ = optimize.nnls(weighted, np.ones_like(power))
    return {"sw": float(terms[0]), "kf": float(terms[1]), "k2": float(terms[2])}


def cubic(fundamental, phase, third, third_phase):
    """a3 of y + a3 y^3 from the output's fundamental and third harmonic.

    Amplitudes and phases are those of measure.tone, A sin(wt + phase). For
    y = Y sin(theta), a3 y^3 puts -a3 Y^3 / 4 on sin(3 theta).
    """
    if fundamental <= 0:
        raise ModelError("no fundamental")
    return -4 * third * math.cos(third_phase - 3 * phase) / fundamental ** 3


# ---------------------------------------------------------------- block decks

BLOCKS = """
* ---------------------------------------------------------------- bias and references
vdd    VDD    0  dc {vdd} ac 0
xbias  VDD 0 0 ib_ota ib_servo settle                pepcap_bias
xref   VDD 0 vmid vref                               pepcap_ref
* The string's taps are held at AC ground, as its filters hold them in the
* channel, so the drives below disturb no other block through them.
cvref  vref   0  1
cvmid  vmid   0  1
eref   REFH   0  vref 0 1
emid   MIDH   0  vmid 0 1

* ---------------------------------------------------------------- OTA with 2 pF
* OUT returns to INN through 1 TOhm, shifted so that it rests at mid-supply
* with INN at the reference, and 1 F carries the drive, so the loop is open
* above a few mHz.
vdrive DRIVE  0  dc 0 ac 0
cdrive DRIVE  INN 1
bfb    FB     0  v = v(OUT) - v(vmid) + v(vref)
rfb    FB     INN 1e12
cload  OUT    0  2p
xota   VDD 0 vref INN OUT ib_ota settle tail         pepcap_ota
xwells VDD 0 vref ib_ota tail                        pepcap_ota_wells

* ---------------------------------------------------------------- servo, output held at the reference
vsvin  SVIN   vmid dc 0 ac 0
vsrv   SERVO  REFH dc 0 ac 0
xservo VDD 0 SVIN vmid SERVO ib_servo settle         pepcap_servo

* ---------------------------------------------------------------- array at codes 0 and 15
vin0   IN0    REFH dc 0 ac 0
vout0  OUT0   MIDH dc 0
vz0    SZ0    REFH dc 0
x0     VDD 0 IN0 OUT0 SZ0 0 0 0 0                    pepcap_fbarray
vin15  IN15   REFH dc 0 ac 0
vout15 OUT15  MIDH dc 0
vz15   SZ15   REFH dc 0
x15    VDD 0 IN15 OUT15 SZ15 VDD VDD VDD VDD         pepcap_fbarray

* ---------------------------------------------------------------- pseudo-resistor and top-level routes on MIC
va     A      REFH dc 0 ac 0
vb     B      REFH dc 0 ac 0
xps    VDD 0 A B vref 0                              pepcap_pseudor
vmt    MT     REFH dc 0 ac 0
xtop   VDD 0 MT MIDH REFH vref                       pepcap_top

.options gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* OTA open-loop response and input capacitance
alter @vdrive[acmag] = 1
ac dec 20 1 1g
let gain_re = real(v(out))
let gain_im = imag(v(out))
* rfb's current is the drive's too, and it is not the OTA's
let input = -i(vdrive) + (v(fb) - v(inn)) / 1e12
let input_re = real(input)
let input_im = imag(input)
wrdata ota.txt gain_re gain_im input_re input_im
alter @vdrive[acmag] = 0

* array and routes at 1 kHz
alter @vin0[acmag] = 1
alter @vin15[acmag] = 1
alter @va[acmag] = 1
alter @vmt[acmag] = 1
ac lin 1 1k 1k
let w = 2 * pi * 1e3
let cf_0 = imag(i(vout0)) / w
let cz_0 = imag(i(vz0)) / w
let ct_0 = imag(-i(vin0)) / w
let cf_15 = imag(i(vout15)) / w
let cz_15 = imag(i(vz15)) / w
let ct_15 = imag(-i(vin15)) / w
let c_ps = imag(-i(va)) / w
let c_top = imag(-i(vmt)) / w
echo "cf_0 cz_0 ct_0 cf_15 cz_15 ct_15 c_ps c_top" > capacitance.txt
echo "$&cf_0 $&cz_0 $&ct_0 $&cf_15 $&cz_15 $&ct_15 $&c_ps $&c_top" >> capacitance.txt
alter @vin0[acmag] = 0
alter @vin15[acmag] = 0
alter @va[acmag] = 0
alter @vmt[acmag] = 0

* pseudo-resistor from B to A at 1 mHz
alter @vb[acmag] = 1
ac lin 1 1m 1m
let gpr = real(i(va))
set gpr_value = $&gpr
alter @vb[acmag] = 0

* servo transconductance at 1 Hz and its output capacitance at 10 Hz
alter @vsvin[acmag] = 1
ac lin 1 1 1
let gms = real(i(vsrv))
set gms_value = $&gms
alter @vsvin[acmag] = 0
alter @vsrv[acmag] = 1
ac lin 1 10 10
let cs = imag(-i(vsrv)) / (2 * pi * 10)
echo "gpr gms cs" > servo.txt
echo "$gpr_value $gms_value $&cs" >> servo.txt
.endc
.end
"""

GAIN = """
.param mic_pk=0 mic_ac=1 b0=1 b1=1 b2=1 b3=0
.include benches/channel.inc
.options gmin=1e-15
.control
set num_threads=1
ac lin 1 1k 1k
let gain = abs(v(out))
echo "gain" > gain.txt
echo "$&gain" >> gain.txt
.endc
.end
"""


def simulate(folder, name, text):
    """One ngspice run of a deck written to folder/name.sp; raises where it fails."""
    deck = os.path.abspath(os.path.join(folder, f"{name}.sp"))
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode})")


def run_deck(folder, name, header, netlist, body):
    """One block or bench run of header, netlist and body in folder."""
    simulate(folder, name, f"Pepcap model parameters, {name}\n{header}\n.include {netlist}\n{body}")


def bench_body(root, name):
    """A bench deck without its title line."""
    with open(os.path.join(root, name)) as handle:
        return trim.inline(root, handle.read().split("\n", 1)[1])


def read_blocks(folder):
    """Model parameters from the block runs' tables."""
    try:
        ota = measure.read_table(os.path.join(folder, "ota.txt"),
                                 ["frequency", "gain_re", "gain_im", "input_re", "input_im"])
        caps = measure.read_table(os.path.join(folder, "capacitance.txt"),
                                  ["cf_0", "cz_0", "ct_0", "cf_15", "cz_15", "ct_15", "c_ps", "c_top"])
        servo = measure.read_table(os.path.join(folder, "servo.txt"), ["gpr", "gms", "cs"])
    except MeasureError as error:
        raise ModelError(str(error)) from error
    value = {name: column[0] for name, column in {**caps, **servo}.items()}
    parameters = fit_ota(ota["frequency"], ota["gain_re"] + 1j * ota["gain_im"])
    parameters["cf0"], parameters["cf_step"] = fit_line({0: value["cf_0"], 15: value["cf_15"]})
    ground = {code: value[f"ct_{code}"] - value[f"cf_{code}"] - value[f"cz_{code}"] for code in (0, 15)}
    parameters["cg0"], parameters["cg_step"] = fit_line(ground)
    parameters["cz"] = 0.5 * (value["cz_0"] + value["cz_15"])
    parameters["cin"] = input_capacitance(ota["frequency"], ota["input_im"]) + value["c_ps"] + value["c_top"]
    parameters["gpr"] = value["gpr"]
    parameters["gms"] = value["gms"]
    parameters["cs"] = value["cs"]
    for name in ("cf0", "cz", "cin", "cs", "gms"):
        if parameters[name] <= 0:
            raise ModelError(f"{name} = {parameters[name]:g} is not positive")
    if parameters["gpr"] < 0:
        raise ModelError(f"pseudo-resistor conductance {parameters['gpr']:g} S is negative")
    return parameters


def read_noise(folder):
    """Input-referred density of the noise bench: its output density over the gain at 1 kHz."""
    try:
        gain = measure.read_table(os.path.join(folder, "noise_gain.txt"), ["gain"])["gain"][0]
        table = measure.read_table(os.path.join(folder, "noise_total.txt"), ["frequency", "total"])
    except MeasureError as error:
        raise ModelError(str(error)) from error
    if gain <= 0:
        raise ModelError("zero gain at 1 kHz in the noise bench")
    return table["frequency"], table["total"] / gain


def read_thd(folder):
    """a3 from the THD bench's output record."""
    try:
        table = measure.read_table(os.path.join(folder, "thd.txt"), ["time", "v(out)"])
        first, phase, _ = measure.tone(table["time"], table["v(out)"], SIGNAL_HZ, THD_CYCLES)
        third, third_phase, _ = measure.tone(table["time"], table["v(out)"], 3 * SIGNAL_HZ, 3 * THD_CYCLES)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    return cubic(first, phase, third, third_phase)


def read_value(path, column):
    try:
        return measure.read_table(path, [column])[column][0]
    except MeasureError as error:
        raise ModelError(str(error)) from error


# ---------------------------------------------------------------- model runs

MODEL = """Pepcap model {name}
vdd   VDD 0 dc {vdd}
vsrc  SRC 0 dc 0 ac 1 {source}
cmic  SRC MIC {cmic}
nchan MIC OUT VDD 0 pepcap_channel
.model pepcap_channel pepcap_model {parameters}
cload OUT 0 2p
.options gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi {osdi}
{control}
.endc
.end
"""


def compile_model(root, folder):
    osdi = os.path.join(folder, "pepcap.osdi")
    with open(os.path.join(folder, "openvaf.log"), "w") as log:
        result = subprocess.run(["openvaf", os.path.join(root, MODEL_SOURCE), "-o", osdi],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise ModelError(f"openvaf failed on {MODEL_SOURCE}: see {folder}/openvaf.log")
    return osdi


def model_card(parameters, code):
    words = [f"code={code}", f"cmic={CMIC:.6g}", f"kref={KREF}"]
    words += [f"{name}={parameters[name]:.8g}" for name in PARAMETERS]
    return " ".join(words)


def run_model(folder, name, osdi, parameters, vdd, control, code=NOMINAL_CODE, source=""):
    simulate(folder, name, MODEL.format(name=name, vdd=vdd, source=source, cmic=CMIC, osdi=os.path.abspath(osdi),
                                        parameters=model_card(parameters, code), control=control))


MODEL_CHECK = """ac lin 1 1k 1k
let gain = abs(v(out))
echo "gain" > model_gain.txt
echo "$&gain" >> model_gain.txt
noise v(out) vsrc dec 40 10 40k
setplot previous
let density = inoise_spectrum
wrdata model_noise.txt density"""


MODEL_PASSBAND = """ac dec 40 0.1 100meg
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata model_passband.txt gain_re gain_im"""


def model_passband(folder, osdi, parameters, vdd):
    """Low and high -3 dB frequencies of the model at code 0, as the ac bench's."""
    run_model(folder, "model_passband", osdi, parameters, vdd, MODEL_PASSBAND, code=0)
    try:
        table = measure.read_table(os.path.join(folder, "model_passband.txt"), ["frequency", "gain_re", "gain_im"])
        return measure.band_edges(table["frequency"], table["gain_re"] + 1j * table["gain_im"], SIGNAL_HZ)
    except MeasureError as error:
        raise ModelError(str(error)) from error


# ---------------------------------------------------------------- parameter file

def write_parameters(path, record):
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)


def read_parameters(path):
    """A record that model bench wrote; any missing or garbled field raises ModelError."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    try:
        parameters = record["parameters"]
        for name in PARAMETERS:
            if not isinstance(parameters[name], (int, float)) or not math.isfinite(parameters[name]):
                raise ModelError(f"{path}: parameter {name} is not a finite number")
        for name in ("corner", "temp", "vdd"):
            record[name]
        float(record["temp"]), float(record["vdd"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: missing or garbled field {error}") from error
    return record


# ---------------------------------------------------------------- bench

def printed(parameters):
    """The parameters in the units of the datasheet's table."""
    sw, kf, k2 = parameters["sw"], parameters["kf"], parameters["k2"]
    if sw <= 0:
        raise ModelError("no white noise in the fit")
    return {"cf0_ff": 1e15 * parameters["cf0"], "cf_step_ff": 1e15 * parameters["cf_step"],
            "cg0_ff": 1e15 * parameters["cg0"], "cg_step_ff": 1e15 * parameters["cg_step"],
            "cz_ff": 1e15 * parameters["cz"], "cin_ff": 1e15 * parameters["cin"],
            "gpr_fs": 1e15 * parameters["gpr"],
            "a0_db": 20 * math.log10(parameters["a0"]), "fp1_hz": parameters["fp1"],
            "fp2_mhz": 1e-6 * parameters["fp2"],
            "gms_ns": 1e9 * parameters["gms"], "cs_pf": 1e12 * parameters["cs"],
            "white_nv": 1e9 * math.sqrt(sw), "flicker_corner_hz": kf / sw,
            "drift_corner_hz": math.sqrt(k2 / sw), "a3": parameters["a3"]}


def bench():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = {"blocks": trim.inline(root, ".include cells/pepcap.spice\n" + BLOCKS),
            "noise": bench_body(root, "benches/noise.sp"),
            "thd": bench_body(root, "benches/thd.sp"),
            "gain": trim.inline(root, GAIN)}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(run_deck, folder, name, header, netlist, body) for name, body in runs.items()]
        for job in jobs:
            job.result()

    frequency, density = read_noise(folder)
    parameters = read_blocks(folder)
    parameters.update(fit_noise(frequency, density))
    parameters["a3"] = read_thd(folder)
    transistor_gain = read_value(os.path.join(folder, "gain.txt"), "gain")
    transistor_noise = measure.integrated_rms(frequency, density, *BAND_HZ)

    osdi = compile_model(root, folder)
    run_model(folder, "model_check", osdi, parameters, vdd, MODEL_CHECK)
    model_gain = read_value(os.path.join(folder, "model_gain.txt"), "gain")
    try:
        table = measure.read_table(os.path.join(folder, "model_noise.txt"), ["frequency", "density"])
        model_noise = measure.integrated_rms(table["frequency"], table["density"], *BAND_HZ)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    if min(model_gain, transistor_gain) <= 0:
        raise ModelError("a gain at 1 kHz is zero")
    low, high = model_passband(folder, osdi, parameters, vdd)

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "vdd": vdd, "parameters": parameters,
              "transistors": {"gain_db": 20 * math.log10(transistor_gain), "noise_uv": 1e6 * transistor_noise},
              "model": {"gain_db": 20 * math.log10(model_gain), "noise_uv": 1e6 * model_noise,
                        "f_low_hz": low, "f_high_khz": high / 1e3}}
    write_parameters(os.path.join(folder, "model_parameters.json"), record)

    print(f"gain_db = {record['model']['gain_db']:.6g}")
    print(f"gain_transistors_db = {record['transistors']['gain_db']:.6g}")
    print(f"gain_err_db = {record['model']['gain_db'] - record['transistors']['gain_db']:.6g}")
    print(f"noise_uv = {record['model']['noise_uv']:.6g}")
    print(f"noise_transistors_uv = {record['transistors']['noise_uv']:.6g}")
    print(f"f_low_hz = {low:.6g}")
    print(f"f_high_khz = {high / 1e3:.6g}")
    for name, value in printed(parameters).items():
        print(f"{name} = {value:.6g}")


def main(argv):
    try:
        if argv[1:] == ["bench"]:
            bench()
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (ModelError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
