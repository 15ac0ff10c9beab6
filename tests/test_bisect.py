import math

import numpy as np
import pytest

from sram256.bisect import BisectError, bisect, resolution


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
