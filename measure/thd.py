import numbers
from typing import NamedTuple

import numpy as np

from ._arrays import record

HIGHEST_HARMONIC = 6


class Distortion(NamedTuple):
    thd_db: float
    fundamental: float
    harmonics: np.ndarray


def _slopes(time, value):
    # derivative of the parabola through each point and its two neighbours
    step = np.diff(time)
    slope = np.diff(value) / step
    inner = (step[1:] * slope[:-1] + step[:-1] * slope[1:]) / (step[:-1] + step[1:])
    return np.concatenate(([slope[0]], inner, [slope[-1]]))


def resample(time, value, grid):
    """Cubic Hermite interpolation of a non-uniform record onto grid."""
    slopes = _slopes(time, value)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    u = (grid - time[index]) / step
    h00 = (1 + 2 * u) * (1 - u) ** 2
    h10 = u * (1 - u) ** 2
    h01 = u * u * (3 - 2 * u)
    h11 = u * u * (u - 1)
    return (h00 * value[index] + h10 * step * slopes[index]
            + h01 * value[index + 1] + h11 * step * slopes[index + 1])


def distortion(time, value, frequency, periods, points_per_period=512):
    """THD over harmonics 2 to 6 of the last whole periods of a transient record.

    Returns Distortion(thd_db, fundamental, harmonics), where fundamental is the
    amplitude (peak) of the first harmonic and harmonics holds the amplitudes
    of harmonics 1 to 6. Raises ValueError on a record shorter than the periods
    asked, on NaN or inf, or on a record too sparse for harmonic 6.
    """
    time, value = record(time, value, minimum=4)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"bad fundamental frequency {frequency}")
    if not isinstance(periods, numbers.Integral) or periods < 1:
        raise ValueError(f"periods must be a whole count of 1 or more, not {periods!r}")
    if points_per_period < 4 * HIGHEST_HARMONIC:
        raise ValueError(f"{points_per_period} points per period are too few for harmonic {HIGHEST_HARMONIC}")

    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods ({span:g} s)")
    inside = np.count_nonzero(time >= start)
    if inside < 4 * HIGHEST_HARMONIC * periods:
        raise ValueError(f"{inside} samples over {periods} periods are too few for harmonic {HIGHEST_HARMONIC}")

    count = periods * points_per_period
    grid = start + np.arange(count) * (span / count)
    spectrum = np.fft.rfft(resample(time, value, np.maximum(grid, time[0])))
    bins = periods * np.arange(1, HIGHEST_HARMONIC + 1)
    harmonics = 2 * np.abs(spectrum[bins]) / count
    if harmonics[0] <= 1e-9 * np.max(np.abs(value)):
        raise ValueError("no fundamental in the record")
    thd_db = 20 * np.log10(np.sqrt(np.sum(harmonics[1:] ** 2)) / harmonics[0])
    return Distortion(float(thd_db), float(harmonics[0]), harmonics)
