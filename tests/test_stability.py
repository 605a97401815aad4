import math

import numpy as np
import pytest

from measure.stability import Margin, broken_loop_gain, phase_margin, tian_loop_gain, worst_margin, wrap_degrees

FREQUENCY = np.logspace(0, 9, 9 * 50 + 1)


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in the square of the unity-gain frequency
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = math.sqrt(square)
    return unity, 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


@pytest.mark.parametrize("gain, pole1, pole2, near", [(1000.0, 1e3, 0.7e6, 45), (1000.0, 1e3, 4e6, 76)])
def test_two_pole_margin(gain, pole1, pole2, near):
    unity, expected = exact_margin(gain, pole1, pole2)
    assert expected == pytest.approx(near, abs=1.5)
    margin = phase_margin(FREQUENCY, two_pole(FREQUENCY, gain, pole1, pole2))
    assert margin.phase_margin == pytest.approx(expected, abs=0.5)
    assert margin.unity_frequency == pytest.approx(unity, rel=1e-2)


def test_never_crosses_unity_raises():
    with pytest.raises(ValueError, match="never falls through 1"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 1e6))
    with pytest.raises(ValueError, match="unity-gain crossing"):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10 + 0j))


def test_negative_loop_gain_raises():
    with pytest.raises(ValueError, match="positive loop gain"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000.0, 1e3, 4e6))


def test_garbled_loop_gain_raises():
    loop = two_pole(FREQUENCY, 1000.0, 1e3, 4e6)
    loop[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        phase_margin(FREQUENCY, loop)
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY[:-1], two_pole(FREQUENCY, 1000.0, 1e3, 4e6))


def injection_runs(gain, output_impedance, input_impedance, at_output=True):
    """(v1, i1, v2, i2) of the probe of tian_loop_gain placed on either side of the break, by nodal analysis."""
    # unknowns v(x), v(y), i(vprobe); the amplifier drives its output node through output_impedance
    # and senses its input node, which is loaded by input_impedance
    output, sensed = (0, 1) if at_output else (1, 0)
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        matrix = np.zeros((3, 3), dtype=complex)
        matrix[output, output] += 1 / output_impedance
        matrix[output, sensed] += gain / output_impedance
        matrix[sensed, sensed] += 1 / input_impedance
        matrix[0, 2], matrix[1, 2] = 1, -1
        matrix[2, 0], matrix[2, 1] = 1, -1
        solution = np.linalg.solve(matrix, np.array([current, 0, voltage], dtype=complex))
        runs += [solution[0], solution[2]]
    return runs


@pytest.mark.parametrize("at_output", [True, False])
def test_tian_formula_matches_return_ratio(at_output):
    gain, output_impedance, input_impedance = 40 * np.exp(-0.7j), 300 + 50j, 2000 - 900j
    expected = gain * input_impedance / (input_impedance + output_impedance)
    v1, i1, v2, i2 = injection_runs(gain, output_impedance, input_impedance, at_output)
    loop = tian_loop_gain([v1], [i1], [v2], [i2])
    assert loop[0] == pytest.approx(expected, rel=1e-9)

    # swapped runs or a reversed current probe give a different answer
    assert tian_loop_gain([v2], [i2], [v1], [i1])[0] != pytest.approx(expected, rel=1e-3)
    assert tian_loop_gain([v1], [-i1], [v2], [-i2])[0] != pytest.approx(expected, rel=1e-3)


def test_tian_garbled_raises():
    with pytest.raises(ValueError, match="length"):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(ValueError, match="NaN"):
        tian_loop_gain([np.nan], [1], [1], [1])


def test_broken_loop_gain():
    loop = two_pole(FREQUENCY, 1000.0, 1e3, 4e6)
    assert broken_loop_gain(-0.5 * loop, 0.5) == pytest.approx(loop)
    assert broken_loop_gain(-loop)[0].real > 0
    with pytest.raises(ValueError):
        broken_loop_gain(loop, 0.0)
    with pytest.raises(ValueError):
        broken_loop_gain([np.nan])


def test_worst_margin_both_orders():
    low, high = Margin(2e6, 48.0), Margin(1e6, 71.0)
    assert worst_margin([low, high]) == low
    assert worst_margin([high, low]) == low
    assert worst_margin([(1e6, 71.0), (3e6, 55.0)]).phase_margin == 55.0


def test_worst_margin_refuses_missing_values():
    with pytest.raises(ValueError, match="no loops"):
        worst_margin([])
    with pytest.raises(ValueError, match="not finite"):
        worst_margin([Margin(1e6, 60.0), Margin(1e6, math.nan)])


def phase_ramp(target):
    # one pole at 1 kHz, so |T| crosses 1 at 1 MHz, where the phase reaches target degrees
    magnitude = 1000 / np.sqrt(1 + (FREQUENCY / 1e3) ** 2)
    phase = np.radians(target * np.log10(FREQUENCY) / 6)
    return magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("target, expected", [(161.8, -18.2), (-378.2, 161.8), (-120.0, 60.0)])
def test_margin_is_wrapped(target, expected):
    margin = phase_margin(FREQUENCY, phase_ramp(target))
    assert margin.phase_margin == pytest.approx(expected, abs=0.1)
    assert margin.unity_frequency == pytest.approx(1e6, rel=1e-2)


def test_wrap_degrees():
    assert wrap_degrees(341.8) == pytest.approx(-18.2)
    assert wrap_degrees(-198.2) == pytest.approx(161.8)
    assert wrap_degrees(55.0) == pytest.approx(55.0)
    assert wrap_degrees(180.0) == pytest.approx(-180.0)
