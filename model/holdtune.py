"""Behavioural model of holdtune: one side of the pseudo-differential circuit as its nodal equations.

The signal meets each side in differential mode, and the supply reaches both sides alike, in
common mode. In each mode one side is five nodes (input, gate, source, mid and out, with the
cascode gate a sixth in common mode) joined by the core's fitted small-signal elements and by
the parts around it: the source with its gate coil, the pad, the gate feed, the source coil,
and the tank of coil, bank, mixer input and detector.
"""

from dataclasses import dataclass

import numpy as np
from scipy import constants
from scipy.interpolate import PchipInterpolator

TONE_HZ = 2.4e9
SOURCE_OHM = 50.0
BOLTZMANN = constants.k
T0 = 290.0

# search timing: three 10 ns cycles a code, the comparator firing half a cycle after the new hold
CODE_TIME = 30e-9
COMPARE_DELAY = 15e-9

NODES = {"differential": ("input", "gate", "source", "mid", "out"),
         "common": ("input", "gate", "source", "mid", "out", "cascode")}
PORTS = {mode: tuple(node for node in nodes if node != "mid") for mode, nodes in NODES.items()}

# core elements of one side, by the nodes that they join (None is ground)
CAPACITORS = {
    "block": ("input", "gate"),
    "input": ("input", None),
    "gate": ("gate", None),
    "gate_source": ("gate", "source"),
    "gate_mid": ("gate", "mid"),
    "gate_out": ("gate", "out"),
    "source": ("source", None),
    "source_mid": ("source", "mid"),
    "source_out": ("source", "out"),
    "mid": ("mid", None),
    "mid_out": ("mid", "out"),
    "out": ("out", None),
}
COMMON_CAPACITORS = {
    "cascode": ("cascode", None),
    "cascode_gate": ("cascode", "gate"),
    "cascode_source": ("cascode", "source"),
    "cascode_mid": ("cascode", "mid"),
    "cascode_out": ("cascode", "out"),
}
CONDUCTANCES = {
    "input_output": ("mid", "source"),
    "cascode_output": ("out", "mid"),
}
# a current (g + jwc) v_control flowing from the first node to the second
TRANSCONDUCTORS = {
    "input_gm": ("mid", "source", "gate"),
    "input_source": ("mid", "source", "source"),
    "cascode_mid": ("out", "mid", "mid"),
}
COMMON_TRANSCONDUCTORS = {
    "cascode_gm": ("out", "mid", "cascode"),
}


def elements(mode):
    capacitors = dict(CAPACITORS)
    transconductors = dict(TRANSCONDUCTORS)
    if mode == "common":
        capacitors.update(COMMON_CAPACITORS)
        transconductors.update(COMMON_TRANSCONDUCTORS)
    return capacitors, dict(CONDUCTANCES), transconductors


def gain_from_side(ratio):
    """Differential output over the unbalanced source's available voltage, from one side's v_out / E_side."""
    return 20 * np.log10(2 * np.sqrt(2) * np.abs(ratio))


def series_admittance(frequency, inductance, resistance):
    return 1 / (resistance + 2j * np.pi * np.asarray(frequency) * inductance)


class Network:
    """Nodal admittance matrix of one side over frequency, built element by element."""

    def __init__(self, frequency, nodes):
        self.frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        self.omega = 2 * np.pi * self.frequency
        self.index = {node: position for position, node in enumerate(nodes)}
        size = len(nodes)
        self.matrix = np.zeros((self.frequency.size, size, size), dtype=complex)
        self.injection = np.zeros((self.frequency.size, size), dtype=complex)

    def admittance(self, first, second, value):
        """A two-terminal admittance, second None for ground."""
        a = self.index[first]
        self.matrix[:, a, a] += value
        if second is not None:
            b = self.index[second]
            self.matrix[:, b, b] += value
            self.matrix[:, a, b] -= value
            self.matrix[:, b, a] -= value

    def transconductor(self, source, sink, control, value):
        """A current value * v_control leaving node source and entering node sink."""
        k = self.index[control]
        self.matrix[:, self.index[source], k] += value
        self.matrix[:, self.index[sink], k] -= value

    def inject(self, node, current):
        self.injection[:, self.index[node]] += current

    def solve(self):
        return np.linalg.solve(self.matrix, self.injection[..., None])[..., 0]

    def impedances(self):
        return np.linalg.inv(self.matrix)


@dataclass
class Core:
    """Small-signal equivalent of one side of the drawn core in one mode, with its channel noise."""
    mode: str
    capacitance: dict
    conductance: dict
    transconductance: dict        # name: g + jwc as (g, c)
    drain_noise: np.ndarray = 0.0     # A^2/Hz of the input device's channel, between mid and source
    gate_noise: np.ndarray = 0.0      # A^2/Hz induced on its gate, between gate and source
    correlation: np.ndarray = 0j      # <i_gate i_drain*>

    def stamp(self, network):
        capacitors, conductances, transconductors = elements(self.mode)
        for name, (first, second) in capacitors.items():
            network.admittance(first, second, 1j * network.omega * self.capacitance[name])
        for name, (first, second) in conductances.items():
            network.admittance(first, second, self.conductance[name])
        for name, (source, sink, control) in transconductors.items():
            gain, capacitance = self.transconductance[name]
            network.transconductor(source, sink, control, gain + 1j * network.omega * capacitance)

    @classmethod
    def fit(cls, mode, frequency, runs):
        """Least-squares fit of every element to the port currents and the mid voltage.

        Each run drives one port with the others at zero and gives the voltage of every node
        (the mid node probed) and the current into each port. Kirchhoff's law at every node,
        the mid node with no current, is linear in the element values.
        """
        capacitors, conductances, transconductors = elements(mode)
        columns = ([("capacitance", name) for name in capacitors] + [("conductance", name) for name in conductances]
                   + [("transconductance", name, "g") for name in transconductors]
                   + [("transconductance", name, "c") for name in transconductors])
        nodes = NODES[mode]
        omega = 2 * np.pi * np.asarray(frequency)
        rows, targets = [], []
        for voltages, currents in runs:
            for node in nodes:
                row = np.zeros((omega.size, len(columns)), dtype=complex)
                for column, key in enumerate(columns):
                    row[:, column] = _partial(key, node, voltages, omega, mode)
                target = currents.get(node, np.zeros(omega.size, dtype=complex))
                scale = max(np.sqrt(np.mean(np.abs(currents[port]) ** 2)) for port in currents)
                rows.append(row / scale)
                targets.append(target / scale)
        matrix = np.concatenate(rows)
        target = np.concatenate(targets)
        matrix = np.concatenate([matrix.real, matrix.imag])
        target = np.concatenate([target.real, target.imag])
        norms = np.linalg.norm(matrix, axis=0)
        solution = np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms
        values = dict(zip(columns, solution))
        return cls(mode=mode,
                   capacitance={name: values[("capacitance", name)] for name in capacitors},
                   conductance={name: values[("conductance", name)] for name in conductances},
                   transconductance={name: (values[("transconductance", name, "g")],
                                            values[("transconductance", name, "c")]) for name in transconductors})

    def port_currents(self, frequency, voltages):
        """Currents into the ports for given port voltages, the mid node solved."""
        network = Network(frequency, NODES[self.mode])
        self.stamp(network)
        mid = network.index["mid"]
        drive = np.zeros((network.frequency.size, len(NODES[self.mode])), dtype=complex)
        for node, value in voltages.items():
            drive[:, network.index[node]] = value
        drive[:, mid] = -np.einsum("fk,fk->f", network.matrix[:, mid, :], drive) / network.matrix[:, mid, mid]
        currents = np.einsum("fjk,fk->fj", network.matrix, drive)
        return {node: currents[:, network.index[node]] for node in PORTS[self.mode]}, drive[:, mid]


def _partial(key, node, voltages, omega, mode):
    """Current leaving node per unit of one element's value."""
    zero = np.zeros(omega.size, dtype=complex)

    def voltage(name):
        return zero if name is None else voltages[name]

    capacitors, conductances, transconductors = elements(mode)
    kind, name = key[0], key[1]
    if kind in ("capacitance", "conductance"):
        first, second = (capacitors if kind == "capacitance" else conductances)[name]
        unit = 1j * omega if kind == "capacitance" else 1.0
        difference = voltage(first) - voltage(second)
        if node == first:
            return unit * difference
        if node == second:
            return -unit * difference
        return zero
    source, sink, control = transconductors[name]
    unit = 1.0 if key[2] == "g" else 1j * omega
    if node == source:
        return unit * voltage(control)
    if node == sink:
        return -unit * voltage(control)
    return zero


@dataclass
class Part:
    """A part between an output and vdd: its admittance about vdd and its share to ground."""
    admittance: complex
    to_ground: complex = 0j


@dataclass
class Parts:
    """Everything of one side but the core, in one mode, at the corner."""
    source_inductance: float      # gate coil
    source_resistance: float      # 50 ohm and the gate coil's loss
    pad: float                    # pad and esd capacitance on the input
    gate_wire: float              # wiring of the gate and cascode gate feeds
    gate_feed: complex            # bias network seen from the gate, at the tone
    gate_feed_supply: complex     # current into the gate from 1 V on vdd
    degeneration_inductance: float
    degeneration_resistance: float
    tank_inductance: float
    tank_resistance: float
    bank: np.ndarray              # (16,) admittance of each code about vdd at the tone
    bank_to_ground: np.ndarray    # (16,)
    mixer: Part
    detector: Part
    cascode_feed: complex = 0j    # bias network seen from the cascode gate, shared by the two sides
    cascode_feed_supply: complex = 0j

    def tank(self, frequency, code, shift=0.0):
        """Coil, bank and loads about vdd: y = 1/(R + jwL) + y_bank (f/f0)^n + y_mixer + y_detector.

        A shift scales the coil by 1/(1 + shift)^2 at the same Q, which moves the tank's frequency by
        1 + shift. The bank's capacitance is constant and its loss, a series resistance, grows as f^2.
        """
        frequency = np.asarray(frequency)
        scale = (1 + shift) ** 2
        coil = scale * series_admittance(frequency, self.tank_inductance, self.tank_resistance)
        ratio = frequency / TONE_HZ
        bank = self.bank[code].real * ratio ** 2 + 1j * self.bank[code].imag * ratio
        loads = ((self.mixer.admittance.real + 1j * self.mixer.admittance.imag * ratio)
                 + (self.detector.admittance.real + 1j * self.detector.admittance.imag * ratio))
        return coil + bank + loads

    def supply_current(self, code):
        """Current into the output from 1 V on vdd with the output held at ground: y - y_to_ground, each part."""
        coil = series_admittance(TONE_HZ, self.tank_inductance, self.tank_resistance)
        return (coil + self.bank[code] - self.bank_to_ground[code]
                + self.mixer.admittance - self.mixer.to_ground + self.detector.admittance - self.detector.to_ground)


@dataclass
class Detector:
    """Envelope level against the gain that sets the tone on the outputs, the decision threshold and the droop."""
    gain_db: np.ndarray
    level: np.ndarray
    threshold: float              # venv gap to win one decision from reset, branches and comparator included
    droop: float = 0.0            # fall of the best hold, V/s, in favour of a win

    def __post_init__(self):
        self.transfer = PchipInterpolator(self.gain_db, self.level, extrapolate=True)

    def levels(self, gains_db):
        return self.transfer(gains_db)

    def slope(self, gain_db):
        return self.transfer.derivative()(gain_db)


def max_hold(levels, threshold, droop=0.0):
    """Replay of the search: code 0 is kept, then a code wins if its level beats the held best by the threshold.

    The held best falls by droop * time from its sample to each comparison.
    """
    best = 0
    held = levels[0]
    for code in range(1, 16):
        age = (code - best) * CODE_TIME - COMPARE_DELAY
        if levels[code] - (held - droop * age) > threshold:
            best = code
            held = levels[code]
    return best


class Model:
    def __init__(self, frequency, cores, parts, detector, temperature, mismatch=None):
        self.frequency = np.asarray(frequency)
        self.cores = cores                # mode: Core
        self.parts = parts                # mode: Parts
        self.detector = detector
        self.temperature = temperature
        self.mismatch = mismatch          # halves' supply coupling mismatch, a fraction

    def network(self, code, shift=0.0, frequency=None, mode="differential"):
        """The nodal equations of one side.

        input:   y_s (v_i - E) + jw C_pad v_i + i_core,i = 0,  y_s = 1/(R_s + R_g + jw L_g)
        gate:    y_feed v_g + i_core,g = 0
        source:  v_s / (R_ls + jw L_s) + i_core,s = 0
        mid:     i_core,m = 0
        out:     y_tank v_o + i_core,o = 0
        """
        frequency = self.frequency if frequency is None else frequency
        parts = self.parts[mode]
        network = Network(frequency, NODES[mode])
        self.cores[mode].stamp(network)
        network.admittance("input", None, series_admittance(frequency, parts.source_inductance,
                                                            parts.source_resistance))
        network.admittance("input", None, 1j * network.omega * parts.pad)
        network.admittance("gate", None, parts.gate_feed + 1j * network.omega * parts.gate_wire)
        network.admittance("source", None, series_admittance(frequency, parts.degeneration_inductance,
                                                             parts.degeneration_resistance))
        network.admittance("out", None, parts.tank(frequency, code, shift))
        if mode == "common":
            network.admittance("cascode", None, parts.cascode_feed / 2 + 1j * network.omega * parts.gate_wire / 2)
        return network

    # signal path

    def transfer(self, code, shift=0.0, frequency=None):
        """v_out / E_side."""
        network = self.network(code, shift, frequency)
        parts = self.parts["differential"]
        network.inject("input", series_admittance(network.frequency, parts.source_inductance,
                                                  parts.source_resistance))
        return network.solve()[:, network.index["out"]]

    def gain_db(self, code, shift=0.0, frequency=None):
        return gain_from_side(self.transfer(code, shift, frequency))

    def code_gains_db(self, shift=0.0, frequency=TONE_HZ):
        return np.array([self.gain_db(code, shift, frequency)[0] for code in range(16)])

    def input_impedance(self, code, frequency=None):
        """Z_in of the input node towards the core, the gate coil and source apart.

        With v_g the gate voltage: Z_in ~ R_ls + g_m L_s / C_gs + 1/(jw C_gs) + jw L_s in the textbook
        form; here it is the input node's own impedance of the fitted equivalent.
        """
        network = self.network(code, frequency=frequency)
        parts = self.parts["differential"]
        network.admittance("input", None, -series_admittance(network.frequency, parts.source_inductance,
                                                             parts.source_resistance))
        network.admittance("input", None, -1j * network.omega * parts.pad)
        return network.impedances()[:, network.index["input"], network.index["input"]]

    def gate_ratio(self, code, frequency=None):
        """v_g / E_side, the input network's voltage gain onto the gate."""
        network = self.network(code, frequency=frequency)
        parts = self.parts["differential"]
        network.inject("input", series_admittance(network.frequency, parts.source_inductance,
                                                  parts.source_resistance))
        return network.solve()[:, network.index["gate"]]

    def norton(self, code, frequency=None):
        """The amplifier seen from the tank: v_out / E = G_m / (Y_out + y_tank).

        G_m is the output's short-circuit current over E_side, and Y_out the core's own output
        admittance with the source in place.
        """
        frequency = self.frequency if frequency is None else frequency
        parts = self.parts["differential"]
        network = self.network(code, frequency=frequency)
        network.admittance("out", None, -parts.tank(frequency, code))
        output = 1 / network.impedances()[:, network.index["out"], network.index["out"]]
        network.inject("input", series_admittance(network.frequency, parts.source_inductance,
                                                  parts.source_resistance))
        open_circuit = network.solve()[:, network.index["out"]]
        return open_circuit * output, output

    def s11_db(self, code):
        """Reflection at the balun's side: Z = R_g + jw L_g + Z_in, Z_in the input node's own impedance."""
        network = self.network(code)
        parts = self.parts["differential"]
        network.admittance("input", None, -series_admittance(network.frequency, parts.source_inductance,
                                                             parts.source_resistance))
        inward = network.impedances()[:, network.index["input"], network.index["input"]]
        coil = parts.source_resistance - SOURCE_OHM + 2j * np.pi * network.frequency * parts.source_inductance
        impedance = coil + inward
        return 20 * np.log10(np.abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)))

    # noise

    def noise_sources(self, code, network):
        """Current noise spectra between node pairs: every loss at the circuit's temperature, the channel's own."""
        parts = self.parts["differential"]
        thermal = 4 * BOLTZMANN * self.temperature
        frequency = network.frequency
        coil_loss = (parts.source_resistance - SOURCE_OHM) / np.abs(parts.source_resistance - SOURCE_OHM
                                                                    + 2j * np.pi * frequency
                                                                    * parts.source_inductance) ** 2
        return [
            ("input", None, thermal * coil_loss),
            ("gate", None, thermal * np.real(parts.gate_feed) * np.ones(frequency.size)),
            ("source", None, thermal * np.real(series_admittance(frequency, parts.degeneration_inductance,
                                                                 parts.degeneration_resistance))),
            ("out", None, thermal * np.real(parts.tank(frequency, code))),
        ]

    def noise_figure_db(self, code):
        """F = 1 + sum |z_o,k|^2 S_k / (|v_out / E|^2 4 k T0 R_s), the source at 290 K.

        The channel's drain and induced gate noise are correlated and add
        |z_d|^2 S_d + |z_g|^2 S_g + 2 Re(z_g z_d* S_gd).
        """
        network = self.network(code)
        parts = self.parts["differential"]
        source = series_admittance(network.frequency, parts.source_inductance, parts.source_resistance)
        network.inject("input", source)
        gain = network.solve()[:, network.index["out"]]
        impedances = network.impedances()
        out = network.index["out"]
        added = np.zeros(network.frequency.size)
        def transfer(first, second):
            value = impedances[:, out, network.index[first]]
            return value if second is None else value - impedances[:, out, network.index[second]]

        for first, second, spectrum in self.noise_sources(code, network):
            added += np.abs(transfer(first, second)) ** 2 * spectrum
        core = self.cores["differential"]
        drain, gate = transfer("mid", "source"), transfer("gate", "source")
        added += (np.abs(drain) ** 2 * core.drain_noise + np.abs(gate) ** 2 * core.gate_noise
                  + 2 * np.real(gate * np.conj(drain) * core.correlation))
        return 10 * np.log10(1 + added / (np.abs(gain) ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHM))

    # supply

    def supply_side(self, code):
        """Output of one side about vdd at the tone for 1 V on vdd, in common mode: u = v_out - 1.

        Each part returned to vdd injects (y - y_to_ground) into the output, the bias feeds inject
        into the gate and the cascode gate, and the core, returned to ground, sees the whole output.
        """
        parts = self.parts["common"]
        network = self.network(code, frequency=TONE_HZ, mode="common")
        network.inject("out", parts.supply_current(code))
        network.inject("gate", parts.gate_feed_supply)
        network.inject("cascode", parts.cascode_feed_supply / 2)
        return network.solve()[0, network.index["out"]] - 1

    def supply_rejection_db(self, code, mismatch=None):
        """Signal gain over the differential output from vdd, the sides' coupling differing by the mismatch."""
        mismatch = self.mismatch if mismatch is None else mismatch
        coupling = 20 * np.log10(mismatch * np.abs(self.supply_side(code)))
        return self.code_gains_db()[code] - coupling

    # calibration

    def search(self, shift, offset, threshold=None):
        """Chosen and best code for a tank shift and a comparator offset (positive favours a win)."""
        gains = self.code_gains_db(shift)
        threshold = self.detector.threshold if threshold is None else threshold
        chosen = max_hold(self.detector.levels(gains), threshold - offset, self.detector.droop)
        return chosen, int(np.argmax(gains)), gains

    def shifted(self, shifts):
        """Gains and detector levels of the 16 codes at each tank shift."""
        table = []
        for shift in shifts:
            gains = self.code_gains_db(shift)
            table.append((gains, self.detector.levels(gains)))
        return table

    def residual(self, shifts, offsets, threshold=None, table=None):
        """Worst loss of the chosen code against the best, with the shift and offset where it falls."""
        threshold = self.detector.threshold if threshold is None else threshold
        table = self.shifted(shifts) if table is None else table
        worst = (-1.0, None, None)
        for shift, (gains, levels) in zip(shifts, table):
            best = int(np.argmax(gains))
            for offset in offsets:
                loss = gains[best] - gains[max_hold(levels, threshold - offset, self.detector.droop)]
                if loss > worst[0]:
                    worst = (loss, shift, offset)
        return worst


def agreement(model_gains, transistor_gains):
    """Worst error of the model's gain over the codes, and its code."""
    errors = np.asarray(model_gains) - np.asarray(transistor_gains)
    worst = int(np.argmax(np.abs(errors)))
    return abs(errors[worst]), worst
