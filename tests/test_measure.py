import math
import pathlib

import numpy as np
import pytest

import measure
from measure import (MeasureError, average_power_mw, code_loss_db, cycles_between, decode, gain_db, read_table,
                     rising_edges)

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_gain_is_over_half_the_open_circuit_voltage():
    # 0.356 V out for a 35.6 mV source: 20 times the available 17.8 mV
    assert gain_db(0.356, 35.6e-3) == pytest.approx(26.02, abs=0.01)


def test_gain_falls_when_output_falls():
    assert gain_db(0.178, 35.6e-3) == pytest.approx(20.0, abs=0.01)
    assert gain_db(0.178, 35.6e-3) < gain_db(0.356, 35.6e-3)


def test_gain_rejects_zero_output():
    with pytest.raises(MeasureError):
        gain_db(0.0, 35.6e-3)


def test_code_loss_against_best_in_both_orders():
    rising = [20.0 + 0.1 * code for code in range(16)]
    falling = rising[::-1]
    assert code_loss_db(rising, 3) == pytest.approx((1.2, 21.5))
    assert code_loss_db(falling, 0) == pytest.approx((0.0, 21.5))
    assert code_loss_db(falling, 3) == pytest.approx((0.3, 21.5))
    assert code_loss_db(falling, 15) == pytest.approx((1.5, 21.5))


def test_code_loss_needs_sixteen_codes():
    with pytest.raises(MeasureError):
        code_loss_db([20.0] * 15, 0)
    with pytest.raises(MeasureError):
        code_loss_db([20.0] * 16, 16)


def test_rising_edges_of_a_clock():
    time = np.linspace(0, 100e-9, 100001)
    clock = np.where((time % 10e-9) < 5e-9, 1.2, 0.0)
    edges = rising_edges(time, clock, 0.6)
    # edges at 10, 20, ... 90 ns: the start at t=0 is no edge
    assert len(edges) == 9
    assert edges[0] == pytest.approx(10e-9, abs=2e-12)


def test_falling_edges_are_not_counted():
    time = np.linspace(0, 20e-9, 2001)
    falling = np.where(time < 10e-9, 1.2, 0.0)
    assert len(rising_edges(time, falling, 0.6)) == 0


def test_cycles_count_edges_after_release_up_to_done():
    edges = 5e-9 + 10e-9 * np.arange(60)
    # release at 20 ns, done rising 2 ns after the edge at 535 ns
    assert cycles_between(edges, 20e-9, 537e-9) == 52
    assert cycles_between(edges, 20e-9, 535e-9) == 52
    assert cycles_between(edges, 20e-9, 534e-9) == 51


def test_cycles_need_done_after_release():
    with pytest.raises(MeasureError):
        cycles_between(np.arange(10.0), 5.0, 4.0)


def test_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 8e-3)
    assert average_power_mw(time, current, 1.2, 10e-9, 90e-9) == pytest.approx(9.6, rel=1e-6)


def test_power_averages_a_pulsed_current():
    time = np.linspace(0, 100e-9, 100001)
    current = np.where(time < 50e-9, 10e-3, 0.0)
    assert average_power_mw(time, current, 1.0, 0, 100e-9) == pytest.approx(5.0, rel=1e-3)


def test_power_window_must_lie_in_the_run():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        average_power_mw(time, np.ones(11), 1.2, 50e-9, 200e-9)


def test_decode_is_least_significant_first():
    assert decode([1.2, 0.0, 0.0, 1.2], 1.2) == 9
    assert decode([0.0, 1.2, 1.2, 0.0], 1.2) == 6


def test_decode_rejects_a_mid_level():
    with pytest.raises(MeasureError):
        decode([0.6, 0.0, 0.0, 0.0], 1.2)


def test_read_table_of_a_good_file():
    table = read_table(CASES / "gain_table.txt", 2)
    assert table.shape == (16, 2)
    assert table[11, 1] == pytest.approx(0.4)


def test_read_table_missing_file_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "no_such_file.txt", 2)


def test_read_table_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "gain_table_garbled.txt", 2)


def test_read_table_truncated_row_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "gain_table_truncated.txt", 2)


def test_read_table_empty_file_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "empty.txt", 2)


def test_emf_of_minus_25_dbm():
    # 8 R P for the open-circuit peak
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-25 / 10))
    assert emf == pytest.approx(35.57e-3, rel=1e-3)


def test_ngspice_runs_a_good_deck(tmp_path):
    measure.ngspice(tmp_path, "divider", "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                    "echo \"$&v(b)\" > half.txt\n.endc\n.end\n")
    assert float((tmp_path / "half.txt").read_text()) == pytest.approx(0.5)


def test_ngspice_fails_on_an_error(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.ngspice(tmp_path, "broken", "broken\nv1 a 0 dc 1\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n")
