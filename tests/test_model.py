import numpy as np
import pytest

import model_bench
from measure import MeasureError

holdtune = model_bench.holdtune

CASES = model_bench.ROOT / "tests" / "cases"


def test_gain_from_side_ratio():
    assert holdtune.gain_from_side(1.0) == pytest.approx(20 * np.log10(2 * np.sqrt(2)), abs=1e-9)
    assert holdtune.gain_from_side(-2.0) == pytest.approx(holdtune.gain_from_side(1.0) + 6.0206, abs=1e-3)


def test_side_amplitude_at_the_gain_floor():
    # 24 dB at -25 dBm puts 141 mV on each output
    assert holdtune.side_amplitude(24.0) == pytest.approx(0.1412, abs=5e-4)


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


def test_noise_sources_from_four_terminations():
    frequency = np.array([2.0e9, holdtune.TONE_HZ])
    truth = holdtune.Noise(np.full(2, 1e-18), np.full(2, 4e-23), np.full(2, 2e-21 - 3e-21j))
    reactance = holdtune.NOISE_TERMINATION_OHM * frequency / holdtune.TONE_HZ
    spectra = {"short": truth.spectrum(0.0), "open": truth.current,
               "resistor": truth.spectrum(holdtune.NOISE_TERMINATION_OHM), "inductor": truth.spectrum(1j * reactance)}
    found = holdtune.Noise.from_terminations(frequency, spectra)
    assert found.correlation == pytest.approx(truth.correlation, rel=1e-9)
    assert found.spectrum(50 + 40j) == pytest.approx(truth.spectrum(50 + 40j), rel=1e-9)


def test_tank_resonates_where_it_should():
    capacitance = 1 / ((2 * np.pi * holdtune.TONE_HZ) ** 2 * 1e-9)
    tank = holdtune.Tank(1e-9, 0.0, np.full(16, capacitance), np.zeros(16), 0.0, 0.0)
    assert abs(tank.admittance(holdtune.TONE_HZ, 3)) < 1e-9
    assert abs(tank.admittance(holdtune.TONE_HZ * 1.05, 3, shift=0.05)) < 1e-9
    # a tank tuned above the tone is inductive there
    assert tank.admittance(holdtune.TONE_HZ, 3, shift=0.05).imag < 0


def test_side_admittance_in_each_mode():
    # source branch currents flow out of the circuit, so the admittance takes their negative
    assert model_bench.side_admittance("differential", -0.5e-3, 0.5e-3) == pytest.approx(1e-3)
    assert model_bench.side_admittance("common", -1e-3, -3e-3) == pytest.approx(2e-3)


def test_residual_takes_the_worst_in_either_order():
    model = object.__new__(holdtune.Model)
    gains = {0.01: np.array([20.0, 22.0] + [19.0] * 14), 0.02: np.array([20.0, 20.5] + [19.0] * 14)}
    for order in ([0.01, 0.02], [0.02, 0.01]):
        model.search = lambda shift, offset: (0, 1, gains[shift])
        loss, shift, _ = model.residual(order, (4e-3,))
        assert loss == pytest.approx(2.0)
        assert shift == 0.01


def test_detector_slope():
    detector = holdtune.Detector(np.arange(16.0, 33.0, 2.0), 0.7 + 0.012 * np.arange(16.0, 33.0, 2.0), 5e-3)
    assert detector.slope(25.0) == pytest.approx(0.012, rel=1e-6)
    assert detector.levels(25.0) == pytest.approx(0.7 + 0.3, rel=1e-9)


def test_missing_detector_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_detector(tmp_path)


def test_garbled_branch_table_fails():
    with pytest.raises(MeasureError):
        model_bench.complex_columns(CASES / "gain_table_garbled.txt", 2)
