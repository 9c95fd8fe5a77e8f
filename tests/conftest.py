#--------------------------------------------------------------------------------------------------
# conftest.py: shared set-up, case files and figure checks
#--------------------------------------------------------------------------------------------------
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# the tests import measure/ from the repository root
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def tool(name):
    """The path of an executable the test runs; its absence fails the test."""
    exe = shutil.which(name)
    if exe is None:
        pytest.fail(f"{name} is not installed: these tests run it")
    return exe


def load_cases(name):
    """The 'cases' list of tests/cases/NAME.json, as pytest parameters named by their 'name'."""
    data = json.loads((CASES / f"{name}.json").read_text())
    return [pytest.param(c, id=c["name"]) for c in data["cases"]]


def parse_figures(text):
    """`name = number` lines -> dict; any other line is an error."""
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        assert name not in out, f"figure {name} printed twice"
        out[name] = float(value)
    return out


def check_expect(figures, expect):
    """Check figures against a case's 'expect' block."""
    for name, rule in expect.items():
        assert name in figures, f"figure {name} not printed"
        x = figures[name]
        if "value" in rule:
            assert abs(x - rule["value"]) <= rule["tol"], f"{name} = {x}, expected {rule['value']}"
        if "equals" in rule:
            y = figures[rule["equals"]]
            assert abs(x - y) <= rule["tol"], f"{name} = {x}, {rule['equals']} = {y}"
        if "above" in rule:
            assert x > rule["above"], f"{name} = {x}, expected above {rule['above']}"
        if "below" in rule:
            assert x < rule["below"], f"{name} = {x}, expected below {rule['below']}"
        if "abs_near" in rule:
            assert abs(abs(x) - rule["abs_near"]) <= rule["tol"], f"{name} = {x}"
        if "rel" in rule:
            assert abs(x / rule["rel"] - 1) <= rule["tol"], f"{name} = {x}, expected {rule['rel']}"


def run_cli(main, argv, capsys):
    """Run a measure's main(argv) in-process: (exit status, stdout, stderr)."""
    status = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return status, out, err


def expect_failure(status, out, err, piece):
    assert status != 0, f"exit status 0 where '{piece}' was expected; printed:\n{out}"
    assert out == "", f"figures printed by a failing run:\n{out}"
    assert piece in err, f"error message {err!r} does not say {piece!r}"
    assert err.count("\n") == 1 and "error:" in err
