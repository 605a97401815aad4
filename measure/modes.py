import math
from typing import NamedTuple

import numpy as np

from ._arrays import finite_array, record
from .thd import resample


class Mode(NamedTuple):
    rate: complex
    amplitude: complex
    energy: float

    @property
    def damping(self):
        """-Re(s)/|s|: 1 for a real decay, below 0 for growth."""
        size = abs(self.rate)
        return 0.0 if size == 0 else float(-self.rate.real / size)

    @property
    def frequency(self):
        return float(abs(self.rate.imag) / (2 * math.pi))


class Kick(NamedTuple):
    damping: float
    rate: complex
    peak: float
    fit_error: float
    modes: tuple


def fit_modes(time, value, points=600, largest_order=8, accuracy=0.01):
    """Damped exponentials s_k, a_k with value(t) = sum a_k exp(s_k (t - t0)), by the matrix pencil method.

    The record is resampled onto points uniform steps. The model order is the
    smallest, up to largest_order, that leaves at most accuracy (relative rms)
    of the record unfitted, so that no mode is fitted to interpolation error.
    Returns the modes, largest energy first, and the relative rms error of the fit.
    """
    time, value = record(time, value, minimum=8)
    if points < 4 * largest_order:
        raise ValueError(f"{points} points are too few for {largest_order} modes")
    step = (time[-1] - time[0]) / (points - 1)
    grid = time[0] + step * np.arange(points)
    samples = resample(time, value, np.minimum(grid, time[-1]))
    scale = np.sqrt(np.mean(samples ** 2))
    if scale == 0:
        raise ValueError("the record is flat")

    # signal subspace of the hankel matrix
    pencil = points // 3
    hankel = np.lib.stride_tricks.sliding_window_view(samples / scale, pencil + 1)
    right = np.linalg.svd(hankel, full_matrices=False)[2]
    exponents = np.arange(points)[:, np.newaxis]

    for order in range(1, largest_order + 1):
        basis = right[:order].conj().T
        poles = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
        powers = poles[np.newaxis, :] ** exponents
        amplitudes = np.linalg.lstsq(powers, samples.astype(complex), rcond=None)[0]
        error = float(np.sqrt(np.mean(((powers @ amplitudes).real - samples) ** 2)) / scale)
        if error <= accuracy:
            break

    with np.errstate(divide="ignore"):
        rates = np.log(poles.astype(complex)) / step
    energies = np.sum(np.abs(powers * amplitudes) ** 2, axis=0) * step
    modes = [Mode(complex(rate), complex(amplitude), float(energy))
             for rate, amplitude, energy in zip(rates, amplitudes, energies) if np.isfinite(rate)]
    modes.sort(key=lambda mode: -mode.energy)
    return modes, error


def slowest_mode(modes, share=0.01):
    """The mode with the largest Re(s) among those holding at least share of the largest mode's energy."""
    modes = list(modes)
    if not modes:
        raise ValueError("no modes given")
    largest = max(mode.energy for mode in modes)
    if not largest > 0:
        raise ValueError("no mode holds energy")
    kept = [mode for mode in modes if mode.energy >= share * largest]
    return max(kept, key=lambda mode: mode.rate.real)


def kick_response(time, value, kick_time, fit_start, early, baseline=None, rest=0.01, growth=4.0, floor=1e-3,
                  points=800, largest_order=8, largest_error=0.05):
    """Damping of the slowest mode after a kick.

    The deviation from the last value before kick_time is fitted from fit_start
    (after the kick has ended) until it falls below floor times its peak over
    the early span that follows fit_start for good, or, for a growing response,
    until it first passes growth times that peak, so that the fit sees the
    linear part. A decay without ringing gives a damping of 1, growth a
    negative damping. A baseline, the same run without the kick on the same
    time points, is taken out of value first. Before the kick, what remains
    must stay within rest times the peak, so that the run starts at an
    equilibrium or the baseline takes out its drift.
    Raises ValueError on a record that moves before the kick or has no
    response, or where the modes do not fit it.
    """
    time, value = record(time, value, minimum=8)
    if not time[0] <= kick_time < fit_start < time[-1]:
        raise ValueError(f"kick at {kick_time:g} s and fit from {fit_start:g} s do not lie in order inside the record")
    if baseline is not None:
        baseline = finite_array("baseline", baseline)
        if baseline.size != value.size:
            raise ValueError("the baseline and the record differ in length")
        value = value - baseline
    before = time <= kick_time
    drift = float(np.ptp(value[before]))
    deviation = value - value[before][-1]
    later = time >= fit_start
    time, deviation = time[later], deviation[later]
    if time.size < 8:
        raise ValueError("too few samples after the kick")

    if not 0 < early < time[-1] - fit_start:
        raise ValueError(f"the early span of {early:g} s does not fit in the record")
    peak = float(np.max(np.abs(deviation[time <= fit_start + early])))
    if not peak > 0:
        raise ValueError("the kick moved nothing")
    if drift > rest * peak:
        raise ValueError(f"the record moves by {drift:.3g} before the kick against a peak of {peak:.3g} after it, "
                         "so the run does not start at an equilibrium")
    above = np.nonzero(np.abs(deviation) > growth * peak)[0]
    if above.size:
        end = int(above[0])
    else:
        end = int(np.nonzero(np.abs(deviation) >= floor * peak)[0][-1])
    if end < 16 or time[end] - time[0] <= 0:
        raise ValueError("the response after the kick is too short to fit")

    modes, error = fit_modes(time[:end + 1], deviation[:end + 1], points, largest_order)
    if error > largest_error:
        raise ValueError(f"the modes leave {100 * error:.1f}% of the response unfitted")
    slowest = slowest_mode(modes)
    return Kick(slowest.damping, slowest.rate, peak, error, tuple(modes))
