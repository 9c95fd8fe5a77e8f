#--------------------------------------------------------------------------------------------------
# settle.py: settling of the output after a weight change
#--------------------------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from .common import MeasureError, run
from .raw import read_raw

BAND      = 0.005       # share of the final value
MIN_FINAL = 1e-3        # V
TAIL_NS   = 20.0        # quiet time wanted at the run's end


def measure(argv):
    ap = argparse.ArgumentParser(prog="measure.settle",
                                 description="settling of vi and the dip of vbn after a weight change")
    ap.add_argument("raw", help="the weight-change run: time, vi, vbn")
    ap.add_argument("--change-ns", type=float, required=True, help="the edge that registers the new code")
    args = ap.parse_args(argv)
    raw = read_raw(args.raw)
    if raw.complex:
        raise MeasureError(f"{args.raw}: complex data; a transient run is real")
    t, vi, vbn = (raw.vector(name) for name in ("time", "vi", "vbn"))
    for name, x in (("time", t), ("vi", vi), ("vbn", vbn)):
        if not np.all(np.isfinite(x)):
            raise MeasureError(f"{args.raw}: {name} holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{args.raw}: time goes backwards")

    after = np.flatnonzero(t >= args.change_ns * 1e-9)
    if after.size == 0 or after[0] == 0:
        raise MeasureError(f"{args.raw}: no point on both sides of the change at {args.change_ns:g} ns")
    final = vi[-1]
    if abs(final) < MIN_FINAL:
        raise MeasureError(f"{args.raw}: vi ends at {final * 1e3:.3g} mV, no final value to settle to")

    # the last point outside the band, not interpolated
    out = after[np.abs(vi[after] - final) > BAND * abs(final)]
    settle = 0.0 if out.size == 0 else t[out[-1]] * 1e9 - args.change_ns
    window = t[-1] * 1e9 - args.change_ns
    if settle > window - TAIL_NS:
        raise MeasureError(f"{args.raw}: vi has not settled within the run ({settle:.1f} ns of "
                           f"{window:.1f} ns after the change)")

    dip = float(np.max(np.abs(vbn[after] - vbn[after[0] - 1]))) * 1e3
    return [("weight_settle_ns", settle), ("vbn_dip_mv", dip)]


def main(argv=None):
    return run("measure.settle", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
