"""Deliberate test bug: damages the thick-oxide marker (75/20) of a built GDS in place.

cut opens a notch in the marker whose right edge runs through the middle of
the lowest, leftmost finger, 1 um clear of anything else; remove deletes the
marker everywhere.
"""

import sys

import klayout.db as db

MARKER = (75, 20)
DIFF = (65, 20)
POLY = (66, 20)


def fail(message):
    print(f"thick_oxide.py: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("cut", "remove"):
        fail("usage: thick_oxide.py cut|remove GDS")
    mode, path = arguments
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} can't be read: {error}")
    if layout.top_cells() == [] or len(layout.top_cells()) != 1:
        fail(f"{path} must hold exactly one top cell")
    top = layout.top_cell()
    marker = layout.find_layer(*MARKER)
    if marker is None:
        fail(f"{path} has no thick-oxide marker on {MARKER[0]}/{MARKER[1]}")
    top.flatten(True)
    shapes = top.shapes(marker)
    region = db.Region(shapes)
    if region.is_empty():
        fail(f"{path} has an empty thick-oxide marker")

    if mode == "remove":
        shapes.clear()
    else:
        gates = db.Region(top.shapes(layout.layer(*POLY))) & db.Region(top.shapes(layout.layer(*DIFF)))
        if gates.is_empty():
            fail(f"{path} has no gate")
        first = min((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))
        middle = (first.left + first.right) // 2
        notch = db.Box(first.left - 1000, first.bottom - 200, middle, first.top + 200)
        shapes.clear()
        shapes.insert(region - db.Region(notch))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1:])
