#--------------------------------------------------------------------------------------------------
# test_loop.py: the loop bench's loop-gain reading, margins and tail fixture on synthetic data
#--------------------------------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, expect_failure, parse_figures

VDD = 1.2

# the bench's procedures on one wrdata file: loop gain rows, or the fixture's sweep
DRIVER = r"""
set bench loop
lassign $argv root what path vdd
source [file join $root benches/bench.tcl]
source [file join $root benches/loopgain.tcl]
set rows [read_columns $path 2]
if {$what eq "gain"} {
    lassign [least_margin $rows "the test loop"] margin fu count
    puts [format "margin_deg = %.9g" $margin]
    puts [format "unity_hz = %.9g" $fu]
    puts "crossings = $count"
} else {
    lassign [half_rise $rows $vdd] fix target range
    puts [format "fixture_a = %.9g" $fix]
    puts [format "target_v = %.9g" $target]
    puts [format "range_v = %.9g" $range]
}
"""


def run(tmp_path, what, path):
    """tclsh on the driver: (exit status, stdout, stderr)."""
    exe = shutil.which("tclsh")
    if exe is None:
        pytest.fail("tclsh is not installed: these tests run the bench's Tcl")
    driver = tmp_path / "driver.tcl"
    driver.write_text(DRIVER)
    done = subprocess.run([exe, *map(str, (driver, ROOT, what, path, VDD))], capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout, done.stderr


def write(tmp_path, sweep, a, b, name="data.txt"):
    """Two vectors over one sweep as ngspice's wrdata writes them: sweep a sweep b."""
    path = tmp_path / name
    path.write_text("".join(f" {x:.6e}  {u:.6e}  {x:.6e}  {v:.6e}\n" for x, u, v in zip(sweep, a, b)))
    return path


# ---- loop gains ----
F = np.logspace(1, 10, 361)          # ac dec 40 10 10e9
A0, F1, F2 = 1000.0, 1e5, 50e6       # 60 dB, a dominant pole and one more


def two_pole(f):
    return A0 / ((1 + 1j * f / F1) * (1 + 1j * f / F2))


def unity():
    """The two-pole gain's unity frequency and margin: x = f^2 at |T| = 1 solves
    x^2 / (F1 F2)^2 + x (1/F1^2 + 1/F2^2) + 1 - A0^2 = 0."""
    x = np.roots([1 / (F1 * F2) ** 2, 1 / F1 ** 2 + 1 / F2 ** 2, 1 - A0 ** 2]).max()
    fu = np.sqrt(x)
    return fu, 180 - np.degrees(np.arctan(fu / F1) + np.arctan(fu / F2))


def gain_file(tmp_path, t, f=F):
    return write(tmp_path, f, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t))))


def test_two_pole_margin(tmp_path):
    fu, pm = unity()
    assert 62e6 < fu < 63e6 and 38 < pm < 40        # near 1.25 F2, so the second pole counts
    status, out, err = run(tmp_path, "gain", gain_file(tmp_path, two_pole(F)))
    assert status == 0, err
    figures = parse_figures(out)
    assert figures["unity_hz"] == pytest.approx(fu, rel=5e-4)
    assert figures["margin_deg"] == pytest.approx(pm, abs=0.02)
    assert figures["crossings"] == 1


def test_rising_through_one_is_no_crossing(tmp_path):
    # a double zero at 1 kHz puts |T| below 1 at 10 Hz; it rises through 1 near 32 Hz, and at the
    # fall through 1 the zeros turn the phase by under 0.002 deg
    z = 1j * F / 1e3
    t = two_pole(F) * (z / (1 + z)) ** 2
    status, out, err = run(tmp_path, "gain", gain_file(tmp_path, t))
    assert status == 0, err
    figures = parse_figures(out)
    assert abs(t[0]) < 1 and figures["crossings"] == 1
    fu, pm = unity()
    assert figures["unity_hz"] == pytest.approx(fu, rel=5e-4)
    assert figures["margin_deg"] == pytest.approx(pm, abs=0.02)


def two_crossings(first_deg, second_deg):
    """dB piecewise linear in log f through (1, 40), (6, -12), (7, 10), (8, -30): from above through
    1 at 10^(1 + 40/10.4) and 10^7.25 Hz, rising between; the phase is first_deg below 10^6.5 Hz and
    second_deg above it."""
    x = np.log10(F)
    db = np.interp(x, [1, 6, 7, 8, 10], [40, -12, 10, -30, -70])
    return db, np.where(x < 6.5, first_deg, second_deg)


@pytest.mark.parametrize("first, second, margin, unity", [
    (-130.0, -110.0, 50.0, 10 ** (1 + 40 / 10.4)),
    (-110.0, -130.0, 50.0, 10 ** 7.25),
])
def test_least_of_two_margins_in_either_order(tmp_path, first, second, margin, unity):
    db, deg = two_crossings(first, second)
    status, out, err = run(tmp_path, "gain", write(tmp_path, F, db, deg))
    assert status == 0, err
    figures = parse_figures(out)
    assert figures["margin_deg"] == pytest.approx(margin, abs=1e-6)
    assert figures["unity_hz"] == pytest.approx(unity, rel=1e-5)
    assert figures["crossings"] == 2


@pytest.mark.parametrize("t", [np.full(F.size, 10.0 + 0j), two_pole(F) * 1e-4, two_pole(F)[::-1]],
                         ids=["always_above", "always_below", "only_rising"])
def test_no_unity_crossing_fails(tmp_path, t):
    status, out, err = run(tmp_path, "gain", gain_file(tmp_path, t))
    expect_failure(status, out, err, "the test loop: |T| never falls through 1 between")


def garble(path, edit):
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_word(n, k, word):
    def edit(lines):
        w = lines[n].split()
        w[k] = word
        lines[n] = "  ".join(w)
    return edit


@pytest.mark.parametrize("edit, piece", [
    pytest.param(lambda lines: lines.__setitem__(100, lines[100].rsplit(None, 1)[0]),
                 "data.txt: a line of 3 columns", id="short_line"),
    pytest.param(lambda lines: lines.__setitem__(100, lines[100] + " 1.0"),
                 "data.txt: a line of 5 columns", id="long_line"),
    pytest.param(replace_word(100, 1, "nan"), "data.txt: not a finite number", id="nan"),
    pytest.param(replace_word(100, 3, "-inf"), "data.txt: not a finite number", id="inf"),
    pytest.param(replace_word(100, 3, "1e400"), "data.txt: not a finite number", id="overflow"),
    pytest.param(replace_word(100, 1, "abc"), "data.txt: not a finite number", id="word"),
    pytest.param(replace_word(100, 1, "1.0e+00x"), "data.txt: not a finite number", id="trailing_letter"),
    pytest.param(replace_word(100, 2, "1.000000e+03"), "data.txt: the sweep columns differ", id="sweeps_differ"),
    pytest.param(lambda lines: lines.insert(200, lines[200]), "frequencies do not rise", id="repeated_line"),
    pytest.param(lambda lines: lines.insert(200, lines.pop(10)), "frequencies do not rise", id="moved_line"),
    pytest.param(lambda lines: lines.__setitem__(0, lines[0].replace(" 1.000000e+01", "-1.000000e+01")),
                 "frequencies do not rise from -1.000000e+01 Hz", id="negative_frequency"),
    pytest.param(lambda lines: lines.__delitem__(slice(39, None)), "data.txt holds 39 points", id="39_points"),
    pytest.param(lambda lines: lines.clear(), "data.txt holds 0 points", id="empty"),
])
def test_garbled_gain_fails(tmp_path, edit, piece):
    path = garble(gain_file(tmp_path, two_pole(F)), edit)
    status, out, err = run(tmp_path, "gain", path)
    expect_failure(status, out, err, piece)


def test_forty_points_and_blank_lines_read(tmp_path):
    f = np.logspace(7, 9, 40)
    path = garble(gain_file(tmp_path, two_pole(f), f), lambda lines: lines.insert(5, "   "))
    status, out, err = run(tmp_path, "gain", path)
    assert status == 0, err
    assert parse_figures(out)["crossings"] == 1


def test_missing_file_fails(tmp_path):
    status, out, err = run(tmp_path, "gain", tmp_path / "none.txt")
    expect_failure(status, out, err, "ngspice wrote no none.txt")


# ---- tail fixture ----
XON, XFULL, V0, RISE = 20e-6, 250.5e-6, 0.45, 0.08


def fixture_sweep(tmp_path, sign=1.0, rise=RISE, start_trk=VDD, trk_floor=-0.01):
    """The sink's sweep -60 uA to 400 uA in 1 uA steps (its sign flipped for sign = -1): TRK falls
    linearly from start_trk at XON through VSS at XFULL, between points; VBSF rises from V0 by
    rise · u^2, u = (sink - XON) / (XFULL - XON), so half its rise is at XON + (XFULL - XON) / sqrt 2."""
    x = np.arange(461) * 1e-6 - 60e-6
    u = np.clip((x - XON) / (XFULL - XON), 0, None)
    trk = np.maximum(start_trk - u * start_trk, trk_floor)
    return write(tmp_path, sign * x, V0 + rise * u ** 2, trk)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["sink_rising", "sink_falling"])
def test_fixture_at_half_rise(tmp_path, sign):
    status, out, err = run(tmp_path, "fixture", fixture_sweep(tmp_path, sign))
    assert status == 0, err
    figures = parse_figures(out)
    assert figures["range_v"] == pytest.approx(RISE, abs=1e-6)
    assert figures["target_v"] == pytest.approx(V0 + RISE / 2, abs=1e-6)
    assert figures["fixture_a"] == pytest.approx(sign * (XON + (XFULL - XON) / np.sqrt(2)), abs=0.01e-6)


@pytest.mark.parametrize("kw, piece", [
    ({"start_trk": VDD - 0.1}, "the boost is on at the sweep's start (TRK 1.100 V at -60.0 uA)"),
    ({"trk_floor": 0.001}, "TRK never reaches VSS within the fixture's sweep"),
    ({"rise": 0.004}, "the boost raises VBSF by 4.00 mV only"),
    ({"rise": -0.08}, "the boost raises VBSF by -80.00 mV only"),
])
def test_fixture_refused(tmp_path, kw, piece):
    status, out, err = run(tmp_path, "fixture", fixture_sweep(tmp_path, **kw))
    expect_failure(status, out, err, piece)
