import math

import numpy as np
import pytest

from measure.osc import (count_frequency, crossing_frequency, cycle_amplitudes, final_amplitude, frequency_error,
                         settling_periods)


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


def growing(frequency=1e6, periods=30, settle=10, points=200):
    """An oscillation that grows linearly from 0.01 to 0.1 over settle periods, then holds."""
    time = np.linspace(0, periods / frequency, periods * points + 1)
    amplitude = np.minimum(0.01 + 0.09 * time * frequency / settle, 0.1)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_cycle_amplitudes():
    time, value = growing()
    ends, amplitudes = cycle_amplitudes(time, value, 0.0)
    assert ends.size == amplitudes.size == 29
    assert ends[0] == pytest.approx(1e-6, rel=1e-3)
    assert amplitudes[-1] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.01 + 0.09 * 2.5 / 10, rel=0.01)


def test_final_amplitude_and_start():
    time, value = growing()
    assert final_amplitude(time, value, 0.0) == pytest.approx(0.1, rel=1e-3)
    assert final_amplitude(time, 2 * value, 5e-6, periods=4) == pytest.approx(0.2, rel=1e-3)


def test_settling_periods():
    # within 10% of 0.1 from an amplitude of 0.09, reached 8.9 periods in, so the tenth period
    # is the first inside
    time, value = growing()
    assert settling_periods(time, value, 0.0) == 9
    assert settling_periods(time, value, 0.0, tolerance=0.5) == 4
    assert settling_periods(time, value, 4e-6) == 5
    steady = 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert settling_periods(time, steady, 0.0) == 0


def test_settling_sees_a_late_excursion():
    time, value = growing()
    late = (time > 20e-6) & (time < 21e-6)
    value = np.where(late, 1.5 * value, value)
    assert settling_periods(time, value, 0.0) == 21


@pytest.mark.parametrize("start", [math.nan, 40e-6])
def test_bad_start_raises(start):
    time, value = growing()
    with pytest.raises(ValueError):
        cycle_amplitudes(time, value, start)


def test_short_or_garbled_record_raises():
    time, value = growing(periods=5)
    with pytest.raises(ValueError, match="periods"):
        settling_periods(time, value, 0.0)
    time, value = growing()
    value[50] = math.inf
    with pytest.raises(ValueError, match="NaN or inf"):
        final_amplitude(time, value, 0.0)
    with pytest.raises(ValueError):
        settling_periods(time, value[:-1], 0.0)
    with pytest.raises(ValueError):
        settling_periods(time, np.zeros(time.size), 0.0)
    with pytest.raises(ValueError):
        settling_periods(time, growing()[1], 0.0, tolerance=0)
