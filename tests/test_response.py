import math

import numpy as np
import pytest

from measure.response import cutoff_frequency, dc_gain, phase_point, quality_factor


def low_pass(frequency, f0, q, gain=1.0):
    s = 1j * frequency / f0
    return gain / (s * s + s / q + 1)


def butterworth_like_cutoff(f0, q):
    a = 2 - 1 / q**2
    return f0 * math.sqrt((a + math.sqrt(a * a + 4)) / 2)


FREQUENCY = np.logspace(3, 8, 501)


def test_dc_gain_is_low_frequency_magnitude():
    assert dc_gain(FREQUENCY, low_pass(FREQUENCY, 500e3, 0.7, gain=2.5)) == pytest.approx(2.5, rel=1e-4)


def test_first_order_cutoff():
    response = 1 / (1 + 1j * FREQUENCY / 250e3)
    assert cutoff_frequency(FREQUENCY, response) == pytest.approx(250e3, rel=1e-3)


@pytest.mark.parametrize("q", [0.5, 0.7071, 1.0, 3.0])
def test_second_order_cutoff(q):
    expected = butterworth_like_cutoff(500e3, q)
    assert cutoff_frequency(FREQUENCY, low_pass(FREQUENCY, 500e3, q, gain=0.8)) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("q", [0.6, 1.2])
def test_phase_point_gives_f0_and_q(q):
    frequency, gain = phase_point(FREQUENCY, low_pass(FREQUENCY, 1e6, q, gain=3.0))
    assert frequency == pytest.approx(1e6, rel=2e-3)
    assert gain == pytest.approx(q, rel=5e-3)
    assert quality_factor(FREQUENCY, low_pass(FREQUENCY, 1e6, q)) == pytest.approx(q, rel=5e-3)


def test_inverting_response_gives_same_point():
    response = low_pass(FREQUENCY, 1e6, 0.8)
    assert phase_point(FREQUENCY, -response) == pytest.approx(phase_point(FREQUENCY, response), rel=1e-9)


def test_no_cutoff_in_sweep_raises():
    frequency = np.logspace(3, 5, 50)
    with pytest.raises(ValueError, match="-3 dB"):
        cutoff_frequency(frequency, low_pass(frequency, 1e6, 0.7))


def test_first_order_has_no_minus_90_point():
    with pytest.raises(ValueError, match="-90"):
        phase_point(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 250e3))


@pytest.mark.parametrize("function", [dc_gain, cutoff_frequency, phase_point])
def test_garbled_sweep_raises(function):
    response = low_pass(FREQUENCY, 500e3, 0.7)
    with pytest.raises(ValueError):
        function(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, response))
    with pytest.raises(ValueError):
        function(FREQUENCY[:-1], response)
    with pytest.raises(ValueError):
        function(FREQUENCY[::-1], response)
    with pytest.raises(ValueError):
        function([], [])
    with pytest.raises(ValueError):
        function(FREQUENCY, ["x"] * FREQUENCY.size)
