import math

import pytest

from measure.trim import bisect, setting, trim, trim_from


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = 0

    def __call__(self, argument):
        self.calls += 1
        return self.function(argument)


def test_bisect_increasing():
    function = Counted(lambda x: 2 * x + 1)
    result = bisect(function, 0.0, 4.0, 5.0, steps=20)
    assert result == pytest.approx(2.0, abs=4.0 / 2**20)
    assert function.calls == 22


def test_bisect_decreasing():
    result = bisect(lambda x: 1 - 3 * x, 0.0, 1.0, -0.5, steps=30, increasing=False)
    assert result == pytest.approx(0.5, abs=1e-8)


def test_step_count_sets_resolution():
    coarse = bisect(lambda x: x, 0.0, 1.0, 0.3, steps=3)
    assert abs(coarse - 0.3) <= 1 / 2**4
    assert abs(coarse - 0.3) > 1e-6


def test_zero_steps_gives_middle():
    assert bisect(lambda x: x, 0.0, 1.0, 0.9, steps=0) == 0.5


def test_unbracketed_target_raises():
    with pytest.raises(ValueError, match="not bracketed"):
        bisect(lambda x: x, 0.0, 1.0, 1.5, steps=10)
    with pytest.raises(ValueError, match="not bracketed"):
        bisect(lambda x: x, 0.0, 1.0, -0.1, steps=10)


def test_wrong_direction_raises():
    with pytest.raises(ValueError, match="not bracketed"):
        bisect(lambda x: -x, 0.0, 1.0, -0.5, steps=10)
    with pytest.raises(ValueError, match="not bracketed"):
        bisect(lambda x: x, 0.0, 1.0, 0.5, steps=10, increasing=False)


def test_nan_from_function_raises():
    with pytest.raises(ValueError, match="nan"):
        bisect(lambda x: math.nan if x > 0.4 else x, 0.0, 1.0, 0.5, steps=10)


@pytest.mark.parametrize("steps", [2.5, -1, "8", None])
def test_bad_step_count_raises(steps):
    with pytest.raises(ValueError, match="steps"):
        bisect(lambda x: x, 0.0, 1.0, 0.5, steps=steps)


def test_bad_interval_raises():
    with pytest.raises(ValueError, match="interval"):
        bisect(lambda x: x, 1.0, 0.0, 0.5, steps=4)


def cutoff(vtune):
    return 100e3 * math.exp(vtune / 0.1)


@pytest.mark.parametrize("target", [250e3, 500e3, 1e6])
def test_trim_hits_exponential_tuning(target):
    exact = 0.1 * math.log(target / 100e3)
    function = Counted(cutoff)
    result = trim(function, 0.02, 0.40, target, steps=5)
    assert result == pytest.approx(exact, abs=1e-9)
    assert function.calls == 7


def test_trim_beats_bisect_at_same_count():
    exact = 0.1 * math.log(5)
    assert abs(trim(cutoff, 0.02, 0.40, 500e3, 4) - exact) < abs(bisect(cutoff, 0.02, 0.40, 500e3, 4) - exact)


def test_trim_decreasing():
    result = trim(lambda x: 1e6 * math.exp(-x), 0.0, 2.0, 5e5, steps=6, increasing=False)
    assert result == pytest.approx(math.log(2), abs=1e-9)


def test_trim_needs_positive_values():
    with pytest.raises(ValueError, match="positive"):
        trim(lambda x: x - 0.5, 0.0, 1.0, 0.1, steps=3)


def exponential(x):
    return 100e3 * math.exp(8 * x)


def test_trim_from_known_answer():
    function = Counted(exponential)
    # 500 kHz at x = ln(5) / 8 = 0.2012
    result = trim_from(function, 0.19, 500e3, 0.02, 0.45, span=0.02, steps=4)
    assert result == pytest.approx(math.log(5) / 8, abs=1e-6)
    assert function.calls == 6


def test_trim_from_widens_toward_the_target():
    for start in (0.10, 0.30):
        function = Counted(exponential)
        result = trim_from(function, start, 500e3, 0.02, 0.45, span=0.02, steps=4)
        assert result == pytest.approx(math.log(5) / 8, abs=1e-5)
        assert function.calls > 6


def test_trim_from_gives_up_outside_the_range():
    with pytest.raises(ValueError):
        trim_from(exponential, 0.2, 1e9, 0.02, 0.45, span=0.02, steps=4)
    with pytest.raises(ValueError):
        trim_from(exponential, 0.15, 500e3, 0.02, 0.45, span=0.001, steps=4, widenings=1)
    with pytest.raises(ValueError):
        trim_from(exponential, 0.5, 500e3, 0.02, 0.45, span=0.02, steps=4)
    with pytest.raises(ValueError):
        trim_from(lambda x: math.nan, 0.2, 500e3, 0.02, 0.45, span=0.02, steps=4)


def test_setting_known_answer():
    curve = {x: exponential(x) for x in (0.3, 0.02, 0.1, 0.2)}
    assert setting(curve, 500e3) == pytest.approx(math.log(5) / 8, abs=1e-12)
    assert setting(curve, exponential(0.02)) == pytest.approx(0.02)


def test_setting_refuses_bad_tables():
    with pytest.raises(ValueError):
        setting({0.1: 200e3, 0.2: 150e3, 0.3: 900e3}, 500e3)
    with pytest.raises(ValueError):
        setting({0.1: 200e3, 0.2: 400e3}, 500e3)
    with pytest.raises(ValueError):
        setting({0.1: 200e3}, 200e3)
    with pytest.raises(ValueError):
        setting({0.1: -1.0, 0.2: 400e3}, 300e3)
