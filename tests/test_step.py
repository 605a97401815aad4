import math

import numpy as np
import pytest

from measure.step import final_value, load_rebound, overshoot, settling_time

STEP_TIME = 1e-6


def second_order(initial, final, zeta=0.5, natural=2 * np.pi * 1e6, length=20e-6, points=4000, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps))) * length / steps.sum()
    elapsed = np.clip(time - STEP_TIME, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * natural * elapsed) * (np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * elapsed))
    return time, initial + (final - initial) * shape


def expected_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


@pytest.mark.parametrize("initial, final", [(0.2, 0.7), (0.7, 0.2)])
def test_overshoot_rising_and_falling(initial, final):
    time, value = second_order(initial, final)
    assert overshoot(time, value, STEP_TIME, minimum_step=0.01) == pytest.approx(expected_overshoot(0.5), abs=0.1)


def test_overshoot_depends_on_damping():
    time, value = second_order(0.2, 0.7, zeta=0.3)
    assert overshoot(time, value, STEP_TIME, 0.01) == pytest.approx(expected_overshoot(0.3), abs=0.1)


def test_undershoot_is_not_overshoot():
    time, value = second_order(0.2, 0.7)
    exponential = np.where(time > STEP_TIME, 0.2 + 0.5 * (1 - np.exp(-(time - STEP_TIME) / 1e-6)), 0.2)
    assert overshoot(time, exponential, STEP_TIME, 0.01, final=0.7) == 0.0
    assert overshoot(time, exponential, STEP_TIME, 0.01) < 1e-3


def test_given_final_and_initial():
    time, value = second_order(0.2, 0.7)
    assert overshoot(time, value, STEP_TIME, 0.01, initial=0.2, final=0.7) == pytest.approx(expected_overshoot(0.5), abs=0.1)
    assert overshoot(time, value, STEP_TIME, 0.01, initial=0.2, final=0.6) > 2 * expected_overshoot(0.5)


def test_final_value_is_mean_of_last_tenth():
    time = np.linspace(0, 1, 1001)
    value = np.where(time >= 0.9, 2.0, 0.0)
    assert final_value(time, value) == pytest.approx(2.0)


def test_step_below_floor_raises():
    time, value = second_order(0.5, 0.505)
    with pytest.raises(ValueError, match="floor"):
        overshoot(time, value, STEP_TIME, minimum_step=0.01)
    with pytest.raises(ValueError, match="floor"):
        overshoot(time, value, STEP_TIME, minimum_step=0.0)


def test_short_record_raises():
    time, value = second_order(0.2, 0.7)
    early = time < 1.08e-6
    with pytest.raises(ValueError, match="before the step"):
        overshoot(time[early], value[early], STEP_TIME, 0.01)
    with pytest.raises(ValueError, match="outside the record"):
        overshoot(time, value, 30e-6, 0.01)
    with pytest.raises(ValueError):
        overshoot(time[:5], value[:5], 0.0, 0.01)


def test_garbled_record_raises():
    time, value = second_order(0.2, 0.7)
    value[2000] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        overshoot(time, value, STEP_TIME, 0.01)
    with pytest.raises(ValueError, match="NaN"):
        settling_time(time, value, STEP_TIME, 0.01)
    with pytest.raises(ValueError):
        overshoot(time, value[:-1], STEP_TIME, 0.01)


def exponential(tau=1e-6, size=0.5, length=20e-6):
    time = np.linspace(0, length, 20001)
    return time, 0.2 + size * (1 - np.exp(-np.clip(time - STEP_TIME, 0, None) / tau))


@pytest.mark.parametrize("band", [0.01, 0.005])
def test_settling_time_of_exponential(band):
    time, value = exponential()
    expected = 1e-6 * math.log(0.5 / band)
    assert settling_time(time, value, STEP_TIME, band, final=0.7) == pytest.approx(expected, rel=1e-3)


def test_settling_time_falling():
    time, value = exponential(size=-0.5)
    assert settling_time(time, value, STEP_TIME, 0.01, final=-0.3) == pytest.approx(1e-6 * math.log(50), rel=1e-3)


def test_settled_from_start_is_zero():
    time, value = exponential()
    assert settling_time(time, value, 15e-6, 0.01) == 0.0


def test_unsettled_record_raises():
    time, value = exponential(tau=10e-6)
    with pytest.raises(ValueError, match="end of the record"):
        settling_time(time, value, STEP_TIME, 0.01, final=0.7)


def test_bad_band_raises():
    time, value = exponential()
    for band in (0.0, -0.01, math.nan):
        with pytest.raises(ValueError, match="band"):
            settling_time(time, value, STEP_TIME, band)


def load_response(zeta, size=-0.05, natural=2 * np.pi * 1e6, length=20e-6, points=6000, seed=5):
    """A rail at 0.8 V that answers a load step at STEP_TIME like a second-order loop's impulse response."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps))) * length / steps.sum()
    elapsed = np.clip(time - STEP_TIME, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    shape = np.exp(-zeta * natural * elapsed) * np.sin(damped * elapsed)
    return time, 0.8 + size * shape / np.max(np.abs(shape))


@pytest.mark.parametrize("zeta", [0.3, 0.5])
@pytest.mark.parametrize("size", [-0.05, 0.05])
def test_load_rebound_known_answer(zeta, size):
    time, value = load_response(zeta, size)
    assert load_rebound(time, value, STEP_TIME, 19.5e-6, 1e-3) == pytest.approx(expected_overshoot(zeta), abs=0.3)


def test_load_rebound_of_a_plain_recovery_is_zero():
    time = np.linspace(0, 20e-6, 20001)
    elapsed = np.clip(time - STEP_TIME, 0, None)
    value = 0.8 - 0.05 * (elapsed / 1e-7) * np.exp(1 - elapsed / 1e-7) - 0.002 * (time > STEP_TIME)
    assert load_rebound(time, value, STEP_TIME, 19.5e-6, 1e-3) == 0.0


def test_load_rebound_stays_in_its_window():
    time, value = load_response(0.5)
    # a second, larger step after the window must not count
    late = time > 15e-6
    value = value + np.where(late, 0.2 * np.sin(2 * np.pi * 2e6 * (time - 15e-6)), 0.0)
    assert load_rebound(time, value, STEP_TIME, 14e-6, 1e-3) == pytest.approx(expected_overshoot(0.5), abs=0.3)


def test_load_rebound_bad_inputs_raise():
    time, value = load_response(0.5)
    with pytest.raises(ValueError, match="floor"):
        load_rebound(time, 0.8 + 1e-4 * (value - 0.8), STEP_TIME, 19.5e-6, 1e-3)
    with pytest.raises(ValueError, match="floor"):
        load_rebound(time, value, STEP_TIME, 19.5e-6, 0.0)
    with pytest.raises(ValueError, match="before the step"):
        load_rebound(time, value, STEP_TIME, 0.5e-6, 1e-3)
    with pytest.raises(ValueError, match="after the record"):
        load_rebound(time, value, STEP_TIME, 30e-6, 1e-3)
    value[100] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        load_rebound(time, value, STEP_TIME, 19.5e-6, 1e-3)
