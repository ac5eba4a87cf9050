#!/usr/bin/env python3
"""Cases for the calibration logic's testbench: the envelope level of each code and the decision's errors."""

import argparse
import collections
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

CODES = 16
# of the order of the decision threshold through the branches and comparator in one
# decision from reset, 2.43 to 2.70 mV with every block drawn (runs/decide.txt)
LOSE_BIAS_MV = 2.0
LEVEL_AT_0_DB_MV = 600.0
OFFSETS_MV = (-4.0, 0.0, 4.0)
HELD_ERRORS_MV = (-1.0, 0.0, 1.0)
STUCK_MODES = ("none", "stuck0", "stuck1")

# tank shifts: both ends of the range and nominal, then random ones
SEED = 2403
SHIFT_LIMIT = 0.08
RANDOM_SHIFTS = 13
SLOPES_MV_PER_DB = (11.0, 13.0)


def chosen_code(levels, lose_bias, offset, held_error, stuck="none"):
    """The code that the search keeps, and whether each code was kept."""
    if stuck not in STUCK_MODES:
        raise ValueError(f"unknown stuck mode {stuck}")
    best, held = 0, levels[0]
    kept = [True]
    for index in range(1, CODES):
        wins = stuck == "stuck1" or (stuck == "none" and levels[index] - held + offset - lose_bias + held_error > 0)
        kept.append(wins)
        if wins:
            best, held = index, levels[index]
    return best, kept


def rounded(levels):
    """Levels as the case file holds them, so that both rules see the same numbers."""
    return [float(f"{level:.4f}") for level in levels]


# a tank of the design values alone behind the design's transconductance, so that the
# cases need no simulation: 1 nH coil of Q 10, two 31.6 um fixed MIM squares and 8.7 um
# units per code, the mixer's 2 kohm and 150 fF
CMIM_F_PER_M2 = 1.5e-3
COIL_H = 1e-9
FIXED_F = 2 * 31.6e-6 ** 2 * CMIM_F_PER_M2
UNIT_F = 8.7e-6 ** 2 * CMIM_F_PER_M2
LOAD_F = 150e-15
LOAD_S = 1 / 2e3
DESIGN_TRANSCONDUCTANCE_S = 0.069


def design_gains_db(holdtune, shift):
    """Gain of each code at the tone: y = (1 + shift)^-2 / (R + jwL) + jw (C_fixed + code C_unit + C_load) + G_load."""
    omega = 2 * np.pi * holdtune.TONE_HZ
    coil = holdtune.series_admittance(holdtune.TONE_HZ, COIL_H, omega * COIL_H / 10) / (1 + shift) ** 2
    codes = np.arange(CODES)
    admittance = coil + 1j * omega * (FIXED_F + codes * UNIT_F + LOAD_F) + LOAD_S
    return holdtune.gain_from_side(DESIGN_TRANSCONDUCTANCE_S / admittance)


def model_cases():
    sys.path.insert(0, str(ROOT / "model"))
    import holdtune

    generator = np.random.default_rng(SEED)
    shifts = [-SHIFT_LIMIT, 0.0, SHIFT_LIMIT] + list(generator.uniform(-SHIFT_LIMIT, SHIFT_LIMIT, RANDOM_SHIFTS))
    slopes = generator.uniform(*SLOPES_MV_PER_DB, len(shifts))

    cases = []
    nominal = None
    for number, (shift, slope) in enumerate(zip(shifts, slopes)):
        gains = np.asarray(design_gains_db(holdtune, shift), dtype=float)
        if gains.shape != (CODES,) or not np.all(np.isfinite(gains)):
            raise ValueError(f"design_gains_db gave {gains.shape} values at shift {shift:+.4f}, expected {CODES} finite")
        levels = slope * gains + LEVEL_AT_0_DB_MV
        if shift == 0.0:
            nominal = levels
        for offset in OFFSETS_MV:
            for held_error in HELD_ERRORS_MV:
                name = f"model{number:02d}_shift{100 * shift:+.2f}_offset{offset:+g}_held{held_error:+g}"
                cases.append(("model", name, "none", LOSE_BIAS_MV, offset, held_error, levels))
    return cases, nominal


def peaked(top, width=3.0, height=40.0):
    codes = np.arange(CODES)
    return 880.0 + height / (1 + ((codes - top) / width) ** 2)


def hand_cases(nominal_levels):
    cases = []

    def add(kind, name, levels, offset=0.0, held_error=0.0, stuck="none", lose_bias=LOSE_BIAS_MV):
        cases.append((kind, name, stuck, lose_bias, offset, held_error, np.asarray(levels, dtype=float)))

    # equal top levels, the earlier code must stay
    two = peaked(6.5)
    two[6] = two[7] = 925.0
    three = peaked(9.0)
    three[8] = three[9] = three[10] = 925.0
    for offset in OFFSETS_MV:
        for held_error in HELD_ERRORS_MV:
            add("tie", f"tie_two_offset{offset:+g}_held{held_error:+g}", two, offset, held_error)
    add("tie", "tie_three", three)
    add("tie", "tie_three_offset+4_held+1", three, 4.0, 1.0)

    # steps smaller than the lose bias, and steps right at it
    add("tie", "ramp_1.5mv", 900.0 + 1.5 * np.arange(CODES))
    add("tie", "ramp_1.9mv", 900.0 + 1.9 * np.arange(CODES))
    add("tie", "ramp_1.9mv_offset+4", 900.0 + 1.9 * np.arange(CODES), 4.0)
    add("tie", "ramp_1.9mv_offset-4", 900.0 + 1.9 * np.arange(CODES), -4.0)
    add("tie", "ramp_2mv", 900.0 + 2.0 * np.arange(CODES))
    add("tie", "ramp_2.001mv", 900.0 + 2.001 * np.arange(CODES))
    add("tie", "ramp_1mv_offset+4", 900.0 + 1.0 * np.arange(CODES), 4.0)
    add("tie", "ramp_1mv_offset+4_held+1", 900.0 + 1.0 * np.arange(CODES), 4.0, 1.0)
    add("tie", "ramp_10mv_offset-4_held-1", 900.0 + 10.0 * np.arange(CODES), -4.0, -1.0)
    add("tie", "within_bias_of_peak", [900, 903, 906, 909, 912, 915, 918, 921, 920.5, 920, 919.5, 919, 918.5, 918,
                                       917.5, 917])

    # the peak at either end of the bank
    for offset in OFFSETS_MV:
        add("peak_0", f"peak_on_0_offset{offset:+g}", 960.0 - 12.0 * np.arange(CODES), offset)
        add("peak_15", f"peak_on_15_offset{offset:+g}", 780.0 + 12.0 * np.arange(CODES), offset)
    add("peak_0", "peak_on_0_shallow", peaked(0.0, width=12.0))
    add("peak_15", "peak_on_15_shallow", peaked(15.0, width=12.0))
    add("peak_15", "peak_on_15_late", [900.0] * 15 + [906.0])

    # flat levels
    for offset in OFFSETS_MV:
        for held_error in HELD_ERRORS_MV:
            add("flat", f"flat_offset{offset:+g}_held{held_error:+g}", [910.0] * CODES, offset, held_error)

    # the comparator stuck at either level
    for stuck in ("stuck0", "stuck1"):
        add(stuck, f"{stuck}_nominal", nominal_levels, stuck=stuck)
        add(stuck, f"{stuck}_peak_on_15", 780.0 + 12.0 * np.arange(CODES), stuck=stuck)
        add(stuck, f"{stuck}_peak_on_0", 960.0 - 12.0 * np.arange(CODES), stuck=stuck)
        add(stuck, f"{stuck}_flat", [910.0] * CODES, stuck=stuck)
    return cases


def case_line(name, stuck, lose_bias, offset, held_error, levels):
    levels = rounded(levels)
    code, _ = chosen_code(levels, lose_bias, offset, held_error, stuck)
    numbers = " ".join(f"{level:.4f}" for level in levels)
    return f"{name} {stuck} {code} {lose_bias:g} {offset:g} {held_error:g} {numbers}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, help="case file to write")
    arguments = parser.parse_args()

    cases, nominal = model_cases()
    cases += hand_cases(nominal)

    names = [case[1] for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names must be unique")

    lines = ["# name, stuck mode, chosen code, lose bias, offset, held error (mV), levels of codes 0 to 15 (mV)"]
    lines += [case_line(*case[1:]) for case in cases]
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")

    kinds = collections.Counter(case[0] for case in cases)
    print(f"wrote {len(cases)} cases to {arguments.out}")
    print("cases by kind: " + ", ".join(f"{kind} {count}" for kind, count in kinds.items()))


if __name__ == "__main__":
    main()
