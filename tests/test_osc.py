import math

import numpy as np
import pytest

from measure.osc import (common_mode_excursion, count_frequency, crossing_frequency, cycle_amplitudes, final_amplitude,
                         frequency_error, settled_frequency, settling_periods)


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


def settling(frequency=250e3, periods=30, offset=0.0, seed=5):
    """A sine whose amplitude settles from 0.3 to 0.2 with a time constant of three periods, on uneven steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, periods * 200)
    time = np.concatenate(([0.0], np.cumsum(steps))) * (periods / frequency) / steps.sum()
    amplitude = 0.2 + 0.1 * np.exp(-time * frequency / 3)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + 0.7)


def test_settled_frequency_known_answer():
    time, value = settling()
    result = settled_frequency(time, value, 0.0)
    assert result.frequency == pytest.approx(250e3, rel=5e-4)
    assert result.amplitude == pytest.approx(0.2, rel=0.01)
    assert result.last - result.first == pytest.approx(8 / 250e3, rel=5e-4)
    assert result.last <= time[-1]


def test_settled_frequency_with_offset():
    # a differential offset moves the crossings but not the period
    time, value = settling(1e6, offset=0.03)
    assert settled_frequency(time, value, 2e-6, periods=10).frequency == pytest.approx(1e6, rel=5e-4)


def test_settled_frequency_catches_a_factor():
    time, value = settling()
    doubled = settled_frequency(time / 2, value, 0.0).frequency
    assert doubled == pytest.approx(500e3, rel=5e-4)


def test_unsettled_amplitude_raises():
    time, value = settling()
    with pytest.raises(ValueError, match="amplitude moves"):
        settled_frequency(time[time < 40e-6], value[time < 40e-6], 0.0)


def test_drifting_frequency_raises():
    time = np.linspace(0, 40e-6, 40001)
    phase = 2 * np.pi * 250e3 * (time + 0.02 * time ** 2 / 40e-6)
    with pytest.raises(ValueError, match="frequency moves"):
        settled_frequency(time, 0.2 * np.sin(phase), 0.0)


def test_too_few_periods_raise():
    time, value = settling(periods=6)
    with pytest.raises(ValueError, match="periods"):
        settled_frequency(time, value, 0.0)
    with pytest.raises(ValueError):
        settled_frequency(time, value, 0.0, periods=1)


def test_no_crossing_raises():
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(ValueError, match="periods"):
        settled_frequency(time, 0.5 + 0.2 * np.sin(2 * np.pi * 250e3 * time), 0.0)


def test_garbled_wave_raises():
    time, value = settling()
    broken = value.copy()
    broken[500] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        settled_frequency(time, broken, 0.0)
    with pytest.raises(ValueError):
        settled_frequency(time[::-1], value, 0.0)
    with pytest.raises(ValueError):
        settled_frequency(time, value[:-1], 0.0)
    with pytest.raises(ValueError):
        settled_frequency(time, ["a"] * time.size, 0.0)
    with pytest.raises(ValueError):
        settled_frequency(time, value, math.nan)


def oscillating_node(common, swing=0.1, frequency=1e6, points=4001):
    time = np.linspace(0, 10 / frequency, points)
    wave = swing * np.sin(2 * np.pi * frequency * time)
    vs = np.full(time.size, 0.8)
    return time, vs + common + wave, vs + common - wave, vs


def test_common_mode_known_answer():
    # a common mode 12 mV below vs with 8 mV of ripple at twice the frequency
    time, positive, negative, vs = oscillating_node(0.0)
    ripple = -0.012 + 0.008 * np.cos(4 * np.pi * 1e6 * time)
    result = common_mode_excursion(time, positive + ripple, negative + ripple, vs, 0.0, 10e-6)
    assert result.peak == pytest.approx(-0.020, abs=1e-5)
    assert result.mean == pytest.approx(-0.012, abs=1e-5)


def test_common_mode_sign_and_span():
    time, positive, negative, vs = oscillating_node(0.015)
    result = common_mode_excursion(time, positive, negative, vs, 2e-6, 8e-6)
    assert result.peak == pytest.approx(0.015) and result.mean == pytest.approx(0.015)
    step = np.where(time < 5e-6, 0.0, 0.03)
    assert common_mode_excursion(time, positive + step, negative + step, vs, 0.0, 4e-6).peak == pytest.approx(0.015)


def test_common_mode_worst_in_either_order():
    time, positive, negative, vs = oscillating_node(0.0)
    bump = np.interp(time, [0, 3e-6, 6e-6, 10e-6], [0.0, 0.02, -0.035, 0.0])
    for shape in (bump, bump[::-1]):
        result = common_mode_excursion(time, positive + shape, negative + shape, vs, 0.0, 10e-6)
        assert result.peak == pytest.approx(-0.035, abs=1e-4)
    for shape in (-bump, -bump[::-1]):
        result = common_mode_excursion(time, positive + shape, negative + shape, vs, 0.0, 10e-6)
        assert result.peak == pytest.approx(0.035, abs=1e-4)


def test_common_mode_bad_input_raises():
    time, positive, negative, vs = oscillating_node(0.0)
    broken = positive.copy()
    broken[10] = math.inf
    with pytest.raises(ValueError, match="NaN or inf"):
        common_mode_excursion(time, broken, negative, vs, 0.0, 10e-6)
    with pytest.raises(ValueError):
        common_mode_excursion(time, positive[:-1], negative, vs, 0.0, 10e-6)
    with pytest.raises(ValueError):
        common_mode_excursion(time[::-1], positive, negative, vs, 0.0, 10e-6)
    with pytest.raises(ValueError):
        common_mode_excursion(time, positive, negative, vs, 20e-6, 30e-6)
    with pytest.raises(ValueError):
        common_mode_excursion(time, positive, negative, vs, 5e-6, 4e-6)
    with pytest.raises(ValueError):
        common_mode_excursion(time, positive, None, vs, 0.0, 10e-6)
