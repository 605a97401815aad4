import math
import numbers

import numpy as np

from ._arrays import crossings, record

COUNTED_PERIODS = 32


def _positive(name, number):
    if isinstance(number, bool) or not isinstance(number, numbers.Real):
        raise ValueError(f"{name} must be a number, not {number!r}")
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be positive and finite, not {number}")
    return float(number)


def count_frequency(count, clock_frequency):
    """Oscillation frequency from the controller's count of clock cycles over 32 periods."""
    count = _positive("count", count)
    if not count.is_integer():
        raise ValueError(f"count must be a whole number, not {count}")
    return _positive("clock_frequency", clock_frequency) * COUNTED_PERIODS / count


def frequency_error(oscillation, cutoff):
    """Error in percent of the test-mode frequency against the normal-mode fc."""
    oscillation = _positive("oscillation", oscillation)
    cutoff = _positive("cutoff", cutoff)
    return 100 * abs(oscillation - cutoff) / cutoff


def crossing_frequency(time, value, periods, level=None):
    """Frequency over the last periods whole periods, from rising crossings of level.

    level defaults to the middle of the record's range. Raises ValueError when
    the record holds fewer than periods + 1 rising crossings.
    """
    time, value = record(time, value, minimum=3)
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise ValueError(f"periods must be a whole count of 1 or more, not {periods!r}")
    if level is None:
        level = 0.5 * (np.min(value) + np.max(value))
    if not np.isfinite(level):
        raise ValueError(f"bad level {level}")

    rising = crossings(time, value, level, False)
    if rising.size < periods + 1:
        raise ValueError(f"{rising.size} rising crossings, {periods + 1} are needed for {periods} periods")
    return float(periods / (rising[-1] - rising[-1 - periods]))


def cycle_amplitudes(time, value, start):
    """Half the peak-to-peak value of each whole period after start, with the period's end time.

    Periods run between rising crossings of the level halfway between the extremes after
    start. Raises ValueError when fewer than two whole periods follow start.
    """
    time, value = record(time, value, minimum=3)
    start = float(start)
    if not math.isfinite(start):
        raise ValueError(f"bad start {start}")
    late = time >= start
    if np.count_nonzero(late) < 3:
        raise ValueError(f"the record holds fewer than 3 points after {start}")
    time, value = time[late], value[late]
    level = 0.5 * (np.min(value) + np.max(value))
    rising = crossings(time, value, level, False)
    if rising.size < 3:
        raise ValueError(f"{max(rising.size - 1, 0)} whole periods after start, at least 2 are needed")
    ends, amplitudes = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = (time >= first) & (time <= last)
        amplitudes.append(0.5 * float(np.ptp(value[inside])))
        ends.append(float(last))
    return np.array(ends), np.array(amplitudes)


def final_amplitude(time, value, start, periods=8):
    """Mean amplitude over the last periods whole periods after start."""
    _, amplitudes = cycle_amplitudes(time, value, start)
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise ValueError(f"periods must be a whole count of 1 or more, not {periods!r}")
    if amplitudes.size < periods:
        raise ValueError(f"{amplitudes.size} whole periods after start, {periods} are needed")
    return float(np.mean(amplitudes[-periods:]))


def settling_periods(time, value, start, tolerance=0.1, periods=8):
    """Whole periods after start until every later period's amplitude stays within tolerance
    (a fraction) of the final amplitude, the mean of the last periods periods."""
    tolerance = _positive("tolerance", tolerance)
    final = final_amplitude(time, value, start, periods)
    _, amplitudes = cycle_amplitudes(time, value, start)
    outside = np.nonzero(np.abs(amplitudes - final) > tolerance * final)[0]
    return int(outside[-1] + 1) if outside.size else 0
