#--------------------------------------------------------------------------------------------------
# test_latchup.py: layout/latchup.py, the n+ diffusion's distance to the p-taps
#--------------------------------------------------------------------------------------------------
# klayout writes each test cell (tests/cases/latchup_cell.py), then runs the check on it.
import subprocess

import pytest

from conftest import ROOT, CASES, tool


def run(*defines):
    args = [tool("klayout"), "-zz", "-r", str(ROOT / "layout" / "latchup.py")]
    for name, value in defines:
        args += ["-rd", f"{name}={value}"]
    r = subprocess.run(args, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


def cell(tmp_path, case):
    gds = tmp_path / f"{case}.gds"
    subprocess.run([tool("klayout"), "-zz", "-r", str(CASES / "latchup_cell.py"), "-rd", f"out={gds}",
                    "-rd", f"case={case}"], capture_output=True, timeout=300, stdin=subprocess.DEVNULL)
    assert gds.is_file(), f"klayout wrote no test cell for {case}"
    return gds


@pytest.mark.parametrize("case, parts", [("ends", 1), ("blocked", 2)])
def test_far_middle(tmp_path, case, parts):
    status, out = run(("gds", cell(tmp_path, case)))
    assert status == 1 and f"{parts} parts of the n+ diffusion lie beyond 20 um of a p-tap" in out


def test_tap_across(tmp_path):
    status, out = run(("gds", cell(tmp_path, "middle")))
    assert status == 0, out
    distance = float(out.split("within ")[1].split(" um")[0])
    assert 12.5 <= distance <= 12.7, out


def test_no_nplus(tmp_path):
    status, out = run(("gds", cell(tmp_path, "nwell")))
    assert status == 0 and "no n+ diffusion in a p-well" in out


def test_unknown_cell(tmp_path):
    status, out = run(("gds", cell(tmp_path, "middle")), ("cell", "nocell"))
    assert status == 1 and "no cell nocell" in out


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n")
    status, out = run(("gds", gds))
    assert status == 1 and "garbled.gds" in out
