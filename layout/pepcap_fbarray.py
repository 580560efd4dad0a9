# -----------------------------------------------------------------------------
# pepcap_fbarray.py    Feedback capacitor array, trim switches and drivers
# -----------------------------------------------------------------------------
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                              # noqa: E402
from kit import rect, cut, stack, poly_contact, mos    # noqa: E402

# ---------------------------------------------------------------- array map
# Rows top to bottom. F fixed unit (OUT), 0 to 3 the trim bits, D a spare unit
# with both plates on VSS. Every bit is centred on the middle unit.
MAP = """
F F F 3 F F D
F 3 F 2 F 3 F
F F F 1 F F F
3 2 F 0 F 2 3
F F F 1 F F F
F 3 F 2 F 3 F
F F F 3 F F D
"""
ROWS = [line.split() for line in MAP.strip().splitlines()][::-1]   # row 0 at the bottom
NETS = {"F": "OUT", "0": "P0", "1": "P1", "2": "P2", "3": "P3"}
SLOT = {"OUT": 0, "P0": 1, "P1": 2, "P2": 3, "P3": 4}

# ---------------------------------------------------------------- unit geometry
UNIT    = 2.60      # capm side, see the schematic for the extracted value
RING    = 0.14      # met3 beyond capm (capm.3)
TAB     = 0.61      # met3 below capm for the bottom-plate via2
PITCH_X = 4.15      # capm to a foreign plate's met3 at least 1.34 (Magic capm.11)
PITCH_Y = 4.60      # the same, past the tab
# IN crosses each row as one narrow met4 line over the via3s. Magic extracts
# met4 over a capm as coupling to the bottom plate, although the top plate
# shields it, so a wide strip would add about 0.8 fF to every unit.
STRIP   = (UNIT / 2 - 0.2, UNIT / 2 + 0.2)

# columns 0 to 6 active, -4 to -1 hold Cz and the IN spine, -5 and 7 the ring
RING_COLUMNS = (-5, 7)
RING_ROWS    = (-1, 7)
CZ           = (-16.60, 9.065, 12.10)       # x, y of the lower-left corner, side
SPINE        = (-2.35, -1.85)

# ---------------------------------------------------------------- switch slices
SLICE_PITCH = 6.0
SLICE_X     = -24.0
SLICE_Y     = -19.5
BUS_Y       = {"OUT": -6.0, "P0": -6.6, "P1": -7.2, "P2": -7.8, "P3": -8.4}
N_ROW, P_ROW = 1.0, 5.3         # diffusion bottoms of the nfet and pfet rows
TRACK = {"TH": 3.5, "TL": 4.1, "T": 4.7}
# bit: (nfet_lvt w, pfet_lvt w); the pull-down to VSS is 1 um in every bit
SWITCH_W = {0: (1.0, 2.0), 1: (1.0, 2.0), 2: (2.0, 4.0), 3: (2.0, 4.0)}


def unit_cell():
    cell = gdstk.Cell("pepcap_fbarray_unit")
    rect(cell, "capm", 0, 0, UNIT, UNIT)
    rect(cell, "met3", -RING, -TAB, UNIT + RING, UNIT + RING)
    for x in (UNIT / 2 - 0.6, UNIT / 2, UNIT / 2 + 0.6):
        kit.centred(cell, "via3", x, UNIT / 2, 0.2, 0.2)
    rect(cell, "met4", 0, STRIP[0], UNIT, STRIP[1])
    return cell


def origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def track_x(column, net):
    return column * PITCH_X + 0.315 + 0.5 * SLOT[net]


# ---------------------------------------------------------------- capacitors

def draw_array(top, unit):
    lines = {}          # (column, net): (lowest via y, highest via y)
    strip_end = {}
    for row, names in enumerate(ROWS):
        for column, name in enumerate(names):
            x, y = origin(column, row)
            top.add(gdstk.Reference(unit, (x, y)))
            if name == "D":
                # spare joins the VSS ring on both plates
                rect(top, "met4", x, y + STRIP[0], (column + 1) * PITCH_X + UNIT, y + STRIP[1])
                rect(top, "met3", x + UNIT + RING, y - TAB, (column + 1) * PITCH_X - RING, y + UNIT + RING)
                continue
            net = NETS[name]
            xv, yv = track_x(column, net), y - 0.42
            cut(top, "via2", xv, yv, pads=False)
            low, high = lines.get((column, net), (yv, yv))
            lines[(column, net)] = (min(low, yv), max(high, yv))
            strip_end[row] = x + UNIT + 0.5

    # IN rows and spine
    for row, end in strip_end.items():
        y = row * PITCH_Y
        rect(top, "met4", SPINE[0], y + STRIP[0], end, y + STRIP[1])
    rect(top, "met4", SPINE[0], STRIP[0], SPINE[1], 6 * PITCH_Y + STRIP[1])

    # bottom-plate tracks down to the buses
    for (column, net), (low, high) in lines.items():
        x = track_x(column, net)
        rect(top, "met2", x - 0.14, BUS_Y[net] - 0.16, x + 0.14, high + 0.185)
        cut(top, "via", x, BUS_Y[net])
    return [track_x(column, net) for column, net in lines]


def draw_ring(top, unit):
    places = set()
    for column in range(RING_COLUMNS[0], RING_COLUMNS[1] + 1):
        for row in RING_ROWS:
            places.add((column, row))
    for row in range(RING_ROWS[0], RING_ROWS[1] + 1):
        for column in RING_COLUMNS:
            places.add((column, row))
    for column, row in sorted(places):
        top.add(gdstk.Reference(unit, origin(column, row)))

    # both plates of the ring on one VSS frame
    left, bottom = origin(RING_COLUMNS[0], RING_ROWS[0])
    right, upper = origin(RING_COLUMNS[1], RING_ROWS[1])
    for layer, low, high in (("met3", -TAB, UNIT + RING), ("met4", 0, UNIT)):
        grow = RING if layer == "met3" else 0
        rect(top, layer, left - grow, bottom + low, right + UNIT + grow, bottom + high)
        rect(top, layer, left - grow, upper + low, right + UNIT + grow, upper + high)
        rect(top, layer, left - grow, bottom + low, left + UNIT + grow, upper + high)
        rect(top, layer, right - grow, bottom + low, right + UNIT + grow, upper + high)
    for column in range(RING_COLUMNS[0], RING_COLUMNS[1]):
        x = column * PITCH_X + UNIT + (PITCH_X - UNIT) / 2
        for row in RING_ROWS:
            kit.centred(top, "via3", x, row * PITCH_Y + UNIT / 2, 0.2, 0.2)

    # frame down to the VSS rail
    x = RING_COLUMNS[0] * PITCH_X + UNIT + (PITCH_X - UNIT) / 2
    y = RING_ROWS[0] * PITCH_Y + UNIT / 2
    cut(top, "via2", x, y)
    rect(top, "met2", x - 0.16, SLICE_Y + 0.15, x + 0.16, y)
    cut(top, "via", x, SLICE_Y + 0.305)
    return x


def draw_cz(top):
    x0, y0, side = CZ
    rect(top, "capm", x0, y0, x0 + side, y0 + side)
    rect(top, "met3", x0 - RING, y0 - TAB, x0 + side + RING, y0 + side + RING)
    # one met4 line over the plate, as in the units
    middle = y0 + side / 2
    count = int((side - 0.3) // 1.0)
    margin = (side - (count - 1) * 1.0) / 2
    for i in range(count):
        kit.centred(top, "via3", x0 + margin + i * 1.0, middle, 0.2, 0.2)
    rect(top, "met4", x0 + 0.15, middle - 0.2, SPINE[1], middle + 0.2)

    # SERVO leaves on met2 under the ring's left column
    xs, ys = x0 + 0.6, y0 - 0.42
    cut(top, "via2", xs, ys)
    pin_x = RING_COLUMNS[0] * PITCH_X - RING - 1.2
    rect(top, "met2", xs - 0.16, 2.0 - 0.16, xs + 0.16, ys)
    rect(top, "met2", pin_x, 2.0 - 0.16, xs + 0.16, 2.0 + 0.16)
    kit.pin(top, "met2", "SERVO", pin_x, 2.0 - 0.16, pin_x + 0.6, 2.0 + 0.16)


# ---------------------------------------------------------------- switches

def inverter(cell, x, wn, wp):
    """nfet below, pfet above, one poly; returns the source and drain li x."""
    source, drain, n_extent = mos(cell, x, N_ROW, wn, 0.15)
    _, _, p_extent = mos(cell, x, P_ROW, wp, 0.15)
    rect(cell, "poly", x, N_ROW + wn, x + 0.15, P_ROW)
    rect(cell, "li", drain - 0.085, n_extent[0], drain + 0.085, p_extent[1])
    rect(cell, "li", source - 0.085, 0.3, source + 0.085, n_extent[1])
    rect(cell, "li", source - 0.085, p_extent[0], source + 0.085, 10.0)
    return source, drain


def head(cell, gate_x0, gate_x1, y, side):
    """Poly contact beside a gate at track height, with its mcon onto the track."""
    x = gate_x0 - 0.25 if side == "left" else gate_x1 + 0.25
    poly_contact(cell, x, y)
    rect(cell, "poly", min(x - 0.165, gate_x0), y - 0.135, max(x + 0.165, gate_x1), y + 0.135)
    cut(cell, "mcon", x, y)
    return x


def draw_slice(top, bit):
    cell = gdstk.Cell(f"pepcap_fbarray_bit{bit}")
    wn, wp = SWITCH_W[bit]

    # drivers: T to TL, TL to TH
    _, drain_a = inverter(cell, 0.0, 0.42, 0.84)
    _, drain_b = inverter(cell, 1.6, 0.42, 0.84)
    head_a = head(cell, 0.0, 0.15, TRACK["T"], "left")
    head_b = head(cell, 1.6, 1.75, TRACK["TL"], "left")
    cut(cell, "mcon", drain_a, TRACK["TL"])
    cut(cell, "mcon", drain_b, TRACK["TH"])

    # transmission gate, drains aligned on P
    source_n, drain_n, extent_n = mos(cell, 3.2, N_ROW, wn, 0.15)
    source_p, drain_p, extent_p = mos(cell, 3.0, P_ROW, wp, 0.35)
    rect(cell, "poly", 3.2, N_ROW + wn, 3.35, TRACK["TH"])
    rect(cell, "poly", 3.0, TRACK["TL"], 3.35, P_ROW)
    head_n = head(cell, 3.2, 3.35, TRACK["TH"], "right")
    head_p = head(cell, 3.0, 3.35, TRACK["TL"], "right")

    # pull-down of an off bit
    drain_g, source_g, extent_g = mos(cell, 4.25, N_ROW, 1.0, 0.15)
    rect(cell, "poly", 4.25, N_ROW + 1.0, 4.4, TRACK["TL"])
    head_g = head(cell, 4.25, 4.4, TRACK["TL"], "right")
    rect(cell, "li", source_g - 0.085, 0.3, source_g + 0.085, extent_g[1])
    rect(cell, "li", drain_n - 0.085, N_ROW, drain_g + 0.085, N_ROW + 0.2)

    # OUT from the nfet source up to the pfet source in li
    jog = 4.8
    rect(cell, "li", source_n - 0.085, extent_n[0], source_n + 0.085, jog + 0.1)
    rect(cell, "li", source_p - 0.085, jog - 0.1, source_n + 0.085, jog + 0.1)
    rect(cell, "li", source_p - 0.085, jog - 0.1, source_p + 0.085, extent_p[1])

    # gate tracks
    rect(cell, "met1", -0.96, TRACK["T"] - 0.145, head_a + 0.145, TRACK["T"] + 0.145)
    rect(cell, "met1", drain_a - 0.145, TRACK["TL"] - 0.145, head_g + 0.145, TRACK["TL"] + 0.145)
    rect(cell, "met1", drain_b - 0.145, TRACK["TH"] - 0.145, head_n + 0.145, TRACK["TH"] + 0.145)

    # P and OUT lines up to the buses, T down to its pin
    top_y = -SLICE_Y
    stack(cell, drain_n, N_ROW + wn / 2, "li", "met2")
    stack(cell, drain_p, P_ROW + wp / 2, "li", "met2")
    stack(cell, source_p, P_ROW + wp / 2, "li", "met2")
    rect(cell, "met2", drain_n - 0.16, N_ROW + wn / 2 - 0.16, drain_n + 0.16, top_y + BUS_Y[f"P{bit}"] + 0.16)
    rect(cell, "met2", source_p - 0.16, P_ROW + wp / 2 - 0.16, source_p + 0.16, top_y + BUS_Y["OUT"] + 0.16)
    cut(cell, "via", drain_n, top_y + BUS_Y[f"P{bit}"])
    cut(cell, "via", source_p, top_y + BUS_Y["OUT"])
    cut(cell, "via", -0.8, TRACK["T"])
    rect(cell, "met2", -0.96, -0.7, -0.64, TRACK["T"] + 0.16)

    # lvt gates
    rect(cell, "lvtn", 2.45, N_ROW - 0.2, 3.85, P_ROW + wp + 0.2)
    top.add(gdstk.Reference(cell, (SLICE_X + bit * SLICE_PITCH, SLICE_Y)))
    return [SLICE_X + bit * SLICE_PITCH + x for x in (drain_n, source_p)]


def draw_rows(top):
    """Implants, well, taps and rails shared by the four slices."""
    x0 = SLICE_X - 1.2
    x1 = SLICE_X + 3 * SLICE_PITCH + 5.1
    y = SLICE_Y
    rect(top, "nsdm", x0 + 0.3, y + N_ROW - 0.125, x1 - 0.15, y + 3.125)    # nsd.5a past the last pull-down
    rect(top, "psdm", x0 + 0.3, y + P_ROW - 0.125, x1 - 0.3, y + 9.425)
    rect(top, "npc", x0 + 0.3, y + 3.3, x1 - 0.3, y + 4.9)
    rect(top, "nwell", x0 - 0.3, y + 4.9, x1 + 0.3, y + 10.45)
    kit.tap(top, "p", x0, y + 0.1, x1, y + 0.51)
    kit.tap(top, "n", x0, y + 9.8, x1, y + 10.21)
    kit.pin(top, "met1", "VSS", x0, y + 0.07, x0 + 0.6, y + 0.54)
    kit.pin(top, "met1", "VDD", x0, y + 9.77, x0 + 0.6, y + 10.24)
    for bit in range(4):
        x = SLICE_X + bit * SLICE_PITCH - 0.96
        kit.pin(top, "met2", f"T{bit}", x, y - 0.7, x + 0.32, y - 0.3)


def draw_buses(top, xs):
    for net, y in BUS_Y.items():
        ends = [x for x, n in xs if n == net]
        rect(top, "met1", min(ends) - 0.16, y - 0.16, max(ends) + 0.16, y + 0.16)
    left = min(x for x, n in xs if n == "OUT")
    kit.pin(top, "met1", "OUT", left - 0.16, BUS_Y["OUT"] - 0.16, left + 0.44, BUS_Y["OUT"] + 0.16)


# ---------------------------------------------------------------- top

def build():
    top = gdstk.Cell("pepcap_fbarray")
    unit = unit_cell()
    draw_array(top, unit)
    draw_ring(top, unit)
    draw_cz(top)
    draw_rows(top)

    ends = []
    for column, names in enumerate(zip(*ROWS)):
        for net in {NETS[name] for name in names if name != "D"}:
            ends.append((track_x(column, net), net))
    for bit in range(4):
        p_line, out_line = draw_slice(top, bit)
        ends += [(p_line, f"P{bit}"), (out_line, "OUT")]
    draw_buses(top, ends)

    # IN pin wide enough for a via4 from the level above
    x, y = sum(SPINE) / 2, CZ[1] + CZ[2] / 2
    kit.pin(top, "met4", "IN", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    return top


if __name__ == "__main__":
    kit.write(build(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/pepcap_fbarray.gds")
