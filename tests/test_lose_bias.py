"""The lose-bias scan: the worst over corners, the least over steps, and its inputs."""

import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import lose_bias  # noqa: E402
from measure import MeasureError  # noqa: E402


class StubModel:
    """A residual that grows linearly away from a best threshold, in dB per mV."""

    def __init__(self, threshold, best, rate):
        self.detector = types.SimpleNamespace(threshold=threshold)
        self.best, self.rate = best, rate

    def residual(self, shifts, offsets, threshold, table):
        return (self.rate * abs(threshold - self.best) * 1e3 + 0.1, None, None)


def corners(*models):
    return [(f"c{index}", model, None) for index, model in enumerate(models)]


def test_least_of_the_worst_in_either_order():
    # one corner wants the threshold 2 mV lower, the other 1 mV higher; at the same rate
    # the worst of the two is least halfway, 0.5 mV lower
    low = StubModel(2e-3, 0.0, 0.2)
    high = StubModel(2e-3, 3e-3, 0.2)
    steps = [-2.0, -1.0, -0.5, 0.0, 1.0]
    for order in ((low, high), (high, low)):
        rows, (worst, step) = lose_bias.scan(corners(*order), [0.0], steps)
        assert step == -0.5
        assert worst == pytest.approx(0.1 + 0.2 * 1.5)
        assert [max(losses) for _, losses in rows] == pytest.approx([0.7, 0.5, 0.4, 0.5, 0.7])


def test_a_steeper_corner_pulls_the_least_towards_it():
    rows, (worst, step) = lose_bias.scan(corners(StubModel(2e-3, 0.0, 1.0), StubModel(2e-3, 3e-3, 0.1)),
                                         [0.0], [-2.0, -1.0, 0.0])
    assert step == -2.0
    assert worst == pytest.approx(0.1 + 0.1 * 3)


def test_nothing_to_scan_fails():
    with pytest.raises(MeasureError):
        lose_bias.scan([], [0.0], [0.0])


def test_temperature_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text(".lib models tt\n.temp 85\n")
    assert lose_bias.temperature(tmp_path) == pytest.approx(358.15)


def test_missing_or_garbled_header_fails(tmp_path):
    with pytest.raises(OSError):
        lose_bias.temperature(tmp_path)
    (tmp_path / "header.spice").write_text(".lib models tt\n")
    with pytest.raises(MeasureError):
        lose_bias.temperature(tmp_path)
