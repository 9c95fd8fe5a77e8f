#--------------------------------------------------------------------------------------------------
# static.py: phase, amplitude, efficiency and offset of the sweep
#--------------------------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from .common import MeasureError, run, worst, wrap_deg
from .raw import read_raw

CODES         = 128
STATES        = 4 * CODES
FULL          = 63                                      # weight of a full DAC, LSB
SYMBOLS       = ((1, 1), (-1, -1), (1, -1), (-1, 1))    # column order of every (128, 4) array
PAIRS         = ((0, 1), (2, 3))                        # (s, -s) columns of pair 0 and pair 1
TAG_TOL       = 1e-6
MIN_RESULTANT = 1e-3                                    # least |mean of exp(j·error)|
VECTORS       = ("tag_code", "tag_i", "tag_q", "bbip", "bbim", "bbqp", "bbqm",
                 "oip", "oim", "oqp", "oqm", "vdda")
DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "rtl" / "rot_table.csv"


def theta_deg(p):
    return np.asarray(p) * 360.0 / CODES


def ideal_pairs():
    """ideal(s) = (I + jQ)·exp(jθ) for every code and pair, s the first of the pair, (128, 2)."""
    rot = np.exp(1j * np.radians(theta_deg(np.arange(CODES))))
    return np.stack([(SYMBOLS[a][0] + 1j * SYMBOLS[a][1]) * rot for a, _ in PAIRS], axis=1)


def pairs(v):
    """Half the difference and half the sum of opposite symbols: (vector, offset), (128, 2) each."""
    vec = np.stack([(v[:, a] - v[:, b]) / 2 for a, b in PAIRS], axis=1)
    off = np.stack([(v[:, a] + v[:, b]) / 2 for a, b in PAIRS], axis=1)
    return vec, off


def phase_and_amplitude(vec, what):
    """Phase residuals and levels in dB of the 256 vectors.

    The error arg(vector) - arg(ideal) has the circular mean of all 256 errors removed as the common
    phase, and each residual is wrapped to (-180, 180], so residuals that straddle 180 degrees (a
    reversed output map) still read small.
    """
    mag = np.abs(vec)
    if not np.all(mag > 0):
        c, pr = np.argwhere(~(mag > 0))[0]
        raise MeasureError(f"{what}: output vector is zero at code {c}, pair {pr}")
    err = wrap_deg(np.degrees(np.angle(vec / ideal_pairs())))
    mean = np.mean(np.exp(1j * np.radians(err)))

    # Refuse a mirrored output (one channel inverted, or I and Q swapped): its errors run round the
    # circle as -2θ, so there is no common phase to remove.
    if abs(mean) < MIN_RESULTANT:
        raise MeasureError(f"{what}: the phase errors have no common direction (mean resultant "
                           f"length {abs(mean):.2g}): the output is mirrored or scrambled, "
                           "not rotated, so no common phase can be removed")
    common = float(wrap_deg(np.degrees(np.angle(mean))))
    resid = wrap_deg(err - common)
    return {"residual": resid, "common": common, "db": 20 * np.log10(mag)}


def flat(a):
    """(128, 2) -> 256 values in (code, pair) order; index n is code n // 2, pair n % 2."""
    return np.asarray(a).reshape(-1)


def load_states(raw):
    """Vectors of the 512 states as (128, 4) arrays in SYMBOLS order.

    Every tag must lie within 1e-6 of its integer and every state (code, i, q) appear once.
    """
    if raw.complex:
        raise MeasureError(f"{raw.path}: complex data; the static sweep is real")
    if raw.npoints != STATES:
        raise MeasureError(f"{raw.path}: {raw.npoints} states, {STATES} expected "
                           "(a run that stops early writes a short file)")
    vec = {n: raw.vector(n) for n in VECTORS}

    def tag(name, allowed):
        x = vec[name]
        r = np.rint(x)
        bad = np.flatnonzero((np.abs(x - r) > TAG_TOL) | ~np.isin(r, allowed))
        if bad.size:
            raise MeasureError(f"{raw.path}: {name} = {x[bad[0]]:.9g} at point {bad[0]} is not one "
                               "of the tag values (codes 0..127, symbols +1 or -1, within 1e-6)")
        return r.astype(int)

    p = tag("tag_code", np.arange(CODES))
    i = tag("tag_i", (-1, 1))
    q = tag("tag_q", (-1, 1))
    column = {s: n for n, s in enumerate(SYMBOLS)}
    where = np.full((CODES, 4), -1)
    for n in range(STATES):
        c, m = p[n], column[(i[n], q[n])]
        if where[c, m] >= 0:
            raise MeasureError(f"{raw.path}: state (code {c}, i {i[n]}, q {q[n]}) appears twice, "
                               f"at points {where[c, m]} and {n}")
        where[c, m] = n
    # 512 points, none repeated, so none can be missing; checked all the same
    if (where < 0).any():
        c, m = np.argwhere(where < 0)[0]
        raise MeasureError(f"{raw.path}: state (code {c}, symbol {SYMBOLS[m]}) is missing")
    return {n: vec[n][where] for n in VECTORS}


def read_table(path):
    """The decoder's weight table: rows p,k,wa,wb,sc,ss for p = 0..127, each once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no weight table (give it with --table)")
    with open(path, newline="") as f:
        lines = [ln for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows:
        raise MeasureError(f"{path}: empty weight table")
    head = [h.strip().lower() for h in rows[0]]
    cols = ("p", "k", "wa", "wb", "sc", "ss")
    for c in cols:
        if head.count(c) != 1:
            raise MeasureError(f"{path}: header needs one column '{c}' (has {','.join(head)})")
    table = {}
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(head):
            raise MeasureError(f"{path}: data row {n} has {len(row)} fields, the header {len(head)}")
        try:
            r = {c: int(row[head.index(c)].strip()) for c in cols}
        except ValueError:
            raise MeasureError(f"{path}: data row {n} is not all integers: {','.join(row)}")
        if not (0 <= r["p"] < CODES and 0 <= r["wa"] <= FULL and 0 <= r["wb"] <= FULL
                and r["sc"] in (0, 1) and r["ss"] in (0, 1)):
            raise MeasureError(f"{path}: data row {n} out of range: {','.join(row)}")
        if r["k"] != (r["p"] + 16) % CODES:
            raise MeasureError(f"{path}: data row {n}: k = {r['k']} is not (p + 16) mod 128")
        if r["p"] in table:
            raise MeasureError(f"{path}: code {r['p']} given twice")
        table[r["p"]] = r
    if len(table) != CODES:
        raise MeasureError(f"{path}: {len(table)} codes, {CODES} expected")
    return [table[p] for p in range(CODES)]


def table_outputs(table):
    """Ideal output I'/√2 + j·Q'/√2 of every code and symbol from the weight table, (128, 4).

    With c = cos(θ+45°) -> sgn(c)·wa/63 and s = sin(θ+45°) -> sgn(s)·wb/63:
        (+1,+1): ( c,  s)   (-1,-1): (-c, -s)   (+1,-1): ( s, -c)   (-1,+1): (-s,  c)
    """
    v = np.empty((CODES, 4), dtype=complex)
    for p, r in enumerate(table):
        c = (-1 if r["sc"] else 1) * r["wa"] / FULL
        s = (-1 if r["ss"] else 1) * r["wb"] / FULL
        row = {(1, 1): (c, s), (-1, -1): (-c, -s), (1, -1): (s, -c), (-1, 1): (-s, c)}
        for m, sym in enumerate(SYMBOLS):
            i_, q_ = row[sym]
            v[p, m] = i_ + 1j * q_
    return v


def output_vectors(raw):
    """(vector, offset, efficiency) of every code and pair, (128, 2) each.

    The efficiency is |vector of the load nodes| over the sum of the four load drops
    (VDDA - V(node)), both taken over the pair like the vector and the offset.
    """
    st = load_states(raw)
    v = (st["bbip"] - st["bbim"]) + 1j * (st["bbqp"] - st["bbqm"])
    w = (st["oip"] - st["oim"]) + 1j * (st["oqp"] - st["oqm"])
    drop = sum(st["vdda"] - st[n] for n in ("oip", "oim", "oqp", "oqm"))
    vec, off = pairs(v)
    load_vec, _ = pairs(w)
    _, load_drop = pairs(drop + 0j)
    load_drop = load_drop.real
    if not np.all(load_drop > 0):
        c, pr = np.argwhere(~(load_drop > 0))[0]
        raise MeasureError(f"{raw.path}: the load drops do not sum positive at code {c}, pair {pr}")
    return vec, off, np.abs(load_vec) / load_drop


def analyse(raw, table):
    """All static figures, as a list of (name, value), plus the per-state arrays for tests."""
    vec, off, eff = output_vectors(raw)
    pa = phase_and_amplitude(vec, raw.path)
    tab = phase_and_amplitude(pairs(table_outputs(table))[0], "weight table")

    resid = flat(pa["residual"])
    db = flat(pa["db"])
    ph_worst, ph_n = worst(resid, "absmax", "phase residuals")
    amp_dev, amp_n = worst(db - np.mean(db), "absmax", "levels")
    eff_min, eff_n = worst(flat(eff), "min", "efficiency")
    components = np.stack([off.real, off.imag], axis=2).reshape(-1)   # (code, pair, re/im)
    off_worst, off_n = worst(components, "absmax", "offsets")

    figures = [
        ("states", STATES),
        ("phase_rms_deg", math.sqrt(np.mean(resid ** 2))),
        ("phase_worst_deg", ph_worst),
        ("phase_worst_code", ph_n // 2),
        ("phase_worst_pair", ph_n % 2),
        ("common_phase_deg", pa["common"]),                 # near 0 when the polarity is right
        ("amp_pp_db", float(np.max(db) - np.min(db))),
        ("amp_worst_code", amp_n // 2),                     # furthest in dB from the mean
        ("amp_worst_pair", amp_n % 2),
        ("efficiency_min", eff_min),
        ("efficiency_worst_code", eff_n // 2),
        ("efficiency_worst_pair", eff_n % 2),
        ("offset_mv", 1e3 * off_worst),                     # largest component, with its sign
        ("offset_worst_code", off_n // 4),
        ("table_phase_rms_deg", math.sqrt(np.mean(tab["residual"] ** 2))),   # the table's quantisation floor
        ("table_amp_pp_db", float(np.max(tab["db"]) - np.min(tab["db"]))),
        ("table_common_phase_deg", tab["common"]),
    ]
    detail = {"vector": vec, "offset": off, "efficiency": eff, "residual": pa["residual"],
              "db": pa["db"], "common": pa["common"]}
    return figures, detail


def measure(argv):
    ap = argparse.ArgumentParser(prog="measure.static",
                                 description="phase, amplitude, efficiency and offset of the 512-state sweep")
    ap.add_argument("raw", help="the static bench's raw file")
    ap.add_argument("--table", default=str(DEFAULT_TABLE),
                    help="the decoder's weight table (default: rtl/rot_table.csv of this repository)")
    args = ap.parse_args(argv)
    table = read_table(args.table)
    figures, _ = analyse(read_raw(args.raw), table)
    return figures


def main(argv=None):
    return run("measure.static", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
