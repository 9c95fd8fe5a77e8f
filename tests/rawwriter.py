#--------------------------------------------------------------------------------------------------
# rawwriter.py: ngspice-style raw files for the tests' own cases
#--------------------------------------------------------------------------------------------------
# Written in pytest's tmp_path from the cases in tests/cases/, never committed.

import struct

import numpy as np


def raw_bytes(names, columns, fmt="binary", types=None, plotname="DC transfer characteristic",
              title="* test case", cplx=None):
    """Bytes of a raw file: names[0] is the scale; columns are equal-length sequences."""
    cols = [np.asarray(c) for c in columns]
    if len({len(c) for c in cols}) != 1 or len(cols) != len(names):
        raise ValueError("one column per name, all of one length")
    if cplx is None:
        cplx = any(np.iscomplexobj(c) for c in cols)
    npoints = len(cols[0])
    types = types or ["voltage"] * len(names)
    head = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
            "Command: ngspice-45, test writer", f"Plotname: {plotname}",
            f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}",
            f"No. Points: {npoints}", "Variables:"]
    head += [f"\t{n}\t{name}\t{typ}" for n, (name, typ) in enumerate(zip(names, types))]
    table = np.stack([c.astype(complex if cplx else float) for c in cols], axis=1)
    if fmt == "binary":
        out = ("\n".join(head) + "\nBinary:\n").encode()
        if cplx:
            flat = np.stack([table.real, table.imag], axis=2).reshape(-1)
        else:
            flat = table.reshape(-1)
        return out + struct.pack(f"<{flat.size}d", *flat)
    if fmt != "ascii":
        raise ValueError(fmt)

    def num(x):
        if cplx:
            return f"{x.real:.15e},{x.imag:.15e}"
        return f"{x:.15e}"
    lines = head + ["Values:"]
    for p in range(npoints):
        lines.append(f" {p}\t{num(table[p, 0])}")
        lines += [f"\t{num(x)}" for x in table[p, 1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def write_raw(path, names, columns, **kw):
    data = raw_bytes(names, columns, **kw)
    with open(path, "wb") as f:
        f.write(data)
    return path
