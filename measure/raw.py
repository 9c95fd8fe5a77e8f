#--------------------------------------------------------------------------------------------------
# raw.py: strict reader of ngspice raw files
#--------------------------------------------------------------------------------------------------
import re

import numpy as np

from .common import MeasureError

REQUIRED   = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
REPEATABLE = ("Command", "Option")
KNOWN      = REQUIRED + REPEATABLE
# A number as ngspice prints it in an ASCII raw file: %e format, so the exponent is always there.
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)[eE][+-]?\d+$")
NONFINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)


class RawError(MeasureError):
    pass


def key(name):
    """The lookup name of a raw-file variable: lower case, `v(x)` read as `x`.

    ngspice writes a node, and a `let` copy of a node voltage (it keeps the type voltage), as
    `v(name)`, and a `let` of an expression as plain `name`; two variables on one key fail.
    """
    n = name.strip().lower()
    m = re.fullmatch(r"v\(([^(),]+)\)", n)
    return m.group(1) if m else n


class Raw:
    """One plot: header fields, variables and their data (numpy arrays, float or complex)."""

    def __init__(self, path, header, names, types, data):
        self.path = str(path)
        self.header = header
        self.title = header["Title"]
        self.plotname = header["Plotname"]
        self.complex = header["Flags"] == "complex"
        self.names = names            # as written in the file
        self.types = types
        self.npoints = int(header["No. Points"])
        self._data = data             # lookup key -> array

    def has(self, name):
        return key(name) in self._data

    def vector(self, name):
        """The vector of that name, or a RawError naming the file and the vectors it has."""
        k = key(name)
        if k not in self._data:
            raise RawError(f"{self.path}: no vector '{name}' (it has: {', '.join(self.names)})")
        return self._data[k]

    def scale(self):
        """The first variable (time, frequency or the swept source)."""
        return self._data[key(self.names[0])]


def _fail(path, msg):
    raise RawError(f"{path}: {msg}")


def read_raw(path):
    """Read one ngspice raw file (one plot), or raise RawError saying what is wrong with it.

    Anything short, extra, garbled, repeated or not finite fails, so a damaged file never reads as
    a good one. ngspice rewrites "No. Points" of a run that stops early, so a short file can still
    be well formed: the caller checks the tags and the counts.
    """
    with open(path, "rb") as f:
        blob = f.read()
    if not blob:
        _fail(path, "empty file")

    header = {}
    names, types = [], []
    pos = 0
    section = None
    while section is None:
        nl = blob.find(b"\n", pos)
        if nl < 0:
            _fail(path, "header ends before 'Values:' or 'Binary:' (truncated or not a raw file)")
        line = blob[pos:nl].decode("latin-1").rstrip("\r")
        pos = nl + 1
        if line in ("Values:", "Binary:"):
            section = line[:-1]
        elif line == "Variables:":
            if names:
                _fail(path, "two 'Variables:' blocks")
            if "No. Variables" not in header:
                _fail(path, "'Variables:' before 'No. Variables'")
            nvars = _count(path, header, "No. Variables", minimum=1)
            for n in range(nvars):
                nl = blob.find(b"\n", pos)
                if nl < 0:
                    _fail(path, f"header ends inside the variable list (at variable {n})")
                fields = blob[pos:nl].decode("latin-1").split()
                pos = nl + 1
                if len(fields) < 3 or fields[0] != str(n):
                    _fail(path, f"garbled variable line {n}: {' '.join(fields)!r}")
                names.append(fields[1])
                types.append(fields[2])
        elif ":" in line:
            k, v = line.split(":", 1)
            k = k.strip()
            if k not in KNOWN:
                _fail(path, f"unknown header line {line!r}")
            if k in header and k not in REPEATABLE:
                _fail(path, f"header field '{k}' given twice")
            header[k] = v.strip()
        else:
            _fail(path, f"garbled header line {line!r}")

    for k in REQUIRED:
        if k not in header:
            _fail(path, f"missing header field '{k}'")
    if header["Flags"] not in ("real", "complex"):
        _fail(path, f"unsupported Flags '{header['Flags']}' (real or complex expected)")
    nvars = _count(path, header, "No. Variables", minimum=1)
    npoints = _count(path, header, "No. Points", minimum=0)
    if not names:
        _fail(path, "missing 'Variables:' block")

    keys = [key(n) for n in names]
    seen = {}
    for n, k in zip(names, keys):
        if k in seen:
            _fail(path, f"duplicate variable name: '{seen[k]}' and '{n}'")
        seen[k] = n

    cplx = header["Flags"] == "complex"
    if section == "Binary":
        table = _binary(path, blob[pos:], nvars, npoints, cplx)
    else:
        table = _ascii(path, blob[pos:], nvars, npoints, cplx)

    bad = ~np.isfinite(table)
    if bad.any():
        p, v = np.argwhere(bad)[0]
        _fail(path, f"non-finite value in '{names[v]}' at point {p}")
    data = {k: table[:, n].copy() for n, k in enumerate(keys)}
    return Raw(path, header, names, types, data)


def _count(path, header, k, minimum):
    text = header[k]
    if not re.fullmatch(r"\d+", text):
        _fail(path, f"'{k}: {text}' is not a count")
    n = int(text)
    if n < minimum:
        _fail(path, f"'{k}: {n}' is less than {minimum}")
    return n


def _binary(path, body, nvars, npoints, cplx):
    """Points x variables little-endian doubles, point-major; complex as (re, im) pairs."""
    width = 16 if cplx else 8
    need = npoints * nvars * width
    if len(body) < need:
        _fail(path, f"truncated: binary data has {len(body)} bytes, the header says {need}")
    if len(body) > need:
        _fail(path, f"{len(body) - need} bytes of trailing data after the last point")
    x = np.frombuffer(body, dtype="<f8")
    if cplx:
        x = x[0::2] + 1j * x[1::2]
    return x.reshape(npoints, nvars)


def _number(path, tok, point, var):
    if NONFINITE.match(tok):
        return float(tok)                 # refused as non-finite by the caller, with its name
    if not NUMBER.match(tok):
        _fail(path, f"garbled number {tok!r} at point {point}, variable {var}")
    return float(tok)


def _ascii(path, body, nvars, npoints, cplx):
    """Per point its index, then one number a variable; complex as "re,im"."""
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        _fail(path, "non-ASCII bytes in the ASCII values")
    if npoints and not text.endswith("\n"):
        _fail(path, "truncated: the ASCII values do not end with a newline")
    toks = text.split()
    per = nvars + 1
    if len(toks) < npoints * per:
        _fail(path, f"truncated: {len(toks)} ASCII tokens, the header says {npoints} points "
                    f"of {nvars} variables ({npoints * per} tokens)")
    if len(toks) > npoints * per:
        _fail(path, f"trailing data after the last point: {toks[npoints * per]!r}...")
    table = np.empty((npoints, nvars), dtype=complex if cplx else float)
    for p in range(npoints):
        row = toks[p * per:(p + 1) * per]
        if row[0] != str(p):
            _fail(path, f"garbled point index {row[0]!r} where {p} was expected")
        for v, tok in enumerate(row[1:]):
            if cplx:
                parts = tok.split(",")
                if len(parts) != 2:
                    _fail(path, f"garbled complex value {tok!r} at point {p}, variable {v}")
                table[p, v] = complex(_number(path, parts[0], p, v), _number(path, parts[1], p, v))
            else:
                table[p, v] = _number(path, tok, p, v)
    return table
