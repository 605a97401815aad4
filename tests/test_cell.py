import math

import numpy as np
import pytest

from measure.cell import (BOLTZMANN, at_frequencies, common_mode_ratio, half_transconductance, largest_up_to,
                          noise_factor)

FREQUENCY = np.logspace(0, 7.1, 72)


def test_half_transconductance():
    assert half_transconductance([25e-6], [-25e-6])[0] == pytest.approx(50e-6)
    assert half_transconductance([-25e-6], [25e-6])[0] == pytest.approx(-50e-6)
    with pytest.raises(ValueError, match="length"):
        half_transconductance([1e-6, 2e-6], [1e-6])
    with pytest.raises(ValueError, match="NaN"):
        half_transconductance([np.nan], [1e-6])


def test_common_mode_ratio_sign_and_size():
    g = 49e-6
    # each half inverts its own common mode: both outputs give -g for 1 V on both wells
    ratio = common_mode_ratio([-g], [-g], [g / 2], [-g / 2])
    assert ratio[0] == pytest.approx(-1.0)
    assert common_mode_ratio([0.08 * g], [0.08 * g], [g / 2], [-g / 2])[0] == pytest.approx(0.08)
    # a swapped differential pair flips the sign
    assert common_mode_ratio([-g], [-g], [-g / 2], [g / 2])[0] == pytest.approx(1.0)
    with pytest.raises(ValueError, match="zero"):
        common_mode_ratio([g], [g], [g], [g])
    with pytest.raises(ValueError, match="length"):
        common_mode_ratio([g, g], [g, g], [g], [-g])


def test_ratio_at_frequencies_and_largest():
    # gcm/g rising with frequency, then falling past 5 MHz
    values = 0.05 * (1 + FREQUENCY / 1e6) / (1 + (FREQUENCY / 5e6) ** 2)
    exact = 0.05 * (1 + 3.0) / (1 + 0.36)
    assert at_frequencies(FREQUENCY, values, [3e6])[0] == pytest.approx(exact, rel=0.02)
    assert at_frequencies(FREQUENCY, values, [1.0])[0] == pytest.approx(0.05, rel=1e-3)
    assert largest_up_to(FREQUENCY, values, 12e6) == pytest.approx(np.max(values[FREQUENCY <= 12e6]))
    # up to 1 MHz the largest is the value at 1 MHz itself
    assert largest_up_to(FREQUENCY, values, 1e6) == pytest.approx(0.05 * 2 / 1.04, rel=0.02)
    with pytest.raises(ValueError, match="outside"):
        at_frequencies(FREQUENCY, values, [20e6])
    with pytest.raises(ValueError, match="reach"):
        largest_up_to(FREQUENCY[:50], values[:50], 12e6)


def test_noise_factor_known_answer():
    g, temperature = 49e-6, 300.15
    density = math.sqrt(2 * 4 * BOLTZMANN * temperature * 15 * g)
    assert noise_factor(density, g, temperature) == pytest.approx(15.0)
    assert noise_factor(density, 2 * g, temperature) == pytest.approx(7.5)
    for bad in ((0.0, g, temperature), (density, -g, temperature), (density, g, 0.0), (math.nan, g, temperature)):
        with pytest.raises(ValueError):
            noise_factor(*bad)
