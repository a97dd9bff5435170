# rutile_lna extraction

import argparse
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# layers whose texts name nets, as signoff reads them
LABELLED = {1, 5, 31, 40, 46, 8, 10, 30, 50, 67, 126, 134}
PIN_LAYERS = {8, 10, 30, 50, 67, 126, 134}
ISOLBOX_MARK = (99, 31)
METAL1_TEXT = (8, 25)
RIM = 1.05
MODEL = re.compile(r"sg13_.._.mos|rsil|rppd|rhigh|cap_cmim")

# Magic's script, as signoff runs it on IHP
MAGIC_SCRIPT = """crashbackups stop
drc off
gds read flat.gds
load flat
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
"""


def flat_layout(gds, top, folder):
    """Flatten the cell as signoff does, and mark each isolbox ring with a label of its own."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    for index in cell.called_cells():
        for layer in layout.layer_indexes():
            if layout.get_info(layer).layer in LABELLED:
                layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    cell.flatten(True)
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.layer in PIN_LAYERS and info.datatype == 2:
            cell.shapes(layer).clear()

    # find the isolboxes and put a label on each ring's Metal1
    marks = db.Region(cell.begin_shapes_rec(layout.layer(*ISOLBOX_MARK))).merged()
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
    boxes = []
    for n, ring in enumerate(marks.each()):
        outline = ring.bbox()
        on_ring = (metal1 & db.Region(ring)).merged()
        if on_ring.is_empty():
            raise SystemExit(f"the isolbox at {outline.to_dtype(layout.dbu)} has no contacts on its ring")
        # put the label inside the ring's metal, on the first trapezoid of its leftmost piece
        piece = min(on_ring.each(), key=lambda polygon: polygon.bbox().left)
        inside = min((trapezoid.bbox() for trapezoid in piece.decompose_trapezoids()), key=lambda box: (box.left, box.bottom))
        point = inside.center()
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(f"isolbox{n}_ring", point.x, point.y))
        boxes.append(outline.to_dtype(layout.dbu))
    cell.name = "flat"
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "flat.gds"))
    return boxes


def run_magic(folder):
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if not (folder / "flat.spice").exists():
        raise SystemExit(f"Magic wrote no netlist; see {folder / 'extract.log'}")
    return float(re.search(r"^UNIT (\S+)", result.stdout, re.M)[1])


def isolbox_lines(boxes, ext, unit, rename):
    """One isolbox device for each drawn box: its inner well, its ring and the substrate."""
    substrate = re.search(r'^substrate "([^"]+)"', ext, re.M)[1]
    devices = re.findall(r'^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ .*?"([^"]+)"', ext, re.M)
    lines = []
    for n, box in enumerate(boxes):
        inner = box.enlarged(-RIM, -RIM)
        bodies = {body for model, x, y, body in devices if inner.contains(db.DPoint(int(x) * unit, int(y) * unit))}
        if len(bodies) != 1:
            raise SystemExit(f"the isolbox at {box} holds transistors on {len(bodies)} body nets; one is expected")
        nets = [rename(bodies.pop()), rename(f"isolbox{n}_ring"), rename(substrate)]
        lines.append(f"XISOLBOX{n} {' '.join(nets)} isolbox l={box.width():.3f}u w={box.height():.3f}u")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/rutile_lna.gds"))
    parser.add_argument("--cell", default="rutile_lna")
    parser.add_argument("--schematic", default=str(ROOT / "circuit/rutile_lna.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/extract/rutile_lna.spice"))
    args = parser.parse_args()
    out = Path(args.out)
    folder = out.parent / f"{args.cell}.magic"

    # flatten the drawing and run Magic
    print(f"flattening {args.gds}")
    boxes = flat_layout(Path(args.gds), args.cell, folder)
    print(f"extracting with Magic in {folder} ({len(boxes)} isolboxes)")
    unit = run_magic(folder)
    ext, spice = (folder / "flat.ext").read_text(), (folder / "flat.spice").read_text()

    # name each node as the drawing's net labels do, never by a ring mark
    groups = {}
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        merged = groups.get(first, {first}) | groups.get(second, {second})
        for name in merged:
            groups[name] = merged
    marks = re.compile(r"isolbox\d+_ring$")

    def rename(node):
        names = sorted(name for name in groups.get(node, {node}) if not marks.match(name))
        if not names:
            raise SystemExit(f"the node {node} carries no net label; label the net on the ring")
        return node if not marks.match(node) else names[0]

    # keep Magic's devices and capacitors
    body = spice.split(".subckt flat", 1)[1].split("\n", 1)[1].split(".ends")[0]
    elements, capacitors, loose, devices = [], [], set(), set()
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        model_at = 3 if words[0].startswith("C") else next(n for n, word in enumerate(words) if MODEL.match(word))
        words[1:model_at] = map(rename, words[1:model_at])
        # Switch off the model's own wiring estimate on each transistor, as signoff does, since Magic's capacitors replace it.
        if words[model_at].startswith("sg13_"):
            words.append("pre_layout=0")
        if words[0].startswith("C"):
            capacitors.append((*sorted(words[1:3]), words[3]))
            loose.update(words[1:3])
        else:
            elements.append(" ".join(words))
            devices.update(words[1:model_at])
    loose -= devices

    # list the capacitors in a fixed order, since Magic's order changes from run to run
    elements += [f"C{n} {a} {b} {value}" for n, (a, b, value) in enumerate(sorted(capacitors))]
    elements += isolbox_lines(boxes, ext, unit, rename)

    # take the ports in the schematic's order
    text = Path(args.schematic).read_text()
    ports = re.search(rf"^\.subckt\s+{args.cell}\s+(.*)$", text, re.M | re.I)[1].split()
    labelled = {rename(node) for line in elements for node in line.split()[1:]}
    if missing := [port for port in ports if port not in labelled]:
        raise SystemExit(f"the extraction lacks the ports {missing}")
    # Give each node that only capacitors reach, such as a resistor body, a DC path as signoff does.
    loose -= set(ports)
    elements += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(sorted(loose))]

    out.write_text("\n".join([f"* {args.cell}, extracted by Magic from {Path(args.gds).name}, with the isolboxes as drawn",
                              f".subckt {args.cell} {' '.join(ports)}", *elements, f".ends {args.cell}", ""]))
    count = sum(line.startswith("X") for line in elements)
    farads = sum(float(re.sub("f$", "e-15", re.sub("p$", "e-12", line.split()[3]))) for line in elements if line.startswith("C"))
    print(f"wrote {out}: {count} devices, {farads * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    main()
