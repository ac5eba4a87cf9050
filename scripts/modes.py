"""Figures of the gain step and of the ground deck, from the tables their decks write."""

import math
import os
import sys

import numpy as np

from measure import MeasureError, read_table

# tank segments on in gain 00, 01, 10, 11
TANK_SEGMENTS = (4, 3, 2, 1)
GROUND_NH = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
GROUND_MODES = (0, 3)


def nominal_step_db(mode):
    return 20 * math.log10(TANK_SEGMENTS[mode] / 4)


def mode_figures(table):
    """Step errors, worst s11, phase spread and worst code loss over the four modes.

    table rows: mode, gain (dB), phase (degrees), worst s11 (dB), gain of the mode's best
    code (dB), each at the code that is best in gain 00.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5:
        raise MeasureError("the modes table needs five columns")
    if sorted(table[:, 0].tolist()) != [0, 1, 2, 3]:
        raise MeasureError("the modes table must hold modes 0 to 3 once each")
    rows = {int(row[0]): row for row in table}
    gain_00 = rows[0][1]
    figures = {"gain_00_db": gain_00}
    for mode, name in ((1, "01"), (2, "10"), (3, "11")):
        step = rows[mode][1] - gain_00
        figures[f"step_{name}_db"] = step
        figures[f"step_error_{name}_db"] = step - nominal_step_db(mode)

    # phases against gain 00, wrapped, so that a spread across +-180 degrees stays small
    offsets = [(rows[mode][2] - rows[0][2] + 180) % 360 - 180 for mode in range(4)]
    figures["phase_spread_deg"] = max(offsets) - min(offsets)
    figures["s11_modes_db"] = max(rows[mode][3] for mode in range(4))
    losses = [rows[mode][4] - rows[mode][1] for mode in range(4)]
    if min(losses) < -1e-6:
        raise MeasureError("a mode's best code has less gain than the gain-00 code")
    figures["code_loss_modes_db"] = max(losses)
    return figures


def ground_figures(table):
    """Least differential and common-mode mu over the ground inductances and modes.

    table rows: mode, ground inductance (nH), least differential mu, least common-mode mu,
    frequency of the common-mode least (Hz).
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5:
        raise MeasureError("the ground table needs five columns")
    expected = sorted((mode, nh) for mode in GROUND_MODES for nh in GROUND_NH)
    found = sorted((int(row[0]), round(row[1], 3)) for row in table)
    if found != expected:
        raise MeasureError("the ground table must hold gain 00 and 11 at 0 to 0.5 nH once each")
    worst = table[np.argmin(table[:, 3])]
    return {
        "mu_ground_min": float(table[:, 2].min()),
        "mu_common_ground_min": float(worst[3]),
        "mu_common_worst_nh": float(worst[1]),
        "mu_common_worst_ghz": float(worst[4]) / 1e9,
        "mu_common_ground_min_00": float(table[table[:, 0] == 0, 3].min()),
        "mu_common_ground_min_11": float(table[table[:, 0] == 3, 3].min()),
    }


def main(kind):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if kind == "modes":
        figures = mode_figures(read_table(os.path.join(folder, "modes.txt"), 5))
    elif kind == "ground":
        figures = ground_figures(read_table(os.path.join(folder, "ground.txt"), 5))
    else:
        raise MeasureError(f"unknown table {kind!r}, expected modes or ground")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except MeasureError as error:
        sys.exit(f"modes: {error}")
