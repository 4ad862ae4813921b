#!/usr/bin/env python3
"""Draws the differential DAC (cell cdac) and the reference decoupling array (cell decap) on SG13G2.

The unit capacitors of both sides and the bridges sit in one common-centroid array inside a ring
of dummy units. Each row carries one side's top plate on a TopMetal1 strap, and two TopMetal2 spines
beside the centre column join the rows of each side. The bottom plates reach their drivers on
Metal4 tracks that run under the plates of their row, below a Metal5 ground grid in the gaps.
"""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# devices, one band of the driver column a list: (name, type, w, l, ng, drain, gate, source)
# n bodies are on VSS, p bodies on VDD
def plain(bit, side, wp, wn, ngp=1, ngn=1):
    pin = ("DP" if side == "p" else "DN") + str(bit)
    bottom = f"bottom{bit}_{side}"
    return [(f"drive{bit}_{side}_n", "n", wn, 0.13, ngn, bottom, pin, "VSS"),
            (f"drive{bit}_{side}_p", "p", wp, 0.13, ngp, bottom, pin, "VREF")]


def attenuating(bit, side, wp, wn, wf):
    pin = ("DP" if side == "p" else "DN") + str(bit)
    bottom = f"bottom{bit}_{side}"
    ref = f"ref{bit}_{side}"
    source = "INP" if side == "p" else "INN"
    return [(f"drive{bit}_{side}_n", "n", wn, 0.13, 1, bottom, pin, "VSS"),
            (f"follow{bit}_{side}", "n", wf, 0.13, 1, bottom, "BOOST" + side.upper(), source),
            (f"drive{bit}_{side}_p", "p", wp, 0.13, 1, bottom, pin, ref),
            (f"gate{bit}_{side}", "p", wp, 0.13, 1, ref, "ref_off", "VREF")]


def side_bands(side):
    return [plain(9, side, 12, 4, 4, 2),
            plain(8, side, 6, 2, 2),
            attenuating(7, side, 6, 1, 2),
            attenuating(6, side, 3, 0.5, 1),
            plain(5, side, 0.8, 0.3),
            plain(4, side, 0.5, 0.3),
            plain(3, side, 0.5, 0.3),
            plain(2, side, 0.5, 0.3),
            plain(1, side, 0.5, 0.3),
            plain(0, side, 0.5, 0.3),
            [(f"reset_{side}", "p", 0.5, 0.13, 1, f"lsb_{side}", "clock_bar", "VREF")]]


CLOCKS_P = [
    [("reset_inv_n", "n", 0.3, 0.13, 1, "clock_bar", "CLK", "VSS"),
     ("reset_inv_p", "p", 0.6, 0.13, 1, "clock_bar", "CLK", "VDD")],
    [("late_inv_n", "n", 0.15, 0.13, 1, "clock_late", "clock_bar", "VSS"),
     ("late_load_n", "n", 1.0, 1.0, 1, "VSS", "clock_late", "VSS"),
     ("late_inv_p", "p", 0.3, 0.13, 1, "clock_late", "clock_bar", "VDD"),
     ("late_load_p", "p", 1.0, 1.0, 1, "VDD", "clock_late", "VDD")],
    # the join of the floating bottom plates of bits 7 and 6; its gate signals and the N plates
    # of the two bits cross from the other side
    [("short_off_n", "n", 0.9, 0.13, 1, "short_off", "short_on", "VSS"),
     ("short_off_p", "p", 1.8, 0.13, 1, "short_off", "short_on", "VDD")],
    [("join7_n", "n", 6.0, 0.13, 3, "bottom7_n", "short_on", "bottom7_p"),
     ("join7_p", "p", 12.0, 0.13, 3, "bottom7_n", "short_off", "bottom7_p")],
    [("join6_n", "n", 3.0, 0.13, 3, "bottom6_n", "short_on", "bottom6_p"),
     ("join6_p", "p", 6.0, 0.13, 3, "bottom6_n", "short_off", "bottom6_p")],
]
CLOCKS_N = [
    [("ref_nor_n1", "n", 0.6, 0.13, 1, "ref_off", "DP7", "VSS"),
     ("ref_nor_n2", "n", 0.6, 0.13, 1, "ref_off", "DN7", "VSS"),
     ("ref_nor_p1", "p", 2.4, 0.13, 1, "ref_nor_a", "DP7", "VDD"),
     ("ref_nor_p2", "p", 2.4, 0.13, 1, "ref_off", "DN7", "ref_nor_a")],
    [("track_nand_n1", "n", 1.2, 0.13, 1, "track_bar", "CLK", "track_nand_a"),
     ("track_nand_n2", "n", 1.2, 0.13, 1, "track_nand_a", "clock_late", "VSS"),
     ("track_nand_p1", "p", 1.2, 0.13, 1, "track_bar", "CLK", "VDD"),
     ("track_nand_p2", "p", 1.2, 0.13, 1, "track_bar", "clock_late", "VDD")],
    [("track_inv_n", "n", 1.2, 0.13, 1, "track", "track_bar", "VSS"),
     ("track_inv_p", "p", 2.4, 0.13, 1, "track", "track_bar", "VDD")],
    # the join of the floating bottom plates of bits 7 and 6, from the end of the track to
    # decision 3
    [("short_on_n1", "n", 0.9, 0.13, 1, "short_on", "CLK", "VSS"),
     ("short_on_n2", "n", 0.9, 0.13, 1, "short_on", "track", "VSS"),
     ("short_on_n3", "n", 1.8, 0.13, 1, "short_on", "DP7", "VSS"),
     ("short_on_n4", "n", 1.8, 0.13, 1, "short_on", "DN7", "VSS"),
     ("short_on_p1", "p", 9.6, 0.13, 2, "short_on_x", "CLK", "VDD"),
     ("short_on_p2", "p", 9.6, 0.13, 2, "short_on_y", "track", "short_on_x"),
     ("short_on_p3", "p", 9.6, 0.13, 2, "short_on_z", "DP7", "short_on_y"),
     ("short_on_p4", "p", 9.6, 0.13, 2, "short_on", "DN7", "short_on_z")],
]

# joined plates: (P net, N net), the N net crosses to the join
BALANCED = [("bottom7_p", "bottom7_n"), ("bottom6_p", "bottom6_n")]

# capacitor array
UNIT = 3.41
# Each side's bridge is sized for its own LSB node: the N node's drop islands end next to
# TOPP straps of the outer P rows, which takes part of its step to the other plate.
BRIDGE = {"p": 4.28, "n": 4.48}
TRIM = 2.1
DECAP_UNIT = 24.5
PITCH = 6.0
COLUMNS = 19
ROWS_P = [1, 3, 4, 6]
ROWS_N = [0, 2, 5, 7]
ROWS = 8

# Outer rows of a side hold bits 9 to 5, the inner rows bit 9, the singles and the LSB array.
# B is the bridge, S a spare slot (no capacitor), T the termination, X the trim capacitor
# from TOPP to ground (a spare slot on the N side), digits are bits.
OUTER = "8789868795978689878"
INNER_A = ["2", "1", "B"] + ["9"] * 6 + ["4"] + ["9"] * 6 + ["S", "0", "2"]
PARTNER = {"2": "2", "1": "1", "0": "T", "B": "S", "S": "S", "9": "9", "4": "3", "8": "8",
           "7": "7", "6": "6", "5": "5"}
INNER_B = [PARTNER[INNER_A[COLUMNS - 1 - c]] for c in range(COLUMNS)]
INNER_B[COLUMNS - 3] = "X"
LSB_ITEMS = "210T"
LSB_GAP = {2: 1.5, 3: 2.5, 4: 4.5, 5: 5.5}

# layers
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
          "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
          "m3_label": (30, 25), "m5_label": (67, 25), "tm1_label": (126, 25),
          "tm2_label": (134, 25)}

# routing
LEVEL = 0.6
LINE = 0.3
TRACK = 0.3
TRACK_PITCH = 0.55
SHIELD = 0.6
GAP_SHIELD = 0.9
GUARD = 1.2
STRAP = 2.0
SPINE = 2.0


def snap(value):
    return round(value / 0.005) * 0.005


def dbox(x0, y0, x1, y1):
    return pya.Box(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)).to_itype(0.001))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def via(self, layer, x, y):
        self.square(layer, x, y, 0.19)

    def m2_line(self, x0, x1, y):
        self.box("m2", x0, y - LINE / 2, x1, y + LINE / 2)


def shapes_of(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return [polygon.bbox() for polygon in region.merged().each()]


# driver column

def band_nets(band):
    gates, terminals = [], []
    for _, kind, _, _, _, drain, gate, source in band:
        if gate not in gates:
            gates.append(gate)
        for net in (drain, source):
            if net not in terminals:
                terminals.append(net)
    for kind, body in (("n", "VSS"), ("p", "VDD")):
        if any(device[1] == kind for device in band) and body not in terminals:
            terminals.append(body)
    return gates, terminals


def draw_column(draw, bands):
    """Stacks the bands upwards from y = 0; each terminal reaches its track on a Metal2 line."""
    layout = draw.layout
    dbu = layout.dbu
    lines = []
    y = 0.0
    for band in bands:
        gates, terminals = band_nets(band)
        devices = []
        for name, kind, w, l, ng, drain, gate, source in band:
            cell = draw.pcell("nmos" if kind == "n" else "pmos",
                              {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
            active = cell.bbox_per_layer(layout.layer(*LAYERS["activ"])).to_dtype(dbu)
            devices.append((kind, cell, active, drain, gate, source))
        depth = max(active.height() for _, _, active, _, _, _ in devices)
        top = y + depth + LEVEL + LEVEL * len(terminals)
        gate_level = {net: top + 1.0 + LEVEL * k for k, net in enumerate(gates)}
        terminal_level = {net: top - depth - LEVEL * (k + 1) for k, net in enumerate(terminals)}
        vias = {}

        # ground tie
        if any(device[0] == "n" for device in devices):
            tie_y = terminal_level["VSS"]
            draw.box("activ", 0.1, tie_y - 0.3, 0.7, tie_y + 0.3)
            draw.box("psd", 0.05, tie_y - 0.35, 0.75, tie_y + 0.35)
            draw.square("cont", 0.4, tie_y, 0.16)
            draw.box("m1", 0.2, tie_y - 0.2, 0.6, tie_y + 0.2)
            draw.via("via1", 0.4, tie_y)
            vias.setdefault(("t", "VSS"), []).append(0.4)

        # transistors, n first, then p in one well
        x = 1.4
        well_start = None
        for kind, cell, active, drain, gate, source in sorted(devices, key=lambda d: d[0]):
            if kind == "p" and well_start is None:
                x += 0.5
                well_start = x - 0.6
            dx = x - active.left
            dy = top - active.top
            draw.place(cell, dx, dy)
            fingers = sorted(shapes_of(layout, cell, "poly"), key=lambda b: b.left)
            fingers = [b.to_dtype(dbu).moved(pya.DVector(dx, dy)) for b in fingers]
            strips = sorted(shapes_of(layout, cell, "m1"), key=lambda b: b.left)
            strips = [b.to_dtype(dbu).moved(pya.DVector(dx, dy)) for b in strips]

            # gate bar, contact and riser
            for finger in fingers:
                draw.box("poly", finger.left, top - 0.01, finger.right, top + 0.2)
            middle = (fingers[0].left + fingers[-1].right) / 2
            draw.box("poly", min(fingers[0].left, middle - 0.15), top + 0.18,
                     max(fingers[-1].right, middle + 0.15), top + 0.48)
            draw.square("cont", middle, top + 0.33, 0.16)
            draw.box("m1", middle - 0.25, top + 0.2, middle + 0.25, top + 0.46)
            level = gate_level[gate]
            draw.box("m1", middle - 0.13, top + 0.2, middle + 0.13, level + 0.145)
            draw.via("via1", middle, level)
            vias.setdefault(("g", gate), []).append(middle)

            # source and drain risers
            for k, strip in enumerate(strips):
                net = source if k % 2 == 0 else drain
                level = terminal_level[net]
                centre = strip.center().x
                draw.box("m1", strip.left, level - 0.145, strip.right, strip.bottom + 0.01)
                draw.box("m1", centre - 0.11, level - 0.145, centre + 0.11, level + 0.145)
                draw.via("via1", centre, level)
                vias.setdefault(("t", net), []).append(centre)
            x += active.width() + 1.0

        # well tie
        if well_start is not None:
            tie_y = terminal_level["VDD"]
            x += -0.2
            draw.box("activ", x, tie_y - 0.3, x + 0.6, tie_y + 0.3)
            draw.square("cont", x + 0.3, tie_y, 0.16)
            draw.box("m1", x + 0.1, tie_y - 0.2, x + 0.5, tie_y + 0.2)
            draw.via("via1", x + 0.3, tie_y)
            vias.setdefault(("t", "VDD"), []).append(x + 0.3)
            draw.box("nwell", well_start, min(terminal_level.values()) - 0.6, x + 1.1, top + 0.7)
            x += 1.1

        # lines to the channel
        for (kind, net), xs in vias.items():
            level = gate_level[net] if kind == "g" else terminal_level[net]
            lines.append((net, min(xs) - 0.2, level))
        y = max(gate_level.values()) + 0.45 + 0.6
    return lines, y


def split_bands(bands):
    """Two stacks of about equal height, the first bands in the outer one."""
    def height(band):
        gates, terminals = band_nets(band)
        depth = max(max(w / ng, 0.3) for _, _, w, _, ng, _, _, _ in band)
        return depth + LEVEL * (len(terminals) + len(gates)) + 2.65

    total = sum(height(band) for band in bands)
    outer, filled = [], 0.0
    for band in bands:
        if filled + height(band) / 2 > total / 2:
            break
        outer.append(band)
        filled += height(band)
    return outer, bands[len(outer):]


def column_width(bands):
    width = 0.0
    layout = pya.Layout()
    for band in bands:
        x = 1.4
        kinds = [device[1] for device in band]
        for _, kind, w, l, ng, _, _, _ in sorted(band, key=lambda d: d[1]):
            cell = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                      {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
            x += cell.dbbox_per_layer(layout.layer(1, 0)).width() + 1.0
        if "p" in kinds:
            x += 0.5 + 0.9
        width = max(width, x)
    return width


# capacitor array

def array_items():
    """Slot contents per (row, column): (item, side)."""
    slots = {}
    for rows, side in ((ROWS_P, "p"), (ROWS_N, "n")):
        patterns = [list(OUTER), INNER_A, INNER_B, list(OUTER)]
        for row, pattern in zip(rows, patterns):
            if side == "n":
                pattern = pattern[::-1]
            for column, item in enumerate(pattern):
                slots[(row, column)] = (item, side)
    return slots


def slot_nets(item, side):
    """Top net, bottom net, size; None for a spare slot."""
    top = "TOPP" if side == "p" else "TOPN"
    lsb = f"lsb_{side}"
    if item == "S":
        return None
    if item == "B":
        return top, lsb, BRIDGE[side]
    if item == "T":
        return lsb, "VSS", UNIT
    if item == "X":
        return (top, "VSS", TRIM) if side == "p" else None
    if item in "210":
        return lsb, f"bottom{item}_{side}", UNIT
    return top, f"bottom{item}_{side}", UNIT


def draw_array(draw, row_track_sink):
    slots = array_items()
    unit = draw.pcell("cmim", {"w": UNIT * 1e-6, "l": UNIT * 1e-6})
    bridge = {side: draw.pcell("cmim", {"w": BRIDGE[side] * 1e-6, "l": BRIDGE[side] * 1e-6}) for side in "pn"}
    trim = draw.pcell("cmim", {"w": TRIM * 1e-6, "l": TRIM * 1e-6})
    x_of = lambda c: c * PITCH  # noqa: E731
    y_of = lambda r: r * PITCH  # noqa: E731
    left, right = x_of(-1.5), x_of(COLUMNS + 0.5)
    bottom, top = y_of(-1.5), y_of(ROWS + 0.5)

    # The LSB top plates drop through TopVia1 to Metal5 islands in the column gaps, and the
    # islands and the bridge tabs run to a Metal4 line in a row gap, guarded by ground lines on
    # both sides. Run along the rows, the LSB node picked up the bottom-plate tracks of bit 9
    # and moved the bit 9 step by about 1 %.
    drops = [(row, column) for (row, column), (item, _) in slots.items()
             if column in (0, COLUMNS - 2) and item in LSB_ITEMS]
    bridges = [(row, column) for (row, column), (item, _) in slots.items() if item == "B"]
    islands, cuts = [], []
    for row, column in drops:
        xg, yc, yl = x_of(column + 0.5), y_of(row), y_of(LSB_GAP[row])
        ya, yb = min(yc - 2.0, yl - 0.4), max(yc + 2.0, yl + 0.4)
        islands.append((xg - 0.4, ya, xg + 0.4, yb))
        cuts.append((xg - 0.6, ya - 0.6, xg + 0.6, yb + 0.6))
        cuts.append((xg - 1.0, yl - 0.5, xg + 1.0, yl + 0.5))
    for row, column in bridges:
        xb, yc, yl = x_of(column), y_of(row), y_of(LSB_GAP[row])
        size = BRIDGE[slots[(row, column)][1]]
        edge = yc + size / 2 + 0.5 if yl > yc else yc - size / 2 - 0.5
        islands.append((xb - 0.4, min(edge, yl - 0.4), xb + 0.4, max(edge, yl + 0.4)))
        cuts.append((xb - 1.0, yl - 0.5, xb + 1.0, yl + 0.5))

    # Ground grid in the gaps, as wide as the plate spacing allows. It also shields the bottom
    # plates from the top plates of the neighbouring rows, which belong to either side.
    grid = pya.Region()
    for c in range(-2, COLUMNS + 1):
        xg = x_of(c + 0.5)
        width = GAP_SHIELD if -1 <= c < COLUMNS else SHIELD
        grid.insert(dbox(xg - width / 2, bottom - SHIELD / 2, xg + width / 2, top + SHIELD / 2))
    for r in range(-2, ROWS + 1):
        yg = y_of(r + 0.5)
        width = GAP_SHIELD if -1 <= r < ROWS else SHIELD
        grid.insert(dbox(left - SHIELD / 2, yg - width / 2, right + SHIELD / 2, yg + width / 2))
    for cut in cuts:
        grid -= pya.Region(dbox(*cut))
    for row, column in bridges:
        half = BRIDGE[slots[(row, column)][1]] / 2 + 0.6 + 0.25
        grid -= pya.Region(dbox(x_of(column) - half, y_of(row) - half, x_of(column) + half, y_of(row) + half))
    draw.cell.shapes(draw.index["m5"]).insert(grid)
    for island in islands:
        draw.box("m5", *island)

    # LSB lines on Metal2 and their guards on Metal2 and Metal4. On Metal4 under the grid the
    # lines carried about 55 fF to ground each, which does not follow the capacitor corners of
    # the units, so the LSB steps moved by about 2.5 % between the corners; far under the grid
    # they carry less.
    lines = sorted(set((slots[key][1], LSB_GAP[key[0]]) for key in drops))
    for side, gap in lines:
        yl = y_of(gap)
        for offset in (-GUARD, GUARD):
            draw.box("m4", left, yl + offset - LINE / 2, right, yl + offset + LINE / 2)
            draw.box("m2", left, yl + offset - LINE / 2, right, yl + offset + LINE / 2)
            for c in range(-1, COLUMNS):
                xv, yv = x_of(c + 0.5), yl + offset
                if (pya.Region(dbox(xv - 0.2, yv - 0.2, xv + 0.2, yv + 0.2)) - grid).is_empty():
                    draw.via("via4", xv, yv)
                    draw.via("via3", xv, yv)
                    draw.box("m3", xv - 0.25, yv - LINE / 2, xv + 0.25, yv + LINE / 2)
                    draw.via("via2", xv, yv)

    def drop_to_line(x, y):
        draw.via("via4", x, y)
        draw.box("m4", x - 0.25, y - LINE / 2, x + 0.25, y + LINE / 2)
        draw.via("via3", x, y)
        draw.box("m3", x - 0.25, y - LINE / 2, x + 0.25, y + LINE / 2)
        draw.via("via2", x, y)

    for xg0, ya, xg1, yb in islands:
        xc = (xg0 + xg1) / 2
        for side, gap in lines:
            if ya <= y_of(gap) <= yb:
                drop_to_line(xc, y_of(gap))

    # dummy ring, top plates on a TopMetal1 ring tied to the grid
    ring = [(r, c) for r in range(-1, ROWS + 1) for c in range(-1, COLUMNS + 1)
            if r in (-1, ROWS) or c in (-1, COLUMNS)]
    for r, c in ring:
        draw.place(unit, x_of(c) - UNIT / 2, y_of(r) - UNIT / 2)
        draw.box("m5", x_of(c) + 2.0, y_of(r) - 0.5, x_of(c) + PITCH / 2, y_of(r) + 0.5)
    for r in (-1, ROWS):
        draw.box("tm1", x_of(-1) - STRAP / 2, y_of(r) - STRAP / 2, x_of(COLUMNS) + STRAP / 2, y_of(r) + STRAP / 2)
        for c in range(-1, COLUMNS, 4):
            draw.square("m5", x_of(c + 0.5), y_of(r), 0.8)
            draw.square("tv1", x_of(c + 0.5), y_of(r), 0.42)
    for c in (-1, COLUMNS):
        draw.box("tm1", x_of(c) - STRAP / 2, y_of(-1), x_of(c) + STRAP / 2, y_of(ROWS))

    # active slots
    row_nets = {}
    for (row, column), (item, side) in sorted(slots.items()):
        x, y = x_of(column), y_of(row)
        nets = slot_nets(item, side)
        if nets is None or nets[1] == "VSS":
            if nets is None:
                draw.box("m5", x - 2.305, y - 2.305, x + 2.305, y + 2.305)
            # the tab goes left where the right-hand gap carries an LSB drop
            if (row, column) in drops:
                draw.box("m5", x - PITCH / 2, y - 0.5, x - 2.0, y + 0.5)
            else:
                start = TRIM / 2 + 0.45 if nets is not None and nets[2] == TRIM else 2.0
                draw.box("m5", x + start, y - 0.5, x + PITCH / 2, y + 0.5)
        if nets is not None:
            size = nets[2]
            cell = bridge[side] if item == "B" else trim if item == "X" else unit
            draw.place(cell, x - size / 2, y - size / 2)
            if nets[1] != "VSS" and not nets[1].startswith("lsb"):
                row_nets.setdefault(row, [])
                if nets[1] not in row_nets[row]:
                    row_nets[row].append(nets[1])

    # top-plate straps, one per run of equal top nets
    for row in range(ROWS):
        runs = []
        for column in range(COLUMNS):
            item, side = slots[(row, column)]
            net = slot_nets(item, side)
            net = ("TOPP" if side == "p" else "TOPN") if net is None else net[0]
            if runs and runs[-1][0] == net:
                runs[-1][2] = column
            else:
                runs.append([net, column, column])
        # At the row ends the strap runs on over the plate edge, as it does between two
        # units, so that an end unit couples to its top net like any other.
        for net, first, last in runs:
            x0 = x_of(first) - (PITCH / 2 if first == 0 else STRAP / 2)
            x1 = x_of(last) + (PITCH / 2 if last == COLUMNS - 1 else STRAP / 2)
            draw.box("tm1", x0, y_of(row) - STRAP / 2, x1, y_of(row) + STRAP / 2)

    # Bottom-plate tracks under each row, in slots LEVEL apart: Metal2 in the even slots and
    # Metal3 in the odd ones, under a Metal4 ground plane that is open only round the vias up to
    # the plates. Every Metal2 track has ground lines beside it on Metal2 and over it on Metal3,
    # and every Metal3 track has them beside it on Metal3 and under it on Metal2. Side by side on
    # Metal4 the tracks coupled about 976 fF between bottom plates, and each falling plate dragged
    # its neighbours on VREF down, which the reference had to restore; on Metal4 under the plates
    # of other bits, a track still coupled about 0.2 fF to each of them. Bit 9 takes the middle
    # slot, away from the LSB lines, and the bits that step last take the Metal3 slots.
    slot_nets_of = {}
    for row, nets in row_nets.items():
        order = sorted(nets, key=lambda n: int(n[6]))
        slots_used = {5: [-2, -1, 0, 1, 2], 4: [-1, 0, 1, 2], 3: [-1, 0, 1], 2: [0, 1], 1: [0]}[len(nets)]
        assigned = {}
        if order[-1].endswith("9"):
            assigned[0] = order.pop()
        free_odd = [k for k in slots_used if k % 2 and k not in assigned]
        for k in free_odd:
            assigned[k] = order.pop(0)
        for k in slots_used:
            if k not in assigned:
                assigned[k] = order.pop(0)
        slot_nets_of[row] = assigned
    track_y = {(row, net): y_of(row) + k * LEVEL
               for row, assigned in slot_nets_of.items() for k, net in assigned.items()}
    track_layer = {(row, net): ("m3" if k % 2 else "m2")
                   for row, assigned in slot_nets_of.items() for k, net in assigned.items()}
    pads, pads3 = {}, {}
    for (row, column), (item, side) in slots.items():
        nets = slot_nets(item, side)
        if nets is None:
            continue
        x, y = x_of(column), y_of(row)
        if nets[1] != "VSS" and not nets[1].startswith("lsb"):
            ty = track_y[(row, nets[1])]
            layer = track_layer[(row, nets[1])]
            for dx in (-0.4, 0.4):
                draw.via("via4", x + dx, ty)
                draw.via("via3", x + dx, ty)
                if layer == "m2":
                    draw.via("via2", x + dx, ty)
            draw.box("m4", x - 0.55, ty - TRACK / 2, x + 0.55, ty + TRACK / 2)
            pads.setdefault(row, []).append((x, ty))
            if layer == "m2":
                draw.box("m3", x - 0.55, ty - TRACK / 2, x + 0.55, ty + TRACK / 2)
                pads3.setdefault((row, ty), []).append(x)
        if (row, column) in drops:
            draw.square("tv1", x_of(column + 0.5), y, 0.42)
    for (row, net), ty in track_y.items():
        side = "p" if row in ROWS_P else "n"
        row_track_sink(side, net, ty, x_of(0) - 0.5, x_of(COLUMNS - 1) + 0.5, track_layer[(row, net)])
    for side, gap in lines:
        row_track_sink(side, f"lsb_{side}", y_of(gap), x_of(0.5) - 0.5, x_of(COLUMNS - 1.5) + 0.5, "m2")
    shields = {"rows": {row: y_of(row) for row in slot_nets_of}, "pads": pads, "pads3": pads3, "grid": grid,
               "grid_x": [x_of(c + 0.5) for c in range(-2, COLUMNS + 1)]}

    # top-plate spines beside the centre column
    centre = x_of((COLUMNS - 1) / 2)
    spine_top = top + 6.0
    for side, offset, rows in (("p", -PITCH / 2, ROWS_P), ("n", PITCH / 2, ROWS_N)):
        xs = centre + offset
        draw.box("tm2", xs - SPINE / 2, y_of(0) - 1.5, xs + SPINE / 2, spine_top)
        for row in rows:
            draw.square("tv2", xs, y_of(row), 0.9)
        draw.label("tm2_label", "TOPP" if side == "p" else "TOPN", xs, spine_top - 1.0)
    return (left - SHIELD / 2, bottom - SHIELD / 2, right + SHIELD / 2, top + SHIELD / 2), spine_top, shields


def is_plate(net):
    return net.startswith("bottom") or net.startswith("lsb")


def channel_rank(net):
    """The LSB node's track comes first with the ground track beside it, then the bottom plates."""
    if net.startswith("lsb"):
        return (0, net)
    if net == "VSS":
        return (1, net)
    return (2 if net.startswith("bottom") else 3, net)


def cut_pieces(lo, hi, cuts):
    """The stretches of a line from lo to hi left between cuts, each given as (x, clearance)."""
    pieces, start = [], lo
    for x, clear in sorted(cuts):
        pieces.append((start, x - clear))
        start = x + clear
    pieces.append((start, hi))
    return [(x0, x1) for x0, x1 in pieces if x1 - x0 >= 0.5]


def ground_piece(draw, layer, via_layer, x_start, x_end, y, vias, tied, what):
    """Draws one stretch of a ground line with its vias. A stretch that reaches no ground is left
    out when it is short and is an error when it is long."""
    if not vias and not tied:
        if x_end - x_start < 3.0:
            return
        raise RuntimeError(f"{what} {x_start:.2f} to {x_end:.2f} reaches no ground")
    draw.box(layer, x_start, y - LINE / 2, x_end, y + LINE / 2)
    for xv in vias:
        draw.via(via_layer, xv, y)


def draw_shields(draw, shields, side, channel, edge, far, ends, ties):
    """Ground of one side's rows. Under the array, a Metal4 plane over the rows' tracks, open round
    the vias up to the plates and tied to the Metal5 grid in the column gaps; Metal3 lines over
    the even (Metal2) slots and Metal2 lines under the odd (Metal3) slots, joined at the far end
    by bars that rise to the plane. Between the array and the channel, where the even slots are on
    Metal4, Metal4 lines over the odd slots, cut round the pads where a track changes layer and
    tied to the channel's ground tracks."""
    rows = ROWS_P if side == "p" else ROWS_N
    inward = 1 if side == "p" else -1
    plane_start = edge + 0.6 * inward
    lo, hi = min(plane_start, far), max(plane_start, far)
    # the bars sit between the ends of the tracks and the grid column beyond them
    bar = far - 0.9 * inward
    grid = shields["grid"]
    for row in rows:
        y0 = shields["rows"][row]
        half = 2 * LEVEL + LINE / 2
        plane = pya.Region(dbox(lo, y0 - half - 0.05, hi, y0 + half + 0.05))
        for x, ty in shields["pads"].get(row, []):
            plane -= pya.Region(dbox(x - 0.85, ty - 0.45, x + 0.85, ty + 0.45))
        draw.cell.shapes(draw.index["m4"]).insert(plane)

        def on_plane(x, y):
            return (pya.Region(dbox(x - 0.15, y - 0.15, x + 0.15, y + 0.15)) - plane).is_empty()

        tied_plane = 0
        for xv in shields["grid_x"]:
            for k in range(-2, 3):
                y = y0 + k * LEVEL
                square = pya.Region(dbox(xv - 0.2, y - 0.2, xv + 0.2, y + 0.2))
                if on_plane(xv, y) and (square - grid).is_empty():
                    draw.via("via4", xv, y)
                    tied_plane += 1
        if not tied_plane:
            raise RuntimeError(f"ground plane of row {row} reaches no ground")

        # Metal3 over the even slots, from just inside the array edge, cut round the pads
        for k in (-2, 0, 2):
            y = y0 + k * LEVEL
            cuts = [(x, 0.85) for x in shields["pads3"].get((row, y), [])]
            span = sorted((edge + 0.85 * inward, far))
            for x_start, x_end in cut_pieces(span[0], span[1], cuts):
                vias = [xv for xv in shields["grid_x"] + [bar]
                        if x_start + 0.3 <= xv <= x_end - 0.3 and on_plane(xv, y)]
                ground_piece(draw, "m3", "via3", x_start, x_end, y, vias, False,
                             f"Metal3 ground piece in row {row}:")
        # Metal2 under the odd slots, joined at the far end by a Metal2 bar that rises there
        for k in (-1, 1):
            y = y0 + k * LEVEL
            draw.box("m2", edge - 0.3 * inward, y - LINE / 2, bar + 0.2 * inward, y + LINE / 2)
        draw.box("m2", bar - 0.2, y0 - half, bar + 0.2, y0 + half)
        for k in (-2, 0, 2):
            draw.via("via2", bar, y0 + k * LEVEL)

        # Metal4 over the odd slots from the channel to the plane
        for k in (-1, 1):
            y = y0 + k * LEVEL
            cuts = [(x, 0.5) for x in ends.get(y, [])]
            span = sorted((channel, plane_start))
            for x_start, x_end in cut_pieces(span[0], span[1], cuts):
                vias = [xv for xv, ylo, yhi in ties
                        if x_start + 0.3 <= xv <= x_end - 0.3 and ylo + 0.3 <= y <= yhi - 0.3]
                touches_plane = abs(x_end - plane_start) < 1e-6 or abs(x_start - plane_start) < 1e-6
                ground_piece(draw, "m4", "via3", x_start, x_end, y, vias, touches_plane,
                             f"shield piece in row {row}:")


def build_cdac(layout):
    top_cell = layout.create_cell("cdac")
    draw = Drawing(layout, top_cell)
    columns = {"p": side_bands("p") + CLOCKS_P, "n": side_bands("n") + CLOCKS_N}

    row_tracks = {"p": [], "n": []}
    (ax0, ay0, ax1, ay1), spine_top, shields = draw_array(
        draw, lambda side, net, y, x0, x1, layer: row_tracks[side].append((net, y, x0, x1, layer)))

    # Each side has two driver stacks with the channel between them, the inner stack mirrored
    # so that both reach the channel. Positions are measured outwards from the array edge (u).
    stacks = {side: split_bands(columns[side]) for side in ("p", "n")}
    widths = {(side, k): column_width(stacks[side][k]) for side in ("p", "n") for k in (0, 1)}
    def stack_nets(bands):
        nets = []
        for band in bands:
            gates, terminals = band_nets(band)
            nets += [n for n in gates + terminals if n not in nets]
        return nets

    # Nets of the inner stack get tracks next to it and nets of the outer stack tracks beyond,
    # so no Metal2 line crosses one from the other stack. A net in both stacks has two tracks
    # joined above the array.
    gap = 2.0
    inner = max(widths[("p", 1)], widths[("n", 1)])
    track_u, both = {}, {}
    channel_shields = {"p": [], "n": []}
    for side in ("p", "n"):
        inner_nets = stack_nets(stacks[side][1])
        outer_nets = stack_nets(stacks[side][0])
        for net, _, _, _, _ in row_tracks[side]:
            if net not in inner_nets and net not in outer_nets:
                outer_nets.append(net)
        sets = []
        u = gap + inner + 1.0
        for index, nets in enumerate((inner_nets, outer_nets)):
            positions = {}
            previous = None
            for net in sorted(nets, key=channel_rank):
                # a ground track between two plate tracks: side by side over the channel's
                # height, the plates of bits 7 and 6 coupled 10 to 14 fF to their neighbours
                if previous is not None and is_plate(previous) and is_plate(net):
                    channel_shields[side].append((index, u, previous, net))
                    u += TRACK_PITCH
                positions[net] = u
                previous = net
                u += TRACK_PITCH
            sets.append(positions)
            # one spare pitch, so the Metal2 ends of the two stacks never meet
            u += TRACK_PITCH
        track_u[side] = sets
        if os.environ.get("CDAC_TRACKS"):
            print(side, [sorted(t, key=t.get) for t in sets])
        both[side] = [n for n in inner_nets if n in outer_nets]
    shared = sorted(set(n for t in track_u["p"] for n in t) & set(n for t in track_u["n"] for n in t))
    channel_end = max(u for side in track_u for t in track_u[side] for u in t.values()) + 1.0
    outer_start = channel_end + max(widths[("p", 0)], widths[("n", 0)])

    def track_of(side, net):
        inner_tracks, outer_tracks = track_u[side]
        return inner_tracks[net] if net in inner_tracks else outer_tracks[net]

    def to_top(side, u):
        return ax0 - u if side == "p" else ax1 + u

    heights = []
    placements = []
    reach = {}
    for side in ("p", "n"):
        for k, (origin_u, local) in enumerate(((outer_start, lambda u: outer_start - u),
                                               (gap, lambda u: u - gap))):
            cell = layout.create_cell(f"cdac_drivers_{side}{k}")
            col = Drawing(layout, cell)
            lines, height = draw_column(col, stacks[side][k])
            heights.append(height)
            for net, x0, y in lines:
                tx = local(track_u[side][1 - k][net])
                col.m2_line(x0, tx + 0.2, y)
                col.via("via2", tx, y)
                reach.setdefault((side, 1 - k, net), []).append(("column", y))
            # local x grows towards the channel: away from the array for the inner stack
            grows_outwards = k == 1
            mirrored = grows_outwards == (side == "p")
            placements.append((cell, mirrored, to_top(side, origin_u)))
    column_bottom = ay0
    # Rows of the crossing below the array, from the bottom up. The joined plates and the open
    # lines that balance them each lie between two ground lines, since 0.25 um from a clock
    # line over the whole width they picked up 35 to 41 fF from it.
    joined = [partner for _, partner in BALANCED if partner in shared]
    crossing = [("guard", "VSS")]
    for net, partner in BALANCED:
        if partner in shared:
            crossing += [("stub", net), ("guard", "VSS")]
    for net in joined:
        crossing += [("net", net), ("guard", "VSS")]
    crossing += [("net", net) for net in shared if net not in joined]
    cross_bottom = column_bottom - 2.0 - TRACK_PITCH * len(crossing)
    column_top = max(column_bottom + max(heights), ay1)
    for cell, mirrored, x in placements:
        trans = pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0,
                           pya.DVector(snap(x), snap(column_bottom)))
        top_cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
    def set_of(side, net):
        return 0 if net in track_u[side][0] else 1

    # channel track ends, from every line that lands on a track
    ports = [f"DP{b}" for b in range(10)] + [f"DN{b}" for b in range(10)] + \
        ["CLK", "INP", "INN", "BOOSTP", "BOOSTN", "VREF", "VDD", "VSS"]
    jumper_bottom = column_top + 1.0
    for key, ends in reach.items():
        reach[key] = [y + column_bottom for _, y in ends]
    for side in ("p", "n"):
        for k, net in enumerate(both[side]):
            for index in (0, 1):
                reach[(side, index, net)].append(jumper_bottom + TRACK_PITCH * k)
        for net, y, _, _, _ in row_tracks[side]:
            reach.setdefault((side, set_of(side, net), net), []).append(y)
    for k, (kind, net) in enumerate(crossing):
        for side in (("p",) if kind == "stub" else ("p", "n")):
            reach.setdefault((side, set_of(side, net), net), []).append(cross_bottom + TRACK_PITCH * k)
    reach[("p", set_of("p", "VSS"), "VSS")].append(-PITCH)
    for net in ports:
        side = "p" if any(net in t for t in track_u["p"]) else "n"
        reach.setdefault((side, set_of(side, net), net), []).append(cross_bottom)

    # The channel's ground tracks meet on a Metal4 strap below the crossing, with the VSS track,
    # and reach up as far as the higher of their two neighbours.
    strap_y = cross_bottom - 0.6
    shield_tracks = {side: [(k, u, max(reach[(side, k, first)] + reach[(side, k, second)]) + 0.4)
                            for k, u, first, second in channel_shields[side]] for side in ("p", "n")}
    for side in ("p", "n"):
        for index in sorted(set(k for k, _, _ in shield_tracks[side])):
            reach[(side, index, "VSS")].append(strap_y)

    # channel tracks, drawn in the top cell
    for side in ("p", "n"):
        for k, net in enumerate(both[side]):
            y = jumper_bottom + TRACK_PITCH * k
            xs = [to_top(side, t[net]) for t in track_u[side]]
            draw.box("m4", min(xs) - 0.2, y - LINE / 2, max(xs) + 0.2, y + LINE / 2)
            for gx in xs:
                draw.via("via3", gx, y)
        for index, tracks in enumerate(track_u[side]):
            for net, u in tracks.items():
                gx = to_top(side, u)
                ends = reach[(side, index, net)]
                draw.box("m3", gx - TRACK / 2, min(ends) - 0.4, gx + TRACK / 2, max(ends) + 0.4)
        for index in sorted(set(k for k, _, _ in shield_tracks[side])):
            xs = [to_top(side, track_u[side][index]["VSS"])]
            draw.via("via3", xs[0], strap_y)
            for k, u, top in shield_tracks[side]:
                if k != index:
                    continue
                gx = to_top(side, u)
                xs.append(gx)
                draw.box("m3", gx - TRACK / 2, strap_y - 0.4, gx + TRACK / 2, top)
                draw.via("via3", gx, strap_y)
            draw.box("m4", min(xs) - 0.2, strap_y - LINE / 2, max(xs) + 0.2, strap_y + LINE / 2)
        # A Metal2 track rises to Metal4 at the array edge and a Metal3 track to Metal5 just before
        # the channel, whose tracks are Metal3; either crosses the channel beside or over the
        # ground line of the odd slot.
        turn = to_top(side, gap + inner + 0.25)
        edge = -0.5 * PITCH - 0.5 if side == "p" else (COLUMNS - 0.5) * PITCH + 0.5
        ends = {}
        for net, y, x0, x1, layer in row_tracks[side]:
            gx = to_top(side, track_of(side, net))
            far = x1 if side == "p" else x0
            if layer == "m2":
                draw.box("m4", gx, y - LINE / 2, edge + 0.25 if side == "p" else edge - 0.25, y + LINE / 2)
                draw.box("m3", edge - 0.25, y - LINE / 2, edge + 0.25, y + LINE / 2)
                draw.box("m2", edge - 0.15 if side == "p" else edge + 0.15, y - TRACK / 2, far, y + TRACK / 2)
                draw.via("via2", edge, y)
                draw.via("via3", edge, y)
            else:
                draw.box("m5", gx - 0.2 if side == "p" else gx + 0.2, y - LINE / 2,
                         turn + 0.2 if side == "p" else turn - 0.2, y + LINE / 2)
                draw.box("m3", turn - 0.15 if side == "p" else turn + 0.15, y - TRACK / 2, far, y + TRACK / 2)
                for x in (turn, gx):
                    draw.box("m4", x - 0.25, y - LINE / 2, x + 0.25, y + LINE / 2)
                    draw.via("via3", x, y)
                    draw.via("via4", x, y)
                ends[y] = [turn, gx]
            if layer == "m2":
                draw.box("m4", gx - 0.2 if side == "p" else gx + 0.2, y - LINE / 2, gx, y + LINE / 2)
            draw.via("via3", gx, y)
        # ground verticals of the channel that the ground lines can tie to
        ties = []
        for index, tracks in enumerate(track_u[side]):
            ends_vss = reach[(side, index, "VSS")]
            ties.append((to_top(side, tracks["VSS"]), min(ends_vss) - 0.4, max(ends_vss) + 0.4))
        ties += [(to_top(side, u), strap_y - 0.4, top) for _, u, top in shield_tracks[side]]
        # the ground lines end beyond the grid column past the last unit, where they tie to it
        draw_shields(draw, shields, side, to_top(side, channel_end), edge,
                     -0.5 * PITCH - 0.4 if side == "n" else (COLUMNS - 0.5) * PITCH + 0.4, ends, ties)

    # nets shared by both columns cross below the array on Metal4. The N plates of the joined
    # bits cross to their join on the P side, and each P plate gets an open line of the same
    # length, so that both plates of a pair carry the same wiring and the level of the joined
    # pair does not follow the input.
    partner_of = dict(BALANCED)
    for k, (kind, net) in enumerate(crossing):
        y = cross_bottom + TRACK_PITCH * k
        xp = to_top("p", track_of("p", net))
        xn = to_top("n", track_of("n", partner_of[net] if kind == "stub" else net))
        if kind == "guard":
            xp = min(xp, min(to_top("p", track_of("p", n)) for _, n in crossing if n in track_u["p"][0] or n in track_u["p"][1]))
            xn = max(xn, max(to_top("n", track_of("n", n)) for k2, n in crossing if k2 != "stub"))
        draw.box("m4", xp - 0.2, y - LINE / 2, xn + 0.2, y + LINE / 2)
        draw.via("via3", to_top("p", track_of("p", net)), y)
        if kind != "stub":
            draw.via("via3", to_top("n", track_of("n", net)), y)


    # ground grid to the ground track
    y = -PITCH
    gx = to_top("p", track_of("p", "VSS"))
    draw.box("m4", gx - 0.2, y - LINE / 2, ax0 + SHIELD, y + LINE / 2)
    draw.via("via3", gx, y)
    draw.via("via4", ax0 + SHIELD / 2, y)

    # port labels at the bottom of the tracks
    for net in ports:
        side = "p" if any(net in t for t in track_u["p"]) else "n"
        draw.label("m3_label", net, to_top(side, track_of(side, net)), cross_bottom)

    top_cell.flatten(-1, True)
    return top_cell


def build_decap(layout):
    cell = layout.create_cell("decap")
    draw = Drawing(layout, cell)
    cap = draw.pcell("cmim", {"w": DECAP_UNIT * 1e-6, "l": DECAP_UNIT * 1e-6})
    pitch = DECAP_UNIT + 4.0
    for row in range(2):
        for column in range(5):
            x, y = column * pitch, row * pitch
            draw.place(cap, x, y)
            middle = DECAP_UNIT / 2
            if column < 4:
                draw.box("m5", x + middle, y + middle - 2.5, x + pitch + middle, y + middle + 2.5)
                draw.box("tm1", x + middle, y + middle - 2.5, x + pitch + middle, y + middle + 2.5)
            if row == 0:
                draw.box("m5", x + middle - 2.5, y + middle, x + middle + 2.5, y + pitch + middle)
                draw.box("tm1", x + middle - 2.5, y + middle, x + middle + 2.5, y + pitch + middle)
    draw.label("tm1_label", "VREF", DECAP_UNIT / 2, DECAP_UNIT / 2)
    draw.label("m5_label", "VSS", -0.3, -0.3)
    cell.flatten(-1, True)
    return cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    for name, builder in (("cdac", build_cdac), ("decap", build_decap)):
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = builder(layout)
        for other in [c for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
            if other.parent_cells() == 0:
                other.delete()
        layout.write(os.path.join(out, f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
