import numpy as np


def finite_array(name, values, dtype=float, minimum=2):
    """A 1-D copy of values, with at least minimum points, all finite."""
    try:
        array = np.array(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def sweep(frequency, response):
    """Checked (frequency, complex response) of an AC run."""
    frequency = finite_array("frequency", np.real(frequency))
    response = finite_array("response", response, dtype=complex)
    if frequency.size != response.size:
        raise ValueError(f"{frequency.size} frequencies but {response.size} response points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return frequency, response


def record(time, value, minimum=2):
    """Checked (time, value) of a transient run, with repeated time points merged."""
    time = finite_array("time", time, minimum=minimum)
    value = finite_array("value", value, minimum=minimum)
    if time.size != value.size:
        raise ValueError(f"{time.size} time points but {value.size} values")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError("time goes backwards")

    # keep the last sample of a repeated time point
    keep = np.append(steps > 0, True)
    return time[keep], value[keep]


def crossings(x, y, level, falling):
    """Every x where y crosses level in the given direction, linearly interpolated."""
    above = y > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    x0, x1 = x[index], x[index + 1]
    y0, y1 = y[index], y[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def first_crossing(x, y, level, falling, what):
    """The first crossing of level, or ValueError naming what was sought."""
    found = crossings(x, y, level, falling)
    if found.size == 0:
        raise ValueError(f"no {what} in the data")
    return float(found[0])
