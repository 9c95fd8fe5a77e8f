#!/usr/bin/env python3
#--------------------------------------------------------------------------------------------------
# cells2spice.py: yosys netlist to a standard-cell SPICE subcircuit
#--------------------------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PINS      = (["VDDD", "VSS", "CLK", "RST_N"] + [f"PHASE{i}" for i in range(7)] + ["I_DATA", "Q_DATA"]
             + [f"DA{i}" for i in range(6)] + [f"DB{i}" for i in range(6)] + [f"S{i}" for i in range(8)])
SUPPLY    = {"VDD": "VDDD", "VSS": "VSS"}


def fail(msg):
    sys.exit(f"cells2spice: {msg}")


def kit_ports():
    """Each kit cell's pins in the order of its .subckt line."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set (the kit's cell port order is read from its SPICE)")
    path = Path(root) / KIT_SPICE
    if not path.is_file():
        fail(f"no kit cell SPICE at $PDK_ROOT/{KIT_SPICE}")
    ports = {}
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt":
            ports[f[1]] = f[2:]
    return ports


def net_name(ident):
    """A Verilog identifier (plain or escaped) as a SPICE node name."""
    name = ident[1:] if ident.startswith("\\") else ident
    m = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if m:
        name = f"{m.group(1)}{m.group(2)}" if m.group(1) in ("PHASE", "DA", "DB", "S") else \
            f"{m.group(1)}_{m.group(2)}"
    name = re.sub(r"\W", "_", name)
    if name.startswith("_"):
        name = "n" + name
    return name


IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"


def parse(text):
    """Ports and cell instances of a flat netlist; an assign, a bus or anything unknown fails."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    mods = re.findall(r"\bmodule\b", text)
    if len(mods) != 1:
        fail(f"expected one module in the netlist, found {len(mods)}")
    body = text[text.index("module"):text.index("endmodule")]
    head_end = body.index(";")
    body = body[head_end + 1:]
    ports, cells = {}, []
    for stmt in re.split(r";\s*", body):
        s = stmt.strip()
        if not s:
            continue
        m = re.fullmatch(r"(input|output|wire)\s+(" + IDENT + r")", s)
        if m:
            if m.group(1) != "wire":
                ports[net_name(m.group(2))] = m.group(1)
            continue
        if s.startswith(("input", "output", "wire", "inout", "reg")):
            fail(f"bus or unsupported declaration: {s[:60]}")
        if s.startswith("assign"):
            fail(f"the netlist has an assign (rerun synthesis with splitnets/opt_clean): {s[:60]}")
        m = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)", s, flags=re.S)
        if not m:
            fail(f"statement not understood: {s[:60]}")
        conns = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", m.group(3)):
            if not re.fullmatch(IDENT, net):
                fail(f"instance {m.group(2)} pin {pin}: connection '{net}' is not a single net")
            conns[pin] = net_name(net)
        cells.append((m.group(1), net_name(m.group(2)), conns))
    return ports, cells


def main():
    src = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "decoder" / "rot_decoder_syn.v"
    dst = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "spice" / "rot_decoder_cells.sp"
    if not src.is_file():
        fail(f"no netlist {src} (run yosys -c rtl/synth.tcl first)")
    text = src.read_text()
    m = re.search(r"Yosys [\w.+-]+", text.splitlines()[0] if text else "")
    tool = m.group(0) if m else "yosys"
    ports, cells = parse(text)
    want = set(PINS) - set(SUPPLY.values())
    if set(ports) != want:
        fail(f"netlist ports differ from the subcircuit's: missing {sorted(want - set(ports))}, "
             f"extra {sorted(set(ports) - want)}")
    if not cells:
        fail("no cell instances in the netlist")
    kit = kit_ports()
    counts = {}
    lines = []
    for cell, inst, conns in cells:
        if cell not in kit:
            fail(f"cell {cell} (instance {inst}) is not in the kit's SPICE")
        extra = set(conns) - set(kit[cell])
        if extra:
            fail(f"instance {inst}: pins {sorted(extra)} are not pins of {cell}")
        nets = []
        for pin in kit[cell]:
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pin in conns:
                nets.append(conns[pin])
            else:
                nets.append(f"{inst}_{pin}_open")         # an output left open (Q or Q_N of a flop)
        lines.append(f"X{inst} {' '.join(nets)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    ruler = "*" + "-" * 98
    out = [ruler,
           f"* {dst.name}: decoder as standard cells, generated by rtl/cells2spice.py",
           ruler,
           "* do not edit (rerun: make synth)",
           f"* from build/decoder/rot_decoder_syn.v, written by yosys -c rtl/synth.tcl ({tool})",
           "* rtl/rot_decoder.sv on the typical library, for the transistor-level power bench. The kit's",
           "* cell SPICE is not included here: the deck or the sign-off tool includes",
           "* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice.",
           f"* {len(cells)} cells: " + ", ".join(f"{c.replace('sg13g2_', '')} {n}" for c, n in sorted(counts.items())),
           "",
           ".subckt rot_decoder_cells " + " ".join(PINS)]
    out += lines
    out += [".ends rot_decoder_cells", ""]
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out))
    print(f"cells2spice: {len(cells)} cells -> {dst.relative_to(ROOT) if dst.is_relative_to(ROOT) else dst}")


if __name__ == "__main__":
    main()
