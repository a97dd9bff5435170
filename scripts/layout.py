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

ACTIV, POLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
TEXT, PIN = 25, 2

TRACK = 1.2       # pitch of the channel tracks
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
GAP = 2.0         # space between parts in a row
CHANNEL_GAP = 1.5  # space between a row and its channel

MIM_AREA = 5625.0  # largest MIM device, MIM.g
SEGMENT = 34.0     # widest PMOS between well taps

# cut sizes and pitches; arrays keep the wider spacing that the LEF asks of adjacent cuts
CUT, CUT_PITCH = 0.19, 0.48
TOPVIA1, TOPVIA1_PITCH = 0.42, 0.84
TOPVIA2, TOPVIA2_PITCH = 0.9, 1.96

SUPPLIES = ("vdd", "vss")
RAIL = 1.8         # height of a rail under a row of strips
SUPPLY_RAIL = 3.0  # height of a vdd or vss rail, for more rows of cuts
SPINE = 16.0       # supply spines along the left (vss) and right (vdd) edges
STRAP_SPACE = 5.0  # TopMetal2 space between the vdd and vss straps of a channel

PORTS = "rfin rfin_cs outp outn iref trim0 trim1 trim2 vdd vss".split()

# nets that carry a milliamp or more in a channel: width of their tracks and stubs in um
WIDE = {net: 2.0 for net in ["spn", "spp", "xsplit.rd1", "xsplit.rd2", "xsplit.rd3",
                             "xsplit.rs1", "xsplit.rs2", "xsplit.rs3"]}
WIDE.update({"vdd": 1.0, "vss": 1.0})

# width of each channel's vdd and vss straps, by the row below the channel, for the current of its rows
STRAPS = {0: (16.0, 18.0), 1: (18.0, 6.0), 2: (6.0, 10.0), 3: (10.0, 6.0), 4: (6.0, 12.0), 5: (12.0, 6.0), 6: (6.0, 6.0)}

# stacked transistors: tiers from the bottom, each device with its orientation and the side its pins leave by
# A tier's top rail is the next tier's bottom rail, so the current of c2, lnaout, x and the outputs stays local.
GROUPS = {
    "match": [
        [dict(path="xmatch.XM1N", exit="left"), dict(path="xbias.XMNA", exit="right", gap=3.0, after=["xmatch.XM1P"])],
        [dict(path="xmatch.XM1P", flip=True, exit="left"), dict(path="xbias.XMP1R", replica=True, flip=True, exit="right", align="xbias.XMNA")],
    ],
    "core": [
        [dict(path="xcancel.XM2", exit="left", dummy=True),
         dict(path="xbias.XM2D", replica=True, exit="right", gap=3.0), dict(path="xbias.XM2R", replica=True, exit="right", join_gate=True)],
        [dict(path="xcancel.XMC", exit="left", align="xcancel.XM2", taps=False),
         dict(path="xbias.XMCR", exit="right", align="xbias.XM2D", taps=False, join_gate=True, drain_to_gate="xbias.XM2D"),
         dict(path="xbias.XMCRR", exit="right", align="xbias.XM2R", taps=False, join_gate=True)],
        [dict(path="xcancel.XM3", iso="xcancel.XISO", exit="left"),
         dict(path="xcancel.XM4", flip=True, exit="left"),
         dict(path="xbias.XM4R", replica=True, flip=True, exit="right", align="xbias.XMCRR"),
         dict(path="xbias.XM3R", iso="xbias.XISOR", exit="right", ring="left")],
    ],
    "split": [
        [dict(path="xsplit.XM5", iso="xsplit.XISO5", exit="right", rail_exit={"spn": "left", "spp": "left"}, ring="point")],
    ],
    "out": [
        [dict(path="xout.XMFP", flip=True, exit="left"), dict(path="xout.XMFN", flip=True, exit="right", mirror=True, gap=12.0)],
        [dict(path="xout.XMSP", flip=True, exit="left", join_gate=False),
         dict(path="xbias.XMPO", replica=True, flip=True, exit="left", join_gate=True, center=True),
         dict(path="xout.XMSN", flip=True, exit="right", join_gate=True, mirror=True, align_right="xout.XMFN")],
    ],
}

# place every instance: rows from the bottom, each a list of parts from the left
# A part is an instance path, ("iso", isolbox path, [instance paths]), ("group", name) or ("string", ...).
FLOORPLAN = [
    ["xmatch.XRB1", "xmatch.XRF", ("group", "match"), ("group", "core"), "xcancel.XRB2", "xcancel.XRB3", "xcancel.XRB4"],
    ["xmatch.XC1", "xcancel.XC2A", "xcancel.XC2B", "xcancel.XC2C", "xcancel.XC2D", "xcancel.XC3", "xcancel.XC4", "xcancel.XCC"],
    [("string", ["xsplit.XRD4", "xsplit.XRS1", "xsplit.XRD3", "xsplit.XRS2", "xsplit.XRD2", "xsplit.XRS3",
                 "xsplit.XRD1", "xsplit.XRS4"], ["xbias.XRR4", "xbias.XRR3", "xbias.XRR2", "xbias.XRR1"], "xbias.XMSENSE"),
     ("group", "split"), ("iso", "xbias.XISO5R", ["xbias.XMR"]),
     "xsplit.XCT0", "xsplit.XCT1A", "xsplit.XCT1B", "xsplit.XCT2A", "xsplit.XCT2B", "xsplit.XCT2C", "xsplit.XCT2D",
     "xsplit.XMT0", "xsplit.XMT1", "xsplit.XMT2", "xsplit.XCBAL", "xsplit.XC5", "xsplit.XRB5", "xbias.XCV3"],
    ["xout.XRBP", "xout.XC6", "xout.XCBO", "xout.XC7", "xout.XRBN"],
    [("group", "out")],
    ["xbias.XMREF", "xbias.XMNB", "xbias.XMNS", "xbias.XMN0", "xbias.XMBC",
     "xbias.XMLS", "xbias.XCF", "xbias.XRU", "xbias.XRV3", "xbias.XMPB", "xbias.XMPC", "xbias.XMPL", "xbias.XMPF",
     "xbias.XMPS", "xbias.XMF"],
]

# parts drawn mirrored, so that the two output followers mirror each other about the centre line of the rows
MIRRORED = {"xout.XRBN", "xout.XC7"}

# nets that benches probe inside the cell
PROBED = ["lnaout", "x", "spn", "spp", "xbias.f", "xbias.sense_drain", "xcancel.c2"]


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
            line = line.split("$")[0].strip()
            words = line.split()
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
    count = max(0, int((high - low - size) / pitch + 1e-6) + 1)
    if count == 0:
        return []
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(start + n * pitch) for n in range(count)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pins = []    # (net, x, y, metal index) for the channel router
        self.rails = []   # (net, box) on Metal2, taken up to TopMetal1 and on to a strap
        self.blocked = []  # boxes on Metal4 that no trunk may cross
        self.labels = []  # (net, x, y, metal index) of nets that no channel reaches
        self.landings = []  # (net, box) where TopMetal1 meets a strap through TopVia2
        self.notes = []

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def place(self, pcell, params, x, y, rotation=0, flip=False):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = db.DCplxTrans(1, rotation, flip, 0, 0)
        bbox = cell.dbbox().transformed(trans)
        trans = db.DCplxTrans(1, rotation, flip, x - bbox.left, y - bbox.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        index = self.layout.layer(*layer)
        return [shape.dbbox().transformed(trans) for shape in cell.each_shape(index) if shape.is_box() or shape.is_polygon()]

    def via_stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with a pad on each metal between."""
        for level in range(low, high):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low + 1, high):
            self.box(METALS[level], x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via_array(self, level, box, margin=0.06):
        """Fill a box with cuts between metal level and the one above, inside a margin."""
        size, pitch = {M5: (TOPVIA1, TOPVIA1_PITCH), TM1: (TOPVIA2, TOPVIA2_PITCH)}.get(level, (CUT, CUT_PITCH))
        xs = cut_centres(box.left + margin, box.right - margin, size, pitch)
        ys = cut_centres(box.bottom + margin, box.top - margin, size, pitch)
        for cx in xs:
            for cy in ys:
                self.box(VIAS[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        return len(xs) * len(ys)

    def bar(self, low, high, box):
        """The same box on every metal from low to high, joined by full arrays of cuts."""
        for level in range(low, high + 1):
            self.box(METALS[level], box.left, box.bottom, box.right, box.top)
        for level in range(low, high):
            self.via_array(level, box)


# parts

def well_tap(drawing, x, y, in_nwell):
    """A 1 um tap. The kit's ntap1 brings nBuLay, which Magic reads as a deep n-well on the whole well."""
    if not in_nwell:
        drawing.place("ptap1", {"w": "1u", "l": "1u"}, x - 0.03, y - 0.03)
        return
    drawing.box(ACTIV, x, y, x + 1.0, y + 1.0)
    drawing.box(METALS[M1], x + 0.08, y + 0.03, x + 0.92, y + 0.97)
    for cx in (0.16, 0.5, 0.84):
        for cy in (0.16, 0.5, 0.84):
            drawing.box(CONT, x + cx - 0.08, y + cy - 0.08, x + cx + 0.08, y + cy + 0.08)


def mos(drawing, x, y, model, nets, sizes):
    """A transistor with its gate fingers joined by a poly bar above the channel, and a body tap at each end."""
    width, length, fingers = sizes["w"], sizes["l"], int(sizes.get("ng", 1))
    drain, gate, source, body = nets
    pmos = model.endswith("pmos")

    # draw the body tap
    well_tap(drawing, x + 0.3, y + 0.3, pmos)
    drawing.pins.append((body, x + 0.8, y + 0.8, M1))
    left = x + 2.3

    # draw the device and sort its strips into sources and drains
    params = {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": fingers}
    cell, trans = drawing.place("pmos" if pmos else "nmos", params, left, y + 0.9)
    strips = sorted(drawing.shapes(cell, trans, METALS[M1]), key=lambda box: box.left)
    strips = [box for n, box in enumerate(strips) if n == 0 or abs(box.left - strips[n - 1].left) > 0.01]
    polys = sorted(drawing.shapes(cell, trans, POLY), key=lambda box: box.left)
    polys = [box for n, box in enumerate(polys) if n == 0 or abs(box.left - polys[n - 1].left) > 0.01]
    centres = [snap((strip.left + strip.right) / 2) for strip in strips]
    last = len(centres) - 1
    sources, drains, gates = list(range(0, last + 1, 2)), list(range(1, last + 1, 2)), polys
    active = drawing.shapes(cell, trans, ACTIV)
    active_top, active_bottom = max(box.top for box in active), min(box.bottom for box in active)

    # join the gates with a poly bar
    bar_bottom, bar_top = active_top + 0.4, active_top + 0.8
    gate_x = strips[-1].right + 0.6
    for finger in gates:
        drawing.box(POLY, finger.left, finger.top - 0.01, finger.right, bar_bottom)
    drawing.box(POLY, gates[0].left - 0.1, bar_bottom, gate_x + 0.2, bar_top)
    contacts = [(finger.left + finger.right) / 2 for finger in gates] + [gate_x]
    for cx in dict.fromkeys(round(c, 3) for c in contacts):
        drawing.box(CONT, cx - 0.08, bar_bottom + 0.12, cx + 0.08, bar_bottom + 0.28)
    drawing.box(METALS[M1], min(contacts) - 0.15, bar_bottom + 0.05, gate_x + 0.15, bar_bottom + 0.35)
    drawing.pins.append((gate, gate_x, bar_bottom + 0.2, M1))

    # join the sources below the channel in Metal1 and the drains across it in Metal2
    middle = snap((active_bottom + active_top) / 2)
    for n in sources:
        drawing.box(METALS[M1], centres[n] - 0.08, active_bottom - 0.75, centres[n] + 0.08, active_bottom + 0.1)
    drawing.box(METALS[M1], centres[sources[0]] - 0.08, active_bottom - 0.75, centres[sources[-1]] + 0.08, active_bottom - 0.45)
    for n in drains:
        drawing.box(METALS[M1], centres[n] - 0.145, middle - 0.145, centres[n] + 0.145, middle + 0.145)
        drawing.box(VIAS[M1], centres[n] - 0.095, middle - 0.095, centres[n] + 0.095, middle + 0.095)
    drawing.box(METALS[M2], centres[drains[0]] - 0.145, middle - 0.13, centres[drains[-1]] + 0.145, middle + 0.13)
    drawing.box(METALS[M1], centres[0] - 0.145, middle - 0.145, centres[0] + 0.145, middle + 0.145)
    drawing.pins.append((source, centres[0], middle, M1))
    drawing.pins.append((drain, centres[drains[-1]], middle, M1))

    # tap the far end too, so that no part of a wide device is far from a tie
    well_tap(drawing, gate_x + 0.6, y + 0.3, pmos)
    drawing.pins.append((body, gate_x + 1.1, y + 0.8, M1))

    right, top = gate_x + 1.9, bar_top + 0.3
    if pmos:
        drawing.box(NWELL, x, y, right, top)
    return db.DBox(x, y, right, top)


def pmos_segments(drawing, x, y, model, nets, sizes):
    """A wide PMOS in segments of at most SEGMENT um, each with its well taps, so that no part is far from a tie (LU.a)."""
    fingers = int(sizes.get("ng", 1))
    per_segment = max(1, int(SEGMENT / (sizes["l"] + 0.38)))
    count = math.ceil(fingers / per_segment)
    outline = db.DBox()
    for n in range(count):
        share = fingers // count + (n < fingers % count)
        part = {"w": sizes["w"] * share / fingers, "l": sizes["l"], "ng": share}
        outline += mos(drawing, x, y, model, nets, part)
        x = outline.right
    return outline


# stacked power transistors

class Strip:
    """Vertical placement of a power transistor, from the bottom of its lower rail."""

    def __init__(self, finger_width, iso=False, lower=RAIL, upper=RAIL):
        self.lower, self.upper = lower, upper
        self.active_bottom = lower + (0.9 if iso else 0.45)
        self.active_top = self.active_bottom + finger_width
        self.bar_bottom = self.active_top + 0.4
        self.bar_top = self.active_top + 0.8
        self.height = self.bar_top + (1.15 if iso else 0.55) + upper


def power_mos(drawing, x, y, model, nets, sizes, height, flip=False, dummy=False, taps=True, iso=False, rails=(RAIL, RAIL)):
    """A transistor between two rails: sources on the lower rail, drains on the upper, the gate bar below the upper.
    Each strip is widened in Metal1 as far as its pitch allows, so that it carries its fingers' current, and only
    the drains cross the gate bar in Metal2, to keep the wiring capacitance between source and drain low.
    With flip the drawing is mirrored about the middle of its height, so that the drains sit on the lower rail."""
    width, length, fingers = sizes["w"], sizes["l"], int(sizes.get("ng", 1))
    drain, gate, source, body = nets
    pmos = model.endswith("pmos")
    finger = width / fingers
    place = Strip(finger, iso, *rails)

    def v(level):
        return y + (height - level if flip else level)

    def rect(layer, left, low, right, high):
        a, b = sorted((v(low), v(high)))
        drawing.box(layer, left, a, right, b)
        return db.DBox(left, a, right, b)

    # split a wide PMOS into segments with a tap column between them
    per_segment = max(1, int(SEGMENT / (length + 0.38))) if pmos else fingers + 2
    count = math.ceil(fingers / per_segment)
    shares = [fingers // count + (n < fingers % count) for n in range(count)]
    tap_x = [x + 0.3]
    strips, polys, dummies, cursor = [], [], [], x + 2.3
    for n, share in enumerate(shares):
        extra = 2 if dummy else 0
        params = {"w": f"{finger * (share + extra):.4g}u", "l": f"{length:.4g}u", "ng": share + extra}
        cell = drawing.layout.create_cell("pmos" if pmos else "nmos", "SG13_dev", params)
        active = db.DBox()
        for shape in cell.each_shape(drawing.layout.layer(*ACTIV)):
            active += shape.dbbox()
        bbox = cell.dbbox()
        if not flip:
            trans = db.DCplxTrans(1, 0, False, cursor - bbox.left, v(place.active_bottom) - active.bottom)
        else:
            trans = db.DCplxTrans(1, 0, True, cursor - bbox.left, v(place.active_bottom) + active.bottom)
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        found = sorted(drawing.shapes(cell, trans, METALS[M1]), key=lambda box: box.left)
        found = [box for k, box in enumerate(found) if k == 0 or abs(box.left - found[k - 1].left) > 0.01]
        gates = sorted(drawing.shapes(cell, trans, POLY), key=lambda box: box.left)
        gates = [box for k, box in enumerate(gates) if k == 0 or abs(box.left - gates[k - 1].left) > 0.01]
        if dummy:
            dummies += [gates[0], gates[-1]]
            gates = gates[1:-1]
        centres = [snap((box.left + box.right) / 2) for box in found]
        last = len(centres) - 1
        if dummy:
            roles = ["dummy"] + ["source" if k % 2 else "drain" for k in range(1, last)] + ["dummy"]
        else:
            roles = ["source" if k % 2 == 0 else "drain" for k in range(last + 1)]
        strips += list(zip(centres, roles))
        polys += gates
        cursor = found[-1].right + 0.6
        if n < count - 1:
            tap_x.append(cursor + 0.4)
            cursor += 2.8
    right_strip = strips[-1][0]
    gate_x = right_strip + 0.6
    tap_x.append(gate_x + 0.7)
    right = gate_x + 2.0

    # widen the strips and take them to their rails: sources down in Metal1, drains up over the gate bar in Metal2
    pitch = min(b - a for (a, _), (b, _) in zip(strips, strips[1:])) if len(strips) > 1 else 0.6
    half = min(0.2, (pitch - 0.28) / 2)
    ends = (place.active_top - 0.19, place.active_top - 0.6) if finger >= 1.0 else (place.active_top - 0.19,)
    starts = (place.active_bottom + 0.19, place.active_bottom + 0.6) if finger >= 1.0 else (place.active_bottom + 0.19,)
    for centre, role in strips:
        if role == "drain":
            rect(METALS[M1], centre - half, place.active_bottom, centre + half, place.active_top)
            rect(METALS[M2], centre - 0.14, ends[-1] - 0.15, centre + 0.14, height)
            for cy in ends:
                rect(VIAS[M1], centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)
        elif iso:
            rect(METALS[M1], centre - half, place.active_bottom, centre + half, place.active_top)
            rect(METALS[M2], centre - 0.14, 0.0, centre + 0.14, starts[-1] + 0.15)
            for cy in starts:
                rect(VIAS[M1], centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)
        else:
            rect(METALS[M1], centre - half, 0.0, centre + half, place.active_top)

    # join the gates with a poly bar and a Metal1 bar over it
    for finger_box in polys:
        a, b = (finger_box.top - 0.01, v(place.bar_bottom)) if not flip else (v(place.bar_bottom), finger_box.bottom + 0.01)
        drawing.box(POLY, finger_box.left, min(a, b), finger_box.right, max(a, b))
    rect(POLY, polys[0].left - 0.1, place.bar_bottom, gate_x + 0.2, place.bar_top)
    contacts = [snap((box.left + box.right) / 2) for box in polys] + [gate_x]
    for cx in dict.fromkeys(contacts):
        rect(CONT, cx - 0.08, place.bar_bottom + 0.12, cx + 0.08, place.bar_bottom + 0.28)
    gate_bar = rect(METALS[M1], min(contacts) - 0.15, place.bar_bottom + 0.05, gate_x + 0.15, place.bar_bottom + 0.35)

    # tie each dummy gate down into the lower rail
    for finger_box in dummies:
        cx = snap((finger_box.left + finger_box.right) / 2)
        a, b = v(place.lower - 0.5), (finger_box.bottom + 0.01 if not flip else finger_box.top - 0.01)
        drawing.box(POLY, finger_box.left, min(a, b), finger_box.right, max(a, b))
        rect(POLY, cx - 0.15, place.lower - 0.5, cx + 0.15, place.lower - 0.14)
        rect(CONT, cx - 0.08, place.lower - 0.4, cx + 0.08, place.lower - 0.24)

    # draw the rails in Metal2, with Metal1 and a Via1 array under the lower one outside an isolbox
    first = min(centre for centre, _ in strips) - 0.14
    lower_left = x if taps and body == source else first
    lower_right = right if taps and body == source else right_strip + 0.14
    lower = rect(METALS[M2], lower_left, 0.0, lower_right, place.lower)
    if not iso:
        drawing.box(METALS[M1], lower.left, lower.bottom, lower.right, lower.top)
        drawing.via_array(M1, lower)
    upper = rect(METALS[M2], first, height - place.upper, right_strip + 0.14, height)

    # join the gate to the drain where the device is a diode, at every drain strip that crosses the bar
    if gate == drain:
        for centre, role in strips:
            if role == "drain":
                rect(VIAS[M1], centre - 0.095, place.bar_bottom + 0.105, centre + 0.095, place.bar_bottom + 0.295)

    # tap the body at each end and between segments, tied down to the lower rail where it is the source
    outline = db.DBox(x, v(0.0), right, v(height))
    if taps:
        tap_bottom = (place.active_bottom + place.active_top) / 2 - 0.5
        for tx in tap_x:
            if not flip:
                well_tap(drawing, tx, v(tap_bottom), pmos)
            else:
                well_tap(drawing, tx, v(tap_bottom + 1.0), pmos)
            if body == source and not iso:
                rect(METALS[M1], tx + 0.08, 0.0, tx + 0.92, tap_bottom + 0.5)
            elif body == source:
                rect(VIAS[M1], tx + 0.405, tap_bottom + 0.405, tx + 0.595, tap_bottom + 0.595)
                rect(METALS[M2], tx + 0.25, 0.0, tx + 0.75, tap_bottom + 0.75)
            elif body in SUPPLIES:
                raise SystemExit(f"the body of {nets} must be its source or have no taps in a group")
    if pmos:
        rect(NWELL, x, place.active_bottom - 0.45, right, place.active_top + 0.31)

    # name the rails by their nets, as drawn before any flip
    rails = {"lower": (source, lower), "upper": (drain, upper)}
    return outline, rails, (gate, gate_bar, (gate_x, snap(v(place.bar_bottom + 0.2)))), place


def group_parts(name):
    paths = []
    for tier in GROUPS[name]:
        for entry in tier:
            paths.append(entry["path"])
            if "iso" in entry:
                paths.append(entry["iso"])
    return paths


def group(drawing, x, y, name, schematic, margin=None):
    """A stack of power transistors in tiers. Supply rails go to the drawing's rails, the other outer rails and
    every gate leave on Metal3 for a column at the side, where the channel router takes them."""
    if margin is None:
        scratch = Drawing("scratch")
        margin = snap(group(scratch, 0.0, 0.0, name, schematic, margin=0.0)[1]["left"], 0.01)
        return group(drawing, x, y, name, schematic, margin=margin)[0]
    tiers = GROUPS[name]
    x0 = x + margin

    def rail_heights(entry):
        model, nets, sizes = schematic[entry["path"]]
        level = next(n for n, tier in enumerate(tiers) if entry in tier)
        drain, source = nets[0], nets[2]
        low_net, high_net = (drain, source) if entry.get("flip") else (source, drain)
        low = SUPPLY_RAIL if level == 0 and low_net in SUPPLIES else RAIL
        high = SUPPLY_RAIL if level == len(tiers) - 1 and high_net in SUPPLIES else RAIL
        return (high, low) if entry.get("flip") else (low, high)

    def draw_device(entry, target, left, bottom, height):
        model, nets, sizes = schematic[entry["path"]]
        inset = 1.05 + 0.5 if "iso" in entry else 0.0
        return power_mos(target, left + inset, bottom, model, nets, sizes, height, entry.get("flip", False),
                         entry.get("dummy", False), entry.get("taps", True), "iso" in entry, rail_heights(entry))

    # set the height of each tier from its tallest device, and each device's width from a trial drawing
    heights, widths = [], {}
    for tier in tiers:
        tallest = 0.0
        for entry in tier:
            model, nets, sizes = schematic[entry["path"]]
            tallest = max(tallest, Strip(sizes["w"] / int(sizes.get("ng", 1)), "iso" in entry, *rail_heights(entry)).height)
        heights.append(snap(tallest, 0.01))
    for tier, height in zip(tiers, heights):
        for entry in tier:
            width = draw_device(entry, Drawing("trial"), 0.0, 0.0, height)[0].width()
            widths[entry["path"]] = snap(width + (2 * (1.05 + 0.5) if "iso" in entry else 0.0), 0.01)

    # place the devices: after the one before, aligned with one below, or centred between neighbours
    placed = {}
    for _ in range(len(widths) + 1):
        for tier in tiers:
            cursor = None
            for n, entry in enumerate(tier):
                path, width = entry["path"], widths[entry["path"]]
                left = None
                if "align" in entry:
                    left = placed[entry["align"]].left if entry["align"] in placed else None
                elif "align_right" in entry:
                    left = placed[entry["align_right"]].right - width if entry["align_right"] in placed else None
                elif entry.get("center"):
                    before, after = tier[n - 1]["path"], tier[n + 1]["path"]
                    if before in placed and after in placed:
                        left = snap((placed[before].right + placed[after].left - width) / 2, 0.01)
                elif n == 0:
                    left = x0
                elif cursor is not None:
                    left = cursor + entry.get("gap", GAP)
                    for other in entry.get("after", []):
                        if other in placed:
                            left = max(left, placed[other].right + entry.get("gap", GAP))
                if left is not None:
                    placed[path] = db.DBox(left, 0.0, left + width, 0.0)
                cursor = placed[path].right if path in placed else None
    if len(placed) != len(widths):
        raise SystemExit(f"group {name}: could not place {sorted(set(widths) - set(placed))}")

    # draw every device, mirrored where asked, with its isolbox
    rails, gates, bottom = [], [], y
    for level, (tier, height) in enumerate(zip(tiers, heights)):
        for entry in tier:
            box = placed[entry["path"]]
            if entry.get("mirror"):
                top_cell = drawing.top
                drawing.top = drawing.layout.create_cell("mirrored")
                outline, device_rails, gate, place = draw_device(entry, drawing, box.left, bottom, height)
                part, drawing.top = drawing.top, top_cell
                axis = box.left + box.right
                instance = top_cell.insert(db.DCellInstArray(part.cell_index(), db.DCplxTrans(1, 180, True, axis, 0)))
                instance.flatten(1)
                drawing.layout.delete_cell(part.cell_index())

                def flip_x(item):
                    return db.DBox(axis - item.right, item.bottom, axis - item.left, item.top)
                device_rails = {key: (net, flip_x(rail)) for key, (net, rail) in device_rails.items()}
                gate = (gate[0], flip_x(gate[1]), (snap(axis - gate[2][0]), gate[2][1]))
            else:
                outline, device_rails, gate, place = draw_device(entry, drawing, box.left, bottom, height)
            if "iso" in entry:
                draw_isolbox(drawing, entry, schematic, db.DBox(box.left, bottom, box.right, bottom + height), device_rails)
            lower_key, upper_key = ("upper", "lower") if entry.get("flip") else ("lower", "upper")
            rails.append((level, *device_rails[lower_key], entry))
            rails.append((level + 1, *device_rails[upper_key], entry))
            gates.append((level, entry, *gate))
        bottom += height - RAIL
    top = bottom + RAIL

    # join the rails of each level where neighbours share a net, and sort out which leave the group
    outer_pins = []
    by_level = {}
    for level, net, box, entry in rails:
        by_level.setdefault(level, []).append((box.left, box.right, net, box, entry))
    for level, pieces in sorted(by_level.items()):
        pieces.sort(key=lambda piece: piece[0])
        reach = -1e9
        for (left1, right1, net1, box1, _), (left2, right2, net2, box2, _) in zip(pieces, pieces[1:]):
            reach = max(reach, right1)
            if net1 == net2 and left2 > right1:
                drawing.box(METALS[M2], right1 - 0.2, box1.bottom, left2 + 0.2, box1.top)
            elif net1 != net2 and left2 < reach + 0.3:
                raise SystemExit(f"group {name}: rails {net1} and {net2} overlap at level {level}")
        spans = {}
        for left, right, net, box, entry in pieces:
            span, items = spans.get(net, (db.DBox(), []))
            spans[net] = (span + box, items + [entry])
        for net, (span, items) in spans.items():
            if net in SUPPLIES:
                # take the rail up only over the main devices, so that a replica's source sits on its device's rail
                covered = sorted((box.left, box.right) for left, right, other, box, entry in pieces
                                 if other == net and not entry.get("replica"))
                start = None
                for left, right in covered:
                    if start is not None and left <= end + GAP + 0.5:
                        end = max(end, right)
                        continue
                    if start is not None:
                        drawing.rails.append((net, db.DBox(start, span.bottom, end, span.top), M2))
                    start, end = left, right
                drawing.rails.append((net, db.DBox(start, span.bottom, end, span.top), M2))
                continue
            sides = {entry.get("rail_exit", {}).get(net, entry["exit"]) for entry in items}
            side = sides.pop() if len(sides) == 1 else None
            if side == "left" and pieces[0][2] == net:
                outer_pins.append(("left", net, db.DPoint(span.left, span.center().y), span))
            elif side == "right" and pieces[-1][2] == net:
                outer_pins.append(("right", net, db.DPoint(span.right, span.center().y), span))
            drawing.labels.append((net, snap(span.center().x), snap(span.center().y), M2))

    # join gate bars marked so with the device before them, and take one pin for each joined bar
    by_tier = {}
    for level, entry, net, bar, pin in gates:
        by_tier.setdefault(level, []).append((entry, net, bar, pin))
    for level, items in by_tier.items():
        items.sort(key=lambda item: item[2].left)
        merged = []
        for entry, net, bar, pin in items:
            if entry.get("join_gate") and merged and merged[-1][1] == net:
                first, _, joined, pins = merged[-1]
                drawing.box(METALS[M1], joined.right - 0.1, bar.bottom, bar.left + 0.1, bar.top)
                merged[-1] = (first, net, joined + bar, pins + [pin])
            else:
                merged.append((entry, net, bar, [pin]))
        for entry, net, bar, pins in merged:
            side = entry["exit"]
            pin = min(pins, key=lambda point: point[0]) if side == "left" else max(pins, key=lambda point: point[0])
            outer_pins.append((side, net, db.DPoint(*pin), None))

    # tie a replica cascode's drain down to the gate bar of the device below it, which makes the pair a diode
    for level, entry, net, bar, pin in gates:
        if "drain_to_gate" not in entry:
            continue
        below = next(item for item in gates if item[1]["path"] == entry["drain_to_gate"])
        drain_net = schematic[entry["path"]][1][0]
        if drain_net != below[2]:
            raise SystemExit(f"{entry['path']} drain {drain_net} is not the gate {below[2]} of {entry['drain_to_gate']}")
        rail = next(box for lvl, rail_net, box, item in rails if item is entry and rail_net == drain_net)
        column, low_x, low_y, top_y = snap(pin[0] - 0.6), below[4][0], below[4][1], snap(rail.center().y)
        drawing.via_stack(column, top_y, M2, M4)
        drawing.box(METALS[M4], min(column, low_x) - 0.25, top_y - 0.25, max(column, low_x) + 0.25, top_y + 0.25)
        drawing.box(METALS[M4], low_x - 0.25, low_y - 0.25, low_x + 0.25, top_y + 0.25)
        drawing.via_stack(low_x, low_y, M1, M4)
        drawing.blocked.append(db.DBox(min(column, low_x) - 0.25, low_y - 0.25, max(column, low_x) + 0.25, top_y + 0.25))

    # take every pin out to a column of its own at the side, on Metal3, the lowest nearest the devices
    right_most = max(box.right for box in placed.values())
    columns = {"left": x0 - 0.6, "right": right_most + 0.6}
    used = {"left": 0, "right": 0}
    for side, net, point, kind in sorted(outer_pins, key=lambda pin: pin[2].y):
        sign = -1 if side == "left" else 1
        column = snap(columns[side] + sign * (0.9 + width_of(net) / 2), 0.01)
        columns[side] = column + sign * width_of(net) / 2
        used[side] += 1
        cy = snap(point.y)
        if kind is None:
            drawing.via_stack(point.x, cy, M1, M3)
        else:
            # drop into the rail's end through an array as wide as the exit
            reach = min(1.0 + width_of(net), kind.width())
            end = db.DBox(point.x, cy - RAIL / 2, point.x + reach, cy + RAIL / 2) if side == "left" else \
                db.DBox(point.x - reach, cy - RAIL / 2, point.x, cy + RAIL / 2)
            drawing.box(METALS[M3], end.left, end.bottom, end.right, end.top)
            drawing.via_array(M2, end)
        exit_half = max(0.2, width_of(net) / 2)
        drawing.box(METALS[M3], min(column, point.x) - exit_half, cy - exit_half, max(column, point.x) + exit_half, cy + exit_half)
        drawing.pins.append((net, column, cy, M3))
    right_edge = columns["right"] + 1.0 if used["right"] else right_most
    return db.DBox(x, y, right_edge, top), {"left": x0 - columns["left"] + 0.6}


def draw_isolbox(drawing, entry, schematic, box, device_rails):
    """An isolbox around a group's device, its ring under the middle of both rails, tied to vdd."""
    model, nets, sizes = schematic[entry["iso"]]
    if model != "isolbox":
        raise SystemExit(f"{entry['iso']} is a {model}, not an isolbox")
    if nets[1] != "vdd":
        raise SystemExit(f"{entry['iso']} ring is on {nets[1]}, not vdd")
    lower = min((rail for net, rail in device_rails.values()), key=lambda rail: rail.bottom)
    upper = max((rail for net, rail in device_rails.values()), key=lambda rail: rail.top)
    ring_bottom = snap(lower.top - 0.75, 0.01)
    size_x = snap(box.width(), 0.01)
    size_y = snap(upper.bottom + 0.75 - ring_bottom, 0.01)
    wanted = tuple(sorted((sizes["l"], sizes["w"]), reverse=True))
    if (size_x, size_y) != wanted and (size_y, size_x) != wanted:
        drawing.notes.append(f"isolbox {entry['iso']} drawn {size_x:g} x {size_y:g} um, schematic {wanted[0]:g} x {wanted[1]:g} um")
    drawing.place("isolbox", {"l": f"{size_x:.2f}u", "w": f"{size_y:.2f}u", "cont_ring": "O"}, box.left, ring_bottom)
    ring_top = ring_bottom + size_y
    side_y = snap(ring_top - 0.51)
    mode = entry.get("ring", "top")
    if mode == "top":
        # tie the ring to the vdd rail over its top side
        for cx in cut_centres(max(box.left + 0.7, upper.left + 0.1), min(box.right - 0.7, upper.right - 0.1), CUT, CUT_PITCH):
            drawing.box(VIAS[M1], cx - 0.095, side_y - 0.095, cx + 0.095, side_y + 0.095)
    elif mode == "left":
        # bring the ring out on Metal2 from its upper left corner to the vdd rail of the device on its left
        cx, cy = snap(box.left + 0.51), snap(side_y - 0.6)
        drawing.box(VIAS[M1], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        drawing.box(METALS[M2], box.left - GAP - 0.4, cy - 0.25, cx + 0.25, upper.top)
    else:
        # take the ring's upper right corner straight up to TopMetal1
        corner = db.DBox(box.right - RAIL, ring_top - 1.0, box.right, ring_top + 0.8)
        drawing.rails.append(("vdd", corner, M1))


def resistor(drawing, x, y, model, nets, sizes, pads=None):
    """A resistor lying along x, so that each end takes a stub. pads widens each end's Metal1 outward by that much."""
    params = {"w": f"{sizes['w']:.4g}u", "l": f"{sizes['l']:.4g}u", "b": 0, "ps": "0.18u"}
    if model == "rsil":
        params.pop("b")
    reach = pads or 0.0
    cell, trans = drawing.place(model, params, x + 0.5 + reach, y + 0.5, rotation=90)
    ends = sorted(drawing.shapes(cell, trans, METALS[M1]), key=lambda box: box.left)
    ends = [ends[0], ends[-1]]
    heads = []
    for n, (net, end) in enumerate(zip(nets[:2], ends)):
        if pads:
            end = db.DBox(end.left - reach, end.bottom, end.right, end.top) if n == 0 else db.DBox(end.left, end.bottom, end.right + reach, end.top)
            drawing.box(METALS[M1], end.left, end.bottom, end.right, end.top)
        heads.append((net, end))
        cx, cy = snap((end.left + end.right) / 2), snap((end.bottom + end.top) / 2)
        if not pads:
            drawing.pins.append((net, cx, cy, M1))
    outline = cell.dbbox().transformed(trans)
    box = db.DBox(x, y, outline.right + 0.5 + reach, outline.top + 0.5)
    if pads:
        return box, heads
    return box


def resistor_string(drawing, x, y, units, replicas, sense, schematic):
    """Interleaved RD and RS units, with the RR units of the bias replica stacked beside the foot of RS and the
    sense device above them, both taking their vss from the foot. Every end has a wide Metal1 pad with a Via1
    array; the two supply ends get large pads that go straight up to TopMetal1."""
    supply_reach = 4.0
    x += supply_reach
    outline, heads = db.DBox(), []
    for path in units:
        model, nets, sizes = schematic[path]
        box, ends = resistor(drawing, x, y, model, nets, sizes, pads=1.6)
        heads += ends
        outline += box
        x = box.right + GAP
    pads = {}
    for net, end in heads:
        if net in SUPPLIES:
            grow = (supply_reach, 0.0) if end.center().x < outline.center().x else (0.0, supply_reach)
            pads[net] = db.DBox(end.left - grow[0], end.bottom - 0.5, end.right + grow[1], end.top + 0.5)
            drawing.box(METALS[M1], pads[net].left, pads[net].bottom, pads[net].right, pads[net].top)
            continue
        pad = db.DBox(end.left, end.bottom, end.right, end.top)
        drawing.via_array(M1, pad)
        drawing.box(METALS[M2], pad.left, pad.bottom, pad.right, pad.top)
        drawing.pins.append((net, snap(pad.center().x), snap(pad.center().y), M2))

    # stack the replica units over the string, their vss end over the foot
    foot = pads["vss"]
    column = db.DBox(foot.right - 0.92, foot.top - 0.1, foot.right - 0.08, foot.top + 0.1)
    stack_bottom = outline.top + 1.0
    ends = []
    for path in replicas:
        model, nets, sizes = schematic[path]
        params = {"w": f"{sizes['w']:.4g}u", "l": f"{sizes['l']:.4g}u", "ps": "0.18u"}
        length = drawing.layout.create_cell(model, "SG13_dev", params).dbbox().height()
        cell, trans = drawing.place(model, params, snap(column.left - 0.4 - length, 0.01), stack_bottom, rotation=90)
        found = sorted(drawing.shapes(cell, trans, METALS[M1]), key=lambda box: box.left)
        ends.append((nets, found[0], found[-1]))
        stack_bottom = cell.dbbox().transformed(trans).top + 0.6
        outline += cell.dbbox().transformed(trans)

    # join the replica units in series, alternating ends, and their vss end across to the foot's column
    for n, (nets, left_end, right_end) in enumerate(ends):
        for net, end in ((nets[0], left_end), (nets[1], right_end)):
            if net == "vss":
                drawing.box(METALS[M1], end.left, end.bottom, column.right, end.top)
            elif not any(net in (other[0][0], other[0][1]) for k, other in enumerate(ends) if k != n):
                drawing.pins.append((net, snap(end.center().x), snap(end.center().y), M1))
    for (nets1, left1, right1), (nets2, left2, right2) in zip(ends, ends[1:]):
        shared = set(nets1[:2]) & set(nets2[:2])
        if len(shared) != 1:
            raise SystemExit(f"replica units {nets1} and {nets2} do not share one net")
        net = shared.pop()
        end1 = left1 if nets1[0] == net else right1
        end2 = left2 if nets2[0] == net else right2
        drawing.box(METALS[M1], min(end1.left, end2.left), end1.bottom, max(end1.right, end2.right), end2.top)
        drawing.labels.append((net, snap(end1.center().x), snap(end1.center().y), M1))

    # put the sense device above the stack, its left tap on the column from the foot and its source on the tap
    model, nets, sizes = schematic[sense]
    first = len(drawing.pins)
    sense_x, sense_y = snap(column.left - 0.38, 0.01), stack_bottom + 0.6
    box = mos(drawing, sense_x, sense_y, model, nets, sizes)
    drawing.pins[first:] = [pin for pin in drawing.pins[first:] if pin[0] != "vss"]
    bar_bottom, bar_top = sense_y + 0.33, sense_y + 0.63
    drawing.box(METALS[M1], sense_x + 0.38, bar_bottom, box.right - 0.88, bar_top)
    drawing.box(METALS[M1], column.left, column.bottom, column.right, sense_y + 1.27)
    outline += box

    # take the supply ends up to TopMetal1
    for net, pad in pads.items():
        drawing.rails.append((net, pad, M1))
    return db.DBox(outline.left - 0.5 - supply_reach, y, outline.right + 0.5, outline.top + 0.5)


def capacitor(drawing, x, y, model, nets, sizes):
    """A MIM with its bottom plate taken out to the left and its top plate to the right.
    One larger than the kit allows (MIM.g) is drawn as equal square units side by side."""
    width, length = sizes["w"], sizes["l"]
    units = math.ceil(width * length / MIM_AREA)
    if units > 1:
        side = snap(math.sqrt(width * length / units), 0.01)
        outline = db.DBox()
        for _ in range(units):
            outline += capacitor(drawing, x, y, model, nets, {"w": side, "l": side})
            x = outline.right + GAP
        return outline
    tab = 2.0
    cell, trans = drawing.place("cmim", {"w": f"{width:.4g}u", "l": f"{length:.4g}u"}, x + tab + 0.5, y + 0.5)
    plate = drawing.shapes(cell, trans, METALS[M5])[0]
    top_plate = drawing.shapes(cell, trans, METALS[TM1])[0]

    # bring the bottom plate out
    drawing.box(METALS[M5], plate.left - tab, plate.top - 1.4, plate.left + 0.1, plate.top)
    drawing.pins.append((nets[1], plate.left - tab / 2, plate.top - 0.7, M5))

    # bring the top plate up to a Metal5 island
    island_x, island_y = top_plate.right - 1.0, plate.top + 1.8
    drawing.box(METALS[TM1], top_plate.right - 2.0, top_plate.top - 1.0, top_plate.right, island_y + 0.8)
    drawing.box(METALS[M5], island_x - 0.6, island_y - 0.6, island_x + 0.6, island_y + 0.6)
    drawing.box(VIAS[M5], island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    drawing.pins.append((nets[0], island_x, island_y, M5))
    return db.DBox(x, y, plate.right + 0.5, island_y + 1.5)


def isolated(drawing, x, y, well_nets, wanted, parts, schematic):
    """An isolbox around an NMOS, with a tap on the inner well and contacts on the ring.
    It takes the schematic's size where its content fits, with the longer side along the row."""
    isosub, ring, _ = well_nets
    rim = 1.05
    inner_x, inner_y = x + rim + 0.5, y + rim + 0.5
    boxes = []
    for path in parts:
        model, nets, sizes = schematic[path]
        boxes.append(mos(drawing, inner_x, inner_y, model, nets, sizes))
        inner_x = boxes[-1].right + GAP
    content = boxes[0]
    for box in boxes[1:]:
        content += box
    long_side, short_side = sorted((wanted["l"], wanted["w"]), reverse=True)
    size_x = snap(max(content.right - x + 0.5 + rim, long_side), 0.01)
    size_y = snap(max(content.top - y + 0.5 + rim, short_side), 0.01)
    if abs(size_x - long_side) > 0.005 or abs(size_y - short_side) > 0.005:
        drawing.notes.append(f"isolbox around {', '.join(parts)} grown from {long_side:g} x {short_side:g} to {size_x:g} x {size_y:g} um to hold it")
    drawing.place("isolbox", {"l": f"{size_x:.2f}u", "w": f"{size_y:.2f}u", "cont_ring": "O"}, x, y)
    drawing.pins.append((ring, x + size_x - rim / 2, y + size_y - rim / 2, M1))
    return db.DBox(x, y, x + size_x, y + size_y)


def part_of(entry, schematic):
    """(drawing function, its arguments, the instance paths that it draws)."""
    if isinstance(entry, tuple) and entry[0] == "iso":
        _, box, inside = entry
        model, nets, sizes = schematic[box]
        if model != "isolbox":
            raise SystemExit(f"{box} is a {model}, not an isolbox")
        return isolated, (nets, sizes, inside, schematic), [box, *inside]
    if isinstance(entry, tuple) and entry[0] == "group":
        return (lambda drawing, x, y: group(drawing, x, y, entry[1], schematic)), (), group_parts(entry[1])
    if isinstance(entry, tuple) and entry[0] == "string":
        _, units, replicas, sense = entry
        return (lambda drawing, x, y: resistor_string(drawing, x, y, units, replicas, sense, schematic)), (), [*units, *replicas, sense]
    model, nets, sizes = schematic[entry]
    kinds = {"sg13_lv_nmos": mos, "sg13_lv_pmos": mos, "rsil": resistor, "rppd": resistor, "rhigh": resistor, "cap_cmim": capacitor}
    if model not in kinds:
        raise SystemExit(f"{entry} is a {model}, which the floorplan cannot draw")
    if model == "sg13_lv_pmos":
        return (lambda drawing, x, y: pmos_segments(drawing, x, y, model, nets, sizes)), (), [entry]
    return (lambda drawing, x, y: kinds[model](drawing, x, y, model, nets, sizes)), (), [entry]


def check_floorplan(schematic, floorplan):
    placed = []
    for row in floorplan:
        for entry in row:
            placed += part_of(entry, schematic)[2]
    missing = sorted(set(schematic) - set(placed))
    unknown = sorted(set(placed) - set(schematic))
    twice = sorted({path for path in placed if placed.count(path) > 1})
    if missing or unknown or twice:
        raise SystemExit(f"the floorplan and the schematic disagree: not placed {missing}, not in the schematic {unknown}, placed twice {twice}")


def mirrored(drawing, function, x, y, arguments):
    """Draw a part in a cell of its own, flip it about its centre line and flatten it into the top."""
    top, first = drawing.top, len(drawing.pins)
    first_rail, first_label = len(drawing.rails), len(drawing.labels)
    drawing.top = drawing.layout.create_cell("mirrored")
    box = function(drawing, x, y, *arguments)
    part, drawing.top = drawing.top, top
    axis = box.left + box.right
    instance = top.insert(db.DCellInstArray(part.cell_index(), db.DCplxTrans(1, 180, True, axis, 0)))
    instance.flatten(1)
    drawing.layout.delete_cell(part.cell_index())
    drawing.pins[first:] = [(net, snap(axis - px), py, level) for net, px, py, level in drawing.pins[first:]]
    drawing.labels[first_label:] = [(net, snap(axis - px), py, level) for net, px, py, level in drawing.labels[first_label:]]
    drawing.rails[first_rail:] = [(net, db.DBox(axis - rail.right, rail.bottom, axis - rail.left, rail.top), low)
                                  for net, rail, low in drawing.rails[first_rail:]]
    return box


def draw_row(drawing, row, schematic, y, x=0.0):
    """Draw one row of parts from x on. Returns its outline and the pins it added."""
    first, outline = len(drawing.pins), db.DBox()
    for entry in row:
        function, arguments, paths = part_of(entry, schematic)
        if not (isinstance(entry, str) and entry in MIRRORED or isinstance(entry, tuple) and entry[0] == "string"):
            box = function(drawing, x, y, *arguments)
        else:
            box = mirrored(drawing, function, x, y, arguments)
        outline += box
        x = box.right + GAP
    return outline, drawing.pins[first:]


def width_of(net):
    return WIDE.get(net, TRACK_WIDTH)


def stub_of(net):
    """Width of a net's stubs: the supplies take many small pins, so only their tracks are wide."""
    return STUB_WIDTH if net in SUPPLIES else width_of(net)


def route(drawing, rows):
    """Give each net of a row a track in the channel above it, and join each pin to its track with a Metal2 stub."""
    tracks, channels = {}, []
    for outline, pins, channel_bottom in rows:
        nets = sorted({pin[0] for pin in pins}, key=lambda net: min(pin[1] for pin in pins if pin[0] == net))
        place, cursor = {}, channel_bottom + CHANNEL_GAP
        for net in nets:
            place[net] = snap(cursor + width_of(net) / 2 - TRACK_WIDTH / 2, 0.01)
            cursor += TRACK + max(0.0, width_of(net) - TRACK_WIDTH)
        channels.append(place)
        for net, x, y, level in pins:
            track_y = place[net]
            width = stub_of(net)
            if width > TRACK_WIDTH:
                pad = db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2)
                for step in range(min(level, M2), max(level, M2) + 1):
                    drawing.box(METALS[step], pad.left, pad.bottom, pad.right, pad.top)
                for step in range(min(level, M2), max(level, M2)):
                    drawing.via_array(step, pad)
                drawing.box(METALS[M2], x - width / 2, y - width / 2, x + width / 2, track_y + width / 2)
                junction = db.DBox(x - width / 2, track_y - width / 2, x + width / 2, track_y + width / 2)
                drawing.via_array(M2, junction)
            else:
                drawing.via_stack(x, y, min(level, M2), max(level, M2))
                drawing.box(METALS[M2], x - STUB_WIDTH / 2, y - 0.2, x + STUB_WIDTH / 2, track_y + 0.2)
                if width_of(net) > TRACK_WIDTH:
                    drawing.box(VIAS[M2], x - 0.095, track_y - 0.335, x + 0.095, track_y - 0.145)
                    drawing.box(VIAS[M2], x - 0.095, track_y + 0.145, x + 0.095, track_y + 0.335)
                    drawing.box(METALS[M2], x - STUB_WIDTH / 2, track_y - 0.4, x + STUB_WIDTH / 2, track_y + 0.4)
                else:
                    drawing.box(VIAS[M2], x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
            tracks.setdefault((net, track_y), []).append(x)
    return channels, tracks


def channel_height(pins):
    nets = {pin[0] for pin in pins}
    return sum(TRACK + max(0.0, width_of(net) - TRACK_WIDTH) for net in nets)


def supply_stack(drawing, net, box, strap, low, trunks):
    """Take a rail up to TopMetal1 with full arrays from metal low on, and run TopMetal1 on to its net's strap.
    Metal4 and its cuts leave a gap wherever a trunk crosses the rail."""
    if low < M3:
        drawing.bar(low, M3, box)
    else:
        drawing.box(METALS[M3], box.left, box.bottom, box.right, box.top)
    pieces, start = [], box.left
    for x, half in sorted((x, half) for x, half in trunks if box.left - half - 0.3 < x < box.right + half + 0.3):
        if x - half - 0.3 > start:
            pieces.append(db.DBox(start, box.bottom, x - half - 0.3, box.top))
        start = max(start, x + half + 0.3)
    if start < box.right:
        pieces.append(db.DBox(start, box.bottom, box.right, box.top))
    for piece in pieces:
        if piece.width() < 0.6:
            continue
        drawing.box(METALS[M4], piece.left, piece.bottom, piece.right, piece.top)
        drawing.via_array(M3, piece)
        drawing.via_array(M4, piece)
    drawing.box(METALS[M5], box.left, box.bottom, box.right, box.top)
    drawing.via_array(M5, box.enlarged(-0.42, -0.42), margin=0.0)
    jog_left, jog_right = box.left, box.right
    if jog_right - jog_left < 2.0:
        middle = (jog_left + jog_right) / 2
        jog_left, jog_right = middle - 1.0, middle + 1.0
    low, high = (strap.bottom, box.top) if strap.top < box.top else (box.bottom, strap.top)
    jog = db.DBox(jog_left, min(low, box.bottom), jog_right, max(high, box.top))

    # run TopMetal1 over the rail, and on to the strap in columns with slits between them (Slt.c)
    drawing.box(METALS[TM1], box.left, box.bottom, box.right, box.top)
    count = max(1, math.ceil((jog.width() + 2.0) / 22.0))
    step = (jog.width() + 2.0) / count
    for n in range(count):
        column = db.DBox(snap(jog.left + n * step, 0.01), jog.bottom, snap(jog.left + (n + 1) * step - 2.0, 0.01) if n < count - 1 else jog.right, jog.top)
        drawing.box(METALS[TM1], column.left, column.bottom, column.right, column.top)
        landing = db.DBox(column.left, strap.bottom, column.right, strap.top)
        drawing.via_array(TM1, landing, margin=0.5)
        drawing.landings.append((net, landing))
    return jog


def build(schematic, floorplan, name, target, ports=PORTS, probed=PROBED):
    check_floorplan(schematic, floorplan)
    # centre every row on one line, so that mirrored rows share their axis
    trial_rows = []
    for row in floorplan:
        trial = Drawing("trial")
        trial_rows.append((draw_row(trial, row, schematic, 0.0), trial))
    widths = [outline.width() for (outline, _), _ in trial_rows]
    drawing = Drawing(name)
    margin = 6.0
    bottom_strap = STRAPS[0][1]
    rows, y = [], margin + bottom_strap + STRAP_SPACE
    channel_spans = []
    for index, (row, row_width) in enumerate(zip(floorplan, widths)):
        print(f"drawing row {index + 1} of {len(floorplan)}: {len(row)} parts")
        outline, pins = draw_row(drawing, row, schematic, y, snap((max(widths) - row_width) / 2 - trial_rows[index][0][0].left, 0.01))
        rows.append((outline, pins, outline.top))
        vdd_width, vss_width = STRAPS.get(index + 1, STRAPS[max(STRAPS)])
        tracks = channel_height(pins) + 2 * CHANNEL_GAP
        straps = vdd_width + vss_width + STRAP_SPACE + 2 * CHANNEL_GAP
        height = max(tracks, straps)
        channel_spans.append((outline.top, outline.top + height))
        y = outline.top + height

    # route every net, with its trunk in a free column where its tracks overlap
    left_row = min(outline.left for outline, _, _ in rows)
    width = max(outline.right for outline, _, _ in rows)
    channels, tracks = route(drawing, rows)
    multi = sorted({net for place in channels for net in place if sum(net in other for other in channels) > 1})
    pads = [(x, y, max(0.5, stub_of(net)) / 2) for net, x, y, level in drawing.pins if level == M5]
    trunk_x, columns = {}, []
    for net in sorted(multi, key=lambda net: -len([1 for other, _ in tracks if other == net])):
        spans = [(min(xs), max(xs), track_y) for (other, track_y), xs in tracks.items() if other == net]
        low, high = min(y for *_, y in spans), max(y for *_, y in spans)
        start, end = max(span[0] for span in spans), min(span[1] for span in spans)
        centre = snap((start + end) / 2, 0.05)
        trunk = width_of(net)
        for step in range(4000):
            x = centre + (step + 1) // 2 * 0.6 * (1 if step % 2 else -1)
            if all(abs(x - other) >= TRACK + (trunk + other_width) / 2 - TRACK_WIDTH or bottom_ > high + 1 or top_ < low - 1
                   for other, bottom_, top_, other_width in columns) \
                    and all(abs(x - px) >= half + 0.4 + trunk / 2 or not low - 1 <= py <= high + 1 for px, py, half in pads) \
                    and all(x + trunk / 2 + 0.5 < box.left or x - trunk / 2 - 0.5 > box.right or box.bottom > high + 1 or box.top < low - 1
                            for box in drawing.blocked):
                break
        trunk_x[net] = x
        columns.append((x, low, high, trunk))
    left = min([left_row - 4.0, *(x - 2.0 for x in trunk_x.values())]) - SPINE
    right = max([width + 4.0, *(x + 2.0 for x in trunk_x.values())]) + SPINE
    bottom, top = 0.0, y + margin - CHANNEL_GAP
    for (net, track_y), xs in tracks.items():
        start, end = min(xs), max(xs)
        half = width_of(net) / 2
        if net in trunk_x:
            start, end = min(start, trunk_x[net]), max(end, trunk_x[net])
            junction = db.DBox(trunk_x[net] - half, track_y - half, trunk_x[net] + half, track_y + half)
            drawing.via_array(M3, junction) if half > TRACK_WIDTH / 2 else \
                drawing.box(VIAS[M3], trunk_x[net] - 0.095, track_y - 0.095, trunk_x[net] + 0.095, track_y + 0.095)
        drawing.box(METALS[M3], start - max(0.25, half), track_y - half, end + max(0.25, half), track_y + half)
    for net, x in trunk_x.items():
        ys = [track_y for (other, track_y) in tracks if other == net]
        half = width_of(net) / 2
        drawing.box(METALS[M4], x - half, min(ys) - max(0.25, half), x + half, max(ys) + max(0.25, half))

    # draw the supply: a vss strap above and a vdd strap below each channel's tracks, and a spine at each side
    ring = 2.0
    straps = {"vss": [], "vdd": []}
    straps["vss"].append(db.DBox(left, margin, right - SPINE - STRAP_SPACE, margin + bottom_strap))
    for index, (low, high) in enumerate(channel_spans):
        vdd_width, vss_width = STRAPS.get(index + 1, STRAPS[max(STRAPS)])
        straps["vdd"].append(db.DBox(left + SPINE + STRAP_SPACE, low + CHANNEL_GAP, right, low + CHANNEL_GAP + vdd_width))
        straps["vss"].append(db.DBox(left, high - CHANNEL_GAP - vss_width, right - SPINE - STRAP_SPACE, high - CHANNEL_GAP))
    spines = {"vss": db.DBox(left - ring, bottom - ring, left + SPINE, top + ring),
              "vdd": db.DBox(right - SPINE, bottom - ring, right + ring, top + ring)}
    for net in SUPPLIES:
        for strap in straps[net]:
            drawing.box(METALS[TM2], strap.left, strap.bottom, strap.right, strap.top)
        spine = spines[net]
        drawing.box(METALS[TM2], spine.left, spine.bottom, spine.right, spine.top)
        drawing.box((134, PIN), spine.left, spine.bottom, spine.right, spine.top)
        drawing.top.shapes(drawing.layout.layer(134, TEXT)).insert(db.DText(net, spine.center().x, spine.center().y))

    # take every rail up to the strap above it (vdd) or below it (vss)
    jogs = []
    for net, box, low in drawing.rails:
        if net == "vdd":
            strap = min((strap for strap in straps["vdd"] if strap.bottom > box.top - 0.01), key=lambda strap: strap.bottom)
        else:
            strap = max((strap for strap in straps["vss"] if strap.top < box.bottom + 0.01), key=lambda strap: strap.top)
        trunks = [(x, width_of(net_) / 2) for net_, x in trunk_x.items()
                  if any(low_ - 1 <= box.center().y <= high_ + 1 for tx, low_, high_, _ in columns if tx == x)]
        jogs.append((net, supply_stack(drawing, net, box, strap, low, trunks)))

    # take each channel's vdd and vss tracks up to the strap of their net in the same channel
    for (net, track_y), xs in tracks.items():
        if net not in SUPPLIES:
            continue
        strap = min(straps[net], key=lambda strap: abs(strap.center().y - track_y))
        start, end = min(xs), max(xs)
        count = max(1, round((end - start) / 30.0))
        for wanted in [start + (end - start) * k / count for k in range(count + 1)]:
            jog_low, jog_high = min(track_y - 0.9, strap.bottom), max(track_y + 0.9, strap.top)

            def free(cx):
                if any(abs(cx - tx) < 1.4 + trunk / 2 and low_ - 1 <= track_y <= high_ + 1 for tx, low_, high_, trunk in columns):
                    return False
                return all(cx + 1.0 + 1.7 < box.left or cx - 1.0 - 1.7 > box.right
                           or box.bottom > jog_high + 1.7 or box.top < jog_low - 1.7 for other, box in jogs)
            cx = next((snap(wanted + step * sign * 0.5, 0.01) for step in range(1000) for sign in (1, -1)
                       if left_row - 2.0 <= wanted + step * sign * 0.5 <= width + 2.0 and free(snap(wanted + step * sign * 0.5, 0.01))), None)
            if cx is None:
                raise SystemExit(f"no room to take the {net} track at {track_y:g} up to its strap")

            # run the track on to its stack where the stack had to move past its ends
            if not start <= cx <= end:
                half = width_of(net) / 2
                drawing.box(METALS[M3], min(cx, start) - 0.9, track_y - half, max(cx, end) + 0.9, track_y + half)
            if any(other == net and abs(box.center().x - cx) < 6.0 and box.bottom <= track_y <= box.top for other, box in jogs):
                continue
            pad = db.DBox(cx - 0.9, track_y - 0.45, cx + 0.9, track_y + 0.45)
            drawing.box(METALS[M3], pad.left, pad.bottom, pad.right, pad.top)
            for level in (M3, M4):
                drawing.box(METALS[level + 1], pad.left, pad.bottom, pad.right, pad.top)
                drawing.via_array(level, pad)
            drawing.via_array(M5, db.DBox(cx - 0.58, track_y - 0.35, cx + 0.58, track_y + 0.35), margin=0.0)
            jog = db.DBox(cx - 1.0, jog_low, cx + 1.0, jog_high)
            drawing.box(METALS[TM1], jog.left, jog.bottom, jog.right, jog.top)
            jogs.append((net, jog))
            landing = db.DBox(jog.left, strap.bottom, jog.right, strap.top)
            if not any(other == net and not (landing & box).empty() for other, box in drawing.landings):
                drawing.via_array(TM1, landing, margin=0.5)
                drawing.landings.append((net, landing))

    # label each port at the nearer side edge, and every inner net on its lowest track
    for port in ports:
        if port in SUPPLIES:
            continue
        found = sorted(track_y for (net, track_y) in tracks if net == port)
        if not found:
            raise SystemExit(f"the port {port} reaches no device")
        track_y = found[0]
        xs = tracks[port, track_y]
        edge, end = (left, min(xs)) if min(xs) - left <= right - max(xs) else (right, max(xs))
        inward = 1.0 if edge == left else -1.0
        drawing.box(METALS[M3], min(edge, end), track_y - TRACK_WIDTH / 2, max(edge, end), track_y + TRACK_WIDTH / 2)
        drawing.box((30, PIN), min(edge, edge + inward), track_y - TRACK_WIDTH / 2, max(edge, edge + inward), track_y + TRACK_WIDTH / 2)
        drawing.top.shapes(drawing.layout.layer(30, TEXT)).insert(db.DText(port, edge + inward / 2, track_y))
    for net in sorted({net for net, _ in tracks} - set(ports)):
        track_y, xs = min((track_y, xs) for (other, track_y), xs in tracks.items() if other == net)
        drawing.top.shapes(drawing.layout.layer(30, TEXT)).insert(db.DText(net_name(net), min(xs), track_y))
    labelled = {net for net, _ in tracks}
    for net, x, y, level in drawing.labels:
        if net in labelled:
            continue
        layer = METALS[level]
        drawing.top.shapes(drawing.layout.layer(layer[0], TEXT)).insert(db.DText(net_name(net), x, y))
        labelled.add(net)
    if unknown := [net for net in probed if net not in labelled]:
        raise SystemExit(f"the probed nets {unknown} are not drawn")

    # tie the substrate with a ring, joined to the vss spine all along the left side
    outer = db.DBox(left - ring, bottom - ring, right + ring, top + ring)
    inner = outer.enlarged(-ring, -ring)
    for layer, shrink in ((PSD, 0.0), (ACTIV, 0.1), (METALS[M1], 0.15)):
        region = db.Region(outer.enlarged(-shrink, -shrink).to_itype(0.001)) - db.Region(inner.enlarged(shrink, shrink).to_itype(0.001))
        drawing.top.shapes(drawing.layout.layer(*layer)).insert(region)
    pitch = 0.5
    for side in (db.DBox(outer.left + 0.3, outer.bottom + 0.3, outer.right - 0.3, outer.bottom + ring - 0.3),
                 db.DBox(outer.left + 0.3, outer.top - ring + 0.3, outer.right - 0.3, outer.top - 0.3),
                 db.DBox(outer.left + 0.3, outer.bottom + ring + 0.3, outer.left + ring - 0.3, outer.top - ring - 0.3),
                 db.DBox(outer.right - ring + 0.3, outer.bottom + ring + 0.3, outer.right - 0.3, outer.top - ring - 0.3)):
        for cx in [side.left + 0.08 + pitch * n for n in range(int((side.width() - 0.16) / pitch) + 1)]:
            for cy in [side.bottom + 0.08 + pitch * n for n in range(int((side.height() - 0.16) / pitch) + 1)]:
                drawing.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    for cy in [outer.bottom + 4.0 + 12.0 * n for n in range(int((outer.height() - 8.0) / 12.0) + 1)]:
        tie = db.DBox(outer.left + 0.25, cy - 0.9, outer.left + ring - 0.25, cy + 0.9)
        drawing.via_array(M1, tie)
        drawing.bar(M2, M5, tie)
        pad = db.DBox(outer.left, cy - 1.0, outer.left + ring, cy + 1.0)
        drawing.via_array(M5, pad.enlarged(-0.42, -0.42), margin=0.0)
        drawing.box(METALS[TM1], pad.left, pad.bottom, pad.right, pad.top)
        drawing.via_array(TM1, pad, margin=0.5)

    for note in drawing.notes:
        print(f"note: {note}")
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(target))
    print(f"wrote {target}: {outer.width():.1f} x {outer.height():.1f} um, {len(drawing.pins)} pins, {len(multi)} trunks")
    return drawing


def picture(gds, target, width=1000, height=650):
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
    build(schematic, FLOORPLAN, "rutile_lna", Path(args.out))
    if args.png:
        picture(Path(args.out), Path(args.png))


if __name__ == "__main__":
    main()
