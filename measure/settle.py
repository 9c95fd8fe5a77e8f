#--------------------------------------------------------------------------------------------------
# settle.py: settling of the output after a phase update
#--------------------------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from .common import MeasureError, run
from .raw import read_raw

BAND      = 0.005       # share of the final vector's size
MIN_FINAL = 1e-3        # V
TAIL_NS   = 20.0        # quiet time wanted at the run's end
VECTORS   = ("time", "vi", "vq", "vbn", "cmi", "cmq", "clk", "vddd")
WEIGHTS   = tuple(f"d{dac}{bit}" for dac in "ab" for bit in range(6))


def measure(argv):
    ap = argparse.ArgumentParser(prog="measure.settle",
                                 description="settling of vi + j·vq, the dip of vbn and the mixer-gate "
                                             "common mode after a phase update")
    ap.add_argument("raw", help="the update run: time, vi, vq, vbn, cmi, cmq, clk, vddd and the weights "
                                "da0..da5, db0..db5")
    args = ap.parse_args(argv)
    raw = read_raw(args.raw)
    if raw.complex:
        raise MeasureError(f"{args.raw}: complex data; a transient run is real")
    vectors = {name: raw.vector(name) for name in VECTORS + WEIGHTS}
    for name, x in vectors.items():
        if not np.all(np.isfinite(x)):
            raise MeasureError(f"{args.raw}: {name} holds a value that is not finite")
    t, vi, vq, vbn, cmi, cmq, clk, vddd = (vectors[name] for name in VECTORS)
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{args.raw}: time goes backwards")

    # the change: the last rising clock edge before the first weight line crosses vddd/2
    th = vddd[0] / 2
    moved = [np.flatnonzero((vectors[w][:-1] < th) != (vectors[w][1:] < th)) for w in WEIGHTS]
    moved = [m[0] for m in moved if m.size]
    if not moved:
        raise MeasureError(f"{args.raw}: no weight line moves, so there is no update to settle")
    first = min(moved)
    rising = np.flatnonzero((clk[:first] < th) & (clk[1:first + 1] >= th))
    if rising.size == 0:
        raise MeasureError(f"{args.raw}: the weights move before any rising clock edge")
    n = rising[-1]
    change = t[n] + (th - clk[n]) / (clk[n + 1] - clk[n]) * (t[n + 1] - t[n])
    after = np.flatnonzero(t >= change)
    before = after[0] - 1
    if before < 0:
        raise MeasureError(f"{args.raw}: no point before the change")
    v = vi + 1j * vq
    final = v[-1]
    size = abs(final)
    if size < MIN_FINAL:
        raise MeasureError(f"{args.raw}: the output ends at {size * 1e3:.3g} mV, no final value to settle to")

    # the last point outside the band, not interpolated
    out = after[np.abs(v[after] - final) > BAND * size]
    settle = 0.0 if out.size == 0 else (t[out[-1]] - change) * 1e9
    window = (t[-1] - change) * 1e9
    if settle > window - TAIL_NS:
        raise MeasureError(f"{args.raw}: the output has not settled within the run ({settle:.1f} ns of "
                           f"{window:.1f} ns after the change)")

    dip = float(np.max(np.abs(vbn[after] - vbn[before]))) * 1e3
    lowest = float(np.min(np.abs(v[after]))) / size * 100
    moves = np.concatenate([cmi[after] - cmi[before], cmq[after] - cmq[before]])
    return [("change_ns", change * 1e9), ("settle_ns", settle), ("vbn_dip_mv", dip),
            ("min_magnitude_pct", lowest), ("cm_rise_mv", max(0.0, float(np.max(moves))) * 1e3),
            ("cm_fall_mv", max(0.0, float(-np.min(moves))) * 1e3)]


def main(argv=None):
    return run("measure.settle", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
