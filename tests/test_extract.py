#--------------------------------------------------------------------------------------------------
# test_extract.py: layout/extract.tcl, the drawn blocks' netlist with their isolated wells
#--------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, CASES, tool

SCHEMATIC = """.subckt isot D G S B VSS NW
XM D G S B sg13_lv_nmos w=7u l=0.3u ng=1 m=1
XI B NW VSS isolbox l={l}u w={w}u
.ends
"""


def tree(tmp_path, l=16, w=14):
    """A copy of the script under a scratch root, with the test cell's schematic in build/netlist."""
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "extract.tcl", tmp_path / "layout")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "isot.spice").write_text(SCHEMATIC.format(l=l, w=w))
    cell = tmp_path / "cell"
    cell.mkdir()
    return cell


def extract(tmp_path, *args):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the script reads the kit's Magic and netgen set-up")
    r = subprocess.run([tool("tclsh"), str(tmp_path / "layout" / "extract.tcl"), *map(str, args)],
                       capture_output=True, text=True, timeout=300)
    return r.returncode, r.stdout, r.stderr


def draw(cell):
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", rc, str(CASES / "iso_cell.tcl")],
                   cwd=cell, stdin=subprocess.DEVNULL, capture_output=True, timeout=300)
    assert (cell / "isot.mag").is_file() and (cell / "isot.wells").is_file(), "Magic drew no test cell"


def test_usage(tmp_path):
    tree(tmp_path)
    status, _, err = extract(tmp_path, "only-one")
    assert status == 1 and "usage" in err


def test_missing_layout(tmp_path):
    cell = tree(tmp_path)
    status, _, err = extract(tmp_path, cell, "isot")
    assert status == 1 and "isot.mag is missing" in err


@pytest.mark.parametrize("line, says", [
    ("-6 -4 8 12 -6.03 4 0.85", "want x1 y1 x2 y2 xn yn xp yp"),
    ("-6 -4 8 12 -6.03 4 0.85 zero", "'zero' is not a number"),
    ("0 0 2 12 0 4 1 1", "under 3 um"),
    ("# nothing", "names no well"),
])
def test_garbled_wells(tmp_path, line, says):
    cell = tree(tmp_path)
    (cell / "isot.mag").write_text("magic\n")
    (cell / "isot.wells").write_text(line + "\n")
    status, _, err = extract(tmp_path, cell, "isot")
    assert status == 1 and says in err


def test_no_substrate_port(tmp_path):
    cell = tree(tmp_path)
    (tmp_path / "build" / "netlist" / "isot.spice").write_text(".subckt isot D G S B SUB NW\n.ends\n")
    (cell / "isot.mag").write_text("magic\n")
    (cell / "isot.wells").write_text("-6 -4 8 12 -6.03 4 0.85 0\n")
    status, _, err = extract(tmp_path, cell, "isot")
    assert status == 1 and "no VSS port" in err


def test_drawn_well(tmp_path):
    """The well becomes one isolbox of the drawn size on the tap nodes, and the netlist matches."""
    cell = tree(tmp_path)
    draw(cell)
    status, out, err = extract(tmp_path, cell, "isot")
    assert status == 0, err
    text = (cell / "isot.ext.spice").read_text()
    assert ".subckt isot D G S B VSS NW" in text
    assert "Xiso0 B NW VSS isolbox l=16.000u w=14.000u" in text
    assert "pre_layout=0" in text
    assert "matches the schematic" in out
    # the p-well to ring junction is the model's, not a capacitor
    for line in text.splitlines():
        if line.startswith("C"):
            assert set(line.split()[1:3]) != {"B", "NW"}, line


def test_capacitor_order(tmp_path):
    """The capacitors come after the devices, sorted by their nodes and named in that order, so
    that two extractions of one layout write the same netlist to the byte."""
    cell = tree(tmp_path)
    draw(cell)
    texts = []
    for _ in range(2):
        status, _, err = extract(tmp_path, cell, "isot")
        assert status == 0, err
        texts.append((cell / "isot.ext.spice").read_text())
    assert texts[0] == texts[1]
    lines = texts[0].splitlines()
    caps = [line.split() for line in lines if line.startswith("C")]
    assert caps, "the test cell's netlist holds no capacitor"
    assert [c[0] for c in caps] == [f"C{i}" for i in range(len(caps))]
    assert all(c[1] < c[2] for c in caps)
    assert [c[1:3] for c in caps] == sorted(c[1:3] for c in caps)
    first = next(i for i, line in enumerate(lines) if line.startswith("C"))
    assert not any(line.startswith("X") and "sg13_" in line for line in lines[first:])


@pytest.mark.parametrize("l, w, says", [
    (16, 15, "isolbox sizes differ"),
])
def test_drawn_well_against_wrong_schematic(tmp_path, l, w, says):
    cell = tree(tmp_path, l=l, w=w)
    draw(cell)
    status, _, err = extract(tmp_path, cell, "isot")
    assert status == 1 and says in err


def test_drawn_well_pins_swapped(tmp_path):
    cell = tree(tmp_path)
    sch = tmp_path / "build" / "netlist" / "isot.spice"
    sch.write_text(sch.read_text().replace("XI B NW VSS", "XI NW B VSS"))
    draw(cell)
    status, _, err = extract(tmp_path, cell, "isot")
    assert status == 1 and "does not match the schematic" in err


def test_well_moved(tmp_path):
    """A wells line that names a rectangle other than the painted well is refused."""
    cell = tree(tmp_path)
    draw(cell)
    (cell / "isot.wells").write_text("-6 -4 8 11 -6.03 4 0.85 0\n")
    status, _, err = extract(tmp_path, cell, "isot")
    assert status == 1 and "deep n-well painted there spans" in err
