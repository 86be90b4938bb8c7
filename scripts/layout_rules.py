#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py -- measures latch-up tie distance and wide-line space
# ==============================================================================
"""Measure two SG13G2 rules on a drawn GDS and print the worst figure of each.

LU.b: every part of an N+ area outside an NWell lies within 20 um of a
substrate tie (a contacted P+ area outside an NWell). Wide-line space: the
space beside a line wider than a threshold, over a parallel run longer than a
threshold, on Metal1 to Metal5 and TopMetal2.
"""
import argparse
import math
import pathlib
import sys

import gdstk
import numpy as np

# SG13G2 layer map (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B = 20.0
STEP = 0.25
REACH = 10

# (rule, layers, width above, run above, least space)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_layers(path, cell_name=None):
    """Flat polygons of one cell, keyed by (layer, datatype)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from error
    if cell_name is None:
        top = library.top_level()
        if len(top) != 1:
            raise LayoutError(f"{path}: expected one top cell, found {len(top)}")
        cell = top[0]
    else:
        matches = [cell for cell in library.cells if cell.name == cell_name]
        if not matches:
            raise LayoutError(f"{path}: no cell {cell_name}")
        cell = matches[0]
    layers = {}
    for polygon in cell.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return cell.name, layers


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def difference(a, b):
    if not a:
        return []
    return gdstk.boolean(a, b, "not") if b else merged(a)


def intersection(a, b):
    return gdstk.boolean(a, b, "and") if a and b else []


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def edges_of(polygons):
    """Segments (x0, y0, x1, y1) of every polygon, holes included."""
    segments = [np.hstack([p.points, np.roll(p.points, -1, axis=0)]) for p in polygons]
    return np.vstack(segments) if segments else np.zeros((0, 4))


def point_segment_distance(points, segments, chunk=2048):
    """Least distance from each point to any segment."""
    best = np.full(len(points), np.inf)
    a = segments[:, :2]
    d = segments[:, 2:] - a
    length2 = np.maximum((d ** 2).sum(axis=1), 1e-18)
    for start in range(0, len(points), chunk):
        p = points[start:start + chunk, None, :]
        t = np.clip(((p - a) * d).sum(axis=2) / length2, 0.0, 1.0)
        nearest = a + t[..., None] * d
        best[start:start + chunk] = np.sqrt(((p - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def sample_points(polygon, step=STEP):
    """Vertices and grid points inside a polygon."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = np.arange(x0, x1 + step / 2, step)
    ys = np.arange(y0, y1 + step / 2, step)
    grid = np.array([(x, y) for x in xs for y in ys])
    inside = np.array(gdstk.inside(grid, [polygon]), dtype=bool) if len(grid) else []
    return np.vstack([polygon.points, grid[inside]]) if np.any(inside) else polygon.points


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup(layers):
    """Largest distance (um) from any part of an N+ area outside NWell to a tie."""
    activ = layers.get(ACTIV, [])
    nwell = layers.get(NWELL, [])
    p_plus = layers.get(PSD, []) + layers.get(NSD_BLOCK, [])
    n_areas = difference(difference(activ, p_plus), nwell)
    if not n_areas:
        return None
    contacts = layers.get(CONT, [])
    p_areas = difference(intersection(activ, layers.get(PSD, [])), nwell)
    ties = [area for area in p_areas if contacts and intersection([area], contacts)]
    if not ties:
        return math.inf
    tie_edges = edges_of(ties)
    worst = 0.0
    for area in n_areas:
        distance = point_segment_distance(sample_points(area), tie_edges)
        worst = max(worst, float(distance.max()))
    return worst


# ------------------------------------------------------------------------------
# Wide-line space
# ------------------------------------------------------------------------------

def wide_parts(polygons, width):
    """Parts of a layer at least width wide (an opening by half the width)."""
    half = width / 2 - 1e-4
    core = gdstk.offset(polygons, -half, join="miter")
    return gdstk.offset(core, half, join="miter") if core else []


def facing_edges(polygons):
    """Manhattan edges split by orientation, with their outward side.

    Returns (position, low, high, outward sign) arrays for vertical and
    horizontal edges. Polygons come out of gdstk.boolean counter-clockwise."""
    vertical, horizontal = [], []
    for polygon in polygons:
        points = polygon.points
        sign = 1.0 if polygon.area() >= 0 and _ccw(points) else -1.0
        for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
            if abs(x0 - x1) < 1e-9 and abs(y0 - y1) > 1e-9:
                # counter-clockwise: edges going down face left (-x)
                outward = -sign if y1 < y0 else sign
                vertical.append((x0, min(y0, y1), max(y0, y1), outward))
            elif abs(y0 - y1) < 1e-9 and abs(x0 - x1) > 1e-9:
                outward = sign if x1 < x0 else -sign
                horizontal.append((y0, min(x0, x1), max(x0, x1), outward))
    return np.array(vertical).reshape(-1, 4), np.array(horizontal).reshape(-1, 4)


def _ccw(points):
    x, y = points[:, 0], points[:, 1]
    return (x * np.roll(y, -1) - np.roll(x, -1) * y).sum() > 0


def least_space(wide, metal, run, reach, chunk=512):
    """Least gap between an edge of a wide part and a facing metal edge whose
    parallel run is longer than run, looking no further than reach."""
    best = math.inf
    for wide_edges, metal_edges in zip(facing_edges(wide), facing_edges(metal)):
        if not len(wide_edges) or not len(metal_edges):
            continue
        for start in range(0, len(wide_edges), chunk):
            w = wide_edges[start:start + chunk, None, :]
            m = metal_edges[None, :, :]
            gap = (m[..., 0] - w[..., 0]) * w[..., 3]
            overlap = np.minimum(w[..., 2], m[..., 2]) - np.maximum(w[..., 1], m[..., 1])
            facing = (m[..., 3] == -w[..., 3]) & (gap > 1e-6) & (gap < reach)
            hits = gap[facing & (overlap > run + 1e-6)]
            if hits.size:
                best = min(best, float(hits.min()))
    return best


def wide_spacing(layers):
    """Per rule: least space found (inf where none is near, None where no line
    is wide enough), with the rule's figures."""
    results = []
    for rule, names, width, run, space in WIDE_RULES:
        found = None
        for name in names:
            metal = merged(layers.get(METALS[name], []))
            if not metal:
                continue
            wide = wide_parts(metal, width)
            if wide:
                gap = least_space(wide, metal, run, reach=REACH * space)
                found = gap if found is None else min(found, gap)
        results.append((rule, ", ".join(names), width, run, space, found))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(path, cell_name=None):
    name, layers = read_layers(path, cell_name)
    if not layers:
        raise LayoutError(f"{path}: cell {name} holds no shapes")
    return name, latchup(layers), wide_spacing(layers)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        name, lu_b, spacing = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    misses = 0
    print(f"layout_rules: {args.gds}, cell {name}")
    if lu_b is None:
        print("LU.b    no N+ area outside NWell")
    else:
        met = lu_b <= LU_B
        misses += not met
        print(f"LU.b    worst N+ to tie distance   {lu_b:8.2f} um   limit {LU_B:.2f} um   "
              f"{'met' if met else 'MISSED'}")
    for rule, names, width, run, space, found in spacing:
        if found is None:
            text = "no wide line"
            met = True
        elif math.isinf(found):
            text = f"none within {REACH * space:.1f} um"
            met = True
        else:
            text = f"{found:8.3f} um"
            met = found >= space - 1e-6
        misses += not met
        print(f"{rule:7s} least space beside wide   {text}   limit {space:.2f} um   "
              f"{'met' if met else 'MISSED'}   ({names}, width >= {width} um, run > {run} um)")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
