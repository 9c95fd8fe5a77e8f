#--------------------------------------------------------------------------------------------------
# test_ac.py: bandwidths of synthetic pole responses
#--------------------------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from conftest import CASES, check_expect, expect_failure, load_cases, parse_figures, run_cli
from measure import ac
from rawwriter import write_raw

DEFAULTS = json.loads((CASES / "ac.json").read_text())["defaults"]


def response(spec, f):
    h = spec.get("gain", 1.0) * np.ones_like(f, dtype=complex)
    for p in spec.get("poles_ghz", []):
        h = h / (1 + 1j * f / (p * 1e9))
    if "resonance" in spec:
        f0, q = spec["resonance"]["f0_ghz"] * 1e9, spec["resonance"]["q"]
        h = h / (1 - (f / f0) ** 2 + 1j * f / (f0 * q))
    return h


def write_case(case, tmp_path):
    c = dict(DEFAULTS, **case)
    decades = np.log10(c["fstop"] / c["fstart"])
    f = c["fstart"] * np.logspace(0, decades, int(round(decades * c["ppd"])) + 1)
    paths = {}
    for side, gate, load in (("a", "vi", "vload_i"), ("b", "vq", "vload_q")):
        cols = {"frequency": f + 0j, gate: response(c[side]["gate"], f),
                load: response(c[side]["load"], f)}
        nan = c.get("nan")
        if nan and nan["file"] == side:
            cols[nan["vector"]][nan["point"]] = complex("nan")
        if c.get("real"):
            cols = {k: v.real for k, v in cols.items()}
        paths[side] = tmp_path / f"ac_{side}.raw"
        if c.get("missing") != side:
            write_raw(paths[side], list(cols), list(cols.values()), fmt=c["format"],
                      types=["frequency grid=3", "notype", "notype"], plotname="AC Analysis")
    return [paths["b"], paths["a"]] if c.get("swap_files") else [paths["a"], paths["b"]]


@pytest.mark.parametrize("case", load_cases("ac"))
def test_ac_case(case, tmp_path, capsys):
    status, out, err = run_cli(ac.main, write_case(case, tmp_path), capsys)
    if "fail" in case:
        expect_failure(status, out, err, case["fail"])
        return
    assert status == 0, err
    check_expect(parse_figures(out), case["expect"])


def test_ac_needs_two_files(capsys):
    with pytest.raises(SystemExit) as e:
        ac.main(["only_one.raw"])
    assert e.value.code != 0
