#--------------------------------------------------------------------------------------------------
# latchup_cell.py: test cells for layout/latchup.py, written by klayout
#--------------------------------------------------------------------------------------------------
# out and case come from klayout's -rd options. Each case is one cell, "lu", on the kit's layer
# numbers (Activ 1, pSD 14, NWell 31, p-well block 46/21); every size is in um.
#   ends    an n+ strip 2 x 50 with a p-tap at each end: its middle lies 25.5 from both (the kit's deck
#           passes it, since a part of the strip is near a tap)
#   middle  the same with a third tap across the strip's middle: every part within 12.575
#   nwell   the strip under n-well: no n+ in a p-well
#   blocked the middle tap and the strip round it under a p-well block: two parts lie beyond 20
import pya

ACTIV, PSD, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (46, 21)
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lu")


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def tap(x):
    rect(ACTIV, x, 0.0, x + 0.5, 2.0)
    rect(PSD, x - 0.1, -0.1, x + 0.6, 2.1)


rect(ACTIV, 0.0, 0.0, 50.0, 2.0)
tap(-1.0)
tap(50.5)
if case in ("middle", "blocked"):
    # pSD across the strip turns 24.65 to 25.35 of it into a tap
    rect(PSD, 24.65, -0.1, 25.35, 2.1)
if case == "blocked":
    rect(PWELL_BLOCK, 24.0, -0.5, 26.0, 2.5)
if case == "nwell":
    rect(NWELL, -0.5, -0.5, 50.5, 2.5)
layout.write(out)
