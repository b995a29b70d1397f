"""The error and noise model of the shelf-ladder filter.

The filter is seven OTRAs joined by MOS-C pairs and capacitors. With i_p and
i_n the currents that enter an OTRA's inputs, each OTRA obeys

    v_out = Z(s) (i_p - M(s) i_n)           Z(s) = Rm0 / ((1 + s Rm0 Cp) (1 + s / wp))
                                            M(s) = (1 + e) (1 + s tau_m)
    v_p   = Zin(s) i_p + e_p                Zin(s) = Rin + s Lin
    v_n   = Zin(s) i_n + e_n

M(s) is the n path's gain over the p path's: its match e and its lead tau_m
act on the pairs' common current, kappa G times the signal, which enters
both inputs. Each input node gathers the currents of the pair devices and capacitors
on it, with the pair device a between the signal node s and p, b between s
and n:

    i_p = sum Ga (v_s - v_p) + sum s C (v_x - v_p) + i_np        (and so for n)

A pair at gate voltages ga and gb carries G = Ga - Gb into its difference
and kappa G = Ga + Gb as common current, so Ga = G (kappa + 1) / 2 and
Gb = G (kappa - 1) / 2.

With Z infinite and Zin zero these reduce to the wave equations of the
three sections, with tau = C / G:

    c1:  y1 = (vin + b12) / (1 + s tau1)    b21 = y1 - b12
    l2:  x2 = (b21 - b13) / (1 + s tau2)    b12 = b21 - x2    b22 = b13 + x2
    c3:  y3 = b22 / (1 + s tau3)            b13 = y3 - b22

whose y3 / vin is the third-order Butterworth response when tau1 = tau3 =
1 / (2 w0) and tau2 = 1 / w0.

Noise: each pair device is a triode channel at Vds = 0, 4 k T G; each OTRA
input has a current density i_n and a voltage density e_n, all uncorrelated.
Distortion: each pair device's current against its signal voltage is a
polynomial; its harmonics enter the input nodes as currents, and the linear
network carries them to the output (one pass, valid while the residue is
small).
"""

from dataclasses import dataclass, field, replace
from math import comb

import numpy as np

from . import measure

K_BOLTZMANN = 1.380649e-23


class ModelError(measure.MeasurementError):
    """A model cannot be built or solved from the parameters given."""


# Elements

@dataclass(frozen=True)
class Density:
    """A noise density against frequency, interpolated on log axes."""
    frequency: tuple
    values: tuple

    def __call__(self, frequency):
        floor = 1e-30
        return float(np.exp(np.interp(np.log(frequency), np.log(self.frequency),
                                      np.log(np.maximum(self.values, floor)))))


@dataclass(frozen=True)
class Otra:
    """One OTRA's small-signal parameters, as fitted from its block simulation."""
    rm0: float = np.inf            # DC transresistance, the OTRA's own with its load outside, ohm
    cp: float = 0.0                # transresistance capacitance, F
    pole_hz: float = np.inf        # second pole of Z(s), Hz
    mismatch: float = 0.0          # e: the n path's gain over the p path's at low frequency, less one
    mismatch_lead: float = 0.0     # tau_m: the n path's lead over the p path's, s
    rin: float = 0.0               # input resistance, ohm
    lin: float = 0.0               # input inductance, H
    rout: float = 0.0              # output resistance at low frequency, ohm
    rout_hf: float = 0.0           # output resistance once the Miller capacitor has split the poles, ohm
    inputs_follow_common: float = 0.0   # each input's open-circuit voltage per volt on the vcm pin
    current_noise: object = 0.0    # A/rtHz at each input: a number or a Density
    voltage_noise: object = 0.0    # V/rtHz at each input: a number or a Density

    def admittance(self, s):
        """1 / Z(s): the current difference that holds one volt at the output."""
        pole = 1.0 if np.isinf(self.pole_hz) else 1.0 + s / (2 * np.pi * self.pole_hz)
        return (1.0 / self.rm0 + s * self.cp) * pole

    def path_ratio(self, s):
        """M(s): the n path's gain over the p path's."""
        return (1.0 + self.mismatch) * (1.0 + s * self.mismatch_lead)

    def input_impedance(self, s):
        return self.rin + s * self.lin

    def output_impedance(self, s):
        """Zoo(s): falls from Rout to Rout_hf at the dominant pole, 1 / (Rm0 Cp)."""
        dominant = 0.0 if np.isinf(self.rm0) else s * self.rm0 * self.cp
        return self.rout_hf + (self.rout - self.rout_hf) / (1.0 + dominant)

    def ports(self, s):
        """The three-port: Y = 1 / Z, M, the 2 x 2 input matrix, and the output's own and reverse terms.

        Returned as (Y, M, inputs, Zoo, Zpo, Zno, H), with v_o = Z (i_p - M i_n) + Zoo i_o + H_o v_cm
        and v_p = Zpp i_p + Zpn i_n + Zpo i_o + H_p v_cm; H holds (H_p, H_n, H_o).
        """
        zin = self.input_impedance(s)
        follow = self.inputs_follow_common
        return (self.admittance(s), self.path_ratio(s), np.array([[zin, 0.0], [0.0, zin]], dtype=complex),
                self.output_impedance(s), 0.0, 0.0, np.array([follow, follow, 0.0], dtype=complex))


@dataclass(frozen=True)
class MeasuredOtra(Otra):
    """An OTRA given by its block's measured three-port, interpolated on a log axis.

    matrix holds, at each frequency, the 3 x 3 Z that gives the voltages of
    p, n and the output from the currents into them. The fitted parameters
    stay beside it for the error budget.
    """
    frequency: tuple = ()
    matrix: tuple = ()             # 3 x 3 Z of (p, n, out) at each frequency
    common: tuple = ()             # open-circuit voltage of (p, n, out) per volt on the vcm pin

    def _at(self, values, s):
        f = abs(s) / (2 * np.pi)
        axis = np.log(self.frequency)
        if not self.frequency[0] <= f <= self.frequency[-1]:
            raise ModelError(f"{f:g} Hz lies outside the OTRA's measured band")
        values = np.asarray(values)
        return np.interp(np.log(f), axis, np.real(values)) + 1j * np.interp(np.log(f), axis, np.imag(values))

    def ports(self, s):
        z = np.asarray(self.matrix)
        at = np.array([[self._at(z[:, row, column], s) for column in range(3)] for row in range(3)])
        common = np.asarray(self.common)
        follow = np.array([self._at(common[:, row], s) for row in range(3)])
        return (1.0 / at[2, 0], -at[2, 1] / at[2, 0], at[:2, :2], at[2, 2], at[0, 2], at[1, 2], follow)


@dataclass(frozen=True)
class Idealized:
    """An OTRA with some of its imperfections taken away, for the error budget.

    drop holds any of: "transresistance" (Z infinite), "ratio" (M = 1),
    "inputs" (the inputs held at zero impedance), "output" (Zoo = 0),
    "common" (no response to vcm).
    """
    otra: object
    drop: frozenset

    @property
    def current_noise(self):
        return self.otra.current_noise

    @property
    def voltage_noise(self):
        return self.otra.voltage_noise

    def ports(self, s):
        y, ratio, inputs, zoo, zpo, zno, follow = self.otra.ports(s)
        if "transresistance" in self.drop:
            y = 0.0
        if "ratio" in self.drop:
            ratio = 1.0
        if "inputs" in self.drop:
            inputs, zpo, zno = np.zeros((2, 2), dtype=complex), 0.0, 0.0
        if "output" in self.drop:
            zoo = 0.0
        if "common" in self.drop:
            follow = np.zeros(3, dtype=complex)
        return y, ratio, inputs, zoo, zpo, zno, follow


@dataclass(frozen=True)
class Pair:
    """One MOS-C pair at its gate voltages: conductance, common share and node capacitances."""
    g: float                       # Ga - Gb, S
    kappa: float                   # (Ga + Gb) / (Ga - Gb)
    c_signal: float = 0.0          # capacitance at s to the gate lines, F
    c_a: float = 0.0               # capacitance at the a device's input end to the gate lines, F
    c_b: float = 0.0               # capacitance at the b device's input end to the gate lines, F
    body_signal: float = 0.0       # capacitance at s to the body, which sits on vcm, F
    body_a: float = 0.0
    body_b: float = 0.0
    # each device's current from s into its input end against the signal
    # voltage, as polynomial coefficients from the linear term up (A/V, A/V^2, ...)
    curve_a: tuple = ()
    curve_b: tuple = ()

    @property
    def ga(self):
        return self.g * (self.kappa + 1.0) / 2.0

    @property
    def gb(self):
        return self.g * (self.kappa - 1.0) / 2.0


@dataclass(frozen=True)
class PairSite:
    """Where one pair sits: its signal node and the input nodes of its a and b devices."""
    name: str
    signal: str
    a: str
    b: str


@dataclass(frozen=True)
class OtraSite:
    name: str
    plus: str
    minus: str
    out: str


@dataclass
class Filter:
    """The filter's network: its OTRAs, pairs and capacitors at one corner and code."""
    otras: dict                    # name: (OtraSite, Otra)
    pairs: list                    # [(PairSite, Pair)]
    capacitors: dict = field(default_factory=dict)   # (node, node or "0"): F
    source: str = "vin"
    output: str = "y3"
    temperature_c: float = 27.0
    # the bench feeds vcm through this resistance; zero holds vcm at AC ground
    common_resistance: float = 0.0

    def with_pairs(self, **changes):
        return replace(self, pairs=[(site, replace(pair, **changes)) for site, pair in self.pairs])

    def idealized(self, *drop):
        """A copy whose OTRAs lose the named imperfections (see Idealized)."""
        return replace(self, otras={name: (site, Idealized(otra, frozenset(drop)))
                                    for name, (site, otra) in self.otras.items()})

    def parametric(self):
        """A copy whose OTRAs are their fitted equations alone."""
        fields = list(Otra.__dataclass_fields__)
        return replace(self, otras={name: (site, Otra(**{key: getattr(otra, key) for key in fields}))
                                    for name, (site, otra) in self.otras.items()})

    def with_capacitors(self, capacitors):
        return replace(self, capacitors=dict(capacitors))

    @property
    def nodes(self):
        """The OTRAs' input nodes."""
        names = []
        for site, _ in self.otras.values():
            names += [site.plus, site.minus]
        return names

    @property
    def outputs(self):
        return [site.out for site, _ in self.otras.values()]


# The linear network

class Network:
    """The filter's nodal equations at one complex frequency s.

    Unknowns: every input and output node's voltage, and each OTRA's three
    port currents (into p, into n, and into its output from the node). Rows:
    each node's current law, then each OTRA's three port equations. The
    source node is 1 V.
    """

    def __init__(self, circuit, s):
        self.circuit = circuit
        self.s = s
        nodes = circuit.nodes + circuit.outputs
        if circuit.common_resistance > 0:
            nodes.append("vcm")
        if len(set(nodes)) != len(nodes):
            raise ModelError("two OTRA ports share a node")
        self.index = {}
        for node in nodes:
            self.index[node] = len(self.index)
        for name in circuit.otras:
            for port in ("ip", "in", "io"):
                self.index[(port, name)] = len(self.index)
        size = len(self.index)
        self.matrix = np.zeros((size, size), dtype=complex)
        self.stamp()

    def known(self, node):
        """True for nodes at a fixed voltage: ground, the source, and vcm when it is held."""
        return node in ("0", self.circuit.source) or (node == "vcm" and self.circuit.common_resistance <= 0)

    def admittance(self, first, second, y):
        """An admittance between two nodes."""
        for here, there in ((first, second), (second, first)):
            if self.known(here):
                continue
            if here not in self.index:
                raise ModelError(f"node {here} is neither an OTRA port, the source nor ground")
            row = self.index[here]
            # current into 'here' is y (v_there - v_here)
            self.matrix[row, row] -= y
            if not self.known(there):
                if there not in self.index:
                    raise ModelError(f"node {there} is neither an OTRA port, the source nor ground")
                self.matrix[row, self.index[there]] += y

    def stamp(self):
        s = self.s
        if self.circuit.common_resistance > 0:
            self.admittance("vcm", "0", 1.0 / self.circuit.common_resistance)
        for site, pair in self.circuit.pairs:
            self.admittance(site.signal, site.a, pair.ga)
            self.admittance(site.signal, site.b, pair.gb)
            self.admittance(site.signal, "0", s * pair.c_signal)
            self.admittance(site.a, "0", s * pair.c_a)
            self.admittance(site.b, "0", s * pair.c_b)
            self.admittance(site.signal, "vcm", s * pair.body_signal)
            self.admittance(site.a, "vcm", s * pair.body_a)
            self.admittance(site.b, "vcm", s * pair.body_b)
        for (first, second), capacitance in self.circuit.capacitors.items():
            self.admittance(first, second, s * capacitance)
        for name, (site, otra) in self.circuit.otras.items():
            ip, in_, io = (self.index[(port, name)] for port in ("ip", "in", "io"))
            plus, minus, out = self.index[site.plus], self.index[site.minus], self.index[site.out]
            # the port currents leave their nodes
            self.matrix[plus, ip] -= 1.0
            self.matrix[minus, in_] -= 1.0
            self.matrix[out, io] -= 1.0
            y, ratio, inputs, zoo, zpo, zno, follow = otra.ports(s)
            # v_p - Zpp i_p - Zpn i_n - Zpo i_o - H_p v_cm = e_p, and so for n
            self.matrix[ip, plus] = 1.0
            self.matrix[ip, [ip, in_, io]] = -inputs[0, 0], -inputs[0, 1], -zpo
            self.matrix[in_, minus] = 1.0
            self.matrix[in_, [ip, in_, io]] = -inputs[1, 0], -inputs[1, 1], -zno
            # v_o = Z (i_p - M i_n) + Zoo i_o + H_o v_cm, written over Z so that an
            # ideal OTRA (Y = 0) holds i_p = M i_n
            self.matrix[io, ip] = 1.0
            self.matrix[io, in_] = -ratio
            self.matrix[io, io] = y * zoo
            self.matrix[io, out] = -y
            if "vcm" in self.index:
                common = self.index["vcm"]
                self.matrix[ip, common] -= follow[0]
                self.matrix[in_, common] -= follow[1]
                self.matrix[io, common] += y * follow[2]

    def source_vector(self):
        """Right-hand side for 1 V at the source node."""
        vector = np.zeros(len(self.index), dtype=complex)
        for site, pair in self.circuit.pairs:
            if site.signal == self.circuit.source:
                vector[self.index[site.a]] -= pair.ga
                vector[self.index[site.b]] -= pair.gb
        for (first, second), capacitance in self.circuit.capacitors.items():
            for here, there in ((first, second), (second, first)):
                if there == self.circuit.source and not self.known(here):
                    vector[self.index[here]] -= self.s * capacitance
        return vector

    def solve(self, vector):
        try:
            return np.linalg.solve(self.matrix, vector)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the nodal equations are singular at s = {self.s:g}") from error

    def transfer_to_output(self):
        """Transfer from a unit excitation at every row to the output: the adjoint solution."""
        selector = np.zeros(len(self.index), dtype=complex)
        selector[self.index[self.circuit.output]] = 1.0
        try:
            return np.linalg.solve(self.matrix.T, selector)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the nodal equations are singular at s = {self.s:g}") from error


def response(circuit, frequency):
    """Output over source voltage at each frequency."""
    values = []
    for f in np.atleast_1d(frequency):
        network = Network(circuit, 2j * np.pi * f)
        solution = network.solve(network.source_vector())
        values.append(solution[network.index[circuit.output]])
    return np.array(values)


def corner_hz(circuit, reference_hz=1e5, low_hz=1e5, high_hz=4e7, drop_db=3.0103):
    """The first frequency above the reference where the gain has fallen by drop_db."""
    reference = abs(response(circuit, [reference_hz])[0])
    level = 10 ** (-drop_db / 20) * reference
    grid = np.geomspace(low_hz, high_hz, 400)
    gains = np.abs(response(circuit, grid))
    below = np.nonzero((grid > reference_hz) & (gains <= level))[0]
    if len(below) == 0:
        raise ModelError(f"the model's gain never falls {drop_db:g} dB below its value at {reference_hz:g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    # bisect on a log axis
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(response(circuit, [middle])[0]) <= level:
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high))


# Noise

def density(value, frequency):
    return value(frequency) if callable(value) else value


def noise_sources(circuit, network, frequency):
    """(source name, row, density^2 in A^2/Hz or V^2/Hz) of every noise source at one frequency."""
    kt4 = 4 * K_BOLTZMANN * (circuit.temperature_c + 273.15)
    sources = []
    for site, pair in circuit.pairs:
        # a triode channel at Vds = 0 has the thermal noise of its conductance;
        # the signal node is driven, so only the input end's current counts
        sources.append((f"pair {site.name}", network.index[site.a], kt4 * pair.ga))
        sources.append((f"pair {site.name}", network.index[site.b], kt4 * pair.gb))
    if "vcm" in network.index:
        sources.append(("common source", network.index["vcm"], kt4 / circuit.common_resistance))
    for name, (site, otra) in circuit.otras.items():
        current = density(otra.current_noise, frequency) ** 2
        voltage = density(otra.voltage_noise, frequency) ** 2
        for node, port in ((site.plus, "ip"), (site.minus, "in")):
            sources.append((f"otra {name} current", network.index[node], current))
            # e in the port equation v - Zin i = e
            sources.append((f"otra {name} voltage", network.index[(port, name)], voltage))
    return sources


def output_noise(circuit, frequency):
    """Output noise density squared (V^2/Hz) by source name, at each frequency."""
    shares = {}
    frequency = np.atleast_1d(frequency)
    for k, f in enumerate(frequency):
        network = Network(circuit, 2j * np.pi * f)
        adjoint = network.transfer_to_output()
        for name, row, power in noise_sources(circuit, network, f):
            # a current source at a node enters its KCL row with a minus sign;
            # the magnitude is all that noise needs
            shares.setdefault(name, np.zeros(len(frequency)))[k] += abs(adjoint[row]) ** 2 * power
    return shares


# Distortion residue from the pairs' curves

def harmonic_currents(coefficients, amplitude, phase, order):
    """Complex amplitude of harmonic 'order' of a polynomial current driven by a cosine."""
    total = 0.0
    for power, coefficient in enumerate(coefficients, start=1):
        if power < order or (power - order) % 2:
            continue
        # cos^n contains cos(k x) with weight C(n, (n - k) / 2) / 2^(n - 1)
        weight = comb(power, (power - order) // 2) / 2 ** (power - 1)
        total += coefficient * amplitude ** power * weight
    return total * np.exp(1j * order * phase)


def thd_dbc(circuit, output_peak, frequency=1e6, harmonics=5):
    """THD of the output for a sine whose output peak is output_peak, from the pairs' curves."""
    network = Network(circuit, 2j * np.pi * frequency)
    solution = network.solve(network.source_vector())
    gain = solution[network.index[circuit.output]]
    drive = output_peak / abs(gain)

    def voltage(node):
        if node == circuit.source:
            return drive
        if network.known(node):
            return 0.0
        return drive * solution[network.index[node]]

    power = 0.0
    for order in range(2, harmonics + 1):
        harmonic = Network(circuit, 2j * np.pi * order * frequency)
        adjoint = harmonic.transfer_to_output()
        total = 0.0
        for site, pair in circuit.pairs:
            signal = voltage(site.signal)
            for node, curve in ((site.a, pair.curve_a), (site.b, pair.curve_b)):
                # the device current flows from s into the input node: a current
                # into the node enters its KCL row with a minus sign
                current = harmonic_currents(curve, abs(signal), np.angle(signal), order)
                total += -adjoint[harmonic.index[node]] * current
        power += abs(total) ** 2
    return float(10 * np.log10(power) - 20 * np.log10(output_peak)) if power > 0 else -np.inf
