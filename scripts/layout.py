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
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
M1, M2, M3, M4, M5, TM1 = range(6)
TEXT, PIN = 25, 2

TRACK = 1.2       # pitch of the channel tracks
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
GAP = 2.0         # space between parts in a row
CHANNEL_GAP = 1.5  # space between a row and its channel

MIM_AREA = 5625.0  # largest MIM device, MIM.g
SEGMENT = 34.0     # widest PMOS between well taps

PORTS = "rfin rfin_cs outp outn iref trim0 trim1 trim2 vdd vss".split()

# place every instance: rows from the bottom, each a list of parts from the left
# A part is an instance path or ("iso", isolbox path, [instance paths]).
FLOORPLAN = [
    ["xmatch.XRB1", "xmatch.XRF", "xmatch.XM1N", "xmatch.XM1P", "xcancel.XM2", "xcancel.XMC",
     "xcancel.XRB2", ("iso", "xcancel.XISO", ["xcancel.XM3"]), "xcancel.XRB3", "xcancel.XM4", "xcancel.XRB4"],
    ["xmatch.XC1", "xcancel.XC2A", "xcancel.XC2B", "xcancel.XC2C", "xcancel.XC2D", "xcancel.XC3", "xcancel.XC4", "xcancel.XCC"],
    ["xsplit.XC5", "xsplit.XRB5", ("iso", "xsplit.XISO5", ["xsplit.XM5"]), ("iso", "xbias.XISO5R", ["xbias.XMR"]),
     "xsplit.XRD1", "xsplit.XRS1", "xsplit.XRD2", "xsplit.XRS2", "xsplit.XRD3", "xsplit.XRS3", "xsplit.XRD4", "xsplit.XRS4",
     "xsplit.XCT0", "xsplit.XCT1A", "xsplit.XCT1B", "xsplit.XCT2A", "xsplit.XCT2B", "xsplit.XCT2C", "xsplit.XCT2D",
     "xsplit.XMT0", "xsplit.XMT1", "xsplit.XMT2", "xsplit.XCBAL", "xbias.XCV3"],
    ["xout.XRBP", "xout.XC6", "xout.XCBO", "xout.XC7", "xout.XRBN"],
    ["xout.XMSP", "xout.XMFP", "xout.XMFN", "xout.XMSN"],
    ["xbias.XMREF", "xbias.XMNA", "xbias.XMNB", "xbias.XMNS", "xbias.XMN0", "xbias.XMSENSE", "xbias.XM2D", "xbias.XMCR",
     "xbias.XM2R", "xbias.XMCRR", "xbias.XMBC", ("iso", "xbias.XISOR", ["xbias.XM3R"]), "xbias.XMLS", "xbias.XCF", "xbias.XRU",
     "xbias.XRV3", "xbias.XMP1R", "xbias.XMPB", "xbias.XMPC", "xbias.XMPL", "xbias.XMPF", "xbias.XM4R", "xbias.XMPO",
     "xbias.XMPS", "xbias.XMF"],
    ["xbias.XRR"],
]

# arrays with a dummy finger at each end
DUMMY_ENDS = {"xcancel.XM2"}

# parts drawn mirrored, so that the two output followers mirror each other about the centre line of the rows
MIRRORED = {"xout.XMFN", "xout.XMSN", "xout.XRBN", "xout.XC7"}

# nets that benches probe inside the cell
PROBED = ["lnaout", "x", "spn", "spp", "xbias.f", "xbias.sense_drain"]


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


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pins = []  # (net, x, y, metal index)
        self.notes = []

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = db.DCplxTrans(1, rotation, False, 0, 0)
        bbox = cell.dbbox().transformed(trans)
        trans = db.DCplxTrans(1, rotation, False, x - bbox.left, y - bbox.bottom)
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


def mos(drawing, x, y, model, nets, sizes, dummy_ends=False):
    """A transistor with its gate fingers joined by a poly bar above the channel, and a body tap at each end.
    With dummy_ends, one more finger at each end has its gate, source and drain on vss."""
    width, length, fingers = sizes["w"], sizes["l"], int(sizes.get("ng", 1))
    drain, gate, source, body = nets
    extra = 2 if dummy_ends else 0
    pmos = model.endswith("pmos")

    # draw the body tap
    well_tap(drawing, x + 0.3, y + 0.3, pmos)
    drawing.pins.append((body, x + 0.8, y + 0.8, M1))
    left = x + 2.3

    # draw the device and sort its strips into sources and drains
    params = {"w": f"{width * (fingers + extra) / fingers:.4g}u", "l": f"{length:.4g}u", "ng": fingers + extra}
    cell, trans = drawing.place("pmos" if pmos else "nmos", params, left, y + 0.9)
    strips = sorted(drawing.shapes(cell, trans, METALS[M1]), key=lambda box: box.left)
    strips = [box for n, box in enumerate(strips) if n == 0 or abs(box.left - strips[n - 1].left) > 0.01]
    polys = sorted(drawing.shapes(cell, trans, POLY), key=lambda box: box.left)
    polys = [box for n, box in enumerate(polys) if n == 0 or abs(box.left - polys[n - 1].left) > 0.01]
    centres = [snap((strip.left + strip.right) / 2) for strip in strips]
    last = len(centres) - 1
    if dummy_ends:
        sources = [0, *range(1, last, 2), last]
        drains = list(range(2, last - 1, 2))
        gates, dummies = polys[1:-1], [polys[0], polys[-1]]
        if source != "vss":
            raise SystemExit(f"dummy fingers share the source of a device, which must be on vss, not {source}")
    else:
        sources, drains, gates, dummies = list(range(0, last + 1, 2)), list(range(1, last + 1, 2)), polys, []
    active = drawing.shapes(cell, trans, ACTIV)
    active_top, active_bottom = max(box.top for box in active), min(box.bottom for box in active)

    # join the gates with a poly bar, clear of the dummy fingers' ends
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

    # tie each dummy gate down into the source bar
    for finger in dummies:
        cx = snap((finger.left + finger.right) / 2)
        drawing.box(POLY, finger.left, active_bottom - 0.75, finger.right, finger.bottom + 0.01)
        drawing.box(POLY, cx - 0.15, active_bottom - 0.75, cx + 0.15, active_bottom - 0.39)
        drawing.box(CONT, cx - 0.08, active_bottom - 0.65, cx + 0.08, active_bottom - 0.49)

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


def resistor(drawing, x, y, model, nets, sizes):
    """A resistor lying along x, so that each end takes a stub."""
    params = {"w": f"{sizes['w']:.4g}u", "l": f"{sizes['l']:.4g}u", "b": 0, "ps": "0.18u"}
    if model == "rsil":
        params.pop("b")
    cell, trans = drawing.place(model, params, x + 0.5, y + 0.5, rotation=90)
    ends = sorted(drawing.shapes(cell, trans, METALS[M1]), key=lambda box: box.left)
    ends = [ends[0], ends[-1]]
    for net, end in zip(nets[:2], ends):
        cx, cy = snap((end.left + end.right) / 2), snap((end.bottom + end.top) / 2)
        drawing.pins.append((net, cx, cy, M1))
    outline = cell.dbbox().transformed(trans)
    return db.DBox(x, y, outline.right + 0.5, outline.top + 0.5)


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
    if (size_x, size_y) != (long_side, short_side):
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
    model, nets, sizes = schematic[entry]
    kinds = {"sg13_lv_nmos": mos, "sg13_lv_pmos": mos, "rsil": resistor, "rppd": resistor, "rhigh": resistor, "cap_cmim": capacitor}
    if model not in kinds:
        raise SystemExit(f"{entry} is a {model}, which the floorplan cannot draw")
    if entry in DUMMY_ENDS:
        return (lambda drawing, x, y: mos(drawing, x, y, model, nets, sizes, dummy_ends=True)), (), [entry]
    if model == "sg13_lv_pmos":
        return (lambda drawing, x, y: pmos_segments(drawing, x, y, model, nets, sizes)), (), [entry]
    return (lambda drawing, x, y: kinds[model](drawing, x, y, model, nets, sizes)), (), [entry]


def check_floorplan(schematic, floorplan):
    placed = []
    for row in floorplan:
        for entry in row:
            if isinstance(entry, str):
                placed.append(entry)
            else:
                placed += [entry[1], *entry[2]]
    missing = sorted(set(schematic) - set(placed))
    unknown = sorted(set(placed) - set(schematic))
    twice = sorted({path for path in placed if placed.count(path) > 1})
    if missing or unknown or twice:
        raise SystemExit(f"the floorplan and the schematic disagree: not placed {missing}, not in the schematic {unknown}, placed twice {twice}")


def mirrored(drawing, function, x, y, arguments):
    """Draw a part in a cell of its own, flip it about its centre line and flatten it into the top."""
    top, first = drawing.top, len(drawing.pins)
    drawing.top = drawing.layout.create_cell("mirrored")
    box = function(drawing, x, y, *arguments)
    part, drawing.top = drawing.top, top
    axis = box.left + box.right
    instance = top.insert(db.DCellInstArray(part.cell_index(), db.DCplxTrans(1, 180, True, axis, 0)))
    instance.flatten(1)
    drawing.layout.delete_cell(part.cell_index())
    drawing.pins[first:] = [(net, snap(axis - px), py, level) for net, px, py, level in drawing.pins[first:]]
    return box


def draw_row(drawing, row, schematic, y, x=0.0):
    """Draw one row of parts from x on. Returns its outline and the pins it added."""
    first, outline = len(drawing.pins), db.DBox()
    for entry in row:
        function, arguments, paths = part_of(entry, schematic)
        if not isinstance(entry, str) or entry not in MIRRORED:
            box = function(drawing, x, y, *arguments)
        else:
            box = mirrored(drawing, function, x, y, arguments)
        outline += box
        x = box.right + GAP
    return outline, drawing.pins[first:]


def route(drawing, rows):
    """Give each net of a row a track in the channel above it, and join each pin to its track with a Metal2 stub."""
    tracks, channels = {}, []
    for outline, pins, channel_bottom in rows:
        nets = sorted({pin[0] for pin in pins}, key=lambda net: min(pin[1] for pin in pins if pin[0] == net))
        place = {net: channel_bottom + CHANNEL_GAP + n * TRACK for n, net in enumerate(nets)}
        channels.append(place)
        for net, x, y, level in pins:
            track_y = place[net]
            drawing.via_stack(x, y, min(level, M2), max(level, M2))
            drawing.box(METALS[M2], x - STUB_WIDTH / 2, y - 0.2, x + STUB_WIDTH / 2, track_y + 0.2)
            drawing.box(VIAS[M2], x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
            tracks.setdefault((net, track_y), []).append(x)
    return channels, tracks


def build(schematic, floorplan, name, target, ports=PORTS, probed=PROBED):
    check_floorplan(schematic, floorplan)
    # centre every row on one line, so that mirrored rows share their axis
    widths = [draw_row(Drawing("trial"), row, schematic, 0.0)[0].width() for row in floorplan]
    drawing = Drawing(name)
    margin = 6.0
    rows, y = [], margin
    for row, row_width in zip(floorplan, widths):
        print(f"drawing row {len(rows) + 1} of {len(floorplan)}: {len(row)} parts")
        outline, pins = draw_row(drawing, row, schematic, y, snap((max(widths) - row_width) / 2, 0.01))
        rows.append((outline, pins, outline.top))
        nets = {pin[0] for pin in pins}
        y = outline.top + 2 * CHANNEL_GAP + len(nets) * TRACK

    # route every net, with its trunk in a free column where its tracks overlap
    width = max(outline.right for outline, _, _ in rows)
    channels, tracks = route(drawing, rows)
    multi = sorted({net for place in channels for net in place if sum(net in other for other in channels) > 1})
    pads = [(x, y) for _, x, y, level in drawing.pins if level == M5]
    trunk_x, columns = {}, []
    for net in sorted(multi, key=lambda net: -len([1 for other, _ in tracks if other == net])):
        spans = [(min(xs), max(xs), track_y) for (other, track_y), xs in tracks.items() if other == net]
        low, high = min(y for *_, y in spans), max(y for *_, y in spans)
        start, end = max(span[0] for span in spans), min(span[1] for span in spans)
        centre = snap((start + end) / 2, 0.05)
        for step in range(2000):
            x = centre + (step + 1) // 2 * 0.6 * (1 if step % 2 else -1)
            if all(abs(x - other) >= TRACK or bottom_ > high + 1 or top_ < low - 1 for other, bottom_, top_ in columns) \
                    and all(abs(x - px) >= 0.9 or not low - 1 <= py <= high + 1 for px, py in pads):
                break
        trunk_x[net] = x
        columns.append((x, low, high))
    left = min([-4.0, *(x - 2.0 for x in trunk_x.values())])
    right = max([width + 4.0, *(x + 2.0 for x in trunk_x.values())])
    bottom, top = 0.0, y + margin - CHANNEL_GAP
    for (net, track_y), xs in tracks.items():
        start, end = min(xs), max(xs)
        if net in trunk_x:
            start, end = min(start, trunk_x[net]), max(end, trunk_x[net])
            drawing.box(VIAS[M3], trunk_x[net] - 0.095, track_y - 0.095, trunk_x[net] + 0.095, track_y + 0.095)
        drawing.box(METALS[M3], start - 0.25, track_y - TRACK_WIDTH / 2, end + 0.25, track_y + TRACK_WIDTH / 2)
    for net, x in trunk_x.items():
        ys = [track_y for (other, track_y) in tracks if other == net]
        drawing.box(METALS[M4], x - TRACK_WIDTH / 2, min(ys) - 0.25, x + TRACK_WIDTH / 2, max(ys) + 0.25)

    # label each port at the nearer side edge, vss at the left where it meets the ring, and every inner net on its lowest track
    ring = 2.0
    for port in ports:
        found = sorted(track_y for (net, track_y) in tracks if net == port)
        if not found:
            raise SystemExit(f"the port {port} reaches no device")
        track_y = found[0]
        xs = tracks[port, track_y]
        edge, end = (left, min(xs)) if port == "vss" or min(xs) - left <= right - max(xs) else (right, max(xs))
        inward = 1.0 if edge == left else -1.0
        drawing.box(METALS[M3], min(edge, end), track_y - TRACK_WIDTH / 2, max(edge, end), track_y + TRACK_WIDTH / 2)
        drawing.box((30, PIN), min(edge, edge + inward), track_y - TRACK_WIDTH / 2, max(edge, edge + inward), track_y + TRACK_WIDTH / 2)
        drawing.top.shapes(drawing.layout.layer(30, TEXT)).insert(db.DText(port, edge + inward / 2, track_y))
    for net in sorted({net for net, _ in tracks} - set(ports)):
        track_y, xs = min((track_y, xs) for (other, track_y), xs in tracks.items() if other == net)
        drawing.top.shapes(drawing.layout.layer(30, TEXT)).insert(db.DText(net_name(net), min(xs), track_y))
    if unknown := [net for net in probed if net not in {net for net, _ in tracks}]:
        raise SystemExit(f"the probed nets {unknown} are not drawn")

    # tie the substrate with a ring on vss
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
    vss_y = sorted(track_y for (net, track_y) in tracks if net == "vss")[0]
    drawing.box(METALS[M3], outer.left, vss_y - TRACK_WIDTH / 2, left, vss_y + TRACK_WIDTH / 2)
    drawing.via_stack(outer.left + ring / 2, vss_y, M1, M3)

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
