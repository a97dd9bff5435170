# rutile_lna layout

import argparse
import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# give the kit's PCell library a temporary folder of its own
# It writes and deletes fixed file names in the temporary folder, so two layouts drawn at
# once (the sign-off builds its planted faults in parallel) would delete each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="rutile_pcell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, PSD, NWELL, CONT, MIM = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0), (36, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
TEXT, PIN = 25, 2
SUPPLIES = ("vdd", "vss")

# cut sizes and pitches; arrays keep the wider spacing that the LEF asks of adjacent cuts
CUT, CUT_PITCH = 0.19, 0.48
TOPVIA1, TOPVIA1_PITCH = 0.42, 0.84
TOPVIA2, TOPVIA2_PITCH = 0.9, 1.96
CUTS = {M5: (TOPVIA1, TOPVIA1_PITCH), TM1: (TOPVIA2, TOPVIA2_PITCH)}

# a transistor between two rails: the gate band on one side, its Metal1 bar and
# manifold BAND tall, the active GAP from the rail on the other side
GAP = 0.45
GAP_ISO = 0.9
BAND = 2.2
BAND_RAIL = 0.25
RAIL = 1.8
SUPPLY_RAIL = 3.0
SEGMENT = 34.0     # widest PMOS between well taps (LU.a)
TAP = 2.3          # room for a body tap at a device's end
SPINE = 16.0       # height of the vss and vdd spines along the bottom and top edges
RING = 2.0
MIM_AREA = 5625.0  # largest MIM device (MIM.g)

PORTS = "rfin rfin_cs outp outn iref trim0 trim1 trim2 pd vdd vss".split()


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    return float(match[1]) * scale.get(match[2][:1], 1)


def read_schematic(folder, top="rutile_lna"):
    """Every kit device of the top cell, flattened: {path: (model, nets, sizes)}."""
    blocks = {}
    for path in sorted(folder.glob("*.spice")):
        name = None
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, blocks[words[1]] = words[1], (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                sizes = dict(word.split("=", 1) for word in words if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                blocks[name][1].append((words[0], nodes[:-1], nodes[-1], sizes))
    devices = {}
    for instance, nodes, block, _ in blocks[top][1]:
        ports, elements = blocks[block]
        outer = dict(zip(ports, nodes))
        for name, inner, model, sizes in elements:
            nets = [outer.get(net) or f"{instance}.{net}" for net in inner]
            sizes = {key: number(value) * (1e6 if key in ("w", "l") else 1) for key, value in sizes.items()}
            devices[f"{instance}.{name}"] = (model, nets, sizes)
    return devices


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def net_name(net):
    """The label of a net: xbias.f is written xbias_f, as signoff names it in an extracted netlist."""
    return net.replace(".", "_")


def cut_centres(low, high, size, pitch):
    """Centres of as many cuts as fit between low and high, spread evenly."""
    count = max(0, math.floor((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(start + n * pitch) for n in range(count)]


def span(*boxes):
    outline = db.DBox()
    for box in boxes:
        outline += box
    return outline


class Drawing:
    def __init__(self, name, schematic):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.schematic = schematic
        self.placed = set()
        self.notes = []
        self.stubs = []   # (net, box): where a line from the bias row lands
        self.ties = []    # (net, box): TopMetal1 pads that a supply strap takes through TopVia2
        self.top_of_band = 193.0
        self.rails = []   # [net, box, highest metal stacked along it] of every supply rail
    def box(self, layer, left, bottom, right, top):
        box = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return box
    def rect(self, layer, box):
        return self.box(layer, box.left, box.bottom, box.right, box.top)
    def device(self, path):
        if path in self.placed:
            raise SystemExit(f"{path} is drawn twice")
        self.placed.add(path)
        return self.schematic[path]
    def place(self, pcell, params, x, y, rotation=0, anchor=None):
        """Place a PCell with the lower left corner of its outline, or of its shapes on anchor, at x, y."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = db.DCplxTrans(1, rotation, False, 0, 0)
        if anchor is None:
            reference = cell.dbbox().transformed(trans)
        else:
            reference = span(*(shape.dbbox() for shape in cell.each_shape(self.layout.layer(*anchor)))).transformed(trans)
        trans = db.DCplxTrans(1, rotation, False, x - reference.left, y - reference.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans
    def shapes(self, cell, trans, layer):
        boxes = [shape.dbbox().transformed(trans) for shape in cell.each_shape(self.layout.layer(*layer))
                 if shape.is_box() or shape.is_polygon()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))
    def cuts(self, level, box, margin=0.06):
        """Fill a box with cuts between metal level and the one above, inside a margin."""
        size, pitch = CUTS.get(level, (CUT, CUT_PITCH))
        xs = cut_centres(box.left + margin, box.right - margin, size, pitch)
        ys = cut_centres(box.bottom + margin, box.top - margin, size, pitch)
        for cx in xs:
            for cy in ys:
                self.box(VIAS[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        return len(xs) * len(ys)
    def stack(self, low, high, box):
        """The same box on every metal from low to high, joined by full arrays of cuts."""
        for level in range(low, high + 1):
            self.rect(METALS[level], box)
        for level in range(low, high):
            margin = {M5: 0.1, TM1: 0.5}.get(level, 0.06)
            self.cuts(level, box.enlarged(-0.32, -0.32) if level == M5 else box, margin)
        return box
    def line(self, net, level, x, bottom, top, width=0.4):
        """A vertical line on one metal, with its top end left for the bias row to reach."""
        box = self.box(METALS[level], x - width / 2, bottom, x + width / 2, top)
        self.stubs.append((net, level, box))
        self.label(net, level, x, top - 0.2)
        return box
    def label(self, net, level, x, y, pin=False):
        """Name a net on a metal; a port is named on its pin alone, as the LEF abstract reads it."""
        if net in PORTS and not pin:
            return
        self.top.shapes(self.layout.layer(METALS[level][0], TEXT)).insert(db.DText(net_name(net), snap(x), snap(y)))
    def pin(self, net, level, box):
        self.rect(METALS[level], box)
        self.rect((METALS[level][0], PIN), box)
        self.label(net, level, box.center().x, box.center().y, pin=True)


# parts

def well_tap(d, x, y, in_nwell):
    """A 1 um tap. The kit's ntap1 brings nBuLay, which Magic reads as a deep n-well on the whole well."""
    if not in_nwell:
        d.place("ptap1", {"w": "1u", "l": "1u"}, x - 0.03, y - 0.03)
        return db.DBox(x, y, x + 1.0, y + 1.0)
    d.box(ACTIV, x, y, x + 1.0, y + 1.0)
    d.box(METALS[M1], x + 0.08, y + 0.03, x + 0.92, y + 0.97)
    for cx in (0.16, 0.5, 0.84):
        for cy in (0.16, 0.5, 0.84):
            d.box(CONT, x + cx - 0.08, y + cy - 0.08, x + cx + 0.08, y + cy + 0.08)
    return db.DBox(x, y, x + 1.0, y + 1.0)


def substrate_tie(d, box):
    """A p+ strip under a vss rail, its contacts up to the rail's Metal1: pSD on the box, active 0.1 um inside it.
    One along each long NMOS row holds every part of its N+ active within 20 um of a tie (LU.b)."""
    d.rect(PSD, box)
    active = d.rect(ACTIV, box.enlarged(-0.1, -0.1))
    for cx in cut_centres(active.left + 0.2, active.right - 0.2, 0.16, 0.5):
        for cy in cut_centres(active.bottom + 0.2, active.top - 0.2, 0.16, 0.5):
            d.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    return box


def row_height(d, *paths, iso=()):
    """Height between the rails of a row of transistors: gap, finger, gate band."""
    heights = []
    for path in paths:
        sizes = d.schematic[path][2]
        heights.append((GAP_ISO if path in iso else GAP) + sizes["w"] / int(sizes.get("ng", 1)) + 0.2 + BAND + BAND_RAIL)
    return snap(max(heights), 0.01)


class Fet:
    def __init__(self, **items):
        self.__dict__.update(items)


def transistor(d, path, x, near, up, height, near_net, taps=True, near_metal=M1, far_metal=M1, gap=GAP, tm1=False,
               tie=None, deep=False):
    """A transistor between two rails, its active GAP from the near rail's inner edge at y = near.
    up puts the gate band and the far rail above the active. The terminal on the near rail reaches
    it straight from the active; the one on the far rail crosses the gate band in Metal2 between
    islands that lift the band's Metal1 bar to a Metal3 to Metal5 manifold."""
    model, nets, sizes = d.device(path)
    drain, gate, source, body = nets
    if near_net not in (drain, source):
        raise SystemExit(f"{path} has no terminal on {near_net}")
    far_net = source if near_net == drain else drain
    tie = tie or ("near" if body == near_net else "far" if body == far_net else None)
    pmos = model.endswith("pmos")
    width, length, fingers = sizes["w"], sizes["l"], int(sizes.get("ng", 1))
    finger = width / fingers
    active = (gap, gap + finger)
    band = (active[1] + 0.2, active[1] + 0.2 + BAND)
    sign = 1 if up else -1
    def y(u):
        return near + sign * u
    def strip(layer, left, u0, right, u1):
        return d.box(layer, left, y(u0), right, y(u1))
    def cut(level, cx, u):
        d.box(VIAS[level], cx - CUT / 2, y(u) - CUT / 2, cx + CUT / 2, y(u) + CUT / 2)

    # split a wide PMOS into segments with a tap column between them
    per_segment = max(1, int(SEGMENT / (length + 0.38))) if pmos else fingers
    count = math.ceil(fingers / per_segment)
    shares = [fingers // count + (n < fingers % count) for n in range(count)]
    cursor, taps_x, bars = x + TAP, [x + 0.3], []
    for share in shares:
        params = {"w": f"{finger * share:.4g}u", "l": f"{length:.4g}u", "ng": share}
        cell, trans = d.place("pmos" if pmos else "nmos", params, cursor, min(y(active[0]), y(active[1])), anchor=ACTIV)
        strips = sorted({snap((box.left + box.right) / 2) for box in d.shapes(cell, trans, METALS[M1])})
        polys = sorted({(snap(box.left), snap(box.right)) for box in d.shapes(cell, trans, POLY)})
        pitch = strips[1] - strips[0]
        half = min(0.115, (pitch - 0.28) / 2 - 0.01)

        # take the far strips into Metal2 at the band's end of the active, the near strips straight out
        count = 1 + int((finger - 0.4) / CUT_PITCH) if deep else 1 + (finger >= 1.0) + (finger >= 1.5)
        wide = max(0.1, min(0.25, pitch - 0.42)) if deep else 0.1   # far Metal2 strips as wide as their spacing allows
        for k, cx in enumerate(strips):
            strip(METALS[M1], cx - half, active[0] if k % 2 == 0 else (-0.4 if near_metal == M1 else active[0]), cx + half, active[1])
            if k % 2 == 0:
                ends = [active[1] - 0.2 - CUT_PITCH * n for n in range(count)]
                for u in ends:
                    cut(M1, cx, u)
                strip(METALS[M2], cx - wide, ends[-1] - 0.15, cx + wide, height + 0.4)
            elif near_metal == M2 or deep:
                starts = [active[0] + 0.2 + CUT_PITCH * n for n in range(count)]
                for u in starts:
                    cut(M1, cx, u)
                strip(METALS[M2], cx - 0.1, -0.4, cx + 0.1, starts[-1] + 0.15)

        # join the fingers with a poly bar contacted over each finger, under a Metal1 bar
        strip(POLY, polys[0][0] - 0.1, active[1] + 0.18, polys[-1][1] + 0.1, active[1] + 0.48)
        for a, b in polys:
            strip(CONT, (a + b) / 2 - 0.08, active[1] + 0.25, (a + b) / 2 + 0.08, active[1] + 0.41)
        bars.append(strip(METALS[M1], strips[0] - 0.2, band[0], strips[-1] + 0.2, band[1]))

        # lift the bar through islands between the far strips
        for k, cx in enumerate(strips):
            if k % 2 == 1:
                strip(METALS[M2], cx - 0.145, band[0] + 0.1, cx + 0.145, band[1] - 0.07)
                for u in cut_centres(band[0] + 0.15, band[1] - 0.12, CUT, CUT_PITCH):
                    cut(M1, cx, u)
                    cut(M2, cx, u)
        cursor = strips[-1] + 0.6
        taps_x.append(cursor + 0.15)
        cursor += TAP
    right = taps_x[-1] + 1.3
    if taps == "left":
        taps_x = taps_x[:1]

    # run the manifold over the whole band, across the tap columns
    manifold = span(*bars)
    for level in (M3, M4, M5):
        d.rect(METALS[level], manifold)
    d.label(gate, M3, manifold.center().x, manifold.center().y)
    d.cuts(M3, manifold)
    d.cuts(M4, manifold)
    if tm1:
        # strap the manifold in TopMetal1 on its side nearer the active, clear of the far rail's TopMetal1
        edge = manifold.bottom if up else manifold.top
        strap = d.box(METALS[TM1], manifold.left, edge, manifold.right, edge + sign * 1.64)
        d.cuts(M5, strap, margin=0.61)

    # tie the body to the rail of its net at each end and between segments
    if taps:
        if tie is None:
            raise SystemExit(f"{path}: its body {body} is on neither rail")
        to_near = tie == "near"
        end = y(-0.4) if to_near else y(height + 0.4)
        for tx in taps_x:
            tap = well_tap(d, tx, (y(active[0]) + y(active[1])) / 2 - 0.5, pmos)
            centre = tap.center().y
            if (near_metal if to_near else far_metal) == M2:
                d.box(VIAS[M1], tx + 0.405, centre - 0.095, tx + 0.595, centre + 0.095)
                d.box(METALS[M2], tx + 0.25, centre + (0.25 if end < centre else -0.25), tx + 0.75, end)
            else:
                d.box(METALS[M1], tx + 0.08, centre, tx + 0.92, end)
    if pmos:
        # Hold the well 0.24 um round the 1 um taps, which a finger under 0.86 um would not.
        middle = (active[0] + active[1]) / 2
        half = max(finger / 2 + 0.31, 0.74)
        strip(NWELL, x, middle - half, right, middle + half)
    outline = db.DBox(x, min(y(0), y(height)), right, max(y(0), y(height)))
    return Fet(path=path, outline=outline, band=manifold, near=near_net, far=far_net, gate=gate,
               left=x, right=right, inner=(x + TAP - 0.2, taps_x[-1] - 0.3))


def rail(d, bottom, top, pieces, metals=(M1, M2), name=True):
    """A rail of Metal1 and Metal2 joined by Via1, one piece for each run of a net: [(net, left, right)].
    Returns {net: [box, ...]}."""
    runs = []
    for net, left, right in sorted(pieces, key=lambda piece: piece[1]):
        if runs and runs[-1][0] == net and left <= runs[-1][2] + 3.0:
            runs[-1][2] = max(runs[-1][2], right)
        elif runs and left < runs[-1][2] + 0.3:
            raise SystemExit(f"rail at {bottom:g} um: {runs[-1][0]} and {net} overlap")
        else:
            runs.append([net, left, right])
    found = {}
    for net, left, right in runs:
        box = db.DBox(left, bottom, right, top)
        for level in metals:
            d.rect(METALS[level], box)
        if M1 in metals and M2 in metals:
            d.cuts(M1, box)
        if name:
            d.label(net, M2, box.center().x, box.center().y)
        if net in SUPPLIES and M2 in metals:
            d.rails.append([net, box, M2])
        found.setdefault(net, []).append(box)
    return found


def raise_rail(d, box, high):
    """Stack a supply rail from Metal2 up to metal high along its length."""
    entry = next(entry for entry in d.rails if entry[1] == box)
    d.stack(M2, high, box)
    entry[2] = high


def isolbox(d, path, left, bottom, right, top):
    """An isolbox of the drawn size, its outer edge at the middle of the rails it lies under."""
    model, nets, sizes = d.device(path)
    if model != "isolbox" or nets[1] != "vdd":
        raise SystemExit(f"{path} is not an isolbox with its ring on vdd")
    size_x, size_y = round(right - left, 2), round(top - bottom, 2)
    wanted = tuple(sorted((round(sizes["l"], 2), round(sizes["w"], 2)), reverse=True))
    if tuple(sorted((size_x, size_y), reverse=True)) != wanted:
        d.notes.append(f"{path} drawn {size_x:g} x {size_y:g} um, schematic {wanted[0]:g} x {wanted[1]:g} um")
    d.place("isolbox", {"l": f"{size_x:.2f}u", "w": f"{size_y:.2f}u", "cont_ring": "O"}, left, bottom)
    return db.DBox(left, bottom, right, top)


def isolated(d, path, box_path, x, near, up, height, near_net, rails, far_metal=M1, tm1=False, deep=False):
    """A transistor in its own p-well: the isolbox spans the device from the middle of one rail to
    the middle of the other, and the device sits inside its rim."""
    rim = 1.05 + 0.5
    fet = transistor(d, path, x + rim, near, up, height, near_net, near_metal=M2, far_metal=far_metal, gap=GAP_ISO, tm1=tm1,
                     deep=deep)
    near_rail, far_rail = rails
    sign = 1 if up else -1
    a, b = near - sign * near_rail / 2, near + sign * (height + far_rail / 2)
    box = isolbox(d, box_path, x, min(a, b), fet.right + rim, max(a, b))
    fet.outline, fet.left, fet.right = db.DBox(box.left, fet.outline.bottom, box.right, fet.outline.top), box.left, box.right
    return fet


def capacitor(d, path, x, y):
    """A MIM with its bottom plate's lower left corner at x, y. One larger than the kit allows (MIM.g)
    is drawn as equal square units side by side. Returns the TopMetal1 and Metal5 plates of each unit."""
    model, nets, sizes = d.device(path)
    units = math.ceil(sizes["w"] * sizes["l"] / MIM_AREA)
    side = snap(math.sqrt(sizes["w"] * sizes["l"] / units), 0.01) if units > 1 else None
    plates = []
    for _ in range(units):
        params = {"w": f"{side or sizes['w']:.4g}u", "l": f"{side or sizes['l']:.4g}u"}
        cell, trans = d.place("cmim", params, x, y)
        top, bottom = d.shapes(cell, trans, METALS[TM1])[0], d.shapes(cell, trans, METALS[M5])[0]
        plates.append((top, bottom))
        x = bottom.right + 2.0
    return plates


def resistor(d, path, x, y, across=False, reverse=False):
    """A resistor with the lower left corner of its outline at x, y, its heads at the bottom and top,
    or at the left and right with across. Returns each head's Metal1 in node order, and the outline."""
    model, nets, sizes = d.device(path)
    params = {"w": f"{sizes['w']:.4g}u", "l": f"{sizes['l']:.4g}u", "ps": "0.18u"}
    if model != "rsil":
        params["b"] = 0
    cell, trans = d.place(model, params, x, y, rotation=(90 if reverse else 270) if across else (180 if reverse else 0))
    heads = sorted(d.shapes(cell, trans, METALS[M1]), key=lambda box: box.left if across else box.bottom)
    return ([heads[-1], heads[0]] if reverse else [heads[0], heads[-1]]), cell.dbbox().transformed(trans)


def inputs(d, x, y, edge):
    """C2 on rfin_cs at the bottom, and the matching pair above it on x with C1 and Rf on rfin between
    the pair and the pins, which leave by the left edge at x = edge."""
    gap = 2.0

    # draw C2 as four units in two rows, bottom plates joined in Metal5 and top plates in TopMetal1
    plates = []
    for n, path in enumerate(("xcancel.XC2A", "xcancel.XC2B", "xcancel.XC2C", "xcancel.XC2D")):
        plates += capacitor(d, path, x + (n % 2) * (53.7 + gap), y + (n // 2) * (53.7 + gap))
    for a, b in ((0, 1), (2, 3), (0, 2), (1, 3)):
        (top_a, bottom_a), (top_b, bottom_b) = plates[a], plates[b]
        if b == a + 1:
            middle = bottom_a.center().y
            d.box(METALS[M5], bottom_a.right - 1.0, middle - 10.0, bottom_b.left + 1.0, middle + 10.0)
            d.box(METALS[TM1], top_a.right - 1.0, middle - 10.0, top_b.left + 1.0, middle + 10.0)
        else:
            middle = bottom_a.center().x
            d.box(METALS[M5], middle - 10.0, bottom_a.top - 1.0, middle + 10.0, bottom_b.bottom + 1.0)
            d.box(METALS[TM1], middle - 10.0, top_a.top - 1.0, middle + 10.0, top_b.bottom + 1.0)
    c2_top = plates[2][1].top

    # feed the bottom plates from the rfin_cs pin at the top left corner
    corner = plates[2][1]
    feed = db.DBox(edge, corner.top - 8.0, corner.left + 1.0, corner.top)
    d.rect(METALS[M5], feed)
    d.box(METALS[TM1], edge, feed.bottom, corner.left - 1.0, feed.top)
    d.cuts(M5, db.DBox(edge + 0.5, feed.bottom, corner.left - 1.0, feed.top), margin=0.5)
    d.pin("rfin_cs", TM1, db.DBox(edge, feed.bottom, edge + 2.0, feed.top))

    # draw C1 above C2, Rf across to its right with a via stack on its rfin head, then the pair
    y_m = c2_top + 3.0
    (c1_top, c1_bottom), = capacitor(d, "xmatch.XC1", x, y_m)
    rf_heads, rf_box = resistor(d, "xmatch.XRF", c1_bottom.right + 9.0, y_m + 1.0, across=True)
    rf_in, rf_x = rf_heads
    pad = d.stack(M1, M5, db.DBox(rf_in.left - 6.0, rf_in.bottom, rf_in.right, rf_in.top))
    mx = rf_box.right + 1.0
    h_n = row_height(d, "xmatch.XM1N")
    h_p = row_height(d, "xmatch.XM1P", "xbias.XMP1R")
    x_bottom = y_m + SUPPLY_RAIL + h_n
    x_top = x_bottom + RAIL
    m1n = transistor(d, "xmatch.XM1N", mx, x_bottom, False, h_n, "x", tm1=True)
    m1p = transistor(d, "xmatch.XM1P", mx, x_top, True, h_p, "x")
    m1pr = transistor(d, "xbias.XMP1R", m1n.right + 1.0, x_top, True, h_p, "vbp1")
    vdd_bottom = x_top + h_p
    swp = transistor(d, "xmatch.XSWP", m1p.band.left - 9.0, vdd_bottom + SUPPLY_RAIL, True, row_height(d, "xmatch.XSWP"), "vdd")

    # draw the rails, vdd on past the pair under SWP, x from Rf's head on, stacked to Metal5
    rails = {"vss": rail(d, y_m, y_m + SUPPLY_RAIL, [("vss", m1n.left, m1pr.right)])["vss"][0],
             "vdd": rail(d, vdd_bottom, vdd_bottom + SUPPLY_RAIL, [("vdd", swp.left, m1pr.right)])["vdd"][0]}
    substrate_tie(d, db.DBox(m1n.left + 0.3, y_m + 0.5, m1n.right - 0.3, y_m + SUPPLY_RAIL - 0.5))
    levels = rail(d, x_bottom, x_top, [("x", rf_x.left, m1n.right), ("vbp1", m1pr.left, m1pr.right)])
    x_rail = levels["x"][0]
    d.stack(M2, M5, x_rail)
    x_exit = db.DBox(x_rail.right - 0.5, x_rail.bottom, m1pr.right + 1.0, x_rail.top)
    for level in (M4, M5):
        d.rect(METALS[level], x_exit)
    d.cuts(M4, db.DBox(x_rail.right + 0.3, x_rail.bottom, x_exit.right, x_rail.top))

    # close the diode of the M1P replica in Metal3 at its right end
    vbp1 = levels["vbp1"][0]
    link = d.box(METALS[M3], m1pr.band.right - 0.8, vbp1.bottom, m1pr.band.right, m1pr.band.top)
    d.cuts(M2, db.DBox(link.left, vbp1.bottom, link.right, vbp1.top))

    # join rfin in TopMetal1: the pin into C1's plate, C1 over Rf's head stack onto M1N's gate band
    d.pin("rfin", TM1, db.DBox(edge, c1_top.bottom, edge + 2.0, c1_top.bottom + 7.0))
    d.box(METALS[TM1], edge, c1_top.bottom, c1_top.left + 1.0, c1_top.bottom + 7.0)

    # flank the pair with vss pins in TopMetal2, joined down the edge to the vss spine
    for low in (feed.bottom - 9.0, c1_top.bottom + 9.0):
        d.pin("vss", TM2, db.DBox(0.0, low, edge + 2.0, low + 7.0))
    d.box(METALS[TM2], 0.0, SPINE - 1.0, edge, c1_top.bottom + 16.0)
    bridge = d.box(METALS[TM1], c1_top.right - 1.0, y_m + 2.0, m1n.band.left + 6.0, x_bottom - 0.6)
    d.cuts(M5, db.DBox(pad.left, max(pad.bottom, bridge.bottom), pad.right, min(pad.top, bridge.top)), margin=0.5)

    # join gp in Metal5: C1's bottom plate onto M1P's gate band
    d.box(METALS[M5], c1_bottom.right - 1.0, m1p.band.bottom, m1p.band.left + 1.0, m1p.band.top)

    # bias M1P's gate from vbp1 through RB1 over the vdd rail, its gp head down across the rail in Metal5
    top = vdd_bottom + SUPPLY_RAIL
    (gp_head, vbp1_head), _ = resistor(d, "xmatch.XRB1", m1p.band.left + 2.0, top + 1.0, across=True)
    d.stack(M1, M5, db.DBox(gp_head.left - 0.2, gp_head.bottom, gp_head.right + 0.2, gp_head.top))
    d.box(METALS[M5], gp_head.left - 0.2, m1p.band.bottom, gp_head.right + 0.2, gp_head.top)
    head_stack(d, vbp1_head, M3, "right")
    d.line("vbp1", M3, vbp1_head.center().x + 0.3, vbp1_head.bottom, d.top_of_band)
    d.line("vbp1", M3, m1pr.band.left + 0.4, m1pr.band.bottom, d.top_of_band, width=0.8)

    # turn M1P off asleep through SWP on the rail beside RB1, its drain on a piece over to RB1's gp head
    gp = rail(d, swp.outline.top, swp.outline.top + RAIL, [("xmatch.gp", swp.left + 0.3, gp_head.right + 0.2)])["xmatch.gp"][0]
    d.box(METALS[M1], gp_head.left - 0.2, gp_head.top - 0.4, gp_head.right + 0.2, gp.top)
    d.line("pdb", M3, swp.band.center().x, swp.band.bottom, d.top_of_band)
    return {"rails": rails, "c2": plates, "x": x_exit, "m1n": m1n, "m1p": m1p, "m1pr": m1pr,
            "right": m1pr.right, "top": top}

def core(d, x, y, rail_left):
    """M2 with its cascode MC above it on c2, the follower M3 and the bleed M4 above them on lnaout,
    and the replicas that set I2 and I3 at the right end of each row. Rows from vss at y up to vdd."""
    iso = ("xcancel.XM3", "xbias.XM3R")
    h1 = row_height(d, "xcancel.XM2", "xbias.XM2D", "xbias.XM2R")
    h2 = row_height(d, "xcancel.XMC", "xbias.XMCR", "xbias.XMCRR")
    h3 = row_height(d, "xcancel.XM3", "xcancel.XM4", "xbias.XM4R", "xbias.XM3R", iso=iso)
    c2_bottom = y + SUPPLY_RAIL + h1
    out_bottom = c2_bottom + RAIL + h2
    vdd_bottom = out_bottom + RAIL + h3

    # draw M2 and its replicas with their gate bands down on vss, and MC and its replicas over them hung
    # from the lnaout rail, their gate bands down on c2, so that the strips crossing vbc are the quiet ones
    m2 = transistor(d, "xcancel.XM2", x, c2_bottom, False, h1, "xcancel.c2", deep=True)
    m2d = transistor(d, "xbias.XM2D", m2.right + 3.0, c2_bottom, False, h1, "xbias.c2r", deep=True)
    m2r = transistor(d, "xbias.XM2R", m2d.right + 1.0, c2_bottom, False, h1, "xbias.c2rr", deep=True)
    mc = transistor(d, "xcancel.XMC", x, out_bottom, False, h2, "lnaout", taps=False, near_metal=M2)
    mcr = transistor(d, "xbias.XMCR", m2d.left, out_bottom, False, h2, "vb2", taps=False, near_metal=M2)
    mcrr = transistor(d, "xbias.XMCRR", m2r.left, out_bottom, False, h2, "xbias.lr", taps=False, near_metal=M2)

    # draw M3 in its p-well hung from vdd, its gate band down on lnaout, where the strips that cross it follow
    # the gate; M4 on lnaout and the I3 replicas on lr, gate bands up under vdd
    m3 = isolated(d, "xcancel.XM3", "xcancel.XISO", x, vdd_bottom, False, h3, "vdd", (SUPPLY_RAIL, RAIL), far_metal=M2)
    m4 = transistor(d, "xcancel.XM4", m3.right + 1.0, out_bottom + RAIL, True, h3, "lnaout", deep=True)
    m4r = transistor(d, "xbias.XM4R", mcrr.left, out_bottom + RAIL, True, h3, "xbias.lr", deep=True)
    m3r = isolated(d, "xbias.XM3R", "xbias.XISOR", m4r.right + 1.0, out_bottom + RAIL, True, h3, "xbias.lr", (RAIL, SUPPLY_RAIL))

    # draw the rails
    rails = {}
    rails["vss"] = rail(d, y, y + SUPPLY_RAIL, [("vss", rail_left, m2r.right)])["vss"][0]
    # tie the substrate under the vss rail along M2, which also holds MC's active above it within reach
    substrate_tie(d, db.DBox(m2.left + 0.3, y + 0.5, m2.right - 0.3, y + SUPPLY_RAIL - 0.5))
    rail(d, c2_bottom, c2_bottom + RAIL, [(fet.near, fet.left, fet.right) for fet in (m2, m2d, m2r)])
    levels = rail(d, out_bottom, out_bottom + RAIL, [("lnaout", x, mc.right), ("vb2", mcr.left, mcr.right),
                                                    ("xbias.lr", mcrr.left, m3r.inner[1])], metals=(M2,))
    for fet in (m4, m4r):
        rail(d, out_bottom, out_bottom + RAIL, [(fet.near, fet.left + 0.3, fet.right - 0.3)], metals=(M1, M2), name=False)
    vdd_top = vdd_bottom + SUPPLY_RAIL
    whole = rail(d, vdd_bottom, vdd_top, [("vdd", rail_left, m3r.left + 0.8)])["vdd"][0]
    d.rails = [entry for entry in d.rails if entry[1] != whole]
    rails["vdd"] = db.DBox(whole.left, whole.bottom, m4.right, whole.top)
    d.rails += [["vdd", rails["vdd"], M2], ["vdd", db.DBox(m4.right, whole.bottom, whole.right, whole.top), M2]]
    levels_f = rail(d, vdd_bottom, vdd_top, [("xbias.f", m3r.inner[0], m3r.inner[1])], metals=(M2,))

    # join the cascode gates in Metal1 across the gaps between their bands
    for first, second in ((mc, mcr), (mcr, mcrr)):
        low, high = max(first.band.bottom, second.band.bottom), min(first.band.top, second.band.top)
        d.box(METALS[M1], first.band.right - 0.1, low, second.band.left + 0.1, high)

    # join the replica gates of M2 over their tap columns
    for level in (M3, M4):
        d.box(METALS[level], m2d.band.right - 0.1, max(m2d.band.bottom, m2r.band.bottom), m2r.band.left + 0.1, min(m2d.band.top, m2r.band.top))

    # stack lnaout in Metal2 to Metal5 along M3 and M4, and on to the right end of the rows over the replicas
    lnaout = levels["lnaout"][0]
    d.stack(M2, M5, lnaout)
    exit_box = db.DBox(lnaout.right - 0.5, lnaout.bottom, m3r.right + 2.0, lnaout.top)
    for level in (M4, M5):
        d.rect(METALS[level], exit_box)
    d.cuts(M4, db.DBox(lnaout.right + 0.3, lnaout.bottom, exit_box.right, lnaout.top))
    strap = d.box(METALS[TM1], lnaout.left, lnaout.bottom, lnaout.right + 2.0, lnaout.top)
    d.cuts(M5, strap, margin=0.5)

    # take vb2 from the cascode replica's drain down to the replica gates of M2 in Metal3
    vb2 = levels["vb2"][0]
    column = db.DBox(m2.right + 0.6, m2d.band.bottom, m2.right + 1.4, vb2.top)
    d.rect(METALS[M3], column)
    d.rect(METALS[M3], db.DBox(column.left, vb2.bottom, vb2.right, vb2.top))
    d.cuts(M2, vb2)
    d.rect(METALS[M3], db.DBox(column.left, m2d.band.bottom, m2d.band.left + 1.0, m2d.band.top))
    d.line("vb2", M3, column.center().x + 5.0, vb2.bottom, d.top_of_band, width=0.6)
    d.box(METALS[M3], column.left, vb2.bottom, column.center().x + 5.3, vb2.top)

    # put C3 over M3, its bottom plate down across the vdd rail and the device onto the band, and C4 over M4 with its top plate so
    (c3_top, c3_bottom), = capacitor(d, "xcancel.XC3", m3.left + 3.0, vdd_top + 1.5)
    d.box(METALS[M5], max(c3_bottom.left, m3.band.left), m3.band.bottom, min(c3_bottom.right, m3.band.right), c3_bottom.bottom + 1.0)
    (c4_top, c4_bottom), = capacitor(d, "xcancel.XC4", m4.left, vdd_top + 1.5)
    strap = d.box(METALS[TM1], m4.band.left, m4.band.bottom - 0.4, m4.band.left + 8.0, c4_top.bottom + 1.0)
    d.cuts(M5, db.DBox(strap.left + 0.4, m4.band.bottom, strap.right - 0.4, m4.band.top), margin=0.1)
    raise_rail(d, rails["vdd"], M4)
    d.stack(M4, M5, db.DBox(m4.left + 16.0, vdd_bottom, m4.left + 25.5, vdd_top))
    d.box(METALS[M5], m4.left + 16.0, vdd_top - 1.0, m4.left + 25.5, c4_bottom.bottom + 1.0)

    # bias M3's and M4's gates through RB3 over C3's right end and RB4 on C4's right
    (g3_head, vb3_head), _ = resistor(d, "xcancel.XRB3", c3_bottom.right - 6.0, c3_bottom.top + 1.0)
    d.stack(M1, M5, db.DBox(g3_head.left - 0.3, c3_bottom.top - 1.0, g3_head.right + 0.3, g3_head.top))
    head_stack(d, vb3_head, M3, "up")
    d.line("vb3", M3, vb3_head.center().x, vb3_head.bottom, d.top_of_band)
    (vb4_head, g4_head), _ = resistor(d, "xcancel.XRB4", c4_bottom.right + 1.5, c4_top.top - 8.0, reverse=True)
    # the stack's Metal5 runs 0.25 um over RB4's body, so that two TopVia1 cuts land on it and on the tab
    g4_pad = d.stack(M1, M5, db.DBox(g4_head.left, g4_head.bottom - 1.0, g4_head.right, g4_head.top))
    g4_m5 = d.box(METALS[M5], g4_pad.left, g4_pad.bottom, g4_pad.right, g4_pad.top + 0.25)
    g4_tab = d.box(METALS[TM1], c4_top.right - 1.0, g4_head.bottom - 1.5, g4_head.right + 0.4, g4_head.bottom + 1.0)
    d.cuts(M5, g4_m5 & g4_tab.enlarged(-0.32, -0.32), margin=0.1)
    head_stack(d, vb4_head, M3, "up")
    d.line("vb4", M3, vb4_head.center().x, vb4_head.bottom, d.top_of_band)

    # take the replica gates vb3 and vb4 and the replica drain f up to the bias row
    for fet, net in ((m4r, "vb4"), (m3r, "vb3")):
        d.line(net, M3, fet.band.left + 0.4, fet.band.bottom, d.top_of_band, width=0.8)
    f = levels_f["xbias.f"][0]
    d.box(METALS[M2], f.left, f.bottom, m3r.right + 1.0, f.top)
    d.cuts(M2, db.DBox(m3r.right + 0.2, f.bottom, m3r.right + 1.0, f.top))
    d.line("xbias.f", M3, m3r.right + 0.6, f.bottom, d.top_of_band, width=0.8)

    # put CC under the core, fed from MC's gate band at its left end in Metal3 and Metal4, and take vbc up at the right end
    (cc_top, cc_bottom), = capacitor(d, "xcancel.XCC", x - 4.0, y - 53.0)
    pad = db.DBox(x - 4.0, cc_top.top + 1.9, x + 1.0, cc_top.top + 4.9)
    d.rect(METALS[TM1], db.DBox(pad.left, cc_top.top - 1.0, pad.right, pad.top))
    d.stack(M3, M5, pad)
    d.cuts(M5, pad, margin=0.45)
    for level in (M3, M4):
        d.box(METALS[level], x - 4.0, pad.bottom, x - 1.5, mc.band.top)
        d.box(METALS[level], x - 4.0, mc.band.bottom, mc.band.left + 1.0, mc.band.top)
    d.cuts(M3, db.DBox(x - 4.0, pad.top, x - 1.5, mc.band.top))
    d.stack(M2, M5, db.DBox(cc_bottom.right - 12.0, y, cc_bottom.right, y + SUPPLY_RAIL))
    d.box(METALS[M5], cc_bottom.right - 12.0, cc_bottom.top - 1.0, cc_bottom.right, y + 1.0)
    for level in (M1, M3):
        d.box(METALS[level], mcrr.band.right - 0.1, mcrr.band.bottom, m3r.right + 2.6, mcrr.band.top)
    d.cuts(M1, db.DBox(m3r.right + 1.6, mcrr.band.bottom, m3r.right + 2.6, mcrr.band.top))
    d.cuts(M2, db.DBox(m3r.right + 1.6, mcrr.band.bottom, m3r.right + 2.6, mcrr.band.top))
    d.box(METALS[M2], m3r.right + 1.6, mcrr.band.bottom, m3r.right + 2.6, mcrr.band.top)
    d.line("vbc", M3, m3r.right + 2.1, mcrr.band.bottom, d.top_of_band, width=1.0)

    # bias M2's gate from vb2 through RB2 under the vss rail, each head up across the rail in Metal3
    (g2_head, vb2_head), rb2_box = resistor(d, "xcancel.XRB2", m2d.band.left + 1.0 - 11.4, y - 2.2, across=True)
    for head, band in ((g2_head, m2.band), (vb2_head, m2d.band)):
        d.stack(M1, M3, db.DBox(head.left - 0.2, head.bottom, head.right + 0.2, head.top))
        d.box(METALS[M3], head.left - 0.2, head.bottom, head.right + 0.2, band.top)

    # feed the vss rail under M2 from a plate beside CC, Metal4 to TopMetal1 over RB2, taken down onto
    # the rail in Metal3 either side of the g2 riser, for a strap from the vss spine
    plate = db.DBox(cc_bottom.right + 2.4, y - 48.0, m2.right, y + SUPPLY_RAIL)
    for left, right in ((plate.left, g2_head.left - 0.7), (g2_head.right + 0.7, plate.right)):
        piece = d.box(METALS[M3], left, y, right, y + SUPPLY_RAIL - 0.05)
        d.cuts(M2, piece)
        d.cuts(M3, piece)
    d.stack(M4, M5, plate)
    top = d.box(METALS[TM1], plate.left, plate.bottom, plate.right, y + SUPPLY_RAIL - 0.95)
    d.cuts(M5, top.enlarged(-0.32, -0.32), margin=0.1)
    d.ties.append(("vss", db.DBox(plate.left, plate.bottom, plate.right, y - 2.0)))

    # and raise the rail to Metal4 from the plate on to the vbc pad, cut between the rail's other stacks
    run = db.DBox(pad.right + 0.5, y, g2_head.left - 0.7, y + SUPPLY_RAIL - 0.05)
    for level in (M3, M4):
        d.rect(METALS[level], run)
    for left, right in ((m2.left + 2.0, m2.left + 15.5), (m2.left + 26.0, cc_bottom.right - 12.5)):
        for level in (M2, M3):
            d.cuts(level, db.DBox(left, y, right, y + SUPPLY_RAIL - 0.05))

    # turn M2 off asleep through SW2 under the vss rail past RB2, its drain on a piece back under RB2 to the g2 head
    sw2 = transistor(d, "xcancel.XSW2", rb2_box.right + 0.6, y, False, row_height(d, "xcancel.XSW2"), "vss")
    low = sw2.outline.bottom
    g2 = rail(d, low - RAIL, low, [("xcancel.g2", g2_head.left - 0.2, sw2.right - 0.3)])["xcancel.g2"][0]
    d.box(METALS[M1], g2_head.left - 0.2, g2.top - 0.4, g2_head.right + 0.2, g2_head.top)

    # turn MC off asleep through SWC under CC, on a vss rail that the vss spine takes, its drain up onto CC's vbc plate
    swc_rail = rail(d, 5.0, 5.0 + SUPPLY_RAIL, [("vss", cc_bottom.right - 12.0, cc_bottom.right - 6.5)])["vss"][0]
    swc = transistor(d, "xcancel.XSWC", swc_rail.left, swc_rail.top, True, row_height(d, "xcancel.XSWC"), "vss")
    vbc = rail(d, swc.outline.top, swc.outline.top + RAIL, [("vbc", swc.left - 2.5, swc.right - 0.3)])["vbc"][0]
    pad = d.stack(M2, M5, db.DBox(vbc.left, vbc.bottom, vbc.left + 2.0, vbc.top))
    d.box(METALS[TM1], pad.left, pad.bottom, pad.right, cc_top.bottom + 1.0)
    d.cuts(M5, pad, margin=0.45)

    # turn M4 off asleep through SW4 over C4, on a vdd rail joined to C4's bottom plate, its drain up from C4's g4 plate
    rail_box = rail(d, c4_bottom.top + 0.3, c4_bottom.top + 0.3 + SUPPLY_RAIL, [("vdd", m4.right + 4.0, m4.right + 9.5)])["vdd"][0]
    raise_rail(d, rail_box, M5)
    d.box(METALS[M5], rail_box.left, c4_bottom.top - 0.5, rail_box.right, rail_box.top)
    sw4 = transistor(d, "xcancel.XSW4", rail_box.left, rail_box.top, True, row_height(d, "xcancel.XSW4"), "vdd")
    g4 = rail(d, sw4.outline.top, sw4.outline.top + RAIL, [("xcancel.g4", m4.right + 1.0, sw4.right - 0.3)])["xcancel.g4"][0]
    pad = d.stack(M2, M5, db.DBox(g4.left, g4.bottom, g4.left + 2.0, g4.top))
    d.box(METALS[TM1], pad.left, c4_top.top - 1.0, pad.right, pad.top)
    d.cuts(M5, pad, margin=0.45)
    d.line("pdb", M3, sw4.band.center().x, sw4.band.bottom, d.top_of_band)
    return {"rails": rails, "m2": m2, "mc": mc, "m3": m3, "m4": m4, "m2d": m2d, "m2r": m2r, "mcr": mcr, "m4r": m4r, "m3r": m3r,
            "lnaout": exit_box, "vb2": vb2, "top": vdd_top, "right": m3r.right + 3.0, "c3": (c3_top, c3_bottom), "plate": plate,
            "sw2": sw2, "swc": swc}


def head_stack(d, head, high, out):
    """A via stack from a resistor head's Metal1 up to metal high, on a pad reaching out from the head."""
    grow = {"left": (-0.6, 0, 0, 0), "right": (0, 0, 0.6, 0), "down": (0, -0.6, 0, 0), "up": (0, 0, 0, 0.6)}[out]
    pad = db.DBox(head.left + grow[0], head.bottom + grow[1], head.right + grow[2], head.top + grow[3])
    return d.stack(M1, high, pad)


def string(d, units, x, y, pitch=5.6):
    """rsil units lying across, stacked from y up, each given as (path, net on its left head), joined
    row to row where they share a net by Metal1 and Metal2 pads that reach out past the heads.
    Returns {net: head} of the heads that no link joins, and the outline."""
    rows, outline = [], db.DBox()
    for k, (path, left_net) in enumerate(units):
        nets = d.schematic[path][1][:2]
        pair, box = resistor(d, path, x, y + k * pitch, across=True, reverse=nets[0] != left_net)
        rows.append(dict(zip(nets, pair)))
        outline += box
    free = {}
    for k, heads in enumerate(rows):
        for net, head in heads.items():
            partner = [other[net] for other in rows[max(0, k - 1):k] if net in other]
            if partner:
                low, high = partner[0], head
                left = head.center().x < outline.center().x
                pad = db.DBox(low.left - 3.0 if left else low.left, low.bottom, low.right if left else low.right + 3.0, high.top)
                d.stack(M1, M3, pad)
                d.label(net, M2, pad.center().x, pad.center().y)
            elif not any(net in other for other in rows[k + 1:k + 2]):
                free[net] = head
    return free, outline


def end_pad(d, head, rail_box, high=M3, above=None):
    """A head's Metal1 to Metal3 pad, reaching out to the left and on to the near edge of a rail, and
    stacked on up to high (above a height, where lines cross the pad lower down)."""
    toward = rail_box.top if rail_box.top < head.bottom else rail_box.bottom
    pad = db.DBox(head.left - 4.5, min(head.bottom, toward), head.right, max(head.top, toward))
    for level in (M1, M2, M3):
        d.rect(METALS[level], pad)
    d.cuts(M1, pad, margin=0.2)
    d.cuts(M2, pad, margin=0.2)
    if high > M3:
        d.stack(M3, high, db.DBox(pad.left, max(pad.bottom, above or pad.bottom), pad.right, pad.top))
    return pad


def splitter(d, x, y, lnaout):
    """M5 in its p-well between its loads, RD above on spn and RS below on spp, with C5 on its left
    from lnaout and the trim bank on its right. Rows from vss at y up to vdd."""
    (c5_top, c5_bottom), = capacitor(d, "xsplit.XC5", x, y)
    corridor = c5_bottom.right
    xs = corridor + 18.0

    # draw the strings and M5 between them, each string's ends on the left towards its rails
    rs, rs_box = string(d, [("xsplit.XRS4", "vss"), ("xsplit.XRS3", "xsplit.rs2"), ("xsplit.XRS2", "xsplit.rs2"),
                            ("xsplit.XRS1", "spp")], xs, y + SUPPLY_RAIL + 0.6)
    spp_bottom = rs_box.top + 0.6
    h5 = row_height(d, "xsplit.XM5", iso=("xsplit.XM5",))
    spn_bottom = spp_bottom + RAIL + h5
    m5 = isolated(d, "xsplit.XM5", "xsplit.XISO5", xs, spn_bottom, False, h5, "spn", (RAIL, RAIL), far_metal=M2, tm1=True,
                  deep=True)
    rd, rd_box = string(d, [("xsplit.XRD4", "spn"), ("xsplit.XRD3", "xsplit.rd2"), ("xsplit.XRD2", "xsplit.rd2"),
                            ("xsplit.XRD1", "vdd")], xs, spn_bottom + RAIL + 0.6)
    vdd_bottom = rd_box.top + 0.6

    # draw the rails: spn and spp in Metal2 over M5's ring, stacked to Metal5 on past the trim bank to the outputs
    right = max(m5.right, rs_box.right) + 52.0
    rails = {}
    spp = rail(d, spp_bottom, spp_bottom + RAIL, [("spp", xs - 3.2, right)], metals=(M2,))["spp"][0]
    spn = rail(d, spn_bottom, spn_bottom + RAIL, [("spn", xs - 3.2, right)], metals=(M2,))["spn"][0]
    for box, sign in ((spp, -1), (spn, 1)):
        d.stack(M2, M5, box)
        edge = box.top if sign > 0 else box.bottom
        wider = db.DBox(max(rs_box.right, rd_box.right) + 3.5, edge, box.right, edge + sign * 1.2)
        for level in (M2, M3, M4, M5):
            d.rect(METALS[level], wider)
        for level in (M2, M3, M4):
            d.cuts(level, db.DBox(wider.left, edge + sign * 0.2, wider.right, edge + sign * 1.2))

    # join each string's ends to its rails
    end_pad(d, rs["spp"], spp)
    end_pad(d, rd["spn"], spn)

    # tie M5's isolbox ring to vdd at the middle of its right side, for a strap above to take
    ring = m5.outline
    cy = (spp.top + spn.bottom) / 2
    d.box(VIAS[M1], ring.right - 0.605, cy - 0.095, ring.right - 0.415, cy + 0.095)
    tie = d.stack(M2, M5, db.DBox(ring.right - 0.8, cy - 0.9, ring.right + 1.6, cy + 0.9))
    d.rect(METALS[TM1], db.DBox(tie.left, cy - 1.1, ring.right + 23.0, cy + 1.1))
    d.cuts(M5, db.DBox(tie.left + 0.32, cy - 0.9, tie.right - 0.32, cy + 0.9), margin=0.1)
    tie = db.DBox(ring.right + 17.0, cy - 1.1, ring.right + 23.0, cy + 1.1)
    d.ties.append(("vdd", tie))

    # draw the trim bank under spp, past M5's ring or RS, whichever reaches further: binary units
    # switched to vss, their top plates up onto spp
    units = [("xsplit.XCT0",), ("xsplit.XCT1A", "xsplit.XCT1B"), ("xsplit.XCT2A", "xsplit.XCT2B", "xsplit.XCT2C", "xsplit.XCT2D")]
    switches = ["xsplit.XMT0", "xsplit.XMT1", "xsplit.XMT2"]
    h_t = row_height(d, *switches, "xbias.XMSENSE") + 1.55
    piece_bottom = y + SUPPLY_RAIL + h_t
    cursor = max(ring.right, rs_box.right) + 3.0
    for n, (group, switch) in enumerate(zip(units, switches)):
        fet = transistor(d, switch, cursor, piece_bottom, False, h_t, d.schematic[switch][1][0], gap=2.0)
        piece = rail(d, piece_bottom, piece_bottom + RAIL, [(fet.near, fet.left, fet.right)])[fet.near][0]
        plates = []
        for n, path in enumerate(group):
            plates += capacitor(d, path, fet.left + n * 5.0, piece.top + 1.5)
        bottom = span(*(plate[1] for plate in plates))
        d.rect(METALS[M5], bottom)
        d.stack(M2, M5, db.DBox(piece.left + 0.3, piece.bottom, piece.left + 2.2, bottom.bottom + 1.0))
        for top_plate, _ in plates:
            tab = d.box(METALS[TM1], top_plate.center().x - 0.82, top_plate.top - 0.5, top_plate.center().x + 0.82, spp.top - 0.2)
            d.cuts(M5, db.DBox(tab.left + 0.32, spp.center().y - 0.21, tab.right - 0.32, spp.center().y + 0.21), margin=0.0)

        # take the trim gate up from its band in Metal3 and out to the left in Metal4, between the switches and their pieces
        level_y = piece_bottom - 0.7 - 0.5 * n
        riser = d.box(METALS[M3], fet.band.left, fet.band.bottom, fet.band.left + 0.6, level_y + 0.3)
        d.box(VIAS[M3], riser.left + 0.205, level_y - 0.095, riser.left + 0.395, level_y + 0.095)
        column = corridor + 1.0 + 0.7 * (len(switches) - 1 - n)
        d.box(METALS[M4], column - 0.15, level_y - 0.1, riser.right, level_y + 0.1)
        d.line(d.schematic[switch][1][1], M4, column, level_y - 0.1, d.top_of_band, width=0.3)
        cursor = max(fet.right, bottom.right) + 2.5
    if cursor > right - 8.0:
        raise SystemExit(f"the trim bank reaches {cursor:g} um, past the end of spp")

    # draw the sense device beside the foot of RS, and RR under the vss rail from the foot on
    sense = transistor(d, "xbias.XMSENSE", corridor + 3.3, y + SUPPLY_RAIL + h_t, False, h_t, "xbias.sense_drain", gap=2.0)
    rails["vss"] = rail(d, y, y + SUPPLY_RAIL, [("vss", sense.left, cursor)])["vss"][0]
    d.box(METALS[TM1], xs - 5.0, y, xs + 14.0, rs_box.bottom + 12.0)
    d.ties.append(("vss", db.DBox(xs - 5.0, y + SUPPLY_RAIL + 0.6, xs + 14.0, rs_box.bottom + 12.0)))
    end_pad(d, rs["vss"], rails["vss"])

    # turn M5 off asleep through SW5 under the vss rail past C5's corner, its drain on a piece joined to C5's g5 plate
    sw5 = transistor(d, "xsplit.XSW5", sense.left, y, False, row_height(d, "xsplit.XSW5"), "vss")
    low = sw5.outline.bottom
    g5 = rail(d, low - RAIL, low, [("xsplit.g5", c5_bottom.right + 0.8, sw5.right - 0.3)])["xsplit.g5"][0]
    pad = d.stack(M2, M5, db.DBox(g5.left, g5.bottom, g5.left + 1.6, g5.top))
    d.box(METALS[M5], c5_bottom.right - 1.0, g5.bottom, pad.right, c5_bottom.bottom + 1.0)
    rr, rr_box = string(d, [("xbias.XRR1", "xbias.sense"), ("xbias.XRR2", "xbias.rr2"), ("xbias.XRR3", "xbias.rr2"),
                            ("xbias.XRR4", "vss")], xs, y - 7.2, pitch=1.6)
    end_pad(d, rr["vss"], rails["vss"])
    drain = rail(d, sense.outline.top, sense.outline.top + RAIL, [("xbias.sense_drain", sense.left, sense.right)])
    drain = drain["xbias.sense_drain"][0]

    # take sense_drain, sense and vb5 up the corridor between C5 and the strings in Metal3
    lines = {net: corridor + 10.5 + 0.7 * k for k, net in enumerate(("xbias.sense_drain", "xbias.sense", "vb5"))}
    d.cuts(M2, db.DBox(drain.right - 0.8, drain.bottom, drain.right, drain.top))
    d.box(METALS[M3], drain.right - 0.8, drain.bottom, lines["xbias.sense_drain"] + 0.15, drain.top)
    d.line("xbias.sense_drain", M3, lines["xbias.sense_drain"], drain.bottom, d.top_of_band, width=0.3)
    head = rr["xbias.sense"]
    d.stack(M1, M3, db.DBox(head.left - 3.0, head.bottom - 0.1, head.left - 1.6, head.top + 0.1))
    d.box(METALS[M1], head.left - 1.7, head.bottom, head.right, head.top)
    d.box(METALS[M3], lines["xbias.sense"] - 0.15, head.bottom - 0.1, head.left - 1.6, head.top + 0.1)
    line = d.line("xbias.sense", M3, lines["xbias.sense"], head.bottom - 0.1, d.top_of_band, width=0.3)
    d.box(METALS[M4], sense.band.right - 0.6, sense.band.bottom, line.right, sense.band.top)
    d.cuts(M3, db.DBox(line.left, sense.band.bottom, line.right, sense.band.top), margin=0.05)

    # bias M5's gate from vb5 through RB5, standing in the corridor on the gate band's strip
    (g5_head, vb5_head), rb5_box = resistor(d, "xsplit.XRB5", corridor + 4.0, m5.band.top + 0.6)
    d.stack(M1, M5, db.DBox(g5_head.left, m5.band.bottom, g5_head.right, g5_head.top))
    d.stack(M1, M4, db.DBox(vb5_head.left, vb5_head.bottom, vb5_head.right, vb5_head.top + 0.6))
    line = d.line("vb5", M3, lines["vb5"], vb5_head.bottom, d.top_of_band, width=0.3)
    d.box(METALS[M4], vb5_head.left, vb5_head.top, line.right, vb5_head.top + 0.6)
    d.cuts(M3, db.DBox(line.left, vb5_head.top, line.right, vb5_head.top + 0.6), margin=0.05)
    rails["vdd"] = rail(d, vdd_bottom, vdd_bottom + SUPPLY_RAIL, [("vdd", xs - 3.2, m5.right + 23.0)])["vdd"][0]
    d.box(METALS[TM1], xs - 5.0, rd_box.top - 12.0, xs + 14.0, vdd_bottom + SUPPLY_RAIL)
    d.ties.append(("vdd", db.DBox(xs - 5.0, rd_box.top - 12.0, xs + 14.0, vdd_bottom - 0.6)))
    end_pad(d, rd["vdd"], rails["vdd"], high=TM1)

    # take lnaout onto C5's top plate in TopMetal1, and C5's bottom plate onto M5's gate band in Metal5
    d.box(METALS[TM1], lnaout.left + 2.0, lnaout.bottom - 0.4, c5_top.left + 1.0, lnaout.top + 2.0)
    d.cuts(M5, db.DBox(lnaout.left + 2.4, lnaout.bottom, lnaout.right, lnaout.top), margin=0.1)
    d.box(METALS[M5], c5_bottom.right - 1.0, m5.band.bottom, m5.band.left + 1.0, m5.band.top)
    strap = d.box(METALS[TM1], c5_top.right + 1.7, m5.band.bottom, m5.band.left + 2.0, m5.band.top)
    d.cuts(M5, db.DBox(strap.left, m5.band.bottom, m5.band.left, m5.band.top), margin=0.5)
    return {"rails": rails, "spn": spn, "spp": spp, "m5": m5, "right": right, "top": vdd_bottom + SUPPLY_RAIL, "tie": tie,
            "c5": (c5_top, c5_bottom), "xs": xs, "sw5": sw5}

def outputs(d, x, y, spn, spp, edge):
    """The follower pair: outn's follower and source under a shared vdd rail and outp's mirrored over it,
    C7 under the pair feeding outn's follower along its gate band and C6 over it feeding outp's, and CBO
    on vbo at the rail's left end. Both outputs leave by the right edge at x = edge; C7 starts at y."""
    h_f = row_height(d, "xout.XMFP")
    h_s = row_height(d, "xout.XMSP", "xbias.XMPO")
    gx = x + 58.0

    # draw C7 at the bottom, the rows over it from vss: MFN, outn, MSN, vdd, MSP with its replica, outp, MFP, vss
    c7 = capacitor(d, "xout.XC7", gx - 10.0, y)
    bottom = c7[0][1].top + 0.3
    outn_bottom = bottom + SUPPLY_RAIL + h_f
    vdd_bottom = outn_bottom + RAIL + h_s
    outp_bottom = vdd_bottom + SUPPLY_RAIL + h_s
    top = outp_bottom + RAIL + h_f
    mfn = transistor(d, "xout.XMFN", gx, outn_bottom, False, h_f, "outn", tm1=True)
    msn = transistor(d, "xout.XMSN", gx, outn_bottom + RAIL, True, h_s, "outn", tm1=True)
    mpo = transistor(d, "xbias.XMPO", gx - 8.0, outp_bottom, False, h_s, "vbo")
    msp = transistor(d, "xout.XMSP", gx, outp_bottom, False, h_s, "outp", tm1=True)
    mfp = transistor(d, "xout.XMFP", gx, outp_bottom + RAIL, True, h_f, "outp", tm1=True)
    c6 = capacitor(d, "xout.XC6", gx - 10.0, top + SUPPLY_RAIL + 0.3)
    right = max(mfn.right, mfp.right)

    # draw the rails: vss under Metal5 so that the gate feeds cross it, vdd and the outputs stacked to Metal5
    rails = {"vss": [rail(d, bottom, bottom + SUPPLY_RAIL, [("vss", gx, edge - 2.0)])["vss"][0],
                     rail(d, top, top + SUPPLY_RAIL, [("vss", gx, edge - 2.0)])["vss"][0]],
             "vdd": rail(d, vdd_bottom, vdd_bottom + SUPPLY_RAIL, [("vdd", mpo.left, edge - 2.0)])["vdd"][0]}
    for box in rails["vss"]:
        raise_rail(d, box, M4)
    raise_rail(d, rails["vdd"], M5)
    outs = {}
    for net, low in (("outn", outn_bottom), ("outp", outp_bottom)):
        rail(d, low, low + RAIL, [(net, gx, right)])
        exit_box = db.DBox(gx, low - 0.4, edge, low + RAIL + 0.4)
        d.stack(M2, M5, db.DBox(gx, low, right, low + RAIL))
        d.rect(METALS[M5], db.DBox(right - 1.0, low, edge, low + RAIL))
        d.rect(METALS[TM1], db.DBox(right - 6.5, exit_box.bottom, edge, exit_box.top))
        d.cuts(M5, db.DBox(right - 6.0, low, right, low + RAIL), margin=0.1)
        d.pin(net, TM1, db.DBox(edge - 2.0, exit_box.bottom, edge, exit_box.top))
        outs[net] = exit_box
    vbo = rail(d, outp_bottom, outp_bottom + RAIL, [("vbo", mpo.left, mpo.right)])["vbo"][0]

    # close the replica's diode, and join its gate band to MSP's
    link = d.box(METALS[M3], mpo.band.left, mpo.band.bottom, mpo.band.left + 0.8, vbo.top)
    d.cuts(M2, db.DBox(link.left, vbo.bottom, link.right, vbo.top))
    for level in (M3, M4, M5):
        d.box(METALS[level], mpo.band.right - 0.1, max(mpo.band.bottom, msp.band.bottom), msp.band.left + 0.1, min(mpo.band.top, msp.band.top))

    # put CBO at the left end of the vdd rail, its bottom plate on the rail and its top plate on both vbo bands
    (cbo_top, cbo_bottom), = capacitor(d, "xout.XCBO", mpo.left - 48.0, vdd_bottom + SUPPLY_RAIL / 2 - 10.6)
    d.stack(M2, M5, db.DBox(cbo_bottom.right - 1.0, vdd_bottom, mpo.left - 0.6, vdd_bottom + SUPPLY_RAIL))
    for level in (M2, M3, M4, M5):
        d.box(METALS[level], mpo.left - 1.0, vdd_bottom, mpo.left + 0.5, vdd_bottom + SUPPLY_RAIL)
    for band in (msn.band, msp.band):
        d.box(METALS[TM1], cbo_top.right - 1.0, band.bottom, band.left + 2.0, band.top)

    # join each cap's units, feed its top plates across the vss rail onto the gate band, and its bottom plates
    # from the splitter, so that the bottom plate's own capacitance loads the driven side
    for plates, band, rail_box, up in ((c7, mfn.band, spp, True), (c6, mfp.band, spn, False)):
        (top_a, bottom_a), (top_b, bottom_b) = plates
        d.box(METALS[M5], bottom_a.right - 1.0, bottom_a.center().y - 10.0, bottom_b.left + 1.0, bottom_a.center().y + 10.0)
        d.box(METALS[TM1], top_a.right - 1.0, top_a.center().y - 10.0, top_b.left + 1.0, top_a.center().y + 10.0)
        edge_y = top_a.top if up else top_a.bottom
        d.box(METALS[TM1], band.left, edge_y - (1.0 if up else -1.0), min(band.right, top_b.right), band.top if up else band.bottom)
        riser = d.box(METALS[TM1], rail_box.right - 6.5, rail_box.top + 0.4 if up else rail_box.bottom - 0.4, rail_box.right - 2.5, top_a.center().y)
        d.cuts(M5, db.DBox(riser.left + 0.4, rail_box.bottom, riser.right - 0.4, rail_box.top), margin=0.1)
        arm = d.box(METALS[TM1], riser.left, top_a.center().y - 10.0, bottom_a.left - 1.1, top_a.center().y + 10.0)
        d.box(METALS[M5], arm.left, arm.bottom, bottom_a.left + 1.0, arm.top)
        d.cuts(M5, arm, margin=0.45)

    # return the follower gates to vss through RBP and RBN at the right end of their gate bands
    for path, band, rail_box in (("xout.XRBP", mfp.band, rails["vss"][1]), ("xout.XRBN", mfn.band, rails["vss"][0])):
        (gate_head, vss_head), _ = resistor(d, path, right + 1.0, band.center().y - 0.45, across=True)
        d.box(METALS[M1], band.right - 0.5, gate_head.bottom, gate_head.right, gate_head.top)
        d.box(METALS[M1], vss_head.left, min(vss_head.bottom, rail_box.bottom + 0.5), vss_head.right, max(vss_head.top, rail_box.top - 0.5))

    # take vbo up from CBO's top plate on the left of C6
    tab = d.box(METALS[TM1], cbo_top.left - 5.5, cbo_top.top - 3.0, cbo_top.left + 1.0, cbo_top.top)
    pad = d.stack(M4, M5, db.DBox(tab.left, tab.bottom, tab.left + 3.0, tab.top))
    d.cuts(M5, pad, margin=0.45)
    d.line("vbo", M4, pad.left + 0.5, pad.bottom, d.top_of_band, width=1.0)

    # turn the follower sources off asleep through SWO left of CBO, on a vdd rail joined to CBO's bottom plate,
    # its drain up onto the vbo pad
    rail_box = rail(d, vdd_bottom, vdd_bottom + SUPPLY_RAIL, [("vdd", cbo_bottom.left - 8.0, cbo_bottom.left - 0.3)])["vdd"][0]
    raise_rail(d, rail_box, M5)
    d.box(METALS[M5], rail_box.right - 1.0, rail_box.bottom, cbo_bottom.left + 0.5, rail_box.top)
    swo = transistor(d, "xout.XSWO", rail_box.left + 0.5, rail_box.top, True, row_height(d, "xout.XSWO"), "vdd")
    piece = rail(d, swo.outline.top, swo.outline.top + RAIL, [("vbo", swo.left + 0.3, pad.right)])["vbo"][0]
    d.stack(M2, M4, db.DBox(pad.right - 1.4, piece.bottom, pad.right, pad.top))
    d.line("pdb", M3, swo.band.center().x, swo.band.bottom, d.top_of_band)
    return {"rails": rails, "outs": outs, "vbo": vbo, "right": right, "top": c6[0][1].top}


BUS = ["iref", "vbp1", "vb2", "vbc", "vb3", "vb4", "xbias.f", "vbo", "xbias.sense_drain", "vb5", "xbias.sense",
       "trim0", "trim1", "trim2", "pd", "pdb"]


def bus_top(d):
    """Top of the bias bus, where the bias row's vss rail begins."""
    return d.top_of_band + 0.9 + 0.7 * len(BUS)


def bias(d, left, right):
    """The reference, its mirrors and the replica loops' drivers along the top edge: a bus of one Metal2
    track a bias net over the lines that come up from the blocks, NMOS devices on a vss rail over it,
    a second vss rail, and PMOS devices under the vdd rail, with iref, the trims and pd pinned at the left
    edge. Each device sits over or under the one whose piece feeds its gate. Returns the top of the vdd rail."""
    t = d.top_of_band
    track = {net: t + 0.6 + 0.7 * k for k, net in enumerate(BUS)}
    reach = {net: [] for net in BUS}
    lower = ["xbias.XMREF", "xbias.XMNA", "xbias.XMBC", "xbias.XMNB", "xbias.XMNS", "xbias.XMN0", "xbias.XSWR"]
    upper = ["xbias.XMPB", "xbias.XMPC", "xbias.XMPL", "xbias.XMPF", "xbias.XMLS", "xbias.XMPS", "xbias.XMF", "xbias.XMR"]
    h_n = row_height(d, *lower)
    h_p = row_height(d, *upper, iso=("xbias.XMR",))
    vss_bottom = bus_top(d)
    n_near = vss_bottom + SUPPLY_RAIL + h_n
    middle = n_near + RAIL + 0.6
    p_near = middle + 2 * RAIL + 0.6
    vdd_bottom = p_near + h_p
    n_piece, p_piece = n_near + RAIL / 2, p_near - RAIL / 2
    fets = {}
    def via(level, x, y):
        d.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    def link(x, low, high, ends=(), width=0.6):
        """A vertical Metal3 link with cuts onto the Metal2 pieces at the heights listed."""
        d.box(METALS[M3], x - width / 2, min(low, high) - 0.3, x + width / 2, max(low, high) + 0.3)
        for y in ends:
            via(M2, x, y)
    def to_track(net, x, high, level=M3):
        """A link down to a bus track from a band (level M4) or a piece (level M3)."""
        d.box(METALS[level], x - 0.3, track[net] - 0.3, x + 0.3, high)
        for step in range(M2, level):
            via(step, x, track[net])
        if level == M4:
            d.box(METALS[M3], x - 0.3, track[net] - 0.3, x + 0.3, track[net] + 0.3)
        reach[net].append(x)

    # place the upper row, then the lower row under the devices whose gates their pieces feed
    cursor = left + 14.0
    for path in upper:
        nets = d.schematic[path][1]
        if path == "xbias.XMR":
            fets[path] = isolated(d, path, "xbias.XISO5R", cursor, p_near, True, h_p, "xbias.sense", (RAIL, SUPPLY_RAIL))
        elif path == "xbias.XMF":
            fets[path] = transistor(d, path, cursor, middle + RAIL, True, vdd_bottom - middle - RAIL, "vss", tie="far", taps="left")
        else:
            fets[path] = transistor(d, path, cursor, p_near, True, h_p, "vb4" if path == "xbias.XMLS" else nets[0],
                                    taps=path != "xbias.XMLS")
        cursor = fets[path].right + {"xbias.XMPB": 1.0, "xbias.XMPL": 1.0, "xbias.XMF": 17.0}.get(path, 4.0)
    under = {"xbias.XMNA": "xbias.XMPB", "xbias.XMBC": "xbias.XMPC", "xbias.XMNB": "xbias.XMPL", "xbias.XMNS": "xbias.XMLS",
             "xbias.XMN0": "xbias.XMPS"}
    cursor = left + 1.0
    for path in lower:
        x = max(cursor, fets[under[path]].left) if path in under else cursor
        fets[path] = transistor(d, path, x, n_near, False, h_n, d.schematic[path][1][0])
        cursor = fets[path].right + 1.0
    mls, mf, mr = fets["xbias.XMLS"], fets["xbias.XMF"], fets["xbias.XMR"]

    # draw the rails, vb5 and RU in a gap of the vdd rail over MF, and every piece
    (ru_top, ru_vb5), ru_box = resistor(d, "xbias.XRU", mf.right + 3.0, vdd_bottom + 1.0, across=True, reverse=True)
    rails = {"vss": rail(d, vss_bottom, vss_bottom + SUPPLY_RAIL, [("vss", left - 1.0, right - SPINE)])["vss"][0]}
    rail(d, middle, middle + RAIL, [("vss", left - 1.0, mr.left - 1.0)])
    rail(d, vdd_bottom, vdd_bottom + SUPPLY_RAIL, [("vdd", left + 1.0, mf.inner[0] - 0.3), ("vdd", ru_box.right + 0.5, right - 1.0)])
    vb5 = rail(d, vdd_bottom, vdd_bottom + SUPPLY_RAIL, [("vb5", mf.inner[0], ru_vb5.right)])["vb5"][0]
    for path, fet in fets.items():
        if path == "xbias.XMF":
            continue
        low = n_near if path in lower else p_near - RAIL
        span_x = (fet.left + 1.6, fet.right - 1.6) if path == "xbias.XMLS" else (fet.left + 0.3, fet.right - 0.3)
        rail(d, low, low + RAIL, [(fet.near, *span_x)], metals=(M2,) if path == "xbias.XMR" else (M1, M2))

    # tie ML's body to the middle vss rail from taps at its ends
    for tx in (mls.left + 0.3, mls.right - 1.3):
        tap = well_tap(d, tx, p_near + GAP + 1.0, False)
        d.box(METALS[M1], tx + 0.08, middle + 0.5, tx + 0.92, tap.center().y)

    # join the pieces that the rows share, the gate bands of each pair, and close the diodes
    for low_path, high_path in (("xbias.XMNB", "xbias.XMPL"), ("xbias.XMBC", "xbias.XMPC"), ("xbias.XMNS", "xbias.XMLS")):
        a, b = fets[low_path], fets[high_path]
        x = b.right - 2.0 if high_path == "xbias.XMLS" else (max(a.left, b.left) + min(a.right, b.right)) / 2 + 0.8
        link(x, n_piece, p_piece, ends=(n_piece, p_piece))
    for first, second in (("xbias.XMPB", "xbias.XMPC"), ("xbias.XMPL", "xbias.XMPF")):
        a, b = fets[first].band, fets[second].band
        for level in (M3, M4, M5):
            d.box(METALS[level], a.right - 0.1, max(a.bottom, b.bottom), b.left + 0.1, min(a.top, b.top))
    for path in ("xbias.XMREF", "xbias.XMBC", "xbias.XMPL"):
        fet = fets[path]
        y = n_piece if path in lower else p_piece
        link(fet.left + 0.8, y, fet.band.center().y, ends=(y,))
        d.box(METALS[M3], fet.left + 0.5, fet.band.bottom, fet.band.left + 0.5, fet.band.top)

    # take the lower row's gates down to the bus, and feed the upper row's gates from the pieces that drive them
    for path in lower:
        to_track(fets[path].gate, fets[path].band.center().x, fets[path].band.top, level=M4)
    for low_path, high_path in (("xbias.XMNA", "xbias.XMPB"), ("xbias.XMN0", "xbias.XMPS")):
        a, b = fets[low_path], fets[high_path]
        x = min(a.right - 1.5, b.band.right - 0.4)
        link(x, n_piece, b.band.center().y, ends=(n_piece,))
    f_piece = fets["xbias.XMPF"]
    d.box(METALS[M3], f_piece.right - 2.0, p_piece - 0.3, mls.band.left + 1.0, p_piece + 0.3)
    via(M2, f_piece.right - 1.7, p_piece)
    link(mls.band.left + 0.7, p_piece, mls.band.center().y)
    s = fets["xbias.XMPS"]
    d.box(METALS[M4], s.right - 1.3, p_piece - 0.3, mf.band.left + 1.0, p_piece + 0.3)
    for x in (s.right - 1.0, mf.band.left + 0.7):
        d.box(METALS[M3], x - 0.3, p_piece - 0.3, x + 0.3, p_piece + 0.3)
        via(M3, x, p_piece)
    via(M2, s.right - 1.0, p_piece)
    link(mf.band.left + 0.7, p_piece, mf.band.center().y)
    column = mf.right + 1.5
    link(column, track["vb5"], vb5.center().y, ends=(vb5.center().y,))
    via(M2, column, track["vb5"])
    reach["vb5"].append(column)
    d.box(METALS[M3], column - 0.3, mr.band.bottom, mr.band.left + 1.0, mr.band.top)

    # switch RU's top end to vdd through SWU standing on the rail, its head taken up in Metal1 through the gap
    # The vdd spine ties the vdd rail all along in Metal3 to Metal5, so pd crosses in Metal4 over RU.
    top = vdd_bottom + SUPPLY_RAIL
    swu = transistor(d, "xbias.XSWU", ru_box.right + 0.5, top, True, row_height(d, "xbias.XSWU"), "vdd")
    piece = rail(d, swu.outline.top, swu.outline.top + RAIL, [("xbias.ru", ru_top.left, swu.right - 0.3)])["xbias.ru"][0]
    d.box(METALS[M1], ru_top.left, ru_top.bottom, ru_top.right, piece.top)
    x = (ru_vb5.right + ru_top.left) / 2
    to_track("pd", x, top + 1.3, level=M4)
    d.box(METALS[M4], x - 0.3, top + 0.7, swu.band.center().x + 0.3, top + 1.3)
    d.box(METALS[M4], swu.band.center().x - 0.3, top + 0.7, swu.band.center().x + 0.3, swu.band.top)

    # take the pieces down to the bus at the lower devices' tap columns or in the clear
    for net, x, y in (("vbp1", fets["xbias.XMNA"].right - 0.8, n_piece), ("vb2", fets["xbias.XMNA"].left + 0.8, p_piece),
                      ("vb4", fets["xbias.XMNS"].right - 0.8, n_piece), ("vbo", fets["xbias.XMN0"].right - 0.8, n_piece),
                      ("xbias.sense_drain", fets["xbias.XMN0"].left + 0.8, p_piece),
                      ("xbias.f", fets["xbias.XMPF"].left + 3.0, p_piece), ("xbias.sense", mr.right - 2.0, p_piece),
                      ("iref", fets["xbias.XSWR"].right - 0.8, n_piece)):
        via(M2, x, y)
        to_track(net, x, y + 0.3)
        if y == p_piece:
            d.box(METALS[M3], x - 0.3, n_piece, x + 0.3, y + 0.3)

    # put CF on f over the vss rail right of the rows, and RV3 under the vdd rail beyond it, clear of its switch
    (cf_top, cf_bottom), = capacitor(d, "xbias.XCF", mr.right + 4.0, vss_bottom + SUPPLY_RAIL + 0.4)
    d.stack(M2, M5, db.DBox(cf_bottom.left, vss_bottom, cf_bottom.right, vss_bottom + SUPPLY_RAIL))
    d.box(METALS[M5], cf_bottom.left, vss_bottom + 1.0, cf_bottom.right, cf_bottom.bottom + 1.0)
    tab = d.box(METALS[TM1], cf_top.left - 3.5, track["xbias.f"] - 0.9, cf_top.left + 2.0, cf_top.bottom + 2.0)
    pad = db.DBox(tab.left + 0.5, track["xbias.f"] - 0.4, tab.left + 1.9, track["xbias.f"] + 0.4)
    d.stack(M3, M5, pad)
    d.cuts(M5, pad, margin=0.1)
    via(M2, pad.center().x, track["xbias.f"])
    reach["xbias.f"].append(pad.center().x)
    (rv_top, rv_vb3), _ = resistor(d, "xbias.XRV3", cf_bottom.right + 9.0, vdd_bottom - 2.2, across=True)
    head_stack(d, rv_vb3, M3, "right")
    to_track("vb3", rv_vb3.center().x + 0.3, rv_vb3.top)

    # switch RV3's top end to vdd through SWV in the upper row on its left, its head taken down in Metal1
    swv = transistor(d, "xbias.XSWV", rv_top.left - 7.0, p_near, True, h_p, "xbias.rv3")
    rail(d, p_near - RAIL, p_near, [("xbias.rv3", swv.left + 0.3, rv_top.right)])
    d.box(METALS[M1], rv_top.left, p_near - RAIL, rv_top.right, rv_top.top)
    to_track("pd", swv.band.center().x, swv.band.top, level=M4)

    # pull vb3 down beside RV3's vb3 head, on a piece that its track line crosses
    sw3 = transistor(d, "xbias.XSW3", rv_vb3.right + 1.0, n_near, False, h_n, "vb3")
    rail(d, n_near, n_near + RAIL, [("vb3", rv_vb3.center().x, sw3.right - 0.3)])
    via(M2, rv_vb3.center().x + 0.3, n_piece)
    to_track("pd", sw3.band.center().x, sw3.band.top, level=M4)

    # invert pd into pdb past it, the gates fed together in Metal4 and the drains joined on the way to the track
    nmos = transistor(d, "xbias.XMIN", sw3.right + 1.0, n_near, False, h_n, "pdb")
    pmos = transistor(d, "xbias.XMIP", nmos.left, p_near, True, h_p, "pdb")
    rail(d, n_near, n_near + RAIL, [("pdb", nmos.left + 0.3, nmos.right - 0.3)])
    rail(d, p_near - RAIL, p_near, [("pdb", pmos.left + 0.3, pmos.right - 0.3)])
    to_track("pd", pmos.band.center().x, pmos.band.top, level=M4)
    x = min(nmos.right, pmos.right) - 0.8
    to_track("pdb", x, p_piece + 0.3)
    for y in (n_piece, p_piece):
        via(M2, x, y)

    # bring each line from the blocks up to its track
    for net, level, box in d.stubs:
        x = box.center().x
        d.box(METALS[level], box.left, box.top - 0.5, box.right, track[net] + 0.3)
        for step in range(M2, level):
            via(step, x, track[net])
        if level == M4:
            d.box(METALS[M3], x - 0.25, track[net] - 0.25, x + 0.25, track[net] + 0.25)
        reach[net].append(x)

    # draw the tracks, and the pins of iref, the trims and pd at the left edge
    for net, xs in reach.items():
        if not xs:
            raise SystemExit(f"the bias net {net} reaches nothing")
        low = left if net in PORTS else min(xs) - 0.5
        d.box(METALS[M2], low, track[net] - 0.15, max(xs) + 0.5, track[net] + 0.15)
        if net in PORTS:
            d.pin(net, M2, db.DBox(left, track[net] - 0.15, left + 2.0, track[net] + 0.15))
    return vdd_bottom + SUPPLY_RAIL

def supply(d, width, height, straps):
    """vss along the bottom edge and vdd along the top edge on TopMetal2, each its net's pin, and straps
    up from vss or down from vdd, each taken onto every rail of its net that it crosses."""
    spines = {"vss": db.DBox(0.0, 0.0, width, SPINE), "vdd": db.DBox(0.0, height - SPINE, width, height)}
    plates = []
    for net, box in spines.items():
        d.pin(net, TM2, box)
        plates.append((net, box))
    for net, left, right, reach in straps:
        low, high = (SPINE - 1.0, reach) if net == "vss" else (reach, height - SPINE + 1.0)
        plates.append((net, d.box(METALS[TM2], left, low, right, high)))
    for net, box in d.ties:
        strap = next((plate for other, plate in plates if other == net and (plate & box) == box), None)
        if strap is None:
            raise SystemExit(f"no {net} strap over the whole tie at {box}")
        d.cuts(TM1, box, margin=0.5)

    # take each rail up to TopMetal1 where a strap of its net crosses it, its TopMetal1 clear of other nets'
    existing = db.Region(d.top.begin_shapes_rec(d.layout.layer(*METALS[TM1])))
    for net, rail_box, high in d.rails:
        for other, plate in plates:
            tie = rail_box & plate
            if other != net or tie.empty() or tie.width() < 2.0 or tie.height() < 2.0:
                continue
            area = db.Region(tie.to_itype(d.layout.dbu))
            free = area - existing.not_interacting(area).sized(int(1.7 / d.layout.dbu))
            pieces = sorted(free.each(), key=lambda polygon: -polygon.area())
            top = pieces[0].bbox().to_dtype(d.layout.dbu) if pieces else None
            if top is None or top.height() < 2.0:
                near = [polygon.bbox().to_dtype(d.layout.dbu) for polygon in existing.not_interacting(area).each()
                        if polygon.bbox().to_dtype(d.layout.dbu).enlarged(2.0, 2.0).overlaps(tie)]
                raise SystemExit(f"no room to take the {net} rail at {tie.center()} up to its strap, beside {near}")
            for level in range(high, M5):
                d.rect(METALS[level + 1], tie)
                d.cuts(level, tie)
            d.rect(METALS[TM1], top)
            d.cuts(M5, top.enlarged(-0.32, -0.32), margin=0.1)
            d.cuts(TM1, top, margin=0.5)


def ring(d, width, height):
    """Tie the substrate all round with a ring, joined to the vss spine along the bottom edge."""
    outer = db.DBox(0.0, 0.0, width, height)
    inner = outer.enlarged(-RING, -RING)
    for layer, shrink in ((PSD, 0.0), (ACTIV, 0.1), (METALS[M1], 0.15)):
        region = db.Region(outer.enlarged(-shrink, -shrink).to_itype(0.001)) - db.Region(inner.enlarged(shrink, shrink).to_itype(0.001))
        d.top.shapes(d.layout.layer(*layer)).insert(region)
    for side in (db.DBox(0.3, 0.3, width - 0.3, RING - 0.3), db.DBox(0.3, height - RING + 0.3, width - 0.3, height - 0.3),
                 db.DBox(0.3, RING + 0.3, RING - 0.3, height - RING - 0.3), db.DBox(width - RING + 0.3, RING + 0.3, width - 0.3, height - RING - 0.3)):
        for cx in [side.left + 0.08 + 0.5 * n for n in range(int((side.width() - 0.16) / 0.5) + 1)]:
            for cy in [side.bottom + 0.08 + 0.5 * n for n in range(int((side.height() - 0.16) / 0.5) + 1)]:
                d.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    for cx in [8.0 + 12.0 * n for n in range(int((width - 16.0) / 12.0) + 1)]:
        tie = d.stack(M1, TM1, db.DBox(cx - 1.2, 0.2, cx + 1.2, RING + 0.8))
        d.cuts(TM1, tie, margin=0.5)


def build(d):
    """Place the blocks in signal order from the left edge, then the bias row along the top and the supply."""
    edge = RING
    found = inputs(d, 10.0, 22.0, edge)
    middle = core(d, found["c2"][1][1].right + 7.0, 70.0, found["c2"][1][1].right + 7.0)

    # join g2 from C2's right column onto M2's gate band, and x from the matching pair down onto C3
    plates = found["c2"]
    band = middle["m2"].band
    d.box(METALS[TM1], plates[1][0].right - 2.0, band.bottom - 0.5, band.right + 0.4, band.top + 10.0)
    d.cuts(M5, band, margin=0.1)
    x_exit, (c3_top, _) = found["x"], middle["c3"]
    drop = d.box(METALS[TM1], x_exit.right - 6.0, c3_top.top - 1.0, x_exit.right, x_exit.top + 0.4)
    d.cuts(M5, db.DBox(drop.left + 0.4, x_exit.bottom, drop.right - 0.4, x_exit.top), margin=0.1)
    split = splitter(d, middle["right"] + 6.0, 50.0, middle["lnaout"])

    # take pd to the switches of g2, vbc and g5 up the gap between the core and C5
    riser = middle["right"] + 1.0
    bands = [middle["sw2"].band, middle["swc"].band, split["sw5"].band]
    for band in bands:
        d.box(METALS[M3], min(band.left, riser), band.center().y - 0.3, max(band.right, riser + 0.3), band.center().y + 0.3)
    d.line("pd", M3, riser, min(band.center().y for band in bands) - 0.3, d.top_of_band, width=0.6)

    # put M3's gate supply filter CV3 over the splitter, its bottom plate out under the splitter's vss strap
    (cv_top, cv_bottom), = capacitor(d, "xbias.XCV3", split["xs"] - 3.0, split["top"] + 4.5)
    island = db.DBox(split["m5"].right + 3.0, split["top"] + 0.6, split["m5"].right + 12.5, split["top"] + 3.0)
    d.stack(M5, TM1, island)
    d.box(METALS[M5], island.left, island.top - 0.5, island.right, cv_bottom.bottom + 1.0)
    d.ties.append(("vss", island))
    tab = d.box(METALS[TM1], cv_top.right - 1.0, cv_top.top - 3.0, cv_top.right + 4.0, cv_top.top)
    pad = d.stack(M3, M5, db.DBox(tab.right - 2.5, tab.bottom + 0.5, tab.right - 0.5, tab.top - 0.5))
    d.cuts(M5, pad, margin=0.1)
    d.line("vb3", M3, pad.center().x, pad.bottom, d.top_of_band, width=0.6)
    width = split["right"] + 8.0 + 220.0
    out = outputs(d, split["right"] + 8.0, 22.0, split["spn"], split["spp"], width - edge)

    # feed every block's rails from straps between and beside the RF paths
    gap_left = plates[1][1].right + 1.0
    bias_vss = bus_top(d) + SUPPLY_RAIL + 0.3
    straps = [("vss", gap_left, gap_left + 4.0, bias_vss),
              ("vdd", found["m1pr"].right - 20.0, found["m1pr"].right - 16.0, found["rails"]["vdd"].bottom),
              ("vss", middle["m2"].left + 16.0, middle["m2"].left + 25.5, middle["rails"]["vss"].top),
              ("vss", middle["plate"].left, middle["plate"].right, middle["rails"]["vss"].bottom - 1.0),
              ("vdd", middle["m4"].left + 13.0, middle["m4"].right, middle["rails"]["vdd"].bottom),
              ("vss", split["m5"].right + 3.0, split["m5"].right + 12.5, split["top"] + 3.0),
              ("vss", split["xs"] - 5.0, split["xs"] + 14.0, split["rails"]["vss"].top + 12.6),
              ("vdd", split["xs"] - 5.0, split["xs"] + 14.0, split["rails"]["vdd"].bottom - 12.6),
              ("vdd", split["tie"].left, split["tie"].right, split["tie"].bottom),
              ("vdd", width - 41.5, width - 32.0, out["rails"]["vdd"].bottom),
              ("vss", width - 24.5, width - 15.0, bias_vss)]
    height = bias(d, RING, width - RING) - SUPPLY_RAIL + SPINE
    supply(d, width, height, straps)
    ring(d, width, height)
    return width, height


def picture(gds, target, width=1000, height=450):
    """Draw the layout as a PNG, without texts, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT.parent / "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout/rutile_lna.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG file")
    args = parser.parse_args()
    schematic = read_schematic(ROOT / "circuit")
    print(f"read {len(schematic)} devices from circuit/")
    d = Drawing("rutile_lna", schematic)
    width, height = build(d)
    if missing := sorted(set(schematic) - d.placed):
        print(f"not drawn yet: {', '.join(missing)}")
    for note in d.notes:
        print(f"note: {note}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(args.out)
    print(f"wrote {args.out}: {width:.1f} x {height:.1f} um")
    if args.png:
        picture(Path(args.out), Path(args.png))


if __name__ == "__main__":
    main()
