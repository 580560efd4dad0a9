# -----------------------------------------------------------------------------
# pepcap_ota.py    Two-stage OTA: pair, mirror, stage, filters, capacitors
# -----------------------------------------------------------------------------
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                  # noqa: E402
from kit import rect, cut, stack, poly_contact, centred     # noqa: E402

# ================================================================ core
# ---------------------------------------------------------------- devices
# A unit is two fingers around one drain strip. The second row of each array
# is the complement of the first, so both devices share one centroid.
CORE_PAIR_ROWS   = ("ABBA" * 7 + "AB", "BAAB" * 7 + "BA")
CORE_PAIR_W      = 5.0
CORE_PAIR_L      = 2.0
CORE_PAIR_UNIT   = {"A": ("D1", "INPF"), "B": ("D2", "INN")}      # drain, gate
CORE_MIR_ROWS    = ("ABBA" * 11, "BAAB" * 11)
CORE_MIR_W       = 5.0
CORE_MIR_L       = 1.0
CORE_MIR_UNIT    = {"A": ("D2", "S1"), "B": ("D1", "S2")}         # drain, source
CORE_DIFF_GAP    = 0.27         # diffusion break where S1 meets S2

# XRS1 on even places, XRS2 on odd ones, four segments each
CORE_RES_COUNT   = 8
CORE_RES_PITCH   = 2.0
CORE_RES_WIDTH   = 1.0
CORE_RES_BODY    = 6.0          # POLYRES length, reported by Magic as l
CORE_RES_HEAD    = 2.16

# ---------------------------------------------------------------- floorplan
# y from the block's bottom edge
CORE_VSS_TAP     = (0.50, 20.30, 34.30)
CORE_WELL_TAP    = (2.50, 18.40)
CORE_NWELL       = (2.00, 19.31)
CORE_PAIR_Y      = (4.70, 12.10)
CORE_MIR_Y       = (21.80, 28.40)
CORE_RES_Y       = 35.60
CORE_TOP         = 47.30
CORE_TAP_H       = 0.41
CORE_GATE_GAP    = 0.60
CORE_BUS_HALF    = 0.20
CORE_TAIL_SHIELD = ((3.30, 3.70), (10.70, 11.10))

# met1 lines over a row, from its bottom edge
CORE_PAIR_LINES  = {"TAIL_B": (0.15, 1.00), "D1": (1.30, 2.35), "D2": (2.65, 3.70), "TAIL_T": (4.00, 4.85)}
CORE_MIR_LINES   = (
    {"S1": (0.15, 1.10), "S2": (1.40, 2.35), "D1": (2.65, 3.60), "D2": (3.90, 4.85)},
    {"D2": (0.15, 1.10), "D1": (1.40, 2.35), "S2": (2.65, 3.60), "S1": (3.90, 4.85)},
)

# met2 trunks, left edges: LEFT from the block's edge, RIGHT from the pair's last strip
CORE_OUTER       = 8.10         # x of the pair's first strip
CORE_TRUNK       = 0.60
CORE_EDGE_VSS    = 1.00
CORE_LEFT        = {"VSS": 0.0, "D2": 1.5, "D1": 2.6, "WELL": 3.7, "TAIL": 4.8, "INN": 5.9}
CORE_RIGHT       = {"INPF": 1.7, "TAIL": 2.8, "D1": 3.9, "D2": 5.0, "TAIL2": 6.1, "INPF2": 7.2, "VSS": 8.3}
CORE_VSS_PADS    = {"edge": (2.0, 12.0, 24.0, 40.0), "bottom": (30.0, 70.0, 110.0, 140.0)}


# ---------------------------------------------------------------- helpers

def core_band(cell, layer, x0, x1, band):
    rect(cell, layer, min(x0, x1), band[0], max(x0, x1), band[1])


def core_middle(span):
    return (span[0] + span[1]) / 2


def core_gate(cell, gate_x, length, edge, contact_y):
    """Poly from a finger's diffusion edge to a contact at contact_y."""
    if contact_y < edge:
        rect(cell, "poly", gate_x, contact_y - 0.2, gate_x + length, edge)
    else:
        rect(cell, "poly", gate_x, edge, gate_x + length, contact_y + 0.2)
    x = gate_x + length / 2
    poly_contact(cell, x, contact_y)
    return x


def core_tie(cell, strip_x, contact_x, contact_y, reach):
    """li from a dummy's gate contact to its outer strip, grown from reach."""
    rect(cell, "li", strip_x - 0.085, min(reach, contact_y - 0.085),
         strip_x + 0.085, max(reach, contact_y + 0.085))
    rect(cell, "li", min(strip_x, contact_x) - 0.085, contact_y - 0.085,
         max(strip_x, contact_x) + 0.085, contact_y + 0.085)


# ---------------------------------------------------------------- input pair

def core_pair(cell):
    """Both rows of XIN1 and XIN2; returns the outer strips, gate bus heights and extents."""
    gate_x0 = CORE_OUTER + kit.SOURCE_DRAIN / 2
    per_row = 2 * len(CORE_PAIR_ROWS[0])

    # gate net of every finger, both rows
    gate_net = [CORE_PAIR_UNIT[unit][1] for row in CORE_PAIR_ROWS for unit in row for _ in (0, 1)]

    buses, spans, drains = {}, {}, []
    for row, units in enumerate(CORE_PAIR_ROWS):
        y = CORE_PAIR_Y[row]
        top = y + CORE_PAIR_W
        strips, gates, _ = kit.fingers(cell, gate_x0, y, CORE_PAIR_W, CORE_PAIR_L, per_row + 2)
        buses[("INN", row)] = y - CORE_GATE_GAP
        buses[("INPF", row)] = top + CORE_GATE_GAP

        # INN gates contact below the row, INPF gates above
        for finger in range(per_row):
            net = gate_net[row * per_row + finger]
            contact_y = buses[(net, row)]
            x = core_gate(cell, gates[finger + 1], CORE_PAIR_L, y if net == "INN" else top, contact_y)
            cut(cell, "mcon", x, contact_y)
            low, high = spans.get((net, row), (x, x))
            spans[(net, row)] = (min(low, x), max(high, x))

        # end dummies, each tied on the side its row's bus leaves free
        x = core_gate(cell, gates[0], CORE_PAIR_L, top, buses[("INPF", row)])
        core_tie(cell, strips[0], x, buses[("INPF", row)], top - 0.3)
        x = core_gate(cell, gates[-1], CORE_PAIR_L, y, buses[("INN", row)])
        core_tie(cell, strips[-1], x, buses[("INN", row)], y + 0.3)

        # drains follow the unit order, each on a met1 island in the TAIL plane
        for index, strip in enumerate(strips):
            if index % 2 == 0 and 0 < index < len(strips) - 1:
                net = CORE_PAIR_UNIT[units[index // 2 - 1]][0]
                low, high = CORE_PAIR_LINES[net]
                kit.mcon_column(cell, strip, y + low, y + high)
                rect(cell, "met1", strip - 0.13, y + low, strip + 0.13, y + high)
                for offset in (-0.2, 0.2):
                    centred(cell, "via", strip, y + (low + high) / 2 + offset, 0.15, 0.15)
                drains.append((row, net, strip))
            else:
                for net in ("TAIL_B", "TAIL_T"):
                    low, high = CORE_PAIR_LINES[net]
                    kit.mcon_column(cell, strip, y + low, y + high)
    return strips[0], strips[-1], buses, spans, drains


# ---------------------------------------------------------------- mirror

def core_mirror_places(first):
    """Diffusion segments of a row as (first gate x, units), and the last diffusion's end."""
    pitch = CORE_MIR_L + kit.SOURCE_DRAIN
    runs = []
    for unit in CORE_MIR_ROWS[0]:
        if runs and runs[-1][0] == unit:
            runs[-1][1] += 1
        else:
            runs.append([unit, 1])
    places, x = [], first
    for _, size in runs:
        places.append((x, size))
        x += 2 * size * pitch + CORE_DIFF_GAP + kit.SOURCE_DRAIN
    return places, x - CORE_DIFF_GAP - kit.SOURCE_DRAIN


def core_mirror_dummy():
    return 2 * (CORE_MIR_L + kit.SOURCE_DRAIN) + CORE_DIFF_GAP + kit.SOURCE_DRAIN


def core_mirror_width():
    _, end = core_mirror_places(0.0)
    return end + kit.SOURCE_DRAIN + 2 * core_mirror_dummy()


def core_mirror(cell, x_left):
    """XMIR1 and XMIR2; the gates run through the gap between the rows to one D2 bus."""
    dummy = core_mirror_dummy()
    places, end = core_mirror_places(x_left + kit.SOURCE_DRAIN + dummy)
    gap_y = (CORE_MIR_Y[0] + CORE_MIR_W + CORE_MIR_Y[1]) / 2

    for row, y in enumerate(CORE_MIR_Y):
        index = 0
        for x, size in places:
            drain, source = CORE_MIR_UNIT[CORE_MIR_ROWS[row][index]]
            index += size
            strips, gates, _ = kit.fingers(cell, x, y, CORE_MIR_W, CORE_MIR_L, 2 * size)
            for position, strip in enumerate(strips):
                low, high = CORE_MIR_LINES[row][drain if position % 2 else source]
                kit.mcon_column(cell, strip, y + low, y + high)
            if row == 0:
                for gate in gates:
                    rect(cell, "poly", gate, y + CORE_MIR_W, gate + CORE_MIR_L, CORE_MIR_Y[1])
                    poly_contact(cell, gate + CORE_MIR_L / 2, gap_y)
                    cut(cell, "mcon", gate + CORE_MIR_L / 2, gap_y)

    # dummies on VSS, joined in li to the p-tap rails
    tie_y = CORE_MIR_Y[0] - 0.55
    for x in (x_left + kit.SOURCE_DRAIN, end + CORE_DIFF_GAP + kit.SOURCE_DRAIN):
        for y in CORE_MIR_Y:
            strips, gates, _ = kit.fingers(cell, x, y, CORE_MIR_W, CORE_MIR_L, 2)
        for gate in gates:
            rect(cell, "poly", gate, tie_y - 0.2, gate + CORE_MIR_L, CORE_MIR_Y[1])
            poly_contact(cell, gate + CORE_MIR_L / 2, tie_y)
        for strip in strips:
            rect(cell, "li", strip - 0.085, CORE_VSS_TAP[1] + 0.2, strip + 0.085, CORE_MIR_Y[0] + 0.3)
            rect(cell, "li", strip - 0.085, CORE_MIR_Y[1] + CORE_MIR_W - 0.3, strip + 0.085, CORE_VSS_TAP[2] + 0.2)
        rect(cell, "li", strips[0] - 0.085, tie_y - 0.085, strips[-1] + 0.085, tie_y + 0.085)

    return (places[0][0] - kit.SOURCE_DRAIN / 2, end + kit.SOURCE_DRAIN / 2)


# ---------------------------------------------------------------- resistors

def core_resistors(cell, x0):
    """Segments of XRS1 and XRS2 with their series links; returns the terminals."""
    y0 = CORE_RES_Y
    body = (y0 + CORE_RES_HEAD, y0 + CORE_RES_HEAD + CORE_RES_BODY)
    y1 = body[1] + CORE_RES_HEAD
    centres = [x0 + CORE_RES_WIDTH / 2 + index * CORE_RES_PITCH for index in range(CORE_RES_COUNT)]

    # segments, one licon slot per head
    half = CORE_RES_WIDTH / 2
    for x in centres:
        rect(cell, "poly", x - half, y0, x + half, y1)
        rect(cell, "polyres", x - half, body[0], x + half, body[1])
        for low, high in ((y0, body[0]), (body[1], y1)):
            rect(cell, "licon", x - 0.095, low + 0.08, x + 0.095, high - 0.08)
            rect(cell, "li", x - 0.175, low, x + 0.175, high)
    rect(cell, "rpm", centres[0] - 1.0, y0 - 0.3, centres[-1] + 1.0, y1 + 0.3)
    rect(cell, "psdm", centres[0] - 1.0, y0 - 0.3, centres[-1] + 1.0, y1 + 0.3)
    rect(cell, "npc", centres[0] - 0.6, y0 - 0.1, centres[-1] + 0.6, y1 + 0.1)

    # series links; a link on the inner track passes over heads whose own
    # link uses the outer one
    tracks = {"bottom inner": body[0] - 0.35, "bottom outer": y0 + 0.35,
              "top inner": body[1] + 0.35, "top outer": y1 - 0.35}
    links = [("top inner", 0, 2), ("bottom inner", 2, 4), ("top inner", 4, 6),
             ("top outer", 1, 3), ("bottom outer", 3, 5), ("top outer", 5, 7)]
    for track, first, last in links:
        y = tracks[track]
        for index in (first, last):
            cut(cell, "mcon", centres[index], y)
        rect(cell, "met1", centres[first] - 0.15, y - 0.15, centres[last] + 0.15, y + 0.15)

    middle = (y0 + body[0]) / 2
    return {"S1": (centres[0], middle), "S2": (centres[1], middle),
            "VSS": [(centres[6], middle), (centres[7], middle)]}


# ---------------------------------------------------------------- block

def core_draw_local(cell):
    """The block with its lower-left corner at the origin; returns its met2 pads."""
    pads = {}

    def pad(net, x0, y0, x1, y1, draw=True):
        if draw:
            rect(cell, "met2", x0, y0, x1, y1)
        pads.setdefault(net, []).append((x0, y0, x1, y1))

    x_first, x_last, buses, spans, drains = core_pair(cell)
    width = x_last + CORE_RIGHT["VSS"] + CORE_EDGE_VSS

    def left(net):
        x = CORE_LEFT[net]
        return x, x + (CORE_EDGE_VSS if net == "VSS" else CORE_TRUNK)

    def right(net):
        x = x_last + CORE_RIGHT[net]
        return x, x + (CORE_EDGE_VSS if net == "VSS" else CORE_TRUNK)

    # ------------------------------------------------------------ pair well and implants
    diff = (x_first - kit.SOURCE_DRAIN / 2, x_last + kit.SOURCE_DRAIN / 2)
    pair_top = CORE_PAIR_Y[1] + CORE_PAIR_W
    rect(cell, "psdm", diff[0] - 0.125, CORE_PAIR_Y[0] - 0.125, diff[1] + 0.125, pair_top + 0.125)
    rect(cell, "lvtn", diff[0] - 0.18, CORE_PAIR_Y[0] - 0.18, diff[1] + 0.18, pair_top + 0.18)
    ring = (x_first - 1.2, x_last + 1.2)
    for y in CORE_WELL_TAP:
        kit.tap(cell, "n", ring[0], y, ring[1], y + CORE_TAP_H)
    for x0 in (ring[0], ring[1] - CORE_TAP_H):
        kit.tap(cell, "n", x0, CORE_WELL_TAP[0], x0 + CORE_TAP_H, CORE_WELL_TAP[1] + CORE_TAP_H, None, 0.6)
    rect(cell, "nwell", x_first - 1.7, CORE_NWELL[0], x_last + 1.7, CORE_NWELL[1])

    # ------------------------------------------------------------ pair lines
    # The plane is wider than 3 um between holes, so met1 keeps 0.28 um from
    # it, and each hole is wide enough that the 0.28 um halos on its two sides
    # stay 0.28 um apart (Magic met1.3a).
    wide = 0.30
    # A TAIL plane in met1 covers the gates, and the drains run above it in
    # met2, so no drain wire lies directly over an INN or INPF finger. Row 1
    # drains leave on the right and row 2 drains on the left, so neither
    # crosses the INN link (left) or the INPF link (right).
    for row, y in enumerate(CORE_PAIR_Y):
        plane = (x_first - 0.2, x_last + 0.2)
        tail_lines = CORE_PAIR_LINES["TAIL_B"], CORE_PAIR_LINES["TAIL_T"]
        core_band(cell, "met1", *plane, (y + tail_lines[0][0], y + CORE_PAIR_LINES["D1"][0] - wide))
        core_band(cell, "met1", *plane, (y + CORE_PAIR_LINES["D2"][1] + wide, y + tail_lines[1][1]))
        middle = y + (CORE_PAIR_LINES["D1"][1] + CORE_PAIR_LINES["D2"][0]) / 2
        for net, band in (("D1", (y + CORE_PAIR_LINES["D1"][0] - wide, middle)),
                          ("D2", (middle, y + CORE_PAIR_LINES["D2"][1] + wide))):
            start = plane[0]
            for strip in sorted(x for r, n, x in drains if (r, n) == (row, net)):
                core_band(cell, "met1", start, strip - 0.13 - wide, band)
                start = strip + 0.13 + wide
            core_band(cell, "met1", start, plane[1], band)

        ends = (x_last, right("TAIL")[1]) if row == 0 else (left("TAIL")[0], x_first)
        for low, high in tail_lines:
            core_band(cell, "met1", *ends, (y + low, y + high))
        for net in ("D1", "D2"):
            low, high = CORE_PAIR_LINES[net]
            strips = [x for r, n, x in drains if (r, n) == (row, net)]
            turn = x_last + 0.75 if row == 0 else x_first - 0.75
            band = (y + low, y + high)
            core_band(cell, "met2", min(strips) - 0.3 if row == 0 else turn - 0.16,
                      turn + 0.16 if row == 0 else max(strips) + 0.3, band)
            cut(cell, "via", turn, y + (low + high) / 2)
            core_band(cell, "met1", turn - 0.16 if row == 0 else left(net)[0],
                      right(net)[1] if row == 0 else turn + 0.16, band)

    # TAIL columns over the outer strips and the shields around the gate buses
    shield = CORE_TAIL_SHIELD
    rect(cell, "met1", x_first - 0.2, CORE_PAIR_Y[0] + 0.15, x_first + 0.2, shield[1][1])
    rect(cell, "met1", x_last - 0.2, shield[1][0], x_last + 0.2, pair_top - 0.15)
    core_band(cell, "met1", x_first - 0.2, right("TAIL")[1], shield[1])
    core_band(cell, "met1", x_first - 0.5, right("TAIL")[1], shield[0])

    # ------------------------------------------------------------ gate buses
    inn_x = core_middle(left("INN"))
    inpf_x = core_middle(right("INPF"))
    for row in (0, 1):
        y = buses[("INN", row)]
        core_band(cell, "met1", left("INN")[0], spans[("INN", row)][1] + 0.3, (y - CORE_BUS_HALF, y + CORE_BUS_HALF))
        cut(cell, "via", inn_x, y)
        y = buses[("INPF", row)]
        core_band(cell, "met1", spans[("INPF", row)][0] - 0.3, right("INPF")[1], (y - CORE_BUS_HALF, y + CORE_BUS_HALF))
        cut(cell, "via", inpf_x, y)
    rect(cell, "met2", left("INN")[0], 0.0, left("INN")[1], buses[("INN", 1)] + 0.16)
    pad("INN", left("INN")[0], 0.0, left("INN")[1], 0.8)
    rect(cell, "met2", right("INPF")[0], buses[("INPF", 0)] - 0.16, right("INPF")[1], buses[("INPF", 1)] + 0.16)

    # INPF passes under the right-hand trunks in li, covered by a TAIL plate
    jump_y = buses[("INPF", 1)]
    far_x = core_middle(right("INPF2"))
    cut(cell, "mcon", inpf_x, jump_y)
    rect(cell, "li", inpf_x - 0.15, jump_y - 0.15, far_x + 0.15, jump_y + 0.15)
    stack(cell, far_x, jump_y, "li", "met2")
    rect(cell, "met1", right("TAIL")[0] - 0.25, jump_y - 0.4, right("TAIL2")[1] + 0.35, jump_y + 0.4)
    rect(cell, "met2", right("INPF2")[0], jump_y - 0.16, right("INPF2")[1], CORE_TOP)
    pad("INPF", right("INPF2")[0], CORE_TOP - 0.8, right("INPF2")[1], CORE_TOP)

    # ------------------------------------------------------------ mirror
    mirror_width = core_mirror_width()
    mirror_x = (x_first + x_last - mirror_width) / 2
    active = core_mirror(cell, mirror_x)
    mirror_top = CORE_MIR_Y[1] + CORE_MIR_W
    rect(cell, "nsdm", mirror_x - 0.125, CORE_MIR_Y[0] - 0.125, mirror_x + mirror_width + 0.125, mirror_top + 0.125)
    rect(cell, "lvtn", mirror_x - 0.18, CORE_MIR_Y[0] - 0.18, mirror_x + mirror_width + 0.18, mirror_top + 0.18)

    d2_band = (CORE_MIR_Y[0] + CORE_MIR_LINES[0]["D2"][0], CORE_MIR_Y[1] + CORE_MIR_LINES[1]["D2"][1])
    core_band(cell, "met1", left("D2")[0], right("D2")[1], d2_band)
    lines = {"D2": [d2_band]}
    for row, y in enumerate(CORE_MIR_Y):
        for net in ("D1", "S1", "S2"):
            low, high = CORE_MIR_LINES[row][net]
            band = (y + low, y + high)
            lines.setdefault(net, []).append(band)
            ends = (left("D1")[0], right("D1")[1]) if net == "D1" else (active[0] - 0.2, active[1] + 0.2)
            core_band(cell, "met1", *ends, band)

    # ------------------------------------------------------------ resistors
    terminals = core_resistors(cell, (x_first + x_last - CORE_RES_COUNT * CORE_RES_PITCH) / 2)
    for net in ("S1", "S2"):
        x, y = terminals[net]
        stack(cell, x, y, "li", "met2")
        rect(cell, "met2", x - 0.3, lines[net][0][0] + 0.1, x + 0.3, y + 0.16)
        for band in lines[net]:
            cut(cell, "via", x, core_middle(band))
    for x, y in terminals["VSS"]:
        cut(cell, "mcon", x, y)
        rect(cell, "met1", x - 0.15, CORE_VSS_TAP[2], x + 0.15, y + 0.15)

    # ------------------------------------------------------------ VSS
    # The bottom rail stops short of the INN link so that nothing crosses INN.
    for y in CORE_VSS_TAP:
        x0 = left("INN")[1] + 0.5 if y == CORE_VSS_TAP[0] else 0.2
        kit.tap(cell, "p", x0, y, width - 0.2, y + CORE_TAP_H)
        for x in (core_middle(left("VSS")), core_middle(right("VSS"))):
            if x > x0:
                cut(cell, "via", x, y + CORE_TAP_H / 2)
    for side in (left, right):
        x0, x1 = side("VSS")
        rect(cell, "met2", x0, 0.0, x1, CORE_TOP)
        for y in CORE_VSS_PADS["edge"]:
            pad("VSS", x0, y, x1, y + 1.0, draw=False)
    for x in CORE_VSS_PADS["bottom"]:
        pad("VSS", x, 0.0, x + 0.8, 0.9)
        cut(cell, "via", x + 0.4, CORE_VSS_TAP[0] + CORE_TAP_H / 2)

    # ------------------------------------------------------------ TAIL and WELL
    tail = (left("TAIL"), right("TAIL"), right("TAIL2"))
    rect(cell, "met2", tail[0][0], 1.0, tail[0][1], CORE_TOP)
    rect(cell, "met2", tail[1][0], shield[0][0], tail[1][1], CORE_TOP)
    rect(cell, "met2", tail[2][0], jump_y - 0.4, tail[2][1], CORE_TOP)
    for name in ("TAIL_B", "TAIL_T"):
        offset = core_middle(CORE_PAIR_LINES[name])
        cut(cell, "via", core_middle(tail[0]), CORE_PAIR_Y[1] + offset)
        cut(cell, "via", core_middle(tail[1]), CORE_PAIR_Y[0] + offset)
    for y in (core_middle(shield[0]), core_middle(shield[1]), jump_y):
        cut(cell, "via", core_middle(tail[1]), y)
    cut(cell, "via", core_middle(tail[2]), jump_y)
    for span in tail:
        pad("TAIL", span[0], CORE_TOP - 0.8, span[1], CORE_TOP, draw=False)

    well = left("WELL")
    well_y = CORE_WELL_TAP[1] + CORE_TAP_H / 2
    rect(cell, "met1", well[0], well_y - 0.235, ring[0] + 0.5, well_y + 0.235)
    cut(cell, "via", core_middle(well), well_y)
    rect(cell, "met2", well[0], well_y - 0.16, well[1], CORE_TOP)
    pad("WELL", well[0], CORE_TOP - 0.8, well[1], CORE_TOP, draw=False)

    # ------------------------------------------------------------ drain trunks
    # row 1 on the right, row 2 on the left, both up to the mirror; D1 on to the top
    for net in ("D1", "D2"):
        start = core_middle(CORE_PAIR_LINES[net])
        taps = [core_middle(band) for band in lines[net]]
        for side, y in ((right, CORE_PAIR_Y[0]), (left, CORE_PAIR_Y[1])):
            x0, x1 = side(net)
            stop = CORE_TOP if (net, side) == ("D1", right) else max(taps) + 0.16
            rect(cell, "met2", x0, y + start - 0.16, x1, stop)
            for ym in [y + start] + taps:
                cut(cell, "via", (x0 + x1) / 2, ym)
    pad("D1", right("D1")[0], CORE_TOP - 0.8, right("D1")[1], CORE_TOP, draw=False)

    # inner nets named for the extraction
    for net, band in (("D2", d2_band), ("S1", lines["S1"][0]), ("S2", lines["S2"][0])):
        kit.label(cell, "met1", net, active[0] + 1.0, core_middle(band))
    return pads


# ================================================================ stage
# ---------------------------------------------------------------- pfet rows
# Six rows of 4 um x 4 um fingers in three mirrored pairs. Each pair shares
# one drain rail between its gate bars, and the n-tap rails on VDD lie
# between the pairs.
STAGE_W        = 4.0
STAGE_L        = 4.0
STAGE_PITCH    = STAGE_L + kit.SOURCE_DRAIN
STAGE_BASE     = 1.5        # lowest n-tap
STAGE_PAIR     = 12.3       # n-tap to n-tap
STAGE_TAP      = 0.5
STAGE_XREF_X   = 12.3       # first XREF gate, pair 1
STAGE_XREF     = 2          # XREF gates per row of pair 1, left of the tail
STAGE_TAIL     = (17, 16, 17)   # tail gates per row, by pair
STAGE_OUTP     = 5          # XOUTP gates per row
STAGE_GAP      = 2.0        # tail to XOUTP diffusion, holds the IBF strap
STAGE_NWELL    = (1.2, 1.3)     # left and bottom n-well edge

# ---------------------------------------------------------------- replicas
STAGE_REPLICA_X = 3.2       # first strip centre
STAGE_REPLICA_Y = 8.0       # plate bottom
STAGE_REPLICA_L = 16.0
STAGE_REPLICA_W = 0.42

# ---------------------------------------------------------------- output nfet and Rz
STAGE_OUTN_W   = 5.0
STAGE_OUTN_L   = 0.5
STAGE_OUTN_N   = 8
STAGE_OUTN_Y   = 1.55       # diffusion bottom
STAGE_RZ_W     = 1.0
STAGE_RZ_L     = 20.0
STAGE_RZ_Y     = 1.3        # poly bottom
# The head is what Magic reads as the resistor's contact (xpc): poly in RPM
# outside POLYRES, grown 0.08 um back into it. It must reach 2.16 um, and
# Magic then reports l as the POLYRES length.
STAGE_RZ_HEAD  = 2.08

# ---------------------------------------------------------------- straps
# places across the tail, as fractions of its width
STAGE_VDD_AT   = (1 / 6, 1 / 2, 5 / 6)
STAGE_TAIL_AT  = (1 / 3, 2 / 3)
STAGE_VSS_AT   = (1 / 4, 3 / 4)
STAGE_TOP      = STAGE_BASE + 3 * STAGE_PAIR + 1.7
STAGE_PAD      = 0.8


# ---------------------------------------------------------------- helpers
def stage_metal(cell, layer, x, y0, y1, width=0.23):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def stage_vias(cell, x, y, columns=2, rows=1):
    for column in range(columns):
        for row in range(rows):
            cut(cell, "via", x + (column - (columns - 1) / 2) * 0.5, y + (row - (rows - 1) / 2) * 0.5)


def stage_row(cell, x, y, count, width, length):
    """Finger row with met1 over every strip; returns strips and gates."""
    strips, gates, extent = kit.fingers(cell, x, y, width, length, count)
    for strip in strips:
        kit.mcon_column(cell, strip, *extent)
    return strips, gates


def stage_gate_bar(cell, gates, length, edge, bar):
    """Joins gates to a poly bar beside the diffusion, contacted under an li bar."""
    x0, x1 = gates[0], gates[-1] + length
    for gate in gates:
        rect(cell, "poly", gate, min(edge, bar[0]), gate + length, max(edge, bar[1]))
    rect(cell, "poly", x0, bar[0], x1, bar[1])
    middle = (bar[0] + bar[1]) / 2
    for gate in gates:
        kit.poly_contact(cell, gate + length / 2, middle)
    rect(cell, "li", x0, middle - 0.17, x1, middle + 0.17)
    rect(cell, "npc", x0, middle - 0.185, x1, middle + 0.185)
    return middle


def stage_resistor(cell, xc, y0, width, length):
    """res_high_po, poly running up from y0; returns the head centres."""
    top = y0 + length + 2 * STAGE_RZ_HEAD
    body = (y0 + STAGE_RZ_HEAD, y0 + STAGE_RZ_HEAD + length)
    rect(cell, "poly", xc - width / 2, y0, xc + width / 2, top)
    rect(cell, "polyres", xc - width / 2, body[0], xc + width / 2, body[1])
    rect(cell, "psdm", xc - width / 2 - 0.11, y0 - 0.11, xc + width / 2 + 0.11, top + 0.11)
    rect(cell, "rpm", xc - width / 2 - 0.2, y0 - 0.2, xc + width / 2 + 0.2, top + 0.2)
    rect(cell, "npc", xc - width / 2 - 0.095, y0 - 0.095, xc + width / 2 + 0.095, top + 0.095)

    # contact slots, 0.19 um x 2 um from the body's ends
    heads = []
    for bottom, end in ((y0 + 0.08, body[0]), (body[1], top - 0.08)):
        rect(cell, "licon", xc - 0.095, bottom, xc + 0.095, end)
        rect(cell, "li", xc - width / 2, bottom - 0.08, xc + width / 2, end + 0.08)
        rect(cell, "met1", xc - 0.45, bottom - 0.055, xc + 0.45, end + 0.055)
        middle = (bottom + end) / 2
        for row in range(6):
            for side in (-0.18, 0.18):
                kit.centred(cell, "mcon", xc + side, middle + (row - 2.5) * 0.36, 0.17, 0.17)
        heads.append(middle)
    return heads


def stage_label(cell, name, x, y):
    """mcon and met1 pad on an li node, labelled so the extraction keeps its name."""
    cut(cell, "mcon", x, y)
    kit.label(cell, "met1", name, x, y)


# ---------------------------------------------------------------- replicas
def stage_replicas(cell, middle):
    """Two series stacks of 0.42 um x 16 um fingers under one IB gate plate.

    Strips left to right: XSB1 to XSB4, then XSP4 to XSP1, so VDD sits on
    the outer strips and VGB and VGP meet in the middle. Returns the strip
    centres and the plate's contacts, both at height middle.
    """
    centres = [STAGE_REPLICA_X + index * 1.0 for index in range(8)]
    y0 = STAGE_REPLICA_Y
    y1 = y0 + STAGE_REPLICA_L
    half = STAGE_REPLICA_W / 2
    for xc in centres:
        rect(cell, "diff", xc - half, y0 - kit.SOURCE_DRAIN, xc + half, y1 + kit.SOURCE_DRAIN)
        cut(cell, "licon", xc, y0 - 0.145)
        cut(cell, "licon", xc, y1 + 0.145)
    left, right = centres[0] - half - 0.13, centres[-1] + half + 0.13
    rect(cell, "poly", left, y0, right, y1)
    rect(cell, "psdm", centres[0] - half - 0.125, y0 - 0.415, centres[-1] + half + 0.125, y1 + 0.415)

    # plate contacts on both sides
    contacts = (left - 0.5, right + 0.5)
    for x in contacts:
        kit.poly_contact(cell, x, middle)
        edge = left if x < left else right
        rect(cell, "poly", min(x, edge), middle - 0.135, max(x, edge), middle + 0.135)
        cut(cell, "mcon", x, middle)

    # series joins in li, bottom (SB2, SP2) and top (SB1, SB3, SP3, SP1)
    joins = {"SB2": (1, 2, y0 - 0.145), "SP2": (5, 6, y0 - 0.145),
             "SB1": (0, 1, y1 + 0.145), "SB3": (2, 3, y1 + 0.145),
             "SP3": (4, 5, y1 + 0.145), "SP1": (6, 7, y1 + 0.145)}
    for name, (first, second, y) in joins.items():
        rect(cell, "li", centres[first] - 0.165, y - 0.085, centres[second] + 0.165, y + 0.085)
        stage_label(cell, name, (centres[first] + centres[second]) / 2, y)
    return centres, contacts


# ---------------------------------------------------------------- block
def stage_local():
    cell = gdstk.Cell("ota_stage_local")
    pads = {}

    pitch = STAGE_PITCH
    tail_right = STAGE_XREF_X + (STAGE_XREF + STAGE_TAIL[1]) * pitch
    tail_left = tail_right - STAGE_TAIL[0] * pitch
    outp_x = tail_right + STAGE_GAP + kit.SOURCE_DRAIN
    outp_right = outp_x + STAGE_OUTP * pitch
    gap_x = tail_right + STAGE_GAP / 2
    nwell_right = outp_right + 0.5
    tap_x1 = outp_right + 0.24

    outn_x = nwell_right + 1.0 + kit.SOURCE_DRAIN
    outn_pitch = STAGE_OUTN_L + kit.SOURCE_DRAIN
    outn_right = outn_x + STAGE_OUTN_N * outn_pitch
    rz_x = outn_right + 1.6
    column = (rz_x + 1.3, rz_x + 1.8)
    right = column[1] + 1.6

    bases = [STAGE_BASE + index * STAGE_PAIR for index in range(4)]
    lows = [base + STAGE_TAP + 1.0 for base in bases[:3]]
    highs = [low + STAGE_W + 1.8 for low in lows]
    rails = [(low + STAGE_W + 0.3, high - 0.3) for low, high in zip(lows, highs)]

    def pad(net, x0, y0, x1, y1):
        rect(cell, "met2", x0, y0, x1, y1)
        pads.setdefault(net, []).append(tuple(kit.snap(value) for value in (x0, y0, x1, y1)))

    def across(fractions):
        return [kit.snap(tail_left + fraction * (tail_right - tail_left)) for fraction in fractions]

    # ------------------------------------------------------------ replicas
    plate_middle = (rails[1][0] + rails[1][1]) / 2
    centres, contacts = stage_replicas(cell, plate_middle)
    bottom = STAGE_REPLICA_Y - 0.145
    for index in (0, 7):
        cut(cell, "mcon", centres[index], bottom)
        stage_metal(cell, "met1", centres[index], bottom, bases[0] + 0.3)

    # VGB and VGP down in met2, then out to the left edge
    for index, net, track in ((3, "VGB", 5.5), (4, "VGP", 3.5)):
        x = centres[index]
        cut(cell, "mcon", x, bottom)
        cut(cell, "via", x, bottom)
        stage_metal(cell, "met2", x, bottom + 0.16, track - 0.2, width=0.4)
        rect(cell, "met2", 0, track - 0.2, x + 0.2, track + 0.2)
        pad(net, 0, track - 0.4, STAGE_PAD, track + 0.4)

    # IB from the plate's left contact to the left edge
    rect(cell, "met1", 0.24, plate_middle - 0.16, contacts[0] + 0.145, plate_middle + 0.16)
    cut(cell, "via", 0.4, plate_middle)
    pad("IB", 0, plate_middle - 0.4, STAGE_PAD, plate_middle + 0.4)

    # ------------------------------------------------------------ n-taps on VDD
    for index, base in enumerate(bases):
        x0 = STAGE_NWELL[0] + 0.2 if index in (0, 3) else STAGE_XREF_X - 0.6
        kit.tap(cell, "n", x0, base, tap_x1, base + STAGE_TAP)
        rect(cell, "met1", x0, base - 0.15, tap_x1, base + STAGE_TAP + 0.15)
    rect(cell, "nwell", STAGE_NWELL[0], STAGE_NWELL[1], nwell_right, bases[3] + STAGE_TAP + 0.2)

    # ------------------------------------------------------------ pfet rows
    for pair in range(3):
        base, low, high, rail = bases[pair], lows[pair], highs[pair], rails[pair]
        reference = STAGE_XREF if pair == 1 else 0
        tail_x = tail_right - (reference + STAGE_TAIL[pair]) * pitch
        tail_count = reference + STAGE_TAIL[pair]
        bar_middles = []
        for y, up in ((low, True), (high, False)):
            tail_strips, tail_gates = stage_row(cell, tail_x, y, tail_count, STAGE_W, STAGE_L)
            outp_strips, outp_gates = stage_row(cell, outp_x, y, STAGE_OUTP, STAGE_W, STAGE_L)
            edge = y + STAGE_W if up else y
            bar = (edge + 0.2, edge + 0.7) if up else (edge - 0.7, edge - 0.2)
            outer = y if up else y + STAGE_W
            outer_bar = (outer - 0.7, outer - 0.2) if up else (outer + 0.2, outer + 0.7)
            tap_side = y - 1.15 if up else y + STAGE_W + 1.15
            rail_side = rail[0] + 0.1 if up else rail[1] - 0.1

            # gates: XREF under its IB rail, tail and XOUTP on one IBF bar
            # beside the n-tap, so that IBF faces VDD rather than the drains
            if reference:
                middle = stage_gate_bar(cell, tail_gates[:reference], STAGE_L, edge, bar)
                cut(cell, "mcon", tail_gates[0] + STAGE_L / 2, middle)
            shared = tail_gates[reference:] + outp_gates
            bar_middles.append(stage_gate_bar(cell, shared, STAGE_L, outer, outer_bar))

            # sources down to the n-tap, drains to the rail
            for strips in (tail_strips, outp_strips):
                for index, strip in enumerate(strips):
                    target = tap_side if index % 2 == 0 else rail_side
                    stage_metal(cell, "met1", strip, y + STAGE_W / 2, target)
        rect(cell, "psdm", tail_x - kit.SOURCE_DRAIN - 0.125, low - 0.125, outp_right + 0.125, high + STAGE_W + 0.125)

        # drain rails: IB over XREF, on to the plate, then TAIL and OUT
        rail_left = tail_x - kit.SOURCE_DRAIN
        if reference:
            rect(cell, "met1", contacts[1] - 0.3, rail[0], tail_x + pitch - 0.145 + 0.3, rail[1])
            rail_left = tail_x + reference * pitch - 0.145 - 0.115
        rect(cell, "met1", rail_left, rail[0], tail_right, rail[1])
        out_right = outn_right - outn_pitch + 0.03 if pair == 0 else outp_right
        rect(cell, "met1", outp_x - kit.SOURCE_DRAIN, rail[0], out_right, rail[1])

        # IBF pads in the gap between the rails
        rect(cell, "met1", gap_x - 0.3, bar_middles[0] - 0.16, gap_x + 0.3, bar_middles[1] + 0.16)
        for middle in bar_middles:
            cut(cell, "mcon", gap_x, middle)
        stage_vias(cell, gap_x, (rail[0] + rail[1]) / 2, columns=1, rows=2)

    # ------------------------------------------------------------ XOUTN
    outn_strips, outn_gates = stage_row(cell, outn_x, STAGE_OUTN_Y, STAGE_OUTN_N, STAGE_OUTN_W, STAGE_OUTN_L)
    gate_middle = stage_gate_bar(cell, outn_gates, STAGE_OUTN_L, STAGE_OUTN_Y,
                                 (STAGE_OUTN_Y - 0.7, STAGE_OUTN_Y - 0.2))
    for index, strip in enumerate(outn_strips):
        target = 0.5 if index % 2 == 0 else rails[0][0] + 0.1
        stage_metal(cell, "met1", strip, STAGE_OUTN_Y + STAGE_OUTN_W / 2, target)
    rect(cell, "nsdm", outn_x - kit.SOURCE_DRAIN - 0.125, STAGE_OUTN_Y - 0.125,
         outn_right + 0.125, STAGE_OUTN_Y + STAGE_OUTN_W + 0.125)

    # ------------------------------------------------------------ XRZ and D1
    d1_x = outn_right + 0.4
    rect(cell, "li", outn_gates[-1] + STAGE_OUTN_L, gate_middle - 0.17, d1_x + 0.165, gate_middle + 0.17)
    cut(cell, "mcon", d1_x, gate_middle)
    heads = stage_resistor(cell, rz_x, STAGE_RZ_Y, STAGE_RZ_W, STAGE_RZ_L)
    rect(cell, "met1", d1_x - 0.145, gate_middle - 0.145, rz_x, STAGE_RZ_Y + 0.3)
    cut(cell, "via", d1_x, gate_middle + 0.1)
    rect(cell, "met2", d1_x - 0.4, 0, d1_x + 0.4, gate_middle + 0.26)
    pad("D1", d1_x - 0.4, 0, d1_x + 0.4, STAGE_PAD)

    stage_vias(cell, rz_x, heads[1], columns=1, rows=3)
    rect(cell, "met2", rz_x - 0.5, heads[1] - 0.66, rz_x + 0.5, STAGE_TOP)
    pad("CZ", rz_x - 0.5, STAGE_TOP - STAGE_PAD, rz_x + 0.5, STAGE_TOP)

    # ------------------------------------------------------------ VSS taps
    kit.tap(cell, "p", 0.4, 0.2, column[1], 0.6)
    rect(cell, "met1", 0, 0.1, right, 0.7)
    kit.tap(cell, "p", column[0], 0.6, column[1], STAGE_TOP - 3.0, grow=0.1)
    vss_x = (column[0] + column[1]) / 2
    rect(cell, "met2", vss_x - 0.5, 0, vss_x + 0.5, STAGE_TOP)
    for index in range(17):
        stage_vias(cell, vss_x, 1.0 + 2 * index, columns=1)
    out_x = outp_x + 5.0
    vdd_top = outp_right - 5.0
    for x in [0.4, centres[-1], right - 0.4, kit.snap((out_x + vdd_top) / 2)] + across(STAGE_VSS_AT):
        cut(cell, "via", x, 0.4)
        pad("VSS", x - 0.4, 0, x + 0.4, STAGE_PAD)
    pad("VSS", vss_x - 0.5, 0, vss_x + 0.5, STAGE_PAD)
    pad("VSS", vss_x - 0.5, STAGE_TOP - STAGE_PAD, vss_x + 0.5, STAGE_TOP)

    # ------------------------------------------------------------ VDD straps
    top_tap = bases[3] + STAGE_TAP / 2
    rect(cell, "met1", 0, top_tap - 0.4, right, top_tap + 0.4)
    rect(cell, "met1", 0, bases[0] - 0.15, STAGE_NWELL[0] + 0.2, bases[0] + STAGE_TAP + 0.15)
    for x, y in ((0.4, bases[0] + STAGE_TAP / 2), (0.4, top_tap), (right - 0.4, top_tap)):
        cut(cell, "via", x, y)
        pad("VDD", x - 0.4, y - 0.45, x + 0.4, y + 0.45)
    for x in across(STAGE_VDD_AT) + [vdd_top]:
        reach = STAGE_TOP if x == vdd_top else top_tap + 0.3
        rect(cell, "met2", x - 0.5, 0, x + 0.5, reach)
        for base in bases:
            stage_vias(cell, x, base + STAGE_TAP / 2)
        pad("VDD", x - 0.5, 0, x + 0.5, STAGE_PAD)
    pad("VDD", vdd_top - 0.5, STAGE_TOP - STAGE_PAD, vdd_top + 0.5, STAGE_TOP)

    # ------------------------------------------------------------ TAIL, OUT and IBF straps
    for x in across(STAGE_TAIL_AT):
        rect(cell, "met2", x - 0.5, 0, x + 0.5, rails[2][1])
        for rail in rails:
            stage_vias(cell, x, (rail[0] + rail[1]) / 2, rows=2)
        pad("TAIL", x - 0.5, 0, x + 0.5, STAGE_PAD)

    rect(cell, "met2", out_x - 0.5, rails[0][0], out_x + 0.5, STAGE_TOP)
    for rail in rails:
        stage_vias(cell, out_x, (rail[0] + rail[1]) / 2, rows=2)
    pad("OUT", out_x - 0.5, STAGE_TOP - STAGE_PAD, out_x + 0.5, STAGE_TOP)

    rect(cell, "met2", gap_x - 0.4, (rails[0][0] + rails[0][1]) / 2 - 0.6, gap_x + 0.4, STAGE_TOP)
    rect(cell, "met2", 0, STAGE_TOP - STAGE_PAD, gap_x + 0.4, STAGE_TOP)
    pad("IBF", 0, STAGE_TOP - STAGE_PAD, STAGE_PAD, STAGE_TOP)
    pad("IBF", gap_x - 0.4, STAGE_TOP - STAGE_PAD, gap_x + 0.4, STAGE_TOP)
    return cell, pads


# ================================================================ filters
# ---------------------------------------------------------------- wells
# The block edge keeps the kit's 4.5 um from the deep n-well to any other
# n-well, so a neighbour's n-well may touch the block.
FILTER_BAND      = 4.50     # deep n-well to block edge
FILTER_DNW_IN    = 1.03     # deep n-well past a p-well hole
FILTER_DNW_OUT   = 0.40     # n-well ring past the deep n-well
FILTER_HOLE_W    = 72.10
FILTER_STRIP     = 2.00     # n-well between the two p-wells
FILTER_MARGIN    = 0.50     # hole edge to taps and diffusion

# ---------------------------------------------------------------- devices
FILTER_FINGER_W  = 5.0
FILTER_FINGER_L  = 1.0
FILTER_FINGERS   = 40       # per row
FILTER_TAP_H     = 0.41
FILTER_TAP_GAP   = 0.30     # tap to row diffusion
FILTER_BAR_GAP   = 0.87     # diffusion to diffusion across a gate bar
FILTER_PAIR      = 2 * (FILTER_TAP_GAP + FILTER_FINGER_W) + FILTER_BAR_GAP + FILTER_TAP_H
FILTER_UNIT_W    = 0.42
FILTER_UNIT_L    = 16.0
FILTER_UNIT_PITCH = 0.70
FILTER_STACK_GAP = 18.5     # stack gate edge to first row gate
FILTER_PAD       = 0.6      # port pad side on met2


# ---------------------------------------------------------------- helpers
def filter_row(cell, x, bottom, bar_y, tap_y):
    """Row of fingers with drains run to the gate bar and sources to the tap, both in li."""
    w, l = FILTER_FINGER_W, FILTER_FINGER_L
    strips, gates, extent = kit.fingers(cell, x, bottom, w, l, FILTER_FINGERS)
    up = bar_y > bottom
    for gate in gates:
        if up:
            rect(cell, "poly", gate, bottom + w, gate + l, bar_y)
        else:
            rect(cell, "poly", gate, bar_y, gate + l, bottom)
    for index, strip in enumerate(strips):
        if index % 2:
            y0, y1 = (extent[1] - 0.1, bar_y) if up else (bar_y, extent[0] + 0.1)
        else:
            y0, y1 = (tap_y, extent[0] + 0.1) if up else (extent[1] - 0.1, tap_y)
        rect(cell, "li", strip - 0.085, y0, strip + 0.085, y1)
    return strips, gates


def filter_bar(cell, strips, gates, y, metal_from, metal_to):
    """Gate bar joined to the drains: the diode connection of a replica row."""
    drains = strips[1::2]
    rect(cell, "poly", gates[0], y - 0.185, gates[-1] + FILTER_FINGER_L, y + 0.185)
    for x in drains:
        centred(cell, "licon", x, y, 0.17, 0.17)
        centred(cell, "mcon", x, y, 0.17, 0.17)
    rect(cell, "li", drains[0] - 0.085, y - 0.165, drains[-1] + 0.085, y + 0.165)
    rect(cell, "npc", drains[0] - 0.185, y - 0.185, drains[-1] + 0.185, y + 0.185)
    rect(cell, "met1", metal_from, y - 0.145, metal_to, y + 0.145)


def filter_stack(cell, x, tap_top, count, prefix, gate_to):
    """Series units of 0.42 um x 16 um under one gate sheet, and the settle switch.

    Unit 1 lies at the bottom with its source at the right, so with an even
    count the output also leaves at the right, where the switch sits beside
    the last unit. Gate contacts run along the sheet's lower edge and their
    met1 leaves towards gate_to.
    """
    length = FILTER_UNIT_L
    right = x + length + 0.14
    row = tap_top + 0.335
    bottoms = [tap_top + 0.65 + index * FILTER_UNIT_PITCH for index in range(count)]
    last = bottoms[-1]

    # units and their sheet
    rect(cell, "poly", x, tap_top + 0.2, x + length, last + FILTER_UNIT_W + 0.13)
    for bottom in bottoms:
        rect(cell, "diff", x - 0.29, bottom, x + length + 0.29, bottom + FILTER_UNIT_W)
        kit.licon_column(cell, x - 0.14, bottom, bottom + FILTER_UNIT_W)
        kit.licon_column(cell, right, bottom, bottom + FILTER_UNIT_W)

    # gate contacts
    contacts = [x + 0.4 + 0.5 * index for index in range(int((length - 1.5) / 0.5) + 1)]
    for cx in contacts:
        centred(cell, "licon", cx, row, 0.17, 0.17)
        centred(cell, "mcon", cx, row, 0.17, 0.17)
    rect(cell, "li", contacts[0] - 0.1, row - 0.165, contacts[-1] + 0.1, row + 0.165)
    rect(cell, "npc", contacts[0] - 0.185, row - 0.185, contacts[-1] + 0.185, row + 0.185)
    rect(cell, "met1", min(contacts[0] - 0.145, gate_to - 0.115), row - 0.145,
         max(contacts[-1] + 0.145, gate_to + 0.115), row + 0.145)

    # series joints, each labelled on a met1 pad
    for node in range(1, count):
        side = x - 0.14 if node % 2 else right
        low = bottoms[node - 1] + 0.21
        high = bottoms[node] + 0.21
        rect(cell, "li", side - 0.085, low, side + 0.085, high)
        middle = (low + high) / 2
        centred(cell, "mcon", side, middle, 0.17, 0.17)
        centred(cell, "met1", side, middle, 0.29, 0.29)
        kit.label(cell, "met1", f"{prefix}{node}", side, middle)

    # unit 1 source down to the tap
    rect(cell, "li", right - 0.085, tap_top - 0.2, right + 0.085, bottoms[0] + 0.21)

    # settle switch beside the last unit
    left = x + length + 0.6
    gate = left + 0.29
    drain, source, _ = kit.mos(cell, gate, last, FILTER_UNIT_W, 0.15)
    rect(cell, "li", right - 0.085, last + 0.045, drain + 0.085, last + 0.375)
    out = ((right + drain) / 2, last + 0.21)
    centred(cell, "mcon", *out, 0.17, 0.17)
    cut(cell, "via", *out)
    rect(cell, "li", source - 0.085, tap_top - 0.2, source + 0.085, last + 0.21)

    settle = (gate + 0.075, last + FILTER_UNIT_W + 0.29)
    rect(cell, "poly", gate, last + FILTER_UNIT_W, gate + 0.15, settle[1])
    kit.poly_contact(cell, *settle)
    centred(cell, "mcon", *settle, 0.17, 0.17)
    centred(cell, "met1", *settle, 0.29, 0.29)
    rect(cell, "lvtn", gate - 0.18, last - 0.18, gate + 0.33, last + FILTER_UNIT_W + 0.18)

    rect(cell, "nsdm", x - 0.415, bottoms[0] - 0.125, left + 0.855, last + FILTER_UNIT_W + 0.125)
    return {"row": row, "out": out, "settle": settle, "top": last + FILTER_UNIT_W}


def filter_pad(cell, pads, net, edge, where, reach, width, size):
    """Met2 from a block edge inwards to reach, with a pad of FILTER_PAD at the edge."""
    half = width / 2
    pad = FILTER_PAD
    if edge == "left":
        wire, box = (0, where - half, reach, where + half), (0, where - pad / 2, pad, where + pad / 2)
    elif edge == "right":
        wire = (reach, where - half, size[0], where + half)
        box = (size[0] - pad, where - pad / 2, size[0], where + pad / 2)
    elif edge == "bottom":
        wire, box = (where - half, 0, where + half, reach), (where - pad / 2, 0, where + pad / 2, pad)
    else:
        wire = (where - half, reach, where + half, size[1])
        box = (where - pad / 2, size[1] - pad, where + pad / 2, size[1])
    rect(cell, "met2", *wire)
    rect(cell, "met2", *box)
    pads.setdefault(net, []).append(box)


# ---------------------------------------------------------------- block
def filter_block(cell):
    """Draws the block with its lower-left corner at the origin; returns the pads."""
    pads = {}
    width = FILTER_HOLE_W
    height_p = 2 * FILTER_MARGIN + FILTER_TAP_H + 2 * FILTER_PAIR
    height_b = 2 * FILTER_MARGIN + FILTER_TAP_H + FILTER_TAP_GAP + FILTER_FINGER_W + FILTER_BAR_GAP / 2 + 0.185
    hole_x = FILTER_BAND + FILTER_DNW_IN
    hole_p = hole_x
    hole_b = hole_p + height_p + FILTER_STRIP
    top = hole_b + height_b
    size = (hole_x + width + hole_x, top + hole_x)

    # ------------------------------------------------------------ INP well
    stack_x = hole_x + 0.8
    rows_x = stack_x + FILTER_STACK_GAP
    tap_left = rows_x - 0.6
    tap_right = hole_x + width - FILTER_MARGIN
    inp_spine = tap_right - 0.3
    vgp_spine = stack_x + 17.5
    rows_end = rows_x + FILTER_FINGERS * (FILTER_FINGER_L + 0.29)

    taps, bars = [], []
    for pair in range(3):
        bottom = hole_p + FILTER_MARGIN + pair * FILTER_PAIR
        left = hole_x + FILTER_MARGIN if pair == 1 else tap_left
        kit.tap(cell, "p", left, bottom, tap_right, bottom + FILTER_TAP_H,
                metal=(tap_left + 0.1, tap_right))
        taps.append(bottom + FILTER_TAP_H / 2)
        if pair == 2:
            break
        up = bottom + FILTER_TAP_H + FILTER_TAP_GAP
        bar = up + FILTER_FINGER_W + FILTER_BAR_GAP / 2
        down = up + FILTER_FINGER_W + FILTER_BAR_GAP
        strips, gates = filter_row(cell, rows_x, up, bar, taps[-1])
        filter_row(cell, rows_x, down, bar, bottom + FILTER_PAIR + FILTER_TAP_H / 2)
        filter_bar(cell, strips, gates, bar, vgp_spine - 0.115, strips[-2] + 0.3)
        rect(cell, "nsdm", rows_x - 0.415, up - 0.125, rows_end + 0.125, down + FILTER_FINGER_W + 0.125)
        bars.append((bar, strips[-2]))
    rect(cell, "met1", inp_spine - 0.15, taps[0], inp_spine + 0.15, taps[2])
    rect(cell, "met1", vgp_spine - 0.115, bars[0][0] - 0.145, vgp_spine + 0.115, bars[1][0] + 0.145)

    stack_p = filter_stack(cell, stack_x, taps[1] + FILTER_TAP_H / 2, 12, "FP", vgp_spine)

    # INP to the left edge from the middle tap
    via_x = hole_x + 0.9
    centred(cell, "mcon", via_x, taps[1], 0.17, 0.17)
    cut(cell, "via", via_x, taps[1])
    filter_pad(cell, pads, "INP", "left", taps[1], via_x, 0.32, size)

    # VGP to the right edge from the lower bar
    bar, last_drain = bars[0]
    cut(cell, "via", last_drain, bar)
    filter_pad(cell, pads, "VGP", "right", bar, last_drain, 0.32, size)

    # INPF straight through the block
    inpf_x = stack_p["out"][0]
    filter_pad(cell, pads, "INPF", "bottom", inpf_x, stack_p["out"][1], 0.32, size)
    filter_pad(cell, pads, "INPF", "top", inpf_x, stack_p["out"][1], 0.32, size)

    # ------------------------------------------------------------ IB well
    tap_b = hole_b + FILTER_MARGIN
    tap_b_y = tap_b + FILTER_TAP_H / 2
    row_b_x = hole_x + 0.8
    stack_b_x = hole_x + 54.0
    vgb_spine = stack_b_x - 0.8
    kit.tap(cell, "p", hole_x + FILTER_MARGIN, tap_b, tap_right, tap_b + FILTER_TAP_H,
            metal=(hole_x + FILTER_MARGIN, vgb_spine - 0.4))
    up = tap_b + FILTER_TAP_H + FILTER_TAP_GAP
    bar_b = up + FILTER_FINGER_W + FILTER_BAR_GAP / 2
    strips, gates = filter_row(cell, row_b_x, up, bar_b, tap_b_y)
    vgb_via = stack_b_x + 17.8
    filter_bar(cell, strips, gates, bar_b, row_b_x, vgb_via + 0.16)
    rect(cell, "nsdm", row_b_x - 0.415, up - 0.125,
         row_b_x + FILTER_FINGERS * (FILTER_FINGER_L + 0.29) + 0.125, up + FILTER_FINGER_W + 0.125)

    stack_b = filter_stack(cell, stack_b_x, tap_b + FILTER_TAP_H, 6, "FB", vgb_spine)
    rect(cell, "met1", vgb_spine - 0.115, stack_b["row"] - 0.145, vgb_spine + 0.115, bar_b + 0.145)

    ib_x = vgb_spine - 0.6
    cut(cell, "via", ib_x, tap_b_y)
    filter_pad(cell, pads, "IB", "right", tap_b_y, ib_x, 0.32, size)
    cut(cell, "via", vgb_via, bar_b)
    filter_pad(cell, pads, "VGB", "right", bar_b, vgb_via, 0.32, size)

    ibf_x, ibf_y = stack_b["out"]
    filter_pad(cell, pads, "IBF", "right", ibf_y, ibf_x, 0.32, size)
    filter_pad(cell, pads, "IBF", "top", ibf_x, ibf_y, 0.32, size)

    # ------------------------------------------------------------ SETTLE
    # in met1 under INPF, then along the n-well strip between the wells
    strip_y = hole_p + height_p + FILTER_STRIP / 2
    settle_x, settle_y = stack_p["settle"]
    settle_b_x, settle_b_y = stack_b["settle"]
    entry_y = settle_y + 0.9
    entry_x = hole_x + 1.2
    rect(cell, "met1", settle_x - 0.115, settle_y, settle_x + 0.115, strip_y + 0.115)
    rect(cell, "met1", entry_x - 0.16, entry_y - 0.115, settle_x + 0.115, entry_y + 0.115)
    rect(cell, "met1", settle_x - 0.115, strip_y - 0.115, settle_b_x + 0.115, strip_y + 0.115)
    rect(cell, "met1", settle_b_x - 0.115, strip_y - 0.115, settle_b_x + 0.115, settle_b_y)
    cut(cell, "via", entry_x, entry_y)
    filter_pad(cell, pads, "SETTLE", "left", entry_y, entry_x, 0.32, size)

    # ------------------------------------------------------------ deep n-well and ring on VDD
    holes = [(hole_x, hole_p, hole_x + width, hole_p + height_p), (hole_x, hole_b, hole_x + width, top)]
    deep = (hole_x - FILTER_DNW_IN, hole_p - FILTER_DNW_IN, hole_x + width + FILTER_DNW_IN, top + FILTER_DNW_IN)
    rect(cell, "dnwell", *deep)
    outer = (deep[0] - FILTER_DNW_OUT, deep[1] - FILTER_DNW_OUT, deep[2] + FILTER_DNW_OUT, deep[3] + FILTER_DNW_OUT)
    rect(cell, "nwell", outer[0], outer[1], outer[2], hole_p)
    rect(cell, "nwell", outer[0], top, outer[2], outer[3])
    rect(cell, "nwell", outer[0], hole_p, hole_x, top)
    rect(cell, "nwell", hole_x + width, hole_p, outer[2], top)
    rect(cell, "nwell", hole_x, hole_p + height_p, hole_x + width, hole_b)

    inset = (FILTER_DNW_IN + FILTER_DNW_OUT - FILTER_TAP_H) / 2
    ring = (outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
    vdd = [ring[0] + FILTER_TAP_H / 2, ring[1] + FILTER_TAP_H / 2,
           ring[2] - FILTER_TAP_H / 2, ring[3] - FILTER_TAP_H / 2]
    filter_supply_ring(cell, "n", ring)

    # ------------------------------------------------------------ substrate ring on VSS
    edge = 1.6
    ground = (edge, edge, size[0] - edge, size[1] - edge)
    vss = [edge + FILTER_TAP_H / 2, edge + FILTER_TAP_H / 2,
           size[0] - edge - FILTER_TAP_H / 2, size[1] - edge - FILTER_TAP_H / 2]
    filter_supply_ring(cell, "p", ground)

    # ------------------------------------------------------------ supply pads
    supplies = {
        "left":   {"VDD": [hole_p + 3.0, hole_b + 3.5], "VSS": [hole_p + 8.0, hole_b + 5.5]},
        "right":  {"VDD": [hole_p + 15.0, hole_p + 22.0], "VSS": [hole_p + 3.0, hole_p + 18.0]},
        "bottom": {"VDD": [hole_x + 30.0, hole_x + 55.0], "VSS": [hole_x + 35.0, hole_x + 60.0]},
        "top":    {"VDD": [hole_x + 30.0, hole_x + 55.0], "VSS": [hole_x + 35.0, hole_x + 60.0]},
    }
    order = {"left": 0, "bottom": 1, "right": 2, "top": 3}
    for side, nets in supplies.items():
        for net, places in nets.items():
            line = (vdd if net == "VDD" else vss)[order[side]]
            for where in places:
                point = (line, where) if side in ("left", "right") else (where, line)
                cut(cell, "via", *point)
                filter_pad(cell, pads, net, side, where, line, 0.4, size)

    wells = {"pwell_INP": holes[0], "pwell_IB": holes[1], "deep_nwell": outer}
    return pads, size, wells


def filter_supply_ring(cell, kind, box):
    """Closed tap ring of FILTER_TAP_H with met1 over it."""
    x0, y0, x1, y1 = box
    h = FILTER_TAP_H
    kit.tap(cell, kind, x0, y0, x1, y0 + h, metal=(x0, x1))
    kit.tap(cell, kind, x0, y1 - h, x1, y1, metal=(x0, x1))
    kit.tap(cell, kind, x0, y0 + h, x0 + h, y1 - h, metal=(y0 + h, y1 - h))
    kit.tap(cell, kind, x1 - h, y0 + h, x1, y1 - h, metal=(y0 + h, y1 - h))


# ================================================================ capacitors
# INPF's 32 units to VSS on the left, above the filters. The Miller units sit
# above the output stage and 40 of IBF's 64 units to VDD above them, the
# other 24 above INPF's, joined across the channel. IBF climbs that channel
# on met4.
CAP_SIDE    = 25.0      # cap_mim_m3_1 w = l = 25
CAP_PITCH   = 26.5
CAP_METAL3  = 0.14      # bottom plate beyond capm (capm.3)
CAP_CHANNEL = 8.0
# group: (top plate, bottom plate, first column, first row, columns, rows)
CAP_GROUPS = [
    ("INPF", "VSS", 0, 0, 4, 8),
    ("CZ",   "OUT", 4, 0, 4, 2),
    ("IBF",  "VDD", 4, 2, 4, 10),
    ("IBF",  "VDD", 0, 8, 4, 6),
]
CAP_BRIDGE_ROWS = (8, 9, 10, 11)    # where both IBF groups face the channel


def cap_unit():
    """One 25 um MIM square with its top plate on met4 through a via3 grid."""
    cell = gdstk.Cell("pepcap_ota_cap")
    rect(cell, "capm", 0, 0, CAP_SIDE, CAP_SIDE)
    rect(cell, "met4", 0.5, 0.5, CAP_SIDE - 0.5, CAP_SIDE - 0.5)
    for i in range(12):
        for j in range(12):
            centred(cell, "via3", 1.5 + 2 * i, 1.5 + 2 * j, 0.2, 0.2)
    return cell


def cap_origin(x, y, column, row):
    shift = CAP_CHANNEL - (CAP_PITCH - CAP_SIDE) if column >= 4 else 0
    return x + column * CAP_PITCH + shift, y + row * CAP_PITCH


def draw_caps(cell, x, y):
    """Returns the first group's plate extents of each net: top on met4, bottom on met3."""
    unit = cap_unit()
    plates = {}
    for top, bottom, column, row, columns, rows in CAP_GROUPS:
        x0, y0 = cap_origin(x, y, column, row)
        x1, y1 = cap_origin(x, y, column + columns - 1, row + rows - 1)
        x1, y1 = x1 + CAP_SIDE, y1 + CAP_SIDE
        for i in range(columns):
            for j in range(rows):
                cell.add(gdstk.Reference(unit, cap_origin(x, y, column + i, row + j)))

        # bottom plate sheet, top plates joined by met4 bridges
        rect(cell, "met3", x0 - CAP_METAL3, y0 - CAP_METAL3, x1 + CAP_METAL3, y1 + CAP_METAL3)
        for i in range(columns):
            middle = cap_origin(x, y, column + i, row)[0] + CAP_SIDE / 2
            rect(cell, "met4", middle - 2, y0 + 0.5, middle + 2, y1 - 0.5)
        for j in range(rows):
            middle = cap_origin(x, y, column, row + j)[1] + CAP_SIDE / 2
            rect(cell, "met4", x0 + 0.5, middle - 2, x1 - 0.5, middle + 2)
        plates.setdefault(top, (x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5))
        plates.setdefault(bottom, (x0 - CAP_METAL3, y0 - CAP_METAL3, x1 + CAP_METAL3, y1 + CAP_METAL3))

    # IBF groups joined on both plates
    left = cap_origin(x, y, 3, 0)[0] + CAP_SIDE
    right = cap_origin(x, y, 4, 0)[0]
    for row in CAP_BRIDGE_ROWS:
        middle = cap_origin(x, y, 0, row)[1] + CAP_SIDE / 2
        rect(cell, "met4", left - 1.0, middle - 2, right + 1.0, middle + 2)
        rect(cell, "met3", left, middle - 4, right, middle + 4)
    return plates


# ================================================================ top
# The core at the bottom keeps INN away from the supplies and the output
# stage. The filters and the stage sit above it, the capacitors on top.
OTA_CHANNEL = 10.0      # core to the blocks above
OTA_GAP     = 8.0       # filters to stage
OTA_CAP_GAP = 8.0       # filters to capacitors
OTA_WIDE    = 0.8       # signal track width on met3
# channel tracks above the core, centre heights over its top edge
OTA_TRACK   = {"INPF": 1.1, "TAIL": 2.5, "D1": 3.9, "VDD": 5.9, "VSS": 8.1}
OTA_RAIL    = 1.6       # VDD and VSS rail width
# vertical met2 tracks between the filters and the stage, from the filters
OTA_COLUMN  = {"VGB": 1.5, "IBF": 3.0, "IB": 4.5, "VGP": 6.0}


def place(cell, local, pads, x, y):
    """Copies a block flat into cell, lower-left corner at (x, y); moves its pads."""
    (x0, y0), _ = local.bounding_box()
    dx, dy = kit.snap(x - x0), kit.snap(y - y0)
    for polygon in local.polygons:
        cell.add(polygon.copy().translate(dx, dy))
    for label in local.labels:
        moved = label.copy()
        moved.origin = (kit.snap(label.origin[0] + dx), kit.snap(label.origin[1] + dy))
        cell.add(moved)
    return {net: [(a + dx, b + dy, c + dx, d + dy) for a, b, c, d in boxes] for net, boxes in pads.items()}


def near(a, b):
    return abs(a - b) < 0.01


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def via2(cell, x, y, count=1):
    for index in range(count):
        cut(cell, "via2", x + (index - (count - 1) / 2) * 0.5, y)


def drop(cell, pad, y, count=1):
    """met2 from a block's edge pad to height y, with via2 onto the met3 there."""
    x, _ = middle(pad)
    half = max(0.3, (pad[2] - pad[0]) / 2)
    rect(cell, "met2", x - half, min(y - 0.3, pad[1]), x + half, max(y + 0.3, pad[3]))
    via2(cell, x, y, count)
    return x


def track(cell, y, x0, x1, width=OTA_WIDE, layer="met3"):
    rect(cell, layer, min(x0, x1) - 0.3, y - width / 2, max(x0, x1) + 0.3, y + width / 2)


def build():
    top = gdstk.Cell("pepcap_ota")

    # ------------------------------------------------------------ blocks
    local = gdstk.Cell("pepcap_ota_core")
    core = place(top, local, core_draw_local(local), 0, 0)
    (core_left, _), (core_right, _) = local.bounding_box()
    core_top = CORE_TOP
    upper = core_top + OTA_CHANNEL

    local = gdstk.Cell("pepcap_ota_filters")
    filters_pads, filters_size, _ = filter_block(local)
    filters = place(top, local, filters_pads, 0, upper)
    filters_right = filters_size[0]

    local, stage_pads = stage_local()
    stage_x = filters_right + OTA_GAP
    stage = place(top, local, stage_pads, stage_x, upper)
    (stage_left, stage_bottom), (stage_right, stage_height) = local.bounding_box()
    right = stage_x + stage_right - stage_left
    stage_top = upper + stage_height - stage_bottom
    filters_top = upper + filters_size[1]
    caps_y = max(filters_top, stage_top) + OTA_CAP_GAP
    plates = draw_caps(top, 0, caps_y)

    # ------------------------------------------------------------ channel above the core
    level = {net: core_top + offset for net, offset in OTA_TRACK.items()}
    for net in ("VDD", "VSS"):
        track(top, level[net], 0.3, right - 0.3, OTA_RAIL)
    for pad in filters["VDD"] + stage["VDD"]:
        if near(pad[1], upper):
            drop(top, pad, level["VDD"], 2)
    for pad in filters["VSS"] + stage["VSS"]:
        if near(pad[1], upper):
            drop(top, pad, level["VSS"], 2)
    for x in (0.0, core_right - core_left - 1.0):
        drop(top, (x, core_top - 1.0, x + 1.0, core_top), level["VSS"], 2)

    # INPF from the pair's gate bus to the filter's output
    start = drop(top, core["INPF"][0], level["INPF"])
    end = drop(top, [pad for pad in filters["INPF"] if near(pad[1], upper)][0], level["INPF"])
    track(top, level["INPF"], start, end)

    # TAIL from the tail's two drain pads to the pair
    tail = [drop(top, pad, level["TAIL"]) for pad in stage["TAIL"]]
    tail.append(drop(top, core["TAIL"][1], level["TAIL"]))
    track(top, level["TAIL"], min(tail), max(tail))

    # D1 from the mirror to the output nfet and Rz
    start = drop(top, core["D1"][0], level["D1"])
    end = drop(top, stage["D1"][0], level["D1"])
    track(top, level["D1"], start, end)

    # pair well tied to its tail
    well, tail_left = core["WELL"][0], core["TAIL"][0]
    rect(top, "met2", well[0], well[1], tail_left[2], well[3])

    # ------------------------------------------------------------ filters to stage
    for net, offset in OTA_COLUMN.items():
        x = filters_right + offset
        ends = []
        for pad in (filters[net][0], stage[net][0]):
            x_pad, y = middle(pad)
            via2(top, x_pad, y)
            track(top, y, x_pad, x, 0.6)
            via2(top, x, y)
            ends.append(y)
        rect(top, "met2", x - 0.3, min(ends) - 0.3, x + 0.3, max(ends) + 0.3)

    # ------------------------------------------------------------ capacitors
    # INPF climbs from the filter's top pad to its top plates on met4
    pad = [pad for pad in filters["INPF"] if near(pad[3], filters_top)][0]
    x = drop(top, pad, filters_top + 2.0)
    cut(top, "via3", x, filters_top + 2.0)
    rect(top, "met4", x - 0.5, filters_top + 1.5, x + 0.5, plates["INPF"][1] + 1.0)

    # INPF's bottom plates on VSS
    for pad in filters["VSS"]:
        if near(pad[3], filters_top):
            x = drop(top, pad, filters_top + 2.0, 2)
            rect(top, "met3", x - 0.6, filters_top + 1.5, x + 0.6, plates["VSS"][1] + 0.5)

    # Miller capacitor: OUT on the bottom plates, CZ through met4 to the tops
    pad = stage["OUT"][0]
    x = drop(top, pad, stage_top + 1.0, 2)
    rect(top, "met3", x - 0.6, stage_top + 0.5, x + 0.6, plates["OUT"][1] + 0.5)
    pad = stage["CZ"][0]
    x = drop(top, pad, stage_top + 1.0)
    cut(top, "via3", x, stage_top + 1.0)
    rect(top, "met4", x - 0.5, stage_top + 0.5, x + 0.5, plates["CZ"][1] + 1.0)

    # IBF from the stage's top track up the channel between the groups, into
    # the lowest row of its units, over a VDD plate. Over bare field the climb
    # would couple to the substrate, and every femtofarad from IBF to VSS
    # moves the tail's Vsg with the supply.
    x = plates["INPF"][2] + CAP_CHANNEL / 2 - 0.25
    y = middle([pad for pad in stage["IBF"] if near(pad[3], stage_top)][0])[1]
    via2(top, x, y)
    cut(top, "via3", x, y)
    y_plate = plates["IBF"][1] - 0.5 + CAP_SIDE / 2
    rect(top, "met4", x - 1.0, y - 0.5, x + 1.0, y_plate + 2.0)
    rect(top, "met4", x - 1.0, y_plate - 2.0, plates["IBF"][0] + 1.0, y_plate + 2.0)
    shield = (plates["INPF"][2] + 0.5 + 1.4, plates["CZ"][0] - 0.5 - 1.4)
    bridge = cap_origin(0, caps_y, 0, CAP_BRIDGE_ROWS[0])[1] + CAP_SIDE / 2
    rect(top, "met3", shield[0], y + 1.1, shield[1], bridge)

    # IBF's bottom plates on VDD, round the right-hand side
    pad = max(stage["VDD"], key=lambda box: (box[2], box[3]))
    x_side = plates["VDD"][2] + 2.0
    _, y = middle(pad)
    via2(top, middle(pad)[0], y)
    track(top, y, middle(pad)[0], x_side + 0.5, 0.8)
    rect(top, "met3", x_side, y - 0.4, x_side + 1.0, middle(plates["VDD"])[1] + 0.5)
    track(top, middle(plates["VDD"])[1], plates["VDD"][2] - 1.0, x_side + 0.5, 1.0)

    # ------------------------------------------------------------ ports and names
    kit.pin(top, "met2", "INN", *core["INN"][0])
    kit.pin(top, "met2", "INP", *filters["INP"][0])
    kit.pin(top, "met2", "SETTLE", *filters["SETTLE"][0])
    kit.pin(top, "met2", "IB", *stage["IB"][0])
    kit.pin(top, "met2", "OUT", *stage["OUT"][0])
    for net in ("VDD", "VSS"):
        y = level[net]
        kit.pin(top, "met3", net, 0.3, y - OTA_RAIL / 2, 2.3, y + OTA_RAIL / 2)
    y = level["TAIL"]
    kit.pin(top, "met3", "TAIL", min(tail) - 0.3, y - 0.4, min(tail) + 1.0, y + 0.4)
    kit.label(top, "met3", "INPF", middle(core["INPF"][0])[0] - 5.0, level["INPF"])
    kit.label(top, "met3", "D1", middle(core["D1"][0])[0] + 5.0, level["D1"])
    kit.label(top, "met4", "IBF", x, y_plate)
    return top


if __name__ == "__main__":
    kit.write(build(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/pepcap_ota.gds")
