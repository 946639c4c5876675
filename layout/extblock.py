# ==============================================================================
# extblock.py    adds EXTBlock over Magic's poly resistors
# ==============================================================================

import sys

import klayout.db as db

POLY     = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROWTH   = 0.18
CLOSING  = 0.155

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

# Magic 8.3 writes rppd and rhigh without EXTBlock, so KLayout and Magic's
# GDS reader see plain poly. The block is redrawn over each resistor's poly,
# heads included, grown as Magic's own output rule intends. The closing
# merges the blocks of neighbouring bars, whose gap would break EXTB.b.
for cell in layout.each_cell():
    poly = db.Region(cell.shapes(layout.layer(*POLY)))
    bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
    if bodies.is_empty():
        continue
    grown = (poly.interacting(bodies) | bodies).merged().sized(round(GROWTH / layout.dbu))
    closing = round(CLOSING / layout.dbu)
    block = grown.sized(closing).sized(-closing)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)

layout.write(path)
