#!/usr/bin/env python3
"""LVS of a drawn cell with an isolated p-well against its schematic, isolbox included, by the kit's KLayout deck.

Magic's GDS output has no layer for the isolbox's recognition (Recog.diode, 99/31) or for the
text that names it (TEXT, 63/0), so a copy of the GDS gets both on every NWell ring that
encloses nBuLay, as the kit's isolbox PCell draws them, and keeps the top cell's labels only. The deck then extracts the isolbox from
the drawn nBuLay and ring. Run with $PYTHON_EXE, which has the klayout module.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

NBULAY = (32, 0)
NWELL = (31, 0)
RECOG_DIODE = (99, 31)
TEXT = (63, 0)
RING_WIDTH = 1.05


def mark_isolboxes(source, target):
    """Copy source to target with the kit's isolbox recognition on each ring; a point on each ring's
    middle line, where its tap lies, in database units."""
    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"deck_lvs: {source}: expected one top cell, found {len(tops)}")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    # only the top cell's labels name nets, as in signoff's own LVS; the device cells' pin
    # labels would give every net a second name
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(index).erase(shape)

    rings = region(NWELL).interacting(region(NBULAY))
    marks = top.shapes(layout.layer(*RECOG_DIODE))
    texts = top.shapes(layout.layer(*TEXT))
    points = []
    for ring in rings.each():
        if ring.holes() == 0:
            sys.exit(f"deck_lvs: the NWell over nBuLay at {ring.bbox().to_dtype(layout.dbu)} is no ring")
        marks.insert(ring)
        box = ring.bbox()
        texts.insert(db.Text("isolbox", box.center().x, box.bottom + round(RING_WIDTH / 2 / layout.dbu)))
        points.append(db.Point(box.left + round(RING_WIDTH / 2 / layout.dbu), box.center().y))
    layout.write(str(target))
    return points


def ring_nets(database, points):
    """The names of the layout's nets found on any layer at each point, but for the isolboxes' own nBuLay nets."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    buried = set()
    for circuit in lvs.netlist().each_circuit():
        for device in circuit.each_device():
            if device.device_class().name.lower() == "isolbox":
                buried.add(device.net_for_terminal("I").expanded_name())
    found = []
    for point in points:
        nets = set()
        for name in lvs.layer_names():
            net = lvs.probe_net(lvs.layer_by_name(name), point)
            if net:
                nets.add(net.expanded_name())
        found.append(nets - buried)
    return found


# the element letter that the deck's reader takes for each kit model that the schematic calls as a subcircuit
ELEMENTS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "cap_cmim": "C", "isolbox": "D"}


def for_deck(source, target):
    """The schematic as the deck reads it, in CDL's element letters and without inline comments.

    Each isolbox's nBuLay terminal goes on a net of its own, since the deck joins nBuLay to no
    other layer; its ring is judged apart (ring_nets).
    """
    lines = [f"* {source.name} for the kit's LVS deck, whose reader skips the first line"]
    rings = []
    for line in source.read_text().splitlines():
        words = re.sub(r"\s\$.*", "", line).split()
        model = next((word.lower() for word in words[1:] if word.lower() in ELEMENTS), None)
        if words and words[0][0] in "xX" and model:
            if model == "isolbox":
                rings.append(words[2])
                words[2] = f"{words[0]}_nbulay"
            words[0] = ELEMENTS[model] + words[0]
        lines.append(" ".join(words))
    target.write_text("\n".join(lines) + "\n")
    return rings


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("schematic", type=pathlib.Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    options = parser.parse_args()

    deck = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    for path in (options.gds, options.schematic, deck):
        if not path.is_file():
            sys.exit(f"deck_lvs: {path}: no such file")

    options.out.mkdir(parents=True, exist_ok=True)
    marked = options.out / f"{options.top}.gds"
    points = mark_isolboxes(options.gds, marked)
    if not points:
        sys.exit(f"deck_lvs: {options.gds} holds no NWell ring over nBuLay")

    schematic = options.out / f"{options.top}.spice"
    wells = for_deck(options.schematic, schematic)

    # the deck writes its comparison into its own log, whatever its exit code
    log = options.out / "run.log"
    command = [sys.executable, str(deck), f"--layout={marked.resolve()}", f"--netlist={schematic.resolve()}",
               f"--topcell={options.top}", f"--run_dir={options.out.resolve() / 'run'}"]
    with open(log, "w") as stream:
        finished = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=deck.parent)
    text = log.read_text(errors="replace")
    reports = list((options.out / "run").glob(f"{options.top}*.log"))
    text += "".join(path.read_text(errors="replace") for path in reports)

    isolboxes = re.findall(r"isolbox", (options.out / "run" / f"{options.top}_extracted.cir").read_text(errors="replace")
                           if (options.out / "run" / f"{options.top}_extracted.cir").is_file() else "", re.I)
    if finished.returncode != 0 and "Netlists match" not in text:
        print(f"deck_lvs: the deck stopped with code {finished.returncode}; see {log}")
        return 1
    if "Congratulations! Netlists match." not in text:
        verdict = "do not match" if "Netlists don't match" in text else "gave no result that could be read"
        print(f"deck_lvs: {options.top}: layout and schematic {verdict}; see {log}")
        return 1
    if not isolboxes:
        print(f"deck_lvs: {options.top}: the deck matched without extracting an isolbox; see {log}")
        return 1

    # the deck leaves nBuLay apart from the ring, so the ring's own net is read at its outer edge
    database = options.out / "run" / f"{options.top}.lvsdb"
    nets = ring_nets(database, points)
    wanted = sorted(set(wells))
    if len(points) != len(wells) or any(found != set(wanted) for found in nets):
        print(f"deck_lvs: {options.top}: the isolbox rings lie on {nets}, the schematic puts them on {wanted}")
        return 1
    print(f"deck_lvs: {options.top}: layout and schematic match, with {len(points)} isolbox extracted and its ring on {' '.join(wanted)} ({log})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
