"""Latch-up tie distance and wide-metal spacing on a GDS layout, in the SG13G2 kit's layer numbers."""

import math
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# rule, layer, space, wider than, run above (um)
SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING += [("Mn.e", f"Metal{number}", 0.24, 0.39, 1.0), ("Mn.f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def load(path):
    if not pathlib.Path(path).is_file():
        raise LayoutError(f"{path}: no such file")

    # klayout also takes OASIS, DXF and CIF, so insist on the GDS header record
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise LayoutError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read as GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius, points=64):
    # the polygon is inscribed, so a diagonal reach falls up to 0.03 um short and a
    # borderline active is flagged rather than passed
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / points)),
                                round(radius * math.sin(2 * math.pi * step / points)))
                       for step in range(points)])


def latchup(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)

    # the kit also cuts the substrate along the DigiSub outline, one database unit wide
    digisub = region(layout, top, DIGISUB)
    no_substrate = (region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
                    + (digisub - digisub.sized(-1)))
    nact = activ - psd - region(layout, top, NSD_BLOCK) - no_substrate
    ptap = (activ & psd) - no_substrate

    # tie reach
    reach = circle(TIE_DISTANCE / layout.dbu)
    covered = db.Region()
    for tie in ptap.each():
        covered.insert(tie.minkowski_sum(reach, False))

    # only the part of an active beyond reach is reported, since the rule covers any portion
    far = nact - covered
    return [("LU.b", "Activ", piece.bbox()) for piece in far.each()]


def wide_spacing(layout, top):
    found = []
    for rule, name, space, width, run in SPACING:
        metal = region(layout, top, METALS[name])
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)

        # the run must exceed the limit, hence one database unit on top. shielding is off
        # because every wide edge lies on its own metal edge, which would shield it.
        pairs = metal.separation_check(wide, round(space / layout.dbu), shielded=False,
                                       min_projection=round(run / layout.dbu) + 1)
        gaps = pairs.polygons().merged()
        found += [(rule, name, gap.bbox()) for gap in gaps.each()]
    return found


def check(path):
    layout, top = load(path)
    judged = [ACTIV] + list(METALS.values())
    if all(region(layout, top, layer).is_empty() for layer in judged):
        raise LayoutError(f"{path}: cell {top.name} has no Activ, Metal1 to Metal5 or TopMetal2 shapes")

    violations = latchup(layout, top) + wide_spacing(layout, top)
    for rule, name, box in violations:
        box = box.to_dtype(layout.dbu)
        print(f"{path}: {rule} {name} box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um")

    rules = [("LU.b", "Activ")] + [(rule, name) for rule, name, *_ in SPACING]
    for rule, name in rules:
        count = sum(1 for found in violations if found[:2] == (rule, name))
        print(f"{path}: {rule} {name} violations {count}")
    return len(violations)


def main(paths):
    if not paths:
        print("usage: rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2

    failed = errors = 0
    for path in paths:
        try:
            failed += check(path) > 0
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            errors += 1

    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
