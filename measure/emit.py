import math
import numbers
import re
import sys


def format_figure(name, value):
    """The line 'name = value' that signoff reads from a bench's output."""
    if not re.fullmatch(r"[A-Za-z_]\w*", str(name)):
        raise ValueError(f"bad figure name {name!r}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"figure {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    return f"{name} = {float(value):.10g}"


def emit(name, value, file=None):
    """Print a figure as 'name = value' and return the line. NaN and inf raise ValueError."""
    line = format_figure(name, value)
    print(line, file=file or sys.stdout, flush=True)
    return line
