"""Bisection of a level over a yes-or-no test, by a fixed number of steps."""
import math

import numpy as np


class BisectError(RuntimeError):
    pass


def _ask(predicate, level):
    try:
        answer = predicate(level)
    except Exception as error:
        raise BisectError(f"the test failed at {level:.6g}: {error}") from error
    # a number or None is not an answer, even where it would be truthy
    if not isinstance(answer, (bool, np.bool_)):
        raise BisectError(f"the test gave {answer!r} at {level:.6g}, not True or False")
    return bool(answer)


def resolution(low, high, steps):
    return (high - low) / 2**steps


def bisect(predicate, low, high, steps):
    """Return the end of the last bracket at which predicate is True.

    predicate(level) must be True at one end of [low, high] and False at the
    other, either way round. The threshold lies within resolution(low, high,
    steps) of the level returned, on its False side.
    """
    if not (isinstance(steps, int) and steps >= 1):
        raise BisectError(f"steps must be a whole number of at least 1, not {steps!r}")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise BisectError(f"[{low}, {high}] is not a bracket")

    at_low = _ask(predicate, low)
    at_high = _ask(predicate, high)
    if at_low == at_high:
        raise BisectError(f"cannot bisect: the test is {at_low} at both {low:.6g} and {high:.6g}")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        if _ask(predicate, middle) == at_low:
            low = middle
        else:
            high = middle

    return low if at_low else high
