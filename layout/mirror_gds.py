#!/usr/bin/env python3
# Mirror image of a flat GDS about the axis x = 0, for the systematic offset of both orientations
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: mirror_gds.py GDS MIRRORED_GDS")
layout = db.Layout()
try:
    layout.read(sys.argv[1])
except RuntimeError as error:
    sys.exit(f"mirror_gds.py: can't read {sys.argv[1]}: {error}")
if len(layout.top_cells()) != 1 or layout.top_cell().child_cells():
    sys.exit(f"mirror_gds.py: {sys.argv[1]} is not one flat cell")
layout.top_cell().transform(db.Trans(db.Trans.M90))
layout.write(sys.argv[2])
