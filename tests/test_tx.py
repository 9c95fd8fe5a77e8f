#--------------------------------------------------------------------------------------------------
# test_tx.py: EVM and transition figures on synthetic runs
#--------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import txmodel
from conftest import check_expect, expect_failure, load_cases, parse_figures, run_cli
from measure import tx
from rawwriter import write_raw

SETTINGS = [0, 16, 32, 48, 64, 80, 96, 112]
DIGITAL = {"clk", "rst_n", "i_data", "q_data"} | {f"g{n}" for n in range(8)}


def write_case(case, tmp_path):
    paths = []
    for n, code in enumerate(case.get("settings", SETTINGS)):
        kw = dict(case.get("all", {}), **case.get("per_code", {}).get(str(code), {}))
        data = txmodel.run(code, **kw)
        if case.get("drop", {}).get("code") == code:
            del data[case["drop"]["vector"]]
        e = case.get("edit")
        if e and e["code"] == code:
            data[e["vector"]][e["point"]] = float(e["value"])
        # as the bench writes them: nodes as v(name), let vectors plain
        names = [f"v({k})" if k in DIGITAL else k for k in data]
        types = ["time"] + ["voltage" if k in DIGITAL else "notype" for k in list(data)[1:]]
        path = tmp_path / f"tx_{n}_p{code}.raw"
        write_raw(path, names, list(data.values()), fmt=case.get("format", "binary"),
                  types=types, plotname="Transient Analysis")
        paths.append(path)
    return paths


@pytest.mark.parametrize("case", load_cases("tx"))
def test_tx_case(case, tmp_path, capsys):
    status, out, err = run_cli(tx.main, write_case(case, tmp_path), capsys)
    if "fail" in case:
        expect_failure(status, out, err, case["fail"])
        return
    assert status == 0, err
    figures = parse_figures(out)
    check_expect(figures, case["expect"])
    for c in SETTINGS:
        assert f"evm_p{c}_pct" in figures and f"t_sample_first_p{c}_ns" in figures


def test_tx_order_of_files_does_not_matter(tmp_path, capsys):
    paths = write_case({"per_code": {"0": {"gain": 1.1}}}, tmp_path)
    _, out1, _ = run_cli(tx.main, paths, capsys)
    _, out2, _ = run_cli(tx.main, paths[::-1], capsys)
    assert out1 == out2 and out1


def test_crossings_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 1.0, 0.0])
    up, dn = tx.crossings(t, y, 0.25)
    assert list(up) == [0.25] and list(dn) == [2.75]
