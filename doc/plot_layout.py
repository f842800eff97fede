#!/usr/bin/env python3
"""Draw doc/ring_layout.png, the tdc_ring layout by layer, from the GDS that layout/ring.py writes."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# layer, name, colour, opacity; drawn in this order
LAYERS = [((31, 0), "NWell", "#e8d870", 0.35),
          ((1, 0), "Activ", "#2e9b3a", 0.55),
          ((5, 0), "GatPoly", "#c8202a", 0.8),
          ((8, 0), "Metal1", "#2f5fd0", 0.35),
          ((10, 0), "Metal2", "#14a6a6", 0.55),
          ((30, 0), "Metal3", "#f08a1c", 0.6),
          ((50, 0), "Metal4", "#8a3fd1", 0.45),
          ((67, 0), "Metal5", "#d1307f", 0.5)]


def main(gds="build/layout/tdc_ring.gds", output="doc/ring_layout.png"):
    cell = next(cell for cell in gdstk.read_gds(gds).cells if cell.name == "tdc_ring")
    figure, axes = plt.subplots(figsize=(7.5, 6.4), dpi=100)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    # ports less than 1 um apart share one note
    notes = []
    for label in sorted(cell.labels, key=lambda label: label.origin[1]):
        x, y = label.origin
        if y < y0 + 1:
            axes.annotate(label.text, (x, y0), xytext=(0, -2), textcoords="offset points", ha="center", va="top", fontsize=6)
        elif notes and y - notes[-1][2] < 1:
            notes[-1][0] += " " + label.text
        else:
            notes.append([label.text, x, y])
    for text, x, y in notes:
        axes.annotate(text, (x, y), xytext=(3, 0), textcoords="offset points", va="center", fontsize=6, backgroundcolor="white")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0 - 1.5, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"tdc_ring, {x1 - x0:.1f} um x {y1 - y0:.1f} um: stages 0 1 3 2 above the phase buffers", fontsize=9)
    figure.legend(handles=[Patch(color=colour, alpha=min(1, alpha + 0.2), label=name) for _, name, colour, alpha in LAYERS],
                  loc="lower center", ncol=len(LAYERS), frameon=False, fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
