"""Behavioural model of holdtune: gain against code and frequency, noise figure, supply coupling and the search.

Every quantity is that of one side of the pseudo-differential circuit, in differential mode for the
signal and in common mode for the supply, because a supply ripple reaches both sides alike.
"""

from dataclasses import dataclass

import numpy as np
import skrf
from scipy import constants
from scipy.interpolate import PchipInterpolator

TONE_HZ = 2.4e9
TONE_DBM = -25.0
SOURCE_OHM = 50.0
BOLTZMANN = constants.k
T0 = 290.0

# open-circuit peak voltage of the unbalanced source, and of each side behind the ideal balun
TONE_EMF = np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (TONE_DBM / 10))
SIDE_EMF = TONE_EMF / np.sqrt(2)

# reference impedance of the noise runs' resistor and inductor terminations
NOISE_TERMINATION_OHM = 50.0


def voltage_ratio(decibels):
    return 10 ** (np.asarray(decibels) / 20)


def gain_from_side(ratio):
    """Differential output over the unbalanced source's available voltage, from one side's v_out / E_side."""
    return 20 * np.log10(2 * np.sqrt(2) * np.abs(ratio))


def side_amplitude(gain_db):
    """Peak tone on each output for a given gain at -25 dBm."""
    return SIDE_EMF * voltage_ratio(gain_db) / (2 * np.sqrt(2))


@dataclass
class Blocks:
    """Block simulations at one corner, as admittances of one side in each mode."""
    frequency: np.ndarray
    amplifier: dict                # mode: (f, 2, 2) y of bias, core, source coils and pads
    amplifier_supply: complex      # current into an output from 1 V on vdd, output held at vdd
    noise: dict                    # input-referred spectra (V^2/Hz, A^2/Hz) for each termination
    coils: dict                    # mode: y at the tone
    loads: dict                    # mode: y of the mixer input and detector at the tone
    bank: dict                     # mode: (16,) y at the tone
    parts_supply: complex          # coils and loads, as amplifier_supply
    bank_supply: np.ndarray        # (16,)
    source: np.ndarray             # 50 ohm and gate coil, seen from the gate, over frequency
    temperature: float


@dataclass
class Detector:
    """Held level against the gain that sets the tone on the outputs, and the lose bias as built."""
    gain_db: np.ndarray
    level: np.ndarray
    lose_bias: float

    def __post_init__(self):
        self.transfer = PchipInterpolator(self.gain_db, self.level, extrapolate=True)

    def levels(self, gains_db):
        return self.transfer(gains_db)

    def slope(self, gain_db):
        return self.transfer.derivative()(gain_db)


@dataclass
class Tank:
    """Coil, bank and loads of one side, with the core's output admittance left to the two-port."""
    coil_inductance: float
    coil_resistance: float
    bank_capacitance: np.ndarray
    bank_conductance: np.ndarray
    load_capacitance: float
    load_conductance: float

    def admittance(self, frequency, code, shift=0.0):
        """y_tank = 1/(R + jwL) + G_bank + jwC_bank + G_load + jwC_load.

        A shift scales the coil by 1/(1 + shift)^2 at the same Q, which moves the tank's
        frequency by 1 + shift. The bank's loss is its switches' series resistance, so it
        grows with the square of frequency.
        """
        omega = 2 * np.pi * np.asarray(frequency)
        scale = (1 + shift) ** 2
        coil = 1 / ((self.coil_resistance + 1j * omega * self.coil_inductance) / scale)
        bank = (self.bank_conductance[code] * (np.asarray(frequency) / TONE_HZ) ** 2
                + 1j * omega * self.bank_capacitance[code])
        load = self.load_conductance + 1j * omega * self.load_capacitance
        return coil + bank + load


def tank_from_blocks(blocks, mode="differential"):
    """Coil, bank and load elements of one side at the tone."""
    omega = 2 * np.pi * TONE_HZ
    coil = 1 / blocks.coils[mode]
    bank = blocks.bank[mode]
    load = blocks.loads[mode]
    return Tank(coil_inductance=coil.imag / omega, coil_resistance=coil.real,
                bank_capacitance=bank.imag / omega, bank_conductance=bank.real,
                load_capacitance=load.imag / omega, load_conductance=load.real)


def nominal_tank():
    """The tank of the design values alone, without simulation or the core's output capacitance."""
    cmim = 1.5e-3                                  # F/m^2
    fixed = 2 * 31.6e-6 ** 2 * cmim
    unit = 8.75e-6 ** 2 * cmim
    coil = 1e-9
    codes = np.arange(16)
    return Tank(coil_inductance=coil, coil_resistance=2 * np.pi * TONE_HZ * coil / 10,
                bank_capacitance=fixed + codes * unit, bank_conductance=np.zeros(16),
                load_capacitance=150e-15, load_conductance=1 / 2e3)


# transconductance of the matched input stage from the source's voltage, the design's aim
NOMINAL_TRANSCONDUCTANCE = 0.069


def code_gains_db(tank, shift=0.0, frequency=TONE_HZ):
    """Gain of each code for a tank alone behind the design's transconductance."""
    return np.array([gain_from_side(NOMINAL_TRANSCONDUCTANCE / tank.admittance(frequency, code, shift))
                     for code in range(16)])


def max_hold(levels, threshold):
    """Replay of the search: code 0 is kept, then a code wins if its level beats the held best by the threshold."""
    best = 0
    held = levels[0]
    for code in range(1, 16):
        if levels[code] - held > threshold:
            best = code
            held = levels[code]
    return best


@dataclass
class Noise:
    """Input-referred noise of the amplifier half: e = v_n + Z_s i_n, |e|^2 = S_v + |Z_s|^2 S_i + 2 Re(Z_s C)."""
    voltage: np.ndarray
    current: np.ndarray
    correlation: np.ndarray

    @classmethod
    def from_terminations(cls, frequency, spectra):
        voltage = spectra["short"]
        current = spectra["open"]
        resistance = NOISE_TERMINATION_OHM
        reactance = resistance * frequency / TONE_HZ
        real = (spectra["resistor"] - voltage - resistance ** 2 * current) / (2 * resistance)
        imaginary = -(spectra["inductor"] - voltage - reactance ** 2 * current) / (2 * reactance)
        return cls(voltage, current, real + 1j * imaginary)

    def spectrum(self, impedance):
        return self.voltage + np.abs(impedance) ** 2 * self.current + 2 * np.real(impedance * self.correlation)


def two_port(frequency, admittance, name):
    band = skrf.Frequency.from_f(frequency, unit="hz")
    return skrf.Network(frequency=band, s=skrf.network.y2s(admittance, z0=SOURCE_OHM), z0=SOURCE_OHM, name=name)


class Model:
    def __init__(self, blocks, detector, offset):
        self.frequency = blocks.frequency
        self.tone = int(np.argmin(np.abs(blocks.frequency - TONE_HZ)))
        self.amplifier = two_port(blocks.frequency, blocks.amplifier["differential"], "amplifier")
        self.common_amplifier = two_port(blocks.frequency, blocks.amplifier["common"], "amplifier, common mode")
        self.tank = tank_from_blocks(blocks)
        self.common_tank = tank_from_blocks(blocks, "common")
        self.gate = blocks.source - SOURCE_OHM
        self.noise = Noise.from_terminations(blocks.frequency, blocks.noise)
        self.supply = blocks.amplifier_supply + blocks.parts_supply
        self.bank_supply = blocks.bank_supply
        self.detector = detector
        self.offset = offset
        self.temperature = blocks.temperature

    # signal path

    def load(self, code, shift=0.0):
        return self.tank.admittance(self.frequency, code, shift)

    def stages(self, code, shift=0.0):
        """Voltage gain A_v = -y21/(y22 + y_L), input admittance and source impedance of one side."""
        y = self.amplifier.y
        load = self.load(code, shift)
        voltage_gain = -y[:, 1, 0] / (y[:, 1, 1] + load)
        input_admittance = y[:, 0, 0] + y[:, 0, 1] * voltage_gain
        source = SOURCE_OHM + self.gate
        return voltage_gain, input_admittance, source

    def transfer(self, code, shift=0.0):
        """v_out / E_side = A_v / (1 + Z_s y_in)."""
        voltage_gain, input_admittance, source = self.stages(code, shift)
        return voltage_gain / (1 + source * input_admittance)

    def gain_db(self, code, shift=0.0):
        return gain_from_side(self.transfer(code, shift))

    def code_gains_db(self, shift=0.0, frequency=TONE_HZ):
        return np.array([np.interp(frequency, self.frequency, self.gain_db(code, shift)) for code in range(16)])

    def s11_db(self, code):
        _, input_admittance, _ = self.stages(code)
        impedance = self.gate + 1 / input_admittance
        return 20 * np.log10(np.abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)))

    # noise

    def noise_figure_db(self, code):
        """F = 1 + (|e_amp|^2 + 4kT R_gate + 4kT G_tank / |y_out|^2 / |v_out / E|^2) / 4kT0 R_s."""
        voltage_gain, input_admittance, source = self.stages(code)
        y = self.amplifier.y
        output = y[:, 1, 1] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 0, 0] + 1 / source) + self.load(code)
        transfer = voltage_gain / (1 + source * input_admittance)
        thermal = 4 * BOLTZMANN * self.temperature
        tank = thermal * np.real(self.load(code)) / np.abs(output) ** 2 / np.abs(transfer) ** 2
        gate = thermal * np.real(self.gate)
        added = self.noise.spectrum(source) + gate + tank
        return 10 * np.log10(1 + added / (4 * BOLTZMANN * T0 * SOURCE_OHM))

    # supply

    def supply_side(self, code):
        """Output of one side about vdd at the tone for 1 V on vdd: u = -(i_amp + i_parts + i_bank) / y_out.

        The supply is a common-mode signal, so it meets the common-mode admittances.
        """
        y = self.common_amplifier.y[self.tone]
        source = SOURCE_OHM + self.gate[self.tone]
        output = (y[1, 1] - y[0, 1] * y[1, 0] / (y[0, 0] + 1 / source)
                  + self.common_tank.admittance(TONE_HZ, code))
        return -(self.supply + self.bank_supply[code]) / output

    def supply_rejection_db(self, code, mismatch):
        """Signal gain over the differential output from vdd, the sides' coupling differing by the mismatch."""
        coupling = 20 * np.log10(mismatch * np.abs(self.supply_side(code)))
        return self.gain_db(code)[self.tone] - coupling

    # calibration

    def search(self, shift, offset):
        """Chosen and best code for a tank shift and an added comparator offset (positive favours a win)."""
        gains = self.code_gains_db(shift)
        threshold = self.detector.lose_bias + self.offset - offset
        chosen = max_hold(self.detector.levels(gains), threshold)
        return chosen, int(np.argmax(gains)), gains

    def residual(self, shifts, offsets):
        """Worst loss of the chosen code against the best, with the shift and offset where it falls."""
        worst = (-1.0, None, None)
        for shift in shifts:
            for offset in offsets:
                chosen, best, gains = self.search(shift, offset)
                loss = gains[best] - gains[chosen]
                if loss > worst[0]:
                    worst = (loss, shift, offset)
        return worst
