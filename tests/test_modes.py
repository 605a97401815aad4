import math

import numpy as np
import pytest

from measure.modes import Mode, fit_modes, kick_response, slowest_mode

KICK = 1e-6
FIT = 1.05e-6
EARLY = 0.5e-6


def uneven_time(length=10e-6, points=3000, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * length / steps.sum()


def ringing(time, zeta, frequency, size=0.01):
    natural = 2 * math.pi * frequency
    elapsed = np.clip(time - KICK, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    return np.where(time > KICK, size * np.exp(-zeta * natural * elapsed) * np.sin(damped * elapsed), 0.0)


def exponential(time, rate, size=0.01):
    elapsed = np.clip(time - KICK, 0, None)
    return np.where(time > KICK, size * np.exp(rate * elapsed), 0.0)


@pytest.mark.parametrize("zeta", [0.15, 0.5, 0.8])
def test_damping_of_a_ringing_kick(zeta):
    time = uneven_time()
    kick = kick_response(time, 0.85 + ringing(time, zeta, 2e6), KICK, FIT, EARLY)
    assert kick.damping == pytest.approx(zeta, abs=0.01)
    assert abs(kick.rate) / (2 * math.pi) == pytest.approx(2e6, rel=0.01)


def test_decay_without_ringing_is_one_and_growth_is_negative():
    time = uneven_time()
    assert kick_response(time, 0.4 - exponential(time, -4e5), KICK, FIT, EARLY).damping == pytest.approx(1.0)
    growing = kick_response(time, 0.4 + exponential(time, 3e5, 0.001) + ringing(time, 0.3, 8e6), KICK, FIT, EARLY)
    assert growing.damping == pytest.approx(-1.0)
    assert growing.rate.real == pytest.approx(3e5, rel=0.02)
    unstable = kick_response(time, 0.4 + ringing(time, -0.05, 3e6), KICK, FIT, EARLY)
    assert unstable.damping == pytest.approx(-0.05, abs=0.005)


def test_slowest_mode_wins_over_a_faster_one():
    time = uneven_time()
    # a well damped slow pair and a lightly damped fast pair: the slow one is the figure
    value = ringing(time, 0.6, 0.5e6) + ringing(time, 0.1, 20e6, 0.002)
    kick = kick_response(time, value, KICK, FIT, EARLY)
    assert kick.damping == pytest.approx(0.6, abs=0.02)
    # and in the other order of sizes the slow pair still wins
    value = ringing(time, 0.6, 0.5e6, 0.002) + ringing(time, 0.1, 20e6)
    assert kick_response(time, value, KICK, FIT, EARLY).damping == pytest.approx(0.6, abs=0.03)


def test_fit_modes_recovers_rates():
    time = np.linspace(0, 5e-6, 2000)
    value = np.exp(-3e5 * time) + 0.5 * np.exp(-2e6 * time) * np.cos(2 * math.pi * 4e6 * time)
    modes, error = fit_modes(time, value)
    assert error < 1e-3
    rates = sorted(mode.rate.real for mode in modes)
    assert rates[-1] == pytest.approx(-3e5, rel=1e-3)
    assert max(mode.frequency for mode in modes) == pytest.approx(4e6, rel=1e-3)


def test_slowest_mode_skips_modes_without_energy():
    strong = Mode(complex(-1e6, 0), 1.0, 1.0)
    weak = Mode(complex(1e5, 0), 1e-4, 1e-6)
    assert slowest_mode([strong, weak]) == strong
    assert slowest_mode([weak, strong]) == strong
    with pytest.raises(ValueError):
        slowest_mode([])


def test_garbled_records_raise():
    time = uneven_time()
    value = 0.85 + ringing(time, 0.5, 2e6)
    with pytest.raises(ValueError, match="moved nothing"):
        kick_response(time, np.full(time.size, 0.85), KICK, FIT, EARLY)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        kick_response(time, broken, KICK, FIT, EARLY)
    with pytest.raises(ValueError, match="order"):
        kick_response(time, value, FIT, KICK, EARLY)
    with pytest.raises(ValueError):
        kick_response(time[:-1], value, KICK, FIT, EARLY)
    # a step that never returns is no damped mode
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError, match="unfitted"):
        kick_response(time, 0.85 + np.where(time > KICK, 0.01 * rng.standard_normal(time.size), 0), KICK, FIT, EARLY)


def test_growth_into_a_limit_cycle_is_fitted_before_it_saturates():
    time = uneven_time()
    growing = ringing(time, -0.05, 3e6, 0.002)
    clipped = 0.85 + 0.02 * np.tanh(growing / 0.02)
    kick = kick_response(time, clipped, KICK, FIT, EARLY)
    assert kick.damping == pytest.approx(-0.05, abs=0.01)


def test_simulator_noise_leaves_the_damping():
    time = uneven_time()
    rng = np.random.default_rng(7)
    value = 0.85 + ringing(time, 0.4, 1e6) + 1e-6 * rng.standard_normal(time.size)
    assert kick_response(time, value, KICK, FIT, EARLY).damping == pytest.approx(0.4, abs=0.02)


def test_a_record_that_drifts_before_the_kick_is_refused():
    time = uneven_time()
    value = 0.85 + ringing(time, 0.4, 1e6) + 2e-3 * time / time[-1]
    with pytest.raises(ValueError, match="equilibrium"):
        kick_response(time, value, KICK, FIT, EARLY)


def test_baseline_takes_out_what_the_kick_did_not_cause():
    time = uneven_time()
    background = 0.002 * np.where(time > 2e-6, np.expm1((time - 2e-6) / 2e-6), 0.0)
    value = 0.85 + ringing(time, 0.4, 1e6) + background
    assert kick_response(time, value, KICK, FIT, EARLY, baseline=0.85 + background).damping == pytest.approx(0.4, abs=0.01)
    assert kick_response(time, value, KICK, FIT, EARLY).damping < 0
    # a drift before the kick that the baseline carries too is no reason to refuse
    drift = 2e-3 * time / time[-1]
    assert kick_response(time, value + drift, KICK, FIT, EARLY,
                         baseline=0.85 + background + drift).damping == pytest.approx(0.4, abs=0.01)
    with pytest.raises(ValueError, match="length"):
        kick_response(time, value, KICK, FIT, EARLY, baseline=background[:-1])
