# -----------------------------------------------------------------------------
# kit.py    SKY130 layers and GDS output for the layout scripts
# -----------------------------------------------------------------------------
import os

import gdstk

# ---------------------------------------------------------------- layers
# (layer, datatype) from the kit's libs.tech/klayout/tech/sky130A.map
LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "pwelliso_label": (44, 5),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "li":      (67, 20),
    "li_label": (67, 5),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via":     (68, 44),
    "met2":    (69, 20),
    "met2_pin": (69, 16),
    "met2_label": (69, 5),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "met3_pin": (70, 16),
    "met3_label": (70, 5),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "met4_pin": (71, 16),
    "met4_label": (71, 5),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "met5_pin": (72, 16),
    "met5_label": (72, 5),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
    "hvtp":    (78, 44),
    "hvi":     (75, 20),
    "rpm":     (86, 20),
    "polyres": (66, 13),
    "boundary": (235, 4),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """Adds a rectangle on a named layer, corners snapped to the manufacturing grid."""
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def label(cell, metal, name, x, y):
    """Names the net under (x, y) on a metal, without making it a port."""
    number, datatype = LAYERS[metal + "_label"]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=datatype))


def pin(cell, metal, name, x0, y0, x1, y1):
    """Draws a port: metal, its pin shape and a label at the centre."""
    rect(cell, metal, x0, y0, x1, y1)
    rect(cell, metal + "_pin", x0, y0, x1, y1)
    label(cell, metal, name, (x0 + x1) / 2, (y0 + y1) / 2)


# ---------------------------------------------------------------- contacts
# Cut sizes and the pads around them follow the kit's minimum enclosures, with
# each pad grown to its layer's minimum area.
CUTS = {
    # cut: (size, lower layer, lower pad, upper layer, upper pad)
    "licon": (0.17, None, None, "li", (0.33, 0.17)),
    "mcon":  (0.17, "li", (0.17, 0.33), "met1", (0.29, 0.29)),
    "via":   (0.15, "met1", (0.32, 0.32), "met2", (0.32, 0.32)),
    "via2":  (0.20, "met2", (0.37, 0.37), "met3", (0.49, 0.49)),
    "via3":  (0.20, "met3", (0.49, 0.49), "met4", (0.49, 0.49)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
STACK_CUT = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def centred(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut(cell, name, x, y, pads=True):
    """One contact cut centred at (x, y), with its pads."""
    size, lower, lower_pad, upper, upper_pad = CUTS[name]
    centred(cell, name, x, y, size, size)
    if pads:
        if lower:
            centred(cell, lower, x, y, *lower_pad)
        centred(cell, upper, x, y, *upper_pad)


def stack(cell, x, y, bottom, top):
    """Cuts and pads from metal bottom up to metal top at one point."""
    for layer in STACK[STACK.index(bottom):STACK.index(top)]:
        cut(cell, STACK_CUT[layer], x, y)


def poly_contact(cell, x, y):
    """Licon on a poly pad, li over it, and the nitride opening the kit asks for."""
    rect(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    cut(cell, "licon", x, y)
    centred(cell, "npc", x, y, 0.37, 0.37)


def contact_column(cell, cut_layer, metal, x, y0, y1, spacing, margin, half, end):
    """Cuts up a strip from y0 to y1 under one metal line; returns the line's y extent."""
    pitch = 0.17 + spacing
    count = max(1, int((y1 - y0 - 2 * margin + spacing) // pitch))
    span = count * pitch - spacing
    first = (y0 + y1) / 2 - span / 2
    for index in range(count):
        bottom = first + index * pitch
        rect(cell, cut_layer, x - 0.085, bottom, x + 0.085, bottom + 0.17)
    rect(cell, metal, x - half, first - end, x + half, first + span + end)
    return first - end, first + span + end


def licon_column(cell, x, y0, y1):
    """Licons up a diffusion strip from y0 to y1 with li over them."""
    return contact_column(cell, "licon", "li", x, y0, y1, 0.17, 0.04, 0.085, 0.08)


def mcon_column(cell, x, y0, y1):
    """Mcons up an li strip from y0 to y1 under a 0.23 um met1 line."""
    return contact_column(cell, "mcon", "met1", x, y0, y1, 0.19, 0.06, 0.115, 0.06)


# ---------------------------------------------------------------- transistors
SOURCE_DRAIN = 0.29     # diffusion beyond the gate, as ad/as in the schematics


def mos(cell, x, y, w, l, endcap=0.13):
    """Single-finger MOS, gate's lower-left corner at (x, y), poly running up.

    Draws diffusion, the gate and the contacted source and drain; implants,
    wells and threshold layers are drawn by the caller over whole rows. Returns
    the x centres of the source (left) and drain (right) li strips, and their
    common y extent.
    """
    rect(cell, "diff", x - SOURCE_DRAIN, y, x + l + SOURCE_DRAIN, y + w)
    rect(cell, "poly", x, y - endcap, x + l, y + w + endcap)
    left = x - 0.055 - 0.085
    right = x + l + 0.055 + 0.085
    licon_column(cell, left, y, y + w)
    extent = licon_column(cell, right, y, y + w)
    return left, right, extent


def fingers(cell, x, y, w, l, count, endcap=0.13):
    """Row of gates on one diffusion, every strip between them contacted in li.

    The first gate's lower-left corner is at (x, y), poly running up. Returns
    the x centres of the count + 1 strips, left to right, the gates' left
    edges and the strips' common li y extent.
    """
    pitch = l + SOURCE_DRAIN
    rect(cell, "diff", x - SOURCE_DRAIN, y, x + count * pitch, y + w)
    gates = [x + index * pitch for index in range(count)]
    for gate in gates:
        rect(cell, "poly", gate, y - endcap, gate + l, y + w + endcap)
    strips = [x - SOURCE_DRAIN / 2 + index * pitch for index in range(count + 1)]
    for strip in strips:
        extent = licon_column(cell, strip, y, y + w)
    return strips, gates, extent


def tap(cell, kind, x0, y0, x1, y1, metal=True, margin=0.0, grow=0.03):
    """Tap strip with a licon every 0.5 um along its long side.

    metal is the span (low, high) along the strip that a met1 rail covers,
    with mcons under it: True covers the whole strip and None draws no met1.
    margin keeps the licons that far inside the strip's ends, and grow is the
    rail's overhang across the strip.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    vertical = (y1 - y0) > (x1 - x0)
    low, high = (y0, y1) if vertical else (x0, x1)
    across = (x0 + x1) / 2 if vertical else (y0 + y1) / 2
    if metal is True:
        metal = (low, high)
    first, last = low + margin, high - margin
    count = int((last - first - 0.24 - 0.17) // 0.5) + 1
    start = (first + last) / 2 - (count - 1) * 0.25
    for index in range(count):
        along = start + index * 0.5
        point = (across, along) if vertical else (along, across)
        centred(cell, "licon", *point, 0.17, 0.17)
        if metal and metal[0] + 0.2 <= along <= metal[1] - 0.2:
            centred(cell, "mcon", *point, 0.17, 0.17)
    if metal and vertical:
        rect(cell, "met1", x0 - grow, metal[0], x1 + grow, metal[1])
    elif metal:
        rect(cell, "met1", metal[0], y0 - grow, metal[1], y1 + grow)


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
