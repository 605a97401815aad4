from typing import NamedTuple

import numpy as np

from ._arrays import finite_array, first_crossing, sweep
from .response import unwrapped_phase


class Margin(NamedTuple):
    unity_frequency: float
    phase_margin: float


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T(f) from the two AC runs of Tian's double injection.

    M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001.
    The loop is broken at node x by a voltage source and a current source::

        vprobe x y dc 0 ac {vac}
        iprobe 0 x dc 0 ac {iac}

    Run 1 has vac=1, iac=0 and run 2 has vac=0, iac=1. V is v(x) and I is
    i(vprobe), the current into the + terminal, of each run. Then

        X = 2 (I1 V2 - V1 I2) + V1 + I2
        T = X / (1 - X)

    which holds for either side of the break placed at x, as long as the
    current source and the + terminal are both on x.
    """
    arrays = [finite_array(name, values, dtype=complex, minimum=1)
              for name, values in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2))]
    if len({array.size for array in arrays}) != 1:
        raise ValueError("the four injection vectors differ in length")
    v1, i1, v2, i2 = arrays
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(x == 1):
        raise ValueError("loop gain is infinite at some frequency")
    return x / (1 - x)


def broken_loop_gain(returned, injected=1.0):
    """T = -returned / injected for a loop opened at an AC source of a negative-feedback loop."""
    returned = finite_array("returned", returned, dtype=complex, minimum=1)
    injected = np.asarray(injected, dtype=complex)
    if not np.all(np.isfinite(injected)) or np.any(injected == 0):
        raise ValueError("injected signal is zero, NaN or inf")
    return -returned / injected


def wrap_degrees(angle):
    """An angle in degrees brought into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def phase_margin(frequency, loop_gain):
    """Margin(unity_frequency, phase_margin) of a negative-feedback loop gain T(f).

    The phase margin is 180 + phase of T, in degrees, at the first fall of |T|
    through 1, wrapped into [-180, 180). The phase is unwrapped from the
    low-frequency end, where T must be above 1 with a phase within 90 degrees
    of zero. Raises ValueError when |T| never crosses 1 or the low-frequency T
    is not positive. The margin is a stability figure only for a loop that is
    stable when broken.
    """
    frequency, loop_gain = sweep(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise ValueError(f"|T| is {magnitude[0]:g} at the lowest frequency, so it never falls through 1")
    phase = unwrapped_phase(loop_gain)
    if abs(phase[0]) >= 90:
        raise ValueError(f"T has a phase of {phase[0]:.1f} degrees at the lowest frequency, not that of a positive loop gain")

    log_frequency = np.log10(frequency)
    crossing = first_crossing(log_frequency, 20 * np.log10(magnitude), 0.0, True, "unity-gain crossing")
    return Margin(float(10 ** crossing), float(wrap_degrees(180 + np.interp(crossing, log_frequency, phase))))


def worst_margin(margins):
    """The Margin with the smallest phase margin of several loops."""
    margins = [Margin(*margin) for margin in margins]
    if not margins:
        raise ValueError("no loops given")
    for margin in margins:
        if not (np.isfinite(margin.phase_margin) and np.isfinite(margin.unity_frequency)):
            raise ValueError(f"margin {margin} is not finite")
    return min(margins, key=lambda margin: margin.phase_margin)
