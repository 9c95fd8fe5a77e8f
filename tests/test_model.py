#--------------------------------------------------------------------------------------------------
# test_model.py: model agreement, yield and the model's draws
#--------------------------------------------------------------------------------------------------
import csv
import math
import shutil
import subprocess

import numpy as np
import pytest

import rotmodel
from conftest import ROOT, expect_failure, parse_figures, run_cli
from measure import model
from rawwriter import raw_bytes

LIMITS = ROOT / "signoff" / "rotator.limits.toml"
RAW_NAMES = ["tag_code", "tag_i", "tag_q", "bbip", "bbim", "bbqp", "bbqm", "oip", "oim", "oqp", "oqm", "vdda"]


def write_raw(path, st):
    path.write_bytes(raw_bytes(RAW_NAMES, [st[n] for n in RAW_NAMES]))
    return path


def rotated(st, codes, deg):
    """The states with the output vector of the given codes turned by deg."""
    out = {n: v.copy() for n, v in st.items()}
    rows = np.isin(out["tag_code"], list(codes))
    r = np.where(rows, np.exp(1j * math.radians(deg)), 1.0)
    cm_i, cm_q = (out["bbip"] + out["bbim"]) / 2, (out["bbqp"] + out["bbqm"]) / 2
    v = ((out["bbip"] - out["bbim"]) + 1j * (out["bbqp"] - out["bbqm"])) * r
    out["bbip"], out["bbim"] = cm_i + v.real / 2, cm_i - v.real / 2
    out["bbqp"], out["bbqm"] = cm_q + v.imag / 2, cm_q - v.imag / 2
    return out


def write_csv(path, dies):
    """dies: {seed: states}; rows in the model bench's column order."""
    lines = [",".join(model.COLUMNS)]
    for seed, st in dies.items():
        for n in range(len(st["tag_code"])):
            lines.append(",".join([str(seed), str(int(st["tag_code"][n])), str(int(st["tag_i"][n])),
                                   str(int(st["tag_q"][n]))]
                                  + [f"{st[k][n]:.12e}" for k in
                                     ("oip", "oim", "oqp", "oqm", "bbip", "bbim", "bbqp", "bbqm", "vdda")]))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def ideal():
    return rotmodel.states()


# ---- agreement
def test_same_states_agree(tmp_path, ideal, capsys):
    raw = write_raw(tmp_path / "static.raw", ideal)
    csv = write_csv(tmp_path / "model.csv", {0: ideal})
    status, out, err = run_cli(model.main, [raw, csv], capsys)
    assert status == 0, err
    fig = parse_figures(out)
    assert fig["model_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert fig["model_phase_rms_deg"] == pytest.approx(fig["transistor_phase_rms_deg"], abs=1e-9)


@pytest.mark.parametrize("turned", ["model", "transistors"])
def test_one_code_turned_reads_its_share(tmp_path, ideal, capsys, turned):
    # 2 deg on code 40 alone: after each side's common phase, 2 of the 256 differences are about
    # 2 deg, so the rms is close to 2 * sqrt(2 / 256) = 0.177 deg, whichever side turns
    bent = rotated(ideal, [40], 2.0)
    raw = write_raw(tmp_path / "static.raw", bent if turned == "transistors" else ideal)
    csv = write_csv(tmp_path / "model.csv", {0: bent if turned == "model" else ideal})
    status, out, err = run_cli(model.main, [raw, csv], capsys)
    assert status == 0, err
    fig = parse_figures(out)
    assert fig["model_error_deg"] == pytest.approx(2.0 * math.sqrt(2 / 256), rel=0.02)
    assert fig["model_error_worst_code"] == 40
    assert abs(fig["model_error_worst_deg"]) == pytest.approx(2.0, rel=0.02)


def test_common_phase_alone_is_no_error(tmp_path, ideal, capsys):
    raw = write_raw(tmp_path / "static.raw", ideal)
    csv = write_csv(tmp_path / "model.csv", {0: rotated(ideal, range(128), 7.0)})
    status, out, err = run_cli(model.main, [raw, csv], capsys)
    assert status == 0, err
    assert parse_figures(out)["model_error_deg"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("garble, piece", [
    ("header", "header is not"),
    ("missing", "has no state"),
    ("twice", "given twice"),
    ("text", "is not numbers"),
    ("nan", "not finite"),
    ("no_seed_0", "no seed 0"),
])
def test_garbled_model_file_fails(tmp_path, ideal, capsys, garble, piece):
    raw = write_raw(tmp_path / "static.raw", ideal)
    csv = write_csv(tmp_path / "model.csv", {1 if garble == "no_seed_0" else 0: ideal})
    lines = csv.read_text().splitlines()
    if garble == "header":
        lines[0] = lines[0].replace("bbqm", "bbq")
    elif garble == "missing":
        del lines[100]
    elif garble == "twice":
        lines[100] = lines[101]
    elif garble == "text":
        lines[7] = lines[7].replace(",", ",x", 1)
    elif garble == "nan":
        lines[9] = lines[9].rsplit(",", 1)[0] + ",nan"
    csv.write_text("\n".join(lines) + "\n")
    expect_failure(*run_cli(model.main, [raw, csv], capsys), piece)


def test_truncated_raw_fails(tmp_path, ideal, capsys):
    raw = write_raw(tmp_path / "static.raw", ideal)
    raw.write_bytes(raw.read_bytes()[:-100])
    csv = write_csv(tmp_path / "model.csv", {0: ideal})
    status, out, err = run_cli(model.main, [raw, csv], capsys)
    assert status != 0 and out == ""


# ---- yield
def test_yield_counts_the_failing_seed_in_either_order(tmp_path, ideal, capsys):
    # one die 6 deg off on a quarter of the codes (phase rms about 2.6 deg after the common
    # phase, over the row), the others exact; the worst seed is found wherever it sits
    bad = rotated(ideal, range(0, 128, 4), 6.0)
    for order in ([1, 2, 3], [3, 1, 2]):
        dies = {0: ideal}
        for seed in order:
            dies[seed] = bad if seed == 2 else ideal
        csv = write_csv(tmp_path / f"seeds{order[0]}.csv", dies)
        status, out, err = run_cli(model.main, [csv, "--limits", LIMITS], capsys)
        assert status == 0, err
        fig = parse_figures(out.replace("failing_seed = ", "failing_seed_1 = ", 1))
        assert fig["seeds"] == 3
        assert fig["yield_pct"] == pytest.approx(100 * 2 / 3)
        assert fig["phase_yield_pct"] == pytest.approx(100 * 2 / 3)
        assert fig["amp_yield_pct"] == pytest.approx(100.0)
        assert fig["failing_seeds"] == 1
        assert fig["phase_rms_worst_seed"] == 2
        assert fig["failing_seed_1"] == 2
        assert fig["phase_rms_worst_deg"] > fig["phase_rms_limit_deg"] == 1.5


@pytest.mark.parametrize("order", [(1, 2, 3, 4), (4, 3, 2, 1)])
def test_yield_shares_each_row_apart(tmp_path, ideal, capsys, order):
    # seed 2 turned as above fails the phase row alone; seed 3 has every eighth code 1.2 dB up
    # (amplitude 1.2 dB pp over the 0.8 dB row, phase untouched) and fails the amplitude row alone
    phase_bad = rotated(ideal, range(0, 128, 4), 6.0)
    amp_bad = rotmodel.states(scale={c: 10 ** (1.2 / 20) for c in range(0, 128, 8)})
    dies = {0: ideal}
    for seed in order:
        dies[seed] = {2: phase_bad, 3: amp_bad}.get(seed, ideal)
    csv = write_csv(tmp_path / "seeds.csv", dies)
    status, out, err = run_cli(model.main, [csv, "--limits", LIMITS], capsys)
    assert status == 0, err
    fig = parse_figures(out.replace("failing_seed = ", "failing_seed_1 = ", 1)
                        .replace("failing_seed = ", "failing_seed_2 = ", 1))
    assert fig["seeds"] == 4
    assert fig["phase_yield_pct"] == pytest.approx(75.0)
    assert fig["amp_yield_pct"] == pytest.approx(75.0)
    assert fig["yield_pct"] == pytest.approx(50.0)
    assert fig["phase_rms_worst_seed"] == 2
    assert fig["amp_pp_worst_seed"] == 3
    assert 1.1 < fig["amp_pp_worst_db"] < 1.4
    assert (fig["failing_seed_1"], fig["failing_seed_2"]) == (2, 3)


def test_yield_needs_drawn_seeds(tmp_path, ideal, capsys):
    csv = write_csv(tmp_path / "model.csv", {0: ideal})
    expect_failure(*run_cli(model.main, [csv, "--limits", LIMITS], capsys), "no drawn seeds")


# ---- the model's parameter file and its mismatch draws
# Typical-corner values; each test moves the ones it is about.
PARAMS = {
    "vdda": 1.2, "vddd": 1.2, "unit_current": 16.8e-6, "dac_node_v": 0.40, "unit_lambda": 0.2,
    **{f"group_error_{g}": 0.0 for g in range(6)},
    "switch_vt": 0.43, "switch_beta": 0.02, "switch_leak": 0.0, "load_r": 210.0,
    "sf_ref_v": 1.09, "sf_level_v": 0.65, "sf_gain": 0.94, "sf_curvature": 0.0,
    "unit_sigma": 0.0, "sf_sigma": 0.0, "load_sigma": 0.0, "switch_sigma": 0.0,
}
SIGMAS = ("unit_sigma", "sf_sigma", "load_sigma", "switch_sigma")
DRAWN = {"unit_sigma": 0.013, "sf_sigma": 1e-3, "load_sigma": 0.01, "switch_sigma": 0.01}


@pytest.fixture(scope="module")
def model_tb(tmp_path_factory):
    """The model's bench compiled once with the decoder's RTL."""
    exe = shutil.which("iverilog")
    if exe is None:
        pytest.fail("iverilog is not installed: these tests run the model")
    vvp = tmp_path_factory.mktemp("model") / "rot_model_tb.vvp"
    run = subprocess.run([exe, "-g2012", "-Wall", "-Wno-timescale", "-I", ROOT / "rtl", "-s", "rot_model_tb",
                          "-o", vvp, ROOT / "model/rot_model.sv", ROOT / "model/rot_model_tb.sv",
                          ROOT / "rtl/rot_decoder.sv"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return vvp


def run_model(vvp, tmp_path, params, seeds=0, drop=()):
    """Run the model's bench on a parameter file: (exit status, text, {seed: {column: array}})."""
    lines = ["# test parameters"] + [f"{name} {value!r}" for name, value in params.items() if name not in drop]
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    out = tmp_path / "model.csv"
    out.unlink(missing_ok=True)
    run = subprocess.run([shutil.which("vvp"), "-n", vvp, f"+params={tmp_path / 'params.txt'}", f"+out={out}",
                          f"+seeds={seeds}"], capture_output=True, text=True, timeout=300)
    dies = {}
    if run.returncode == 0 and out.is_file():
        with open(out, newline="") as f:
            for row in csv.DictReader(f):
                die = dies.setdefault(int(row["seed"]), {k: [] for k in model.COLUMNS})
                for k in model.COLUMNS:
                    die[k].append(float(row[k]))
        dies = {s: {k: np.array(v) for k, v in die.items()} for s, die in dies.items()}
    return run.returncode, run.stdout + run.stderr, dies


def load_drops(die):
    """(states, 4): VDDA - V(node) of OIP, OIM, OQP, OQM."""
    return np.stack([die["vdda"] - die[n] for n in ("oip", "oim", "oqp", "oqm")], axis=1)


@pytest.mark.parametrize("missing", SIGMAS)
def test_parameter_file_needs_every_sigma(model_tb, tmp_path, missing):
    status, text, _ = run_model(model_tb, tmp_path, PARAMS, drop=[missing])
    assert status != 0 and "22 parameters, 23 expected" in text


def test_parameter_file_refuses_an_unknown_name(model_tb, tmp_path):
    status, text, _ = run_model(model_tb, tmp_path, {**PARAMS, "load_sigmas": 0.01})
    assert status != 0 and "unknown parameter load_sigmas" in text


def test_seed_0_is_the_nominal_die(model_tb, tmp_path):
    _, _, plain = run_model(model_tb, tmp_path, PARAMS)
    status, text, drawn = run_model(model_tb, tmp_path, {**PARAMS, **DRAWN}, seeds=2)
    assert status == 0, text
    assert sorted(drawn) == [0, 1, 2]
    for k in model.COLUMNS:
        assert np.array_equal(drawn[0][k], plain[0][k]), k
    assert not np.array_equal(drawn[1]["bbip"], drawn[0]["bbip"])


def test_a_seed_draws_the_same_die_each_time(model_tb, tmp_path):
    _, _, first = run_model(model_tb, tmp_path, {**PARAMS, **DRAWN}, seeds=2)
    _, _, again = run_model(model_tb, tmp_path, {**PARAMS, **DRAWN}, seeds=2)
    for k in model.COLUMNS:
        assert np.array_equal(first[2][k], again[2][k]), k
    assert not np.array_equal(first[1]["oip"], first[2]["oip"])


@pytest.mark.parametrize("sigma", SIGMAS)
def test_each_sigma_alone_moves_a_drawn_die(model_tb, tmp_path, sigma):
    status, text, dies = run_model(model_tb, tmp_path, {**PARAMS, sigma: DRAWN[sigma]}, seeds=1)
    assert status == 0, text
    moved = max(np.max(np.abs(dies[1][k] - dies[0][k])) for k in ("bbip", "bbim", "bbqp", "bbqm"))
    assert moved > 1e-6


def test_each_load_has_its_own_draw(model_tb, tmp_path):
    # with the load's sigma alone, a node's drop scales by its load's (1 + error) at every state
    # (to the file's ten digits), and the four loads scale apart, each within a few sigma
    status, text, dies = run_model(model_tb, tmp_path, {**PARAMS, "load_sigma": 0.01}, seeds=3)
    assert status == 0, text
    nominal = load_drops(dies[0])
    for seed in (1, 2, 3):
        carried = nominal > 1e-3
        ratio = np.where(carried, load_drops(dies[seed]) / np.where(carried, nominal, 1.0), np.nan)
        per_load = np.nanmean(ratio, axis=0)
        assert np.nanmax(np.abs(ratio - per_load)) < 1e-6
        assert np.all(np.abs(per_load - 1.0) < 0.05)
        assert len(set(np.round(per_load, 12))) == 4


@pytest.mark.parametrize("slope", [0.2, 0.0])
def test_each_switch_has_its_own_draw(model_tb, tmp_path, slope):
    # At code 112 DAC A runs alone at full scale and at code 16 DAC B: the four symbols route each
    # through its four switches. A switch's V_GS offset moves the DAC node and so the current by the
    # units' slope (10 mV at 0.2 /V is 0.2 %): eight switches, eight ratios; with no slope, none moves.
    params = {**PARAMS, "unit_lambda": slope, "switch_sigma": 0.01}
    status, text, dies = run_model(model_tb, tmp_path, params, seeds=1)
    assert status == 0, text
    ratios = []
    for code in (112, 16):
        rows = dies[0]["code"] == code
        total = [load_drops(dies[s])[rows].sum(axis=1) for s in (0, 1)]
        assert len(total[0]) == 4
        ratios += list(total[1] / total[0])
    moved = np.max(np.abs(np.array(ratios) - 1.0))
    if slope:
        assert 1e-5 < moved < 0.02
        assert len(set(np.round(ratios, 12))) == 8
    else:
        assert moved < 1e-12
