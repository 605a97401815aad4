import math
import numbers
from typing import NamedTuple

import numpy as np

from ._arrays import crossings, finite_array, record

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


def _after(time, value, start):
    """The checked record from start on."""
    time, value = record(time, value, minimum=3)
    start = float(start)
    if not math.isfinite(start):
        raise ValueError(f"bad start {start}")
    late = time >= start
    if np.count_nonzero(late) < 3:
        raise ValueError(f"the record holds fewer than 3 points after {start}")
    return time[late], value[late]


def _amplitudes(time, value, rising):
    """Half the peak-to-peak value between each pair of successive crossings."""
    amplitudes = []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = (time >= first) & (time <= last)
        amplitudes.append(0.5 * float(np.ptp(value[inside])) if inside.any() else 0.0)
    return np.array(amplitudes)


def cycle_amplitudes(time, value, start):
    """Half the peak-to-peak value of each whole period after start, with the period's end time.

    Periods run between rising crossings of the level halfway between the extremes after
    start. Raises ValueError when fewer than two whole periods follow start.
    """
    time, value = _after(time, value, start)
    level = 0.5 * (np.min(value) + np.max(value))
    rising = crossings(time, value, level, False)
    if rising.size < 3:
        raise ValueError(f"{max(rising.size - 1, 0)} whole periods after start, at least 2 are needed")
    return np.array(rising[1:], dtype=float), _amplitudes(time, value, rising)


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


def zero_periods(time, value, start):
    """Rising zero crossings of value after start, interpolated, and the amplitude of each whole period.

    Returns (crossings, amplitudes): amplitudes[i] is half the peak-to-peak value between
    crossings[i] and crossings[i + 1].
    """
    time, value = _after(time, value, start)
    rising = crossings(time, value, 0.0, False)
    return rising, _amplitudes(time, value, rising)


class Settled(NamedTuple):
    frequency: float
    first: float
    last: float
    amplitude: float


def settled_frequency(time, value, start, periods=8, accuracy=0.005, tolerance=0.1):
    """Frequency of a settled oscillation over the last periods whole periods after start.

    Periods run between rising zero crossings, interpolated. The span counts as settled when
    every period's amplitude lies within tolerance (a fraction) of the span's mean and the
    frequencies of its two halves agree within accuracy (a fraction). Returns Settled with the
    span's first and last crossing and its mean amplitude, or raises ValueError.
    """
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 2:
        raise ValueError(f"periods must be a whole count of 2 or more, not {periods!r}")
    accuracy = _positive("accuracy", accuracy)
    tolerance = _positive("tolerance", tolerance)
    rising, amplitudes = zero_periods(time, value, start)
    if amplitudes.size < periods:
        raise ValueError(f"{amplitudes.size} whole periods after start, {periods} are needed")

    span = rising[-1 - periods:]
    amplitude = float(np.mean(amplitudes[-periods:]))
    spread = float(np.max(np.abs(amplitudes[-periods:] - amplitude)))
    if not spread <= tolerance * amplitude:
        raise ValueError(f"the amplitude moves by {100 * spread / amplitude:.1f}% over the last {periods} periods, "
                         f"more than {100 * tolerance:g}%")
    half = periods // 2
    early = half / (span[half] - span[0])
    late = (periods - half) / (span[-1] - span[half])
    frequency = periods / (span[-1] - span[0])
    drift = abs(late - early) / frequency
    if not drift <= accuracy:
        raise ValueError(f"the frequency moves by {100 * drift:.2f}% between the halves of the last {periods} periods, "
                         f"more than {100 * accuracy:g}%")
    return Settled(float(frequency), float(span[0]), float(span[-1]), amplitude)


class Excursion(NamedTuple):
    peak: float
    mean: float


def common_mode_excursion(time, positive, negative, reference, first, last):
    """Common mode of a differential node less its reference over first to last.

    Returns Excursion with the sample farthest from the reference, with its sign, and the
    time-weighted mean. Raises ValueError for a bad record or a span that holds fewer than
    two samples.
    """
    time = finite_array("time", time, minimum=2)
    records = [finite_array(name, values, minimum=2)
               for name, values in (("positive side", positive), ("negative side", negative), ("reference", reference))]
    for name, values in zip(("positive side", "negative side", "reference"), records):
        if values.size != time.size:
            raise ValueError(f"{name}: {values.size} samples against {time.size} time points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    first, last = float(first), float(last)
    if not (math.isfinite(first) and math.isfinite(last) and first < last):
        raise ValueError(f"bad span {first} to {last}")
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples from {first} to {last}")

    time = time[inside]
    offset = (records[0][inside] + records[1][inside]) / 2 - records[2][inside]
    peak = float(offset[np.argmax(np.abs(offset))])
    mean = float(np.trapezoid(offset, time) / (time[-1] - time[0]))
    return Excursion(peak, mean)
