#--------------------------------------------------------------------------------------------------
# test_probe.py: the headroom replicas are the devices they copy
#--------------------------------------------------------------------------------------------------
# benches/headroom_probe.sp reads margins from replicas, because the drawn blocks' extractions
# renumber their devices; a replica that drifts from its schematic's device reads a wrong margin.
import re

import pytest

from conftest import ROOT

# replica in headroom_probe.sp -> (schematic netlist, instance it copies)
COPIES = {
    "xmu": ("rot_dac", "XMU0"),
    "xms": ("rot_switch", "XMSW0"),
    "xmo": ("rot_switch", "XMSW0"),
    "xmt": ("rot_buffer", "XMt"),
    "xmti": ("rot_buffer", "XMt"),
}


def sizes(line):
    """model and w, l, ng, m of a MOS instance line."""
    words = line.split()
    pars = dict(w.split("=", 1) for w in words if "=" in w)
    model = next(w for w in words[1:] if "=" not in w and w.startswith("sg13_"))
    return model, tuple(pars.get(k) for k in ("w", "l", "ng", "m"))


def instance(text, name):
    hits = [l for l in text.splitlines() if l.split()[:1] == [name]]
    assert len(hits) == 1, f"{len(hits)} lines for {name}"
    return hits[0]


@pytest.mark.parametrize("replica", sorted(COPIES))
def test_replica_matches_schematic(replica):
    cell, name = COPIES[replica]
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make netlist` first")
    probe = (ROOT / "benches" / "headroom_probe.sp").read_text()
    assert sizes(instance(probe, replica)) == sizes(instance(path.read_text(), name))
