#--------------------------------------------------------------------------------------------------
# latchup.py: every part of the n+ diffusion in a p-well within 20 um of a p-tap
#--------------------------------------------------------------------------------------------------
# The kit's latch-up rule LU.b, read part by part: the kit's deck passes an n+ region when any part of
# it lies near a tap, so a wide device tied only at its ends passes there. Layers and derivations
# are the deck's: p-well is all that is neither n-well nor p-well block, n+ is Activ outside pSD and
# nSD block, a p-tap is Activ under pSD in p-well (an isolated p-well's taps count). The taps are
# grown by at most the true distance (corners cut), so a part this passes is within reach.
# gds and cell (optional: the file's top cell) come from klayout's -rd options (make layout).
# Prints the farthest part's distance to the nearest tap to 0.1 um; exit 1 on any part beyond 20 um
# or on a file it cannot read.
import sys

import pya

LIMIT = 20.0
try:
    layout = pya.Layout()
    layout.read(gds)
    name = globals().get("cell") or layout.top_cell().name
    top = layout.cell(name)
    if top is None:
        raise ValueError(f"no cell {name}")
except Exception as err:
    print(f"latchup: {gds}: {err}", file=sys.stderr)
    sys.exit(1)


def region(layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))


activ, psd, nwell = region(1), region(14), region(31)
nsd_block, pwell_block = region(7, 21), region(46, 21)
pwell = pya.Region(top.bbox()) - pwell_block - nwell
nplus = ((activ - psd - nsd_block) & pwell).merged()
ptap = (activ & psd & pwell).merged()


def beyond(distance):
    """The n+ farther than DISTANCE um from every tap; sizing mode 0 cuts convex corners."""
    return (nplus - ptap.sized(round(distance / layout.dbu), 0)).merged()


if nplus.is_empty():
    print(f"latchup: {name}: no n+ diffusion in a p-well")
    sys.exit(0)
far = beyond(LIMIT)
if not far.is_empty():
    print(f"latchup: {name}: {far.count()} parts of the n+ diffusion lie beyond {LIMIT:g} um of a p-tap:",
          file=sys.stderr)
    for part in list(far.each())[:20]:
        box = part.bbox().to_dtype(layout.dbu)
        print(f"  ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})", file=sys.stderr)
    sys.exit(1)
low, high = 0.0, LIMIT
while high - low > 0.1:
    mid = (low + high) / 2.0
    if beyond(mid).is_empty():
        high = mid
    else:
        low = mid
print(f"latchup: {name}: every part of the n+ diffusion lies within {high:.1f} um of a p-tap "
      f"({LIMIT:g} at most)")
