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


def trim_from(func, start, target, lo, hi, span, steps, widenings=3):
    """As trim, from a bracket of start plus and minus span, within [lo, hi].

    Where the bracket misses target, its end on the side of target moves out by twice the
    bracket's width, at most widenings times. func is called steps + 2 times, plus once for
    each widening.
    """
    if not (lo <= start <= hi and span > 0):
        raise ValueError(f"start {start} outside [{lo}, {hi}] or span {span} not positive")
    if not isinstance(widenings, numbers.Integral) or widenings < 0:
        raise ValueError(f"widenings must be a whole count, not {widenings!r}")
    low, high = max(lo, start - span), min(hi, start + span)
    low_value, high_value = _value(func, low), _value(func, high)
    for _ in range(widenings):
        width = high - low
        if target < low_value and low > lo:
            high, high_value = low, low_value
            low = max(lo, low - 2 * width)
            low_value = _value(func, low)
        elif target > high_value and high < hi:
            low, low_value = high, high_value
            high = min(hi, high + 2 * width)
            high_value = _value(func, high)
        else:
            break
    values = {low: low_value, high: high_value}
    return trim(lambda argument: values.pop(argument) if argument in values else func(argument),
                low, high, target, steps)


def setting(curve, target):
    """The argument where a positive, increasing tabulated function reaches target, by log-interpolation.

    curve maps argument to value; ValueError where the table does not reach target or is not
    increasing.
    """
    points = sorted(curve.items())
    if len(points) < 2:
        raise ValueError(f"{len(points)} points cannot be interpolated")
    arguments = [float(argument) for argument, _ in points]
    values = [float(value) for _, value in points]
    if not all(math.isfinite(value) and value > 0 for value in values) or target <= 0:
        raise ValueError("log-interpolation needs positive finite values")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError("the table is not increasing")
    if not values[0] <= target <= values[-1]:
        raise ValueError(f"target {target:g} outside the table's {values[0]:g} to {values[-1]:g}")
    for (x0, y0), (x1, y1) in zip(zip(arguments, values), zip(arguments[1:], values[1:])):
        if y0 <= target <= y1:
            return x0 + math.log(target / y0) / math.log(y1 / y0) * (x1 - x0)
