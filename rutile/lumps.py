# rutile_lna series wiring as lumps

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from rutile.wiring import CELL, MOS_MODELS, RESISTOR_MODELS, WiringError, parse_device, subcircuit_lines

# terminals that a kit device may list in either order
SWAPPED = {**{model: (0, 2) for model in MOS_MODELS}, **{model: (0, 1) for model in RESISTOR_MODELS},
           "cap_cmim": (0, 1)}
GATE = 1


class LumpError(Exception):
    pass


@dataclass
class Segment:
    branch: str
    net: str
    source: str
    sink: str
    ohms: float
    worst_ohms: float
    lump: list          # (instance path, terminal index)
    moved: int = 0      # extracted terminals moved onto the lump


@dataclass
class Gate:
    device: str
    ohms: float
    fingers: int
    ends: int
    moved: int = 0


@dataclass
class Lumped:
    text: str
    segments: list
    gates: list
    resistors: dict = field(default_factory=dict)   # name: (net, new node, ohms)


def drawn_net(name):
    """A schematic net as the drawing labels it, xcancel.g3 as xcancel_g3."""
    return name.replace(".", "_")


def match_key(device):
    """Model, nets and length by which an extracted device is found; Device.key for MOS and resistors."""
    return device.key or (device.model, "", frozenset(device.nets), None)


def read_series(path):
    """Segments and gate resistances of a series.json."""
    path = Path(path)
    if not path.is_file():
        raise LumpError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LumpError(f"{path.name} is not JSON: {error}") from None

    def entries(key):
        items = table.get(key) if isinstance(table, dict) else None
        if not isinstance(items, list):
            raise LumpError(f"{path.name} holds no list '{key}'")
        return items

    def field_of(entry, key, kind, where):
        value = entry.get(key) if isinstance(entry, dict) else None
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or (kind is float and not math.isfinite(value)):
            raise LumpError(f"{path.name}: {where} has no {kind.__name__} '{key}'")
        return value

    # read the segments
    segments = []
    for number, entry in enumerate(entries("segments"), start=1):
        where = f"segment {number}"
        lump = []
        for item in field_of(entry, "lump", list, where):
            if not (isinstance(item, list) and len(item) == 2 and isinstance(item[0], str)
                    and isinstance(item[1], int) and not isinstance(item[1], bool)):
                raise LumpError(f"{path.name}: {where} lists {item!r}, not [instance path, terminal index]")
            lump.append((item[0], item[1]))
        segment = Segment(field_of(entry, "branch", str, where), field_of(entry, "net", str, where),
                          field_of(entry, "source", str, where), field_of(entry, "sink", str, where),
                          field_of(entry, "ohms", float, where), field_of(entry, "worst_ohms", float, where), lump)
        if not lump:
            raise LumpError(f"{path.name}: {where} ({segment.branch}) moves no terminal")
        if segment.ohms <= 0:
            raise LumpError(f"{path.name}: {where} ({segment.branch}) gives {segment.ohms} ohm")
        segments.append(segment)
    if not segments:
        raise LumpError(f"{path.name} lists no segments")

    # read the gate resistances
    gates = []
    for number, entry in enumerate(entries("gates"), start=1):
        where = f"gate {number}"
        gate = Gate(field_of(entry, "device", str, where), field_of(entry, "ohms", float, where),
                    field_of(entry, "fingers", int, where), field_of(entry, "ends", int, where))
        if gate.ohms <= 0:
            raise LumpError(f"{path.name}: {where} ({gate.device}) gives {gate.ohms} ohm")
        gates.append(gate)
    return segments, gates


class Netlist:
    """The extracted cell, its devices grouped as the schematic's instances are matched."""

    def __init__(self, text, schematic):
        self.ports, self.lines = subcircuit_lines(text, CELL)
        self.schematic = schematic
        self.devices = {}
        self.groups = {}
        for index, line in enumerate(self.lines):
            device = parse_device(line)
            if device is not None:
                self.devices[index] = device
                self.groups.setdefault(match_key(device), []).append(index)
        self.nets = set(self.ports) | {net for device in self.devices.values() for net in device.nets}
        self.nets |= {word for line in self.lines if line[0] in "cCrR" for word in line.split()[1:3]}
        self.instances = {}
        for path, device in schematic.items():
            self.instances.setdefault(match_key(device), []).append(path)
        self.moves = {}     # (line index, terminal): node

    def extracted(self, path):
        """Line indices of the extracted devices of one schematic instance, and its key."""
        if path not in self.schematic:
            raise LumpError(f"the schematic has no instance {path}")
        key = match_key(self.schematic[path])
        found = self.groups.get(key)
        if not found:
            device = self.schematic[path]
            raise LumpError(f"{path} ({device.model} on {', '.join(device.nets)}) matches no device "
                            f"of the extracted netlist")
        return key, found

    def terminal(self, index, path, terminal):
        """The extracted terminal of one device that stands for the schematic's terminal."""
        device = self.devices[index]
        net = self.schematic[path].nets[terminal]
        swapped = SWAPPED.get(device.model, ())
        choices = swapped if terminal in swapped else (terminal,)
        found = [other for other in choices if other < len(device.nets) and device.nets[other] == net]
        if len(found) != 1:
            raise LumpError(f"{device.name} of {path} has {len(found)} terminals on {net} "
                            f"where terminal {terminal} should be one")
        return found[0]

    def move(self, index, terminal, node, what):
        if (index, terminal) in self.moves:
            raise LumpError(f"{what} moves terminal {terminal} of {self.devices[index].name} a second time")
        self.moves[index, terminal] = node

    def node(self, stem):
        """A net name new to the netlist."""
        name, count = stem, 1
        while name in self.nets:
            count += 1
            name = f"{stem}_{count}"
        self.nets.add(name)
        return name

    def text(self, resistors, title):
        out = [f"* {title}", f".subckt {CELL} {' '.join(self.ports)}"]
        for index, line in enumerate(self.lines):
            device = self.devices.get(index)
            if device is None or not any((index, terminal) in self.moves for terminal in range(len(device.nets))):
                out.append(line)
                continue
            words = line.split()
            nets = [self.moves.get((index, terminal), net) for terminal, net in enumerate(device.nets)]
            out.append(" ".join([words[0], *nets, *words[1 + len(nets):]]))
        out += [f"{name} {a} {b} {ohms:.6g}" for name, (a, b, ohms) in resistors.items()]
        out.append(f".ends {CELL}")
        return "\n".join(out) + "\n"


def lump(text, segments, gates, schematic):
    """The extracted netlist with each segment's wiring and each gate resistance as a resistor."""
    try:
        netlist = Netlist(text, schematic)
    except WiringError as error:
        raise LumpError(str(error)) from None
    resistors = {}
    for item in [*segments, *gates]:
        item.moved = 0

    # move each segment's terminals onto a node of their own
    for number, segment in enumerate(segments, start=1):
        net = drawn_net(segment.net)
        what = f"segment {number} ({segment.branch}, {segment.net})"
        if net not in netlist.nets:
            raise LumpError(f"{what}: the extracted netlist has no net {net}")
        listed = {}
        for path, terminal in segment.lump:
            key, _ = netlist.extracted(path)
            nets = schematic[path].nets
            if not 0 <= terminal < len(nets):
                raise LumpError(f"{what}: {path} has no terminal {terminal}")
            if nets[terminal] != net:
                raise LumpError(f"{what}: terminal {terminal} of {path} is on {nets[terminal]}, not on {net}")
            listed.setdefault(key, {}).setdefault(path, set()).add(terminal)
        node = netlist.node(f"{net}_lump{number}")
        for key, paths in listed.items():
            parallel = sorted(netlist.instances[key])
            if sorted(paths) != parallel:
                raise LumpError(f"{what}: {', '.join(parallel)} share model and nets, so the extraction cannot "
                                f"tell them apart; list them together")
            terminals = set(next(iter(paths.values())))
            if any(found != terminals for found in paths.values()):
                raise LumpError(f"{what}: {', '.join(parallel)} list different terminals")
            for index in netlist.groups[key]:
                for terminal in sorted(terminals):
                    netlist.move(index, netlist.terminal(index, parallel[0], terminal), node, what)
                    segment.moved += 1
        resistors[f"rlump{number}"] = (net, node, segment.ohms)

    # put each device's own gate resistance in series with its gate
    seen = set()
    for number, gate in enumerate(gates, start=1):
        if gate.device in seen:
            raise LumpError(f"gate resistance given twice for {gate.device}")
        seen.add(gate.device)
        key, found = netlist.extracted(gate.device)
        if schematic[gate.device].model not in MOS_MODELS:
            raise LumpError(f"gate resistance given for {gate.device}, a {schematic[gate.device].model}")
        parallel = netlist.instances[key]
        if parallel != [gate.device]:
            raise LumpError(f"{gate.device} shares model and nets with {', '.join(sorted(set(parallel) - {gate.device}))}, "
                            f"so its own fingers cannot be told apart")
        feeds = {netlist.moves.get((index, GATE), netlist.devices[index].nets[GATE]) for index in found}
        if len(feeds) != 1:
            raise LumpError(f"the fingers of {gate.device} have their gates on {', '.join(sorted(feeds))}")
        node = netlist.node(f"{drawn_net(gate.device).lower()}_gate")
        for index in found:
            netlist.moves[index, GATE] = node
            gate.moved += 1
        resistors[f"rgate{number}"] = (feeds.pop(), node, gate.ohms)

    title = f"{CELL}, extracted, with the series wiring and the gate resistances as lumps"
    return Lumped(netlist.text(resistors, title), segments, gates, resistors)
