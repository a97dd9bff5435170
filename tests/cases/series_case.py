# series-wiring test cases: small drawn cells

import argparse
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
RES_MARK, MIM, METAL5, TOPMETAL1 = (24, 0), (36, 0), (67, 0), (126, 0)
TEXT, PIN = 25, 2
CONTACT, VIA = 0.16, 0.19

# strap: a Metal2 strap of 1 um cells from its pin to two stacks of two Via1 cuts on one gate's poly bar
STRAP_WIDTH = 1.0
STRAP_START, STRAP_END = 1.0, 51.0
STACK_X = (40.5, 50.5)
STACK_Y = (0.25, 0.75)
FINGER_W, FINGER_L = 2.0, 0.16
FINGER_X = 45.5
RESISTOR_W, RESISTOR_L = 0.5, 4.0

# bar: forty fingers on one poly bar, its Metal1 in cells of 0.3 um
BAR_FINGERS = 40
BAR_PITCH = 0.6
BAR_FIRST = 0.45
BAR_WIDTH = 0.3
BAR_LENGTH = 24.0
BAR_FINGER_W, BAR_FINGER_L = 2.0, 0.13
BAR_Y = 3.0
STRAP_ABOVE = 2.0

# plate: a TopMetal1 run of 2 um cells from its pin to the top plate over an 11 um MIM
RUN_WIDTH = 2.0
RUN_START, PLATE_LEFT = -100.0, 2.0
MIM_SIDE, MIM_MARGIN = 11.0, 0.5

# finger: one finger and its poly to a single contact at each contacted end
STUB = 0.8


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def cut(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(layer[0], TEXT)).insert(db.DText(text, x, y))

    def pin(self, layer, text, left, bottom, right, top, label=True):
        self.box((layer[0], PIN), left, bottom, right, top)
        if label:
            self.label(layer, text, (left + right) / 2, (bottom + top) / 2)

    def nmos(self, x, bottom, width, length, drain="out", source="vss"):
        """A vertical finger with a contacted diffusion on either side, each labelled on its Metal1."""
        self.box(ACTIV, x - 0.6, bottom, x + 0.6, bottom + width)
        for centre, net in ((x - 0.4, drain), (x + 0.4, source)):
            self.cut(CONT, centre, bottom + width / 2, CONTACT)
            self.box(METAL1, centre - 0.13, bottom + width / 2 - 0.3, centre + 0.13, bottom + width / 2 + 0.3)
            self.label(METAL1, net, centre, bottom + width / 2)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return Path(path)


def strap(path, pin=True, label=True, bare=None, resistor=None):
    """The pin in, a Metal2 strap to two stacks on the gate's poly bar, the finger below it.
    bare: None, or the stack drawn without its cuts, which only the poly bar then reaches.
    resistor: None, or the width of a Metal1 feed from the strap to the in head of an rsil."""
    sketch = Sketch("strap")
    sketch.box(METAL2, 0.0, 0.0, STRAP_END, STRAP_WIDTH)
    if pin:
        sketch.pin(METAL2, "in", 0.0, 0.0, STRAP_START, STRAP_WIDTH, label)
    elif label:
        sketch.label(METAL2, "in", 0.5, 0.5)

    # stack a contact and a via on a Metal1 pad of their own, over the poly bar
    sketch.box(GATPOLY, STACK_X[0] - 0.3, 0.0, STACK_X[1] + 0.3, STRAP_WIDTH)
    for stack, x in enumerate(STACK_X):
        for y in STACK_Y:
            sketch.cut(CONT, x, y, CONTACT)
            sketch.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            if stack != bare:
                sketch.cut(VIA1, x, y, VIA)

    # draw the finger below the bar
    sketch.box(GATPOLY, FINGER_X - FINGER_L / 2, -FINGER_W - 1.2, FINGER_X + FINGER_L / 2, 0.0)
    sketch.nmos(FINGER_X, -FINGER_W - 1.0, FINGER_W, FINGER_L)

    # hang an rsil on the strap, its other head on bias
    if resistor is not None:
        x, low = 20.5, 3.0
        sketch.box(GATPOLY, x - RESISTOR_W / 2, low, x + RESISTOR_W / 2, low + RESISTOR_L + 1.2)
        sketch.box(RES_MARK, x - RESISTOR_W / 2, low + 0.6, x + RESISTOR_W / 2, low + 0.6 + RESISTOR_L)
        for y, net in ((low + 0.3, "in"), (low + RESISTOR_L + 0.9, "bias")):
            sketch.cut(CONT, x, y, CONTACT)
            sketch.box(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        sketch.label(METAL1, "bias", x, low + RESISTOR_L + 0.9)
        sketch.box(METAL1, x - resistor / 2, 0.3, x + resistor / 2, low + 0.3)
        sketch.cut(VIA1, x, 0.5, VIA)
    return sketch.write(path)


def bar(path, feed="end"):
    """Forty fingers on one poly bar with a contact over each, the Metal1 bar over them fed from
    its left end (feed="end") or from a Metal2 strap with a via over every contact (feed="along")."""
    sketch = Sketch("bar")
    centres = [BAR_FIRST + BAR_PITCH * k for k in range(BAR_FINGERS)]
    top, edge = BAR_Y - 0.5, BAR_FINGER_L / 2
    sketch.box(ACTIV, -0.3, top - BAR_FINGER_W, BAR_LENGTH + 0.3, top)
    for x in centres:
        sketch.box(GATPOLY, x - edge, top - BAR_FINGER_W - 0.2, x + edge, BAR_Y)
        sketch.cut(CONT, x, BAR_Y, CONTACT)
    sketch.box(GATPOLY, 0.0, BAR_Y - 0.15, BAR_LENGTH, BAR_Y + 0.15)

    # join every diffusion down to one vss rail
    bounds = [-0.3] + [x for centre in centres for x in (centre - edge, centre + edge)] + [BAR_LENGTH + 0.3]
    for left, right in zip(bounds[::2], bounds[1::2]):
        x = (left + right) / 2
        sketch.cut(CONT, x, top - BAR_FINGER_W / 2, CONTACT)
        sketch.box(METAL1, x - 0.1, -1.0, x + 0.1, top - BAR_FINGER_W / 2 + 0.15)
    sketch.box(METAL1, -0.5, -1.5, BAR_LENGTH + 0.5, -1.0)
    sketch.label(METAL1, "vss", 1.0, -1.25)

    # feed the gate's Metal1 bar
    sketch.box(METAL1, 0.0, BAR_Y - BAR_WIDTH / 2, BAR_LENGTH, BAR_Y + BAR_WIDTH / 2)
    if feed == "end":
        sketch.box(METAL1, -1.0, BAR_Y - BAR_WIDTH / 2, 0.0, BAR_Y + BAR_WIDTH / 2)
        sketch.pin(METAL1, "in", -1.0, BAR_Y - BAR_WIDTH / 2, 0.0, BAR_Y + BAR_WIDTH / 2)
    else:
        sketch.box(METAL2, 0.0, BAR_Y - 0.5, BAR_LENGTH, BAR_Y + STRAP_ABOVE)
        sketch.pin(METAL2, "in", 0.0, BAR_Y + STRAP_ABOVE - 0.5, BAR_LENGTH, BAR_Y + STRAP_ABOVE)
        for x in centres:
            sketch.cut(VIA1, x, BAR_Y, VIA)
    return sketch.write(path)


def plate(path, mim=True):
    """The pin top, a TopMetal1 run to the top plate over a MIM, the Metal5 bottom plate on bot."""
    sketch = Sketch("plate")
    right, low = PLATE_LEFT + MIM_SIDE - 2 * MIM_MARGIN, PLATE_LEFT
    sketch.box(METAL5, PLATE_LEFT - 1.5, low - 1.5, right + 1.5, right + 1.5)
    sketch.label(METAL5, "bot", PLATE_LEFT - 1.0, low)
    if mim:
        sketch.box(MIM, PLATE_LEFT - MIM_MARGIN, low - MIM_MARGIN, right + MIM_MARGIN, right + MIM_MARGIN)
    sketch.box(TOPMETAL1, PLATE_LEFT, low, right, right)
    run = low + 4.0
    sketch.box(TOPMETAL1, RUN_START - 2.0, run, PLATE_LEFT, run + RUN_WIDTH)
    sketch.pin(TOPMETAL1, "top", RUN_START - 2.0, run, RUN_START, run + RUN_WIDTH)
    return sketch.write(path)


def finger(path, ends=1):
    """One finger, W 2 um and L 0.16 um, its poly running straight from the channel to a contact
    0.8 um beyond it, at the top end only or at both."""
    sketch = Sketch("finger")
    x0, x1 = -FINGER_L / 2, FINGER_L / 2
    top, bottom = FINGER_W + STUB + CONTACT, -(STUB + CONTACT) if ends == 2 else -0.2
    sketch.box(GATPOLY, x0, bottom, x1, top)
    sketch.nmos(0.0, 0.0, FINGER_W, FINGER_L)
    centres = [FINGER_W + STUB + CONTACT / 2] + ([-(STUB + CONTACT / 2)] if ends == 2 else [])
    for y in centres:
        sketch.box(CONT, x0, y - CONTACT / 2, x1, y + CONTACT / 2)
        sketch.box(METAL1, -0.2, y - 0.2, 0.2, y + 0.2)
    sketch.box(METAL1, 0.2, centres[0] - 0.2, 1.0, centres[0] + 0.2)
    sketch.pin(METAL1, "in", 0.6, centres[0] - 0.2, 1.0, centres[0] + 0.2)
    if ends == 2:
        sketch.box(METAL1, 0.2, centres[1] - 0.2, 1.4, centres[1] + 0.2)
        sketch.box(METAL1, 1.0, centres[1], 1.4, centres[0] + 0.2)
    return sketch.write(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=["strap", "bar", "plate", "finger"])
    parser.add_argument("out")
    args = parser.parse_args()
    print(f"wrote {globals()[args.case](args.out)}")


if __name__ == "__main__":
    main()
