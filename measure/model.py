#--------------------------------------------------------------------------------------------------
# model.py: model against transistors, and the model's yield
#--------------------------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from .common import MeasureError, run, worst, wrap_deg
from .raw import read_raw
from .static import CODES, STATES, SYMBOLS, output_vectors, pairs, phase_and_amplitude

COLUMNS = ("seed", "code", "i", "q", "oip", "oim", "oqp", "oqm", "bbip", "bbim", "bbqp", "bbqm", "vdda")


def read_states(path):
    """The model bench's file: per seed, the mixer-gate vectors of the 512 states as (128, 4)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no model output")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or tuple(h.strip() for h in rows[0]) != COLUMNS:
        raise MeasureError(f"{path}: header is not {','.join(COLUMNS)}")
    seeds = {}
    column = {s: n for n, s in enumerate(SYMBOLS)}
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise MeasureError(f"{path}: line {n} has {len(row)} fields, {len(COLUMNS)} expected")
        try:
            seed, code, i, q = (int(x) for x in row[:4])
            values = [float(x) for x in row[4:]]
        except ValueError:
            raise MeasureError(f"{path}: line {n} is not numbers: {','.join(row)}")
        if not all(math.isfinite(x) for x in values):
            raise MeasureError(f"{path}: line {n} holds a value that is not finite")
        if not (0 <= code < CODES and (i, q) in column):
            raise MeasureError(f"{path}: line {n}: no such state (code {code}, i {i}, q {q})")
        v = seeds.setdefault(seed, np.full((CODES, 4), np.nan, dtype=complex))
        m = column[(i, q)]
        if not np.isnan(v[code, m]):
            raise MeasureError(f"{path}: seed {seed}, code {code}, symbol ({i},{q}) given twice")
        bbip, bbim, bbqp, bbqm = values[4:8]
        v[code, m] = (bbip - bbim) + 1j * (bbqp - bbqm)
    if not seeds:
        raise MeasureError(f"{path}: no states")
    for seed, v in seeds.items():
        if np.isnan(v).any():
            c, m = np.argwhere(np.isnan(v))[0]
            raise MeasureError(f"{path}: seed {seed} has no state (code {c}, symbol {SYMBOLS[m]}) "
                               f"of the {STATES}")
    return seeds


def rms(x):
    return math.sqrt(float(np.mean(np.asarray(x) ** 2)))


# ---- agreement
def agreement(raw_path, model_path, per_code=None):
    tran_vec, _, _ = output_vectors(read_raw(raw_path))
    seeds = read_states(model_path)
    if 0 not in seeds:
        raise MeasureError(f"{model_path}: no seed 0 (the die without mismatch)")
    model_vec, _ = pairs(seeds[0])
    tran = phase_and_amplitude(tran_vec, str(raw_path))
    model = phase_and_amplitude(model_vec, str(model_path))

    # each side's common phase removed on its own, then code by code
    diff = wrap_deg(model["residual"] - tran["residual"]).reshape(-1)
    worst_diff, n = worst(diff, "absmax", "phase differences")
    level = model["db"] - tran["db"]
    if per_code:
        # one line a code and pair, for the datasheet's plot
        lines = ["# code pair transistor_phase_deg model_phase_deg transistor_db model_db"]
        for c in range(CODES):
            for pr in range(2):
                lines.append(f"{c} {pr} {tran['residual'][c, pr]:.6f} {model['residual'][c, pr]:.6f} "
                             f"{tran['db'][c, pr]:.6f} {model['db'][c, pr]:.6f}")
        Path(per_code).write_text("\n".join(lines) + "\n")
    return [
        ("model_error_deg", rms(diff)),
        ("model_error_worst_deg", worst_diff),
        ("model_error_worst_code", n // 2),
        ("model_phase_rms_deg", rms(model["residual"])),
        ("transistor_phase_rms_deg", rms(tran["residual"])),
        ("model_amp_pp_db", float(np.ptp(model["db"]))),
        ("transistor_amp_pp_db", float(np.ptp(tran["db"]))),
        ("model_level_error_db", float(np.mean(level))),
        ("model_amp_error_db", rms(level - np.mean(level))),
    ]


# ---- yield
def row_limit(limits, name):
    for row in limits.get("spec", []):
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise MeasureError(f"the limits file has no row {name} with a maximum")


def yield_figures(model_path, limits_path):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"{limits_path}: {e}")
    phase_max = row_limit(limits, "phase_rms")
    amp_max = row_limit(limits, "amplitude_pp")
    seeds = read_states(model_path)
    drawn = sorted(s for s in seeds if s != 0)
    if not drawn:
        raise MeasureError(f"{model_path}: no drawn seeds")
    phase = np.empty(len(drawn))
    amp = np.empty(len(drawn))
    for n, seed in enumerate(drawn):
        pa = phase_and_amplitude(pairs(seeds[seed])[0], f"seed {seed}")
        phase[n] = rms(pa["residual"])
        amp[n] = np.ptp(pa["db"])
    phase_ok = phase <= phase_max
    amp_ok = amp <= amp_max
    good = phase_ok & amp_ok
    worst_phase, n_phase = worst(phase, "max", "phase rms")
    worst_amp, n_amp = worst(amp, "max", "amplitude pp")
    failed = [drawn[n] for n in np.flatnonzero(~good)]
    figures = [
        ("seeds", len(drawn)),
        ("yield_pct", 100.0 * float(np.mean(good))),
        ("phase_yield_pct", 100.0 * float(np.mean(phase_ok))),
        ("amp_yield_pct", 100.0 * float(np.mean(amp_ok))),
        ("failing_seeds", len(failed)),
        ("phase_rms_limit_deg", phase_max),
        ("amp_pp_limit_db", amp_max),
        ("phase_rms_mean_deg", float(np.mean(phase))),
        ("phase_rms_worst_deg", worst_phase),
        ("phase_rms_worst_seed", drawn[n_phase]),
        ("amp_pp_mean_db", float(np.mean(amp))),
        ("amp_pp_worst_db", worst_amp),
        ("amp_pp_worst_seed", drawn[n_amp]),
    ]
    figures += [("failing_seed", s) for s in failed[:20]]
    return figures


def measure(argv):
    ap = argparse.ArgumentParser(prog="measure.model",
                                 description="model against transistors, or the model's yield")
    ap.add_argument("first", help="the static bench's raw file, or with --limits the model's file")
    ap.add_argument("second", nargs="?", help="the model's file (seed 0) to compare with the raw file")
    ap.add_argument("--limits", help="yield: the locked limits file whose phase and amplitude rows apply")
    ap.add_argument("--per-code", help="agreement: also write each code's phase and level of both sides here")
    args = ap.parse_args(argv)
    if args.limits:
        if args.second:
            raise MeasureError("yield takes one model file")
        return yield_figures(args.first, args.limits)
    if not args.second:
        raise MeasureError("agreement needs the static raw file and the model's file")
    return agreement(args.first, args.second, args.per_code)


def main(argv=None):
    return run("measure.model", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
