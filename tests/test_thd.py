import math

import numpy as np
import pytest

from measure.thd import distortion

FUNDAMENTAL = 100e3


def record(harmonics=(), periods=3, points=200, amplitude=0.3, seed=5):
    """A sine of the given amplitude plus (order, fraction) harmonics on a non-uniform time grid."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, periods * points)
    time = np.concatenate(([0.0], np.cumsum(steps))) * (periods / FUNDAMENTAL) / steps.sum()
    phase = 2 * np.pi * FUNDAMENTAL * time
    value = 0.6 + amplitude * np.sin(phase + 0.4)
    for order, fraction in harmonics:
        value = value + fraction * amplitude * np.sin(order * phase + 0.3 * order)
    return time, value


def test_pure_sine():
    result = distortion(*record(), FUNDAMENTAL, 1)
    assert result.thd_db < -100
    assert result.fundamental == pytest.approx(0.3, rel=1e-4)


def test_third_harmonic_one_percent():
    assert distortion(*record([(3, 0.01)]), FUNDAMENTAL, 1).thd_db == pytest.approx(-40.0, abs=0.1)


def test_second_and_fifth_one_percent():
    result = distortion(*record([(2, 0.01), (5, 0.01)]), FUNDAMENTAL, 2)
    assert result.thd_db == pytest.approx(20 * math.log10(math.sqrt(2) * 0.01), abs=0.1)
    assert result.harmonics[1] == pytest.approx(0.003, rel=1e-3)
    assert result.harmonics[4] == pytest.approx(0.003, rel=1e-3)


def test_sixth_counts_and_seventh_does_not():
    assert distortion(*record([(6, 0.01)], points=400), FUNDAMENTAL, 1).thd_db == pytest.approx(-40.0, abs=0.1)
    assert distortion(*record([(7, 0.01)], points=400), FUNDAMENTAL, 1).thd_db < -90


def test_sign_swap_keeps_thd_and_factor_two_does_not():
    base = distortion(*record([(3, 0.01)]), FUNDAMENTAL, 1).thd_db
    swapped = distortion(*record([(3, -0.01)]), FUNDAMENTAL, 1).thd_db
    doubled = distortion(*record([(3, 0.02)]), FUNDAMENTAL, 1).thd_db
    assert swapped == pytest.approx(base, abs=0.01)
    assert doubled - base == pytest.approx(20 * math.log10(2), abs=0.05)


def test_fundamental_amplitude_gives_gain():
    time, value = record(amplitude=0.3)
    out = 0.6 + 0.5 * (value - 0.6)
    gain = 20 * math.log10(distortion(time, out, FUNDAMENTAL, 2).fundamental / distortion(time, value, FUNDAMENTAL, 2).fundamental)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_only_last_periods_are_used():
    time, value = record([(3, 0.01)], periods=4)
    settled = time >= time[-1] - 1 / FUNDAMENTAL
    value = np.where(settled, value, value + 0.05 * np.sin(2 * np.pi * 2 * FUNDAMENTAL * time))
    assert distortion(time, value, FUNDAMENTAL, 1).thd_db == pytest.approx(-40.0, abs=0.1)


def test_repeated_time_point_is_merged():
    time, value = record([(3, 0.01)])
    time = np.insert(time, 300, time[300])
    value = np.insert(value, 300, value[300])
    assert distortion(time, value, FUNDAMENTAL, 1).thd_db == pytest.approx(-40.0, abs=0.1)


def test_short_record_raises():
    time, value = record(periods=3)
    with pytest.raises(ValueError, match="shorter"):
        distortion(time, value, FUNDAMENTAL, 4)


def test_nan_raises():
    time, value = record()
    value[-10] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        distortion(time, value, FUNDAMENTAL, 1)


def test_garbled_record_raises():
    time, value = record()
    with pytest.raises(ValueError):
        distortion(time[::-1], value, FUNDAMENTAL, 1)
    with pytest.raises(ValueError):
        distortion(time, value[:-1], FUNDAMENTAL, 1)
    with pytest.raises(ValueError):
        distortion([], [], FUNDAMENTAL, 1)


def test_sparse_record_raises():
    time, value = record(points=10)
    with pytest.raises(ValueError, match="too few"):
        distortion(time, value, FUNDAMENTAL, 2)


@pytest.mark.parametrize("frequency, periods", [(0.0, 1), (math.nan, 1), (FUNDAMENTAL, 0), (FUNDAMENTAL, 1.5)])
def test_bad_arguments_raise(frequency, periods):
    with pytest.raises(ValueError):
        distortion(*record(), frequency, periods)


def test_flat_record_raises():
    time, _ = record()
    with pytest.raises(ValueError, match="fundamental"):
        distortion(time, np.full(time.size, 0.6), FUNDAMENTAL, 1)
