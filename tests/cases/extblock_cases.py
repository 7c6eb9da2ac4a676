# Writes small GDS cases for layout/extblock.py into the folder given
import sys

import klayout.db as db


def rppd(cell, layout, x, y):
    """A 0.5 by 2 um rppd body at (x, y) um with 0.5 um poly heads."""
    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    box((128, 0), x, y, x + 0.5, y + 2.0)
    box((14, 0), x - 0.2, y, x + 0.7, y + 2.0)
    box((28, 0), x - 0.2, y, x + 0.7, y + 2.0)
    box((5, 0), x, y - 0.5, x + 0.5, y)
    box((5, 0), x, y + 2.0, x + 0.5, y + 2.5)


def write(folder, name, placements, tops=1, nsd=False):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"{name}{index}")
        for x, y in placements:
            rppd(cell, layout, x, y)
        if nsd:
            cell.shapes(layout.layer(7, 0)).insert(db.DBox(-1, -1, 5, 5))
    layout.write(f"{folder}/{name}.gds")


folder = sys.argv[1]
write(folder, "one", [(0, 0)])
write(folder, "close", [(0, 0), (0.8, 0)])
write(folder, "apart", [(0, 0), (1.5, 0)])
write(folder, "none", [])
write(folder, "nsd", [(0, 0)], nsd=True)
write(folder, "twotops", [(0, 0)], tops=2)
