"""Envelope settling of the mode-change transient, on tones of known envelope."""

import math

import numpy as np
import pytest

import envelope
from measure import MeasureError

STEP_S = 5e-12


def tone(shape, end=240e-9):
    times = np.arange(0, end + STEP_S / 2, STEP_S)
    return times, shape(times) * np.sin(2 * math.pi * envelope.TONE_HZ * times + 0.3)


def settling(low, tau):
    """1 until 40 ns, then an exponential to low; back to 1 the same way at 140 ns."""
    def shape(times):
        down = low + (1 - low) * np.exp(-np.clip(times - 40e-9, 0, None) / tau)
        up = 1 - (1 - low) * np.exp(-np.clip(times - 140e-9, 0, None) / tau)
        return np.where(times < 40e-9, 1.0, np.where(times < 140e-9, down, up))
    return shape


def test_exponential_settling_has_its_known_time():
    # 0.1 dB about the final 0.25 is reached when 3 exp(-t/tau) = 10^(0.1/20) - 1
    tau = 2e-9
    expected_down = tau * math.log(3 / (10 ** (0.1 / 20) - 1))
    expected_up = tau * math.log(0.75 / (1 - 10 ** (-0.1 / 20)))
    ends, amplitudes = envelope.envelope(*tone(settling(0.25, tau)))
    down, final, level = envelope.settle(ends, amplitudes, 40e-9, 140e-9)
    assert down == pytest.approx(expected_down, abs=0.5e-9)
    assert final == pytest.approx(0.25, rel=1e-3)
    assert level == pytest.approx(20 * math.log10(0.25), abs=0.01)
    up, final, level = envelope.settle(ends, amplitudes, 140e-9, 240e-9)
    assert up == pytest.approx(expected_up, abs=0.5e-9)
    assert level == pytest.approx(-20 * math.log10(0.25), abs=0.01)


def test_a_late_disturbance_sets_the_time():
    base = settling(0.25, 1e-9)

    def shape(times):
        bump = np.where((times > 70e-9) & (times < 72e-9), 1.02, 1.0)
        return base(times) * bump

    ends, amplitudes = envelope.envelope(*tone(shape))
    time, _, _ = envelope.settle(ends, amplitudes, 40e-9, 140e-9)
    assert time == pytest.approx(32e-9, abs=0.6e-9)


def test_a_steady_tone_settles_at_once():
    ends, amplitudes = envelope.envelope(*tone(lambda times: np.full_like(times, 0.5)))
    time, final, level = envelope.settle(ends, amplitudes, 40e-9, 140e-9)
    assert time == 0
    assert final == pytest.approx(0.5, rel=1e-4)
    assert level == pytest.approx(0, abs=1e-3)


def test_short_or_sparse_or_unordered_transients_fail():
    times, values = tone(settling(0.25, 1e-9), end=100e-9)
    ends, amplitudes = envelope.envelope(times, values)
    with pytest.raises(MeasureError):
        envelope.settle(ends, amplitudes, 140e-9, 240e-9)
    with pytest.raises(MeasureError):
        envelope.envelope(times[::20], values[::20])
    with pytest.raises(MeasureError):
        envelope.envelope(times[::-1], values[::-1])
    with pytest.raises(MeasureError):
        envelope.envelope(times[:-1], values)
