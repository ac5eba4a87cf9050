import pathlib

import pytest

import datasheet_table

CASES = pathlib.Path(__file__).parent / "cases"


def rows():
    return datasheet_table.limits(CASES / "datasheet_limits.toml")


def test_worst_follows_the_limit_in_either_order():
    assert datasheet_table.worst([24.0, 23.5], 20, None) == 23.5
    assert datasheet_table.worst([23.5, 24.0], 20, None) == 23.5
    assert datasheet_table.worst([0.2, 0.6], None, 1) == 0.6
    assert datasheet_table.worst([0.6, 0.2], None, 1) == 0.6


def test_margin_sign():
    assert datasheet_table.margin(23.5, 20, None) == pytest.approx(3.5)
    assert datasheet_table.margin(0.6, None, 1) == pytest.approx(0.4)
    assert datasheet_table.margin(1.2, None, 1) == pytest.approx(-0.2)


def test_table_takes_each_corner_worst():
    text = datasheet_table.table(rows(), datasheet_table.read_values(CASES / "datasheet_values.csv"))
    gain = text.split("* - gain")[1].split("* - loss")[0]
    assert "- 23.5\n" in gain and "- 24.5\n" in gain and "- 3.5 dB" in gain
    loss = text.split("* - loss")[1]
    assert "- 0.6\n" in loss and "- 0.4 dB" in loss


def test_missing_row_fails():
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    del values["loss"]
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(rows(), values)


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")
