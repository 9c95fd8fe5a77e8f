#--------------------------------------------------------------------------------------------------
# test_settle.py: weight-change settling on synthetic runs
#--------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import expect_failure, parse_figures, run_cli
from measure import settle
from rawwriter import write_raw

CHANGE_NS = 10.5


def step(tmp_path, tau_ns=10.0, start=-0.2, final=0.2, stop_ns=140.0, drop=None):
    """vi steps from start towards final at the change with time constant tau; vbn dips 190 mV
    2 ns after the change and recovers. Points every 0.1 ns, the change on a point."""
    t_ns = np.arange(0.0, stop_ns + 1e-9, 0.1)
    after = np.clip(t_ns - CHANGE_NS, 0.0, None)
    vi = np.where(t_ns < CHANGE_NS, start, final + (start - final) * np.exp(-after / tau_ns))
    vbn = np.where(t_ns < CHANGE_NS, 0.6, 0.6 - 0.19 * np.exp(-((after - 2.0) / 1.0) ** 2))
    columns = {"time": t_ns * 1e-9, "vi": vi, "v(vbn)": vbn}
    if drop:
        del columns[drop]
    path = tmp_path / "settle.raw"
    write_raw(path, list(columns), list(columns.values()), types=["time"] + ["notype"] * (len(columns) - 1),
              plotname="Transient Analysis")
    return path


def test_exponential_step(tmp_path, capsys):
    status, out, err = run_cli(settle.main, [step(tmp_path), "--change-ns", CHANGE_NS], capsys)
    assert status == 0, err
    figures = parse_figures(out)
    # |vi - final| = 0.4 V · exp(-t/10 ns) leaves the 1 mV band at 10 ns · ln 400 = 59.91 ns;
    # the last point outside it is 59.9 ns after the change
    assert figures["weight_settle_ns"] == pytest.approx(59.9, abs=1e-6)
    assert figures["vbn_dip_mv"] == pytest.approx(190.0, abs=1e-6)


@pytest.mark.parametrize("kw, piece", [
    ({"final": 0.0, "start": 0.0}, "no final value to settle to"),
    ({"tau_ns": 40.0}, "has not settled within the run"),
    ({"drop": "v(vbn)"}, "no vector 'vbn'"),
])
def test_refused(tmp_path, capsys, kw, piece):
    status, out, err = run_cli(settle.main, [step(tmp_path, **kw), "--change-ns", CHANGE_NS], capsys)
    expect_failure(status, out, err, piece)


def test_change_outside_the_run(tmp_path, capsys):
    status, out, err = run_cli(settle.main, [step(tmp_path), "--change-ns", 0.0], capsys)
    expect_failure(status, out, err, "no point on both sides of the change")
