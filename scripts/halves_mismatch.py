#!/usr/bin/env python3
"""Mismatch of the two halves' supply coupling over the supply rejection's mismatch samples, for the model."""

import argparse
import datetime
import math
import pathlib
import re
import statistics
import sys

HEADING = "per sample, from "
DATE = re.compile(r"run of (\d{4}-\d\d-\d\d \d\d:\d\d UTC)")
SAMPLE = re.compile(r"psrr (\w+) sample (\d+): (.+)")
FIGURE = re.compile(r"(\w+)=(\S+)")


class MismatchError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for word in text.split(", "):
        match = FIGURE.fullmatch(word)
        if not match or match.group(1) in figures:
            return None
        try:
            value = float(match.group(2))
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        figures[match.group(1)] = value
    return figures


def read_samples(path):
    """Date of the run, its corner and each sample's mismatch_pct."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}") from None
    date = DATE.fullmatch(lines[0]) if lines else None
    if not date:
        raise MismatchError(f"{path}: the first line must be the run's date ('run of ...')")
    starts = [index for index, line in enumerate(lines) if line.startswith(HEADING)]
    if len(starts) != 1:
        raise MismatchError(f"{path}: expected one line starting '{HEADING}', found {len(starts)}")

    corners = set()
    samples = {}
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not line.strip():
            continue
        match = SAMPLE.fullmatch(line)
        figures = parse_figures(match.group(3)) if match else None
        if not figures or "mismatch_pct" not in figures or figures["mismatch_pct"] < 0:
            raise MismatchError(f"{path}:{number}: cannot parse {line!r}")
        sample = int(match.group(2))
        if sample in samples:
            raise MismatchError(f"{path}:{number}: sample {sample} is listed twice")
        corners.add(match.group(1))
        samples[sample] = figures["mismatch_pct"]

    if len(corners) > 1:
        raise MismatchError(f"{path}: samples of more than one corner ({', '.join(sorted(corners))})")
    if len(samples) < 2:
        raise MismatchError(f"{path}: {len(samples)} sample(s), and a sigma needs at least 2")
    return date.group(1), corners.pop(), samples


def summary(samples):
    """Largest mismatch_pct and its sample (the lowest-numbered on a tie), mean and sigma."""
    largest_sample, largest = max(sorted(samples.items()), key=lambda item: item[1])
    values = list(samples.values())
    return {"samples": len(values), "largest_mismatch_pct": largest, "largest_sample": largest_sample,
            "mean_mismatch_pct": statistics.mean(values), "sigma_mismatch_pct": statistics.stdev(values)}


def render(source, run_date, corner, figures, now):
    lines = [f"# written by scripts/halves_mismatch.py from {source} (run of {run_date}) on "
             f"{now:%Y-%m-%d %H:%M} UTC",
             "# mismatch_pct is 100 |v(outp) - v(outn)| / |(v(outp) + v(outn))/2 - 1| for 1 V on vdd, "
             "sigma over the samples with n - 1",
             f'corner = "{corner}"']
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {round(value, 4)!r}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="recorded run, runs/psrr-mismatch.txt")
    parser.add_argument("-o", "--output", required=True, help="TOML file to write")
    options = parser.parse_args()

    try:
        run_date, corner, samples = read_samples(options.record)
    except MismatchError as error:
        sys.exit(f"halves_mismatch: {error}")
    figures = summary(samples)
    now = datetime.datetime.now(datetime.timezone.utc)
    pathlib.Path(options.output).write_text(render(options.record, run_date, corner, figures, now))
    print(f"{figures['samples']} samples at {corner}: mismatch_pct largest {figures['largest_mismatch_pct']:.4f} "
          f"(sample {figures['largest_sample']}), mean {figures['mean_mismatch_pct']:.4f}, "
          f"sigma {figures['sigma_mismatch_pct']:.4f}, written to {options.output}")


if __name__ == "__main__":
    main()
