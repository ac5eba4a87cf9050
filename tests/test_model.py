import numpy as np
import pytest

import model_bench
from measure import MeasureError

holdtune = model_bench.holdtune

CASES = model_bench.ROOT / "tests" / "cases"
BLOCKS = CASES / "model_tt"
TEMPERATURE = 27 + 273.15

# how far the model may stand from the transistors on its own block data: the row allows 1 dB,
# and a model that reads like the circuit should hold a fifth of that
OWN_TOLERANCE_DB = 0.2


def test_gain_from_side_ratio():
    assert holdtune.gain_from_side(1.0) == pytest.approx(20 * np.log10(2 * np.sqrt(2)), abs=1e-9)
    assert holdtune.gain_from_side(-2.0) == pytest.approx(holdtune.gain_from_side(1.0) + 6.0206, abs=1e-3)


# nodal equations

def test_network_divider():
    # 1 A into a, 1 S from a to ground, a to b and b to ground: v_a = 2/3, v_b = 1/3
    network = holdtune.Network(1e9, ("a", "b"))
    network.admittance("a", None, 1.0)
    network.admittance("a", "b", 1.0)
    network.admittance("b", None, 1.0)
    network.inject("a", 1.0)
    assert network.solve()[0] == pytest.approx([2 / 3, 1 / 3], abs=1e-12)


def test_transconductor_inverts():
    # common source: 1 V on the gate, 10 mS from out to a grounded source, 1 mS load: -10 V
    network = holdtune.Network(1e9, ("gate", "out", "source"))
    network.admittance("gate", None, 1.0)
    network.admittance("source", None, 1e9)
    network.admittance("out", None, 1e-3)
    network.transconductor("out", "source", "gate", 10e-3)
    network.inject("gate", 1.0)
    assert network.solve()[0, 1] == pytest.approx(-10.0, rel=1e-6)


def synthetic_core(mode):
    rng = np.random.default_rng(7)
    capacitors, conductances, transconductors = holdtune.elements(mode)
    return holdtune.Core(
        mode=mode,
        capacitance={name: rng.uniform(5e-15, 200e-15) for name in capacitors},
        conductance={name: rng.uniform(0.1e-3, 2e-3) for name in conductances},
        transconductance={name: (rng.uniform(10e-3, 60e-3), rng.uniform(-20e-15, 20e-15))
                          for name in transconductors})


@pytest.mark.parametrize("mode", ["differential", "common"])
def test_core_fit_recovers_every_element(mode):
    truth = synthetic_core(mode)
    frequency = np.linspace(1.8e9, 3.0e9, 13)
    runs = []
    for port in holdtune.PORTS[mode]:
        voltages = {node: np.zeros(frequency.size, dtype=complex) for node in holdtune.PORTS[mode]}
        voltages[port] = np.ones(frequency.size, dtype=complex)
        currents, mid = truth.port_currents(frequency, voltages)
        voltages["mid"] = mid
        runs.append((voltages, currents))
    found = holdtune.Core.fit(mode, frequency, runs)
    for name, value in truth.capacitance.items():
        assert found.capacitance[name] == pytest.approx(value, rel=1e-6), name
    for name, value in truth.conductance.items():
        assert found.conductance[name] == pytest.approx(value, rel=1e-6), name
    for name, (gain, capacitance) in truth.transconductance.items():
        assert found.transconductance[name][0] == pytest.approx(gain, rel=1e-6), name
        assert found.transconductance[name][1] == pytest.approx(capacitance, rel=1e-5, abs=1e-20), name


def test_core_noise_from_four_terminations(tmp_path):
    core = synthetic_core("differential")
    frequency = np.linspace(1.8e9, 3.0e9, 5)
    drain, gate, correlation = 1e-22, 4e-24, 5e-24 - 6e-24j
    for name, admittance in model_bench.noise_terminations(frequency).items():
        z_d, z_g = model_bench.noise_transfers(core, frequency, admittance)
        power = np.abs(z_d) ** 2 * drain + np.abs(z_g) ** 2 * gate + 2 * np.real(z_g * np.conj(z_d) * correlation)
        # the deck reads the difference of two like sides, twice one side's power
        np.savetxt(tmp_path / f"core_noise_{name}.txt", np.column_stack([frequency, np.sqrt(2 * power)]))
    found = model_bench.read_core_noise(tmp_path, frequency, core)
    assert found[0] == pytest.approx(np.full(5, drain), rel=1e-6)
    assert found[1] == pytest.approx(np.full(5, gate), rel=1e-6)
    assert found[2] == pytest.approx(np.full(5, correlation), rel=1e-6)


def test_tank_resonates_where_it_should():
    capacitance = 1 / ((2 * np.pi * holdtune.TONE_HZ) ** 2 * 1e-9)
    bank = np.full(16, 1j * 2 * np.pi * holdtune.TONE_HZ * capacitance)
    parts = holdtune.Parts(1e-9, 50.0, 0.0, 0.0, 0j, 0j, 1e-9, 0.0, 1e-9, 0.0, bank, np.zeros(16),
                           holdtune.Part(0j), holdtune.Part(0j))
    assert abs(parts.tank(holdtune.TONE_HZ, 3)) < 1e-9
    assert abs(parts.tank(holdtune.TONE_HZ * 1.05, 3, shift=0.05)) < 1e-9
    # a tank tuned above the tone is inductive there
    assert parts.tank(holdtune.TONE_HZ, 3, shift=0.05).imag < 0


def test_side_in_each_mode():
    assert model_bench.side("differential", 1.5e-3, -0.5e-3) == pytest.approx(2e-3)
    assert model_bench.side("common", 1e-3, 3e-3) == pytest.approx(2e-3)


# the search

def test_search_keeps_the_peak():
    levels = 0.9 - 0.01 * np.abs(np.arange(16) - 9)
    assert holdtune.max_hold(levels, 5e-3) == 9


def test_search_never_wins_below_the_threshold():
    levels = 0.9 + 0.0045 * (np.arange(16) > 0)
    assert holdtune.max_hold(levels, 5e-3) == 0
    assert holdtune.max_hold(levels, -5e-3) == 15


def test_search_keeps_the_first_of_a_tie():
    levels = np.full(16, 0.8)
    levels[5] = levels[6] = 0.9
    assert holdtune.max_hold(levels, 5e-3) == 5


def test_droop_lets_a_lower_level_win():
    # code 0 held, compared 15 ns later with code 1 1 mV below it: 0.2 V/us droops 3 mV, so 2 mV ahead
    levels = np.full(16, 0.8)
    levels[:2] = 0.900, 0.899
    assert holdtune.max_hold(levels, 1.5e-3, droop=0.0) == 0
    assert holdtune.max_hold(levels, 1.5e-3, droop=0.2e6) == 1


def test_residual_takes_the_worst_in_either_order():
    model = object.__new__(holdtune.Model)
    model.detector = holdtune.Detector(np.array([0.0, 40.0]), np.array([0.0, 0.04]), threshold=5e-3)
    # 1 mV a dB: at shift 0.01 code 1 is 2 dB up, under the threshold; at 0.02 only 0.5 dB up
    gains = {0.01: np.array([20.0, 22.0] + [19.0] * 14), 0.02: np.array([20.0, 20.5] + [19.0] * 14)}
    for order in ([0.01, 0.02], [0.02, 0.01]):
        for offsets in ((4e-3, -4e-3), (-4e-3, 4e-3)):
            table = [(gains[shift], 1e-3 * gains[shift]) for shift in order]
            loss, shift, offset = model.residual(order, offsets, table=table)
            assert loss == pytest.approx(2.0)
            assert shift == 0.01
            assert offset == -4e-3


def test_agreement_takes_the_worst_code_in_either_sign():
    transistors = np.linspace(20.0, 28.0, 16)
    low, high = transistors.copy(), transistors.copy()
    low[3] -= 0.4
    low[9] += 0.3
    high[3] += 0.3
    high[9] -= 0.4
    assert holdtune.agreement(low, transistors) == (pytest.approx(0.4), 3)
    assert holdtune.agreement(high, transistors) == (pytest.approx(0.4), 9)


def test_detector_slope():
    detector = holdtune.Detector(np.arange(16.0, 33.0, 2.0), 0.7 + 0.012 * np.arange(16.0, 33.0, 2.0), 5e-3)
    assert detector.slope(25.0) == pytest.approx(0.012, rel=1e-6)
    assert detector.levels(25.0) == pytest.approx(0.7 + 0.3, rel=1e-9)


# readers

def test_missing_detector_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_detector(tmp_path, 4e-3, 0.0)


def test_garbled_branch_table_fails():
    with pytest.raises(MeasureError):
        model_bench.complex_columns(CASES / "gain_table_garbled.txt", 2)


def test_printed_figure(tmp_path):
    (tmp_path / "decide.log").write_text("threshold_mv = 4.368\nwin = 1\n")
    assert model_bench.read_printed(tmp_path, "decide", "threshold_mv") == pytest.approx(4.368)
    with pytest.raises(MeasureError):
        model_bench.read_printed(tmp_path, "decide", "droop_mv")
    with pytest.raises(MeasureError):
        model_bench.read_printed(tmp_path, "droop", "droop_mv")


def test_garbled_printed_figure_fails(tmp_path):
    (tmp_path / "decide.log").write_text("threshold_mv = 4.3.68\n")
    with pytest.raises(MeasureError):
        model_bench.read_printed(tmp_path, "decide", "threshold_mv")


def test_missing_core_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_core(tmp_path)


# the model on saved block data of the extracted core and bank at tt

def saved_model():
    frequency, cores = model_bench.read_core(BLOCKS)
    core = cores["differential"]
    core.drain_noise, core.gate_noise, core.correlation = model_bench.read_core_noise(BLOCKS, frequency, core)
    return holdtune.Model(frequency, cores, model_bench.read_parts(BLOCKS), None, TEMPERATURE)


def transistor_gains():
    return model_bench.read_table(BLOCKS / "transistor_gains.txt", 2)[:, 1]


def test_model_agrees_on_its_block_data():
    error, _ = holdtune.agreement(saved_model().code_gains_db(), transistor_gains())
    assert error < OWN_TOLERANCE_DB


def test_source_coil_thirty_percent_off_shows():
    model = saved_model()
    for mode in model.parts:
        model.parts[mode].degeneration_inductance *= 1.3
    gains = model.code_gains_db()
    error, _ = holdtune.agreement(gains, transistor_gains())
    assert error > 2 * OWN_TOLERANCE_DB
    # more degeneration, less gain
    assert gains.max() < transistor_gains().max()


def test_tank_coil_thirty_percent_off_fails_the_row():
    model = saved_model()
    for mode in model.parts:
        model.parts[mode].tank_inductance *= 1.3
    error, _ = holdtune.agreement(model.code_gains_db(), transistor_gains())
    assert error > 1.0


def test_input_gm_halved_fails_the_row():
    model = saved_model()
    gain, capacitance = model.cores["differential"].transconductance["input_gm"]
    model.cores["differential"].transconductance["input_gm"] = (gain / 2, capacitance)
    error, _ = holdtune.agreement(model.code_gains_db(), transistor_gains())
    assert error > 1.0


def test_norton_form_gives_the_gain():
    model = saved_model()
    for code in (0, 15):
        transconductance, output = model.norton(code)
        tank = model.parts["differential"].tank(model.frequency, code)
        assert np.allclose(transconductance / (output + tank), model.transfer(code), rtol=1e-9)
    tone = int(np.argmin(np.abs(model.frequency - holdtune.TONE_HZ)))
    # the input device's own gm is about 51 mS at tt, and the input network passes most of it
    assert 25e-3 < abs(model.norton(6)[0][tone]) < 100e-3
