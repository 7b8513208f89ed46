#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# marks.py  rhigh implant marks that Magic leaves out of its GDS
# ---------------------------------------------------------------------------
"""Add EXTBlock (111/0), nSD (7/0) and pSD (14/0) over every rhigh in a Magic GDS.

The shapes follow the kit's rhigh cell: nSD and pSD grow the resistor's
poly by 0.18 um on every side, EXTBlock by 0.20 um across the stripe and
0.18 um along it. Magic drops the pSD of a resistor whose cell meets wiring
of its parent, so that is drawn here too. Usage: marks.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLY, RES, EXTBLOCK, NSD, PSD = (5, 0), (128, 0), (111, 0), (7, 0), (14, 0)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: marks.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    um = lambda value: round(value / layout.dbu)
    # Magic writes parts of a resistor in the cell that places it, so the
    # marks are worked out on the whole hierarchy and drawn in the top cell.
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*RES))).merged()
    stripes = (db.Region(top.begin_shapes_rec(layout.layer(*POLY))) + bodies).merged().interacting(bodies)
    extblock, nsd = db.Region(), db.Region()
    for stripe in stripes.each():
        box = stripe.bbox()
        across, along = (um(0.20), um(0.18)) if box.height() > box.width() else (um(0.18), um(0.20))
        extblock.insert(db.Polygon(box.enlarged(across, along)))
        nsd.insert(db.Polygon(box.enlarged(um(0.18), um(0.18))))
    # Neighbouring stripes share one block, as in Magic's own rules.
    gap = um(0.16)
    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock.sized(gap).sized(-gap))
    for layer in (NSD, PSD):
        top.shapes(layout.layer(*layer)).insert(nsd.sized(gap).sized(-gap))
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
