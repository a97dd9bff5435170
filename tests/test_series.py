# rutile_lna series-wiring check tests

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from rutile import series, wiring
from rutile.series import Branch, drains, gates, head, pin, plate
from rutile.wiring import Device, WiringError
from tests.cases import series_case as CASE

REPOSITORY = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LEF = PDK_ROOT / wiring.LEF
KIT_ITF = PDK_ROOT / series.ITF
DRAWING = REPOSITORY / wiring.DEFAULT_GDS
EXTRACTION = REPOSITORY / "build" / "extract" / "rutile_lna.spice"


FINGER = Device("XM1", "sg13_lv_nmos", ("out", "in", "vss", "vss"), CASE.FINGER_W, CASE.FINGER_L)
BAR = Device("XM1", "sg13_lv_nmos", ("vss", "in", "vss", "vss"), CASE.BAR_FINGERS * CASE.BAR_FINGER_W,
             CASE.BAR_FINGER_L)
RESISTOR = Device("XRB", "rsil", ("bias", "in", "vss"), CASE.RESISTOR_W, CASE.RESISTOR_L)
CAPACITOR = Device("XC1", "cap_cmim", ("top", "bot"), CASE.MIM_SIDE, CASE.MIM_SIDE)
TO_GATE = [Branch("in_m1", 1, [(pin("in"), gates("xcase.XM1"))])]


def run(gds, cell, schematic, branches=TO_GATE, gate_list=(), lef=KIT_LEF):
    return series.check(gds, cell, lef, KIT_ITF, schematic, branches, list(gate_list), None)


@pytest.fixture(scope="module")
def tech():
    for path in (KIT_LEF, KIT_ITF):
        if not path.is_file():
            pytest.fail(f"the kit file {path} is missing")
    return wiring.read_lef(KIT_LEF), series.read_itf(KIT_ITF)


# read the kit's figures

def test_itf_figures(tech):
    _, poly = tech
    print(f"GatPoly {poly.sheet} ohm/sq, Cont {poly.contact_ohms} ohm over {poly.contact_area} um2")
    assert poly.sheet == pytest.approx(7.0)
    assert poly.contact_ohms == pytest.approx(15.0)
    assert poly.contact_area == pytest.approx(0.0256)


def test_itf_without_contact_fails(tmp_path):
    itf = tmp_path / "short.itf"
    itf.write_text("\n".join(line for line in KIT_ITF.read_text().splitlines() if "VIA Cont" not in line))
    with pytest.raises(WiringError, match="no VIA Cont") as error:
        series.read_itf(itf)
    print(f"refused: {error.value}")


# check the strap and its via stacks against the hand figure

def test_strap_to_gate(tmp_path, tech):
    lef, _ = tech
    gds = CASE.strap(tmp_path / "strap.gds")
    result = run(gds, "strap", {"xcase.XM1": FINGER})

    # one 1 um cell of strap a square; each contact has its own cut, which carries its quarter of 1 A
    near = (CASE.STACK_X[0] - CASE.STRAP_START) / CASE.STRAP_WIDTH * lef.sheet["Metal2"]
    far = near + (CASE.STACK_X[1] - CASE.STACK_X[0]) / CASE.STRAP_WIDTH * lef.sheet["Metal2"] / 2
    cut = lef.cut_ohms["Via1"] / 4
    mean, worst = (near + far) / 2 + cut, far + cut
    figures = result.figures
    print(f"mean {figures['in_m1_ohm']:.5f} ohm against {mean:.5f} by hand, "
          f"worst {figures['in_m1_worst_ohm']:.5f} against {worst:.5f}")
    assert figures["in_m1_ohm"] == pytest.approx(mean, rel=2e-4)
    assert figures["in_m1_worst_ohm"] == pytest.approx(worst, rel=2e-4)
    assert result.segments["in_m1"][0].sinks == 4


def test_record_of_the_strap(tmp_path):
    gds = CASE.strap(tmp_path / "strap.gds")
    result = run(gds, "strap", {"xcase.XM1": FINGER}, gate_list=[("m1", "xcase.XM1", 1)])
    report = tmp_path / "report.txt"
    series.write_report(report, result)
    record = series.record(result)
    print(report.read_text())
    print(json.dumps(record))
    segment = record["segments"][0]
    assert set(segment) == {"branch", "net", "source", "sink", "ohms", "worst_ohms", "lump"}
    assert segment["net"] == "in" and segment["lump"] == [["xcase.XM1", 1]]
    assert segment["source"] == "in pin" and segment["sink"] == "gates of xcase.XM1"
    assert record["gates"][0]["device"] == "xcase.XM1" and record["gates"][0]["fingers"] == 1
    assert "gate contact of xcase.XM1" in report.read_text()


# a gate bar fed from one end must fail, and the same bar fed along its length must pass

def bar_figures(folder, feed):
    figures = run(CASE.bar(folder / f"{feed}.gds", feed=feed), "bar", {"xcase.XM1": BAR}).figures
    return figures["in_m1_ohm"], figures["in_m1_worst_ohm"]


def test_bar_fed_from_one_end_fails(tmp_path, tech):
    lef, _ = tech
    mean, worst = bar_figures(tmp_path, "end")

    # walk the Metal1 bar from the pin, each contact drawing a fortieth of 1 A
    per_um = lef.sheet["Metal1"] / CASE.BAR_WIDTH
    count = CASE.BAR_FINGERS
    levels = [per_um * CASE.BAR_FIRST]
    for k in range(1, count):
        levels.append(levels[-1] + per_um * CASE.BAR_PITCH * (count - k) / count)
    print(f"fed from one end: mean {mean:.4f} ohm against {sum(levels) / count:.4f} by hand, "
          f"worst {worst:.4f} against {levels[-1]:.4f}, budget 1 ohm")
    assert mean == pytest.approx(sum(levels) / count, rel=1e-3)
    assert worst == pytest.approx(levels[-1], rel=1e-3)
    assert mean > 1 and worst > 1


def test_bar_fed_along_passes(tmp_path, tech):
    lef, _ = tech
    mean, worst = bar_figures(tmp_path, "along")
    cuts = lef.cut_ohms["Via1"] / CASE.BAR_FINGERS
    print(f"fed along: mean {mean:.4f} ohm, worst {worst:.4f} ohm, the forty cuts alone {cuts:.4f} ohm, budget 1 ohm")
    assert mean == pytest.approx(cuts, rel=0.02)
    assert worst < 1


# a bias resistor's head is traced but draws nothing

def test_bias_head_is_no_sink(tmp_path):
    schematic = {"xcase.XM1": FINGER, "xcase.XRB": RESISTOR}
    branches = TO_GATE + [Branch("in_rb", 1, [(pin("in"), head("xcase.XRB", 1))])]
    plain = run(CASE.strap(tmp_path / "plain.gds"), "strap", {"xcase.XM1": FINGER})
    narrow = run(CASE.strap(tmp_path / "narrow.gds", resistor=0.2), "strap", schematic, branches)
    wide = run(CASE.strap(tmp_path / "wide.gds", resistor=5.0), "strap", schematic, branches)
    for name, result in (("no resistor", plain), ("narrow feed", narrow), ("wide feed", wide)):
        head_figure = result.figures.get("in_rb_ohm", float("nan"))
        print(f"{name}: gates {result.figures['in_m1_ohm']:.6f} ohm, worst {result.figures['in_m1_worst_ohm']:.6f}, "
              f"to the head {head_figure:.4f} ohm")
    for result in (narrow, wide):
        assert result.figures["in_m1_ohm"] == pytest.approx(plain.figures["in_m1_ohm"], rel=1e-9)
        assert result.figures["in_m1_worst_ohm"] == pytest.approx(plain.figures["in_m1_worst_ohm"], rel=1e-9)
    assert narrow.figures["in_rb_ohm"] > wide.figures["in_rb_ohm"]


# the plate port is the MIM area, so a thick-metal run to it counts its squares

def test_thick_run_to_plate(tmp_path, tech):
    lef, _ = tech
    gds = CASE.plate(tmp_path / "plate.gds")
    branches = [Branch("top_c1", 1, [(pin("top"), plate(0, "xcase.XC1"))])]
    result = run(gds, "plate", {"xcase.XC1": CAPACITOR}, branches)
    # the run ends where it meets the MIM, which reaches half a micron beyond the top plate
    squares = (CASE.PLATE_LEFT - CASE.MIM_MARGIN - CASE.RUN_START) / CASE.RUN_WIDTH
    expected = squares * lef.sheet["TopMetal1"]
    print(f"TopMetal1 run: {result.figures['top_c1_ohm']:.5f} ohm against {squares:g} squares, "
          f"{expected:.5f} ohm by hand")
    assert result.figures["top_c1_ohm"] == pytest.approx(expected, rel=1e-4)
    assert result.figures["top_c1_worst_ohm"] == pytest.approx(expected, rel=1e-4)


# own gate resistance of one drawn finger

@pytest.mark.parametrize("ends", [1, 2])
def test_finger_gate(tmp_path, tech, ends):
    _, poly = tech
    gds = CASE.finger(tmp_path / f"finger{ends}.gds", ends=ends)
    schematic = {"xcase.XM1": FINGER}
    result = run(gds, "finger", schematic, [], [("m1", "xcase.XM1", 1)])
    channel = poly.sheet * CASE.FINGER_W / CASE.FINGER_L
    access = poly.contact_ohms + poly.sheet * CASE.STUB / CASE.FINGER_L
    expected = channel / 3 + access if ends == 1 else channel / 12 + access / 2
    gate = result.gates[0]
    print(f"{ends} end(s): {gate.ohms:.4f} ohm against {expected:.4f} by hand (channel {gate.channel:.4f}, "
          f"poly {gate.poly:.4f}, contacts {gate.contacts:.4f})")
    assert gate.ends == ends and gate.fingers == 1
    assert gate.ohms == pytest.approx(expected, rel=1e-3)
    assert gate.contacts == pytest.approx(poly.contact_ohms / ends, rel=1e-6)


# refuse what cannot be found or reached

def refused(gds, cell, schematic, match, branches=TO_GATE):
    with pytest.raises(WiringError, match=match) as error:
        run(gds, cell, schematic, branches)
    print(f"refused: {error.value}")


def test_missing_pin_fails(tmp_path):
    refused(CASE.strap(tmp_path / "nopin.gds", pin=False), "strap", {"xcase.XM1": FINGER}, "in has no pin")


def test_unlabelled_pin_fails(tmp_path):
    refused(CASE.strap(tmp_path / "nolabel.gds", label=False), "strap", {"xcase.XM1": FINGER},
            r"the pin on Metal2 at \(0\.500, 0\.500\) um lies on no labelled")


def test_unlabelled_gate_fails(tmp_path):
    refused(CASE.strap(tmp_path / "nonet.gds", pin=False, label=False), "strap", {"xcase.XM1": FINGER},
            "gate at .* is on no labelled net")


def test_missing_plate_fails(tmp_path):
    branches = [Branch("top_c1", 1, [(pin("top"), plate(0, "xcase.XC1"))])]
    refused(CASE.plate(tmp_path / "nomim.gds", mim=False), "plate", {"xcase.XC1": CAPACITOR},
            "no MIM between top and bot for xcase.XC1", branches)


def test_unreached_sink_fails(tmp_path):
    refused(CASE.strap(tmp_path / "bare.gds", bare=0), "strap", {"xcase.XM1": FINGER},
            r"no metal path on in reaches the gate contact of xcase.XM1 at \(40\.500, 0\.[27]50\) um from the in pin")


def test_device_missing_from_drawing_fails(tmp_path):
    schematic = {"xcase.XM1": FINGER, "xcase.XRB": RESISTOR}
    refused(CASE.strap(tmp_path / "strap.gds"), "strap", schematic, "xcase.XRB .* is not in the drawing")


def test_missing_net_fails(tmp_path):
    branches = [Branch("out_m1", 1, [(pin("nothere"), drains("xcase.XM1"))])]
    refused(CASE.strap(tmp_path / "strap.gds"), "strap", {"xcase.XM1": FINGER},
            "no net labelled nothere", branches)


@pytest.mark.parametrize("width, match", [("2u", None),
                                          ("4u", "the drawing has 2.000 um of width, the netlist 4.000 um")])
def test_drawing_held_to_the_netlist(tmp_path, width, match):
    netlist = tmp_path / "strap.spice"
    netlist.write_text(f"* strap\n.subckt strap in out vss\n"
                       f"X0 out in vss vss sg13_lv_nmos w={width} l=0.16u\n.ends strap\n")
    gds = CASE.strap(tmp_path / "strap.gds")
    if match is None:
        result = series.check(gds, "strap", KIT_LEF, KIT_ITF, {"xcase.XM1": FINGER}, TO_GATE, [], None, netlist)
        print(f"matched {netlist.name} with W {width}: {result.figures['in_m1_ohm']:.4f} ohm")
        return
    with pytest.raises(WiringError, match=match) as error:
        series.check(gds, "strap", KIT_LEF, KIT_ITF, {"xcase.XM1": FINGER}, TO_GATE, [], None, netlist)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("option, missing", [("--gds", "the GDS"), ("--itf", "the typical ITF"),
                                             ("--netlist", "the netlist")])
def test_bench_fails_without_its_inputs(tmp_path, option, missing):
    absent = tmp_path / "absent"
    result = subprocess.run([sys.executable, "-m", "rutile.series", option, str(absent)], cwd=REPOSITORY,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True,
                            timeout=120)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0 and "=" not in result.stdout
    assert f"{missing} {absent} does not exist" in result.stderr


# run the bench on today's drawing and print what it finds, judging nothing against the budgets

def test_todays_drawing(tmp_path):
    if not DRAWING.is_file():
        pytest.fail(f"{DRAWING} is missing; run make layout")
    if not EXTRACTION.is_file():
        pytest.fail(f"{EXTRACTION} is missing; run make layout")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    start = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "rutile.series", "--netlist", str(EXTRACTION)], cwd=REPOSITORY,
                            env=environment, capture_output=True, text=True, timeout=300)
    seconds = time.monotonic() - start
    print(result.stdout)
    print(f"the bench took {seconds:.1f} s")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = {f"{branch.stem}_{kind}" for branch in series.BRANCHES for kind in ("ohm", "worst_ohm")}
    expected |= {"rd_rs_ohm"} | {f"gate_{stem}_ohm" for stem, _, _ in series.GATES}
    assert set(figures) == expected
    assert all(math.isfinite(float(value)) and float(value) >= 0 for value in figures.values())

    # every segment of the record names terminals of the schematic
    record = json.loads((tmp_path / series.RECORD).read_text())
    schematic = wiring.schematic_devices()
    for segment in record["segments"]:
        for path, index in segment["lump"]:
            assert index < len(schematic[path].nets), f"{segment['branch']}: {path} has no terminal {index}"
    assert (tmp_path / series.REPORT).is_file()
    assert seconds < 60
