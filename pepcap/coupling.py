# -----------------------------------------------------------------------------
# coupling.py    Extracted MIC coupling to the supplies
# -----------------------------------------------------------------------------
"""Sums the extracted capacitance from MIC to VDD and to VSS in the drawn blocks.

Each block meets MIC on its own port (the OTA's INN, the array's IN, the
pseudo-resistor's A), and only the capacitors of the extraction count, so
device capacitance is left out. A block that is missing, or whose netlist
holds no capacitor, is an error.

python3 -m pepcap.coupling bench      from $SIGNOFF_NETLIST
python3 -m pepcap.coupling NETLIST    from a netlist file
"""
import os
import re
import sys

BLOCKS = {"pepcap_ota": "INN", "pepcap_fbarray": "IN", "pepcap_pseudor": "A"}
SUPPLIES = ("VDD", "VSS")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|m)?f?$", re.IGNORECASE)


class CouplingError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise CouplingError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def subcircuits(text):
    """Cell name to (ports, element lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = ([port.upper() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name][1].append(words)
    return cells


def block_coupling(cell, ports, elements, net):
    if net not in ports:
        raise CouplingError(f"{cell} has no port {net}")
    capacitors = [words for words in elements if words[0][0] in "cC"]
    if not capacitors:
        raise CouplingError(f"{cell} holds no extracted capacitor")
    totals = dict.fromkeys(SUPPLIES, 0.0)
    for words in capacitors:
        if len(words) < 4:
            raise CouplingError(f"{cell}: short capacitor line '{' '.join(words)}'")
        ends = {words[1].upper(), words[2].upper()}
        for supply in SUPPLIES:
            if ends == {net, supply}:
                totals[supply] += farads(words[3])
    return totals


def measure(text):
    cells = subcircuits(text)
    result = {}
    for cell, net in BLOCKS.items():
        if cell not in cells:
            raise CouplingError(f"no subcircuit {cell}")
        ports, elements = cells[cell]
        result[cell] = block_coupling(cell, ports, elements, net)
    return result


def report(result):
    lines = []
    for cell, totals in result.items():
        short = cell.replace("pepcap_", "")
        for supply in SUPPLIES:
            lines.append(f"{short}_{supply.lower()}_ff = {totals[supply] * 1e15:.4g}")
    for supply in SUPPLIES:
        total = sum(totals[supply] for totals in result.values())
        lines.append(f"mic_{supply.lower()}_ff = {total * 1e15:.4g}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        path = os.environ["SIGNOFF_NETLIST"] if argv[1] == "bench" else argv[1]
        with open(path) as handle:
            print(report(measure(handle.read())))
    except (CouplingError, KeyError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
