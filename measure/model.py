import math
import re

import numpy as np

from ._arrays import finite_array

CELLS = ("in", "int", "fb", "damp")

# parameters of model/gmc_filter_model.sv that the block runs set
LADDERS = {"in": "VSD_IN", "int": "VSD_INT", "fb": "VSD_FB", "damp": "VSD_DAMP", "test": "VSD_TEST"}


def line_fit(x, y):
    """(slope, offset) of the least-squares line through the points."""
    x = finite_array("x", x)
    y = finite_array("y", y)
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def quadratic_fit(x, y):
    """(offset, slope, curve) of the least-squares y = offset + slope x + curve x^2."""
    x = finite_array("x", x, minimum=3)
    y = finite_array("y", y, minimum=3)
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    curve, slope, offset = np.polyfit(x, y, 2)
    return float(offset), float(slope), float(curve)


def knee_fit(v, y, power):
    """(A, knee) of y = A v^power / (v + knee), the least largest relative error.

    The knee is searched from 0 to 0.5 V in 0.1 mV steps, with A by least squares in
    relative error at each step.
    """
    v = finite_array("v", v, minimum=3)
    y = finite_array("y", y, minimum=3)
    if v.size != y.size:
        raise ValueError("v and y differ in length")
    if np.any(v <= 0) or np.any(y <= 0):
        raise ValueError("v and y must be positive")
    best = None
    for knee in np.arange(0.0, 0.5, 1e-4):
        shape = v ** power / (v + knee) / y
        scale = float(np.sum(shape) / np.sum(shape ** 2))
        error = float(np.max(np.abs(scale * shape - 1)))
        if best is None or error < best[0]:
            best = (error, scale, float(knee))
    return best[1], best[2]


def knee_curve(scale, knee, v, power):
    """A v^power / (v + knee), as knee_fit fits it."""
    v = np.asarray(v, dtype=float)
    return scale * v ** power / (v + knee)


def compression(drives, odd, g):
    """C3 of i = g (v - C3 v^3), least squares over the odd currents at the differential drives."""
    drives = finite_array("drives", drives, minimum=1)
    odd = finite_array("odd", odd, minimum=1)
    if drives.size != odd.size:
        raise ValueError("drives and currents differ in length")
    if not (math.isfinite(g) and g > 0):
        raise ValueError(f"bad small-signal g {g}")
    if np.any(drives <= 0):
        raise ValueError("drives must be positive")
    shortfall = 1 - odd / (g * drives)
    return float(np.sum(shortfall * drives ** 2) / np.sum(drives ** 4))


def fit(vsd, cells, c3, mim, wiring, adc_load):
    """Model parameters from the block runs.

    vsd: {ladder: (vtune, vsd)} for every cell and "test"; cells: rows of (vsd, g, output
    conductance, output capacitance, well capacitance, lag capacitance g tau) of one
    cell; mim: the MIM capacitance per side of nodes a and b; wiring: the estimated
    wiring per side.
    """
    missing = set(LADDERS) - set(vsd)
    if missing:
        raise ValueError(f"no vsd of {', '.join(sorted(missing))}")
    parameters = {}
    for name, prefix in LADDERS.items():
        offset, slope, curve = quadratic_fit(*vsd[name])
        parameters[f"{prefix}_OFFSET"] = offset
        parameters[f"{prefix}_SLOPE"] = slope
        parameters[f"{prefix}_CURVE"] = curve
    cells = np.asarray(cells, dtype=float)
    if cells.ndim != 2 or cells.shape[1] != 6 or cells.shape[0] < 3 or not np.all(np.isfinite(cells)):
        raise ValueError("the cell rows need vsd, g, go, cout, cwell and clag at three points at least")
    parameters["G1"], parameters["VSD_KNEE"] = knee_fit(cells[:, 0], cells[:, 1], 2)
    parameters["LAG_C"], parameters["LAG_KNEE"] = knee_fit(cells[:, 0], cells[:, 5], 1)
    parameters["GO1"], parameters["GO0"] = line_fit(cells[:, 0], cells[:, 2])
    parameters["C3"] = float(c3)
    output = float(np.mean(cells[:, 3]))
    well = float(np.mean(cells[:, 4]))
    if output <= 0 or well <= 0:
        raise ValueError("cell capacitances must be positive")
    # node a carries the outputs of in, fb and damp and the wells of int and damp; node b
    # the output of int, the wells of fb and the ADC load
    parameters["CA"] = mim["a"] + wiring["a"] + 3 * output + 2 * well
    parameters["CB"] = mim["b"] + wiring["b"] + adc_load + output + well
    return parameters


def defparams(instance, parameters):
    """SystemVerilog defparam lines that set the model's parameters."""
    lines = []
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise ValueError(f"bad parameter name {name!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f"defparam {instance}.{name} = {value!r};")
    return "\n".join(lines) + "\n"


def read_figure(text, name):
    """The value of the one line 'name = number' in text."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines give {name}")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def error_pct(model, transistors):
    """Signed error of the model's figure against the transistors', in per cent."""
    if not (math.isfinite(model) and math.isfinite(transistors) and transistors > 0 and model > 0):
        raise ValueError(f"bad figures {model} and {transistors}")
    return (model / transistors - 1) * 100


def worst_error(worst, error):
    """The larger magnitude of a worst so far (None at first) and a signed error."""
    if not math.isfinite(error):
        raise ValueError(f"bad error {error}")
    return abs(error) if worst is None else max(worst, abs(error))
