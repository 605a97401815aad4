import math

import numpy as np

from ._arrays import finite_array, sweep

BOLTZMANN = 1.380649e-23


def half_transconductance(current_p, current_n):
    """g per half from the output currents of a 1 V differential drive (+0.5 V and -0.5 V on the wells).

    Each half sees 0.5 V and the outputs are crossed, so i_p - i_n = g. The
    currents are those delivered by the outputs.
    """
    current_p = finite_array("current_p", current_p, dtype=complex, minimum=1)
    current_n = finite_array("current_n", current_n, dtype=complex, minimum=1)
    if current_p.size != current_n.size:
        raise ValueError("the two output currents differ in length")
    return current_p - current_n


def common_mode_ratio(common_p, common_n, differential_p, differential_n):
    """gcm/g per half: the currents of a 1 V common-mode drive over those of a 1 V differential drive.

    gcm is the mean of the two output currents for 1 V on both wells, g as in
    half_transconductance. The sign is that of the common-mode current against
    the differential one, so -1 means each half inverts its common mode.
    """
    common_p = finite_array("common_p", common_p, dtype=complex, minimum=1)
    common_n = finite_array("common_n", common_n, dtype=complex, minimum=1)
    g = half_transconductance(differential_p, differential_n)
    if not common_p.size == common_n.size == g.size:
        raise ValueError("the common-mode and differential runs differ in length")
    if np.any(g == 0):
        raise ValueError("g is zero at some frequency")
    return (common_p + common_n) / 2 / g


def at_frequencies(frequency, values, points):
    """|values| interpolated in log frequency at each of points, which must lie inside the sweep."""
    frequency, values = sweep(frequency, values)
    points = finite_array("points", points, minimum=1)
    if np.any(points < frequency[0]) or np.any(points > frequency[-1] * (1 + 1e-9)):
        raise ValueError(f"{points} lies outside the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return np.interp(np.log10(points), np.log10(frequency), np.abs(values))


def largest_up_to(frequency, values, limit):
    """The largest |value| from the start of the sweep up to limit."""
    frequency, values = sweep(frequency, values)
    if limit > frequency[-1] * (1 + 1e-9) or limit <= frequency[0]:
        raise ValueError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not reach {limit:g} Hz")
    inside = np.abs(values[frequency <= limit])
    return float(max(np.max(inside), at_frequencies(frequency, values, [limit])[0]))


def noise_factor(density, g, temperature):
    """F of one half from the density (A/sqrt(Hz)) of the difference of the output short-circuit currents.

    One half's noise is 4 k T F g, and the difference of the outputs carries
    the two halves, uncorrelated.
    """
    density = float(density)
    g = float(g)
    temperature = float(temperature)
    if not (math.isfinite(density) and density > 0):
        raise ValueError(f"bad noise density {density}")
    if not (math.isfinite(g) and g > 0):
        raise ValueError(f"bad transconductance {g}")
    if not (math.isfinite(temperature) and temperature > 0):
        raise ValueError(f"bad temperature {temperature} K")
    return density ** 2 / (2 * 4 * BOLTZMANN * temperature * g)
