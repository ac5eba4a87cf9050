"""Figures computed from ngspice output for the holdtune benches."""

import math
import subprocess

import numpy as np


class MeasureError(Exception):
    pass


def ngspice(folder, name, deck):
    """Run a deck in batch mode in its folder, and fail on any error line or a stopped transient."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation interrupted" in line.lower()]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice {name} failed: {bad[:3] or done.returncode}")


def read_table(path, columns):
    """Read an ngspice wrdata or echo table with a known number of columns."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not _is_number(words[0]):
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def gain_db(output_peak, source_emf_peak):
    """Voltage gain over the source's available voltage, half its open-circuit voltage."""
    if output_peak <= 0 or source_emf_peak <= 0:
        raise MeasureError("gain needs positive amplitudes")
    return 20 * math.log10(output_peak / (source_emf_peak / 2))


def code_loss_db(gains, chosen):
    """Gain of the best code less that of the chosen one, and the best gain."""
    if len(gains) != 16:
        raise MeasureError(f"expected 16 code gains, found {len(gains)}")
    if not 0 <= chosen < 16:
        raise MeasureError(f"code {chosen} out of range")
    best = max(gains)
    return best - gains[chosen], best


def rising_edges(time, voltage, threshold):
    """Times at which a waveform rises through a threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size:
        raise MeasureError("waveform too short or ragged")
    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycles_between(clock_edges, start, stop):
    """Clock rising edges after start, up to and including stop."""
    if stop <= start:
        raise MeasureError("stop must follow start")
    edges = np.asarray(clock_edges)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def settled_edge(clock_edges, event):
    """The last clock edge at or before an event that follows it, such as done rising."""
    edges = np.asarray(clock_edges)
    earlier = edges[edges <= event]
    if earlier.size == 0:
        raise MeasureError("no clock edge before the event")
    return float(earlier[-1])


def average_power_mw(time, current, supply, start, stop):
    """Mean supply power in mW over a window, from the current drawn from the supply."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("power window outside the run")
    grid = np.linspace(start, stop, 2001)
    drawn = np.interp(grid, time, current)
    return float(np.trapezoid(drawn, grid) / (stop - start) * supply * 1e3)


def decode(levels, supply):
    """Code from bit levels, least significant first."""
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.7 * supply:
            code |= 1 << bit
        elif level > 0.3 * supply:
            raise MeasureError(f"bit {bit} at {level:.3f} V is neither low nor high")
    return code
