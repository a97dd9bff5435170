# rutile_lna drop check

import argparse
import math
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from rutile.lna_model import NGSPICE_ERROR, bench_lines, read_subcircuit
from rutile.model import ModelError

CELL = "rutile_lna"
DEFAULT_GDS = Path("build/layout/rutile_lna.gds")
LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
REPORT = "wiring_report.txt"

# GDS layers, named as in the technology LEF
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
GDS = {"Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
       "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
ACTIV, GATPOLY, NSD, PSD = 1, 5, 7, 14
THICK_OXIDE, SALBLOCK, RES_MARK, POLYRES_MARK = 44, 28, 24, 128
TEXT, PIN = 25, 2

# kit devices and their terminals that carry DC current
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rsil", "rppd", "rhigh")
OTHER_MODELS = ("cap_cmim", "isolbox")
MAIN_TERMINALS = {"mos": (0, 2), "resistor": (0, 1)}

# nets checked besides the supplies, and the mesh
SUPPLIES = ("vdd", "vss")
HEAVY_AMPS = 0.5e-3
CELL_CEILING_UM = 2.0
NODE_LIMIT = 300_000
MATCH_TOLERANCE = 0.01

# a resistor head's contact, joined to its Metal1 with no resistance of its own
HEAD_CONTACT_OHMS = 1e-3

# device and replica whose source drops must agree, on their shared rail
REPLICAS = [
    ("vss", "xcancel.XM2", "xbias.XM2D"),
    ("vss", "xcancel.XM2", "xbias.XM2R"),
    ("vdd", "xcancel.XM4", "xbias.XM4R"),
    ("vdd", "xmatch.XM1P", "xbias.XMP1R"),
    ("vdd", "xout.XMSP", "xbias.XMPO"),
    ("vdd", "xout.XMSN", "xbias.XMPO"),
    ("vss", "xsplit.XRS4", "xbias.XRR4"),
    ("vss", "xsplit.XRS4", "xbias.XMSENSE"),
]

# ngspice falls back to a transient when the operating point fails, and says so only here
FAILED_OP = re.compile(r"Transient op started", re.I)


class WiringError(Exception):
    pass


def log(message):
    print(f"wiring: {message}", file=sys.stderr, flush=True)


def microns(value):
    return f"({value[0]:.3f}, {value[1]:.3f})"


# technology LEF

@dataclass
class Technology:
    sheet: dict       # ohm/sq of each metal
    wire_limit: dict  # A/um of each metal
    cut_ohms: dict    # ohm of one cut, Cont included
    cut_limit: dict   # A through one cut
    cut_side: dict    # um, the side of one cut


def read_lef(path):
    """Sheet and cut resistances, DC limits and cut sizes of the routing layers."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"the technology LEF {path} does not exist")
    layers, via_rects = {}, {}
    block, via_layer = None, None
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0].upper()
        if block is None:
            if key in ("LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE") and len(words) > 1:
                block = (key, words[1])
                if key == "LAYER":
                    layers[words[1]] = {}
                via_layer = None
            elif key in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
                block = (key, key)
            continue
        if key == "END" and len(words) > 1 and words[1] in (block[1], block[1].upper()):
            block = None
            continue
        entry = layers.get(block[1]) if block[0] == "LAYER" else None
        try:
            if entry is not None:
                if key == "RESISTANCE" and len(words) == 3 and words[1].upper() == "RPERSQ":
                    entry["rpersq"] = float(words[2])
                elif key == "RESISTANCE" and len(words) == 2:
                    entry["resistance"] = float(words[1])
                elif key == "DCCURRENTDENSITY" and len(words) == 3 and words[1].upper() == "AVERAGE":
                    entry["average"] = float(words[2])
                elif key == "WIDTH" and len(words) == 2:
                    entry["width"] = float(words[1])
            elif block[0] == "VIA":
                if key == "LAYER" and len(words) == 2:
                    via_layer = words[1]
                elif key == "RECT" and len(words) == 5 and via_layer:
                    x0, y0, x1, y1 = map(float, words[1:])
                    via_rects.setdefault(via_layer, min(abs(x1 - x0), abs(y1 - y0)))
        except ValueError:
            raise WiringError(f"{path.name}: cannot read '{raw.strip()}' in {block[1]}") from None

    def value(layer, name, what):
        if layer not in layers or name not in layers[layer]:
            raise WiringError(f"{path.name} gives no {what} for {layer}")
        return layers[layer][name]

    sheet = {metal: value(metal, "rpersq", "RESISTANCE RPERSQ") for metal in METALS}
    wire_limit = {metal: value(metal, "average", "DCCURRENTDENSITY AVERAGE") * 1e-3 for metal in METALS}
    cut_ohms = {cut: value(cut, "resistance", "RESISTANCE") for cut in ["Cont", *VIAS]}
    cut_limit = {cut: value(cut, "average", "DCCURRENTDENSITY AVERAGE") * 1e-3 for cut in VIAS}
    cut_side = {}
    for cut in ["Cont", *VIAS]:
        side = layers[cut].get("width", via_rects.get(cut))
        if side is None:
            raise WiringError(f"{path.name} gives no cut size for {cut}")
        cut_side[cut] = side
    return Technology(sheet, wire_limit, cut_ohms, cut_limit, cut_side)


# devices of the netlist with their terminal currents

@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    w: float = 0.0          # um
    l: float = 0.0          # um
    currents: tuple = ()    # A into each terminal from its net

    @property
    def kind(self):
        if self.model in MOS_MODELS:
            return "mos"
        if self.model in RESISTOR_MODELS:
            return "resistor"
        return "other"

    @property
    def key(self):
        """(model, gate net, end nets, length) by which the drawing is matched."""
        if self.kind == "mos":
            return (self.model, self.nets[1], frozenset((self.nets[0], self.nets[2])), round(self.l / 0.005))
        if self.kind == "resistor":
            return (self.model, "", frozenset(self.nets[:2]), None)
        return None


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise WiringError(f"'{text}' is not a number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def subcircuit_lines(text, name):
    """Ports and element lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports, lines, inside = None, [], False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append(line)
    raise WiringError(f"the netlist holds no complete .subckt {name}")


def parse_device(line):
    """A Device from an X line of a kit device, or None for any other line."""
    words = line.split("$")[0].split()
    if not words or words[0][0] not in "xX":
        return None
    model_at = max((index for index, word in enumerate(words) if index > 0 and "=" not in word), default=None)
    if model_at is None:
        raise WiringError(f"no model on '{line.strip()}'")
    model = words[model_at]
    if model not in MOS_MODELS + RESISTOR_MODELS + OTHER_MODELS:
        raise WiringError(f"{words[0]} is a {model}, not a kit device: the drop check needs the extracted netlist")
    sizes = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
    w = spice_value(sizes["w"]) * 1e6 if "w" in sizes else 0.0
    l = spice_value(sizes["l"]) * 1e6 if "l" in sizes else 0.0
    return Device(words[0], model, tuple(words[1:model_at]), w, l)


# operating point of every terminal

def probed_subcircuit(ports, lines, name):
    """The cell with a 0 V source in series with every device terminal, and the source names."""
    out = [f".subckt {name} {' '.join(ports)}"]
    probes = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        words = line.split("$")[0].split()
        inner = []
        for terminal, net in enumerate(device.nets):
            node = f"wt{index}_{terminal}"
            out.append(f"vwt{index}_{terminal} {net} {node} 0")
            inner.append(node)
            probes.append((device, terminal, f"vwt{index}_{terminal}"))
        out.append(" ".join([words[0], *inner, *words[1 + len(device.nets):]]))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", probes


def op_deck(header, netlist, probed):
    lines = [
        *bench_lines("rutile_lna drop check: operating point of every device terminal",
                     [header, netlist, probed], f"{CELL}_probed"),
        ".control",
        "op",
        "set filetype=ascii",
        "write wiring_op.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Every vector of a one-point ASCII raw file, by lower-case name."""
    if not path.is_file():
        raise WiringError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise WiringError(f"{path.name} is not an ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[start + 1:values_at] if line.strip()]
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if words:
            numbers.append(float(words[-1]))
    if len(numbers) != len(names):
        raise WiringError(f"{path.name} holds {len(numbers)} values for {len(names)} vectors")
    return dict(zip(names, numbers))


def operating_point(folder, header, netlist_path):
    """The netlist's devices with the current of each terminal at this corner."""
    text = Path(netlist_path).read_text()
    ports, lines = subcircuit_lines(text, CELL)
    probed, probes = probed_subcircuit(ports, lines, f"{CELL}_probed")
    (folder / "wiring_probed.spice").write_text(probed)
    (folder / "wiring_op.sp").write_text(op_deck(header, netlist_path, "wiring_probed.spice"))
    raw = folder / "wiring_op.raw"
    raw.unlink(missing_ok=True)

    # run the operating point
    log(f"operating point of {len({id(device) for device, _, _ in probes})} devices, {len(probes)} terminals")
    result = subprocess.run(["ngspice", "-b", "wiring_op.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    output = result.stdout + result.stderr
    (folder / "wiring_op.log").write_text(output)
    error = NGSPICE_ERROR.search(output) or FAILED_OP.search(output)
    if result.returncode != 0 or error:
        reason = error.group(0).strip() if error else f"exit status {result.returncode}"
        raise WiringError(f"the operating point failed: {reason} (see wiring_op.log)")
    vectors = read_raw(raw)

    # give each device its terminal currents
    currents = defaultdict(dict)
    missing = []
    for device, terminal, source in probes:
        value = vectors.get(f"i(v.xdut.{source})")
        if value is None or not math.isfinite(value):
            missing.append(source)
            continue
        currents[id(device)][terminal] = value
    if missing:
        raise WiringError(f"the operating point gives no current for {len(missing)} terminals, {missing[0]} first")
    devices = {id(device): device for device, _, _ in probes}
    for key, device in devices.items():
        device.currents = tuple(currents[key][terminal] for terminal in range(len(device.nets)))
    return list(devices.values())


# schematic names of the devices

def schematic_devices():
    """{instance path: Device} of the schematic in circuit/, nets named as in the drawing."""
    _, top = read_subcircuit(CELL)
    devices = {}
    for instance, (nets, block, _) in top.items():
        ports, elements = read_subcircuit(block)
        outer = dict(zip(ports, nets))
        for name, (inner, model, parameters) in elements.items():
            mapped = tuple(outer.get(net, f"{instance.lower()}_{net}") for net in inner)
            device = parse_device(f"{name} {' '.join(mapped)} {model} {parameters}")
            devices[f"{instance.lower()}.{name}"] = device
    return devices


# drawing

@dataclass
class Piece:
    """A source or drain diffusion, or a resistor head."""
    polygon: object
    net: str = ""
    contacts: list = field(default_factory=list)
    head: bool = False


@dataclass
class Part:
    """A MOS finger or a resistor body, with the pieces on either side."""
    model: str
    gate: str
    sides: list   # (piece index, shared edge length in um)
    w: float
    l: float
    box: object
    key: tuple = None


@dataclass
class Contact:
    box: object     # dbu
    piece: int
    current: float = 0.0
    shares: dict = field(default_factory=dict)   # group key: A


class Drawing:
    """Nets, pins, device parts and contacts of one cell, traced from its GDS."""

    def __init__(self, gds, cell):
        import klayout.db as db
        self.db = db
        gds = Path(gds)
        if not gds.is_file():
            raise WiringError(f"the GDS {gds} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise WiringError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
        top = self.layout.cell(cell)
        if top is None:
            raise WiringError(f"{gds.name} holds no cell {cell}")
        self.dbu = self.layout.dbu
        self.name = cell

        # take the pins from the cell itself, before the kit's own pins join it
        self.pins = []
        for metal in METALS:
            index = self.layout.find_layer(GDS[metal], PIN)
            if index is not None:
                self.pins += [(metal, shape.bbox()) for shape in top.shapes(index).each() if not shape.is_text()]
        top.flatten(True)
        self.top = top
        self.check_manhattan()
        self.trace()
        self.find_parts()

    def layer(self, number, datatype=0):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            index = self.layout.layer(number, datatype)
        return index

    def region(self, number, datatype=0):
        return self.db.Region(self.top.begin_shapes_rec(self.layer(number, datatype)))

    def um(self, point):
        return (point.x * self.dbu, point.y * self.dbu)

    def check_manhattan(self):
        numbers = {GDS[name]: name for name in GDS}
        numbers.update({ACTIV: "Activ", GATPOLY: "GatPoly"})
        for number, name in numbers.items():
            for shape in self.top.shapes(self.layer(number)).each():
                if shape.is_text():
                    continue
                polygon = shape.polygon
                if polygon is None or not is_manhattan(polygon):
                    raise WiringError(f"a shape on {name} at {microns(self.um(shape.bbox().center()))} um "
                                      f"is not Manhattan; the check reads rectangles only")

    def trace(self):
        """Connect diffusion, gate poly, contacts, metals and vias, and name the nets by their labels."""
        db = self.db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n

        def layer(number, name):
            return l2n.make_polygon_layer(self.layer(number), name)

        # Leave MIM and Vmim out, so that a capacitor's plates stay two nets.
        activ, poly, cont = layer(ACTIV, "activ"), layer(GATPOLY, "poly"), layer(GDS["Cont"], "cont")
        marks = layer(POLYRES_MARK, "polyres") + layer(RES_MARK, "res")
        self.metals = {metal: layer(GDS[metal], metal) for metal in METALS}
        self.vias = {via: layer(GDS[via], via) for via in VIAS}
        self.poly_con = poly - marks
        self.diff = activ - poly
        l2n.register(self.poly_con, "poly_con")
        l2n.register(self.diff, "diff")
        for conductor in [self.poly_con, self.diff, cont, *self.metals.values(), *self.vias.values()]:
            l2n.connect(conductor)
        l2n.connect(self.diff, cont)
        l2n.connect(self.poly_con, cont)
        l2n.connect(cont, self.metals["Metal1"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            l2n.connect(self.metals[lower], self.vias[via])
            l2n.connect(self.vias[via], self.metals[upper])
        for metal in METALS:
            texts = l2n.make_text_layer(self.layer(GDS[metal], TEXT), f"{metal}_text")
            l2n.connect(self.metals[metal], texts)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(self.name)
        self.nets = {}
        for net in self.circuit.each_net():
            if net.name and "," in net.name:
                raise WiringError(f"one net of the drawing carries the labels {net.name}: they are shorted")
            if net.name in self.nets:
                raise WiringError(f"{net.name} is labelled on pieces of metal that nothing joins: "
                                  f"cannot trace one from the other")
            if net.name:
                self.nets[net.name] = net

        # give each pin its net
        self.net_pins = defaultdict(list)
        for metal, box in self.pins:
            net = l2n.probe_net(self.metals[metal], box.center())
            if net is None or not net.name:
                raise WiringError(f"the pin on {metal} at {microns(self.um(box.center()))} um "
                                  f"lies on no labelled {metal} shape")
            self.net_pins[net.name].append((metal, box))

    def net_at(self, layer, polygon):
        point = inner_point(polygon)
        net = self.l2n.probe_net(layer, point)
        return net.name if net is not None and net.name else ""

    def find_parts(self):
        """MOS fingers and resistor bodies, the diffusions and heads beside them, and their contacts."""
        db = self.db
        psd, nsd, thick = self.region(PSD), self.region(NSD), self.region(THICK_OXIDE)
        salblock, res_mark = self.region(SALBLOCK), self.region(RES_MARK)
        poly = self.region(GATPOLY)
        marks = (self.region(POLYRES_MARK) + res_mark).merged()
        activ = self.region(ACTIV)

        # cut diffusion at every gate, and poly at every resistor body
        self.pieces = []
        piece_grid = Grid()
        for polygon in self.diff.merged().each():
            piece_grid.add(polygon.bbox(), len(self.pieces))
            self.pieces.append(Piece(polygon, self.net_at(self.diff, polygon)))
        head_start = len(self.pieces)
        for polygon in self.poly_con.merged().each():
            piece_grid.add(polygon.bbox(), len(self.pieces))
            self.pieces.append(Piece(polygon, self.net_at(self.poly_con, polygon), head=True))

        # find the MOS fingers
        self.parts = []
        gates = ((poly & activ) - marks).merged()
        for group, pmos in ((gates - psd, False), (gates & psd, True)):
            for hv, gate_set in ((False, group - thick), (True, group & thick)):
                model = f"sg13_{'hv' if hv else 'lv'}_{'pmos' if pmos else 'nmos'}"
                for gate in gate_set.each():
                    sides = self.touching(gate, piece_grid, range(head_start))
                    self.parts.append(self.part(model, self.net_at(self.poly_con, gate), gate, sides))

        # find the resistor bodies and their heads
        for body in marks.each():
            sides = self.touching(body, piece_grid, range(head_start, len(self.pieces)))
            if not sides:
                continue
            around = db.Region(body)
            has = {name: not (around & region).is_empty()
                   for name, region in (("psd", psd), ("nsd", nsd), ("sal", salblock), ("res", res_mark))}
            if has["psd"] and has["nsd"] and has["sal"]:
                model = "rhigh"
            elif has["psd"] and has["sal"] and not has["nsd"]:
                model = "rppd"
            elif has["res"] and not (has["psd"] or has["sal"] or has["nsd"]):
                model = "rsil"
            else:
                raise WiringError(f"the resistor body at {microns(self.um(body.bbox().center()))} um "
                                  f"is none of rsil, rppd and rhigh")
            if len(sides) != 2:
                raise WiringError(f"the {model} body at {microns(self.um(body.bbox().center()))} um "
                                  f"has {len(sides)} heads, not two")
            self.parts.append(self.part(model, "", body, sides))

        # hand each contact to the diffusion or head under it
        used = {index for part in self.parts for index, _ in part.sides}
        self.contacts = []
        for polygon in self.region(GDS["Cont"]).each():
            box = polygon.bbox()
            centre = box.center()
            for index in piece_grid.near(box):
                if index in used and self.pieces[index].polygon.inside(centre):
                    self.pieces[index].contacts.append(len(self.contacts))
                    self.contacts.append(Contact(box, index))
                    break

    def touching(self, polygon, grid, candidates):
        """(piece, shared edge in um) for each piece that shares an edge with a polygon."""
        allowed = set(candidates)
        found = []
        for index in grid.near(polygon.bbox().enlarged(1, 1)):
            if index in allowed:
                shared = shared_edge(polygon, self.pieces[index].polygon)
                if shared > 0:
                    found.append((index, shared * self.dbu))
        return found

    def part(self, model, gate, polygon, sides):
        where = microns(self.um(polygon.bbox().center()))
        if not sides:
            raise WiringError(f"the {model} gate at {where} um has no source or drain beside it")
        w = max(shared for _, shared in sides)
        l = polygon.area() * self.dbu ** 2 / w
        for index, _ in sides:
            if not self.pieces[index].net:
                raise WiringError(f"cannot trace the {model} at {where} um: a terminal reaches "
                                  f"no labelled net through the metal")
        if model in MOS_MODELS and not gate:
            raise WiringError(f"the {model} gate at {where} um is on no labelled net")
        return Part(model, gate, sides, w, l, polygon.bbox())

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(self.nets[net], layer, True)


def is_manhattan(polygon):
    for edge in polygon.each_edge():
        if edge.dx() != 0 and edge.dy() != 0:
            return False
    return True


def inner_point(polygon):
    """A point well inside a Manhattan polygon."""
    box = polygon.bbox()
    if polygon.is_box():
        return box.center()
    for part in polygon.decompose_trapezoids(0):
        return part.bbox().center()
    return box.center()


def shared_edge(first, second):
    """Length of boundary that two Manhattan polygons share, in dbu."""
    total = 0
    edges = list(second.each_edge())
    for a in first.each_edge():
        for b in edges:
            if a.dx() == 0 and b.dx() == 0 and a.p1.x == b.p1.x:
                low = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
                high = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
                total += max(0, high - low)
            elif a.dy() == 0 and b.dy() == 0 and a.p1.y == b.p1.y:
                low = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
                high = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
                total += max(0, high - low)
    return total


class Grid:
    """Boxes binned on a coarse grid, for finding neighbours."""

    def __init__(self, size=4000):
        self.size = size
        self.bins = defaultdict(list)

    def span(self, box):
        return (range(box.left // self.size, box.right // self.size + 1),
                range(box.bottom // self.size, box.top // self.size + 1))

    def add(self, box, item):
        xs, ys = self.span(box)
        for bx in xs:
            for by in ys:
                self.bins[bx, by].append(item)

    def near(self, box):
        xs, ys = self.span(box)
        seen = []
        for bx in xs:
            for by in ys:
                seen += self.bins.get((bx, by), ())
        return list(dict.fromkeys(seen))


# match the drawing to the netlist and place the currents

@dataclass
class Group:
    key: tuple
    devices: list = field(default_factory=list)
    parts: list = field(default_factory=list)
    name: str = ""

    @property
    def drawn_w(self):
        return sum(part.w for part in self.parts)


def group_name(key):
    model, gate, ends, _ = key
    ends = " and ".join(sorted(ends))
    return f"{model} with gate {gate} between {ends}" if gate else f"{model} between {ends}"


def match(drawing, devices, names=None, origin="netlist", parts=None):
    """Group the devices by key and give each group its drawn parts (all of the drawing's by default),
    checking widths and lengths. origin names where the devices come from, in the messages."""
    names = names or {}
    groups = {}
    for device in devices:
        if device.key is not None:
            groups.setdefault(device.key, Group(device.key)).devices.append(device)
    for part in drawing.parts if parts is None else parts:
        ends = frozenset(drawing.pieces[index].net for index, _ in part.sides)
        if part.model in MOS_MODELS:
            part.key = (part.model, part.gate, ends, round(part.l / 0.005))
        else:
            part.key = (part.model, "", ends, None)
        if part.key not in groups:
            where = microns((part.box.center().x * drawing.dbu, part.box.center().y * drawing.dbu))
            raise WiringError(f"the drawn {group_name(part.key)} (L {part.l:.3f} um) at {where} um "
                              f"matches no device of the {origin}")
        groups[part.key].parts.append(part)

    # check the widths and lengths
    for key, group in groups.items():
        group.name = names.get(key, group_name(key))
        if not group.parts:
            raise WiringError(f"the {origin}'s {group.name} ({group.devices[0].name}) is not in the drawing")
        netlist_w = sum(device.w for device in group.devices)
        if abs(group.drawn_w - netlist_w) > MATCH_TOLERANCE * netlist_w + 0.01:
            raise WiringError(f"{group.name}: the drawing has {group.drawn_w:.3f} um of width, "
                              f"the {origin} {netlist_w:.3f} um")
        if key[0] in RESISTOR_MODELS:
            netlist_l = sum(device.l for device in group.devices)
            drawn_l = sum(part.l for part in group.parts)
            if abs(drawn_l - netlist_l) > MATCH_TOLERANCE * netlist_l + 0.01:
                raise WiringError(f"{group.name}: the drawing has {drawn_l:.3f} um of length, "
                                  f"the {origin} {netlist_l:.3f} um")
    return groups


def spread(drawing, group, net, total):
    """{contact index: share} of a total split over a group's contacts on one net,
    among its parts by width, then evenly among each side's contacts."""
    shares = defaultdict(float)
    for part in group.parts:
        sides = [index for index, _ in part.sides if drawing.pieces[index].net == net]
        share = total * part.w / group.drawn_w / len(sides)
        for index in sides:
            piece = drawing.pieces[index]
            if not piece.contacts:
                where = microns(drawing.um(inner_point(piece.polygon)))
                raise WiringError(f"{group.name}: the terminal on {net} at {where} um has no contact")
            for contact in piece.contacts:
                shares[contact] += share / len(piece.contacts)
    return shares


def attribute(drawing, devices, names=None):
    """Match drawn parts to netlist devices and give every contact its share of the current.
    Returns the groups and each net's current on gates, bodies, wells and MIMs."""
    groups = match(drawing, devices, names)

    # share each group's current among its contacts
    minor = defaultdict(float)
    for device in devices:
        if len(device.currents) != len(device.nets):
            raise WiringError(f"no operating point for {device.name}")
        main = MAIN_TERMINALS.get(device.kind, ())
        for terminal, (net, current) in enumerate(zip(device.nets, device.currents)):
            if terminal not in main:
                minor[net] += current
    for key, group in groups.items():
        for net in key[2]:
            total = sum(current for device in group.devices
                        for terminal, (other, current) in enumerate(zip(device.nets, device.currents))
                        if terminal in MAIN_TERMINALS[device.kind] and other == net)
            for contact, share in spread(drawing, group, net, total).items():
                item = drawing.contacts[contact]
                item.current += share
                item.shares[key] = item.shares.get(key, 0.0) + share
    return groups, minor


# resistance mesh of one net

@dataclass
class Rect:
    layer: int
    x0: int
    y0: int
    x1: int
    y1: int
    nx: int = 1
    ny: int = 1
    base: int = 0
    fixed: bool = False
    port: int = None    # the tied area that holds the rectangle as one node, if any

    @property
    def whole(self):
        """True where every cell stands at one level: a held or a tied area."""
        return self.fixed or self.port is not None

    @property
    def dx(self):
        return (self.x1 - self.x0) / self.nx

    @property
    def dy(self):
        return (self.y1 - self.y0) / self.ny

    def cells_over(self, box):
        """(cell, overlap area in dbu^2) for each cell that a box overlaps."""
        left, right = max(box.left, self.x0), min(box.right, self.x1)
        bottom, top = max(box.bottom, self.y0), min(box.top, self.y1)
        if right <= left or top <= bottom:
            return []
        dx, dy = self.dx, self.dy
        found = []
        for i in range(int((left - self.x0) // dx), min(self.nx, int(math.ceil((right - self.x0) / dx)))):
            cx0, cx1 = self.x0 + i * dx, self.x0 + (i + 1) * dx
            ox = min(right, cx1) - max(left, cx0)
            if ox <= 0:
                continue
            for j in range(int((bottom - self.y0) // dy), min(self.ny, int(math.ceil((top - self.y0) / dy)))):
                cy0, cy1 = self.y0 + j * dy, self.y0 + (j + 1) * dy
                oy = min(top, cy1) - max(bottom, cy0)
                if oy > 0:
                    found.append((self.base + j * self.nx + i, ox * oy))
        return found


@dataclass
class NetResult:
    net: str
    current: float            # A through the net
    nodes: int
    contact_drop: dict        # contact index: V against the pin (or the reference)
    worst_wire: tuple         # (ratio, metal, (x, y) um)
    worst_cut: tuple          # (ratio, via, (x, y) um, A)
    wires: list               # (ratio, metal, (x, y) um), worst first, one a rectangle
    cuts: list                # (ratio, via, (x, y) um, A), worst first
    has_pin: bool
    minor: float

    @property
    def worst(self):
        """The worst drop from the pin, or on a net without a pin the spread between its contacts, in V."""
        levels = list(self.contact_drop.values())
        return max(abs(level) for level in levels) if self.has_pin else max(levels) - min(levels)


def network_matrices(a, b, g, size):
    """Adjacency and Laplacian of a resistor network, given as node pairs and their conductances."""
    adjacency = sparse.coo_matrix((g, (a, b)), shape=(size, size)).tocsr()
    adjacency = adjacency + adjacency.T
    return adjacency, sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency


class Mesh:
    def __init__(self, drawing, tech, net, injections, fixed_pins):
        self.build(drawing, tech, net, drawing.net_pins.get(net, []) if fixed_pins else [])
        self.link_contacts(injections)

    def build(self, drawing, tech, net, held, tied=()):
        """The net's metal as cells and cuts. held: (metal, box or polygon) areas at the reference;
        tied: lists of such areas, each cut out in rectangles of its own to be joined as one node."""
        self.drawing, self.tech, self.net = drawing, tech, net
        self.dbu = drawing.dbu
        self.rects = []
        self.planar = ([], [], [], [])   # low cell, high cell, conductance, direction
        self.cut_links = ([], [], [], [])   # lower cell, upper cell, conductance, cut
        self.cut_boxes = []                 # (via, box, cuts' worth)
        self.contact_links = ([], [], [])   # contact node, cell, conductance
        self.build_rects(held, tied)
        self.link_rects()
        self.link_cuts()

    # cut each layer of the net into rectangles, held and tied areas apart
    def build_rects(self, held, tied=()):
        db = self.drawing.db
        pieces = []
        for layer, metal in enumerate(METALS):
            shapes = self.drawing.shapes(self.net, self.drawing.metals[metal]).merged()
            if shapes.is_empty():
                continue
            pins = db.Region()
            for pin_metal, area in held:
                if pin_metal == metal:
                    pins.insert(area)
            ports = []
            for areas in tied:
                ports.append(db.Region())
                for port_metal, area in areas:
                    if port_metal == metal:
                        ports[-1].insert(area)
            rest = shapes - pins
            for region in ports:
                rest -= region
            parts = [(rest, False, None), (shapes & pins, True, None)]
            parts += [((shapes & region) - pins, False, port) for port, region in enumerate(ports)]
            for region, fixed, port in parts:
                for polygon in region.merged().each():
                    if not is_manhattan(polygon):
                        raise WiringError(f"{self.net}: a {metal} shape at "
                                          f"{microns(self.drawing.um(polygon.bbox().center()))} um is not Manhattan")
                    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                        box = part.bbox()
                        pieces.append(Rect(layer, box.left, box.bottom, box.right, box.top, fixed=fixed, port=port))
        if not pieces:
            raise WiringError(f"{self.net} has no metal in the drawing")

        # size the cells: no smaller than the largest cut on the layer, coarser if the net is too big
        floors = []
        for layer, metal in enumerate(METALS):
            sides = [self.tech.cut_side[VIAS[layer]]] if layer < len(VIAS) else []
            sides.append(self.tech.cut_side["Cont"] if layer == 0 else self.tech.cut_side[VIAS[layer - 1]])
            floors.append(max(sides) / self.dbu)
        scale = 1.0
        while True:
            count = 0
            for rect in pieces:
                w, h = rect.x1 - rect.x0, rect.y1 - rect.y0
                floor = floors[rect.layer] * scale
                size = min(max(min(w, h), floor), max(CELL_CEILING_UM / self.dbu * scale, floor))
                rect.nx, rect.ny = max(1, round(w / size)), max(1, round(h / size))
                count += rect.nx * rect.ny
            if count <= NODE_LIMIT:
                break
            scale *= 1.5
        base = 0
        for rect in pieces:
            rect.base = base
            base += rect.nx * rect.ny
        self.rects = pieces
        self.cells = base
        self.grids = defaultdict(Grid)
        for index, rect in enumerate(pieces):
            self.grids[rect.layer].add(Box(rect.x0, rect.y0, rect.x1, rect.y1), index)

    # join the cells in each rectangle and across the edges that rectangles share
    def link_rects(self):
        low, high, conductance, direction = self.planar
        for rect in self.rects:
            sheet = self.tech.sheet[METALS[rect.layer]]
            cells = np.arange(rect.nx * rect.ny).reshape(rect.ny, rect.nx) + rect.base
            if rect.nx > 1:
                a, b = cells[:, :-1].ravel(), cells[:, 1:].ravel()
                g = rect.dy / (sheet * rect.dx)
                low += a.tolist()
                high += b.tolist()
                conductance += [g] * len(a)
                direction += [0] * len(a)
            if rect.ny > 1:
                a, b = cells[:-1, :].ravel(), cells[1:, :].ravel()
                g = rect.dx / (sheet * rect.dy)
                low += a.tolist()
                high += b.tolist()
                conductance += [g] * len(a)
                direction += [1] * len(a)

        # pair the edges that lie on one line; rectangles on one side of a line never overlap along it
        for layer in {rect.layer for rect in self.rects}:
            sheet = self.tech.sheet[METALS[layer]]
            members = [rect for rect in self.rects if rect.layer == layer]
            for axis in (0, 1):
                ends, starts = defaultdict(list), defaultdict(list)
                for rect in members:
                    if axis == 0:
                        ends[rect.x1].append((rect.y0, rect.y1, rect))
                        starts[rect.x0].append((rect.y0, rect.y1, rect))
                    else:
                        ends[rect.y1].append((rect.x0, rect.x1, rect))
                        starts[rect.y0].append((rect.x0, rect.x1, rect))
                for line, firsts in ends.items():
                    seconds = sorted(starts.get(line, ()), key=lambda item: item[0])
                    firsts = sorted(firsts, key=lambda item: item[0])
                    i = k = 0
                    while i < len(firsts) and k < len(seconds):
                        if min(firsts[i][1], seconds[k][1]) > max(firsts[i][0], seconds[k][0]):
                            self.join(firsts[i][2], seconds[k][2], axis, sheet)
                        if firsts[i][1] <= seconds[k][1]:
                            i += 1
                        else:
                            k += 1

    def join(self, first, second, axis, sheet):
        """Link the cells of first's high edge to those of second's low edge."""
        low, high, conductance, direction = self.planar
        if axis == 0:
            span_a, span_b = (first.y0, first.y1, first.dy, first.ny), (second.y0, second.y1, second.dy, second.ny)
            depth_a, depth_b = first.dx, second.dx
        else:
            span_a, span_b = (first.x0, first.x1, first.dx, first.nx), (second.x0, second.x1, second.dx, second.nx)
            depth_a, depth_b = first.dy, second.dy
        if min(span_a[1], span_b[1]) <= max(span_a[0], span_b[0]):
            return
        # A pin cell is held at the supply on its whole area, so only the far cell's half length counts.
        distance = (0 if first.whole else depth_a / 2) + (0 if second.whole else depth_b / 2)
        if distance == 0:
            return
        for i in range(span_a[3]):
            a0, a1 = span_a[0] + i * span_a[2], span_a[0] + (i + 1) * span_a[2]
            if a1 <= span_b[0] or a0 >= span_b[1]:
                continue
            k0 = max(0, int((a0 - span_b[0]) // span_b[2]))
            for k in range(k0, span_b[3]):
                b0, b1 = span_b[0] + k * span_b[2], span_b[0] + (k + 1) * span_b[2]
                if b0 >= a1:
                    break
                overlap = min(a1, b1) - max(a0, b0)
                if overlap <= 0:
                    continue
                if axis == 0:
                    cell_a = first.base + i * first.nx + (first.nx - 1)
                    cell_b = second.base + k * second.nx
                else:
                    cell_a = first.base + (first.ny - 1) * first.nx + i
                    cell_b = second.base + k
                low.append(cell_a)
                high.append(cell_b)
                conductance.append(overlap / (sheet * distance))
                direction.append(axis)

    def landing(self, layer, box):
        """(cell, fraction of the cut) for the cells of one metal under a cut."""
        found = []
        for index in self.grids[layer].near(box):
            found += self.rects[index].cells_over(box)
        total = sum(area for _, area in found)
        return [(cell, area / total) for cell, area in found] if total > 0 else []

    def cut_worth(self, cut, box):
        """How many of the LEF's cuts one drawn cut is worth, by area."""
        side = self.tech.cut_side[cut] / self.dbu
        return max(1.0, box.width() * box.height() / side ** 2)

    # put a resistor for each via cut between the metals it joins
    def link_cuts(self):
        lower_cells, upper_cells, conductance, owner = self.cut_links
        for layer, via in enumerate(VIAS):
            for polygon in self.drawing.shapes(self.net, self.drawing.vias[via]).each():
                box = polygon.bbox()
                if not polygon.is_box():
                    raise WiringError(f"{self.net}: the {via} cut at {microns(self.drawing.um(box.center()))} um "
                                      f"is not a rectangle")
                below, above = self.landing(layer, box), self.landing(layer + 1, box)
                if not below or not above:
                    continue
                worth = self.cut_worth(via, box)
                g = worth / self.tech.cut_ohms[via]
                index = len(self.cut_boxes)
                self.cut_boxes.append((via, box, worth))
                for cell_a, share_a in below:
                    for cell_b, share_b in above:
                        lower_cells.append(cell_a)
                        upper_cells.append(cell_b)
                        conductance.append(g * share_a * share_b)
                        owner.append(index)

    # give each device contact a node, with the contact's resistance to Metal1
    # A resistor head's contacts are part of the kit's resistor model, which holds the head and contact
    # resistance itself, so they join their Metal1 without a resistance of their own.
    def link_contacts(self, injections):
        nodes, cells, conductance = self.contact_links
        self.contact_nodes = {}
        for contact_index in injections:
            contact = self.drawing.contacts[contact_index]
            node = self.cells + len(self.contact_nodes)
            self.contact_nodes[contact_index] = node
            worth = self.cut_worth("Cont", contact.box)
            ohms = HEAD_CONTACT_OHMS if self.drawing.pieces[contact.piece].head else self.tech.cut_ohms["Cont"]
            for cell, share in self.landing(0, contact.box):
                nodes.append(node)
                cells.append(cell)
                conductance.append(worth / ohms * share)
        self.injections = injections

    def solve(self, has_pin):
        size = self.cells + len(self.contact_nodes)
        low, high, g_planar, _ = self.planar
        lower, upper, g_cut, _ = self.cut_links
        nodes, cells, g_contact = self.contact_links
        a = np.concatenate([np.array(low, int), np.array(lower, int), np.array(nodes, int)])
        b = np.concatenate([np.array(high, int), np.array(upper, int), np.array(cells, int)])
        g = np.concatenate([np.array(g_planar, float), np.array(g_cut, float), np.array(g_contact, float)])
        adjacency, laplacian = network_matrices(a, b, g, size)

        fixed = np.zeros(size, bool)
        for rect in self.rects:
            if rect.fixed:
                fixed[rect.base:rect.base + rect.nx * rect.ny] = True
        sink = np.zeros(size)
        for contact_index, current in self.injections.items():
            sink[self.contact_nodes[contact_index]] += current

        # find what the metal joins, and check that every contact reaches a pin
        count, labels = connected_components(adjacency, directed=False)
        held = np.zeros(count, bool)
        held[np.unique(labels[fixed])] = True
        keep = np.zeros(size, bool)
        contact_labels = {labels[node] for node in self.contact_nodes.values()}
        if has_pin:
            for contact_index, node in self.contact_nodes.items():
                if not held[labels[node]]:
                    self.untraced(contact_index, "from its pin")
            keep = held[labels]
        else:
            if len(contact_labels) != 1:
                lone = min(self.contact_nodes.items(), key=lambda item: np.sum(labels == labels[item[1]]))
                self.untraced(lone[0], "to the rest of its devices")
            keep = labels == contact_labels.pop()
            reference = next(iter(self.contact_nodes.values()))
            fixed[reference] = True

        free = np.flatnonzero(keep & ~fixed)
        voltage = np.zeros(size)
        if free.size:
            matrix = laplacian[free][:, free].tocsc()
            voltage[free] = spsolve(matrix, -sink[free])
        if not np.all(np.isfinite(voltage)):
            raise WiringError(f"{self.net}: the mesh has no finite solution")
        self.voltage = voltage
        self.keep = keep
        return voltage

    def untraced(self, contact_index, what):
        contact = self.drawing.contacts[contact_index]
        where = microns(self.drawing.um(contact.box.center()))
        raise WiringError(f"cannot trace {self.net} {what} to the device contact at {where} um: "
                          f"no metal path joins them")

    def currents(self):
        """Worst wire density and cut current, as ratios to the LEF's limits."""
        u = self.voltage
        low, high, g, direction = (np.array(item) for item in self.planar)
        size = self.cells
        faces = np.zeros((2, 2, size))   # direction, low or high face of the cell
        if len(low):
            flow = g * (u[low] - u[high])
            for axis in (0, 1):
                pick = direction == axis
                np.add.at(faces[axis, 1], low[pick], flow[pick])
                np.add.at(faces[axis, 0], high[pick], flow[pick])
        width_y = np.zeros(size)
        width_x = np.zeros(size)
        limit = np.zeros(size)
        layer = np.zeros(size, int)
        for rect in self.rects:
            span = slice(rect.base, rect.base + rect.nx * rect.ny)
            width_y[span] = rect.dy * self.dbu
            width_x[span] = rect.dx * self.dbu
            limit[span] = self.tech.wire_limit[METALS[rect.layer]]
            layer[span] = rect.layer
        along_x = np.maximum(np.abs(faces[0, 0]), np.abs(faces[0, 1])) / width_y
        along_y = np.maximum(np.abs(faces[1, 0]), np.abs(faces[1, 1])) / width_x
        wire_ratio = np.hypot(along_x, along_y) / limit
        wire_ratio[~self.keep[:size]] = 0.0

        # one entry a rectangle, its worst cell
        wires = []
        for rect in self.rects:
            span = slice(rect.base, rect.base + rect.nx * rect.ny)
            local = int(np.argmax(wire_ratio[span]))
            i, j = local % rect.nx, local // rect.nx
            centre = ((rect.x0 + (i + 0.5) * rect.dx) * self.dbu, (rect.y0 + (j + 0.5) * rect.dy) * self.dbu)
            wires.append((float(wire_ratio[span][local]), METALS[rect.layer], centre))
        wires.sort(key=lambda item: -item[0])

        lower, upper, g_cut, owner = (np.array(item) for item in self.cut_links)
        cut_current = np.zeros(len(self.cut_boxes))
        if len(lower):
            np.add.at(cut_current, owner, g_cut * (u[lower] - u[upper]))
        cuts = []
        for index, (via, box, worth) in enumerate(self.cut_boxes):
            amps = abs(cut_current[index])
            ratio = amps / (self.tech.cut_limit[via] * worth)
            cuts.append((ratio, via, self.drawing.um(box.center()), amps))
        cuts.sort(key=lambda item: -item[0])
        return wires, cuts


@dataclass
class Box:
    left: int
    bottom: int
    right: int
    top: int


# run the check

@dataclass
class Result:
    figures: dict
    nets: dict
    pairs: list
    groups: dict
    drawing: object
    seconds: float


def net_currents(devices):
    """Current through each net: the larger of what its devices draw and what they return."""
    drawn, returned = defaultdict(float), defaultdict(float)
    for device in devices:
        for terminal in MAIN_TERMINALS.get(device.kind, ()):
            net, current = device.nets[terminal], device.currents[terminal]
            if current > 0:
                drawn[net] += current
            else:
                returned[net] -= current
    return {net: max(drawn[net], returned[net]) for net in set(drawn) | set(returned)}


def check(gds, cell, lef, devices, replicas=(), names=None, supplies=SUPPLIES, heavy=HEAVY_AMPS):
    """Trace the drawing, place the devices' currents and solve each checked net.
    replicas: (net, device key, replica key) to compare."""
    start = time.monotonic()
    tech = read_lef(lef)
    log(f"read {Path(lef).name}: " + ", ".join(f"{metal} {tech.sheet[metal]:g} ohm/sq" for metal in METALS))
    drawing = Drawing(gds, cell)
    log(f"traced {len(drawing.nets)} nets, {len(drawing.parts)} device parts and "
        f"{len(drawing.contacts)} device contacts in {cell}")
    groups, minor = attribute(drawing, devices, names)

    # choose the nets
    through = net_currents(devices)
    checked = [net for net in supplies if net in through or net in drawing.nets]
    checked += sorted(net for net, amps in through.items() if amps > heavy and net not in checked)
    for net in checked:
        if net not in drawing.nets:
            raise WiringError(f"the drawing has no net labelled {net}")
    for net in supplies:
        if not drawing.net_pins.get(net):
            raise WiringError(f"{net} has no pin in the drawing")
    log(f"checking {len(checked)} nets: {', '.join(checked)}")

    results = {}
    for net in checked:
        contacts = [index for index, contact in enumerate(drawing.contacts)
                    if drawing.pieces[contact.piece].net == net]
        injections = {index: drawing.contacts[index].current for index in contacts}
        has_pin = bool(drawing.net_pins.get(net))
        if not injections:
            raise WiringError(f"{net} reaches no device contact in the drawing")

        # spread gate, body and well currents evenly, and on a net without a pin the op's residual too
        extra = minor.get(net, 0.0)
        if not has_pin:
            extra -= sum(injections.values()) + minor.get(net, 0.0)
        injections = {index: current + extra / len(injections) for index, current in injections.items()}
        mesh = Mesh(drawing, tech, net, injections, has_pin)
        voltage = mesh.solve(has_pin)
        wires, cuts = mesh.currents()
        drop = {index: float(voltage[mesh.contact_nodes[index]]) for index in injections}
        results[net] = NetResult(net, through.get(net, 0.0), mesh.cells + len(mesh.contact_nodes), drop,
                                 wires[0] if wires else (0.0, "", (0, 0)),
                                 cuts[0] if cuts else (0.0, "", (0, 0), 0.0),
                                 wires[:20], cuts[:20], has_pin, minor.get(net, 0.0))
        log(f"{net}: {results[net].nodes} nodes, {through.get(net, 0.0) * 1e3:.3f} mA, "
            f"{'drop' if has_pin else 'spread'} {results[net].worst * 1e3:.3f} mV")

    # compare each device's source with its replica's
    pairs = []
    for net, device_key, replica_key in replicas:
        if net not in results:
            raise WiringError(f"{net} is not checked, so its replicas cannot be compared")
        levels = [terminal_level(drawing, results[net], groups, key, net) for key in (device_key, replica_key)]
        pairs.append((net, groups[device_key].name, groups[replica_key].name, *levels))

    figures = {f"drop_{net}_mv": results[net].worst * 1e3 for net in supplies}
    figures["replica_mv"] = max((abs(a - b) * 1e3 for *_, a, b in pairs), default=0.0)
    figures["current_ratio"] = float(max(max(item.worst_wire[0], item.worst_cut[0]) for item in results.values()))
    figures["checked_nets"] = len(results)
    return Result(figures, results, pairs, groups, drawing, time.monotonic() - start)


def terminal_level(drawing, result, groups, key, net):
    """Current-weighted mean level of one group's contacts on a net, in V."""
    if key not in groups:
        raise WiringError(f"no device {group_name(key)} to compare")
    weights, levels = [], []
    for index, level in result.contact_drop.items():
        share = drawing.contacts[index].shares.get(key)
        if share is not None:
            weights.append(abs(share))
            levels.append(level)
    if not levels:
        raise WiringError(f"{groups[key].name} has no contact on {net}")
    weights = np.array(weights)
    if weights.sum() <= 0:
        weights = np.ones(len(levels))
    return float(np.dot(weights, levels) / weights.sum())


# report

def write_report(path, result, corner):
    drawing = result.drawing
    lines = [
        f"rutile_lna drop check at {corner}",
        "",
        "A drop is the static voltage between a pin and a device terminal, from the technology LEF's resistances",
        "(the process maxima). A transistor's terminal is its diffusion, under its contacts; a resistor's is the",
        "Metal1 on its head, since the kit's resistor models hold their own head and contact resistance.",
        "A ratio is current over the LEF's DC limit.",
        "",
        "Figures",
    ]
    lines += [f"  {name:16s} {value:.6g}" for name, value in result.figures.items()]
    lines.append(f"  solved in {result.seconds:.1f} s")

    # summarise each net
    lines += ["", "Nets", f"  {'net':18s} {'mA':>8s} {'drop mV':>10s} {'R eff':>8s} {'wire':>7s} {'cut':>7s}  "
              f"worst wire; worst cut"]
    for net, item in result.nets.items():
        mark = " " if item.has_pin else "*"
        lump = f"{item.worst / item.current:8.2f}" if net in SUPPLIES and item.current > 0 else f"{'':8s}"
        ratio, metal, where = item.worst_wire
        wire = f"{metal} at {microns(where)}" if ratio > 0 else "none"
        ratio_cut, via, where_cut, _ = item.worst_cut
        cut = f"{via} at {microns(where_cut)}" if via else "none"
        lines.append(f"  {net:18s} {item.current * 1e3:8.3f} {item.worst * 1e3:9.3f}{mark} {lump} {ratio:7.3f} "
                     f"{ratio_cut:7.3f}  {wire}; {cut}")
    lines.append("  * a net without a pin: the spread between its contacts")
    lines.append("  R eff (ohm): the worst drop over the net's current, as a lump in series with the pin")

    # list the worst places, one entry a device
    terminals = []
    for net, item in result.nets.items():
        if not item.has_pin:
            continue
        worst = {}
        for index, level in item.contact_drop.items():
            for key in drawing.contacts[index].shares:
                if key not in worst or abs(level) > abs(worst[key][0]):
                    worst[key] = (level, index)
        for key, (level, index) in worst.items():
            where = drawing.um(drawing.contacts[index].box.center())
            terminals.append((abs(level), net, result.groups[key].name, where))
    terminals.sort(key=lambda item: -item[0])
    lines += ["", "Worst device terminals (drop mV, net, device, contact in um)"]
    lines += [f"  {level * 1e3:9.3f}  {net:8s} {name} at {microns(where)}" for level, net, name, where in terminals[:12]]

    wires = sorted(((ratio, net, metal, where) for net, item in result.nets.items()
                    for ratio, metal, where in item.wires if ratio > 0), key=lambda item: -item[0])
    lines += ["", "Worst wires (ratio, net, layer, place in um)"]
    lines += [f"  {ratio:7.3f}  {net:12s} {metal:9s} {microns(where)}" for ratio, net, metal, where in wires[:12]]
    cuts = sorted(((ratio, net, via, where, amps) for net, item in result.nets.items()
                   for ratio, via, where, amps in item.cuts), key=lambda item: -item[0])
    lines += ["", "Worst via cuts (ratio, net, layer, place in um, current)"]
    lines += [f"  {ratio:7.3f}  {net:12s} {via:9s} {microns(where)} {amps * 1e3:.3f} mA"
              for ratio, net, via, where, amps in cuts[:12]]

    lines += ["", "Devices and their replicas (mean source level against the pin, weighted by current)"]
    lines += [f"  {net}: {device} {a * 1e3:+.3f} mV, {replica} {b * 1e3:+.3f} mV, difference {abs(a - b) * 1e3:.3f} mV"
              for net, device, replica, a, b in result.pairs] or ["  none"]
    lines += ["", "Gate, body, well and MIM currents, spread evenly over each net's device contacts"]
    lines.append("  " + ", ".join(f"{net} {item.minor * 1e6:.3g} uA" for net, item in result.nets.items()))
    Path(path).write_text("\n".join(lines) + "\n")


# bench

def replica_keys(schematic):
    """Group keys of each device and replica pair, found by their nets."""
    keys = []
    for net, device, replica in REPLICAS:
        pair = []
        for path in (device, replica):
            if path not in schematic:
                raise WiringError(f"the schematic has no {path}")
            pair.append(schematic[path].key)
        keys.append((net, *pair))
    return keys


def resolve_lengths(keys, devices):
    """Complete each schematic key with the length that the netlist gives."""
    netlist_keys = {device.key for device in devices if device.key is not None}
    resolved = []
    for net, *pair in keys:
        found = []
        for key in pair:
            matches = [other for other in netlist_keys if other[:3] == key[:3]]
            if len(matches) != 1:
                raise WiringError(f"the netlist has {len(matches)} groups for {group_name(key)}")
            found.append(matches[0])
        resolved.append((net, *found))
    return resolved


def kit_file(given, relative, what):
    """A file given on the command line, or else the kit's under $PDK_ROOT; it must exist."""
    if given:
        path = Path(given)
    elif "PDK_ROOT" in os.environ:
        path = Path(os.environ["PDK_ROOT"]) / relative
    else:
        raise WiringError(f"PDK_ROOT is not set, so the {what} cannot be found")
    if not path.is_file():
        raise WiringError(f"the {what} {path} does not exist")
    return path


def bench_arguments(program):
    """The options that every check of the drawing takes."""
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("--gds", default=str(DEFAULT_GDS))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--lef", help="technology LEF (default: the kit's under $PDK_ROOT)")
    return parser


def main(argv=None):
    args = bench_arguments("python3 -m rutile.wiring").parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        log(f"{missing} is not set; run this through signoff")
        return 2

    try:
        lef = kit_file(args.lef, LEF, "technology LEF")
        if not Path(args.gds).is_file():
            raise WiringError(f"the GDS {args.gds} does not exist; run make layout")

        # name the devices and pairs from the schematic
        schematic = schematic_devices()
        names = {}
        for path, device in schematic.items():
            if device.key is not None:
                names.setdefault(device.key[:3], []).append(path)

        devices = operating_point(folder, header, netlist)
        keys = resolve_lengths(replica_keys(schematic), devices)
        group_names = {device.key: ", ".join(names.get(device.key[:3], [])) or group_name(device.key)
                       for device in devices if device.key is not None}
        result = check(args.gds, args.cell, lef, devices, keys, group_names)
        write_report(folder / REPORT, result, corner)
    except (WiringError, ModelError, OSError, subprocess.TimeoutExpired, np.linalg.LinAlgError, RuntimeError) as error:
        log(f"failed: {error}")
        return 1

    log(f"wrote {folder / REPORT}; the check took {result.seconds:.1f} s")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
