# rutile_lna model of gain, noise and IIP3

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

from rutile.measure import BOLTZMANN, SOURCE_OHMS, T0_KELVIN, MeasureError, available_dbm, db10, db20
from rutile.post import REAL, read_wrdata

GROUND = "0"
PORT_OHMS = (50.0, 100.0)
TERMS = [(gate, total - gate) for total in (1, 2, 3) for gate in range(total, -1, -1)]
FIT_DEGREE = 5
MIN_GRID = 5
CELSIUS_ZERO = 273.15


class ModelError(MeasureError):
    pass


# drain current as a polynomial in vgs and vds

@dataclass
class Polynomial:
    """Taylor coefficients a[(i, j)] of id = sum a_ij vgs^i vds^j about the operating point, a[(0, 0)] the bias current."""
    a: dict

    @property
    def gm(self):
        return self.a[(1, 0)]

    @property
    def gds(self):
        return self.a[(0, 1)]

    def quadratic(self, u, w):
        """Symmetric bilinear form of the second-order terms, u and w being (vgs, vds) phasors."""
        a = self.a
        return a[(2, 0)] * u[0] * w[0] + a[(1, 1)] * (u[0] * w[1] + u[1] * w[0]) / 2 + a[(0, 2)] * u[1] * w[1]

    def cubic(self, u, v, w):
        """Symmetric trilinear form of the third-order terms."""
        a = self.a
        return (a[(3, 0)] * u[0] * v[0] * w[0]
                + a[(2, 1)] * (u[0] * v[0] * w[1] + u[0] * v[1] * w[0] + u[1] * v[0] * w[0]) / 3
                + a[(1, 2)] * (u[0] * v[1] * w[1] + u[1] * v[0] * w[1] + u[1] * v[1] * w[0]) / 3
                + a[(0, 3)] * u[1] * v[1] * w[1])


def fit_polynomial(vgs, vds, current, degree=FIT_DEGREE):
    """Least-squares polynomial of the given total degree about (0, 0), returned to third order."""
    vgs, vds, current = (np.asarray(values, dtype=float) for values in (vgs, vds, current))
    gate_span, drain_span = np.max(np.abs(vgs)), np.max(np.abs(vds))
    if gate_span == 0.0 or drain_span == 0.0:
        raise ModelError("the sweep does not move both vgs and vds")
    powers = [(i, total - i) for total in range(degree + 1) for i in range(total, -1, -1)]
    basis = np.column_stack([(vgs / gate_span) ** i * (vds / drain_span) ** j for i, j in powers])
    if len(current) < 2 * len(powers):
        raise ModelError(f"{len(current)} sweep points are too few for a degree-{degree} fit")
    solution = np.linalg.lstsq(basis, current, rcond=None)[0]
    scaled = dict(zip(powers, solution))
    return Polynomial({(i, j): scaled[(i, j)] / (gate_span ** i * drain_span ** j) for i, j in [(0, 0)] + TERMS})


# read the device sweeps

def read_vectors(path, scale, vectors, minimum_rows=2, rising=True):
    """The testbench reader, with its errors raised as model errors."""
    try:
        return read_wrdata(path, scale, vectors, minimum_rows, rising)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def read_sweep(path, devices, gate="v(sweep_gate)", drain="v(sweep_drain)"):
    """Drain current polynomial of each device from a two-dimensional DC sweep of vgs and vds.

    The file holds the gate and drain offsets, and i(vda_NAME), the current into each
    device's drain source, so the drain current is its negative.
    """
    currents = [f"i(vda_{device})".lower() for device in devices]
    columns = read_vectors(path, "v-sweep", [(gate, REAL), (drain, REAL)] + [(name, REAL) for name in currents],
                           rising=False)
    vgs, vds = columns[gate], columns[drain]
    gate_steps, drain_steps = np.unique(vgs.round(9)).size, np.unique(vds.round(9)).size
    if gate_steps < MIN_GRID or drain_steps < MIN_GRID or gate_steps * drain_steps != vgs.size:
        raise ModelError(f"{Path(path).name}: {vgs.size} points are not a full grid of at least "
                         f"{MIN_GRID} by {MIN_GRID}")
    if not (vgs.min() < 0.0 < vgs.max() and vds.min() < 0.0 < vds.max()):
        raise ModelError(f"{Path(path).name}: the sweep is not centred on the operating point")
    return {device: fit_polynomial(vgs, vds, -columns[name]) for device, name in zip(devices, currents)}


# build the nodal network

@dataclass
class Branch:
    name: str
    a: str
    b: str
    conductance: float
    capacitance: float
    stage: str
    temperature: float = None


@dataclass
class Device:
    """A transistor as a polynomial drain current and a capacitance matrix in (vgs, vds)."""
    name: str
    drain: str
    gate: str
    source: str
    polynomial: Polynomial
    capacitance: np.ndarray
    noise: float
    stage: str

    def admittance(self, omega):
        """Common-source y-parameters [[y11, y12], [y21, y22]] at omega."""
        conductance = np.array([[0.0, 0.0], [self.polynomial.gm, self.polynomial.gds]])
        return conductance + 1j * omega * self.capacitance


@dataclass
class Network:
    nodes: list
    output: tuple = ("outp", "outn")
    branches: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    source: tuple = None

    def __post_init__(self):
        self.index = {node: number for number, node in enumerate(self.nodes)}

    def branch(self, name, a, b, conductance=0.0, capacitance=0.0, stage="", temperature=None):
        self.branches.append(Branch(name, a, b, conductance, capacitance, stage, temperature))

    def device(self, name, drain, gate, source, polynomial, capacitance=None, noise=0.0, stage=""):
        capacitance = np.zeros((2, 2)) if capacitance is None else np.asarray(capacitance, dtype=float)
        self.devices.append(Device(name, drain, gate, source, polynomial, capacitance, noise, stage))

    def drive(self, node, ohms=SOURCE_OHMS):
        """The EMF source, as a Norton current of EMF/R into node with R to ground."""
        self.source = (node, ohms)

    def position(self, node):
        return None if node == GROUND else self.index[node]

    def matrix(self, omega, with_source=True):
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)

        def stamp(row, column, value):
            if row is not None and column is not None:
                matrix[row, column] += value

        for branch in self.branches:
            a, b = self.position(branch.a), self.position(branch.b)
            y = branch.conductance + 1j * omega * branch.capacitance
            stamp(a, a, y)
            stamp(b, b, y)
            stamp(a, b, -y)
            stamp(b, a, -y)
        for device in self.devices:
            y = device.admittance(omega)
            terminals = [self.position(node) for node in (device.gate, device.drain, device.source)]
            full = np.array([[y[0, 0], y[0, 1], -y[0, 0] - y[0, 1]],
                             [y[1, 0], y[1, 1], -y[1, 0] - y[1, 1]],
                             [-y[0, 0] - y[1, 0], -y[0, 1] - y[1, 1], y.sum()]])
            for row, node_row in enumerate(terminals):
                for column, node_column in enumerate(terminals):
                    stamp(node_row, node_column, full[row, column])
        if with_source and self.source is not None:
            stamp(self.position(self.source[0]), self.position(self.source[0]), 1.0 / self.source[1])
        return matrix

    def solve(self, omega, injection, with_source=True):
        return np.linalg.solve(self.matrix(omega, with_source), injection)

    def excitation(self, emf=1.0):
        injection = np.zeros(len(self.nodes), dtype=complex)
        injection[self.index[self.source[0]]] = emf / self.source[1]
        return injection

    def voltage(self, voltages, node):
        return 0.0 if node == GROUND else voltages[self.index[node]]

    def differential(self, voltages):
        return self.voltage(voltages, self.output[0]) - self.voltage(voltages, self.output[1])

    def controls(self, device, voltages):
        source = self.voltage(voltages, device.source)
        return (self.voltage(voltages, device.gate) - source, self.voltage(voltages, device.drain) - source)

    def inject(self, injection, device, current):
        """Move a nonlinear drain current to the right-hand side: it leaves the drain node, enters the source."""
        drain, source = self.position(device.drain), self.position(device.source)
        if drain is not None:
            injection[drain] -= current
        if source is not None:
            injection[source] += current


# solve the Volterra kernels by the method of nonlinear currents

def gain(network, freq):
    """Differential output per volt of EMF."""
    return network.differential(network.solve(2 * np.pi * freq, network.excitation()))


def second_order(network, first_a, first_b, omega, nonlinear):
    injection = np.zeros(len(network.nodes), dtype=complex)
    for device in network.devices:
        if device.name in nonlinear:
            current = device.polynomial.quadratic(network.controls(device, first_a), network.controls(device, first_b))
            network.inject(injection, device, current)
    return network.solve(omega, injection)


def third_order(network, first, second, omega, nonlinear):
    """H3(wa, wb, wc) from the first-order responses at wa, wb, wc and the second-order ones at wb+wc, wa+wc, wa+wb."""
    injection = np.zeros(len(network.nodes), dtype=complex)
    for device in network.devices:
        if device.name not in nonlinear:
            continue
        u = [network.controls(device, voltages) for voltages in first]
        s = [network.controls(device, voltages) for voltages in second]
        polynomial = device.polynomial
        current = polynomial.cubic(*u) + 2.0 / 3.0 * (polynomial.quadratic(u[0], s[0]) + polynomial.quadratic(u[1], s[1])
                                                       + polynomial.quadratic(u[2], s[2]))
        network.inject(injection, device, current)
    return network.solve(omega, injection)


def intermodulation(network, tones, nonlinear=None):
    """First-order gain at each tone and the third-order kernel at 2f1-f2 and 2f2-f1 (differential, per volt of EMF).

    A tone of EMF amplitude A gives A H1 at its own frequency and 3/4 A^3 H3 at each IM3 product.
    """
    nonlinear = {device.name for device in network.devices} if nonlinear is None else set(nonlinear)
    low, high = (2 * np.pi * freq for freq in tones)
    first = {omega: network.solve(omega, network.excitation()) for omega in (low, high)}
    products = []
    for main, other in ((low, high), (high, low)):
        conjugate = np.conj(first[other])
        double = second_order(network, first[main], first[main], 2 * main, nonlinear)
        difference = second_order(network, first[main], conjugate, main - other, nonlinear)
        third = third_order(network, (first[main], first[main], conjugate), (difference, difference, double),
                            2 * main - other, nonlinear)
        products.append(network.differential(third))
    fundamentals = [network.differential(first[omega]) for omega in (low, high)]
    return fundamentals, products


def iip3_dbm(fundamentals, products):
    """Input intercept in dBm available from the source, averaged over both tones and both products."""
    fundamental = np.mean(np.abs(fundamentals))
    product = np.mean(np.abs(products))
    if product == 0.0:
        return math.inf
    return available_dbm(math.sqrt(4.0 / 3.0 * fundamental / product))


# compute the noise figure

def noise_contributions(network, freq):
    """Output noise power density of every source, by the adjoint network, in V^2/Hz."""
    omega = 2 * np.pi * freq
    selector = np.zeros(len(network.nodes), dtype=complex)
    for node, sign in zip(network.output, (1.0, -1.0)):
        if node != GROUND:
            selector[network.index[node]] = sign
    transfer = np.linalg.solve(network.matrix(omega).T, selector)

    def across(a, b):
        return network.voltage(transfer, a) - network.voltage(transfer, b)

    node, ohms = network.source
    contributions = {"source": 4 * BOLTZMANN * T0_KELVIN / ohms * abs(network.voltage(transfer, node)) ** 2}
    for branch in network.branches:
        if branch.temperature is not None and branch.conductance > 0.0:
            density = 4 * BOLTZMANN * branch.temperature * branch.conductance
            contributions[branch.name] = density * abs(across(branch.a, branch.b)) ** 2
    for device in network.devices:
        contributions[device.name] = device.noise * abs(across(device.drain, device.source)) ** 2
    return contributions


def noise_figure_db(contributions):
    return db10(sum(contributions.values()) / contributions["source"])


# read the two-port

def s_parameters(network, freq):
    """S of the two-port from the source node to the differential output, ports of 50 and 100 ohm."""
    omega = 2 * np.pi * freq
    node = network.source[0]
    currents = np.zeros((len(network.nodes), 2), dtype=complex)
    currents[network.index[node], 0] = 1.0
    for output, sign in zip(network.output, (1.0, -1.0)):
        if output != GROUND:
            currents[network.index[output], 1] = sign
    voltages = np.linalg.solve(network.matrix(omega, with_source=False), currents)
    z = np.array([[voltages[network.index[node], column] for column in range(2)],
                  [network.differential(voltages[:, column]) for column in range(2)]])
    return skrf.network.z2s(z[np.newaxis], z0=np.array(PORT_OHMS))[0]


def kelvin(celsius):
    return celsius + CELSIUS_ZERO


def stage_gain_db(network, freq, numerator, denominator):
    """Voltage gain between two node pairs, each a node or (node, node) for a difference."""
    voltages = network.solve(2 * np.pi * freq, network.excitation())

    def level(nodes):
        if isinstance(nodes, tuple):
            return network.voltage(voltages, nodes[0]) - network.voltage(voltages, nodes[1])
        return network.voltage(voltages, nodes)

    return db20(level(numerator) / level(denominator))
