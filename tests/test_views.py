# rutile_lna Touchstone view tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from rutile import measure
from rutile.lna_model import BLOCK_FARADS, LOAD_FARADS, PAD_FARADS
from rutile.post import COMPLEX, read_wrdata

REPOSITORY = Path(__file__).resolve().parents[1]

# import the generator, which imports records beside it
sys.path.insert(0, str(REPOSITORY / "scripts"))
import records  # noqa: E402
import views  # noqa: E402

VIEWS = REPOSITORY / "views"
AC_RUNS = REPOSITORY / "build" / "signoff" / "rutile_lna.sim.ac" / "spec" / "ac"
CORNERS = records.corners_of(records.MAIN)
SPOTS_HZ = (170e6, 500e6, 900e6)
TOLERANCE_DB = 0.1
SAME_HZ = 1e-9

# place the LNA as benches/rutile_place.sp and benches/ac.sp do
EMF_VOLTS = measure.EMF_VOLTS
SOURCE_OHMS = measure.SOURCE_OHMS

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIRST_ROW = re.compile(rf"^{NUMBER}(?:\s+{NUMBER}){{6}}$")
NEXT_ROW = re.compile(rf"^\s+{NUMBER}(?:\s+{NUMBER}){{5}}$")
NETLIST_LINE = re.compile(r"^! Netlist: (\w+)$", re.M)


# re-terminate a three-port

def terminate(network):
    """Gain from the EMF to outp less outn, and S11 at the board side of the block, as complex arrays.

    Port 1 is fed from the EMF through 50 ohm and the block, with the pad to ground at the pin;
    ports 2 and 3 each carry a load to ground.
    """
    omega = 2 * np.pi * network.f
    source = 1 / (SOURCE_OHMS + 1 / (1j * omega * BLOCK_FARADS))
    admittance = network.y.copy()
    admittance[:, 0, 0] += source + 1j * omega * PAD_FARADS
    admittance[:, 1, 1] += 1j * omega * LOAD_FARADS
    admittance[:, 2, 2] += 1j * omega * LOAD_FARADS

    # solve the node voltages for the Norton current of the source branch
    current = np.zeros((omega.size, 3, 1), dtype=complex)
    current[:, 0, 0] = source * EMF_VOLTS
    volts = np.linalg.solve(admittance, current)[:, :, 0]

    gain = measure.differential(volts[:, 1], volts[:, 2]) / EMF_VOLTS
    port = EMF_VOLTS - SOURCE_OHMS * source * (EMF_VOLTS - volts[:, 0])
    return gain, measure.s11_from_port(port, EMF_VOLTS)


def exact_index(freq, target):
    found = np.flatnonzero(np.abs(np.asarray(freq) - target) <= SAME_HZ * target)
    if found.size != 1:
        pytest.fail(f"{found.size} points at exactly {target / 1e6:g} MHz, expected one")
    return int(found[0])


# read a committed view strictly

def check_lines(path):
    """Fail on any line that is not a comment, the option line, or a data row of a 3-port in RI."""
    text = path.read_text()
    lines = text.splitlines()
    options = [number for number, line in enumerate(lines) if line.startswith("#")]
    if len(options) != 1 or lines[options[0]].split() != ["#", "Hz", "S", "RI", "R", "50"]:
        pytest.fail(f"{path.name}: expected one option line '# Hz S RI R 50'")
    if any(not line.startswith("!") for line in lines[:options[0]]):
        pytest.fail(f"{path.name}: a line ahead of the option line is not a comment")
    rows = lines[options[0] + 1:]
    if not rows or len(rows) % 3:
        pytest.fail(f"{path.name}: {len(rows)} data lines, not three a frequency")
    for number, line in enumerate(rows, start=options[0] + 2):
        pattern = FIRST_ROW if (number - options[0] - 2) % 3 == 0 else NEXT_ROW
        if not pattern.match(line):
            pytest.fail(f"{path.name}: line {number} is garbled: {line!r}")
    return text, len(rows) // 3


def read_view(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(REPOSITORY)} is missing; run make update-views")
    text, points = check_lines(path)
    network = skrf.Network(str(path))
    if network.nports != 3 or network.f.size != points:
        pytest.fail(f"{path.name}: scikit-rf reads {network.nports} ports at {network.f.size} points, "
                    f"the file holds {points}")
    if not np.allclose(network.z0, 50.0):
        pytest.fail(f"{path.name}: reference impedance is not 50 ohm")
    return text, network


def netlist_of(text, name):
    found = NETLIST_LINE.findall(text)
    if len(found) != 1 or found[0] not in views.NETLISTS:
        pytest.fail(f"{name}: no single '! Netlist: extracted' or '! Netlist: schematic' line")
    return found[0]


# check known networks

def test_resistor_and_amplifiers(tmp_path):
    """75 ohm at port 1, and voltage amplifiers of gain 3 behind 300 ohm and -2 behind 600 ohm to ports 2 and 3."""
    freq = np.array([100e6, 500e6, 2e9])
    input_ohms, gains, outputs = 75.0, (3.0, -2.0), (300.0, 600.0)
    z = np.zeros((freq.size, 3, 3), dtype=complex)
    z[:, 0, 0] = input_ohms
    for port, (gain, ohms) in enumerate(zip(gains, outputs), start=1):
        z[:, port, 0] = gain * input_ohms
        z[:, port, port] = ohms

    # convert to S for 50 ohm ports by hand, and write and read it as a view
    unit = np.eye(3)
    s = (z - 50 * unit) @ np.linalg.inv(z + 50 * unit)
    path = tmp_path / "known.s3p"
    path.write_text(views.touchstone(freq, s, ["known network"]))
    gain, s11 = terminate(read_view(path)[1])

    # work the answer as plain dividers
    omega = 2 * np.pi * freq
    block = 1 / (1j * omega * BLOCK_FARADS)
    pin = 1 / (1 / input_ohms + 1j * omega * PAD_FARADS)
    load = 1 / (1j * omega * LOAD_FARADS)
    v_pin = EMF_VOLTS * pin / (SOURCE_OHMS + block + pin)
    v_outp = gains[0] * v_pin * load / (outputs[0] + load)
    v_outn = gains[1] * v_pin * load / (outputs[1] + load)
    v_port = v_pin * (block + pin) / pin
    expected_gain = (v_outp - v_outn) / EMF_VOLTS
    expected_s11 = 2 * v_port / EMF_VOLTS - 1
    for index, point in enumerate(freq):
        print(f"  {point / 1e6:g} MHz: gain {gain[index]:.5f}, expected {expected_gain[index]:.5f}; "
              f"S11 {s11[index]:.5f}, expected {expected_s11[index]:.5f}")
    assert np.allclose(gain, expected_gain, rtol=1e-7, atol=0)
    assert np.allclose(s11, expected_s11, rtol=1e-7, atol=1e-9)

    # hold 100 MHz near the resistive answer: S11 (75 - 50) / (75 + 50), gain 0.6 (3 + 2)
    assert abs(s11[0] - 0.2) < 0.02
    assert abs(abs(gain[0]) - 3.0) < 0.1


def test_garbled_view_fails(tmp_path):
    freq = np.array([100e6, 200e6])
    s = np.zeros((freq.size, 3, 3), dtype=complex)
    text = views.touchstone(freq, s, ["known network"])
    path = tmp_path / "garbled.s3p"
    path.write_text(text.replace("0.0000000000e+00", "0.00000O0000e+00", 1))
    with pytest.raises(pytest.fail.Exception, match="garbled"):
        read_view(path)
    print("  a garbled number fails the read")


# compare the committed views with the ac bench

@pytest.fixture(scope="module")
def ac_runs():
    """Run the ac bench at every locked corner on the netlist that the committed views were built from."""
    netlists = {}
    for corner in CORNERS:
        path = VIEWS / f"rutile_lna_{corner}.s3p"
        if not path.is_file():
            pytest.fail(f"{path.relative_to(REPOSITORY)} is missing; run make update-views")
        netlists[corner] = netlist_of(path.read_text(), path.name)
    if len(set(netlists.values())) != 1:
        pytest.fail(f"the committed views come from different netlists: {netlists}")
    netlist = netlists[CORNERS[0]]
    extra = ["--schematic"] if netlist == "schematic" else []
    print(f"\n  running the ac bench at {', '.join(CORNERS)} on the {netlist} netlist", flush=True)
    try:
        records.simulate(records.MAIN, "ac", "-j", "2", *extra, missed_rows=True)
    except SystemExit as error:
        pytest.fail(f"the ac bench failed: {error}")
    return AC_RUNS


def test_views_cover_every_corner():
    found = sorted(path.name for path in VIEWS.glob("*.s3p"))
    expected = sorted(f"rutile_lna_{corner}.s3p" for corner in CORNERS)
    print(f"  views: {', '.join(found)}")
    assert found == expected


@pytest.mark.parametrize("corner", CORNERS)
def test_view_matches_ac_bench(corner, ac_runs):
    path = VIEWS / f"rutile_lna_{corner}.s3p"
    text, network = read_view(path)
    if f"! Corner {corner}:" not in text:
        pytest.fail(f"{path.name} does not name the corner {corner}")
    gain, s11 = terminate(network)

    ac = read_wrdata(ac_runs / corner / "ac.txt", "frequency",
                     [("v(outp)", COMPLEX), ("v(outn)", COMPLEX), ("v(port)", COMPLEX)])
    ac_gain = measure.differential(ac["v(outp)"], ac["v(outn)"]) / EMF_VOLTS
    ac_s11 = measure.s11_from_port(ac["v(port)"], EMF_VOLTS)

    worst_gain = worst_s11 = 0.0
    for target in SPOTS_HZ:
        view, bench = exact_index(network.f, target), exact_index(ac["frequency"], target)
        gain_db, ac_gain_db = measure.db20(gain[view]), measure.db20(ac_gain[bench])
        s11_db, ac_s11_db = measure.db20(s11[view]), measure.db20(ac_s11[bench])
        print(f"  {corner} {target / 1e6:g} MHz: gain {gain_db:.4f} dB, ac {ac_gain_db:.4f} dB; "
              f"S11 {s11_db:.4f} dB, ac {ac_s11_db:.4f} dB")
        worst_gain = max(worst_gain, abs(gain_db - ac_gain_db))
        worst_s11 = max(worst_s11, abs(s11_db - ac_s11_db))
    print(f"  {corner}: worst difference {worst_gain:.2e} dB in gain, {worst_s11:.2e} dB in S11")
    assert worst_gain <= TOLERANCE_DB
    assert worst_s11 <= TOLERANCE_DB
