"""Write a flat GDS cell TOP from boxes given as JSON [[layer, datatype, x1, y1, x2, y2], ...] in um.

With no boxes argument the file holds no cell at all.
"""

import json
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
if len(sys.argv) > 2:
    top = layout.create_cell("TOP")
    for layer, datatype, *corners in json.loads(sys.argv[2]):
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
layout.write(sys.argv[1])
