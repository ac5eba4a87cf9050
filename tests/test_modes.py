"""Gain-step and ground figures: known answers, worst picks in both orders, bad tables."""

import math
import pathlib

import numpy as np
import pytest

import modes
from measure import MeasureError, read_table

CASES = pathlib.Path(__file__).parent / "cases"


def mode_rows():
    return read_table(CASES / "modes_table.txt", 5)


def test_steps_against_their_nominal():
    figures = modes.mode_figures(mode_rows())
    assert figures["step_01_db"] == pytest.approx(-2.5)
    assert figures["step_error_01_db"] == pytest.approx(-2.5 - 20 * math.log10(0.75))
    assert figures["step_error_10_db"] == pytest.approx(-6.0 + 6.0206, abs=1e-4)
    assert figures["step_error_11_db"] == pytest.approx(-11.8 + 12.0412, abs=1e-4)


def test_phase_spread_across_the_wrap():
    # 179, -179, -175 and 178 degrees lie within 7 degrees of one another, not 358
    assert modes.mode_figures(mode_rows())["phase_spread_deg"] == pytest.approx(7.0)


def test_worst_s11_and_code_loss_in_either_order():
    rows = mode_rows()
    for table in (rows, rows[::-1]):
        figures = modes.mode_figures(table)
        assert figures["s11_modes_db"] == pytest.approx(-9.5)
        assert figures["code_loss_modes_db"] == pytest.approx(0.3)


def test_best_code_below_the_chosen_fails():
    rows = mode_rows()
    rows[2, 4] = rows[2, 1] - 0.5
    with pytest.raises(MeasureError):
        modes.mode_figures(rows)


def test_missing_or_repeated_mode_fails():
    rows = mode_rows()
    with pytest.raises(MeasureError):
        modes.mode_figures(rows[:3])
    rows[3, 0] = 2
    with pytest.raises(MeasureError):
        modes.mode_figures(rows)


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "modes_table_garbled.txt", 5)
    with pytest.raises(MeasureError):
        read_table(CASES / "no_such_table.txt", 5)


def ground_rows(common):
    rows = []
    for mode in (0, 3):
        for nh in (0.0, 0.1, 0.2, 0.3, 0.4, 0.5):
            rows.append([mode, nh, 1.004, common.get((mode, nh), 1.002), 2e10])
    return np.array(rows)


def test_ground_least_and_its_condition_in_either_order():
    rows = ground_rows({(3, 0.3): 0.82, (0, 0.5): 0.95})
    rows[7, 4] = 8.4e9
    for table in (rows, rows[::-1]):
        figures = modes.ground_figures(table)
        assert figures["mu_common_ground_min"] == pytest.approx(0.82)
        assert figures["mu_common_worst_nh"] == pytest.approx(0.3)
        assert figures["mu_common_worst_ghz"] == pytest.approx(20.0)
        assert figures["mu_common_ground_min_00"] == pytest.approx(0.95)
        assert figures["mu_ground_min"] == pytest.approx(1.004)


def test_negative_mu_is_the_least():
    figures = modes.ground_figures(ground_rows({(0, 0.3): -0.41}))
    assert figures["mu_common_ground_min"] == pytest.approx(-0.41)


def test_ground_table_missing_a_condition_fails():
    rows = ground_rows({})
    with pytest.raises(MeasureError):
        modes.ground_figures(rows[:-1])
    rows[4, 1] = 0.6
    with pytest.raises(MeasureError):
        modes.ground_figures(rows)
