#--------------------------------------------------------------------------------------------------
# rotmodel.py: ideal rotator for the static tests
#--------------------------------------------------------------------------------------------------
# Written from the switch map, apart from measure/static.py, which works from the output equations,
# so a perfect circuit must read exactly the weight table's own quantisation floor.

import math

import numpy as np

CODES   = 128
SYMBOLS = ((1, 1), (-1, -1), (1, -1), (-1, 1))
NODES   = ("oip", "oim", "oqp", "oqm")
BB      = {"oip": "bbip", "oim": "bbim", "oqp": "bbqp", "oqm": "bbqm"}
NAMES   = ("tag_code", "tag_i", "tag_q", "bbip", "bbim", "bbqp", "bbqm",
           "oip", "oim", "oqp", "oqm", "vdda")


def weights(p, exact=False):
    k = (p + 16) % CODES
    x = k * 2 * math.pi / CODES
    wa, wb = 63 * abs(math.cos(x)), 63 * abs(math.sin(x))
    if not exact:
        wa, wb = round(wa), round(wb)
    return k, wa, wb, int(32 <= k < 96), int(k >= 64)


def table_csv(path):
    """The rounded weight table as the decoder's generator would write it."""
    lines = ["# test copy of the rounded weight table", "p,k,wa,wb,sc,ss"]
    for p in range(CODES):
        k, wa, wb, sc, ss = weights(p)
        lines.append(f"{p},{k},{wa},{wb},{sc},{ss}")
    path.write_text("\n".join(lines) + "\n")
    return path


def switches(i, q, sc, ss):
    """One-hot S[7:0] of the switch map for symbol (i, q) and the sign bits.

    S0..S3 route A to OIP, OIM, OQP, OQM and S4..S7 route B likewise; a positive output sinks its
    current into the minus-side node.
    """
    s = [0] * 8
    a_pos = q * (-1 if sc else 1) > 0
    b_pos = i * (-1 if ss else 1) > 0
    if i == q:                       # A to I, B to Q
        s[1 if a_pos else 0] = 1
        s[7 if b_pos else 6] = 1
    else:                            # A to Q, B to I
        s[3 if a_pos else 2] = 1
        s[5 if b_pos else 4] = 1
    return s


def states(exact=False, vdda=1.2, r_load=220.0, i_unit=16e-6, vgs=0.6, scale=None,
           bleed=0.0, reverse_map=False):
    """Vectors of the 512 states (code-major, SYMBOLS order) as a dict of numpy arrays, with
    V(node) = VDDA - R_L·I(node) and a follower V_GS below each load node.

    scale: {code: factor} on both DAC currents; bleed: a current into every load node;
    reverse_map: positive outputs sink into the plus-side node (the reversed map: a 180-degree
    rotation that a common-phase removal would hide).
    """
    rows = {n: [] for n in NAMES}
    for p in range(CODES):
        _, wa, wb, sc, ss = weights(p, exact)
        f = (scale or {}).get(p, 1.0)
        for i, q in SYMBOLS:
            s = switches(i, q, sc, ss)
            if reverse_map:
                s = [s[1], s[0], s[3], s[2], s[5], s[4], s[7], s[6]]
            cur = {n: bleed for n in NODES}
            for m, node in enumerate(NODES):
                cur[node] += s[m] * f * wa * i_unit + s[4 + m] * f * wb * i_unit
            rows["tag_code"].append(p)
            rows["tag_i"].append(i)
            rows["tag_q"].append(q)
            rows["vdda"].append(vdda)
            for node in NODES:
                v = vdda - r_load * cur[node]
                rows[node].append(v)
                rows[BB[node]].append(v - vgs)
    return {n: np.array(v, dtype=float) for n, v in rows.items()}
