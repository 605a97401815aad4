import numpy as np

from ._arrays import crossings, record

MINIMUM_SAMPLES = 10


def final_value(time, value):
    """Mean of the samples in the last 10 % of the record time."""
    time, value = record(time, value, minimum=MINIMUM_SAMPLES)
    tail = value[time >= time[-1] - 0.1 * (time[-1] - time[0])]
    return float(np.mean(tail))


def _after(time, value, start):
    time, value = record(time, value, minimum=MINIMUM_SAMPLES)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"time {start:g} s lies outside the record [{time[0]:g}, {time[-1]:g}] s")
    later = time >= start
    if np.count_nonzero(later) < MINIMUM_SAMPLES:
        raise ValueError(f"fewer than {MINIMUM_SAMPLES} samples after {start:g} s")
    return time, value, later


def overshoot(time, value, step_time, minimum_step, initial=None, final=None):
    """Overshoot in percent of a rising or falling step.

    initial defaults to the value at step_time and final to the mean of the
    last 10 % of the record, which must lie after the step. Returns 0 when the
    response never passes final. Raises ValueError when |final - initial| is
    below minimum_step or the record is too short.
    """
    time, value, later = _after(time, value, step_time)
    if final is None:
        if time[-1] - 0.1 * (time[-1] - time[0]) <= step_time:
            raise ValueError("the last 10 % of the record starts before the step")
        final = final_value(time, value)
    if initial is None:
        initial = float(np.interp(step_time, time, value))
    if not (np.isfinite(minimum_step) and minimum_step > 0):
        raise ValueError(f"the floor must be positive, not {minimum_step}")
    if not (np.isfinite(initial) and np.isfinite(final)):
        raise ValueError("initial and final must be finite")
    size = final - initial
    if abs(size) < minimum_step:
        raise ValueError(f"step of {size:g} is below the floor of {minimum_step:g}")

    excursion = np.max(np.sign(size) * (value[later] - final))
    return float(100 * max(excursion, 0.0) / abs(size))


def settling_time(time, value, start_time, band, final=None):
    """Time from start_time until value stays within final +/- band.

    final defaults to the mean of the last 10 % of the record. Returns 0 when
    the value never leaves the band. Raises ValueError when the last sample is
    outside the band, so the record ends before settling.
    """
    time, value, later = _after(time, value, start_time)
    if not (np.isfinite(band) and band > 0):
        raise ValueError(f"bad band {band}")
    if final is None:
        final = final_value(time, value)
    if not np.isfinite(final):
        raise ValueError("final must be finite")

    error = np.abs(value - final)
    if error[-1] > band:
        raise ValueError(f"still {error[-1]:g} from the final value at the end of the record")
    window_time = np.concatenate(([start_time], time[later]))
    window_error = np.concatenate(([np.interp(start_time, time, error)], error[later]))
    exits = crossings(window_time, window_error, band, True)
    if exits.size == 0:
        return 0.0
    return float(exits[-1] - start_time)


def load_rebound(time, value, step_time, end_time, minimum_dip):
    """Rebound in percent of a rail after a load step between step_time and end_time.

    The rail first moves away from its final value (the mean of the last 10 %
    of the window) and then returns. The rebound is how far it passes the
    final value on the other side after that first excursion, over the size
    of the excursion. It is 0 for a rail that returns without crossing, and
    for a second-order loop it equals the overshoot of its step response.
    Raises ValueError when the excursion is below minimum_dip or the window
    is too short.
    """
    time, value, later = _after(time, value, step_time)
    if not end_time > step_time:
        raise ValueError(f"the window ends at {end_time:g} s, before the step at {step_time:g} s")
    if end_time > time[-1]:
        raise ValueError(f"the window ends at {end_time:g} s, after the record")
    if not (np.isfinite(minimum_dip) and minimum_dip > 0):
        raise ValueError(f"the floor must be positive, not {minimum_dip}")
    inside = later & (time <= end_time)
    if np.count_nonzero(inside) < MINIMUM_SAMPLES:
        raise ValueError(f"fewer than {MINIMUM_SAMPLES} samples in the window")
    time, value = time[inside], value[inside]
    final = final_value(time, value)

    deviation = value - final
    first = int(np.argmax(np.abs(deviation)))
    dip = float(deviation[first])
    if abs(dip) < minimum_dip:
        raise ValueError(f"excursion of {abs(dip):g} is below the floor of {minimum_dip:g}")
    rebound = np.max(-np.sign(dip) * deviation[first:])
    return float(100 * max(rebound, 0.0) / abs(dip))
