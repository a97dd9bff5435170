# rutile_lna wiring lumps tests

import json
from pathlib import Path

import pytest

from rutile import lumps
from rutile.lumps import LumpError
from rutile.wiring import parse_device, schematic_devices, subcircuit_lines

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = (CASES / "lumps_extracted.spice").read_text()
SERIES = json.loads((CASES / "lumps_series.json").read_text())


@pytest.fixture(scope="module")
def schematic():
    return schematic_devices()


def series_file(folder, change=None):
    table = json.loads(json.dumps(SERIES))
    if change:
        change(table)
    path = folder / "series.json"
    path.write_text(json.dumps(table))
    return path


def lumped(folder, schematic, change=None):
    segments, gates = lumps.read_series(series_file(folder, change))
    return lumps.lump(EXTRACTED, segments, gates, schematic)


def devices_of(text):
    _, lines = subcircuit_lines(text, "rutile_lna")
    return {device.name: device for device in map(parse_device, lines) if device is not None}, lines


# place the case's lumps

def test_case_lumps(tmp_path, schematic):
    result = lumped(tmp_path, schematic)
    devices, lines = devices_of(result.text)
    for name, (net, node, ohms) in result.resistors.items():
        print(f"{name}: {net} to {node}, {ohms} ohm")
    print("moved: " + ", ".join(f"{segment.branch} {segment.moved}" for segment in result.segments))

    # the gate resistance sits behind the wiring lump, on both fingers
    assert result.resistors["rlump1"] == ("rfin", "rfin_lump1", 0.8)
    assert result.resistors["rgate1"] == ("rfin_lump1", "xmatch_xm1n_gate", 0.45)
    assert devices["X0"].nets == ("vss", "xmatch_xm1n_gate", "x", "vss")
    assert devices["X1"].nets == ("x", "xmatch_xm1n_gate", "vss", "vss")

    # swapped ends and parallel plates move by their net
    assert devices["X2"].nets == ("x", "rfin_lump2", "vss")
    for name in ("X3", "X4", "X5", "X6"):
        assert devices[name].nets == ("xcancel_g2", "rfin_cs_lump3")

    # the follower's source and body move, its drain and the current source stay
    assert devices["X7"].nets == ("vss", "xout_gp", "outp_lump4", "outp_lump4")
    assert devices["X8"].nets == ("outp_lump4", "xout_gp", "vss", "outp_lump4")
    assert devices["X9"].nets == ("outp", "vbo", "vdd", "vdd")

    # the wiring capacitance stays where it was
    assert [line for line in lines if line.startswith("C")] == ["C0 rfin vss 12.5f", "C1 outp vss 8.25f",
                                                               "C2 xcancel_g2 rfin_cs 1.5f"]
    assert [segment.moved for segment in result.segments] == [2, 1, 4, 4]
    assert result.gates[0].moved == 2
    assert "rlump4 outp outp_lump4 1.5" in result.text


def test_gate_resistance_alone(tmp_path, schematic):
    def change(table):
        table["gates"] = [{"device": "xout.XMFP", "ohms": 2.0, "fingers": 2, "ends": 1}]
        table["segments"] = table["segments"][:3]
    result = lumped(tmp_path, schematic, change)
    devices, _ = devices_of(result.text)
    print(f"rgate1: {result.resistors['rgate1']}")
    assert result.resistors["rgate1"] == ("xout_gp", "xout_xmfp_gate", 2.0)
    assert devices["X7"].nets == ("vss", "xout_xmfp_gate", "outp", "outp")


def test_lumping_twice_leaves_counts(tmp_path, schematic):
    segments, gates = lumps.read_series(series_file(tmp_path))
    lumps.lump(EXTRACTED, segments, gates, schematic)
    lumps.lump(EXTRACTED, segments, gates, schematic)
    print("moved: " + ", ".join(str(segment.moved) for segment in segments))
    assert [segment.moved for segment in segments] == [2, 1, 4, 4]


# refuse what cannot be placed

def segment(number, **fields):
    return lambda table: table["segments"][number].update(fields)


@pytest.mark.parametrize("change, match", [
    (segment(2, lump=[["xcancel.XC2A", 1]]), "XC2D share model and nets"),
    (segment(0, lump=[["xmatch.XM9", 1]]), "no instance xmatch.XM9"),
    (segment(0, lump=[["xmatch.XM1N", 0]]), "terminal 0 of xmatch.XM1N is on x, not on rfin"),
    (segment(1, lump=[["xmatch.XRF", 5]]), "xmatch.XRF has no terminal 5"),
    (segment(0, net="x", lump=[["xcancel.XC3", 0]]), "xcancel.XC3 .* matches no device of the extracted netlist"),
    (segment(0, net="xcancel.g3", lump=[["xcancel.XM3", 1]]), "no net xcancel_g3"),
    (lambda table: table["segments"].append(dict(table["segments"][0])), "moves terminal 1 of X0 a second time"),
    (lambda table: table["gates"][0].update(device="xmatch.XRF"), "given for xmatch.XRF, a rppd"),
    (lambda table: table["gates"].append(dict(table["gates"][0])), "given twice for xmatch.XM1N"),
], ids=["parallel plates apart", "unknown instance", "terminal on another net", "terminal out of range",
        "instance not extracted", "net not extracted", "terminal moved twice", "gate of a resistor",
        "gate given twice"])
def test_unplaceable_lump(tmp_path, schematic, change, match):
    with pytest.raises(LumpError, match=match) as error:
        lumped(tmp_path, schematic, change)
    print(f"refused: {error.value}")


# refuse a series.json that cannot be read

@pytest.mark.parametrize("change, match", [
    (lambda table: table["segments"][0].pop("ohms"), "segment 1 has no float 'ohms'"),
    (lambda table: table["segments"][1].update(ohms=0), r"segment 2 \(rfin_rf\) gives 0.0 ohm"),
    (lambda table: table["segments"][1].update(ohms="NaN"), "segment 2 has no float 'ohms'"),
    (lambda table: table["segments"][2].update(lump=[]), r"segment 3 \(rfin_cs_c2\) moves no terminal"),
    (lambda table: table["segments"][3].update(lump=[["xout.XMFP", "2"]]), "not \\[instance path, terminal index\\]"),
    (lambda table: table.pop("gates"), "no list 'gates'"),
    (lambda table: table.update(segments=[]), "lists no segments"),
    (lambda table: table["gates"][0].pop("device"), "gate 1 has no str 'device'"),
], ids=["no ohms", "zero ohms", "ohms as text", "empty lump", "index as text", "no gates", "no segments",
        "gate without device"])
def test_unreadable_series(tmp_path, change, match):
    with pytest.raises(LumpError, match=match) as error:
        lumps.read_series(series_file(tmp_path, change))
    print(f"refused: {error.value}")


def test_series_not_json(tmp_path):
    path = tmp_path / "series.json"
    path.write_text('{"segments": [')
    with pytest.raises(LumpError, match="is not JSON") as error:
        lumps.read_series(path)
    print(f"refused: {error.value}")


def test_series_missing(tmp_path):
    with pytest.raises(LumpError, match="does not exist") as error:
        lumps.read_series(tmp_path / "absent.json")
    print(f"refused: {error.value}")
