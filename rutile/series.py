# rutile_lna series-wiring check

import json
import os
import re
import sys
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from rutile.model import ModelError
from rutile.wiring import (ACTIV, GDS, LEF, MATCH_TOLERANCE, METALS, MOS_MODELS, Drawing, Grid, Mesh, WiringError,
                           bench_arguments, inner_point, kit_file, match, microns, network_matrices, parse_device,
                           read_lef, schematic_devices, spread, subcircuit_lines)

ITF = Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
REPORT = "series_report.txt"
RECORD = "series.json"
MIM = 36

# A sink is tied to the metal under it by this much per um2 of overlap, so that its area reads as one node.
PORT_SIEMENS_PER_UM2 = 1e6

# a finger's channel as a distributed line, contacted at one end or both
CHANNEL_DIVISOR = {1: 3.0, 2: 12.0}


def log(message):
    print(f"series: {message}", file=sys.stderr, flush=True)


# terminals that a segment runs between

@dataclass(frozen=True)
class Terminal:
    kind: str          # pin, plate, head, gates, drains or sources
    paths: tuple = ()  # schematic instance paths
    index: int = 0     # the terminal's place in each instance's node list
    net: str = ""      # a pin's net

    @property
    def port(self):
        """True for a terminal that can be held as one area: a pin, a plate or a resistor head."""
        return self.kind in ("pin", "plate", "head")


def pin(net):
    return Terminal("pin", net=net)


def plate(index, *paths):
    return Terminal("plate", paths, index)


def head(path, index):
    return Terminal("head", (path,), index)


def gates(*paths):
    return Terminal("gates", paths, 1)


def drains(*paths):
    return Terminal("drains", paths, 0)


def sources(*paths):
    return Terminal("sources", paths, 2)


@dataclass
class Branch:
    stem: str
    budget: float               # ohm
    segments: list              # (source, sink)
    lump: tuple = None          # (path, index) that takes the whole figure, for a string over several nets


C2 = ("xcancel.XC2A", "xcancel.XC2B", "xcancel.XC2C", "xcancel.XC2D")


def string(units, top, bottom):
    """The wiring in series with a resistor string: top to its first unit, each link, its last unit to bottom."""
    links = [(head(first, 1), head(second, 0)) for first, second in zip(units, units[1:])]
    return [(top, head(units[0], 0)), *links, (head(units[-1], 1), bottom)]


RD = [f"xsplit.XRD{n}" for n in range(1, 5)]
RS = [f"xsplit.XRS{n}" for n in range(1, 5)]

BRANCHES = [
    Branch("rfin_m1n", 1, [(pin("rfin"), gates("xmatch.XM1N"))]),
    Branch("rfin_rf", 1, [(pin("rfin"), head("xmatch.XRF", 0))]),
    Branch("rfin_c1", 1, [(pin("rfin"), plate(0, "xmatch.XC1"))]),
    Branch("rfin_cs_c2", 1, [(pin("rfin_cs"), plate(1, *C2))]),
    Branch("g2_m2", 1, [(plate(0, *C2), gates("xcancel.XM2"))]),
    Branch("gp_m1p", 3, [(plate(1, "xmatch.XC1"), gates("xmatch.XM1P"))]),
    Branch("x_m3", 3, [(drains("xmatch.XM1N", "xmatch.XM1P"), plate(0, "xcancel.XC3")),
                       (plate(1, "xcancel.XC3"), gates("xcancel.XM3"))]),
    Branch("lnaout_m5", 3, [(sources("xcancel.XM3"), plate(0, "xsplit.XC5")),
                            (plate(1, "xsplit.XC5"), gates("xsplit.XM5"))]),
    Branch("spn_mfp", 3, [(drains("xsplit.XM5"), plate(1, "xout.XC6")), (plate(0, "xout.XC6"), gates("xout.XMFP"))]),
    Branch("spp_mfn", 3, [(sources("xsplit.XM5"), plate(1, "xout.XC7")), (plate(0, "xout.XC7"), gates("xout.XMFN"))]),
    Branch("outp", 3, [(sources("xout.XMFP"), pin("outp"))]),
    Branch("outn", 3, [(sources("xout.XMFN"), pin("outn"))]),
    Branch("g4_m4", 3, [(plate(0, "xcancel.XC4"), gates("xcancel.XM4"))]),
    Branch("vbc_mc", 3, [(plate(0, "xcancel.XCC"), gates("xcancel.XMC"))]),
    Branch("vbo_ms", 3, [(plate(0, "xout.XCBO"), gates("xout.XMSP", "xout.XMSN"))]),
    Branch("rd", 2, string(RD, pin("vdd"), drains("xsplit.XM5")), ("xsplit.XRD4", 1)),
    Branch("rs", 2, string(RS, sources("xsplit.XM5"), pin("vss")), ("xsplit.XRS4", 1)),
]

# the splitter's two strings must match, in ohm
BALANCE = ("rd_rs", "rd", "rs", 0.5)

# devices whose own gate poly is reported: figure stem, instance, budget in ohm
GATES = [
    ("m1n", "xmatch.XM1N", 1),
    ("m1p", "xmatch.XM1P", 3),
    ("m2", "xcancel.XM2", 1),
    ("m3", "xcancel.XM3", 3),
    ("m5", "xsplit.XM5", 3),
    ("mfp", "xout.XMFP", 3),
    ("mfn", "xout.XMFN", 3),
]


# typical ITF

@dataclass
class Poly:
    sheet: float          # ohm/sq of GatPoly
    contact_ohms: float   # one contact from GatPoly to Metal1
    contact_area: float   # um2 of that contact


def read_itf(path):
    """GatPoly's sheet and the poly contact's resistance from the kit's typical ITF."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"the typical ITF {path} does not exist")
    text = path.read_text(errors="replace")

    def entry(kind, name):
        found = re.search(rf"^\s*{kind}\s+{name}\s*\{{([^}}]*)\}}", text, re.M)
        if not found:
            raise WiringError(f"{path.name} has no {kind} {name}")
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found.group(1)))
        return fields

    def number(fields, key, what):
        try:
            return float(fields[key])
        except (KeyError, ValueError):
            raise WiringError(f"{path.name} gives no {key} for {what}") from None

    poly = entry("CONDUCTOR", "GatPoly")
    contact = entry("VIA", "Cont")
    if contact.get("FROM") != "GatPoly" or contact.get("TO") != "Metal1":
        raise WiringError(f"{path.name}: VIA Cont does not join GatPoly to Metal1")
    return Poly(number(poly, "RPSQ", "GatPoly"), number(contact, "RPV", "Cont"), number(contact, "AREA", "Cont"))


# the drawing's capacitors and gates

@dataclass
class Capacitor:
    polygon: object   # the MIM area, dbu
    top: str          # net of the TopMetal1 plate
    bottom: str       # net of the Metal5 plate

    def metal(self, net):
        return "TopMetal1" if net == self.top else "Metal5"


@dataclass
class Area:
    """A sink, or the source of a segment: shapes on metal that draw one share as one node."""
    label: str
    shapes: list          # (metal, box or polygon in dbu)
    weight: float = 1.0
    whole: bool = False   # cut out of the mesh as its own rectangles, for an area larger than a cell


@dataclass
class Segment:
    branch: str
    net: str
    source: str
    sink: str
    ohms: float
    worst_ohms: float
    worst_at: str
    lump: list
    nodes: int
    sinks: int


@dataclass
class Gate:
    device: str
    ohms: float
    fingers: int
    ends: int          # contacted ends of the worst-fed finger
    channel: float     # ohm, the fingers' channels as distributed lines
    poly: float        # ohm, drawn poly between the channels' ends and the contacts
    contacts: float    # ohm, the contacts themselves
    finger_w: float    # um, mean over the fingers
    length: float


class SeriesMesh(Mesh):
    """One segment's net: the held area at 0 V, and each sink a node that draws its share of 1 A."""

    def __init__(self, drawing, tech, net, held, sinks, source):
        tied = [index for index, sink in enumerate(sinks) if sink.whole]
        self.build(drawing, tech, net, held, [sinks[index].shapes for index in tied])
        self.sinks, self.source = sinks, source
        if not any(rect.fixed for rect in self.rects):
            raise WiringError(f"the {source} has no metal of {net} to hold")
        self.link_sinks({index: port for port, index in enumerate(tied)})

    def link_sinks(self, ports):
        nodes, cells, conductance = self.contact_links
        self.contact_nodes, self.injections = {}, {}
        cell_area = {}
        for rect in self.rects:
            if rect.port is not None:
                for cell in range(rect.base, rect.base + rect.nx * rect.ny):
                    cell_area.setdefault(rect.port, []).append((cell, rect.dx * rect.dy * self.dbu ** 2))
        for index, sink in enumerate(self.sinks):
            node = self.cells + index
            if index in ports:
                found = cell_area.get(ports[index], [])
            else:
                found = [(cell, box.width() * box.height() * self.dbu ** 2 * share)
                         for metal, box in sink.shapes for cell, share in self.landing(METALS.index(metal), box)]
            if not found:
                raise WiringError(f"the {sink.label} has no metal of {self.net} under it")
            for cell, area in found:
                nodes.append(node)
                cells.append(cell)
                conductance.append(PORT_SIEMENS_PER_UM2 * area)
            self.contact_nodes[index] = node
            self.injections[index] = sink.weight

    def untraced(self, index, what):
        raise WiringError(f"no metal path on {self.net} reaches the {self.sinks[index].label} "
                          f"from the {self.source}")


class Series:
    """The drawing matched to the schematic, and the terminals that its segments run between."""

    def __init__(self, gds, cell, lef, itf, schematic, netlist=None):
        self.tech = read_lef(lef)
        self.poly = read_itf(itf)
        log(f"read {Path(lef).name} and {Path(itf).name}: GatPoly {self.poly.sheet:g} ohm/sq, "
            f"{self.poly.contact_ohms:g} ohm a contact")
        self.drawing = Drawing(gds, cell)
        self.db = self.drawing.db
        self.schematic = schematic
        names = defaultdict(list)
        for path, device in schematic.items():
            if device.key is not None:
                names[device.key].append(path)
        # Leave out dummy fingers, whose gate and diffusions are all on one net: the extraction holds
        # them as devices, but the schematic does not.
        drawn = [part for part in self.drawing.parts if not self.dummy(part)]
        self.groups = match(self.drawing, list(schematic.values()),
                            {key: ", ".join(paths) for key, paths in names.items()}, "schematic", drawn)

        # hold the drawing to the netlist that the rows are judged on, dummies included
        self.netlist = netlist
        if netlist is not None:
            _, lines = subcircuit_lines(Path(netlist).read_text(), cell)
            devices = [device for device in map(parse_device, lines) if device is not None]
            match(self.drawing, devices, origin="netlist")
            log(f"matched the drawing's devices with the {len(devices)} of {Path(netlist).name}")
        mims = self.match_capacitors()
        self.find_gates()
        log(f"traced {len(self.drawing.nets)} nets, {len(self.drawing.parts)} device parts and {mims} MIMs in {cell}")

    def dummy(self, part):
        nets = {self.drawing.pieces[index].net for index, _ in part.sides}
        return part.model in MOS_MODELS and nets == {part.gate}

    def device(self, path):
        if path not in self.schematic:
            raise WiringError(f"the schematic has no {path}")
        return self.schematic[path]

    def group(self, path):
        device = self.device(path)
        if device.key not in self.groups:
            raise WiringError(f"{path} is not a transistor or resistor that the drawing can hold")
        return self.groups[device.key]

    def where(self, box):
        return microns(self.drawing.um(box.center()))

    # MIMs, each with the nets of its plates
    def match_capacitors(self):
        """Give each schematic capacitor its drawn MIMs, and return how many the drawing holds."""
        drawing = self.drawing
        tops, bottoms = drawing.region(GDS["TopMetal1"]), drawing.region(GDS["Metal5"])
        found = defaultdict(list)
        for polygon in drawing.region(MIM).merged().each():
            area = self.db.Region(polygon)
            nets = []
            for metal, shapes in (("TopMetal1", tops), ("Metal5", bottoms)):
                over = (shapes & area).merged()
                net = None
                if not over.is_empty():
                    net = drawing.l2n.probe_net(drawing.metals[metal], inner_point(next(over.each())))
                if net is None or not net.name:
                    raise WiringError(f"the MIM at {self.where(polygon.bbox())} um has no labelled {metal} plate")
                nets.append(net.name)
            found[frozenset(nets)].append(Capacitor(polygon, *nets))

        # give each schematic capacitor the MIMs between its nets, parallel units together
        self.plates = {}
        for path, device in self.schematic.items():
            if device.model != "cap_cmim":
                continue
            pair = frozenset(device.nets[:2])
            mims = found.get(pair, [])
            if not mims:
                raise WiringError(f"the drawing has no MIM between {' and '.join(device.nets[:2])} "
                                  f"for {path}")
            schematic_area = sum(other.w * other.l for other in self.schematic.values()
                                 if other.model == "cap_cmim" and frozenset(other.nets[:2]) == pair)
            drawn_area = sum(mim.polygon.area() for mim in mims) * self.drawing.dbu ** 2
            if abs(drawn_area - schematic_area) > MATCH_TOLERANCE * schematic_area + 0.01:
                raise WiringError(f"{path}: the drawing has {drawn_area:.2f} um2 of MIM between "
                                  f"{' and '.join(device.nets[:2])}, the schematic {schematic_area:.2f} um2")
            self.plates[path] = mims
        claimed = {frozenset(device.nets[:2]) for device in self.schematic.values() if device.model == "cap_cmim"}
        for pair, mims in found.items():
            if pair not in claimed:
                raise WiringError(f"the MIM at {self.where(mims[0].polygon.bbox())} um between "
                                  f"{' and '.join(sorted(pair))} matches no capacitor of the schematic")
        return sum(len(mims) for mims in found.values())

    # gate poly of every transistor, and the contacts on it
    def find_gates(self):
        drawing = self.drawing
        grid = Grid()
        poly = {index for index, piece in enumerate(drawing.pieces) if piece.head}
        for index in poly:
            grid.add(drawing.pieces[index].polygon.bbox(), index)

        def piece_at(point, box):
            for index in grid.near(box):
                if index in poly and drawing.pieces[index].polygon.inside(point):
                    return index
            return None

        self.gate_piece = {}
        for part in drawing.parts:
            if part.model in MOS_MODELS:
                self.gate_piece[id(part)] = piece_at(part.box.center(), part.box)
        self.gate_contacts = defaultdict(list)
        for polygon in drawing.region(GDS["Cont"]).each():
            box = polygon.bbox()
            index = piece_at(box.center(), box)
            if index is not None:
                self.gate_contacts[index].append(box)

    # nets and areas of each kind of terminal
    def net_of(self, terminal):
        if terminal.kind == "pin":
            net = terminal.net
        else:
            nets = {self.device(path).nets[terminal.index] for path in terminal.paths}
            if len(nets) != 1:
                raise WiringError(f"the {self.describe(terminal)} lie on {len(nets)} nets: {', '.join(sorted(nets))}")
            net = nets.pop()
        if net not in self.drawing.nets:
            raise WiringError(f"the drawing has no net labelled {net}")
        return net

    def describe(self, terminal, net=None):
        names = ", ".join(terminal.paths)
        if terminal.kind == "pin":
            return f"{terminal.net} pin"
        if terminal.kind == "head":
            return f"{net or self.device(terminal.paths[0]).nets[terminal.index]} head of {names}"
        if terminal.kind == "gates":
            return f"gates of {names}"
        several = len(terminal.paths) > 1
        word = {"plate": "plates" if several else "plate", "drains": "drains" if several else "drain",
                "sources": "sources" if several else "source"}[terminal.kind]
        return f"{word} of {names}"

    def areas(self, terminal, net):
        """The terminal's sinks on a net, with their shares of 1 A."""
        kind = terminal.kind
        if kind == "pin":
            pins = self.drawing.net_pins.get(net, [])
            if not pins:
                raise WiringError(f"{net} has no pin in the drawing")
            return [Area(self.describe(terminal), list(pins), whole=True)]
        if kind == "plate":
            mims = {}
            for path in terminal.paths:
                if path not in self.plates:
                    raise WiringError(f"{path} is not a capacitor of the schematic")
                for mim in self.plates[path]:
                    mims.setdefault(id(mim), (mim, []))[1].append(path)
            found = []
            for mim, owners in mims.values():
                where = self.where(mim.polygon.bbox())
                if net not in (mim.top, mim.bottom):
                    raise WiringError(f"the MIM of {', '.join(owners)} at {where} um has no plate on {net}")
                metal = mim.metal(net)
                shapes = (self.drawing.shapes(net, self.drawing.metals[metal]) & self.db.Region(mim.polygon)).merged()
                if shapes.is_empty():
                    raise WiringError(f"the {net} plate of {', '.join(owners)} at {where} um "
                                      f"has no {metal} over its MIM")
                found.append(Area(f"{net} plate of {', '.join(owners)} at {where} um",
                                  [(metal, polygon) for polygon in shapes.each()], mim.polygon.area(), True))
            total = sum(area.weight for area in found)
            for area in found:
                area.weight /= total
            return found
        if kind == "head":
            path = terminal.paths[0]
            group = self.group(path)
            boxes = [self.drawing.contacts[contact].box for part in group.parts for index, _ in part.sides
                     if self.drawing.pieces[index].net == net for contact in self.drawing.pieces[index].contacts]
            if not boxes:
                raise WiringError(f"the {net} head of {path} has no contact in the drawing")
            return [Area(f"{net} head of {path}", [("Metal1", box) for box in boxes])]
        if kind == "gates":
            return self.gate_areas(terminal.paths)
        return self.diffusion_areas(terminal.paths, net, kind)

    def groups_of(self, paths):
        return list({id(group): group for group in (self.group(path) for path in paths)}.values())

    def diffusion_areas(self, paths, net, kind):
        groups = self.groups_of(paths)
        total = sum(group.drawn_w for group in groups)
        found = []
        for group in groups:
            if net not in group.key[2]:
                raise WiringError(f"{group.name} has no {kind[:-1]} on {net}")
            for contact, share in spread(self.drawing, group, net, group.drawn_w / total).items():
                box = self.drawing.contacts[contact].box
                found.append(Area(f"{kind[:-1]} contact of {group.name} at {self.where(box)} um",
                                  [("Metal1", box)], share))
        return found

    def gate_areas(self, paths):
        groups = self.groups_of(paths)
        total = sum(group.drawn_w for group in groups)
        found = {}
        for group in groups:
            for part in group.parts:
                piece = self.gate_piece.get(id(part))
                contacts = self.gate_contacts.get(piece, []) if piece is not None else []
                if not contacts:
                    raise WiringError(f"the gate of {group.name} at {self.where(part.box)} um "
                                      f"reaches no gate contact")
                for box in contacts:
                    key = (box.left, box.bottom, box.right, box.top)
                    if key not in found:
                        found[key] = Area(f"gate contact of {group.name} at {self.where(box)} um",
                                          [("Metal1", box)], 0.0)
                    found[key].weight += part.w / total / len(contacts)
        return list(found.values())

    # solve one segment
    def segment(self, branch, source, sink):
        source_net, sink_net = self.net_of(source), self.net_of(sink)
        if source_net != sink_net:
            raise WiringError(f"{branch}: the {self.describe(source)} is on {source_net} "
                              f"but the {self.describe(sink)} on {sink_net}")
        net = source_net
        if source.port:
            held, spread_over = source, sink
        elif sink.port:
            held, spread_over = sink, source
        else:
            raise WiringError(f"{branch}: neither the {self.describe(source)} nor the {self.describe(sink)} "
                              f"is a pin, plate or head to hold")
        held_shapes = [shape for area in self.areas(held, net) for shape in area.shapes]
        sinks = self.areas(spread_over, net)
        mesh = SeriesMesh(self.drawing, self.tech, net, held_shapes, sinks, self.describe(held, net))
        voltage = mesh.solve(True)
        # the sinks draw their current, so their levels come out below the held area
        levels = np.array([-voltage[mesh.contact_nodes[index]] for index in range(len(sinks))])
        weights = np.array([area.weight for area in sinks])
        worst = int(np.argmax(levels))
        return Segment(branch, net, self.describe(source, net), self.describe(sink, net),
                       float(np.dot(weights, levels) / weights.sum()), float(levels[worst]), sinks[worst].label,
                       self.lump(source, sink, net), mesh.cells + len(sinks), len(sinks))

    def lump(self, source, sink, net):
        """Terminals in series with a segment: the sink's, or a driving device's own on a pin's net."""
        if sink.kind != "pin":
            return [[path, sink.index] for path in sink.paths]
        return [[path, index] for path in source.paths
                for index, other in enumerate(self.device(path).nets) if other == net]

    # the own gate resistance of one transistor
    def gate(self, path):
        db, drawing = self.db, self.drawing
        group = self.group(path)
        if group.key[0] not in MOS_MODELS:
            raise WiringError(f"{path} is not a transistor")
        pieces = {self.gate_piece.get(id(part)) for part in group.parts}
        if None in pieces:
            raise WiringError(f"a gate finger of {path} lies on no gate poly")
        contacts = [box for index in pieces for box in self.gate_contacts.get(index, [])]
        if not contacts:
            raise WiringError(f"the gate poly of {path} has no contact")
        outside = db.Region([drawing.pieces[index].polygon for index in pieces]) - drawing.region(ACTIV)
        outside = (outside - db.Region(contacts)).merged()

        # Square counting takes a port at its centre, so each contact is cut out of the poly and met by
        # ports 1 dbu deep along its edges, which count the poly to the contact's edge.
        ports, owner = [], []
        for number, box in enumerate(contacts):
            edges = [db.Box(box.left - 1, box.bottom, box.left, box.top),
                     db.Box(box.right, box.bottom, box.right + 1, box.top),
                     db.Box(box.left, box.bottom - 1, box.right, box.bottom),
                     db.Box(box.left, box.top, box.right, box.top + 1)]
            for polygon in (db.Region(edges) & outside).each():
                ports.append(polygon.bbox())
                owner.append(number)
            if number not in owner:
                raise WiringError(f"the gate contact of {path} at {self.where(box)} um is on no poly")
        ends = []
        for part in group.parts:
            kept = []
            for end in finger_ends(db, part, drawing.dbu, self.where(part.box), path):
                if (outside & db.Region(end)).area() == end.area():
                    kept.append(len(ports))
                    ports.append(end)
            ends.append(kept)

        # square-count the poly, then join each contact's edges through the contact to the Metal1, held at 0 V
        elements, port_node, count = poly_network(drawing.dbu, self.poly.sheet, outside, ports)
        contact_node = [count + number for number in range(len(contacts))]
        reference = count + len(contacts)
        size = reference + 1
        joins = [(first, second) for first, second, ohms in elements if ohms == 0]
        joins += [(port_node[port], contact_node[number]) for port, number in enumerate(owner) if port in port_node]
        node = merged(joins, size)
        contact_g = [box.area() * drawing.dbu ** 2 / self.poly.contact_area / self.poly.contact_ohms
                     for box in contacts]
        a = [node[first] for first, _, ohms in elements if ohms > 0] + [node[item] for item in contact_node]
        b = [node[second] for _, second, ohms in elements if ohms > 0] + [reference] * len(contacts)
        g = [1.0 / ohms for _, _, ohms in elements if ohms > 0] + contact_g
        adjacency, laplacian = network_matrices(a, b, g, size)
        _, labels = connected_components(adjacency, directed=False)

        # let each finger draw its share of 1 A at its contacted ends
        drawn = np.zeros(size)
        fed = []
        for part, kept in zip(group.parts, ends):
            live = [node[port_node[port]] for port in kept
                    if port in port_node and labels[node[port_node[port]]] == labels[reference]]
            if not live:
                raise WiringError(f"the finger of {path} at {self.where(part.box)} um reaches no gate contact")
            for end in live:
                drawn[end] += part.w / group.drawn_w / len(live)
            fed.append(len(live))
        free = np.flatnonzero(labels == labels[reference])
        free = free[free != reference]
        level = np.zeros(size)
        level[free] = spsolve(laplacian[free][:, free].tocsc(), drawn[free])
        if not np.all(np.isfinite(level)):
            raise WiringError(f"the gate poly of {path} has no finite solution")

        # add each channel as a distributed line on top of its ends' level
        access = float(np.dot(drawn, level))
        channel = sum((part.w / group.drawn_w) ** 2 * self.poly.sheet * part.w / part.l / CHANNEL_DIVISOR[ends_fed]
                      for part, ends_fed in zip(group.parts, fed))
        through_contacts = sum(conductance * level[node[item]] ** 2
                               for item, conductance in zip(contact_node, contact_g))
        return Gate(path, access + channel, len(group.parts), min(fed), channel, access - through_contacts,
                    through_contacts, float(np.mean([part.w for part in group.parts])),
                    float(np.mean([part.l for part in group.parts])))


def finger_ends(db, part, dbu, where, path):
    """A box 1 dbu deep just outside each end of a finger's channel, across its length."""
    box = part.box
    if abs(box.area() * dbu ** 2 - part.w * part.l) > 1e-6:
        raise WiringError(f"the finger of {path} at {where} um is not a rectangle")
    if abs(box.height() * dbu - part.w) <= abs(box.width() * dbu - part.w):
        return [db.Box(box.left, box.top, box.right, box.top + 1),
                db.Box(box.left, box.bottom - 1, box.right, box.bottom)]
    return [db.Box(box.right, box.bottom, box.right + 1, box.top), db.Box(box.left - 1, box.bottom, box.left, box.top)]


def poly_network(dbu, sheet, region, ports):
    """KLayout's square counting of one poly region between port boxes:
    (node, node, ohm) elements, {port index: node} and the node count."""
    import klayout.db as db
    import klayout.pex as pex
    tech = pex.RExtractorTech()
    conductor = pex.RExtractorTechConductor()
    conductor.layer = 0
    conductor.resistance = sheet
    conductor.algorithm = pex.RExtractorTechConductor.SquareCounting
    tech.add_conductor(conductor)
    network = pex.RNetExtractor(dbu).extract(tech, {0: region}, {}, {0: [db.Polygon(port) for port in ports]})
    index_of, port_node = {}, {}
    for node in network.each_node():
        index_of[node.object_id()] = len(index_of)
        if node.type() == pex.RNodeType.PolygonPort:
            port_node[node.port_index()] = index_of[node.object_id()]
    elements = []
    for element in network.each_element():
        ohms = element.resistance()
        if not ohms >= 0:
            raise WiringError(f"the R extractor gives {ohms} ohm between two poly nodes")
        elements.append((index_of[element.a().object_id()], index_of[element.b().object_id()], ohms))
    return elements, port_node, len(index_of)


def merged(pairs, size):
    """Each node's representative once the given pairs are joined."""
    parent = list(range(size))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in pairs:
        parent[root(first)] = root(second)
    return [root(node) for node in range(size)]


# run the check

@dataclass
class Result:
    figures: dict
    segments: dict    # branch stem: its segments
    gates: list
    branches: list
    budgets: dict
    gds: str
    seconds: float
    poly: Poly
    series: object


def check(gds, cell, lef, itf, schematic, branches=BRANCHES, gate_list=GATES, balance=BALANCE, netlist=None):
    start = time.monotonic()
    series = Series(gds, cell, lef, itf, schematic, netlist)
    figures, budgets, found = {}, {}, {}
    for branch in branches:
        found[branch.stem] = [series.segment(branch.stem, source, sink) for source, sink in branch.segments]
        mean = sum(item.ohms for item in found[branch.stem])
        worst = sum(item.worst_ohms for item in found[branch.stem])
        figures[f"{branch.stem}_ohm"] = mean
        figures[f"{branch.stem}_worst_ohm"] = worst
        budgets[f"{branch.stem}_ohm"] = budgets[f"{branch.stem}_worst_ohm"] = branch.budget
        log(f"{branch.stem}: {mean:.3f} ohm, worst {worst:.3f} ohm over {len(found[branch.stem])} segment(s)")
    if balance is not None:
        stem, first, second, budget = balance
        figures[f"{stem}_ohm"] = abs(figures[f"{first}_ohm"] - figures[f"{second}_ohm"])
        budgets[f"{stem}_ohm"] = budget

    gates_found = []
    for stem, path, budget in gate_list:
        item = series.gate(path)
        gates_found.append(item)
        figures[f"gate_{stem}_ohm"] = item.ohms
        budgets[f"gate_{stem}_ohm"] = budget
        log(f"gate of {path}: {item.ohms:.3f} ohm over {item.fingers} fingers")
    return Result(figures, found, gates_found, branches, budgets, str(gds), time.monotonic() - start,
                  series.poly, series)


# record and report

def schematic_net(net, paths):
    """A drawn net by its schematic name: an inner net keeps its block's prefix with a dot (xcancel.g3)."""
    for block in sorted({path.split(".")[0] for path in paths}, key=len, reverse=True):
        if net.startswith(f"{block}_"):
            return f"{block}.{net[len(block) + 1:]}"
    return net


def record(result):
    """series.json: each branch's segments as lumps, and each device's own gate resistance."""
    paths = list(result.series.schematic)
    segments = []
    for branch in result.branches:
        found = result.segments[branch.stem]
        if branch.lump is None:
            items = [(item.net, item.source, item.sink, item.ohms, item.worst_ohms, item.lump) for item in found]
        else:
            # a string's links lie on several nets, so its whole wiring goes at one end unit
            path, index = branch.lump
            net = result.series.device(path).nets[index]
            items = [(net, found[0].source, found[-1].sink, sum(item.ohms for item in found),
                      sum(item.worst_ohms for item in found), [[path, index]])]
        for net, source, sink, ohms, worst, lump in items:
            segments.append({"branch": branch.stem, "net": schematic_net(net, paths), "source": source,
                             "sink": sink, "ohms": round(ohms, 6), "worst_ohms": round(worst, 6), "lump": lump})
    gates = [{"device": item.device, "ohms": round(item.ohms, 6), "fingers": item.fingers, "ends": item.ends}
             for item in result.gates]
    return {"gds": result.gds, "segments": segments, "gates": gates}


def write_report(path, result):
    poly = result.poly
    netlist = result.series.netlist
    lines = [
        f"rutile_lna series wiring, extracted from the drawing {result.gds}",
        "",
        "Each segment is solved on its own net from the GDS, with the technology LEF's sheet and cut",
        "resistances (the process maxima). The source is held at 0 V and every sink draws its share of 1 A:",
        "a transistor's contacts by their fingers' width, a resistor head or a MIM plate as one port. Where the",
        "source is a driving diffusion, its contacts inject their shares into the held sink. A level is taken",
        "on the Metal1 over a contact, or over the MIM area on the plate's metal. mean is the share-weighted",
        "mean level and worst the largest, in ohm. Contacts of the net that are not sinks draw nothing.",
        "",
        f"A gate figure is each device's own poly: every finger's channel as a distributed line of "
        f"{poly.sheet:g} ohm/sq,",
        "a third of its resistance with one end contacted and a twelfth with both, the drawn poly outside",
        "Activ from the channel's ends to the contacts' edges by the KLayout R extractor's square counting,",
        f"and each contact at {poly.contact_ohms:g} ohm (VIA Cont in the kit's typical ITF, "
        f"{poly.contact_area:g} um2, which also gives the sheet).",
        "",
        "The drawn devices were matched one by one with the schematic"
        + (f" and with the netlist {netlist}." if netlist else "; no netlist was given to match them with."),
        "",
        "Figures (ohm, budget in brackets, * over budget)",
    ]
    for name, value in result.figures.items():
        budget = result.budgets.get(name)
        mark = "*" if budget is not None and value > budget else " "
        lines.append(f"  {name:24s} {value:10.4f} {mark} [{budget:g}]")
    lines.append(f"  solved in {result.seconds:.1f} s")

    lines += ["", "Segments"]
    for branch in result.branches:
        for item in result.segments[branch.stem]:
            lines.append(f"  {branch.stem}: {item.net}, {item.source} to {item.sink}")
            lines.append(f"    mean {item.ohms:.4f} ohm, worst {item.worst_ohms:.4f} ohm at the {item.worst_at}")
            lines.append(f"    {item.sinks} sink(s), {item.nodes} nodes")
        if branch.lump is not None:
            lines.append(f"  {branch.stem}: the segments add into one lump at {branch.lump[0]} "
                         f"terminal {branch.lump[1]}")

    lines += ["", "Own gate resistance",
              f"  {'device':14s} {'fingers':>7s} {'ends':>4s} {'W_f um':>7s} {'L um':>6s} {'channel':>8s} "
              f"{'poly':>8s} {'contacts':>8s} {'total':>8s}"]
    for item in result.gates:
        lines.append(f"  {item.device:14s} {item.fingers:7d} {item.ends:4d} {item.finger_w:7.3f} {item.length:6.3f} "
                     f"{item.channel:8.4f} {item.poly:8.4f} {item.contacts:8.4f} {item.ohms:8.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


# bench

def bench(args, folder):
    """Run the check as the bench does, and write its report and record into the run folder."""
    lef = kit_file(args.lef, LEF, "technology LEF")
    itf = kit_file(args.itf, ITF, "typical ITF")
    if not Path(args.gds).is_file():
        raise WiringError(f"the GDS {args.gds} does not exist; run make layout")
    if args.netlist and not Path(args.netlist).is_file():
        raise WiringError(f"the netlist {args.netlist} does not exist")
    result = check(args.gds, args.cell, lef, itf, schematic_devices(), netlist=args.netlist)
    folder.mkdir(parents=True, exist_ok=True)
    write_report(folder / REPORT, result)
    (folder / RECORD).write_text(json.dumps(record(result), indent=2) + "\n")
    log(f"wrote {folder / REPORT} and {folder / RECORD}; the check took {result.seconds:.1f} s")
    return result


def main(argv=None):
    parser = bench_arguments("python3 -m rutile.series")
    parser.add_argument("--itf", help="typical ITF (default: the kit's under $PDK_ROOT)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose devices the drawing must match (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        result = bench(args, Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (WiringError, ModelError, OSError, RuntimeError, np.linalg.LinAlgError) as error:
        log(f"failed: {error}")
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in result.figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
