#!/usr/bin/env python3
"""Two SG13G2 rules measured on a GDS: latch-up tie distance (LU.b) and the space beside wide lines.

layout_rules.py GDS [CELL] prints every violation and exits 1 on any, 2 on a GDS that can't be read.
"""

import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LU.b: every part of an N+ Activ outside NWell lies within this distance of a substrate tie
TIE_DISTANCE = 20.0

# (layers, wider than, parallel run above, minimum space), in um
WIDE_SPACING = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell=None):
    """the layout and its top cell, flattened regions read from it"""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise LayoutError(f"{path}: unreadable ({err})") from err
    tops = [c for c in layout.top_cells()] if cell is None else [layout.cell(cell)]
    if len(tops) != 1 or tops[0] is None:
        raise LayoutError(f"{path}: expected one top cell, found {[c.name for c in tops if c]}")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_distance(layout, top, limit=TIE_DISTANCE):
    """N+ Activ outside NWell that lies farther than limit from every substrate tie (P+ Activ outside NWell)"""
    activ, psd, nwell = (region(layout, top, s) for s in (ACTIV, PSD, NWELL))
    if activ.is_empty():
        raise LayoutError("no Activ in the layout")
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    dbu = layout.dbu
    r = int(round(limit / dbu))
    # a 64-gon inside the circle, so the reach is slightly short of the limit, never over it
    circle = db.Polygon.ellipse(db.Box(-r, -r, r, r), 64)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = n_plus - reach
    return [p.bbox().to_dtype(dbu) for p in far.each()]


def wide_spacing(layout, top, rules=WIDE_SPACING):
    """pairs of edges closer than the rule, beside a line wider than its width over a parallel run above its run"""
    dbu = layout.dbu
    found = []
    for layers, width, run, space in rules:
        for name in layers:
            metal = region(layout, top, METALS[name])
            if metal.is_empty():
                continue
            half = int(math.floor(width / dbu / 2))
            # parts of the metal wider than the width: what survives an opening by it
            wide = metal.sized(-half - 1).sized(half + 1) & metal
            if wide.is_empty():
                continue
            near = wide.sized(2)
            pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                                      int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                edges = db.Edges([pair.first, pair.second])
                if not edges.inside_part(near).is_empty():
                    found.append((name, width, space, pair.to_dtype(dbu)))
    return found


def main():
    if len(sys.argv) < 2:
        print("usage: layout_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
        far = tie_distance(layout, top)
        close = wide_spacing(layout, top)
    except LayoutError as err:
        print(f"layout_rules: {err}", file=sys.stderr)
        return 2
    for box in far:
        print(f"LU.b: N+ Activ farther than {TIE_DISTANCE:g} um from a substrate tie at {box}")
    for name, width, space, pair in close:
        print(f"wide spacing: {name} beside a line wider than {width:g} um is under {space:g} um at {pair}")
    print(f"layout_rules: {len(far)} LU.b and {len(close)} wide-spacing violations in {top.name}")
    return 1 if far or close else 0


if __name__ == "__main__":
    sys.exit(main())
