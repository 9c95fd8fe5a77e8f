#--------------------------------------------------------------------------------------------------
# test_raw.py: raw-file reader on good and damaged files
#--------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import load_cases
from measure.common import MeasureError
from measure.raw import read_raw
from rawwriter import raw_bytes

REAL = (["time", "v(a)", "b"], ["time", "voltage", "notype"],
        [[0.0, 1e-9, 2e-9, 3e-9], [0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 3.0, 4.0]])
CPLX = (["frequency", "vi", "v(x)"], ["frequency grid=3", "notype", "voltage"],
        [[1e6 + 0j, 1e7 + 0j, 1e8 + 0j, 1e9 + 0j], [1 + 2j, 3 - 4j, -5 + 6j, 0.5 - 0.25j],
         [1e-3 + 0j, -2e3 + 1j, 7 + 0j, -1j]])


def make(case, tmp_path):
    names, types, cols = CPLX if case.get("complex") else REAL
    cols = [np.array(c) for c in cols]
    if "set" in case:
        s = case["set"]
        cols[s["var"]] = cols[s["var"]].copy()
        value = complex(s["value"]) if case.get("complex") else float(s["value"])
        cols[s["var"]][s["point"]] = value
    data = raw_bytes(names, cols, fmt=case["format"], types=types,
                     plotname="AC Analysis" if case.get("complex") else "Transient Analysis")
    for e in case.get("edit", []):
        if "truncate" in e:
            data = data[:-e["truncate"]]
        elif "truncate_at_last" in e:
            at = data.rfind(e["truncate_at_last"].encode())
            assert at >= 0
            data = data[:at]
        elif "append" in e:
            data += e["append"].encode()
        elif "replace" in e:
            old, new = (x.encode() for x in e["replace"])
            assert old in data, old
            data = data.replace(old, new, 1)
        elif "delete_line" in e:
            start = data.find(b"\n" + e["delete_line"].encode()) + 1
            assert start > 0
            data = data[:start] + data[data.find(b"\n", start) + 1:]
        elif "whole" in e:
            data = e["whole"].encode()
        else:
            raise ValueError(e)
    path = tmp_path / "case.raw"
    path.write_bytes(data)
    return path, names, cols


@pytest.mark.parametrize("case", load_cases("raw"))
def test_raw_case(case, tmp_path):
    path, names, cols = make(case, tmp_path)
    if "fail" in case:
        with pytest.raises(MeasureError) as e:
            read_raw(path)
        assert case["fail"] in str(e.value)
        assert str(path) in str(e.value)
        return
    raw = read_raw(path)
    assert raw.names == names and raw.npoints == 4 and raw.complex == bool(case.get("complex"))
    for name, col in zip(names, cols):
        got = raw.vector(name)
        assert got.dtype == (complex if raw.complex else float)
        assert np.allclose(got, col, rtol=1e-14, atol=0)


def test_lookup_ignores_case_and_v_wrapper(tmp_path):
    path, _, cols = make({"format": "binary"}, tmp_path)
    raw = read_raw(path)
    for name in ("a", "v(a)", "V(A)"):
        assert np.array_equal(raw.vector(name), cols[1])
    assert raw.has("b") and not raw.has("c")
    with pytest.raises(MeasureError, match="no vector 'c'"):
        raw.vector("c")
