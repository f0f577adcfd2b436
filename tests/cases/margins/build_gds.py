#!/usr/bin/env python3
# ============================================================================
# build_gds.py                  GDS fixtures of the margin check tests
# ============================================================================

# Run as: $PYTHON_EXE tests/cases/margins/build_gds.py SPEC.json
# SPEC is a list of files, each {"path": ..., "cells": [...]}, and every cell
# is {"name": ..., "boundary": [x1, y1, x2, y2] or null, "shapes": [...]}
# with shapes as [layer, datatype, x1, y1, x2, y2] in um.

import json
import sys

import klayout.db as db

BOUNDARY = (81, 4)


def build(entry):
    layout = db.Layout()
    layout.dbu = 0.001
    for spec in entry["cells"]:
        cell = layout.create_cell(spec["name"])
        if spec.get("boundary"):
            index = layout.layer(*BOUNDARY)
            cell.shapes(index).insert(db.DBox(*spec["boundary"]))
        for layer, datatype, *box in spec["shapes"]:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(entry["path"])


def main():
    with open(sys.argv[1]) as handle:
        for entry in json.load(handle):
            build(entry)


if __name__ == "__main__":
    main()
