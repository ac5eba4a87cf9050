#!/usr/bin/env python3
"""Lose bias for the least worst code loss, from the model bench's block runs at several corners.

The threshold of every corner moves by the same amount as the lose capacitor changes, and the
worst loss over the tank shifts, the comparator offsets within the specification's limit and
the corner's droop is taken at each step.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from measure import MeasureError
import model_bench

STEPS_MV = np.arange(-4.0, 4.01, 0.25)


def temperature(folder):
    """The corner's temperature from the run's header, in kelvin."""
    match = re.search(r"^\.temp\s+(\S+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{folder}/header.spice gives no temperature")
    return float(match.group(1)) + 273.15


def scan(corners, shifts, steps_mv=STEPS_MV):
    """Each step's losses at every corner, and the least of the corners' worst with its step.

    corners holds (name, model, table) with each model's residual over the tank shifts and the
    bench's offsets, the threshold moved by the step.
    """
    rows = []
    for step in steps_mv:
        losses = [model.residual(shifts, model_bench.OFFSETS_V, model.detector.threshold + step * 1e-3, table)[0]
                  for _, model, table in corners]
        rows.append((step, losses))
    if not rows or not corners:
        raise MeasureError("no corner or no step to scan")
    least = min((max(losses), step) for step, losses in rows)
    return rows, least


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, nargs="+", help="model bench run folders, one a corner")
    options = parser.parse_args()

    shifts = np.random.default_rng(model_bench.SEED).uniform(-0.08, 0.08, model_bench.SHIFTS)
    corners = []
    for folder in options.runs:
        model = model_bench.build(folder, temperature(folder))
        corners.append((folder.name, model, model.shifted(shifts)))
        print(f"{folder.name}: threshold {1e3 * model.detector.threshold:.3f} mV, "
              f"droop {1e3 * model.detector.droop * model_bench.SEARCH_TIME:.3f} mV a search")

    print("change (mV)  " + "  ".join(f"{name:>11}" for name, _, _ in corners) + "        worst")
    rows, (worst, step) = scan(corners, shifts)
    for step_mv, losses in rows:
        print(f"{step_mv:+11.2f}  " + "  ".join(f"{loss:11.3f}" for loss in losses) + f"  {max(losses):11.3f}")
    print(f"least worst loss {worst:.3f} dB with the threshold moved by {step:+.2f} mV")

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"lose_bias: {error}")
