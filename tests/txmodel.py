#--------------------------------------------------------------------------------------------------
# txmodel.py: synthetic transmit-bench waveforms for the tests
#--------------------------------------------------------------------------------------------------
# Every signal is piecewise linear and sampled at the union of all corners, so linear interpolation
# between the written points is exact.

import math

import numpy as np

import rotmodel

PERIOD     = 1e-9
FIRST_EDGE = 0.5e-9
EDGE_RAMP  = 20e-12
OUT_RAMP   = 50e-12


def prbs7(seed, n):
    """x^7 + x^6 + 1, one bit a step."""
    state, out = seed & 0x7F, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


class Pwl:
    """A piecewise-linear signal built from ramps centred on their 50% times."""

    def __init__(self, v0):
        self.t, self.v = [0.0], [float(v0)]

    def to(self, t50, v, ramp=EDGE_RAMP):
        if v == self.v[-1]:
            return
        t0 = t50 - ramp / 2
        assert t0 > self.t[-1], "ramps overlap"
        self.t += [t0, t0 + ramp]
        self.v += [self.v[-1], float(v)]

    def at(self, grid):
        return np.interp(grid, self.t, self.v)


def run(code, edges=40, release=3.3e-9, vddd=1.2, amplitude=0.2, gain=1.0, rotate_deg=0.0,
        td_rise=150e-12, td_fall=200e-12, t_out=200e-12, latency=0, gate_extra=None,
        end_after=0.9e-9, seeds=(0x5A, 0x33), data_shift=0.0, rst_start_high=False,
        rst_fall=None, static_gates=False, kick=0.0, vbn=0.48, slope=None):
    """The vectors of one setting's run, as an ordered dict name -> array (time first).

    Timed as the tx bench: at each rising edge after the release the decoder registers the symbol
    on the data pins (before, it holds (1,1)); the switch gates move at edge + td, and the outputs
    vi + j·vq ramp to amplitude·gain·(I + jQ)·exp(jθ) from edge + t_out. slope maps vi, vq or vbn
    to a drift in V/ns that runs from time 0 until the release and stops there.
    """
    n_before = int(math.floor((release - FIRST_EDGE) / PERIOD)) + 1   # edges before release
    n_total = n_before + edges
    edge = [FIRST_EDGE + n * PERIOD for n in range(n_total)]
    bits_i = prbs7(seeds[0], n_total)
    bits_q = prbs7(seeds[1], n_total)
    _, _, _, sc, ss = rotmodel.weights(code)
    rot = gain * amplitude * np.exp(1j * math.radians(code * 360 / 128 + rotate_deg))

    clk, rst = Pwl(0), Pwl(vddd if rst_start_high else 0)
    di, dq = Pwl(vddd * bits_i[0]), Pwl(vddd * bits_q[0])
    sym = [(1, 1)]                                    # registered symbols; reset holds (1, 1)
    gates = [Pwl(vddd * s) for s in rotmodel.switches(1, 1, sc, ss)]
    vi, vq = Pwl(((1 + 1j) * rot).real), Pwl(((1 + 1j) * rot).imag)
    if not rst_start_high:
        rst.to(release, vddd)
    if rst_fall is not None:
        rst.to(rst_fall, 0)
    for n, t in enumerate(edge):
        clk.to(t, vddd)
        clk.to(t + PERIOD / 2, 0)
        if n + 1 < n_total:                            # launch the next bit on the falling edge
            di.to(t + PERIOD / 2 + data_shift, vddd * bits_i[n + 1])
            dq.to(t + PERIOD / 2 + data_shift, vddd * bits_q[n + 1])
        if t <= release:
            continue
        s = (1 if bits_i[n] else -1, 1 if bits_q[n] else -1)
        sym.append(s)
        if not static_gates:
            for g, (pwl, level) in enumerate(zip(gates, rotmodel.switches(*s, sc, ss))):
                rising = level > pwl.v[-1]
                extra = (gate_extra or {}).get(f"g{g}", 0.0) if rising else 0.0
                pwl.to(t + (td_rise if rising else td_fall) + extra, vddd * level)
        out_sym = sym[max(0, len(sym) - 1 - latency)]
        out = (out_sym[0] + 1j * out_sym[1]) * rot
        if kick and out.real != vi.v[-1]:
            wrong = vi.v[-1] - math.copysign(kick, out.real - vi.v[-1])
            vi.to(t + t_out - 15e-12, wrong, 10e-12)
        vi.to(t + t_out + OUT_RAMP / 2, out.real, OUT_RAMP)
        vq.to(t + t_out + OUT_RAMP / 2, out.imag, OUT_RAMP)
    end = edge[-1] + end_after
    signals = [clk, rst, di, dq, vi, vq] + gates
    grid = np.unique(np.concatenate([np.array(s.t) for s in signals] + [[end, release]]))
    grid = grid[grid <= end]
    names = ["clk", "rst_n", "i_data", "q_data", "vi", "vq"] + [f"g{g}" for g in range(8)]
    data = {"time": grid}
    data.update({n: s.at(grid) for n, s in zip(names, signals)})
    data["tag_code"] = np.full(grid.size, float(code))
    data["vddd"] = np.full(grid.size, vddd)
    data["vbn"] = np.full(grid.size, vbn)
    for name, v_per_ns in (slope or {}).items():
        data[name] = data[name] + v_per_ns * 1e9 * (np.minimum(grid, release) - release)
    return data
