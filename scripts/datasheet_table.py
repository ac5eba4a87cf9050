#!/usr/bin/env python3
"""Datasheet table of every row at every corner, from the values.csv of signoff runs."""

import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

SOURCES = {"model": "model", "logic": "RTL", "flow": "routed layout"}
NETLISTS = {"layout": "extracted", "configured": "the project's own extraction"}


class TableError(Exception):
    pass


def limits(configuration):
    """Rows of a configuration and the files it includes: name to (figure, min, max, unit, about)."""
    rows = {}
    folder = configuration.parent.parent
    text = tomllib.loads(configuration.read_text())
    for included in [text.get("include")] if isinstance(text.get("include"), str) else text.get("include", []):
        rows.update(limits(folder / included))
    for row in text.get("spec", []):
        rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"), row.get("unit", ""), row.get("about", ""))
    return rows


def read_values(path):
    """Worst value of each row at each corner, over samples and conditions."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not records or set(records[0]) < {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path}: not a signoff values table")
    values = {}
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: row {record.get('row')} has no number: {record.get('value')!r}") from error
        corner = record["where"].split()[0]
        values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    return values


def worst(values, minimum, maximum):
    """The value furthest past or nearest to the limit, by the limit's direction."""
    if maximum is not None:
        return max(values)
    if minimum is not None:
        return min(values)
    raise TableError("a row needs a minimum or a maximum")


def margin(value, minimum, maximum):
    if maximum is not None:
        return maximum - value
    return value - minimum


def format_value(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def table(rows, values, mixed="schematic"):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Margin", "     - Source"]
    for name, (figure, minimum, maximum, unit, _) in rows.items():
        if name not in values:
            raise TableError(f"row {name} has no value in the runs")
        bench = figure.split(".")[0]
        limit = f"≤ {maximum}" if maximum is not None else f"≥ {minimum}"
        cells = []
        worst_values = []
        netlists = set()
        for corner in CORNERS:
            found = values[name].get(corner)
            if not found:
                cells.append("")
                continue
            value = worst([entry[0] for entry in found], minimum, maximum)
            worst_values.append(value)
            netlists.update(mixed if entry[1] == "schematic" else NETLISTS.get(entry[1], entry[1])
                            for entry in found)
            cells.append(format_value(value))
        if not worst_values:
            raise TableError(f"row {name} has no value at {', '.join(CORNERS)}")
        overall = worst(worst_values, minimum, maximum)
        source = SOURCES.get(bench, ", ".join(sorted(netlists)))
        lines += [f"   * - {name}", f"     - {limit} {unit}".rstrip()]
        lines += [f"     - {cell}" if cell else "     -" for cell in cells]
        lines += [f"     - {format_value(margin(overall, minimum, maximum))} {unit}".rstrip(), f"     - {source}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=pathlib.Path, action="append", required=True,
                        help="a configuration, followed by the values.csv of its run")
    parser.add_argument("--values", type=pathlib.Path, action="append", required=True)
    parser.add_argument("--mixed", action="append",
                        help="for each configuration, what its netlist is where signoff calls it schematic")
    options = parser.parse_args()
    if len(options.config) != len(options.values):
        raise TableError("give one values.csv for each configuration")
    mixed = options.mixed or ["schematic"] * len(options.config)
    if len(mixed) != len(options.config):
        raise TableError("give --mixed for every configuration or for none")
    output = []
    for configuration, path, netlist in zip(options.config, options.values, mixed):
        output.append(f"``{configuration}``\n\n" + table(limits(configuration), read_values(path), netlist))
    sys.stdout.write("\n".join(output))


if __name__ == "__main__":
    try:
        main()
    except (TableError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_table: {error}")
