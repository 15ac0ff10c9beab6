"""Threshold searches over a yes-or-no test: a walk to a bracket, then a bisection by a fixed number of steps."""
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


def steps_for(low, high, finest):
    """The fewest steps that bring the bracket [low, high] down to finest or less."""
    if not (math.isfinite(finest) and finest > 0):
        raise BisectError(f"the finest bracket must be a number above 0, not {finest!r}")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise BisectError(f"[{low}, {high}] is not a bracket")
    # the small allowance keeps an exact power of two from costing one more step
    return max(1, math.ceil(math.log2((high - low) / finest) - 1e-9))


def bracket(predicate, start, limit, first_step):
    """Walk from start toward limit until predicate changes its answer.

    The steps double from first_step, and the last one stops at limit. Returns
    (near, far): the last level that gave start's answer and the first that did
    not. Near a threshold this takes far fewer tests than a bisection from the
    whole range.
    """
    if not (math.isfinite(start) and math.isfinite(limit) and start != limit):
        raise BisectError(f"cannot walk from {start} to {limit}")
    if not (math.isfinite(first_step) and first_step > 0):
        raise BisectError(f"the first step must be a number above 0, not {first_step!r}")

    at_start = _ask(predicate, start)
    span = abs(limit - start)
    direction = 1.0 if limit > start else -1.0
    near, offset = start, first_step
    for _ in range(steps_for(0.0, span, first_step) + 1):
        far = limit if offset >= span else start + direction * offset
        if _ask(predicate, far) != at_start:
            return near, far
        if far == limit:
            break
        near, offset = far, 2 * offset
    raise BisectError(f"cannot bisect: the test is {at_start} from {start:.6g} to {limit:.6g}")


def search(predicate, start, limit, first_step, finest):
    """Threshold of predicate between start and limit, from a walk and then a bisection.

    Returns the level of the final bracket at which predicate is True, within
    finest of the threshold.
    """
    near, far = bracket(predicate, start, limit, first_step)
    low, high = min(near, far), max(near, far)
    return bisect(predicate, low, high, steps_for(low, high, finest))
