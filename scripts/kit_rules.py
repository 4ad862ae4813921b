#!/usr/bin/env python3
"""Checks two SG13G2 rules on drawn GDS files: latch-up tie distance (LU.b) and wide-metal spacing."""

import argparse
import os
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# (layer, wider than, parallel run above, space), in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(_metal, 0.39, 1.0, 0.24), (_metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))


def load(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def untied_nplus(layout, cell):
    """Parts of N+ areas outside a well that lie more than 20 um from every substrate tie."""
    um = int(round(1 / layout.dbu))
    activ = region(layout, cell, "activ")
    psd = region(layout, cell, "psd")
    wells = region(layout, cell, "nwell") + region(layout, cell, "nbulay")
    contacts = region(layout, cell, "cont")
    nplus = (activ - psd) - wells
    ties = ((activ & psd) - wells).interacting(contacts)
    # size in steps so the reach stays close to a circle
    reach = ties.dup()
    steps = 20
    for _ in range(steps):
        reach = reach.sized(int(TIE_DISTANCE * um / steps), 2)
    return nplus - reach


def wide_spacing(layout, cell, metal, width, run, space):
    """Edge pairs closer than space where one side is a line wider than width over more than run."""
    um = 1 / layout.dbu
    shapes = region(layout, cell, metal)
    half = int(width * um / 2) + 1
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return []
    pairs = shapes.space_check(int(round(space * um)), False, db.Metrics.Projection)
    found = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        length = min(first.length(), second.length()) / um
        if length <= run:
            continue
        if touches(wide, first) or touches(wide, second):
            found.append(pair)
    return found


def touches(wide, edge):
    """True when the metal on either side of this edge, 2 nm off, belongs to a wide part."""
    middle = db.DPoint((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2)
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = (dx * dx + dy * dy) ** 0.5
    for sign in (1, -1):
        x = round(middle.x + sign * 2 * dy / length)
        y = round(middle.y - sign * 2 * dx / length)
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if not probe.interacting(wide).is_empty():
            return True
    return False


def check(path):
    layout, cell = load(path)
    findings = []
    for polygon in untied_nplus(layout, cell).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        findings.append(f"LU.b: N+ area at ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, "
                        f"{box.top:.2f}) is more than {TIE_DISTANCE:g} um from a substrate tie")
    for metal, width, run, space in WIDE_RULES:
        for pair in wide_spacing(layout, cell, metal, width, run, space):
            box = pair.bbox().to_dtype(layout.dbu)
            findings.append(f"{metal} wide space: under {space:g} um beside a line wider than "
                            f"{width:g} um over more than {run:g} um at ({box.left:.2f}, {box.bottom:.2f})")
    return cell.name, findings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, findings = check(path)
        except ValueError as error:
            print(f"error: {error}")
            failed = True
            continue
        for finding in findings:
            print(f"{name}: {finding}")
        print(f"{name}: {len(findings)} violations of the latch-up tie and wide-metal spacing rules")
        failed |= bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
