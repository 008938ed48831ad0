"""Latch-up and wide-metal rules on a GDS file"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH_UM = 20.0

# Layer, width above which a line is wide, parallel run above which the rule applies, spacing
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, points=64):
    # Vertices on the circle keep the polygon inside it, so the reach is never overstated.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * i / points)),
                 round(radius * math.sin(2 * math.pi * i / points)))
        for i in range(points)
    ])


def tie_distance(layout, top):
    """Parts of N+ active outside any n-well that lie beyond the reach of a substrate tie"""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    print(f"LU.b: {nplus.count()} N+ areas outside n-wells, {ties.count()} substrate ties")
    if nplus.is_empty():
        return []
    reach = ties.minkowski_sum(circle(TIE_REACH_UM / dbu)) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return [poly.bbox() for poly in far.each()]


def wide_spacing(layout, top, layer, width, run, space):
    """Edge pairs closer than the spacing beside a wide line over a long parallel run"""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    half = round(width / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    near = metal.space_check(round(space / dbu), False, db.Region.Projection, None,
                             round(run / dbu) + 1, None)
    grown = wide.sized(1)
    found = []
    for pair in near.each():
        for edge in (pair.first, pair.second):
            if db.Edges([edge]).inside_part(grown).length() * dbu > run:
                found.append(pair.bbox())
                break
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds)
    except LayoutError as error:
        print(f"error: {error}")
        return 2
    print(f"checking {top.name} in {args.gds}")

    dbu = layout.dbu
    failures = 0
    far = tie_distance(layout, top)
    for box in far[:5]:
        print(f"  N+ beyond {TIE_REACH_UM:g} um of a tie at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
    print(f"LU.b violations: {len(far)}")
    failures += len(far)

    for name, layer, width, run, space in WIDE_RULES:
        found = wide_spacing(layout, top, layer, width, run, space)
        for box in found[:5]:
            print(f"  {name} closer than {space:g} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
        print(f"{name} spacing {space:g} um beside lines over {width:g} um, run over {run:g} um: "
              f"{len(found)} violations")
        failures += len(found)

    print("layout rules: " + ("pass" if failures == 0 else f"{failures} violations"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
