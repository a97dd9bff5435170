# rutile_lna drop check tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rutile import wiring
from rutile.wiring import Device, WiringError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LEF = PDK_ROOT / wiring.LEF
AMPS = 1e-3


def load_case():
    spec = importlib.util.spec_from_file_location("wiring_case", CASES / "wiring_case.py")
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    return case


CASE = load_case()


def device(amps=AMPS):
    """The case's NMOS, its drain current given in place of an operating point."""
    return Device("M1", "sg13_lv_nmos", ("out", "in", "vss", "vss"), CASE.GATE_WIDTH, CASE.GATE_LENGTH,
                  (amps, 0.0, -amps, 0.0))


def run(gds, lef=KIT_LEF, amps=AMPS):
    return wiring.check(gds, CASE.CELL, lef, [device(amps)], supplies=("vss",))


@pytest.fixture(scope="module")
def tech():
    if not KIT_LEF.is_file():
        pytest.fail(f"the kit's technology LEF {KIT_LEF} is missing")
    return wiring.read_lef(KIT_LEF)


# read the LEF

def test_lef_figures(tech):
    print(f"Metal2 {tech.sheet['Metal2']} ohm/sq, Via1 {tech.cut_ohms['Via1']} ohm, Cont {tech.cut_ohms['Cont']} ohm")
    assert tech.sheet["Metal1"] == pytest.approx(0.135)
    assert tech.sheet["TopMetal2"] == pytest.approx(0.0145)
    assert tech.cut_ohms["Via3"] == pytest.approx(20.0)
    assert tech.cut_ohms["TopVia2"] == pytest.approx(2.2)
    assert tech.wire_limit["TopMetal1"] == pytest.approx(15e-3)
    assert tech.cut_limit["Via1"] == pytest.approx(0.4e-3)
    assert tech.cut_side["Via1"] == pytest.approx(0.19)


# check the strap against the hand figure

def test_strap_drop_and_ratio(tmp_path, tech):
    gds = CASE.draw(tmp_path / "strap.gds")
    result = run(gds)

    # strap squares, four vias in parallel, four contacts sharing the source current
    strap = CASE.SQUARES * tech.sheet["Metal2"]
    vias = tech.cut_ohms["Via1"] / len(CASE.CUT_CENTRES)
    contact = tech.cut_ohms["Cont"] / len(CASE.CUT_CENTRES)
    expected_mv = AMPS * (strap + vias + contact) * 1e3
    cut_ratio = AMPS / len(CASE.CUT_CENTRES) / tech.cut_limit["Via1"]
    strap_ratio = AMPS / CASE.STRAP_WIDTH / tech.wire_limit["Metal2"]
    expected_ratio = max(cut_ratio, strap_ratio)
    print(f"drop {result.figures['drop_vss_mv']:.4f} mV against {expected_mv:.4f} mV by hand, "
          f"ratio {result.figures['current_ratio']:.4f} against {expected_ratio:.4f}")
    assert result.figures["drop_vss_mv"] == pytest.approx(expected_mv, rel=2e-3)
    assert result.figures["current_ratio"] == pytest.approx(expected_ratio, rel=1e-3)
    assert result.figures["checked_nets"] == 2

    # the worst cut is a Via1 of the array, and the strap carries the whole current
    worst = result.nets["vss"]
    assert worst.worst_cut[1] == "Via1"
    assert worst.worst_cut[3] == pytest.approx(AMPS / len(CASE.CUT_CENTRES), rel=1e-3)
    assert worst.worst_wire[0] == pytest.approx(strap_ratio, rel=1e-3)


def test_drop_scales_with_current(tmp_path):
    gds = CASE.draw(tmp_path / "strap.gds")
    low, high = run(gds, amps=0.6e-3), run(gds, amps=1.2e-3)
    print(f"drop {low.figures['drop_vss_mv']:.4f} mV at 0.6 mA, {high.figures['drop_vss_mv']:.4f} mV at 1.2 mA")
    assert high.figures["drop_vss_mv"] == pytest.approx(2 * low.figures["drop_vss_mv"], rel=1e-9)


def test_report(tmp_path):
    gds = CASE.draw(tmp_path / "strap.gds")
    result = run(gds)
    report = tmp_path / "report.txt"
    wiring.write_report(report, result, "test")
    text = report.read_text()
    print(text)
    assert "Via1" in text and "(50.750, 0.250)" in text


# refuse what cannot be traced or read

def test_missing_vias_cannot_trace(tmp_path):
    gds = CASE.draw(tmp_path / "open.gds", vias=False)
    with pytest.raises(WiringError, match="cannot trace") as error:
        run(gds)
    print(f"refused: {error.value}")


def test_slanted_shape_fails(tmp_path):
    gds = CASE.draw(tmp_path / "slanted.gds", slanted=True)
    with pytest.raises(WiringError, match="not Manhattan") as error:
        run(gds)
    print(f"refused: {error.value}")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(WiringError, match="does not exist") as error:
        run(tmp_path / "absent.gds")
    print(f"refused: {error.value}")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(WiringError, match="cannot read") as error:
        run(gds)
    print(f"refused: {error.value}")


def test_lef_without_sheet_resistance_fails(tmp_path):
    text = KIT_LEF.read_text().replace("RESISTANCE RPERSQ 0.103 ;", "", 1)
    lef = tmp_path / "short.lef"
    lef.write_text(text)
    gds = CASE.draw(tmp_path / "strap.gds")
    with pytest.raises(WiringError, match="RPERSQ for Metal2") as error:
        run(gds, lef=lef)
    print(f"refused: {error.value}")


def test_unmatched_device_fails(tmp_path):
    gds = CASE.draw(tmp_path / "strap.gds")
    wide = device()
    wide.w = 2 * CASE.GATE_WIDTH
    with pytest.raises(WiringError, match="width") as error:
        wiring.check(gds, CASE.CELL, KIT_LEF, [wide], supplies=("vss",))
    print(f"refused: {error.value}")


def test_bench_prints_no_figure_without_gds(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "rutile.wiring", "--gds", str(tmp_path / "absent.gds")],
                            cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "does not exist" in result.stderr
