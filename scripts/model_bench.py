#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model built from them, and the model against the transistors."""

import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

from measure import MeasureError, ngspice, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import holdtune  # noqa: E402

TONE_HZ = holdtune.TONE_HZ
SHIFTS = 200
SEED = 2024
# comparator offsets within the specification's limit, and the time of a whole search
OFFSETS_V = np.linspace(-4e-3, 4e-3, 17)
SEARCH_TIME = 16 * holdtune.CODE_TIME

# the droop deck's hold, 49 to 527 ns
DROOP_TIME = 478e-9
SOURCE_OHM = holdtune.SOURCE_OHM

# pad and esd capacitance on each rf input, the top level's estimate
PAD_F = 80e-15

# wiring of each gate feed, the top level's estimate
GATE_WIRE_F = 10e-15

# the ladder of benches/model/detector.sp: gains from 16 to 32 dB, 20 ns each from 50 ns
DETECTOR_GAINS_DB = np.arange(16.0, 33.0, 2.0)
WINDOW = 20e-9
DETECTOR_START = 50e-9


def header(environment):
    return f"""
.include "{environment['SIGNOFF_HEADER']}"
.include "{environment['SIGNOFF_NETLIST']}"
.include "{ROOT}/circuits/holdtune.spice"
.include "{ROOT}/benches/fixture.inc"
"""


def block_deck(environment, name):
    """A plain deck of benches/, with the corner's models, the cells and the bench parts after its title."""
    path = ROOT / "benches" / name
    title, _, body = path.read_text().partition("\n")
    body = body.replace(".include benches/", f'.include {ROOT}/benches/')
    return f"{title}\n{header(environment)}\n{body}"

def complex_columns(path, count):
    """wrdata of complex vectors: frequency, then real and imaginary parts, each vector with its own scale."""
    table = read_table(path, 3 * count)
    frequency = table[:, 0]
    values = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]
    return frequency, values


def side(mode, plus, minus):
    """Current or voltage of one side for 1 V on each side, from the two sides' values."""
    return plus - minus if mode == "differential" else (plus + minus) / 2


def read_core(folder):
    """Fitted small-signal equivalents of one side of the core, in each mode."""
    cores = {}
    for mode in ("differential", "common"):
        runs = []
        for port in holdtune.PORTS[mode]:
            if mode == "differential":
                frequency, values = complex_columns(folder / f"core_differential_{port}.txt", 10)
                pairs = [values[index:index + 2] for index in range(0, 10, 2)]
                currents = {node: -side(mode, *pair) for node, pair in zip(holdtune.PORTS[mode], pairs[:4])}
                mid = side(mode, *pairs[4])
            else:
                frequency, values = complex_columns(folder / f"core_common_{port}.txt", 6)
                currents = {node: -value for node, value in zip(holdtune.PORTS[mode], values[:5])}
                currents["cascode"] = currents["cascode"] / 2
                mid = values[5]
            voltages = {node: np.zeros(frequency.size, dtype=complex) for node in holdtune.PORTS[mode]}
            voltages[port] = np.ones(frequency.size, dtype=complex)
            voltages["mid"] = mid
            runs.append((voltages, currents))
        cores[mode] = holdtune.Core.fit(mode, frequency, runs)
    return frequency, cores


def noise_terminations(frequency):
    """The core_noise deck's gate terminations, as admittances: short, open, 50 ohm and 3.3 nH."""
    omega = 2 * np.pi * np.asarray(frequency)
    return {"short": 1e6, "open": 0.0, "resistor": 1 / 50, "inductor": 1 / (1j * omega * 3.3157e-9)}


def noise_transfers(core, frequency, admittance):
    """z_d and z_g from the drain and gate noise currents to the output, for one gate termination.

    The input is open, the source at ground and the output on 1 ohm, as in the core_noise deck.
    """
    network = holdtune.Network(frequency, holdtune.NODES["differential"])
    core.stamp(network)
    network.admittance("input", None, 1e-12)
    network.admittance("source", None, 1e6)
    network.admittance("gate", None, admittance + 1e-12)
    network.admittance("out", None, 1.0)
    impedances = network.impedances()
    out, index = network.index["out"], network.index
    drain = impedances[:, out, index["mid"]] - impedances[:, out, index["source"]]
    gate = impedances[:, out, index["gate"]] - impedances[:, out, index["source"]]
    return drain, gate


def read_core_noise(folder, frequency, core):
    """Drain and induced gate noise of the input device from the output's noise on four gate terminations.

    With the input open, the source at ground and the output on 1 ohm, each termination gives
    |v_o|^2 = |z_d|^2 S_d + |z_g|^2 S_g + 2 Re(z_g z_d*) Re S_gd - 2 Im(z_g z_d*) Im S_gd
    for one side, half the power of the deck's difference of its two like sides.
    """
    rows, measured = [], []
    for name, admittance in noise_terminations(frequency).items():
        table = read_table(folder / f"core_noise_{name}.txt", 2)
        if not np.allclose(table[:, 0], frequency):
            raise MeasureError(f"core_noise_{name}.txt does not match the core's sweep")
        drain, gate = noise_transfers(core, frequency, admittance)
        cross = gate * np.conj(drain)
        rows.append(np.stack([np.abs(drain) ** 2, np.abs(gate) ** 2, 2 * cross.real, -2 * cross.imag], axis=1))
        measured.append(table[:, 1] ** 2 / 2)
    rows = np.stack(rows, axis=1)
    measured = np.stack(measured, axis=1)
    solution = np.array([np.linalg.solve(rows[index], measured[index]) for index in range(frequency.size)])
    return solution[:, 0], solution[:, 1], solution[:, 2] + 1j * solution[:, 3]


def read_parts(folder):
    """Coils, loads, bank and bias feeds of one side, in each mode."""
    omega = 2 * np.pi * TONE_HZ
    coils = {}
    for mode in ("differential", "common"):
        _, values = complex_columns(folder / f"coils_{mode}.txt", 3)
        coils[mode] = [1 / -value[0] for value in values]
    gate = coils["differential"][2]

    _, (feedp, feedn) = complex_columns(folder / "feed_differential.txt", 2)
    gate_feed = {"differential": 1 / (feedp[0] - feedn[0])}
    _, (feed,) = complex_columns(folder / "feed_common.txt", 1)
    gate_feed["common"] = 1 / feed[0]
    _, (cascode,) = complex_columns(folder / "feed_cascode.txt", 1)
    cascode_feed = 1 / cascode[0]
    _, (gate_open, cascode_open) = complex_columns(folder / "feed_supply.txt", 2)

    loads = {}
    for mode in ("differential", "common"):
        _, (mixerp, mixern, detectorp, detectorn) = complex_columns(folder / f"loads_{mode}.txt", 4)
        loads[mode] = (-side(mode, mixerp, mixern)[0], -side(mode, detectorp, detectorn)[0])
    _, (mixer_supply, detector_supply) = complex_columns(folder / "loads_supply.txt", 2)

    bank = {"differential": [], "common": []}
    bank_to_ground = []
    for code in range(16):
        for mode in bank:
            _, (plus, minus) = complex_columns(folder / f"bank_{mode}_{code}.txt", 2)
            bank[mode].append(-side(mode, plus, minus)[0])
        _, (plus, _) = complex_columns(folder / f"bank_supply_{code}.txt", 2)
        bank_to_ground.append(-plus[0])

    parts = {}
    for mode in ("differential", "common"):
        mixer, detector = loads[mode]
        tank, degeneration = coils[mode][:2]
        parts[mode] = holdtune.Parts(
            source_inductance=gate.imag / omega,
            source_resistance=SOURCE_OHM + gate.real,
            pad=PAD_F,
            gate_wire=GATE_WIRE_F,
            gate_feed=gate_feed[mode],
            gate_feed_supply=gate_open[0] * gate_feed["common"],
            degeneration_inductance=degeneration.imag / omega,
            degeneration_resistance=degeneration.real,
            tank_inductance=tank.imag / omega,
            tank_resistance=tank.real,
            bank=np.array(bank[mode]),
            bank_to_ground=np.array(bank_to_ground),
            mixer=holdtune.Part(mixer, -mixer_supply[0]),
            detector=holdtune.Part(detector, -detector_supply[0]),
            cascode_feed=cascode_feed,
            cascode_feed_supply=cascode_open[0] * cascode_feed,
        )
    return parts

def read_detector(folder, threshold, droop):
    table = read_table(folder / "detector_levels.txt", 4)
    time, vnew, vbest = table[:, 0], table[:, 1], table[:, 3]
    levels = []
    for index in range(len(DETECTOR_GAINS_DB)):
        end = DETECTOR_START + (index + 1) * WINDOW
        window = (time > end - 4e-9) & (time < end - 1e-9)
        if not window.any():
            raise MeasureError("detector run ends before its last level")
        levels.append(vnew[window].mean())
    return holdtune.Detector(gain_db=DETECTOR_GAINS_DB.copy(), level=np.array(levels), threshold=threshold,
                             droop=droop)


def read_printed(folder, deck, name):
    """A figure that a deck prints as name = value."""
    try:
        text = (folder / f"{deck}.log").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the {deck} deck's log: {error}") from error
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError as error:
                raise MeasureError(f"the {deck} deck printed {name} as {words[2]}") from error
    raise MeasureError(f"the {deck} deck gave no {name}")


def read_mismatch():
    """Largest mismatch of the halves' supply coupling over the supply rejection's samples."""
    path = ROOT / "model" / "halves_mismatch.toml"
    try:
        data = tomllib.loads(path.read_text())
        return data["largest_mismatch_pct"] / 100, data["samples"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def read_reference(folder, frequency):
    gains = []
    supply = []
    for code in range(16):
        table = read_table(folder / f"reference_{code}.txt", 6)
        if not np.allclose(table[:, 0], frequency):
            raise MeasureError(f"reference_{code}.txt does not match the model's sweep")
        outp = table[:, 1] + 1j * table[:, 2]
        outn = table[:, 4] + 1j * table[:, 5]
        gains.append(20 * np.log10(np.abs(outp - outn) / 0.5))
        table = read_table(folder / f"reference_supply_{code}.txt", 6)
        supply.append(abs(complex((table[0, 1] + table[0, 4]) / 2 - 1, (table[0, 2] + table[0, 5]) / 2)))
    return np.array(gains), np.array(supply)


def build(folder, temperature):
    """The model from the block runs in a folder."""
    frequency, cores = read_core(folder)
    core = cores["differential"]
    core.drain_noise, core.gate_noise, core.correlation = read_core_noise(folder, frequency, core)
    parts = read_parts(folder)
    threshold = read_printed(folder, "decide", "threshold_mv") * 1e-3
    droop = read_printed(folder, "droop", "droop_mv") * 1e-3 / DROOP_TIME
    detector = read_detector(folder, threshold, droop)
    mismatch, _ = read_mismatch()
    return holdtune.Model(frequency, cores, parts, detector, temperature, mismatch)


def main():
    environment = os.environ
    folder = pathlib.Path(environment.get("SIGNOFF_DIR", "."))

    # block runs
    for name in ("core", "core_noise", "parts", "droop"):
        ngspice(folder, name, block_deck(environment, f"model/{name}.sp"))
    ngspice(folder, "detector", block_deck(environment, "model/detector.sp"))
    ngspice(folder, "decide", block_deck(environment, "decide.sp"))
    model = build(folder, float(environment["SIGNOFF_TEMP"]) + 273.15)

    ngspice(folder, "reference", block_deck(environment, "model/reference.sp"))
    reference, reference_supply = read_reference(folder, model.frequency)
    tone = int(np.argmin(np.abs(model.frequency - TONE_HZ)))

    # agreement at the tone, every code
    gains = model.code_gains_db()
    error, worst = holdtune.agreement(gains, reference[:, tone])
    best = int(np.argmax(gains))
    for code in range(16):
        print(f"code {code:2d}  model {gains[code]:7.3f} dB  transistors {reference[code, tone]:7.3f} dB")
    print(f"gain_error_db = {error:.3f}")
    print(f"gain_error_code = {worst}")
    print(f"model_gain_db = {gains[best]:.3f}")
    print(f"transistor_gain_db = {reference[:, tone].max():.3f}")
    print(f"model_code = {best}")
    print(f"transistor_code = {int(np.argmax(reference[:, tone]))}")

    # the search at the corner's own tank, and over tank shifts and offsets within the limit
    chosen, _, _ = model.search(0.0, 0.0)
    print(f"model_chosen_code = {chosen}")
    print(f"model_code_loss_db = {gains[best] - gains[chosen]:.3f}")
    shifts = np.random.default_rng(SEED).uniform(-0.08, 0.08, SHIFTS)
    loss, shift, offset = model.residual(shifts, OFFSETS_V)
    print(f"residual_db = {loss:.3f}")
    print(f"residual_shift_pct = {100 * shift:.2f}")
    print(f"residual_offset_mv = {1e3 * offset:.1f}")

    # block figures
    print(f"threshold_mv = {1e3 * model.detector.threshold:.3f}")
    print(f"droop_mv = {1e3 * model.detector.droop * SEARCH_TIME:.3f}")
    print(f"slope_mv_db = {1e3 * float(model.detector.slope(gains[best])):.3f}")

    # fitted parameters of one side at the tone, differential mode
    omega = 2 * np.pi * TONE_HZ
    differential = model.cores["differential"]
    parts = model.parts["differential"]
    gm = differential.transconductance["input_gm"][0]
    print(f"gate_coil_nh = {1e9 * parts.source_inductance:.3f}")
    print(f"gate_coil_ohm = {parts.source_resistance - SOURCE_OHM:.2f}")
    print(f"source_coil_nh = {1e9 * parts.degeneration_inductance:.3f}")
    print(f"source_coil_ohm = {parts.degeneration_resistance:.3f}")
    print(f"input_gm_ms = {1e3 * gm:.2f}")
    print(f"gate_source_ff = {1e15 * differential.capacitance['gate_source']:.1f}")
    print(f"gate_mid_ff = {1e15 * differential.capacitance['gate_mid']:.1f}")
    print(f"cascode_gm_ms = {-1e3 * differential.transconductance['cascode_mid'][0]:.2f}")
    print(f"mid_ff = {1e15 * differential.capacitance['mid']:.1f}")
    print(f"channel_gamma = {differential.drain_noise[tone] / (4 * holdtune.BOLTZMANN * model.temperature * gm):.3f}")
    print(f"tank_nh = {1e9 * parts.tank_inductance:.3f}")
    print(f"tank_ohm = {parts.tank_resistance:.3f}")
    print(f"bank_min_ff = {1e15 * parts.bank[0].imag / omega:.1f}")
    print(f"bank_max_ff = {1e15 * parts.bank[15].imag / omega:.1f}")
    print(f"bank_max_q = {parts.bank[15].imag / parts.bank[15].real:.1f}")
    print(f"mixer_ohm = {1 / parts.mixer.admittance.real:.0f}")
    print(f"mixer_ff = {1e15 * parts.mixer.admittance.imag / omega:.1f}")
    print(f"detector_kohm = {1e-3 / parts.detector.admittance.real:.2f}")
    print(f"detector_ff = {1e15 * parts.detector.admittance.imag / omega:.1f}")
    impedance = model.input_impedance(best)[tone]
    print(f"input_ohm = {impedance.real:.2f}")
    print(f"input_reactance_ohm = {impedance.imag:.2f}")
    print(f"gate_gain_db = {20 * np.log10(abs(model.gate_ratio(best)[tone])):.2f}")
    transconductance, output = model.norton(best)
    print(f"effective_gm_ms = {1e3 * abs(transconductance[tone]):.2f}")
    print(f"output_kohm = {1e-3 / output[tone].real:.2f}")
    print(f"output_ff = {1e15 * output[tone].imag / omega:.1f}")
    print(f"tank_kohm = {1e-3 / parts.tank(TONE_HZ, best).real:.3f}")

    # supply at the model's highest-gain code, noise and match at the transistors', which the
    # reference noise deck finds as the lna deck does
    channel = (model.frequency >= 2.4e9 - 1) & (model.frequency <= 2.5e9 + 1)
    print(f"model_supply_side_db = {20 * np.log10(np.abs(model.supply_side(best))):.3f}")
    print(f"transistor_supply_side_db = {20 * np.log10(reference_supply[best]):.3f}")
    print(f"halves_mismatch_pct = {100 * model.mismatch:.3f}")
    print(f"model_rejection_db = {model.supply_rejection_db(best):.3f}")

    ngspice(folder, "reference_noise", block_deck(environment, "model/reference_noise.sp"))
    compared = int(read_printed(folder, "reference_noise", "code"))
    noise = read_table(folder / "reference_noise.txt", 2)[:, 1]
    match = read_table(folder / "reference_match.txt", 2)[:, 1]
    if noise.size != model.frequency.size or match.size != model.frequency.size:
        raise MeasureError("the reference noise deck's sweep does not match the model's")
    print(f"model_nf_db = {model.noise_figure_db(compared)[tone]:.3f}")
    print(f"model_s11_db = {model.s11_db(compared)[channel].max():.3f}")
    print(f"transistor_nf_db = {noise[tone]:.3f}")
    print(f"transistor_s11_db = {match[channel].max():.3f}")

    curves = [model.frequency] + [model.gain_db(code) for code in range(16)] + list(reference)
    curves += [model.noise_figure_db(compared), noise, model.s11_db(compared), match]
    np.savetxt(folder / "model_curves.txt", np.array(curves).T, fmt="%.6g",
               header="frequency, model gain of codes 0 to 15, transistor gain of codes 0 to 15, "
                      f"noise figure and s11 of model and transistors at code {compared}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
