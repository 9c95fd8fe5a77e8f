#--------------------------------------------------------------------------------------------------
# test_joins.py: joins.tcl against planted wrong joins
#--------------------------------------------------------------------------------------------------
# Each test copies the assembly that make assembly drew (build/layout/rotator, after make layout and
# make flow), plants one wrong join in the copy's top cell with Magic and expects joins.tcl to stop
# with exit 1 and name the net. The macro, its leaves and the flow's GDS are linked, not copied: only
# the copy's top cell changes. A missing assembly, tool or kit fails the test, never skips it.
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

BUILT = ROOT / "build" / "layout" / "rotator"


def tool(name):
    exe = shutil.which(name)
    if exe is None:
        pytest.fail(f"{name} is not installed: these tests run it")
    return exe


def magicrc():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the tests read the kit's Magic set-up")
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    if not os.path.isfile(rc):
        pytest.fail("no ihp-sg13g2 Magic set-up under PDK_ROOT")
    return rc


@pytest.fixture
def copy(tmp_path):
    """build/layout and build/flow under a scratch root: the assembly's folder copied, the rest linked."""
    tool("magic")
    magicrc()
    if not (BUILT / "rotator.mag").is_file():
        pytest.fail("build/layout/rotator/rotator.mag is missing: run make layout flow assembly first")
    layout = tmp_path / "build" / "layout"
    layout.mkdir(parents=True)
    for entry in (ROOT / "build" / "layout").iterdir():
        if entry.name != "rotator":
            (layout / entry.name).symlink_to(entry)
    (tmp_path / "build" / "flow").symlink_to(ROOT / "build" / "flow")
    top = layout / "rotator"
    top.mkdir()
    for mag in BUILT.glob("*.mag"):
        shutil.copy(mag, top)
    return top


def plant(top, script):
    """Run SCRIPT in Magic on the copy's top cell (its edit cell), then save the top cell alone."""
    before = (top / "rotator.mag").read_text()
    (top / "plant.tcl").write_text("crashbackups stop\ndrc off\nload rotator\nbox 0 0 0 0\n" + script
                                   + "\nsave rotator\nputs planted\nquit -noprompt\n")
    r = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", magicrc(), "plant.tcl"],
                       cwd=top, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "\nplanted" in out, f"Magic did not plant the fault: {out[-2000:]}"
    assert (top / "rotator.mag").read_text() != before, "the planted fault left rotator.mag as it was"


def joins(top):
    r = subprocess.run([tool("tclsh"), str(ROOT / "layout" / "joins.tcl"), str(top)],
                       capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout + r.stderr


# The decoder's pin DA[k] in the top cell's coordinates (the decoder sits at the origin; Magic's box
# values are in um here), then a box on its wire just above the pin, where the wire is a plain metal2
# riser 0.3 wide at a pitch of 0.96.
RISER = """
load rot_decoder
box 0 0 0 0
findlabel {DA[%d]}
lassign [box values] x1 y1 x2 y2
load rotator
box [expr {$x1 - 0.2}]um [expr {$y2 + 0.5}]um [expr {$x2 + 0.2}]um [expr {$y2 + 1.0}]um
"""


def test_as_drawn(copy):
    status, out = joins(copy)
    assert status == 0, out
    assert "20 control nets each join" in out


def test_wire_cut(copy):
    # DA3's riser cut just above the decoder's pin: the macro's DA3 is left on a net of its own
    plant(copy, RISER % 3 + "erase metal2")
    status, out = joins(copy)
    assert status == 1, out
    assert "DA3:" in out and "joins wrong" in out


def test_label_moved(copy):
    # the port label CLK moved from the decoder's clock pin onto DA1's riser: DA1 becomes a port
    # and the clock pin loses its port
    plant(copy, "findlabel CLK\nerase labels\n" + RISER % 1
          + "label CLK FreeSans 0 0 0 0 c metal2\nport make")
    status, out = joins(copy)
    assert status == 1, out
    assert "DA1:" in out and "CLK" in out


def test_short(copy):
    # DA4's and DA5's risers joined by a piece of metal2: one net with four block pins
    plant(copy, RISER % 4 + "set a [box values]\n" + RISER % 5
          + "set b [box values]\nbox [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]\npaint metal2")
    status, out = joins(copy)
    assert status == 1, out
    assert "DA4:" in out and "DA5:" in out
