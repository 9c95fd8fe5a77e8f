#--------------------------------------------------------------------------------------------------
# test_settle.py: phase-update settling on synthetic runs
#--------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import expect_failure, parse_figures, run_cli
from measure import settle
from rawwriter import write_raw

CHANGE_NS = 10.5


def bump(after, height):
    return height * np.exp(-((after - 3.0) / 1.0) ** 2)


def clock(t_ns):
    """1 GHz, rising through 0.6 V at 0.5 ns + k ns and falling at 1.0 ns + k ns, 0.2 ns ramps."""
    corners = [(0.0, 0.0)]
    for k in range(int(t_ns[-1]) + 1):
        corners += [(k + 0.4, 0.0), (k + 0.6, 1.2), (k + 0.9, 1.2), (k + 1.1, 0.0)]
    at, level = zip(*corners)
    return np.interp(t_ns, at, level)


def step(tmp_path, tau_ns=10.0, start=-0.2, final=0.2, vq=0.1, stop_ns=140.0, drop=None, cm=(0.03, -0.02),
         weight_at=CHANGE_NS + 0.2):
    """vi steps from start towards final at the change with time constant tau while vq holds; vbn
    dips 190 mV 2 ns after the change and recovers; the I and Q common modes move by cm, 3 ns after
    the change. The weight line db3 rises at weight_at, after the clock edge of the change. Points
    every 0.1 ns, the change on a point."""
    t_ns = np.arange(0.0, stop_ns + 1e-9, 0.1)
    after = np.clip(t_ns - CHANGE_NS, 0.0, None)
    on = t_ns >= CHANGE_NS
    vi = np.where(on, final + (start - final) * np.exp(-after / tau_ns), start)
    vbn = np.where(on, 0.6 - 0.19 * np.exp(-((after - 2.0) / 1.0) ** 2), 0.6)
    columns = {"time": t_ns * 1e-9, "vi": vi, "vq": np.full(t_ns.size, vq), "v(vbn)": vbn,
               "cmi": np.where(on, 0.55 + bump(after, cm[0]), 0.55),
               "cmq": np.where(on, 0.57 + bump(after, cm[1]), 0.57),
               "v(clk)": clock(t_ns), "vddd": np.full(t_ns.size, 1.2)}
    for dac in "ab":
        for bit in range(6):
            columns[f"v(d{dac}{bit})"] = np.zeros(t_ns.size)
    if weight_at is not None:
        columns["v(db3)"] = np.where(t_ns > weight_at, 1.2, 0.0)
    if drop:
        del columns[drop]
    path = tmp_path / "settle.raw"
    write_raw(path, list(columns), list(columns.values()), types=["time"] + ["notype"] * (len(columns) - 1),
              plotname="Transient Analysis")
    return path


def test_exponential_step(tmp_path, capsys):
    status, out, err = run_cli(settle.main, [step(tmp_path)], capsys)
    assert status == 0, err
    figures = parse_figures(out)
    assert figures["change_ns"] == pytest.approx(CHANGE_NS, abs=1e-9)
    # final |v| = |0.2 + 0.1j| = 223.6 mV, so the band is 1.118 mV; |v - final| = 0.4 V · exp(-t/10 ns)
    # leaves it at 10 ns · ln(0.4 / 1.118e-3) = 58.80 ns, and the last point outside is 58.7 ns
    assert figures["settle_ns"] == pytest.approx(58.7, abs=1e-6)
    assert figures["vbn_dip_mv"] == pytest.approx(190.0, abs=1e-6)
    # vi passes through 0 (at 6.93 ns, between points) with vq at 0.1 V: the least |v| is 100 mV of
    # 223.6 mV, 44.72 %
    assert figures["min_magnitude_pct"] == pytest.approx(100 * 0.1 / np.hypot(0.2, 0.1), abs=0.01)
    assert figures["cm_rise_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["cm_fall_mv"] == pytest.approx(20.0, abs=1e-6)


def test_common_mode_other_way_round(tmp_path, capsys):
    status, out, err = run_cli(settle.main, [step(tmp_path, cm=(-0.025, 0.035))], capsys)
    assert status == 0, err
    figures = parse_figures(out)
    assert figures["cm_rise_mv"] == pytest.approx(35.0, abs=1e-6)
    assert figures["cm_fall_mv"] == pytest.approx(25.0, abs=1e-6)


def test_settled_output_reads_full_magnitude(tmp_path, capsys):
    status, out, err = run_cli(settle.main, [step(tmp_path, start=0.2)], capsys)
    assert status == 0, err
    figures = parse_figures(out)
    assert figures["settle_ns"] == 0.0
    assert figures["min_magnitude_pct"] == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("kw, piece", [
    ({"final": 0.0, "start": 0.0, "vq": 0.0}, "no final value to settle to"),
    ({"tau_ns": 40.0}, "has not settled within the run"),
    ({"drop": "v(vbn)"}, "no vector 'vbn'"),
    ({"drop": "vq"}, "no vector 'vq'"),
    ({"drop": "cmq"}, "no vector 'cmq'"),
    ({"drop": "v(da5)"}, "no vector 'da5'"),
    ({"weight_at": None}, "no weight line moves"),
    ({"weight_at": 0.25}, "before any rising clock edge"),
])
def test_refused(tmp_path, capsys, kw, piece):
    status, out, err = run_cli(settle.main, [step(tmp_path, **kw)], capsys)
    expect_failure(status, out, err, piece)
