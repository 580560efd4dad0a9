# -----------------------------------------------------------------------------
# trim.py    Production gain trim: measure, fit, choose, hold
# -----------------------------------------------------------------------------
"""Chooses the trim code that puts the gain at 6.0 dB.

The gain is measured by .ac at 1 kHz at codes 0 and 15 at 27 C and 1.8 V,
1/gain is fitted as a line in code (Cf is 32 + code units), and the code
is rounded and clamped to 0 to 15. A target that the clamped code misses
by more than 0.2 dB is unreachable.

python3 -m pepcap.trim bench    one sign-off run, from the SIGNOFF_* variables
python3 -m pepcap.trim fit FILE choose a code from a measurement file
"""
import csv
import math
import os
import re
import subprocess
import sys

TARGET_DB = 6.0
TOLERANCE_DB = 0.2
FIT_CODES = (0, 15)
NOMINAL_CODE = 7
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
MAX_CODE = 15


class TrimError(Exception):
    pass


# ---------------------------------------------------------------- measurement file

def write_gains(path, gains):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "gain_db"])
        for code, gain in gains.items():
            writer.writerow([code, f"{gain:.6f}"])


def read_gains(path):
    """Gain in dB by code from a measurement file; any flaw raises TrimError."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != ["code", "gain_db"]:
        raise TrimError(f"{path}: header is not code,gain_db")
    gains = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise TrimError(f"{path}:{number}: expected two fields")
        try:
            code, gain = int(row[0]), float(row[1])
        except ValueError as error:
            raise TrimError(f"{path}:{number}: {error}") from error
        if not 0 <= code <= MAX_CODE or not math.isfinite(gain) or code in gains:
            raise TrimError(f"{path}:{number}: code out of range, repeated or gain not finite")
        gains[code] = gain
    return gains


# ---------------------------------------------------------------- fit

def choose_code(gains, target_db=TARGET_DB):
    """Code and predicted gain from the line 1/gain = a + b code through codes 0 and 15."""
    missing = [code for code in FIT_CODES if code not in gains]
    if missing:
        raise TrimError(f"no gain for code {missing[0]}")
    low, high = FIT_CODES
    inverse_low = 10 ** (-gains[low] / 20)
    inverse_high = 10 ** (-gains[high] / 20)
    slope = (inverse_high - inverse_low) / (high - low)
    # Cf grows with code, so 1/gain must too. A file whose gain rises with
    # code comes from swapped codes or a miswired array, and its fit would
    # still return a code.
    if slope <= 0:
        raise TrimError(f"gain does not fall as code rises ({gains[low]:.3f} dB at code {low}, "
                        f"{gains[high]:.3f} dB at code {high}): codes swapped or array miswired")
    ideal = low + (10 ** (-target_db / 20) - inverse_low) / slope
    code = min(max(round(ideal), 0), MAX_CODE)
    predicted_db = -20 * math.log10(inverse_low + slope * (code - low))
    if abs(predicted_db - target_db) > TOLERANCE_DB:
        raise TrimError(f"target {target_db} dB unreachable: code {code} gives {predicted_db:.3f} dB")
    return code, predicted_db


# ---------------------------------------------------------------- simulation

CONTROL = """
.options gmin=1e-15
.control
set num_threads=1
echo "code gain_db" > {table}
foreach code {codes}
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4) % 2
  let bit3 = floor($code/8) % 2
  alter et0 gain = bit0
  alter et1 gain = bit1
  alter et2 gain = bit2
  alter et3 gain = bit3
  ac lin 1 1k 1k
  let gain = db(v(out))
  echo "$code $&gain" >> {table}
end
.endc
.end
"""


def inline(root, text):
    """Deck text with its bench includes inlined and its cell includes made absolute."""
    text = re.sub(r"(?m)^\.include (benches/\S+)$", lambda match: read_fixture(root, match.group(1)), text)
    return text.replace(".include cells/", f".include {root}/cells/")


def read_fixture(root, name):
    """A bench fixture from the project, inlined as inline() does."""
    with open(os.path.join(root, name)) as handle:
        return inline(root, handle.read())


def simulate_gains(folder, name, header, netlist, temp, vdd, codes):
    """Gain in dB at 1 kHz for each code, from one ngspice run of the channel fixture."""
    root = os.getcwd()
    header = re.sub(r"(?im)^\.temp\s.*$", f".temp {temp}", header)
    header = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", header)
    fixture = read_fixture(root, "benches/channel.inc")
    table = f"{name}.txt"
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"Pepcap trim measurement {name}\n{header}\n.include {netlist}\n")
        handle.write(".param mic_pk=0 mic_ac=1 b0=0 b1=0 b2=0 b3=0\n")
        handle.write(fixture)
        handle.write(CONTROL.format(table=table, codes=" ".join(str(code) for code in codes)))
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on {deck} (exit {result.returncode})")
    path = os.path.join(folder, table)
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TrimError(f"ngspice wrote no {table}: see {name}.log") from error
    gains = {}
    for row in rows[1:]:
        try:
            gains[int(row[0])] = float(row[1])
        except (ValueError, IndexError) as error:
            raise TrimError(f"{path}: unreadable row {row}") from error
    if sorted(gains) != sorted(codes):
        raise TrimError(f"{path}: codes {sorted(gains)}, expected {sorted(codes)}")
    return gains


def bench():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    measured = simulate_gains(folder, "trim_measure", header, netlist, TRIM_TEMP, TRIM_VDD,
                              (FIT_CODES[0], NOMINAL_CODE, FIT_CODES[1]))
    measurement_file = os.path.join(folder, "trim_measure.csv")
    write_gains(measurement_file, measured)
    code, _ = choose_code(read_gains(measurement_file))
    held = simulate_gains(folder, "trim_held", header, netlist,
                          float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]), (code,))
    print(f"code = {code}")
    print(f"gain_untrimmed_db = {measured[NOMINAL_CODE]:.6g}")
    print(f"gain_db = {held[code]:.6g}")
    print(f"gain_err_db = {held[code] - TARGET_DB:.6g}")


def main(argv):
    try:
        if argv[1:] == ["bench"]:
            bench()
        elif len(argv) == 3 and argv[1] == "fit":
            code, predicted = choose_code(read_gains(argv[2]))
            print(f"code = {code}\npredicted_db = {predicted:.6g}")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (TrimError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
