"""Latch-up rule LU.b of SG13G2, read part by part: every part of N+ active outside NWell lies within
20 um of a substrate tie (p+ active outside NWell).

The kit's KLayout deck flags an N+ region only when no part of it lies within reach of a tie, so a
region with one end near a tie passes there whatever the distance of its other end. Here the reach of
the ties is grown as a 256-sided polygon inside the 20 um circle, so that every part left uncovered is
reported. Layers and derivations follow the kit's deck (layers_def.drc, ihp-sg13g2.drc).
"""
import argparse
import math
import sys

import klayout.db as db

REACH_UM = 20.0
SIDES = 256

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
NSD_BLOCK, PWELL_BLOCK, DIGISUB = (7, 21), (46, 21), (60, 0)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def uncovered(path, reach_um=REACH_UM):
    """Parts of N+ active outside NWell beyond reach_um of every substrate tie, as (x, y, area) in um,
    with the counts of ties and N+ regions."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    if not region(layout, cell, DIGISUB).is_empty():
        raise ValueError(f"{path}: DigiSub (60/0) is drawn, and its wells are not derived here")
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    ties = (activ & psd) & pwell
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    radius = reach_um / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reach = ties.minkowski_sum(circle).merged()
    parts = [(p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu, p.area() * layout.dbu ** 2)
             for p in (n_active - reach).merged().each()]
    return sorted(parts), ties.count(), n_active.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    parts, ties, regions = uncovered(args.gds)
    for x, y, area in parts:
        print(f"latchup.py: LU.b: N+ active at ({x:.2f}, {y:.2f}), {area:.3f} um2, "
              f"lies beyond {REACH_UM:g} um of every substrate tie")
    if parts:
        print(f"latchup.py: {len(parts)} parts of N+ active beyond reach of {ties} substrate ties")
        return 1
    print(f"latchup.py: every part of {regions} N+ active regions lies within {REACH_UM:g} um of one of {ties} substrate ties")
    return 0


if __name__ == "__main__":
    sys.exit(main())
