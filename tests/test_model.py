#--------------------------------------------------------------------------------------------------
# test_model.py: model agreement and yield on known answers
#--------------------------------------------------------------------------------------------------
import math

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
        assert fig["failing_seeds"] == 1
        assert fig["phase_rms_worst_seed"] == 2
        assert fig["failing_seed_1"] == 2
        assert fig["phase_rms_worst_deg"] > fig["phase_rms_limit_deg"] == 1.5


def test_yield_needs_drawn_seeds(tmp_path, ideal, capsys):
    csv = write_csv(tmp_path / "model.csv", {0: ideal})
    expect_failure(*run_cli(model.main, [csv, "--limits", LIMITS], capsys), "no drawn seeds")
