#!/usr/bin/env python3
"""The datasheet's table of the model's fitted parameters and figures at each corner.

Reads the figures that the model bench and the cal bench print as name = value in the
command.log of each corner's run folder, and writes a reStructuredText list table.
"""

import argparse
import pathlib
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# label, then the figures joined by " / ", each as (bench, name, format)
ROWS = [
    ("Input network", None),
    ("Gate coil (nH, Ω)", [("model", "gate_coil_nh", ".2f"), ("model", "gate_coil_ohm", ".2f")]),
    ("Source coil (nH, Ω)", [("model", "source_coil_nh", ".3f"), ("model", "source_coil_ohm", ".2f")]),
    ("Input device g_m (mS)", [("model", "input_gm_ms", ".1f")]),
    ("C_gs, C_gd of the input device (fF)", [("model", "gate_source_ff", ".0f"), ("model", "gate_mid_ff", ".0f")]),
    ("Channel noise, S_id / 4kTg_m", [("model", "channel_gamma", ".2f")]),
    ("Z_in at the input node, highest-gain code (Ω)", [("model", "input_ohm", ".1f"),
                                                      ("model", "input_reactance_ohm", "+.1f")]),
    ("Gate voltage over the side's source voltage (dB)", [("model", "gate_gain_db", ".2f")]),
    ("Cascode", None),
    ("Cascode g_m (mS), middle node (fF)", [("model", "cascode_gm_ms", ".1f"), ("model", "mid_ff", ".0f")]),
    ("Effective G_m (mS)", [("model", "effective_gm_ms", ".1f")]),
    ("Core output, R (kΩ) and C (fF)", [("model", "output_kohm", ".2f"), ("model", "output_ff", ".0f")]),
    ("Tank", None),
    ("Tank coil (nH, Ω)", [("model", "tank_nh", ".3f"), ("model", "tank_ohm", ".3f")]),
    ("Bank with its fixed capacitors, code 0 and code 15 (fF)", [("model", "bank_min_ff", ".0f"), ("model", "bank_max_ff", ".0f")]),
    ("Bank Q at code 15", [("model", "bank_max_q", ".0f")]),
    ("Mixer load (Ω, fF)", [("model", "mixer_ohm", ".0f"), ("model", "mixer_ff", ".0f")]),
    ("Detector load, small signal (kΩ, fF)", [("model", "detector_kohm", ".0f"), ("model", "detector_ff", ".0f")]),
    ("Tank's parallel resistance at the highest-gain code (Ω)", [("model", "tank_kohm", "ohm")]),
    ("Gain", None),
    ("Highest-gain code, model / transistors", [("model", "model_code", "d"), ("model", "transistor_code", "d")]),
    ("Gain at that code (dB), model / transistors", [("model", "model_gain_db", ".2f"),
                                                    ("model", "transistor_gain_db", ".2f")]),
    ("Worst gain error over the 16 codes (dB), and its code", [("model", "gain_error_db", ".3f"),
                                                              ("model", "gain_error_code", "d")]),
    ("Noise figure (dB), model / transistors", [("model", "model_nf_db", ".2f"), ("model", "transistor_nf_db", ".2f")]),
    ("Worst S11, 2.4 to 2.5 GHz (dB), model / transistors", [("model", "model_s11_db", ".1f"),
                                                            ("model", "transistor_s11_db", ".1f")]),
    ("Supply to one output (dB), model / transistors", [("model", "model_supply_side_db", ".2f"),
                                                       ("model", "transistor_supply_side_db", ".2f")]),
    ("Supply rejection with the halves' mismatch (dB), model", [("model", "model_rejection_db", ".1f")]),
    ("Search", None),
    ("Detector slope at the highest-gain code (mV/dB)", [("model", "slope_mv_db", ".1f")]),
    ("Decision threshold, one decision from reset (mV)", [("model", "threshold_mv", ".2f")]),
    ("Drift of the best hold over a search (mV, + in a win's favour)", [("model", "droop_mv", "+.2f")]),
    ("Chosen code and code loss (dB), model", [("model", "model_chosen_code", "d"),
                                               ("model", "model_code_loss_db", ".3f")]),
    ("Chosen code and code loss (dB), cal transient", [("cal", "code", "d"), ("cal", "loss_db", ".3f")]),
    ("Calibration residual over 200 shifts and ±4 mV (dB)", [("model", "residual_db", ".2f")]),
    ("Shift and offset of the residual", [("model", "residual_shift_pct", "shift"),
                                          ("model", "residual_offset_mv", "offset")]),
]


class TableError(Exception):
    pass


def read_figures(path):
    """Every name = value line of a command log, as numbers."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError as error:
                raise TableError(f"{path}: {words[0]} is not a number: {words[2]!r}") from error
    return figures


def cell(value, form):
    if form == "d":
        if value != round(value):
            raise TableError(f"a code of {value} is not whole")
        return str(int(value))
    if form == "ohm":
        return f"{1e3 * value:.0f}"
    if form == "shift":
        return f"{value:+.1f}%"
    if form == "offset":
        return f"{value:+.1f} mV"
    return format(value, form)


def table(folders, corners, label):
    figures = {bench: {corner: read_figures(folder / corner / "command.log") for corner in corners}
               for bench, folder in folders.items()}
    lines = [f".. written by scripts/model_table.py from {label}", "",
             ".. list-table::", "   :header-rows: 1", f"   :widths: 40 {' '.join(['15'] * len(corners))}", "",
             "   * - Figure"] + [f"     - {corner}" for corner in corners]
    for name, parts in ROWS:
        if parts is None:
            lines += [f"   * - **{name}**"] + ["     -"] * len(corners)
            continue
        lines.append(f"   * - {name}")
        for corner in corners:
            values = []
            for bench, figure, form in parts:
                try:
                    value = figures[bench][corner][figure]
                except KeyError as error:
                    raise TableError(f"the {bench} run at {corner} gives no {figure}") from error
                values.append(cell(value, form))
            lines.append(f"     - {' / '.join(values)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=pathlib.Path, required=True, help="the model bench's spec folder")
    parser.add_argument("--cal", type=pathlib.Path, required=True, help="the cal bench's spec folder")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    options = parser.parse_args()
    try:
        text = table({"model": options.model, "cal": options.cal}, options.corners.split(","), options.label)
    except TableError as error:
        sys.exit(f"model_table: {error}")
    options.output.write_text(text)


if __name__ == "__main__":
    main()
