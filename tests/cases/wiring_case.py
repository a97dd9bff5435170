# drop check test case: one NMOS fed from a Metal2 strap

import argparse
from pathlib import Path

import klayout.db as db

CELL = "strap"
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
TEXT, PIN = 25, 2

# strap of 50 squares from the pin's inner edge to the centre of the via array
STRAP_WIDTH = 1.0
PIN_LENGTH = 1.0
STRAP_END = 51.5
CUT_CENTRES = [(50.75, 0.25), (51.25, 0.25), (50.75, 0.75), (51.25, 0.75)]
SQUARES = (51.0 - PIN_LENGTH) / STRAP_WIDTH

# the device: W 1 um, L 0.5 um, source above the gate
GATE_WIDTH, GATE_LENGTH = 1.0, 0.5
DRAIN_CONTACTS = [(50.75, -1.0), (51.25, -1.0)]


def draw(path, vias=True, slanted=False):
    """Draw the case into a GDS. vias=False leaves the source's Metal1 unjoined to the strap;
    slanted=True adds a 45 degree corner to the strap."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(layer[0], TEXT)).insert(db.DText(text, x, y))

    def cut(layer, x, y, side):
        box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    # draw the strap and its pin
    box(METAL2, 0.0, 0.0, STRAP_END, STRAP_WIDTH)
    box((METAL2[0], PIN), 0.0, 0.0, PIN_LENGTH, STRAP_WIDTH)
    label(METAL2, "vss", 0.5, 0.5)
    if slanted:
        corner = db.DPolygon([db.DPoint(10.0, 1.0), db.DPoint(12.0, 1.0), db.DPoint(11.0, 2.0)])
        cell.shapes(layout.layer(*METAL2)).insert(corner)

    # draw the transistor
    box(ACTIV, 50.5, -1.5, 51.5, 1.0)
    box(GATPOLY, 50.3, -0.5, 53.0, 0.0)
    for x, y in CUT_CENTRES:
        cut(CONT, x, y, 0.16)
        if vias:
            cut(VIA1, x, y, 0.19)
    box(METAL1, 50.5, 0.05, 51.5, 1.0)

    # take the drain out to its own pin, and the gate to a label
    for x, y in DRAIN_CONTACTS:
        cut(CONT, x, y, 0.16)
    box(METAL1, 48.5, -4.0, 53.5, -0.6)
    box((METAL1[0], PIN), 48.5, -4.0, 53.5, -3.5)
    label(METAL1, "out", 51.0, -3.75)
    cut(CONT, 52.7, -0.25, 0.16)
    box(METAL1, 52.4, -0.45, 53.0, -0.05)
    label(METAL1, "in", 52.7, -0.25)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return Path(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--no-vias", action="store_true")
    parser.add_argument("--slanted", action="store_true")
    args = parser.parse_args()
    print(f"wrote {draw(args.out, vias=not args.no_vias, slanted=args.slanted)}")


if __name__ == "__main__":
    main()
