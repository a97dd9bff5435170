# rutile_lna LEF abstract tests

import json
import os
import re
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"

# a cell whose origin lies inside it, as the LNA's does: (layer, datatype, left, bottom, right, top)
SHAPES = [
    (8, 0, -5.0, -3.0, 20.0, -1.0),     # ring on Metal1
    (30, 0, -4.0, 2.0, 10.0, 2.4),      # rfin track on Metal3
    (30, 2, -4.0, 2.0, -3.0, 2.4),      # its pin
    (30, 0, 0.0, 6.0, 12.0, 6.4),       # an inner net on Metal3
    (134, 0, 14.0, -2.0, 20.0, 12.0),   # vdd strap on TopMetal2
    (134, 2, 18.0, -2.0, 20.0, 12.0),   # its pin at the edge
]
LABELS = [(30, 25, "rfin", -3.5, 2.2), (134, 25, "vdd", 19.0, 5.0), (30, 25, "inner", 1.0, 6.2)]

DRAW = """
import json, sys
import klayout.db as db
case = json.loads(sys.argv[1])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tiny")
for layer, datatype, left, bottom, right, top in case["shapes"]:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
for layer, datatype, text, x, y in case["labels"]:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
layout.write(sys.argv[2])
"""


# draw a case and abstract it

def draw(folder, shapes=SHAPES, labels=LABELS):
    gds = folder / "tiny.gds"
    case = json.dumps({"shapes": shapes, "labels": labels})
    result = subprocess.run([LAYOUT_PYTHON, "-c", DRAW, case, str(gds)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"{LAYOUT_PYTHON} cannot draw with klayout.db: {result.stderr}"
    return gds


def abstract(folder, gds, ports="rfin vdd"):
    schematic = folder / "tiny.spice"
    schematic.write_text(f"* tiny\n.subckt tiny {ports}\n.ends tiny\n")
    target = folder / "tiny.lef"
    result = subprocess.run([LAYOUT_PYTHON, "scripts/lef.py", "--gds", str(gds), "--cell", "tiny",
                             "--schematic", str(schematic), "--out", str(target)],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    return result, target


def rects(text, section):
    """RECT lines by layer within one PIN or the OBS block."""
    block = re.search(rf"^  {section}\n(.*?)^  END", text, re.S | re.M).group(1)
    found, layer = {}, None
    for line in block.splitlines():
        words = line.split()
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            found.setdefault(layer, []).append(tuple(float(word) for word in words[1:5]))
    return found


def assert_refused(result, target, reason):
    assert result.returncode != 0, result.stdout
    assert reason in result.stderr, result.stderr
    assert not target.exists(), "a failed run left an abstract behind"
    print(f"  refused: {result.stderr.strip()}")


# check a good case by hand

def test_abstract_of_tiny_cell(tmp_path):
    result, target = abstract(tmp_path, draw(tmp_path))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    print(text)

    # place the lower-left corner by ORIGIN and keep the cell's own coordinates
    assert "  ORIGIN 5 3 ;" in text
    assert "  SIZE 25 BY 15 ;" in text
    assert "  CLASS BLOCK ;" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["rfin", "vdd"]
    assert re.search(r"PIN rfin\n    DIRECTION INPUT ;\n    USE SIGNAL ;", text)
    assert re.search(r"PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;", text)
    assert rects(text, "PIN rfin") == {"Metal3": [(-4, 2, -3, 2.4)]}
    assert rects(text, "PIN vdd") == {"TopMetal2": [(18, -2, 20, 12)]}

    # cover the rest of the metal, and nothing of the pins
    obstructions = rects(text, "OBS")
    assert obstructions["Metal1"] == [(-5, -3, 20, -1)]
    assert sorted(obstructions["Metal3"]) == [(-3, 2, 10, 2.4), (0, 6, 12, 6.4)]
    assert obstructions["TopMetal2"] == [(14, -2, 18, 12)]


def test_port_without_pin_shape(tmp_path):
    shapes = [shape for shape in SHAPES if shape[:2] != (134, 2)]
    result, target = abstract(tmp_path, draw(tmp_path, shapes=shapes))
    assert_refused(result, target, "the port vdd has no pin shape on TopMetal2")


def test_label_off_its_metal(tmp_path):
    labels = [(30, 25, "rfin", -3.5, 4.0), *LABELS[1:]]
    result, target = abstract(tmp_path, draw(tmp_path, labels=labels))
    assert_refused(result, target, "the label rfin at -3.5,4 is off its metal (Metal3)")


def test_port_without_label(tmp_path):
    result, target = abstract(tmp_path, draw(tmp_path), ports="rfin vdd vss")
    assert_refused(result, target, "the port vss has no label on any metal")


def test_unreadable_gds(tmp_path):
    gds = tmp_path / "tiny.gds"
    gds.write_bytes(b"not a layout\n" * 8)
    target = tmp_path / "tiny.lef"
    target.write_text("an abstract of an older drawing\n")
    result, target = abstract(tmp_path, gds)
    assert_refused(result, target, "cannot read")


def test_port_of_unknown_kind(tmp_path):
    result, target = abstract(tmp_path, draw(tmp_path), ports="rfin vdd extra")
    assert_refused(result, target, "have no direction and use")
