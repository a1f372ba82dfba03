"""Waveform measurements"""

import math


class MeasureError(ValueError):
    pass


def crossings(times, values, level):
    """Return every time at which values pass level, each with its sense (+1 rising, -1 falling)."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before > 0 >= after:
            if before == after:
                continue
            # Interpolate linearly between the two samples
            share = before / (before - after)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((time, 1 if after > before else -1))
    return found


def last_crossing(times, values, level, sense, what):
    """Return the last time at which values pass level in the given sense."""
    matches = [time for time, direction in crossings(times, values, level) if direction == sense]
    if not matches:
        edge = "rising" if sense > 0 else "falling"
        raise MeasureError(f"{what} never crosses {level:.4g} V {edge}")
    return matches[-1]


def delay(times, stimulus, response, vdd, in_sense, out_sense, threshold=0.5):
    """Return the time from the input's crossing of threshold to the output's, both at threshold times vdd."""
    level = threshold * vdd
    start = last_crossing(times, stimulus, level, in_sense, "input")
    return last_crossing(times, response, level, out_sense, "output") - start


def slew(times, response, vdd, sense, lower=0.2, upper=0.8):
    """Return the time that an edge takes from lower to upper (rising) or upper to lower (falling) of vdd."""
    first, second = (lower, upper) if sense > 0 else (upper, lower)
    end = last_crossing(times, response, second * vdd, sense, "output")
    begin = [time for time, direction in crossings(times, response, first * vdd)
             if direction == sense and time <= end]
    if not begin:
        raise MeasureError(f"output never crosses {first * vdd:.4g} V before {end:.4g} s")
    return end - begin[-1]


def integral(times, values, start=None, stop=None):
    """Integrate values over time by the trapezoid rule, between start and stop when given."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("integral needs two or more samples of equal length")
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if start is not None and t1 <= start or stop is not None and t0 >= stop:
            continue
        total += 0.5 * (values[index - 1] + values[index]) * (t1 - t0)
    return total


def settled(values, target, vdd, tolerance=0.02):
    """Return whether the last sample lies within tolerance times vdd of target."""
    return abs(values[-1] - target) <= tolerance * vdd


def bisect(passes, low, high, steps):
    """Narrow [low, high] to the boundary between a passing and a failing outcome in a fixed count of steps.

    The outcomes at low and high must differ, in either order. Returns (pass_side, fail_side), the two
    ends of the last interval.
    """
    low_passes, high_passes = passes(low), passes(high)
    if low_passes == high_passes:
        outcome = "pass" if low_passes else "fail"
        raise MeasureError(f"both ends {low:.6g} and {high:.6g} {outcome}; no boundary between them")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle) == low_passes:
            low = middle
        else:
            high = middle
    return (low, high) if low_passes else (high, low)


def bisect_near(passes, low, high, steps, guess, depth):
    """Return what bisect returns for outcomes that pass above a boundary and fail below it, in fewer runs where
    guess lies near the boundary.

    The search starts at the interval of bisect's own halvings, depth steps down, that holds guess, and climbs
    through the larger intervals that hold it until one has a failing low end and a passing high end. From there it
    halves as bisect would, so that every value it runs is one that bisect could run. Where no interval brackets the
    boundary that way, bisect itself runs, on the outcomes already known.
    """
    known = {}

    def outcome(value):
        if value not in known:
            known[value] = passes(value)
        return known[value]

    # Leave a guess outside the bracket to bisect, whose two ends then tell that the bracket misses
    if not min(low, high) < guess < max(low, high):
        return bisect(outcome, low, high, steps)

    # Halve towards guess, keeping every interval on the way
    intervals = [(low, high)]
    for _ in range(max(0, min(depth, steps))):
        a, b = intervals[-1]
        middle = 0.5 * (a + b)
        intervals.append((a, middle) if guess < middle else (middle, b))

    # Climb until an interval fails at its low end and passes at its high end
    for level in range(len(intervals) - 1, -1, -1):
        a, b = intervals[level]
        if outcome(b) and not outcome(a):
            break
    else:
        return bisect(outcome, low, high, steps)

    # Halve the rest of the way
    for _ in range(steps - level):
        middle = 0.5 * (a + b)
        if outcome(middle):
            b = middle
        else:
            a = middle
    return b, a


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number: {value}")
    return value


def quoted(points, point, what):
    """Return the mean of the values measured at point, and the least and greatest of all, from (point, value)
    pairs."""
    values = [value for where, value in points if where == point]
    if not values:
        raise MeasureError(f"{what}: no input charge measured at table point {point}")
    every = [value for _, value in points]
    return sum(values) / len(values), (min(every), max(every))
