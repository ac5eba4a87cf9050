import pathlib
import sys

import pytest

from logic_bench import BenchError, count, figure, run
from logic_cases import CODES, case_line, chosen_code

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def output(name):
    return (CASES / name).read_text()


def step(size):
    """Code 1 a given step above code 0, every other code far below."""
    return [900.0, 900.0 + size] + [800.0] * (CODES - 2)


# figure lines

def test_failures_read_from_testbench_output():
    assert figure(output("logic_tb_output.txt"), "failures") == 3


def test_unknown_outputs_read_from_reset_output():
    assert figure(output("logic_reset_output.txt"), "unknown_outputs") == 2


def test_cases_read_line():
    assert count(output("logic_tb_output.txt"), r"^cases read: (\d+)$", "the cases read") == 191


@pytest.mark.parametrize("name", ["logic_tb_output_missing.txt", "logic_tb_output_garbled.txt",
                                  "logic_tb_output_negative.txt", "logic_tb_output_twice.txt"])
def test_bad_failures_line_is_an_error(name):
    with pytest.raises(BenchError):
        figure(output(name), "failures")


def test_reset_figure_missing_from_testbench_output():
    with pytest.raises(BenchError):
        figure(output("logic_tb_output.txt"), "unknown_outputs")


def test_failed_command_is_an_error(tmp_path):
    with pytest.raises(BenchError):
        run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "exit.log")


# the search's rule

def test_step_above_lose_bias_wins():
    assert chosen_code(step(6.0), 5.0, 0.0, 0.0)[0] == 1
    assert chosen_code(step(4.0), 5.0, 0.0, 0.0)[0] == 0


def test_tie_with_lose_bias_loses():
    assert chosen_code(step(5.0), 5.0, 0.0, 0.0)[0] == 0
    assert chosen_code(step(1.0), 5.0, 4.0, 0.0)[0] == 0


def test_positive_offset_favours_new_level():
    assert chosen_code(step(2.0), 5.0, 4.0, 0.0)[0] == 1
    assert chosen_code(step(8.0), 5.0, -4.0, 0.0)[0] == 0


def test_positive_held_error_favours_new_level():
    assert chosen_code(step(4.5), 5.0, 0.0, 1.0)[0] == 1
    assert chosen_code(step(5.5), 5.0, 0.0, -1.0)[0] == 0


def test_win_replaces_held_level():
    # code 2 beats code 0 by 8 mV but code 1 by only 2 mV
    levels = [900.0, 906.0, 908.0] + [800.0] * (CODES - 3)
    best, kept = chosen_code(levels, 5.0, 0.0, 0.0)
    assert best == 1
    assert kept[:3] == [True, True, False]


def test_stuck_comparator():
    levels = [900.0 + 10.0 * code for code in range(CODES)]
    assert chosen_code(levels, 5.0, 0.0, 0.0, "stuck0") == (0, [True] + [False] * (CODES - 1))
    assert chosen_code(levels[::-1], 5.0, 0.0, 0.0, "stuck1") == (15, [True] * CODES)


def test_case_line_holds_every_field():
    fields = case_line("ramp", "none", 5.0, 4.0, -1.0, [900.0 + 3.0 * code for code in range(CODES)]).split()
    assert len(fields) == 6 + CODES
    assert fields[:6] == ["ramp", "none", "15", "5", "4", "-1"]
