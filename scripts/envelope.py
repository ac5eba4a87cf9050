"""Output envelope of the mode-change transient and its settling after each enable step."""

import math
import os
import sys

import numpy as np

from measure import MeasureError, read_table

TONE_HZ = 2.4e9
# enable steps of benches/mode_change.sp: 111 to 000, then back
CHANGES_S = {"to_11": 40e-9, "to_00": 140e-9}
END_S = 240e-9
# the final value is the mean envelope over the last stretch before the next step
FINAL_SPAN_S = 20e-9
BAND_DB = 0.1


def envelope(times, values, tone_hz=TONE_HZ):
    """Peak amplitude of the tone in each whole period, by a least-squares fit.

    Returns the windows' end times and amplitudes.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 16:
        raise MeasureError("the transient needs matching time and value columns")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("time must rise")
    period = 1 / tone_hz
    if np.max(np.diff(times)) > period / 16:
        raise MeasureError("fewer than 16 samples a period")
    edges = np.arange(times[0], times[-1] - period / 2, period)
    ends, amplitudes = [], []
    for start in edges:
        stop = start + period
        inside = (times >= start) & (times < stop)
        if stop > times[-1] + period * 1e-6:
            break
        phase = 2 * math.pi * tone_hz * times[inside]
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
        (cosine, sine, _), *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
        ends.append(stop)
        amplitudes.append(math.hypot(cosine, sine))
    return np.array(ends), np.array(amplitudes)


def settle(ends, amplitudes, change, next_change, band_db=BAND_DB, final_span=FINAL_SPAN_S):
    """Time from a step until the envelope stays within band_db of its final value, the
    final value, and its level in dB against the envelope just before the step."""
    if not ends[0] < change < next_change - final_span <= ends[-1] + 1e-12:
        raise MeasureError("the transient does not span the step and its final stretch")
    final_window = (ends > next_change - final_span) & (ends <= next_change)
    before_window = (ends > change - 5e-9) & (ends <= change)
    if not final_window.any() or not before_window.any():
        raise MeasureError("no whole period in the final stretch or before the step")
    final = amplitudes[final_window].mean()
    before = amplitudes[before_window].mean()
    if final <= 0 or before <= 0:
        raise MeasureError("the envelope must be positive")
    after = (ends > change) & (ends <= next_change)
    error_db = np.abs(20 * np.log10(np.maximum(amplitudes[after], 1e-30) / final))
    outside = np.nonzero(error_db > band_db)[0]
    settled_at = ends[after][outside[-1]] if outside.size else change
    return settled_at - change, final, 20 * math.log10(final / before)


def main():
    table = read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mode_change.txt"), 2)
    ends, amplitudes = envelope(table[:, 0], table[:, 1])
    steps = sorted(CHANGES_S.items(), key=lambda item: item[1])
    for index, (name, change) in enumerate(steps):
        following = steps[index + 1][1] if index + 1 < len(steps) else END_S
        time, _, level_db = settle(ends, amplitudes, change, following)
        print(f"settle_{name}_ns = {time * 1e9:.3f}")
        print(f"step_{name}_db = {level_db:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"envelope: {error}")
