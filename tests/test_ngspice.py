#--------------------------------------------------------------------------------------------------
# test_ngspice.py: reader and measures on files ngspice writes
#--------------------------------------------------------------------------------------------------
import math
import shutil
import subprocess

import numpy as np
import pytest

import rotmodel
from conftest import CASES, expect_failure, parse_figures, run_cli
from measure import ac, static
from measure.raw import read_raw


def ngspice(deck, tmp_path, outputs):
    """Run a deck of tests/cases/ in tmp_path with `ngspice -b`; its raw files land there."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not installed: these tests check the reader against it")
    run = subprocess.run([exe, "-b", str(CASES / deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in outputs:
        assert (tmp_path / name).is_file(), f"ngspice wrote no {name}:\n{run.stdout}{run.stderr}"
    return {name: tmp_path / name for name in outputs}


@pytest.fixture(scope="module")
def formats(tmp_path_factory):
    d = tmp_path_factory.mktemp("formats")
    names = [f"{a}_{f}.raw" for a in ("dc", "ac", "tran") for f in ("ascii", "binary")]
    return ngspice("ngspice_formats.cir", d, names)


@pytest.mark.parametrize("analysis", ["dc", "ac", "tran"])
def test_ascii_and_binary_agree(formats, analysis):
    a = read_raw(formats[f"{analysis}_ascii.raw"])
    b = read_raw(formats[f"{analysis}_binary.raw"])
    assert a.names == b.names and a.npoints == b.npoints > 2 and a.complex == b.complex
    for n in a.names:
        x, y = a.vector(n), b.vector(n)
        # ASCII carries 16 significant digits
        assert np.allclose(x, y, rtol=1e-14, atol=1e-300), n


def test_how_ngspice_names_vectors(formats):
    """A node is written v(node); a `let` copy of a node voltage keeps the type voltage and is
    written v(name); a `let` of an expression is notype and written as its plain name."""
    raw = read_raw(formats["dc_binary.raw"])
    assert raw.names == ["v(v-sweep)", "v(a)", "v(b)", "v(half)", "diff"]
    assert raw.types == ["voltage", "voltage", "voltage", "voltage", "notype"]
    assert np.allclose(raw.vector("half"), raw.vector("a") / 2, rtol=1e-12)
    assert np.allclose(raw.vector("diff"), raw.vector("a") / 2, rtol=1e-12)
    acr = read_raw(formats["ac_binary.raw"])
    assert acr.names == ["frequency", "vi", "v(b)"] and acr.complex
    assert acr.types[0] == "frequency"


def test_ac_values_match_the_circuit(formats):
    raw = read_raw(formats["ac_ascii.raw"])
    f = raw.vector("frequency")
    assert np.all(f.imag == 0) and abs(f[0].real - 1e6) < 1e-3
    h = 1 / (2 + 1j * 2 * math.pi * f.real * 1e3 * 1e-12)       # b/a of the RC divider
    assert np.allclose(raw.vector("b"), h, rtol=1e-9)
    assert np.allclose(raw.vector("vi"), 1 - h, rtol=1e-9)


def test_tran_time_is_the_scale(formats):
    raw = read_raw(formats["tran_binary.raw"])
    t = raw.vector("time")
    assert raw.names[0] == "time" and t[0] == 0 and abs(t[-1] - 4e-9) < 1e-15
    assert np.all(np.diff(t) > 0)


@pytest.fixture(scope="module")
def static_raws(tmp_path_factory):
    d = tmp_path_factory.mktemp("static")
    files = ngspice("ngspice_static.cir", d,
                    ["static_ascii.raw", "static_binary.raw", "static_short.raw"])
    files["table"] = rotmodel.table_csv(d / "rot_table.csv")
    return files


@pytest.mark.parametrize("fmt", ["ascii", "binary"])
def test_static_of_an_ngspice_ideal_rotator(static_raws, fmt, capsys):
    """A perfect rotator swept by ngspice reads the table's floor, 45 degrees at code 0 and
    the ideal efficiency; the tags written as `let` copies (v(tag_code)) are found."""
    status, out, err = run_cli(static.main, [static_raws[f"static_{fmt}.raw"],
                                             "--table", static_raws["table"]], capsys)
    assert status == 0, err
    f = parse_figures(out)
    assert f["states"] == 512
    assert abs(f["phase_rms_deg"] - f["table_phase_rms_deg"]) < 1e-8
    assert abs(f["amp_pp_db"] - f["table_amp_pp_db"]) < 1e-8
    assert abs(f["common_phase_deg"]) < 1e-8
    assert abs(f["efficiency_min"] - 1 / math.sqrt(2)) < 1e-8
    assert abs(f["offset_mv"]) < 1e-6
    vec, _, _ = static.output_vectors(read_raw(static_raws[f"static_{fmt}.raw"]))
    assert abs(math.degrees(np.angle(vec[0, 0])) - 45) < 1e-9


def test_static_of_a_short_ngspice_sweep_fails(static_raws, capsys):
    status, out, err = run_cli(static.main, [static_raws["static_short.raw"],
                                             "--table", static_raws["table"]], capsys)
    expect_failure(status, out, err, "511 states, 512 expected")


def exact_f3db(poles):
    """-3 dB of a product of real poles, referred to 1 MHz, by bisection."""
    def mag(f):
        return 1 / math.sqrt(math.prod(1 + (f / p) ** 2 for p in poles))
    lo, hi = 1e6, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) / mag(1e6) > 10 ** (-3 / 20) else (lo, mid)
    return lo


@pytest.fixture(scope="module")
def ac_raws(tmp_path_factory):
    d = tmp_path_factory.mktemp("ac")
    return ngspice("ngspice_ac.cir", d, ["ac_a.raw", "ac_b.raw", "ac_b_short.raw"])


def test_ac_of_ngspice_poles(ac_raws, capsys):
    status, out, err = run_cli(ac.main, [ac_raws["ac_a.raw"], ac_raws["ac_b.raw"]], capsys)
    assert status == 0, err
    f = parse_figures(out)
    for name, poles in (("bw_a_ghz", (4e9, 2.5e9)), ("bw_b_ghz", (5e9, 2e9)),
                        ("bw_load_a_ghz", (4e9,)), ("bw_load_b_ghz", (5e9,))):
        assert abs(f[name] * 1e9 / exact_f3db(poles) - 1) < 2e-3, name
    assert f["bw_ghz"] == f["bw_b_ghz"] and f["bw_load_ghz"] == f["bw_load_a_ghz"]
    assert abs(f["gain_a_ohm"] - 440) < 1e-3 and abs(f["gain_b_ohm"] - 440) < 1e-3


def test_ac_missing_crossing_from_ngspice_fails(ac_raws, capsys):
    status, out, err = run_cli(ac.main, [ac_raws["ac_a.raw"], ac_raws["ac_b_short.raw"]], capsys)
    expect_failure(status, out, err, "vq: never falls 3 dB")
