# rutile_lna layout rules read in full

import argparse
import math
import sys

import klayout.db as db

from rutile.wiring import ACTIV, GATPOLY, GDS, METALS, PSD, VIAS

NSD_BLOCK, NWELL, NBULAY = (7, 21), (31, 0), (32, 0)

# each cut and the layers it must lie wholly inside
CUTS = {"Cont": ("Metal1",), **{via: (METALS[level], METALS[level + 1]) for level, via in enumerate(VIAS)}}

TIE_REACH_UM = 20.0   # LU.b
CIRCLE_SIDES = 64


class Layout:
    def __init__(self, gds, cell=None):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(cell) if cell else self.layout.top_cell()
        if self.top is None:
            raise SystemExit(f"{gds} has no cell {cell}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def place(self, polygon):
        centre = polygon.bbox().center()
        return round(centre.x * self.dbu, 3), round(centre.y * self.dbu, 3)


def loose_cuts(layout):
    """Each part of a cut outside a layer that it joins: [(cut, layer, centre of the part)]."""
    found = []
    for name, joined in CUTS.items():
        cuts = layout.region((GDS[name], 0))
        for metal in joined:
            for polygon in (cuts - layout.region((GDS[metal], 0))).each():
                found.append((name, metal, layout.place(polygon)))
        if name == "Cont":
            for polygon in (cuts - (layout.region((ACTIV, 0)) + layout.region((GATPOLY, 0)))).each():
                found.append((name, "Activ or GatPoly", layout.place(polygon)))
    return found


def far_from_tie(layout, reach=TIE_REACH_UM):
    """Each part of N+ active outside NWell farther than reach from a p+ tie of the same p-well: [((x, y), area_um2)].
    A p-well inside an isolbox's nBuLay is its own well, tied only from inside."""
    active, p_plus, well = layout.region((ACTIV, 0)), layout.region((PSD, 0)), layout.region(NWELL)
    n_active = active - p_plus - layout.region(NSD_BLOCK) - well
    ties = (active & p_plus) - well
    radius = reach / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    isolated = layout.region(NBULAY)
    wells = [db.Region(layout.top.bbox()) - isolated] + [db.Region(polygon) for polygon in isolated.each()]
    found = []
    for region in wells:
        covered = (ties & region).minkowski_sum(circle)
        for polygon in ((n_active & region) - covered).each():
            found.append((layout.place(polygon), round(polygon.area() * layout.dbu ** 2, 3)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rutile.rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    layout = Layout(args.gds, args.cell)

    misses = 0
    for name, metal, (x, y) in loose_cuts(layout):
        print(f"{name}: a cut not wholly inside {metal} at ({x}, {y})")
        misses += 1
    for (x, y), area in far_from_tie(layout):
        print(f"LU.b: {area} um2 of N+ active more than {TIE_REACH_UM:g} um from a substrate tie at ({x}, {y})")
        misses += 1
    print(f"rules: {misses} places in {args.gds}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
