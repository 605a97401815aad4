from typing import NamedTuple

import numpy as np

from ._arrays import record


class Fold(NamedTuple):
    smallest: float
    ratio: float


def last_period(time, value, frequency):
    """The samples of the last whole period of a transient record."""
    time, value = record(time, value, minimum=4)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"bad frequency {frequency}")
    start = time[-1] - 1 / frequency
    if start < time[0]:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than a period")
    inside = time >= start
    if np.count_nonzero(inside) < 8:
        raise ValueError("fewer than 8 samples in the last period")
    return value[inside]


def fold(time, currents, frequency):
    """Fold(smallest, ratio) over several fold devices' currents.

    smallest is the least current of any device over the last period; ratio
    is, for the worst device, its static current (the first sample, the
    operating point) over its largest excursion from it in that period.
    """
    currents = list(currents)
    if not currents:
        raise ValueError("no fold currents given")
    smallest, ratio = np.inf, np.inf
    for current in currents:
        static = float(record(time, current, minimum=4)[1][0])
        if not static > 0:
            raise ValueError(f"a fold device carries {static:g} A at rest")
        period = last_period(time, current, frequency)
        swing = float(np.max(np.abs(period - static)))
        if not swing > 0:
            raise ValueError("a fold current does not move with the signal")
        smallest = min(smallest, float(np.min(period)))
        ratio = min(ratio, static / swing)
    return Fold(smallest, ratio)


def smallest_margin(time, margins, frequency):
    """The least value of several margin records over the last period."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margins given")
    return min(float(np.min(last_period(time, margin, frequency))) for margin in margins)


def peak_forward(source, wells):
    """The largest forward bias of any well below its devices' sources: max(source - well).

    source and every well record hold the same samples; the caller picks the span judged.
    """
    source = np.asarray(source, dtype=float)
    wells = [np.asarray(well, dtype=float) for well in wells]
    if not wells:
        raise ValueError("no well records given")
    if source.ndim != 1 or source.size == 0:
        raise ValueError("the source record is empty or not a single record")
    for well in wells:
        if well.shape != source.shape:
            raise ValueError(f"a well record of {well.shape} samples against {source.shape}")
    values = [float(np.max(source - well)) for well in wells]
    if not all(np.isfinite(values)):
        raise ValueError("a well or source record is not finite")
    return max(values)
