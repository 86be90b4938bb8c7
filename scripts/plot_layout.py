#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py -- draws a GDS top cell to a PNG
# ==============================================================================
import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn order, bottom first: (layer, datatype, colour, alpha)
LAYERS = [
    ((31, 0), "#d9c27a", 0.35),   # NWell
    ((1, 0), "#3a9a3a", 0.55),    # Activ
    ((5, 0), "#c03030", 0.6),     # GatPoly
    ((128, 0), "#8a5a2a", 0.5),   # PolyRes
    ((8, 0), "#3060c0", 0.35),    # Metal1
    ((10, 0), "#a040a0", 0.35),   # Metal2
    ((30, 0), "#20a0a0", 0.35),   # Metal3
    ((50, 0), "#d08020", 0.45),   # Metal4
    ((67, 0), "#707070", 0.35),   # Metal5
    ((36, 0), "#e0e040", 0.5),    # MIM
    ((126, 0), "#904020", 0.3),   # TopMetal1
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a GDS top cell.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args(argv)

    library = gdstk.read_gds(str(args.gds))
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"{args.gds}: expected one top cell, found {len(top)}")
    cell = top[0]
    polygons = {}
    for polygon in cell.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 10.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6))
    for key, colour, alpha in LAYERS:
        if key in polygons:
            axes.add_collection(PolyCollection(polygons[key], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    for label in cell.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=6, color="black")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=args.dpi)
    return 0


if __name__ == "__main__":
    sys.exit(main())
