#--------------------------------------------------------------------------------------------------
# ac.py: -3 dB bandwidths from the DAC nodes
#--------------------------------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from .common import MeasureError, run
from .raw import read_raw

F_REF   = 1e6
DROP_DB = -3.0


def load(path, gate, load_node):
    raw = read_raw(path)
    if not raw.complex:
        raise MeasureError(f"{path}: real data; an ac sweep is complex")
    if raw.names[0].lower() != "frequency":
        raise MeasureError(f"{path}: scale is '{raw.names[0]}', not frequency")
    f = raw.vector("frequency")
    if np.any(f.imag != 0):
        raise MeasureError(f"{path}: frequency has an imaginary part")
    f = f.real
    if raw.npoints < 2:
        raise MeasureError(f"{path}: {raw.npoints} frequency points")
    if not (np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    if abs(f[0] / F_REF - 1) > 0.01:
        raise MeasureError(f"{path}: lowest frequency {f[0]:.6g} Hz is not 1 MHz")
    return f, raw.vector(gate), raw.vector(load_node), raw.npoints


def f3db(f, h, what):
    """First frequency where |h| falls through -3 dB of |h(f[0])|, interpolated in dB against log
    frequency; fails if it never does."""
    mag = np.abs(h)
    if not mag[0] > 0:
        raise MeasureError(f"{what}: zero response at {f[0]:.6g} Hz")
    db = 20 * np.log10(np.maximum(mag / mag[0], 1e-300))
    below = np.flatnonzero(db < DROP_DB)
    if below.size == 0:
        raise MeasureError(f"{what}: never falls 3 dB below its 1 MHz response "
                           f"(up to {f[-1] / 1e9:.6g} GHz, least {np.min(db):.3f} dB)")
    n = below[0]                     # db[n-1] >= -3 > db[n]; n >= 1 since db[0] = 0
    x0, x1 = math.log10(f[n - 1]), math.log10(f[n])
    t = (DROP_DB - db[n - 1]) / (db[n] - db[n - 1])
    return 10 ** (x0 + t * (x1 - x0))


def measure(argv):
    ap = argparse.ArgumentParser(prog="measure.ac",
                                 description="-3 dB bandwidths from the DAC nodes to the mixer gates")
    ap.add_argument("raw_a", help="injection at NA: vi, vload_i")
    ap.add_argument("raw_b", help="injection at NB: vq, vload_q")
    args = ap.parse_args(argv)
    fa, vi, li, na = load(args.raw_a, "vi", "vload_i")
    fb, vq, lq, nb = load(args.raw_b, "vq", "vload_q")
    bw_a = f3db(fa, vi, f"{args.raw_a}: vi")
    bw_b = f3db(fb, vq, f"{args.raw_b}: vq")
    bl_a = f3db(fa, li, f"{args.raw_a}: vload_i")
    bl_b = f3db(fb, lq, f"{args.raw_b}: vload_q")
    return [
        ("bw_ghz", min(bw_a, bw_b) / 1e9),
        ("bw_a_ghz", bw_a / 1e9),
        ("bw_b_ghz", bw_b / 1e9),
        ("bw_load_ghz", min(bl_a, bl_b) / 1e9),
        ("bw_load_a_ghz", bl_a / 1e9),
        ("bw_load_b_ghz", bl_b / 1e9),
        ("gain_a_ohm", float(abs(vi[0]))),         # |transimpedance| at 1 MHz
        ("gain_b_ohm", float(abs(vq[0]))),
        ("points_a", na),
        ("points_b", nb),
    ]


def main(argv=None):
    return run("measure.ac", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
