#!/usr/bin/env python3
"""Datasheet plots from a model bench run: gain of the 16 codes, and noise figure and S11, against frequency."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import MeasureError, read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder of one model bench run, holding model_curves.txt")
    parser.add_argument("output", type=pathlib.Path, help="folder for the plots")
    parser.add_argument("--label", required=True, help="the run, named under each plot")
    options = parser.parse_args()

    curves = read_table(options.run / "model_curves.txt", 1 + 32 + 4)
    frequency = curves[:, 0] / 1e9
    model = curves[:, 1:17]
    transistors = curves[:, 17:33]
    noise_model, noise, match_model, match = curves[:, 33:37].T

    colours = plt.cm.viridis(np.linspace(0, 1, 16))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for code in range(16):
        axes.plot(frequency, transistors[:, code], color=colours[code], linewidth=1.2,
                  label="transistors" if code == 0 else None)
        axes.plot(frequency, model[:, code], color=colours[code], linestyle=":", linewidth=1.6,
                  label="model" if code == 0 else None)
    axes.axvline(2.4, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(10, 30)
    axes.set_title("gain of codes 0 (dark) to 15 (light)", fontsize=9)
    axes.legend(fontsize=8, loc="lower center")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, options.label, fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(options.output / "gain_codes.png")

    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 2.8), dpi=90)
    left.plot(frequency, noise, label="transistors")
    left.plot(frequency, noise_model, linestyle=":", label="model")
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("noise figure (dB)")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.plot(frequency, match, label="transistors")
    right.plot(frequency, match_model, linestyle=":", label="model")
    right.axvspan(2.4, 2.5, color="grey", alpha=0.15)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("S11 (dB)")
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    figure.text(0.01, 0.01, options.label, fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(options.output / "noise_match.png")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"plot_datasheet: {error}")
