import math
import numbers


def _value(func, argument):
    value = float(func(argument))
    if not math.isfinite(value):
        raise ValueError(f"function gave {value} at {argument}")
    return value


def _bracket(func, lo, hi, target, steps, increasing):
    if not isinstance(steps, numbers.Integral) or steps < 0:
        raise ValueError(f"steps must be a whole count, not {steps!r}")
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise ValueError(f"bad interval [{lo}, {hi}]")
    if not math.isfinite(target):
        raise ValueError(f"bad target {target}")
    low_value, high_value = _value(func, lo), _value(func, hi)
    sign = 1.0 if increasing else -1.0
    if not sign * low_value <= sign * target <= sign * high_value:
        direction = "increasing" if increasing else "decreasing"
        raise ValueError(f"target {target:g} is not bracketed by f({lo:g}) = {low_value:g} "
                         f"and f({hi:g}) = {high_value:g} for an {direction} function")

    for _ in range(steps):
        middle = 0.5 * (lo + hi)
        value = _value(func, middle)
        if sign * value < sign * target:
            lo, low_value = middle, value
        else:
            hi, high_value = middle, value
    return lo, hi, low_value, high_value


def bisect(func, lo, hi, target, steps, increasing=True):
    """The argument where a monotonic func crosses target, after exactly steps halvings.

    Raises ValueError when func(lo) and func(hi) don't bracket target in the
    given direction, or when func returns NaN or inf.
    """
    lo, hi, _, _ = _bracket(func, lo, hi, target, steps, increasing)
    return 0.5 * (lo + hi)


def trim(func, lo, hi, target, steps, increasing=True):
    """As bisect, then one log-interpolation between the last bracket ends.

    Suits a positive func such as a cutoff frequency, which is close to
    exponential in the tuning voltage. func is called steps + 2 times.
    """
    lo, hi, low_value, high_value = _bracket(func, lo, hi, target, steps, increasing)
    if min(low_value, high_value, target) <= 0:
        raise ValueError("log-interpolation needs positive values")
    if low_value == high_value:
        return 0.5 * (lo + hi)
    fraction = math.log(target / low_value) / math.log(high_value / low_value)
    return lo + fraction * (hi - lo)
