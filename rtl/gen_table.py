#!/usr/bin/env python3
#--------------------------------------------------------------------------------------------------
# gen_table.py: the decoder's weight table and its stimulus
#--------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

CODES     = 128
STEP_DEG  = 360.0 / CODES
FULL      = 63         # radius of the rounded table, LSB
LSB_TOL   = 1.0        # |weight - 63 |cos|| bound, LSB (the decoder bench checks the same bound)
WINDOW_DB = 0.2        # amplitude window width, dB: the table's amplitude pp is at most this
R_HI, R_LO, R_STEP = 63.0, 61.0, 0.005
EPS       = 1e-9       # float comparisons in tie-breaks

# Floors, phase rms and amplitude pp: rounding 0.192 deg and 0.139 dB, this rule 0.150 deg and
# 0.188 dB. Without the one-LSB bound the same search gives 0.135 deg at 0.186 dB, and no 6-bit
# table reaches 0.12 deg within 0.2 dB.

ROOT      = Path(__file__).resolve().parent.parent
GENERATOR = "rtl/gen_table.py"


# ---- code, signs and routes ----

def k_of(p):
    return (p + 16) % CODES


def signs(k):
    """(sc, ss): 1 where cos(k * 2.8125 deg), sin(k * 2.8125 deg) is negative, on the integer code."""
    return int(32 <= k < 96), int(k >= 64)


def switches(sc, ss, i, q):
    """One-hot S[7:0] as a list S[0..7] for data bits i, q (1 -> +1).

    S0..S3 take A to OIP, OIM, OQP, OQM and S4..S7 take B likewise. A positive output is current
    into the minus-side load, because a sink lowers its own node.
    """
    route = int(i == q)                  # A to I, B to Q
    apos = q ^ sc                        # DAC A positive
    bpos = i ^ ss                        # DAC B positive
    s = [0] * 8
    if route:
        s[1 if apos else 0] = 1          # A to I: positive into OIM (S1), negative into OIP (S0)
        s[7 if bpos else 6] = 1          # B to Q: positive into OQM (S7), negative into OQP (S6)
    else:
        s[3 if apos else 2] = 1          # A to Q: positive into OQM (S3), negative into OQP (S2)
        s[5 if bpos else 4] = 1          # B to I: positive into OIM (S5), negative into OIP (S4)
    return s


def output(wa, wb, s):
    """Output vI + j vQ in LSB, with positive = current into the minus-side load."""
    into = [0, 0, 0, 0]                  # OIP, OIM, OQP, OQM
    for n in range(4):
        into[n] += wa * s[n] + wb * s[4 + n]
    return complex(into[1] - into[0], into[3] - into[2])


# ---- the table ----

def candidates(k):
    """Integer pairs allowed at index k: within LSB_TOL of 63|cos|, 63|sin|, with the exact zeros."""
    c = abs(math.cos(math.radians(k * STEP_DEG)))
    s = abs(math.sin(math.radians(k * STEP_DEG)))
    out = []
    for a in range(FULL + 1):
        if abs(a - FULL * c) > LSB_TOL + EPS or (k in (32, 96) and a != 0):
            continue
        for b in range(FULL + 1):
            if abs(b - FULL * s) > LSB_TOL + EPS or (k in (0, 64) and b != 0):
                continue
            if a == 0 and b == 0:
                continue
            sc, ss = signs(k)
            v = complex(-a if sc else a, -b if ss else b)
            err = wrap(math.degrees(math.atan2(v.imag, v.real)) - k * STEP_DEG)
            out.append((a, b, err, 20 * math.log10(abs(v))))
    return out


def wrap(d):
    """Wrap degrees to (-180, 180]."""
    d = math.fmod(d, 360.0)
    if d <= -180.0:
        d += 360.0
    elif d > 180.0:
        d -= 360.0
    return d


def pick(cands, radius):
    """Each code's pair for one radius, or None where a code has no pair in the window.

    Within the window of WINDOW_DB about the radius, the pair of least phase error wins; ties go to
    the least amplitude error, then the smaller a.
    """
    ref = 20 * math.log10(radius)
    table = []
    for lst in cands:
        best = None
        for a, b, err, db in lst:
            dev = db - ref
            if abs(dev) > WINDOW_DB / 2 + EPS:
                continue
            key = (round(abs(err), 9), round(abs(dev), 9), a)
            if best is None or key < best[0]:
                best = (key, (a, b))
        if best is None:
            return None
        table.append(best[1])
    return table


def build():
    """The table by index k: list of (wa, wb), and the radius of least phase rms (ties: the larger)."""
    cands = [candidates(k) for k in range(CODES)]
    best = None
    n = int(round((R_HI - R_LO) / R_STEP))
    for m in range(n + 1):
        radius = R_HI - m * R_STEP
        tab = pick(cands, radius)
        if tab is None:
            continue
        rms, _, _ = floor_of(by_code(tab))
        if best is None or rms < best[0] - EPS:
            best = (rms, radius, tab)
    if best is None:
        sys.exit("gen_table: no radius gives every code a pair in the window")
    return best[2], best[1]


def by_code(tab_k):
    """Rows for p = 0..127: (p, k, wa, wb, sc, ss)."""
    rows = []
    for p in range(CODES):
        k = k_of(p)
        sc, ss = signs(k)
        wa, wb = tab_k[k]
        rows.append((p, k, wa, wb, sc, ss))
    return rows


def floor_of(rows):
    """Phase rms (deg), amplitude pp (dB) and common phase (deg) as the static bench computes them:
    128 codes x 2 opposite-symbol pairs, vector = (v(s) - v(-s))/2, one common phase removed."""
    errs, levels = [], []
    for p, _, wa, wb, sc, ss in rows:
        theta = math.radians(p * STEP_DEG)
        for (i1, q1), (i2, q2) in (((1, 1), (0, 0)), ((1, 0), (0, 1))):
            vec = (output(wa, wb, switches(sc, ss, i1, q1)) - output(wa, wb, switches(sc, ss, i2, q2))) / 2
            ideal = complex(2 * i1 - 1, 2 * q1 - 1) * complex(math.cos(theta), math.sin(theta))
            errs.append(wrap(math.degrees(math.atan2(vec.imag, vec.real) - math.atan2(ideal.imag, ideal.real))))
            levels.append(20 * math.log10(abs(vec)))
    common = math.degrees(math.atan2(sum(math.sin(math.radians(e)) for e in errs),
                                     sum(math.cos(math.radians(e)) for e in errs)))
    res = [wrap(e - common) for e in errs]
    return math.sqrt(sum(r * r for r in res) / len(res)), max(levels) - min(levels), common


# ---- writers ----

def header(comment, name, what, radius, rms, pp):
    """The generated file's banner and the table's definition, as comment lines."""
    ruler = comment + "-" * 98
    notes = [
        "do not edit (rerun: make rtl)",
        "theta = p * 2.8125 deg, k = (p + 16) mod 128, sc = (32 <= k < 96), ss = (k >= 64)",
        "wa ~ 63|cos(k * 2.8125 deg)|, wb ~ 63|sin(k * 2.8125 deg)|",
        f"rule: least phase error within +-{LSB_TOL:g} LSB of 63|cos|, 63|sin| and a {WINDOW_DB:g} dB "
        f"amplitude window about R = {radius:.3f} LSB",
        f"table floor: phase rms {rms:.4f} deg, amplitude pp {pp:.4f} dB (static-bench measure)",
    ]
    lines = [ruler, f"{comment} {name}: {what}, generated by {GENERATOR}", ruler]
    return "\n".join(lines + [f"{comment} {n}" for n in notes]) + "\n"


def write_csv(path, rows, hdr):
    text = hdr + "p,k,wa,wb,sc,ss\n" + "".join(",".join(str(x) for x in r) + "\n" for r in rows)
    path.write_text(text)


def write_svh(path, rows, hdr):
    out = [hdr, "// {wa[5:0], wb[5:0]} at phase code p; rot_decoder.sv takes the sign bits from p\n",
           "function automatic logic [11:0] rot_table(input logic [6:0] p);\n",
           "  case (p)\n"]
    for p, k, wa, wb, _, _ in rows:
        out.append(f"    7'd{p:<3d}: rot_table = {{6'd{wa:<2d}, 6'd{wb:<2d}}};  // k = {k}\n")
    out += ["    default: rot_table = 12'd0;\n", "  endcase\n", "endfunction\n"]
    path.write_text("".join(out))


def pwl_lines(name, node, values, scale):
    """A B-source of node `node`: value values[n] at V(state) = n, flat within +-0.25 of each integer."""
    pts = [(-1.0, values[0])]
    for n in range(len(values) - 1):
        if values[n] != values[n + 1]:
            pts += [(n + 0.25, values[n]), (n + 0.75, values[n + 1])]
    pts.append((float(len(values)), values[-1]))
    nums = [f"{x:g},{y:g}" for x, y in pts]
    lines = [f"B{name} {node} 0 V = {scale}pwl(V(state),"]
    for m in range(0, len(nums), 12):
        sep = "," if m + 12 < len(nums) else ")"
        lines.append("+ " + ",".join(nums[m:m + 12]) + sep)
    return lines


def write_states(path, rows, hdr):
    nstate = 4 * CODES
    sig = {f"da{b}": [] for b in range(6)}
    sig.update({f"db{b}": [] for b in range(6)})
    sig.update({f"s{b}": [] for b in range(8)})
    tags = {"tag_code": [], "tag_i": [], "tag_q": []}
    for st in range(nstate):
        p, i, q = st // 4, (st >> 1) & 1, st & 1
        _, _, wa, wb, sc, ss = rows[p]
        s = switches(sc, ss, i, q)
        for b in range(6):
            sig[f"da{b}"].append((wa >> b) & 1)
            sig[f"db{b}"].append((wb >> b) & 1)
        for b in range(8):
            sig[f"s{b}"].append(s[b])
        tags["tag_code"].append(p)
        tags["tag_i"].append(2 * i - 1)
        tags["tag_q"].append(2 * q - 1)
    out = [hdr.rstrip("\n"),
           "* The deck sweeps node `state` = 4 p + 2 i + q over 0..511 (data bits 1 -> +1, 0 -> -1)",
           "* and defines .param vddd. Each value is flat within +-0.25 of its integer state.",
           "",
           "* ---- weight bits and switch controls, 0 or vddd ----"]
    for node, vals in sig.items():
        out += pwl_lines(node, node, vals, "{vddd}*")
    out += ["", "* ---- tags: code p, symbol +1 or -1 ----"]
    for node, vals in tags.items():
        out += pwl_lines(node, node, vals, "")
    path.write_text("\n".join(out) + "\n")


def write_cosim(path, rows, hdr):
    pins = (["VDDD", "VSS", "CLK", "RST_N"] + [f"PHASE{b}" for b in range(7)] + ["I_DATA", "Q_DATA"]
            + [f"DA{b}" for b in range(6)] + [f"DB{b}" for b in range(6)] + [f"S{b}" for b in range(8)])
    # d_cosim with Icarus maps each vector port MSB first, in the module's port order
    ins = ["CLK", "RST_N"] + [f"PHASE{b}" for b in range(6, -1, -1)] + ["I_DATA", "Q_DATA"]
    outs = [f"DA{b}" for b in range(5, -1, -1)] + [f"DB{b}" for b in range(5, -1, -1)] + \
           [f"S{b}" for b in range(7, -1, -1)]
    code = " + ".join(f"(V(PHASE{b}) > {{vddd/2}} ? {1 << b} : 0)" for b in range(7))
    out = [hdr.rstrip("\n"),
           "* The deck defines .param vddd and the d_cosim model, because only the deck's text gets $ROOT:",
           '*   .model rot_decoder_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/rot_decoder.vvp"] delay=D)',
           "* VSS must be node 0, because the bridges are referred to node 0; VDDD draws nothing.",
           "* Run one analysis only: Icarus cannot restart, so a second analysis in the same ngspice run (an",
           "* `op` before `tran`, `reset`, `alter`) finds \"This VVP simulation has already run\" and the",
           "* outputs stay 0. Take the operating point as the transient's own initial solution.",
           "",
           ".subckt rot_decoder_cosim " + " ".join(pins),
           "",
           "* ---- inputs, threshold vddd/2, 1 ps ----",
           f"Aadc [{' '.join(ins)}] [{' '.join('d_' + n.lower() for n in ins)}] rdc_adc",
           ".model rdc_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)",
           "",
           "* ---- the RTL ----",
           "* rtl/rot_decoder_cosim.sv around rtl/rot_decoder.sv, compiled by `make cosim` for Icarus.",
           "* delay=D stands for the flops' clock-to-Q (the tx bench gives the kit flop's). CLK to S, both at",
           "* 50 %, is then about D + 16 ps plus the time step at the clock edge, because the adc sees the",
           "* crossing at the first time point past it; the transient benches measure it as t_d.",
           f"Adut [{' '.join('d_' + n.lower() for n in ins)}] [{' '.join('d_' + n.lower() for n in outs)}]"
           " rot_decoder_vvp",
           "",
           "* ---- outputs, 0 or vddd, 30 ps edges ----",
           f"Adac [{' '.join('d_' + n.lower() for n in outs)}] [{' '.join('x_' + n.lower() for n in outs)}] rdc_dac",
           ".model rdc_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1e-15",
           "+ t_rise=30p t_fall=30p)",
           "",
           "* ---- reset state ----",
           "* d_cosim has no output at the operating point (its outputs start at 0), so while RST_N is low",
           "* the pins come from sources instead: DA and DB the table at the PHASE pins, S = S1 + S7 as in",
           "* the RTL's reset. An operating point taken in reset so holds the setting's weights, and the",
           "* RTL, reset by its power-on pulse at 1 ps, takes over at release without a step.",
           f"Bcode code 0 V = {code}"]
    for b in range(6):
        for w, col in (("DA", 2), ("DB", 3)):
            vals = [(r[col] >> b) & 1 for r in rows]
            lines = pwl_lines(f"{w}{b}", f"{w}{b}", vals, "{vddd}*")
            lines[0] = lines[0].replace("V = {vddd}*pwl(V(state),",
                                        f"V = V(RST_N) > {{vddd/2}} ? V(x_{w.lower()}{b}) : {{vddd}}*pwl(V(code),")
            out += lines
    for b in range(8):
        level = "{vddd}" if b in (1, 7) else "0"
        out.append(f"BS{b} S{b} 0 V = V(RST_N) > {{vddd/2}} ? V(x_s{b}) : {level}")
    out += [".ends rot_decoder_cosim", ""]
    path.write_text("\n".join(out))


def main():
    tab_k, radius = build()
    rows = by_code(tab_k)
    rms, pp, common = floor_of(rows)
    # rounded table, for the comparison printed below
    rnd = [(round(FULL * abs(math.cos(math.radians(k * STEP_DEG)))),
            round(FULL * abs(math.sin(math.radians(k * STEP_DEG))))) for k in range(CODES)]
    rms_r, pp_r, _ = floor_of(by_code(rnd))

    (ROOT / "benches" / "stimulus").mkdir(parents=True, exist_ok=True)
    write_svh(ROOT / "rtl" / "rot_table.svh", rows,
              header("//", "rot_table.svh", "decoder weight table", radius, rms, pp))
    write_csv(ROOT / "rtl" / "rot_table.csv", rows,
              header("#", "rot_table.csv", "decoder weight table", radius, rms, pp))
    write_states(ROOT / "benches" / "stimulus" / "states.inc", rows,
                 header("*", "states.inc", "swept decoder states", radius, rms, pp))
    write_cosim(ROOT / "spice" / "rot_decoder_cosim.inc", rows,
                header("*", "rot_decoder_cosim.inc", "co-simulated decoder RTL", radius, rms, pp))

    print(f"rule: least phase error, +-{LSB_TOL:g} LSB, {WINDOW_DB:g} dB window, R = {radius:.3f} LSB")
    print(f"table_phase_rms_deg = {rms:.4f}")
    print(f"table_amp_pp_db = {pp:.4f}")
    print(f"table_common_phase_deg = {common:.4f}")
    print(f"rounded table: phase rms {rms_r:.4f} deg, amplitude pp {pp_r:.4f} dB")
    print("wrote rtl/rot_table.svh rtl/rot_table.csv benches/stimulus/states.inc spice/rot_decoder_cosim.inc")


if __name__ == "__main__":
    main()
