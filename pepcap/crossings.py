# -----------------------------------------------------------------------------
# crossings.py    Benches at every crossing of the specified ranges
# -----------------------------------------------------------------------------
"""Runs benches at the 32 crossings of process, supply, temperature and
passives, and at the three locked corners, and prints one table a bench.

Usage: python3 -m pepcap.crossings [--jobs N] [--schematic] [BENCH ...]
BENCH defaults to headroom. The configuration goes to build/crossings.toml,
never to signoff/, because CI runs every configuration there.
"""
import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

PROJECT = "signoff/pepcap.toml"
CONFIG = "build/crossings.toml"
RUNS = "build/crossings"
LOCKED_CORNERS = "signoff/corners.toml"
PROCESSES = ["ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 85]
PASSIVES = ["high", "low"]
OWN_BENCHES = {"headroom": "benches/headroom.sp"}
# headroom reads device figures by @m name, which only the schematic keeps.
# The extraction adds capacitance only, so its operating point differs only
# through the drawn junction areas.
SCHEMATIC_BENCHES = {"headroom"}
FIGURE = re.compile(r"([A-Za-z_]\w*)=(-?[\d.]+(?:e[-+]?\d+)?)")


class CrossingError(Exception):
    pass


# ---------------------------------------------------------------- crossings

def crossings():
    """Name and settings of every crossing, in a fixed order."""
    table = []
    for process, vdd, temp, passives in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES):
        name = f"{process}_{int(round(vdd * 100))}_{'m' if temp < 0 else ''}{abs(temp)}_{passives}"
        table.append({"name": name, "process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives})
    return table


def config_text(benches):
    lines = [f'include = "{PROJECT}"', ""]
    for corner in crossings():
        lines += ["[[corner]]",
                  f'name = "{corner["name"]}"',
                  f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}',
                  f'temp = {corner["temp"]}',
                  f'res = "{corner["res"]}"',
                  f'cap = "{corner["cap"]}"',
                  ""]
    for bench in benches:
        if bench in OWN_BENCHES:
            lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{OWN_BENCHES[bench]}"', ""]
    return "\n".join(lines)


def conditions():
    """Corner names with the temperature and supply that pin rows' own sweeps."""
    with open(LOCKED_CORNERS, "rb") as handle:
        locked = tomllib.load(handle)["corner"]
    return [(corner["name"], corner["temp"], corner["vdd"]) for corner in locked + crossings()]


# ---------------------------------------------------------------- runs

def figures(bench, corner, output):
    """Figures printed by `signoff sim` for one bench at one corner."""
    found = {}
    prefix = f"{bench} {corner}"
    for line in output.splitlines():
        if line.startswith(prefix) and ":" in line and not line.startswith(prefix + " mismatch"):
            found.update({name: float(value) for name, value in FIGURE.findall(line.split(":", 1)[1])})
    if not found:
        raise CrossingError(f"{bench} at {corner} printed no figures")
    return found


def run(bench, corner, temp, vdd, schematic):
    command = ["signoff", "sim", "-j", "1", "--out", os.path.join(RUNS, f"{bench}.{corner}"),
               "--samples", "0", "--corner", corner, CONFIG, bench]
    command += ["--at", f"temp={temp}", "--at", f"vdd={vdd}"]
    if schematic or bench in SCHEMATIC_BENCHES:
        command.append("--schematic")
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        return figures(bench, corner, result.stdout)
    except CrossingError as error:
        raise CrossingError(f"{error}; signoff said: {result.stdout.strip()[-400:]}") from error


def least_headroom(row):
    """Device and margin of the smallest |Vds| - |Vdsat| in a headroom row."""
    devices = {name[:-3]: value for name, value in row.items() if name.startswith("x") and name.endswith("_mv")}
    if not devices:
        raise CrossingError("the headroom row holds no device figure")
    device = min(devices, key=devices.get)
    return device, devices[device]


def table(bench, results):
    names = sorted({name for row in results.values() for name in row})
    incomplete = [corner for corner, row in results.items() if set(row) != set(names)]
    if incomplete:
        raise CrossingError(f"{bench}: figures missing at {', '.join(incomplete)}")
    width = max(len(corner) for corner in results)
    header = f"{'corner':<{width}}  " + "  ".join(f"{name:>12}" for name in names)
    if bench == "headroom":
        header += f"  {'least':>8}  {'mV':>8}"
    lines = [header]
    for corner, row in results.items():
        line = f"{corner:<{width}}  " + "  ".join(f"{row[name]:>12.4g}" for name in names)
        if bench == "headroom":
            device, margin = least_headroom(row)
            line += f"  {device:>8}  {margin:>8.1f}"
        lines.append(line)
    return "\n".join([f"---------------------------------------------------------------- {bench}"] + lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pepcap.crossings")
    parser.add_argument("benches", nargs="*", default=["headroom"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true")
    options = parser.parse_args(argv[1:])
    os.makedirs(RUNS, exist_ok=True)
    with open(CONFIG, "w") as handle:
        handle.write(config_text(options.benches))

    failed = 0
    for bench in options.benches:
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            futures = {name: pool.submit(run, bench, name, temp, vdd, options.schematic)
                       for name, temp, vdd in conditions()}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except CrossingError as error:
                print(error, file=sys.stderr)
                failed += 1
        if results:
            try:
                print(table(bench, results))
            except CrossingError as error:
                print(error, file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
