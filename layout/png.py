# -----------------------------------------------------------------------------
# png.py    Layout picture of a drawn block from its GDS
# -----------------------------------------------------------------------------
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                         # noqa: E402
from matplotlib.collections import PolyCollection      # noqa: E402
from matplotlib.patches import Patch                    # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS                                  # noqa: E402

# ---------------------------------------------------------------- layers shown
# bottom to top, so the upper metals are drawn last
SHOWN = [
    ("nwell", "#c8e6c9", 0.5),
    ("diff",  "#2e7d32", 0.8),
    ("poly",  "#c62828", 0.8),
    ("li",    "#8e24aa", 0.5),
    ("met1",  "#1565c0", 0.45),
    ("met2",  "#ef6c00", 0.45),
    ("met3",  "#6d4c41", 0.35),
    ("capm",  "#fdd835", 0.6),
    ("met4",  "#00897b", 0.55),
    ("met5",  "#546e7a", 0.4),
]


def draw(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    by_layer = {}
    for polygon in flat.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(7.5, 6.0), dpi=100)
    handles = []
    for name, colour, alpha in SHOWN:
        shapes = by_layer.get(LAYERS[name], [])
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    if not handles:
        raise SystemExit(f"{gds}: none of the shown layers is drawn")

    (x0, y0), (x1, y1) = flat.bounding_box()
    margin = 0.03 * max(x1 - x0, y1 - y0)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, drawn by layout/png.py from the GDS of make layout", fontsize=10)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/png.py BLOCK.gds BLOCK.png")
    draw(sys.argv[1], sys.argv[2])
