import math

import numpy as np
import pytest

from measure.osc import count_frequency, crossing_frequency, frequency_error


def test_count_frequency():
    assert count_frequency(2048, 16e6) == pytest.approx(250e3)
    assert count_frequency(512.0, 16e6) == pytest.approx(1e6)


@pytest.mark.parametrize("count", [0, -5, 100.5, math.nan, None, "512", True])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        count_frequency(count, 16e6)


@pytest.mark.parametrize("clock", [0.0, -16e6, math.inf, None])
def test_bad_clock_raises(clock):
    with pytest.raises(ValueError):
        count_frequency(2048, clock)


def test_error_percent():
    assert frequency_error(255e3, 250e3) == pytest.approx(2.0)
    assert frequency_error(245e3, 250e3) == pytest.approx(2.0)
    assert frequency_error(250e3, 255e3) == pytest.approx(100 * 5 / 255)


@pytest.mark.parametrize("pair", [(math.nan, 250e3), (250e3, 0.0), (250e3, None), (-1.0, 250e3)])
def test_bad_error_inputs_raise(pair):
    with pytest.raises(ValueError):
        frequency_error(*pair)


def waveform(frequency, periods, offset=0.6, points=300, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, periods * points)
    time = np.concatenate(([0.0], np.cumsum(steps))) * (periods / frequency) / steps.sum()
    return time, offset + 0.2 * np.sin(2 * np.pi * frequency * time + 0.3)


def test_crossing_frequency():
    time, value = waveform(1e6, 12)
    assert crossing_frequency(time, value, 10) == pytest.approx(1e6, rel=1e-4)


def test_crossing_frequency_uses_last_periods():
    time, value = waveform(1e6, 12)
    slow = 0.6 + 0.2 * np.sin(2 * np.pi * 0.5e6 * time)
    mixed = np.where(time < 5e-6, slow, value)
    assert crossing_frequency(time, mixed, 5) == pytest.approx(1e6, rel=1e-4)


def test_crossing_frequency_given_level():
    time, value = waveform(250e3, 6)
    assert crossing_frequency(time, value, 4, level=0.65) == pytest.approx(250e3, rel=1e-4)


def test_too_few_crossings_raise():
    time, value = waveform(1e6, 4)
    with pytest.raises(ValueError, match="rising crossings"):
        crossing_frequency(time, value, 10)


def test_flat_record_raises():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError, match="rising crossings"):
        crossing_frequency(time, np.full(time.size, 0.6), 2)


def test_garbled_record_raises():
    time, value = waveform(1e6, 12)
    value[100] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        crossing_frequency(time, value, 5)
    with pytest.raises(ValueError):
        crossing_frequency(time[::-1], value, 5)
    with pytest.raises(ValueError):
        crossing_frequency(time, value[:-1], 5)
