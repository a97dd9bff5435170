# rutile_lna model tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rutile import model
from rutile.measure import available_dbm
from rutile.model import GROUND, ModelError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
TONES = (490e6, 510e6)
GATE_STEPS = np.arange(-5, 6) * 0.01
DRAIN_STEPS = np.arange(-5, 6) * 0.02
OUTPUT_CONDUCTANCE = 1e-4


def polynomial(a1, a3, gds=OUTPUT_CONDUCTANCE):
    terms = {key: 0.0 for key in [(0, 0)] + model.TERMS}
    terms.update({(1, 0): a1, (3, 0): a3, (0, 1): gds})
    return model.Polynomial(terms)


def write_sweep(path, device, current):
    """A sweep file as the model bench writes it, from a drain current function of (vgs, vds)."""
    lines = [f" v-sweep v(sweep_gate) v(sweep_drain) i(vda_{device})"]
    for vds in DRAIN_STEPS:
        for vgs in GATE_STEPS:
            lines.append(f" {vgs:.10e} {vgs:.10e} {vds:.10e} {-current(vgs, vds):.10e}")
    Path(path).write_text("\n".join(lines) + "\n")


def transconductor(stages, load_ohms):
    """Stages of transconductors in a row, each driving a resistor, from a 50 ohm EMF."""
    nodes = ["in"] + [f"node{index}" for index in range(len(stages))]
    network = model.Network(nodes, output=(nodes[-1], GROUND))
    network.drive("in")
    for index, (stage, ohms) in enumerate(zip(stages, load_ohms)):
        network.device(f"m{index}", nodes[index + 1], nodes[index], GROUND, stage)
        network.branch(f"r{index}", nodes[index + 1], GROUND, conductance=1.0 / ohms)
    return network


def intercept_of(a1, a3):
    """IIP3 of a lone transconductor driven by the EMF, in dBm available."""
    return available_dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))


# check the intercept of known polynomials

def test_polynomial_transconductor(tmp_path):
    a1, a3 = 0.02, -0.04
    print(f"transconductor a1 = {a1} S, a3 = {a3} S/V^2, expected IIP3 {intercept_of(a1, a3):.3f} dBm")
    write_sweep(tmp_path / "sweep.txt", "M1", lambda vgs, vds: 1e-3 + a1 * vgs + a3 * vgs ** 3 + 1e-4 * vds)
    fitted = model.read_sweep(tmp_path / "sweep.txt", ["M1"])["M1"]
    assert fitted.gm == pytest.approx(a1, rel=1e-6)
    assert fitted.a[(3, 0)] == pytest.approx(a3, rel=1e-6)

    network = transconductor([fitted], [1000.0])
    iip3 = model.iip3_dbm(*model.intermodulation(network, TONES))
    print(f"model IIP3 {iip3:.3f} dBm")
    assert iip3 == pytest.approx(intercept_of(a1, a3), abs=0.1)


def test_compressive_and_expansive():
    figures = {}
    for a3 in (-0.04, 0.04):
        fundamentals, products = model.intermodulation(transconductor([polynomial(0.02, a3)], [1000.0]), TONES)
        figures[a3] = (model.iip3_dbm(fundamentals, products), products[0] / fundamentals[0])
        print(f"a3 = {a3:+}: IIP3 {figures[a3][0]:.3f} dBm, IM3 phase {np.angle(figures[a3][1], deg=True):.1f} deg")
    assert figures[-0.04][0] == pytest.approx(figures[0.04][0], abs=0.01)
    turn = np.angle(figures[0.04][1] / figures[-0.04][1], deg=True)
    assert abs(abs(turn) - 180.0) < 1.0


@pytest.mark.parametrize("order", ["weak first", "weak last"])
def test_cascade_in_both_orders(order):
    weak, strong = (0.02, -0.2, 250.0), (0.01, -0.01, 1000.0)
    first, second = (weak, strong) if order == "weak first" else (strong, weak)
    network = transconductor([polynomial(first[0], first[1]), polynomial(second[0], second[1])],
                             [first[2], second[2]])
    iip3 = model.iip3_dbm(*model.intermodulation(network, TONES))

    # add the stages' intercepts as powers, the second referred back by the first stage's gain
    first_gain = first[0] / (1.0 / first[2] + OUTPUT_CONDUCTANCE)
    first_amplitude = math.sqrt(4.0 / 3.0 * abs(first[0] / first[1]))
    second_amplitude = math.sqrt(4.0 / 3.0 * abs(second[0] / second[1]))
    expected = available_dbm(1.0 / math.sqrt(1.0 / first_amplitude ** 2 + first_gain ** 2 / second_amplitude ** 2))
    print(f"{order}: model IIP3 {iip3:.3f} dBm, cascade formula {expected:.3f} dBm")
    assert iip3 == pytest.approx(expected, abs=0.1)


def test_cascade_orders_differ():
    weak, strong = polynomial(0.02, -0.2), polynomial(0.01, -0.01)
    forward = model.iip3_dbm(*model.intermodulation(transconductor([weak, strong], [250.0, 1000.0]), TONES))
    backward = model.iip3_dbm(*model.intermodulation(transconductor([strong, weak], [1000.0, 250.0]), TONES))
    print(f"IIP3 {forward:.3f} dBm weak stage first, {backward:.3f} dBm weak stage last")
    assert abs(forward - backward) > 3.0


def test_two_square_laws():
    a1, a2, b1, b2, first_ohms = 0.02, 0.05, 0.01, 0.03, 250.0
    first, second = polynomial(a1, 0.0), polynomial(b1, 0.0)
    first.a[(2, 0)], second.a[(2, 0)] = a2, b2
    network = transconductor([first, second], [first_ohms, 1000.0])
    iip3 = model.iip3_dbm(*model.intermodulation(network, TONES))

    # The cubic term of the cascade is 2 a1 a2 b2 times the loads, from the second stage squaring the first's output.
    load = 1.0 / (1.0 / first_ohms + OUTPUT_CONDUCTANCE)
    expected = available_dbm(math.sqrt(4.0 / 3.0 * abs(b1 / (2.0 * load * a2 * b2))))
    print(f"two square laws: model IIP3 {iip3:.3f} dBm, expected {expected:.3f} dBm")
    assert iip3 == pytest.approx(expected, abs=0.1)


# check the noise against a divider of known NF

def test_shunt_resistor_noise_figure():
    network = model.Network(["in"], output=("in", GROUND))
    network.drive("in")
    network.branch("shunt", "in", GROUND, conductance=1.0 / 200.0, temperature=290.0)
    nf = model.noise_figure_db(model.noise_contributions(network, 500e6))
    expected = 10 * math.log10(1 + 50.0 / 200.0)
    print(f"50 ohm source into 200 ohm at 290 K: NF {nf:.4f} dB, expected {expected:.4f} dB")
    assert nf == pytest.approx(expected, abs=0.01)


# refuse what cannot be read

def test_missing_sweep_fails(tmp_path):
    print("reading a sweep file that does not exist")
    with pytest.raises(ModelError, match="missing"):
        model.read_sweep(tmp_path / "sweep.txt", ["M1"])


def test_garbled_sweep_fails():
    print(f"reading {CASES / 'sweep_garbled.txt'}")
    with pytest.raises(ModelError):
        model.read_sweep(CASES / "sweep_garbled.txt", ["M1"])


def test_failed_simulation_exits_nonzero(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27")
    print("running the model bench on a netlist without the LNA")
    result = subprocess.run([sys.executable, "-m", "rutile.lna_model"], cwd=REPOSITORY, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
