#!/usr/bin/env python3
"""Join the parallel fingers of Magic's extracted MOS devices into one instance each.

Magic extracts every drawn finger as its own transistor. Fingers that share their gate, bulk,
the same pair of source and drain nets, model and geometry become one instance of the finger's
own width with m equal to their count. A finger drawn the other way round has its drain and
source areas exchanged first, and the junction areas and perimeters are averaged, so the m
copies hold exactly the fingers' total junction. Every other line, capacitances included, is
written as it was.

Joining with ng instead would change the circuit, because the kit's model gives one ng
instance less gate capacitance than its separate fingers.
"""

import argparse
import collections
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class JoinError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, such as 0.76p or 4u."""
    match = NUMBER.match(text)
    if not match:
        raise JoinError(f"not a number: {text}")
    suffix = match.group(2).lower()
    if suffix not in SCALE:
        raise JoinError(f"unknown scale in {text}")
    return float(match.group(1)) * SCALE[suffix]


def parse_device(line, number):
    words = line.split()
    if len(words) < 6:
        raise JoinError(f"line {number}: a MOS needs four nets, a model and its sizes")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise JoinError(f"line {number}: garbled parameter {word}")
        if key in parameters:
            raise JoinError(f"line {number}: {key} given twice")
        parameters[key] = text
    for key in ("w", "l", *JUNCTION):
        if key not in parameters:
            raise JoinError(f"line {number}: {name} has no {key}")
        value(parameters[key])
    if "m" in parameters or "ng" in parameters and value(parameters["ng"]) != 1:
        raise JoinError(f"line {number}: {name} is already joined")
    return name, drain, gate, source, bulk, model, parameters


def join(text):
    """The netlist with each group of parallel fingers as one instance with m, and the count of fingers joined."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise JoinError("continuation lines are not expected in Magic's netlist")
    if not any(line.lower().startswith(".subckt") for line in lines) or not any(
            line.lower().startswith(".ends") for line in lines):
        raise JoinError("no complete subcircuit")

    groups = collections.OrderedDict()
    places = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 6 and line[0] in "xX" and words[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = parse_device(line, number)
            shape = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTION))
            key = (tuple(sorted((drain, source))), gate, bulk, model, shape)
            if key not in groups:
                groups[key] = (drain, source, [])
                places.append(("group", key))
            elif drain != groups[key][0]:
                parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
                parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
            groups[key][2].append((name, parameters))
        else:
            places.append(("line", line))

    out = []
    fingers = 0
    for kind, item in places:
        if kind == "line":
            out.append(item)
            continue
        _, gate, bulk, model, shape = item
        drain, source, members = groups[item]
        fingers += len(members)
        sizes = " ".join(f"{key}={text}" for key, text in shape)
        junction = " ".join(f"{key}={sum(value(p[key]) for _, p in members) / len(members):.6g}"
                            for key in JUNCTION)
        count = f" m={len(members)}" if len(members) > 1 else ""
        out.append(f"{members[0][0]} {drain} {gate} {source} {bulk} {model} {junction} {sizes}{count}")
    return "\n".join(out) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path, help="Magic's extracted netlist")
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    options = parser.parse_args()
    try:
        text = options.netlist.read_text()
    except OSError as error:
        sys.exit(f"join_fingers: {error}")
    try:
        joined, fingers, devices = join(text)
    except JoinError as error:
        sys.exit(f"join_fingers: {options.netlist}: {error}")
    header = f"* written by scripts/join_fingers.py from {options.netlist}: {fingers} fingers as {devices} devices\n"
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(header + joined)
    print(f"{options.output}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main()
