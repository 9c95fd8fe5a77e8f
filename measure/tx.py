#--------------------------------------------------------------------------------------------------
# tx.py: EVM, delay and transitions of the transmit runs
#--------------------------------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from .common import MeasureError, run
from .raw import read_raw

SETTINGS    = tuple(range(0, 128, 16))
DISCARD     = 8
SAMPLED     = 32
EDGES       = DISCARD + SAMPLED
SETTLE      = 0.5e-9            # sample at edge + t_d + half a 1 GHz period
BAND        = 0.01              # settling band, share of the settled vector's size
GATES       = tuple(f"g{n}" for n in range(8))
VECTORS     = ("clk", "rst_n", "i_data", "q_data", "vi", "vq") + GATES + ("tag_code", "vddd", "vbn")
DATA_MARGIN = 0.2               # data within 20% of vddd of the threshold at an edge is refused
DRIFT       = 3e-9              # the pre-roll's last stretch, where a settled start stays put
STILL       = ("vi", "vq", "vbn")


def crossings(t, y, th):
    """Times where y rises through th (y[n] < th <= y[n+1]) and falls through it, interpolated."""
    a, b = y[:-1], y[1:]
    up = np.flatnonzero((a < th) & (b >= th))
    dn = np.flatnonzero((a >= th) & (b < th))

    def at(n):
        return t[n] + (th - a[n]) / (b[n] - a[n]) * (t[n + 1] - t[n])
    return at(up), at(dn)


def constant(raw, name):
    x = raw.vector(name)
    if np.max(x) - np.min(x) > 1e-6:
        raise MeasureError(f"{raw.path}: {name} is not constant ({np.min(x):.6g} .. {np.max(x):.6g})")
    return float(x[0])


class Setting:
    """One run: its code, edges, symbols and gate delays, every threshold at vddd/2.

    Edge k is the k-th rising clk edge after the release (the first rise of rst_n), and symbol k
    the data sampled there. A gate delay is a switch-gate crossing after the release less the
    latest rising clk edge before it.
    """

    def __init__(self, path):
        raw = read_raw(path)
        self.path = path
        if raw.complex:
            raise MeasureError(f"{path}: complex data; a transient run is real")
        if raw.names[0].lower() != "time":
            raise MeasureError(f"{path}: scale is '{raw.names[0]}', not time")
        if raw.npoints < 2:
            raise MeasureError(f"{path}: {raw.npoints} time points")
        self.t = t = raw.vector("time")
        if np.any(np.diff(t) < 0):
            raise MeasureError(f"{path}: time goes backwards")
        self.v = {n: raw.vector(n) for n in VECTORS}
        code = constant(raw, "tag_code")
        if abs(code - round(code)) > 1e-6 or round(code) not in SETTINGS:
            raise MeasureError(f"{path}: tag_code {code:.6g} is not one of {SETTINGS}")
        self.code = int(round(code))
        vddd = constant(raw, "vddd")
        if not vddd > 0:
            raise MeasureError(f"{path}: vddd = {vddd:.6g}")
        self.vddd = vddd
        th = self.th = vddd / 2

        rst = self.v["rst_n"]
        if not rst[0] < th:
            raise MeasureError(f"{path}: rst_n does not start low, so there is no release")
        up, dn = crossings(t, rst, th)
        if up.size == 0:
            raise MeasureError(f"{path}: rst_n never rises through vddd/2")
        self.release = up[0]
        if np.any(dn > self.release):
            raise MeasureError(f"{path}: rst_n falls again at {dn[dn > self.release][0] * 1e9:.4g} ns")

        if self.release - DRIFT < t[0]:
            raise MeasureError(f"{path}: the pre-roll ends at {self.release * 1e9:.4g} ns, shorter than "
                               f"the {DRIFT * 1e9:g} ns over which the start is watched")
        # largest move of vi, vq and vbn over the pre-roll's last stretch, its ends interpolated
        inner = np.flatnonzero((t > self.release - DRIFT) & (t < self.release))
        window = np.concatenate([[self.release - DRIFT], t[inner], [self.release]])
        self.drift = max(float(np.ptp(np.interp(window, t, self.v[n]))) for n in STILL)

        self.all_edges, _ = crossings(t, self.v["clk"], th)
        self.edges = self.all_edges[self.all_edges > self.release][:EDGES]
        if self.edges.size < EDGES:
            raise MeasureError(f"{path}: {self.edges.size} rising clk edges after release, "
                               f"{EDGES} needed")

        def bit(name):
            x = np.interp(self.edges, t, self.v[name])
            near = np.flatnonzero(np.abs(x - th) < DATA_MARGIN * vddd)
            if near.size:
                raise MeasureError(f"{path}: {name} = {x[near[0]]:.4g} V at edge {near[0]} is too "
                                   "near vddd/2 (data must be stable at the rising edge)")
            return np.where(x > th, 1, -1)
        self.sym_i, self.sym_q = bit("i_data"), bit("q_data")

        self.rise, self.fall = [], []
        for g in GATES:
            for times, out in zip(crossings(t, self.v[g], th), (self.rise, self.fall)):
                times = times[times > self.release]
                n = np.searchsorted(self.all_edges, times, side="left") - 1
                if np.any(n < 0):
                    raise MeasureError(f"{path}: {g} crosses vddd/2 before any rising clk edge")
                out.extend(times - self.all_edges[n])

    def sample(self, td):
        """Measured and ideal symbols k = 8..39, measured at edge k + t_d + 0.5 ns, and the
        instant of the first."""
        k = np.arange(DISCARD, EDGES)
        at = self.edges[k] + td + SETTLE
        if at[-1] > self.t[-1]:
            raise MeasureError(f"{self.path}: the run ends at {self.t[-1] * 1e9:.4g} ns, before the "
                               f"last sample at {at[-1] * 1e9:.4g} ns")
        meas = np.interp(at, self.t, self.v["vi"]) + 1j * np.interp(at, self.t, self.v["vq"])
        theta = math.radians(self.code * 360.0 / 128)
        ideal = (self.sym_i[k] + 1j * self.sym_q[k]) * np.exp(1j * theta)
        return meas, ideal, at[0]

    def transitions(self, td):
        """Worst excursion (V), its share of the settled size, worst settling time, and the count
        of sampled symbols that change.

        Each change is watched from edge k to edge k + 1. The excursion is how far vi or vq goes
        outside the span between its levels at those two edges (a wrong-way kick or an overshoot).
        The settling time runs from edge k + t_d until the output last leaves a band of 1 % of the
        new vector's size.
        """
        t, vi, vq = self.t, self.v["vi"], self.v["vq"]
        period = float(np.mean(np.diff(self.edges)))
        worst_v, worst_share, worst_settle, count = 0.0, 0.0, 0.0, 0
        for k in range(DISCARD, EDGES):
            if self.sym_i[k] == self.sym_i[k - 1] and self.sym_q[k] == self.sym_q[k - 1]:
                continue
            start = self.edges[k]
            stop = self.edges[k + 1] if k + 1 < self.edges.size else start + period
            if stop > t[-1]:
                raise MeasureError(f"{self.path}: the run ends at {t[-1] * 1e9:.4g} ns, inside the "
                                   f"transition of symbol {k}")
            inner = np.flatnonzero((t > start) & (t < stop))
            tw = np.concatenate([[start], t[inner], [stop]])
            yi = np.interp(tw, t, vi)
            yq = np.interp(tw, t, vq)
            size = abs(complex(yi[-1], yq[-1]))
            if not size > 0:
                raise MeasureError(f"{self.path}: no output at symbol {k}")
            out = 0.0
            for y in (yi, yq):
                lo, hi = min(y[0], y[-1]), max(y[0], y[-1])
                out = max(out, float(np.max(y - hi)), float(np.max(lo - y)))
            dev = np.abs((yi - yi[-1]) + 1j * (yq - yq[-1])) - BAND * size
            above = np.flatnonzero(dev > 0)
            settle_at = start
            if above.size:
                n = above[-1]
                settle_at = tw[n] + dev[n] / (dev[n] - dev[n + 1]) * (tw[n + 1] - tw[n])
            worst_v = max(worst_v, out)
            worst_share = max(worst_share, out / size)
            worst_settle = max(worst_settle, settle_at - (start + td))
            count += 1
        return worst_v, worst_share, worst_settle, count


def evm(meas, ideal, g):
    return 100 * math.sqrt(np.mean(np.abs(meas - g * ideal) ** 2) / np.mean(np.abs(g * ideal) ** 2))


def measure(argv):
    ap = argparse.ArgumentParser(prog="measure.tx", description="EVM of the eight transmit settings")
    ap.add_argument("raw", nargs="+", help="one raw file per phase setting")
    ap.add_argument("--samples", help="also write every sample and its ideal, scaled by the fitted gain, here")
    args = ap.parse_args(argv)
    runs = [Setting(p) for p in args.raw]
    codes = sorted(r.code for r in runs)
    if codes != list(SETTINGS):
        raise MeasureError(f"{len(runs)} settings with codes {codes}; the eight codes "
                           f"{list(SETTINGS)} are needed, each once")

    rise = np.array([d for r in runs for d in r.rise])
    fall = np.array([d for r in runs for d in r.fall])
    if rise.size == 0 or fall.size == 0:
        raise MeasureError("no rising or no falling switch-gate crossing after release: "
                           "the clock-to-switch delay cannot be measured")
    td = float(np.mean(np.concatenate([rise, fall])))

    samples = {r.code: r.sample(td) for r in runs}
    meas = np.concatenate([samples[c][0] for c in SETTINGS])
    ideal = np.concatenate([samples[c][1] for c in SETTINGS])
    # one complex gain over every setting, least squares, no offset removed
    g = np.vdot(ideal, meas) / np.vdot(ideal, ideal)
    if not abs(g) > 0:
        raise MeasureError("the fitted gain is zero: no output")

    if args.samples:
        # one line a sample, for the datasheet's constellation
        lines = ["# code vi_v vq_v ideal_vi_v ideal_vq_v"]
        for c in SETTINGS:
            for m, i in zip(samples[c][0], samples[c][1]):
                lines.append(f"{c} {m.real:.6f} {m.imag:.6f} {(g * i).real:.6f} {(g * i).imag:.6f}")
        with open(args.samples, "w") as f:
            f.write("\n".join(lines) + "\n")

    figures = [
        ("evm_pct", evm(meas, ideal, g)),
        ("td_ns", td * 1e9),
        ("td_rise_ns", float(np.mean(rise)) * 1e9),
        ("td_fall_ns", float(np.mean(fall)) * 1e9),
        ("td_spread_ps", max(np.ptp(rise), np.ptp(fall)) * 1e12),
        ("td_rise_spread_ps", float(np.ptp(rise)) * 1e12),
        ("td_fall_spread_ps", float(np.ptp(fall)) * 1e12),
        ("settings", len(runs)),
        ("symbols", int(meas.size)),
        ("gain_v", float(abs(g))),
        ("gain_phase_deg", math.degrees(np.angle(g))),
    ]
    moves = [r.transitions(td) for r in runs]
    count = sum(m[3] for m in moves)
    if count == 0:
        raise MeasureError("no sampled symbol changes the output: the transitions cannot be measured")
    figures += [
        ("excursion_mv", max(m[0] for m in moves) * 1e3),
        ("excursion_pct", max(m[1] for m in moves) * 100),
        ("settle_1pct_ns", max(m[2] for m in moves) * 1e9),
        ("transitions", count),
        ("start_drift_mv", max(r.drift for r in runs) * 1e3),
    ]
    for c in SETTINGS:
        m, i, _ = samples[c]
        figures.append((f"evm_p{c}_pct", evm(m, i, g)))
    for c in SETTINGS:
        figures.append((f"t_sample_first_p{c}_ns", samples[c][2] * 1e9))
    return figures


def main(argv=None):
    return run("measure.tx", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
