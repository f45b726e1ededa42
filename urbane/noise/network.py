"""Small-signal noise of a linear network by nodal analysis at each frequency."""

import numpy as np
from scipy.constants import k as BOLTZMANN

GROUND = "0"


class Network:
    """Resistors, capacitors, transconductances and noisy voltage sources between named nodes."""

    def __init__(self, temperature=300.15):
        if not temperature > 0:
            raise ValueError(f"temperature {temperature!r} K must be positive")
        self.temperature = temperature
        self.nodes = {}
        self.resistors = []
        self.capacitors = []
        self.transconductances = []
        self.sources = []

    def node(self, name):
        if name == GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def resistor(self, name, a, b, value, noisy=True):
        self.check(name, value)
        self.resistors.append((name, self.node(a), self.node(b), value, noisy))

    def capacitor(self, name, a, b, value):
        self.check(name, value)
        self.capacitors.append((name, self.node(a), self.node(b), value))

    def transconductance(self, name, into, plus, minus, value):
        """Injects value * (V(plus) - V(minus)) into node `into` from ground."""
        self.check(name, value)
        self.transconductances.append((name, self.node(into), self.node(plus), self.node(minus), value))

    def source(self, name, plus, minus, density):
        """A zero-valued voltage source whose noise density is density(frequency) in V^2/Hz."""
        self.sources.append((name, self.node(plus), self.node(minus), density))

    def check(self, name, value):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: value {value!r} must be positive")

    def matrix(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if frequency.ndim != 1 or not np.all(frequency > 0):
            raise ValueError("frequencies must be a list of positive values")
        nodes, branches = len(self.nodes), len(self.sources)
        size = nodes + branches
        s = 2j * np.pi * frequency
        y = np.zeros((len(frequency), size, size), dtype=complex)

        def stamp(a, b, admittance):
            if a is not None:
                y[:, a, a] += admittance
            if b is not None:
                y[:, b, b] += admittance
            if a is not None and b is not None:
                y[:, a, b] -= admittance
                y[:, b, a] -= admittance

        for _, a, b, value, _ in self.resistors:
            stamp(a, b, 1.0 / value)
        for _, a, b, value in self.capacitors:
            stamp(a, b, s * value)
        for _, into, plus, minus, value in self.transconductances:
            if into is None:
                continue
            if plus is not None:
                y[:, into, plus] -= value
            if minus is not None:
                y[:, into, minus] += value
        for index, (_, plus, minus, _) in enumerate(self.sources):
            row = nodes + index
            if plus is not None:
                y[:, plus, row] += 1
                y[:, row, plus] += 1
            if minus is not None:
                y[:, minus, row] -= 1
                y[:, row, minus] -= 1
        return y

    def densities(self, frequency, output):
        """Each noise generator's density at the output (a node, or a pair of nodes), V^2/Hz."""
        return {name: density * np.abs(response) ** 2
                for name, (response, density) in self.responses(frequency, output).items()}

    def responses(self, frequency, output):
        """Each generator's complex response at the output per volt (source) or per ampere (resistor),
        with the generator's own density."""
        if isinstance(output, str):
            output = (output, GROUND)
        for name in output:
            if name != GROUND and name not in self.nodes:
                raise ValueError(f"no node {name!r} in the network")
        frequency = np.asarray(frequency, dtype=float)
        y = self.matrix(frequency)
        size = y.shape[1]
        nodes = len(self.nodes)

        # one excitation per generator: a unit source voltage, or a unit current across a resistor
        generators, columns = [], []
        for index, (name, _, _, density) in enumerate(self.sources):
            column = np.zeros(size)
            column[nodes + index] = 1.0
            generators.append((name, density(frequency)))
            columns.append(column)
        for name, a, b, value, noisy in self.resistors:
            if not noisy:
                continue
            column = np.zeros(size)
            if a is not None:
                column[a] = 1.0
            if b is not None:
                column[b] = -1.0
            generators.append((name, np.full(frequency.shape, 4 * BOLTZMANN * self.temperature / value)))
            columns.append(column)
        if not generators:
            raise ValueError("the network has no noise generator")

        excitation = np.broadcast_to(np.array(columns).T, (len(frequency), size, len(columns)))
        try:
            solution = np.linalg.solve(y, excitation)
        except np.linalg.LinAlgError:
            raise ValueError("the network is singular: a node has no path to ground at some frequency") from None
        plus, minus = (None if name == GROUND else self.nodes[name] for name in output)
        response = (solution[:, plus, :] if plus is not None else 0) - (solution[:, minus, :] if minus is not None else 0)
        return {name: (response[:, index], density) for index, (name, density) in enumerate(generators)}


def column(parameters):
    """The small-signal network of the paper's section 5 (its Fig. 7) with the given parameters.

    The source follower drives the column bus, S1 joins the bus to C_in's input plate (node b1),
    the OTA's inverting input is node c, and its output has infinite resistance, as the paper assumes.
    """
    network = Network(parameters.temperature)
    network.source("pixel_flicker", "gate", "follower", parameters.pixel_flicker_density)
    network.source("pixel_thermal", "follower", GROUND, parameters.pixel_thermal_density)
    network.transconductance("gm_sf", "bus", "gate", "bus", parameters.gm_sf)
    network.capacitor("cb", "bus", GROUND, parameters.cb)
    network.resistor("s1", "bus", "b1", parameters.rs1)
    network.capacitor("cin", "b1", "c", parameters.cin)
    network.capacitor("cf", "c", "out", parameters.cf)
    network.capacitor("cl", "out", GROUND, parameters.cl)
    network.source("ota", "plus", GROUND, parameters.ota_density)
    network.transconductance("gm_ota", "out", "plus", "c", parameters.gm_ota)
    return network


OUTPUTS = {"b1": ("b1", GROUND), "across_cin": ("b1", "c")}


def column_densities(parameters, frequency, output):
    if output not in OUTPUTS:
        raise ValueError(f"unknown output {output!r}; the outputs are {', '.join(OUTPUTS)}")
    return column(parameters).densities(frequency, OUTPUTS[output])
