"""Adds EXTBlock (111/0) over every rppd of a GDS written by Magic, which leaves that layer out."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))


# The kit's rppd cell draws EXTBlock over its pSD, which covers the body and both heads.
resistors = region(14, 0).interacting(region(28, 0))
if resistors.is_empty():
    sys.exit(f"{path}: no rppd found (pSD over SalBlock)")
top.shapes(layout.layer(111, 0)).insert(resistors.merged())
layout.write(path)
print(f"{path}: EXTBlock over {resistors.count()} rppd")
