#--------------------------------------------------------------------------------------------------
# test_static.py: static figures of synthetic ideal rotators
#--------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import rotmodel
from conftest import check_expect, expect_failure, load_cases, parse_figures, run_cli
from measure import static
from measure.raw import read_raw
from rawwriter import raw_bytes

NODE_NAMES = {"bbip", "bbim", "bbqp", "bbqm", "oip", "oim", "oqp", "oqm", "vdda"}


def build_states(case):
    m = case.get("model", {})
    scale = None
    if "scale_db" in m:
        lo, hi = m["scale_db"]["codes"]
        scale = {p: 10 ** (m["scale_db"]["db"] / 20) for p in range(lo, hi + 1)}
    st = rotmodel.states(exact=m.get("exact", False), scale=scale,
                         bleed=m.get("bleed_ua", 0.0) * 1e-6, reverse_map=m.get("reverse_map", False))
    order = list(range(len(st["tag_code"])))
    for op in case.get("perturb", []):
        kind = op["op"]
        if kind == "swap":
            lo, hi = op.get("codes", (0, 127))
            rows = (st["tag_code"] >= lo) & (st["tag_code"] <= hi)
            for a, b in op["pairs"]:
                st[a], st[b] = np.where(rows, st[b], st[a]), np.where(rows, st[a], st[b])
        elif kind == "rotate":
            r = np.exp(1j * math.radians(op["deg"]))
            cm_i, cm_q = (st["bbip"] + st["bbim"]) / 2, (st["bbqp"] + st["bbqm"]) / 2
            v = ((st["bbip"] - st["bbim"]) + 1j * (st["bbqp"] - st["bbqm"])) * r
            st["bbip"], st["bbim"] = cm_i + v.real / 2, cm_i - v.real / 2
            st["bbqp"], st["bbqm"] = cm_q + v.imag / 2, cm_q - v.imag / 2
        elif kind == "add_mv":
            st[op["vector"]] = st[op["vector"]] + op["mv"] * 1e-3
        elif kind == "keep":
            order = order[:op["points"]]
        elif kind == "copy_point":
            order[op["dst"]] = order[op["src"]]
        elif kind == "append_point":
            order.append(order[op["src"]])
        elif kind == "set":
            st[op["vector"]] = st[op["vector"]].copy()
            st[op["vector"]][order[op["point"]]] = float(op["value"])
        elif kind == "add":
            st[op["vector"]] = st[op["vector"]].copy()
            st[op["vector"]][order[op["point"]]] += op["value"]
        elif kind == "drop":
            del st[op["vector"]]
        elif kind == "shuffle":
            np.random.default_rng(op["seed"]).shuffle(order)
        elif kind == "flat_code":
            rows = st["tag_code"] == op["code"]
            for n in ("bbip", "bbim", "bbqp", "bbqm"):
                st[n] = np.where(rows, 0.5, st[n])
        else:
            raise ValueError(kind)
    return st, order


def write_case(case, tmp_path):
    st, order = build_states(case)
    # as ngspice writes them: the swept source first, nodes as v(name), let vectors plain
    names = ["v(v-sweep)"] + [f"v({n})" if n in NODE_NAMES else n for n in st]
    types = ["voltage"] + ["voltage" if n in NODE_NAMES else "notype" for n in st]
    cols = [np.arange(len(order), dtype=float)] + [st[n][order] for n in st]
    if case.get("complex"):
        cols = [c + 0j for c in cols]
    data = raw_bytes(names, cols, fmt=case.get("format", "binary"), types=types,
                     cplx=bool(case.get("complex")))
    edit = case.get("raw_edit", {})
    if "truncate" in edit:
        data = data[:-edit["truncate"]]
    if "replace" in edit:
        old, new = (s.encode() for s in edit["replace"])
        assert old in data
        data = data.replace(old, new, 1)
    raw = tmp_path / "static.raw"
    raw.write_bytes(data)

    table = rotmodel.table_csv(tmp_path / "rot_table.csv")
    kind = case.get("table")
    lines = table.read_text().splitlines()
    if kind == "missing":
        table.unlink()
    elif kind == "drop_last":
        table.write_text("\n".join(lines[:-1]) + "\n")
    elif kind == "repeat_row":
        table.write_text("\n".join(lines[:-1] + [lines[-2]]) + "\n")
    elif kind == "bad_k":
        lines[5] = lines[5].replace(",19,", ",20,", 1)
        table.write_text("\n".join(lines) + "\n")
    return raw, table


@pytest.mark.parametrize("case", load_cases("static"))
def test_static_case(case, tmp_path, capsys):
    raw, table = write_case(case, tmp_path)
    status, out, err = run_cli(static.main, [raw, "--table", table], capsys)
    if case.get("angles"):
        # arg(vector) at a state, read before any common phase is removed
        vec, _, _ = static.output_vectors(read_raw(raw))
        for a in case["angles"]:
            got = math.degrees(np.angle(vec[a["code"], a["pair"]]))
            diff = (got - a["deg"] + 180) % 360 - 180
            assert abs(diff) <= a["tol"], f"code {a['code']} pair {a['pair']} reads {got} deg"
    if "fail" in case:
        expect_failure(status, out, err, case["fail"])
        return
    assert status == 0, err
    check_expect(parse_figures(out), case.get("expect", {}))


def test_static_figure_names(tmp_path, capsys):
    """Every figure of the interface is printed, each once, as `name = number`."""
    raw, table = write_case({"name": "names"}, tmp_path)
    status, out, err = run_cli(static.main, [raw, "--table", table], capsys)
    assert status == 0, err
    figures = parse_figures(out)
    for name in ("phase_rms_deg", "amp_pp_db", "efficiency_min", "offset_mv", "common_phase_deg",
                 "phase_worst_deg", "phase_worst_code", "phase_worst_pair", "amp_worst_code",
                 "efficiency_worst_code", "table_phase_rms_deg", "table_amp_pp_db", "states"):
        assert name in figures


def test_phase_worst_is_the_largest_residual(tmp_path, capsys):
    """One code given a known extra phase is found as the worst, with its sign."""
    st, order = build_states({"model": {"exact": True}})
    rows = (st["tag_code"] == 77) & (st["tag_q"] == -st["tag_i"])   # pair 1 of code 77
    r = np.exp(1j * math.radians(-2.0))
    v = ((st["bbip"] - st["bbim"]) + 1j * (st["bbqp"] - st["bbqm"])) * np.where(rows, r, 1)
    st["bbip"], st["bbim"] = 0.6 + v.real / 2, 0.6 - v.real / 2
    st["bbqp"], st["bbqm"] = 0.6 + v.imag / 2, 0.6 - v.imag / 2
    names = ["v(v-sweep)"] + list(st)
    raw = tmp_path / "static.raw"
    raw.write_bytes(raw_bytes(names, [np.arange(512.0)] + [st[n] for n in st]))
    table = rotmodel.table_csv(tmp_path / "t.csv")
    status, out, err = run_cli(static.main, [raw, "--table", table], capsys)
    assert status == 0, err
    f = parse_figures(out)
    assert f["phase_worst_code"] == 77 and f["phase_worst_pair"] == 1
    # the common phase is the circular mean of 255 zeros and one -2 deg
    e = math.radians(-2.0)
    common = math.degrees(math.atan2(math.sin(e), 255 + math.cos(e)))
    assert abs(f["common_phase_deg"] - common) < 1e-9
    assert abs(f["phase_worst_deg"] - (-2 - common)) < 1e-7
