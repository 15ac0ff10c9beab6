import math

import numpy as np
import pytest

from sram256.bisect import BisectError, bisect, bracket, resolution, search, steps_for


def test_resolution():
    assert resolution(0.0, 1.08, 8) == pytest.approx(1.08 / 256)


def test_flips_above_threshold():
    threshold = 0.517
    level = bisect(lambda v: v >= threshold, 0.0, 1.08, 8)
    assert threshold <= level <= threshold + resolution(0.0, 1.08, 8)


def test_flips_below_threshold():
    threshold = 0.283
    level = bisect(lambda v: v <= threshold, 0.0, 1.08, 8)
    assert threshold - resolution(0.0, 1.08, 8) <= level <= threshold


def test_threshold_near_either_end():
    step = resolution(0.0, 1.0, 10)
    assert bisect(lambda v: v > 0.002, 0.0, 1.0, 10) == pytest.approx(0.002, abs=step)
    assert bisect(lambda v: v < 0.998, 0.0, 1.0, 10) == pytest.approx(0.998, abs=step)


def test_steps_set_the_count_and_the_resolution():
    levels = []

    def predicate(v):
        levels.append(v)
        return v > 0.3

    level = bisect(predicate, 0.0, 1.0, 6)
    assert len(levels) == 2 + 6
    assert 0.3 < level <= 0.3 + 1 / 64


def test_numpy_bool_is_an_answer():
    assert bisect(lambda v: np.float64(v) > 0.5, 0.0, 1.0, 4) == pytest.approx(0.5625)


def test_no_sign_change():
    with pytest.raises(BisectError, match="cannot bisect"):
        bisect(lambda v: True, 0.0, 1.0, 8)
    with pytest.raises(BisectError, match="cannot bisect"):
        bisect(lambda v: False, 0.0, 1.0, 8)


def test_predicate_that_raises():
    def predicate(v):
        if v > 0.4:
            raise OSError("no waveform")
        return False

    with pytest.raises(BisectError, match="no waveform"):
        bisect(predicate, 0.0, 1.0, 8)


@pytest.mark.parametrize("garbage", [None, 1, 0.0, "yes", math.nan, [True]])
def test_predicate_that_returns_garbage(garbage):
    with pytest.raises(BisectError, match="not True or False"):
        bisect(lambda v: garbage if v > 0.5 else False, 0.0, 1.0, 8)


@pytest.mark.parametrize("low, high, steps", [
    (1.0, 0.0, 8), (0.5, 0.5, 8), (0.0, math.nan, 8), (0.0, 1.0, 0), (0.0, 1.0, 2.5),
])
def test_bad_bracket_or_steps(low, high, steps):
    with pytest.raises(BisectError):
        bisect(lambda v: v > 0.3, low, high, steps)


# steps for a resolution

def test_steps_for_a_finest_bracket():
    assert steps_for(0.0, 0.032, 0.002) == 4
    assert steps_for(0.0, 0.27, 1.08 / 128) == 5
    assert steps_for(0.0, 0.064, 0.002) == 5
    assert steps_for(0.0, 0.033, 0.002) == 5
    assert steps_for(0.0, 0.001, 0.002) == 1


@pytest.mark.parametrize("low, high, finest", [
    (0.0, 1.0, 0.0), (0.0, 1.0, -0.1), (0.0, 1.0, math.nan), (1.0, 0.0, 0.1), (0.0, math.inf, 0.1),
])
def test_steps_for_bad_input(low, high, finest):
    with pytest.raises(BisectError):
        steps_for(low, high, finest)


# walk to a bracket

def recorded(predicate):
    levels = []

    def wrapper(v):
        levels.append(v)
        return predicate(v)

    return wrapper, levels


def test_walk_down_doubles_its_steps():
    predicate, levels = recorded(lambda v: v >= 0.64)
    assert bracket(predicate, 1.08, 0.0, 0.27) == pytest.approx((0.81, 0.54))
    assert levels == pytest.approx([1.08, 0.81, 0.54])

    predicate, levels = recorded(lambda v: v >= 1.035)
    assert bracket(predicate, 1.08, 0.0, 0.032) == pytest.approx((1.048, 1.016))
    predicate, levels = recorded(lambda v: v >= 0.95)
    assert bracket(predicate, 1.08, 0.0, 0.032) == pytest.approx((0.952, 0.824))
    assert levels == pytest.approx([1.08, 1.048, 1.016, 0.952, 0.824])


def test_walk_up_stops_at_its_limit():
    predicate, levels = recorded(lambda v: v >= 1.37)
    assert bracket(predicate, 1.08, 1.38, 0.032) == pytest.approx((1.336, 1.38))
    assert levels == pytest.approx([1.08, 1.112, 1.144, 1.208, 1.336, 1.38])


def test_walk_from_a_false_start():
    assert bracket(lambda v: v <= 0.283, 0.0, 1.08, 0.27) == pytest.approx((0.27, 0.54))
    assert bracket(lambda v: v > 0.1, 0.0, 1.0, 0.25) == pytest.approx((0.0, 0.25))


def test_walk_without_a_change():
    with pytest.raises(BisectError, match="cannot bisect"):
        bracket(lambda v: True, 1.08, 0.0, 0.032)
    with pytest.raises(BisectError, match="cannot bisect"):
        bracket(lambda v: False, 1.08, 1.38, 0.032)


@pytest.mark.parametrize("start, limit, step", [
    (1.0, 1.0, 0.1), (0.0, math.nan, 0.1), (0.0, 1.0, 0.0), (0.0, 1.0, -0.1), (0.0, 1.0, math.inf),
])
def test_walk_bad_input(start, limit, step):
    with pytest.raises(BisectError):
        bracket(lambda v: v > 0.5, start, limit, step)


def test_walk_needs_true_or_false():
    with pytest.raises(BisectError, match="not True or False"):
        bracket(lambda v: None, 1.0, 0.0, 0.1)


# walk and bisection

def test_search_down_to_a_threshold():
    finest = 1.08 / 128
    level = search(lambda v: v >= 0.64, 1.08, 0.0, 0.27, finest)
    assert 0.64 <= level <= 0.64 + finest


def test_search_up_to_a_threshold():
    finest = 1.08 / 128
    level = search(lambda v: v <= 0.283, 0.0, 1.08, 0.27, finest)
    assert 0.283 - finest <= level <= 0.283


def test_search_takes_few_tests_near_its_start():
    predicate, levels = recorded(lambda v: v >= 1.035)
    level = search(predicate, 1.08, 0.0, 0.032, 0.002)
    assert 1.035 <= level <= 1.037
    assert len(set(levels)) == 7


def test_search_into_a_boost():
    level = search(lambda v: v >= 1.15, 1.08, 1.38, 0.032, 0.002)
    assert 1.15 <= level <= 1.152
