#--------------------------------------------------------------------------------------------------
# common.py: errors, worst-value search, angle wrapping and printing
#--------------------------------------------------------------------------------------------------
import math
import sys


class MeasureError(Exception):
    """A bench result that cannot be measured: bad input, a missing vector, a figure not found."""


def finite(values, what):
    """Return the values as a list of floats, or fail on the first one that is not finite."""
    out = []
    for n, v in enumerate(values):
        x = float(v)
        if not math.isfinite(x):
            raise MeasureError(f"{what}: value {n} is not finite ({x})")
        out.append(x)
    if not out:
        raise MeasureError(f"{what}: no values")
    return out


def worst(values, mode="max", what="values"):
    """Worst value and its index; mode "absmax" returns the largest magnitude with its sign.

    Every value is checked finite first, because the built-in min() and max() give an answer that
    depends on where a NaN sits. Comparisons are strict, so a tie keeps the first index.
    """
    xs = finite(values, what)
    if mode == "max":
        better = lambda a, b: a > b
    elif mode == "min":
        better = lambda a, b: a < b
    elif mode == "absmax":
        better = lambda a, b: abs(a) > abs(b)
    else:
        raise ValueError(f"worst: unknown mode {mode!r}")
    best = 0
    for n in range(1, len(xs)):
        if better(xs[n], xs[best]):
            best = n
    return xs[best], best


def wrap_deg(a):
    """Wrap angles in degrees to (-180, 180]; works on numbers and numpy arrays."""
    w = a - 360.0 * (a // 360.0)          # [0, 360)
    return w - 360.0 * (w > 180.0)        # (-180, 180]


def format_figures(figures):
    """Figures one a line as `name = number` (ints as ints, floats to 9 significant digits)."""
    lines = []
    for name, value in figures:
        if isinstance(value, bool):
            raise TypeError(f"figure {name} is a bool")
        if isinstance(value, int):
            text = str(value)
        else:
            x = float(value)
            if not math.isfinite(x):
                raise MeasureError(f"figure {name} is not finite ({x})")
            text = f"{x:.9g}"
        lines.append(f"{name} = {text}\n")
    return "".join(lines)


def run(prog, body, argv):
    """Print body(argv)'s figures and return 0, or print one error line on stderr and return 2.

    Nothing goes to stdout unless every figure was found.
    """
    try:
        text = format_figures(body(argv))
    except MeasureError as e:
        sys.stderr.write(f"{prog}: error: {e}\n")
        return 2
    except OSError as e:
        sys.stderr.write(f"{prog}: error: {e.filename or ''}: {e.strerror or e}\n")
        return 2
    sys.stdout.write(text)
    return 0
