# rutile_lna LEF abstract

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# routing layers: LEF name and GDS layer, as in the kit's technology LEF and layer map
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
DRAWING, PIN, FILL, TEXT = 0, 2, 22, 25
BOUNDARY = [(189, 4), (189, 0)]

# pin direction and use
PORT_KINDS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "rfin": ("INPUT", "SIGNAL"),
    "rfin_cs": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "SIGNAL"),
    "trim0": ("INPUT", "SIGNAL"),
    "trim1": ("INPUT", "SIGNAL"),
    "trim2": ("INPUT", "SIGNAL"),
    "pd": ("INPUT", "SIGNAL"),
    "outp": ("OUTPUT", "SIGNAL"),
    "outn": ("OUTPUT", "SIGNAL"),
}


class AbstractError(Exception):
    pass


def subckt_ports(path, cell):
    """Port names of a subcircuit, in the order of its .subckt line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AbstractError(f"cannot read the schematic {path}: {error.strerror}") from None
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise AbstractError(f"{path} holds no .subckt {cell}")


def read_cell(gds, name):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AbstractError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(name):
        found = ", ".join(cell.name for cell in layout.top_cells()) or "no cell"
        raise AbstractError(f"{gds} holds no cell {name} (top cells: {found})")
    return layout, layout.cell(name)


def region_of(layout, cell, layer, datatypes, recursive=True):
    region = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        if recursive:
            region.insert(cell.begin_shapes_rec(index))
        else:
            region.insert(cell.shapes(index))
    return region.merged()


def outline_of(layout, cell):
    """The drawn boundary if there is one, else the bounding box of every shape."""
    for layer, datatype in BOUNDARY:
        region = region_of(layout, cell, layer, [datatype])
        if not region.is_empty():
            return region.bbox()
    box = cell.bbox()
    if box.empty():
        raise AbstractError(f"the cell {cell.name} is empty")
    return box


def port_labels(layout, cell):
    """Labels in the top cell on each metal's text layer, as {name: [(metal name, GDS layer, point)]}."""
    labels = {}
    for metal, layer in METALS:
        index = layout.find_layer(layer, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            labels.setdefault(text.string, []).append((metal, layer, db.Point(text.x, text.y)))
    return labels


def port_shapes(layout, cell, ports):
    """Pin shapes of every port, as {port: {metal name: region}}.

    A port takes the top cell's pin shapes on the metal of its label that touch the piece of
    metal the label sits on. The kit's PCells draw pin shapes of their own terminals, which
    are not ports of this cell, so pin shapes in subcells are left to the obstructions.
    """
    labels = port_labels(layout, cell)
    metal = {layer: region_of(layout, cell, layer, [DRAWING]) for _, layer in METALS}
    pins = {layer: region_of(layout, cell, layer, [PIN], recursive=False) for _, layer in METALS}
    shapes = {}
    for port in ports:
        if port not in labels:
            raise AbstractError(f"the port {port} has no label on any metal")
        found = {}
        for name, layer, point in labels[port]:
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            piece = metal[layer].interacting(spot)
            if piece.is_empty():
                raise AbstractError(f"the label {port} at {point.to_dtype(layout.dbu)} is off its metal ({name})")
            shape = pins[layer].interacting(piece)
            if shape.is_empty():
                raise AbstractError(f"the port {port} has no pin shape on {name} under its label at "
                                    f"{point.to_dtype(layout.dbu)}")
            found[name] = (found.get(name, db.Region()) + shape).merged()

        # refuse a pin shape that two ports reach, which is a short
        for other, other_found in shapes.items():
            for name, region in found.items():
                if name in other_found and not (other_found[name] & region).is_empty():
                    raise AbstractError(f"the ports {other} and {port} share a pin shape on {name}")
        shapes[port] = found
    return shapes


def coordinate(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def geometry(region, dbu, indent):
    """RECT and POLYGON lines for a region, split into rectangles where it is Manhattan."""
    lines = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {coordinate(box.left, dbu)} {coordinate(box.bottom, dbu)} "
                         f"{coordinate(box.right, dbu)} {coordinate(box.top, dbu)} ;")
        else:
            points = " ".join(f"{coordinate(point.x, dbu)} {coordinate(point.y, dbu)}"
                              for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(layout, cell, ports):
    dbu = layout.dbu
    outline = outline_of(layout, cell)
    shapes = port_shapes(layout, cell, ports)

    # write the macro header
    # The geometry stays in the cell's own coordinates, and ORIGIN moves its lower-left corner
    # to the placement point, because the drawing's origin is not at that corner.
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {coordinate(-outline.left, dbu)} {coordinate(-outline.bottom, dbu)} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {coordinate(outline.width(), dbu)} BY {coordinate(outline.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]

    # write the pins
    for port in ports:
        direction, use = PORT_KINDS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, region in shapes[port].items():
            lines.append(f"      LAYER {name} ;")
            lines += geometry(region, dbu, "        ")
        lines += ["    END", f"  END {port}"]

    # cover every other piece of metal
    lines.append("  OBS")
    counts = {}
    for name, layer in METALS:
        pinned = db.Region()
        for found in shapes.values():
            pinned += found.get(name, db.Region())
        covered = region_of(layout, cell, layer, [DRAWING, PIN, FILL]) - pinned
        if covered.is_empty():
            continue
        rects = geometry(covered, dbu, "      ")
        counts[name] = len(rects)
        lines.append(f"    LAYER {name} ;")
        lines += rects
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines), outline.to_dtype(dbu), counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/rutile_lna.gds"))
    parser.add_argument("--cell", default="rutile_lna")
    parser.add_argument("--schematic", default=str(ROOT / "circuit/rutile_lna.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/rutile_lna.lef"))
    args = parser.parse_args()
    target = Path(args.out)

    # remove the old abstract first, so that a failure leaves none behind
    target.unlink(missing_ok=True)
    try:
        ports = subckt_ports(args.schematic, args.cell)
        if unknown := [port for port in ports if port not in PORT_KINDS]:
            raise AbstractError(f"the ports {unknown} have no direction and use")
        print(f"reading {args.gds}: {len(ports)} ports from {args.schematic}")
        layout, cell = read_cell(args.gds, args.cell)
        text, outline, counts = abstract(layout, cell, ports)
    except AbstractError as error:
        print(f"lef: {error}; no abstract written", file=sys.stderr)
        return 1

    # write through a temporary file, so that make never sees half an abstract
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".lef.partial")
    partial.write_text(text)
    partial.replace(target)
    obstructions = ", ".join(f"{name} {count}" for name, count in counts.items())
    print(f"wrote {target}: {outline.width():.2f} x {outline.height():.2f} um from ({outline.left:g}, "
          f"{outline.bottom:g}), {len(ports)} pins, obstruction rectangles {obstructions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
