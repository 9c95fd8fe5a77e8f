#--------------------------------------------------------------------------------------------------
# test_cli.py: the measure commands as the benches call them
#--------------------------------------------------------------------------------------------------
import subprocess
import sys

import pytest

import rotmodel
from conftest import ROOT, parse_figures
from measure import static
from rawwriter import write_raw
from test_ac import write_case as write_ac
from test_tx import write_case as write_tx


def command(*args):
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def static_raw(tmp_path, points=512):
    st = rotmodel.states()
    path = tmp_path / "static.raw"
    write_raw(path, ["v(v-sweep)"] + list(st), [list(range(points))] + [v[:points] for v in st.values()])
    return path


def test_static_command(tmp_path):
    table = rotmodel.table_csv(tmp_path / "rot_table.csv")
    ok = command("measure.static", static_raw(tmp_path), "--table", table)
    assert ok.returncode == 0 and ok.stderr == ""
    assert parse_figures(ok.stdout)["states"] == 512
    bad = command("measure.static", static_raw(tmp_path, 500), "--table", table)
    assert bad.returncode != 0 and bad.stdout == "" and "500 states, 512 expected" in bad.stderr
    missing = command("measure.static", tmp_path / "none.raw", "--table", table)
    assert missing.returncode != 0 and missing.stdout == "" and "No such file" in missing.stderr
    usage = command("measure.static")
    assert usage.returncode != 0 and usage.stdout == ""


def test_ac_command(tmp_path):
    case = {"a": {"gate": {"poles_ghz": [2.5]}, "load": {"poles_ghz": [4.0]}},
            "b": {"gate": {"poles_ghz": [2.0]}, "load": {"poles_ghz": [5.0]}}}
    a, b = write_ac(case, tmp_path)
    ok = command("measure.ac", a, b)
    assert ok.returncode == 0 and abs(parse_figures(ok.stdout)["bw_ghz"] - 1.995) < 0.01
    bad = command("measure.ac", a, tmp_path / "none.raw")
    assert bad.returncode != 0 and bad.stdout == "" and "none.raw" in bad.stderr


def test_tx_command(tmp_path):
    paths = write_tx({}, tmp_path)
    ok = command("measure.tx", *paths)
    assert ok.returncode == 0 and parse_figures(ok.stdout)["settings"] == 8
    bad = command("measure.tx", *paths[:-1])
    assert bad.returncode != 0 and bad.stdout == "" and "7 settings" in bad.stderr


def test_default_table_is_the_repository_one():
    assert static.DEFAULT_TABLE == ROOT / "rtl" / "rot_table.csv"


def test_committed_table_reads_and_meets_its_budget():
    """The decoder's committed table parses, and its quantisation floor is inside the
    budget for the weight quantisation (at most 0.2 deg rms)."""
    assert static.DEFAULT_TABLE.is_file(), "rtl/rot_table.csv is missing: run `make rtl`"
    table = static.read_table(static.DEFAULT_TABLE)
    vec = static.pairs(static.table_outputs(table))[0]
    pa = static.phase_and_amplitude(vec, "table")
    rms = float((pa["residual"] ** 2).mean() ** 0.5)
    assert 0 < rms <= 0.2


def oplog(path):
    return subprocess.run(["tclsh", str(ROOT / "benches" / "oplog.tcl"), str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("line", ["Warning: Transient op started", "doAnalyses: TRAN:  Timestep too small",
                                  "Error: no such vector p_vdda", "simulation(s) aborted"])
def test_oplog_fails_a_void_run(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: power.sp\nInitial Transient Solution\n{line}\npower_mw = 5.5\n")
    run = oplog(log)
    assert run.returncode != 0 and run.stdout == "" and line.split(":")[-1].strip() in run.stderr


def test_oplog_passes_a_clean_run_and_fails_a_missing_or_empty_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: power.sp\nInitial Transient Solution\npower_mw = 5.5\n")
    ok = oplog(log)
    assert ok.returncode == 0 and parse_figures(ok.stdout) == {"op_checked": 1}
    assert oplog(tmp_path / "none.log").returncode != 0
    (tmp_path / "empty.log").write_text("")
    assert oplog(tmp_path / "empty.log").returncode != 0
