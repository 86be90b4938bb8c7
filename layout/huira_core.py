#!/usr/bin/env python3
# ==============================================================================
# huira_core.py -- draws the Brokaw core of huira
# ==============================================================================
import argparse
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import core_arrays  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KLAYOUT_PATH = PDK / "libs.tech/klayout"
GRID = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {level: (layer, 25) for level, (layer, _) in METAL.items()}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------
# (name, PCell, w, l, drain, gate, source, body); body None is the substrate
MIRROR = [
    ("DM1",   "pmosHV", 16, 10,   "VL",   "VL",  "VL",  "VL"),
    ("M10a",  "pmosHV", 16, 10,   "N1",   "N2",  "VL",  "VL"),
    ("M11a",  "pmosHV", 16, 10,   "M11",  "N2",  "VL",  "VL"),
    ("M11b",  "pmosHV", 16, 10,   "N2",   "N2",  "M11", "VL"),
    ("M10b",  "pmosHV", 16, 10,   "N1",   "N2",  "VL",  "VL"),
    ("DM2",   "pmosHV", 16, 10,   "VL",   "VL",  "VL",  "VL"),
    ("M16",   "pmosHV", 4,  2.5,  "VBG",  "N2",  "VL",  "VL"),
    ("M17",   "pmosHV", 2,  5,    "NB",   "N2",  "VL",  "VL"),
]
FOLLOWER = [
    ("M14",   "nmosHV", 4,  2,    "VL",   "N1",  "X",   None),
    ("M19",   "nmosHV", 2,  8,    "X",    "NB",  "VSS", None),
    ("M18",   "nmosHV", 2,  8,    "NB",   "NB",  "VSS", None),
    ("M15",   "pmosHV", 10, 2,    "VSS",  "X",   "VBG", "VBG"),
]
# the collector clamps are read from the core netlist (lines XD...)
CELL = ROOT / "cells/huira_core.sp"
MODELS = {"sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV",
          "sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV"}

# channel tracks, bottom to top
TRACKS = ["VSS", "VL", "N1", "N2", "NB", "VB", "VE", "E11", "VBG", "VBGS"]
PORTS = ["VL", "VBG", "VBGS", "N2", "VE", "N1", "VSS"]
PROBES = ["VB", "E11"]

HBT_PITCH = (6.7, 7.11)
HBT_SIDE = 16
RES_PITCH = 5.0
RES_X0 = 40.0
RES_DUMMIES = 2
CAP_SIDE = 36


def clamps(cell=CELL):
    """Clamp devices of the core netlist in the group format above."""
    devices = []
    for line in cell.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XD"):
            continue
        name, drain, gate, source, body, model = fields[:6]
        if model not in MODELS:
            raise SystemExit(f"{cell}: clamp {name} is a {model}, which the layout cannot draw")
        params = dict(field.split("=", 1) for field in fields[6:])
        kind = MODELS[model]
        if kind.startswith("nmos"):
            if body != "VSS":
                raise SystemExit(f"{cell}: clamp {name} needs its body on VSS")
            body = None
        size = lambda key: float(params[key].rstrip("u"))
        devices.append((name, kind, size("w"), size("l"), drain, gate, source, body))
    if not devices:
        raise SystemExit(f"{cell}: no clamp (XD...) found")
    return devices


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

def pcell(name, build, **params):
    """Generate one SG13_dev PCell into build/pcells and return its flat cell."""
    text = " ".join(f"{key}={value}" for key, value in params.items())
    label = name + "_" + "_".join(str(value).replace(".", "p") for value in params.values())
    out = build / "pcells" / f"{label}.gds"
    if not out.exists():
        out.parent.mkdir(parents=True, exist_ok=True)
        command = ["klayout", "-zz", "-r", str(ROOT / "layout/pcell.py"),
                   "-rd", f"name={name}", "-rd", f"params={text}",
                   "-rd", f"cell={label}", "-rd", f"out={out}"]
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        subprocess.run(command, check=True, env=env, stdout=subprocess.DEVNULL)
    return gdstk.read_gds(str(out))[label]


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library("huira")
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.added = set()

    def use(self, cell):
        for each in [cell] + cell.dependencies(True):
            if each.name not in self.added:
                self.library.add(each)
                self.added.add(each.name)
        return cell

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(self.use(cell), (snap(x), snap(y))))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def wire(self, level, x0, y0, x1, y1, width):
        """Straight horizontal or vertical wire on a metal level."""
        half = width / 2
        if y0 == y1:
            self.box(METAL[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.box(METAL[level], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    def via(self, low, high, x, y, pad=0.4):
        """Via stack from metal level low to high, with square pads."""
        for level in range(low, high + 1):
            size = 1.64 if level == 6 else (1.0 if high == 6 and level == 5 else pad)
            self.box(METAL[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(low, high):
            half = 0.21 if level == 5 else 0.095
            self.box(VIA[level], x - half, y - half, x + half, y + half)

    def label(self, text, level, x, y):
        layer, kind = TEXT[level]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=kind))

    def contacts(self, x0, y0, x1, y1, pitch=0.36):
        """Contact row or array centred in a box."""
        size = 0.16
        columns = max(1, int((x1 - x0 - size) // pitch) + 1)
        rows = max(1, int((y1 - y0 - size) // pitch) + 1)
        left = (x0 + x1 - (columns - 1) * pitch) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch) / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = left + column * pitch, bottom + row * pitch
                self.box(CONT, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def tap(self, x0, y0, x1, y1, well):
        """Substrate tie (well None) or well tie strip with Metal1 on top."""
        self.box(ACTIV, x0, y0, x1, y1)
        if well is None:
            self.box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.contacts(x0 + 0.1, y0 + 0.05, x1 - 0.1, y1 - 0.05)
        self.box(METAL1, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

class Channel:
    """Metal4 tracks, one a net, that every group reaches with a vertical wire."""

    def __init__(self, drawing, y0, pitch=3.0, width=1.0):
        self.drawing = drawing
        self.y = {net: y0 + index * pitch for index, net in enumerate(TRACKS)}
        self.width = width
        self.span = {}

    def top(self):
        return max(self.y.values()) + self.width

    def reach(self, net, x, y, level):
        """Vertical wire on Metal3 (from below) or Metal5 (from above) to a track."""
        track = self.y[net]
        self.drawing.wire(level, x, y, x, track, 0.8)
        low, high = (3, 4) if level == 3 else (4, 5)
        self.drawing.via(low, high, x, track, pad=0.8)
        low_x, high_x = self.span.get(net, (x, x))
        self.span[net] = (min(low_x, x), max(high_x, x))

    def draw(self):
        for net, (x0, x1) in self.span.items():
            self.drawing.wire(4, x0, self.y[net], x1, self.y[net], self.width)
        for net in PORTS + PROBES:
            x0, _ = self.span[net]
            self.drawing.label(net, 4, x0, self.y[net])


# ------------------------------------------------------------------------------
# HBT array
# ------------------------------------------------------------------------------

def hbt_array(drawing, channel, x0, y0):
    """Q10 and Q11 units in common centroid, with a ring of dummies and a tie ring."""
    kit = gdstk.read_gds(str(KIT_CELLS))
    unit = kit["npn13G2"]
    px, py = HBT_PITCH
    side = HBT_SIDE + 2
    centre = lambda column, row: (x0 + column * px, y0 + row * py)

    # Rows alternate ABBA so that both devices share one centroid; the right
    # half of each row holds the other device.
    pattern = ["Q10" if (row % 4) in (0, 3) else "Q11" for row in range(HBT_SIDE)]
    collector = {"Q10": "N1", "Q11": "N2"}
    emitter = {"Q10": "VE", "Q11": "E11"}

    # units and dummies
    for column in range(side):
        for row in range(side):
            x, y = centre(column, row)
            drawing.place(unit, x, y)
            if column in (0, side - 1) or row in (0, side - 1):
                drawing.box(METAL1, x - 0.35, y - 1.26, x + 0.35, y + 1.25)
                if column == 0:
                    drawing.box(METAL1, x - px / 2 - 1.5, y - 0.2, x, y + 0.2)
                elif column == side - 1:
                    drawing.box(METAL1, x, y - 0.2, x + px / 2 + 1.5, y + 0.2)
                elif row == 0:
                    drawing.box(METAL1, x - 0.2, y - py / 2 - 1.5, x + 0.2, y)
                else:
                    drawing.box(METAL1, x - 0.2, y, x + 0.2, y + py / 2 + 1.5)
                continue
            # collector jog up, base jog down, both onto Metal2 row lines
            drawing.box(METAL1, x + 0.9, y + 1.01, x + 1.6, y + 1.25)
            drawing.box(METAL1, x + 1.3, y + 1.01, x + 1.6, y + 2.25)
            drawing.via(1, 2, x + 1.45, y + 2.0, pad=0.3)
            drawing.box(METAL1, x - 1.6, y - 1.26, x - 0.9, y - 1.02)
            drawing.box(METAL1, x - 1.6, y - 2.5, x - 1.3, y - 1.02)
            drawing.via(1, 2, x - 1.45, y - 2.25, pad=0.3)

    # The kit cell's substrate ring has no contacts. Contact both ring sides at
    # every column boundary and strap them to the tie ring, so that every
    # collector sits within a few microns of a real tie.
    bottom_edge = centre(0, 0)[1] - py / 2 - 1.5
    top_edge = centre(0, side - 1)[1] + py / 2 + 1.5
    for boundary in range(side + 1):
        xb = centre(boundary, 0)[0] - px / 2
        sides = [offset for offset, column in ((-0.45, boundary - 1), (0.45, boundary))
                 if 0 <= column < side]
        for offset in sides:
            for row in range(side):
                _, y = centre(0, row)
                drawing.contacts(xb + offset - 0.1, y - 3.0, xb + offset + 0.1, y + 3.45, pitch=0.72)
        left = xb - 0.65 if boundary > 0 else xb + 0.25
        right = xb + 0.65 if boundary < side else xb - 0.25
        drawing.box(METAL1, left, bottom_edge, right, top_edge)

    # row lines on Metal2: collector, emitter per half row, base per row
    half = HBT_SIDE // 2
    halves = [(1, half), (half + 1, HBT_SIDE)]
    for row in range(1, HBT_SIDE + 1):
        _, y = centre(0, row)
        left = centre(1, row)[0] - 1.6
        right = centre(HBT_SIDE, row)[0] + 1.6
        drawing.box(METAL[2], left, y - 2.4, right, y - 2.1)
        for first, last in halves:
            a, b = centre(first, row)[0], centre(last, row)[0]
            drawing.box(METAL[2], a - 1.0, y + 1.85, b + 1.7, y + 2.15)
            drawing.box(METAL[2], a - 0.925, y - 0.2, b + 0.925, y + 0.2)

    # Vertical Metal3 buses in the middle gaps of each half. Buses and row lines
    # are kept narrow where they cross, because N2 sees every crossing.
    top_y = centre(0, side - 1)[1] + py / 2 + 3.0
    for side_index, (first, last) in enumerate(halves):
        gap = lambda column: centre(column, 0)[0] + px / 2
        buses = {"N1": gap(first + 2) - 1.0, "N2": gap(first + 2) + 1.0,
                 "VB": gap(first + 3),
                 "VE": gap(first + 4) - 1.0, "E11": gap(first + 4) + 1.0}
        bottom = centre(0, 1)[1] - 2.25
        for net, x in buses.items():
            drawing.wire(3, x, bottom, x, top_y, 0.4)
            channel.reach(net, x, top_y, 3)
        for row in range(1, HBT_SIDE + 1):
            _, y = centre(0, row)
            device = pattern[row - 1]
            if side_index == 1:
                device = "Q11" if device == "Q10" else "Q10"
            drawing.via(2, 3, buses[collector[device]], y + 2.0, pad=0.4)
            drawing.via(2, 3, buses[emitter[device]], y, pad=0.4)
            drawing.via(2, 3, buses["VB"], y - 2.25, pad=0.4)

    # substrate tie ring just outside the dummies
    lx = centre(0, 0)[0] - px / 2 - 1.5
    rx = centre(side - 1, 0)[0] + px / 2 + 1.5
    by = centre(0, 0)[1] - py / 2 - 1.5
    ty = centre(0, side - 1)[1] + py / 2 + 1.5
    ring(drawing, lx, by, rx, ty)
    vss_x = centre(side // 2, 0)[0] + px / 2
    drawing.via(1, 3, vss_x, ty, pad=0.6)
    drawing.wire(3, vss_x, ty, vss_x, top_y, 0.8)
    channel.reach("VSS", vss_x, top_y, 3)
    return rx + 1.0, ty + 1.0


def ring(drawing, x0, y0, x1, y1, width=0.8):
    """Substrate tie ring centred on the rectangle given."""
    half = width / 2
    drawing.tap(x0 - half, y0 - half, x1 + half, y0 + half, None)
    drawing.tap(x0 - half, y1 - half, x1 + half, y1 + half, None)
    drawing.tap(x0 - half, y0 + half, x0 + half, y1 - half, None)
    drawing.tap(x1 - half, y0 + half, x1 + half, y1 - half, None)
    drawing.box(METAL1, x0 - half, y0 - half, x0 + half, y1 + half)
    drawing.box(METAL1, x1 - half, y0 - half, x1 + half, y1 + half)


# ------------------------------------------------------------------------------
# MOS groups
# ------------------------------------------------------------------------------

def mos_group(drawing, channel, build, devices, x0, y0, spacing=2.0):
    """One row of MOS units with a gate head each, Metal2 lines below for the
    drains and sources, above for the gates and ties, and Metal3 risers."""
    cells = [pcell(kind, build, w=f"{w:g}u", l=f"{l:g}u", ng="1") for _, kind, w, l, *_ in devices]
    bottoms = sorted({net for *_, drain, gate, source, body in devices for net in (drain, source)})
    gates = sorted({gate for *_, drain, gate, source, body in devices if gate != source})
    bodies = []
    for *_, body in devices:
        if body not in bodies:
            bodies.append(body)
    ties = [body if body is not None else "VSS" for body in bodies]

    pitch = 1.2
    ground = y0
    line_y = {("bottom", net): ground + index * pitch for index, net in enumerate(bottoms)}
    device_bottom = ground + len(bottoms) * pitch + 1.0
    height = max(w for _, _, w, *_ in devices)
    head = device_bottom + height
    for index, net in enumerate(gates):
        line_y[("gate", net)] = head + 1.2 + index * 1.0
    tie_base = head + 1.2 + len(gates) * 1.0 + 0.3
    for index, net in enumerate(dict.fromkeys(ties)):
        line_y[("tie", net)] = tie_base + index * 1.6

    nets = {net for _, net in line_y}
    global_nets = sorted(net for net in nets if net in TRACKS)
    risers = {net: x0 + 0.6 + index * 1.6 for index, net in enumerate(global_nets)}
    local = sorted(net for net in nets if net not in TRACKS
                   and sum(1 for kind, name in line_y if name == net) > 1)
    for index, net in enumerate(local):
        risers[net] = x0 + 0.6 + (len(global_nets) + index) * 1.6
    x = x0 + 0.6 + len(risers) * 1.6 + 1.0

    points = {}
    runs = []
    for (name, kind, w, l, drain, gate, source, body), cell in zip(devices, cells):
        if runs and runs[-1][0] != body:
            x += 3.0
        left = x + 0.8
        bottom = head - w
        drawing.place(cell, left, bottom)
        length = float(l)
        activ = length + 0.68

        # gate head
        drawing.box(GATPOLY, left + 0.34, head, left + 0.34 + length, head + 0.8)
        drawing.contacts(left + 0.44, head + 0.35, left + 0.24 + length, head + 0.65)
        drawing.box(METAL1, left + 0.34, head + 0.33, left + 0.34 + length, head + 0.67)
        centre = left + 0.34 + length / 2
        if gate == source:
            drawing.box(METAL1, left, head - 0.2, left + 0.5, head + 0.67)
        else:
            drawing.box(METAL1, centre - 0.15, head + 0.5, centre + 0.15, line_y[("gate", gate)])
            drawing.via(1, 2, centre, line_y[("gate", gate)], pad=0.3)
            points.setdefault(("gate", gate), []).append(centre)

        # drain and source strips down to their lines
        for strip, net in ((left + 0.15, source), (left + activ - 0.15, drain)):
            target = line_y[("bottom", net)]
            drawing.box(METAL1, strip - 0.15, target, strip + 0.15, bottom + 0.3)
            drawing.via(1, 2, strip, target, pad=0.3)
            points.setdefault(("bottom", net), []).append(strip)

        if runs and runs[-1][0] == body:
            runs[-1][2] = left + activ
        else:
            runs.append([body, left, left + activ, kind])
        x = left + activ + spacing

    # wells and tie strips
    for body, left, right, kind in runs:
        net = body if body is not None else "VSS"
        tie_y = line_y[("tie", net)]
        drawing.tap(left, tie_y - 0.25, right, tie_y + 0.25, body)
        for tx in (left + 0.4, (left + right) / 2, right - 0.4):
            drawing.via(1, 2, tx, tie_y, pad=0.3)
            points.setdefault(("tie", net), []).append(tx)
        if body is not None:
            drawing.box(NWELL, left - 0.9, device_bottom - 0.9, right + 0.9, tie_y + 0.9)
            if kind.endswith("HV"):
                drawing.box(THICKOX, left - 0.9, device_bottom - 0.9, right + 0.9, tie_y + 0.9)
        else:
            if any(device[1].endswith("HV") for device in devices if device[7] is None):
                drawing.box(THICKOX, left - 0.9, device_bottom - 0.9, right + 0.9, head + 1.0)

    for key in line_y:
        if key[1] in risers:
            points.setdefault(key, []).append(risers[key[1]])
    spans = {key: (min(xs), max(xs)) for key, xs in points.items()}
    for key, y in line_y.items():
        drawing.wire(2, spans[key][0], y, spans[key][1], y, 0.5)
    for net, rx in risers.items():
        ys = [y for (kind, name), y in line_y.items() if name == net]
        if net in TRACKS:
            channel.reach(net, rx, min(ys), 3)
        else:
            drawing.wire(3, rx, min(ys), rx, max(ys), 0.6)
        for y in ys:
            drawing.via(2, 3, rx, y, pad=0.5)
    return x, line_y, spans


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

def resistor_order():
    """Units of every string spread evenly over the array, each string in order."""
    total = sum(count for *_, count in core_arrays.STRINGS)
    places = []
    for rank, (name, start, stop, count) in enumerate(core_arrays.STRINGS):
        for index in range(count):
            places.append(((index + 0.5) * total / count, rank, name, index))
    places.sort()
    return [(name, index) for _, _, name, index in places]


def resistor_plan():
    """Pad nets of every slot, the Metal3 jumper levels of both edges and the
    pads that drop straight to the channel."""
    strings = {name: (start, stop, count) for name, start, stop, count in core_arrays.STRINGS}
    order = [("dummy", 0)] * RES_DUMMIES + resistor_order() + [("dummy", 0)] * RES_DUMMIES

    # pad nets by serpentine: even units rise, odd units fall
    pads = []
    for slot, (name, index) in enumerate(order):
        x = slot * RES_PITCH
        if name == "dummy":
            pads.append((x, "VSS", "VSS"))
            continue
        start, stop, count = strings[name]
        node = lambda k: start if k == 0 else (stop if k == count else f"{name}_{k}")
        low, high = node(index), node(index + 1)
        pads.append((x, low, high) if index % 2 == 0 else (x, high, low))

    plan = {}
    for edge, side in (("bottom", 1), ("top", 2)):
        groups, external = {}, []
        for pad in pads:
            if pad[side] in TRACKS:
                external.append((pad[0], pad[side]))
            else:
                groups.setdefault(pad[side], []).append(pad[0] + 1.75)
        levels = []
        for low, high, net in sorted((min(xs), max(xs), net) for net, xs in groups.items()):
            for level in levels:
                if all(high + 1.2 < a or low - 1.2 > b for a, b, _ in level):
                    level.append((low, high, net))
                    break
            else:
                levels.append([(low, high, net)])
        plan[edge] = (groups, levels, external)
    return len(order), plan


def resistor_array(drawing, channel, build, x0, y0):
    """R11, R10, RDT and RDB as one interleaved row of rhigh units."""
    unit = pcell("rhigh", build, w="3.5u", l="46u", b="0")
    slots, plan = resistor_plan()
    length = 46.0
    for edge, (groups, levels, external) in plan.items():
        pad_y = y0 - 0.28 if edge == "bottom" else y0 + length + 0.28
        for depth, level in enumerate(levels):
            offset = 1.2 + depth * 1.2
            y = y0 - offset if edge == "bottom" else y0 + length + offset
            for low, high, net in level:
                drawing.wire(3, x0 + low, y, x0 + high, y, 0.5)
                for x in groups[net]:
                    drawing.via(1, 2, x0 + x, pad_y, pad=0.3)
                    drawing.wire(2, x0 + x, pad_y, x0 + x, y, 0.3)
                    drawing.via(2, 3, x0 + x, y, pad=0.4)

        # Pads on a channel net drop on Metal5, from the bottom edge at the
        # unit's centre and from the top edge 1.25 um to its right, so that
        # the two drops of one unit never meet.
        for x, net in external:
            drawing.via(1, 5, x0 + x + 1.75, pad_y, pad=0.4)
            drop = x0 + x + (1.75 if edge == "bottom" else 3.0)
            if edge == "top":
                drawing.wire(5, x0 + x + 1.75, pad_y, drop, pad_y, 0.8)
            channel.reach(net, drop, pad_y, 5)
    for slot in range(slots):
        drawing.place(unit, x0 + slot * RES_PITCH, y0)


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------

def capacitor(drawing, channel, build, x0, y0):
    """XC1, top plate (TopMetal1) to N1 and bottom plate (Metal5) to VSS."""
    cell = pcell("cmim", build, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    drawing.place(cell, x0, y0)
    top = y0 + CAP_SIDE
    strap = x0 + CAP_SIDE / 2
    drawing.box(METAL[6], strap - 1.0, top - 2.0, strap + 1.0, channel.y["N1"] + 1.0)
    drawing.via(5, 6, strap, channel.y["N1"])
    drawing.via(4, 5, strap, channel.y["N1"], pad=0.8)
    channel.span["N1"] = (min(channel.span["N1"][0], strap), max(channel.span["N1"][1], strap))
    bottom = x0 + 2.0
    drawing.box(METAL[5], bottom - 0.6, top, bottom + 0.6, channel.y["VSS"])
    drawing.via(4, 5, bottom, channel.y["VSS"], pad=0.8)
    channel.span["VSS"] = (min(channel.span["VSS"][0], bottom), max(channel.span["VSS"][1], bottom))
    return x0 + CAP_SIDE


# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------

def build_core(build):
    drawing = Drawing("huira_core")
    channel = Channel(drawing, 142.0)

    hbt_right, _ = hbt_array(drawing, channel, 10.0, 10.0)
    x, _, _ = mos_group(drawing, channel, build, clamps(), hbt_right + 6.0, 116.0)
    x, _, _ = mos_group(drawing, channel, build, MIRROR, x + 6.0, 96.0)
    x, lines, spans = mos_group(drawing, channel, build, FOLLOWER, x + 6.0, 104.0)
    drawing.label("X", 2, sum(spans[("bottom", "X")]) / 2, lines[("bottom", "X")])

    # The top plate strap lands on the N1 track between two resistor drops.
    strap = x + 8.0 + CAP_SIDE / 2
    strap += (RES_X0 + 4.5 - strap) % RES_PITCH
    capacitor(drawing, channel, build, strap - CAP_SIDE / 2, 96.0)

    _, plan = resistor_plan()
    depth = len(plan["bottom"][1])
    resistor_array(drawing, channel, build, RES_X0, channel.top() + 1.2 * depth + 4.0)
    channel.draw()
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the huira Brokaw core.")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/gds/huira_core.gds")
    args = parser.parse_args(argv)
    build = args.out.resolve().parent.parent
    drawing = build_core(build)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(args.out))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{args.out}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
