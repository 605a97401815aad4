import math

import numpy as np
import pytest

from measure.headroom import fold, last_period, peak_forward, smallest_margin

FREQUENCY = 50e3


def record(periods=3, points=1500, seed=2):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * periods / FREQUENCY / steps.sum()


def test_fold_known_answer():
    time = record()
    phase = 2 * math.pi * FREQUENCY * time
    # 10 uA at rest, 6 uA peak signal, and a device with 4 uA peak
    wide = 10e-6 + 6e-6 * np.sin(phase)
    narrow = 10e-6 - 4e-6 * np.sin(phase)
    result = fold(time, [wide, narrow], FREQUENCY)
    assert result.smallest == pytest.approx(4e-6, rel=1e-3)
    assert result.ratio == pytest.approx(10 / 6, rel=1e-3)
    assert fold(time, [narrow, wide], FREQUENCY) == pytest.approx(result)


def test_fold_sees_only_the_last_period():
    time = record()
    phase = 2 * math.pi * FREQUENCY * time
    # a start-up dip in the first period is not counted
    current = 10e-6 + 2e-6 * np.sin(phase) - np.where(time < 1 / FREQUENCY, 7e-6 * np.sin(phase / 2) ** 2, 0)
    assert fold(time, [current], FREQUENCY).smallest == pytest.approx(8e-6, rel=1e-3)


def test_margin_is_the_least_of_all():
    time = record()
    phase = 2 * math.pi * FREQUENCY * time
    first = 0.12 - 0.05 * np.sin(phase)
    second = 0.09 + 0.01 * np.sin(phase)
    assert smallest_margin(time, [first, second], FREQUENCY) == pytest.approx(0.07, rel=1e-3)
    assert smallest_margin(time, [second, first], FREQUENCY) == pytest.approx(0.07, rel=1e-3)


def test_garbled_inputs_raise():
    time = record()
    with pytest.raises(ValueError, match="no fold"):
        fold(time, [], FREQUENCY)
    with pytest.raises(ValueError, match="at rest"):
        fold(time, [np.full(time.size, -1e-6)], FREQUENCY)
    with pytest.raises(ValueError, match="does not move"):
        fold(time, [np.full(time.size, 1e-6)], FREQUENCY)
    with pytest.raises(ValueError, match="shorter"):
        last_period(time[:100], np.ones(100), FREQUENCY)
    with pytest.raises(ValueError, match="NaN"):
        smallest_margin(time, [np.full(time.size, np.nan)], FREQUENCY)
    with pytest.raises(ValueError, match="no margins"):
        smallest_margin(time, [], FREQUENCY)


def test_peak_forward_known_answer_and_sign():
    time = record()
    phase = 2 * math.pi * FREQUENCY * time
    source = np.full(time.size, 0.7)
    # one well dips 0.13 V below the source, the other stays 0.02 V above it
    low = 0.7 - 0.13 * np.sin(phase) ** 2
    high = np.full(time.size, 0.72)
    assert peak_forward(source, [low, high]) == pytest.approx(0.13, rel=1e-3)
    assert peak_forward(source, [high, low]) == pytest.approx(0.13, rel=1e-3)
    # a well held above its source is reverse biased: the figure is negative
    assert peak_forward(source, [high]) == pytest.approx(-0.02, rel=1e-3)


def test_peak_forward_garbled_inputs_raise():
    source = np.full(10, 0.7)
    with pytest.raises(ValueError, match="no well"):
        peak_forward(source, [])
    with pytest.raises(ValueError, match="samples"):
        peak_forward(source, [np.ones(9)])
    with pytest.raises(ValueError, match="empty"):
        peak_forward(np.array([]), [np.array([])])
    with pytest.raises(ValueError, match="finite"):
        peak_forward(source, [np.full(10, np.nan)])
