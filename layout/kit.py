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


def pin(cell, metal, name, x0, y0, x1, y1):
    """Draws a port: metal, its pin shape and a label at the centre."""
    rect(cell, metal, x0, y0, x1, y1)
    rect(cell, metal + "_pin", x0, y0, x1, y1)
    number, datatype = LAYERS[metal + "_label"]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=datatype))


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
