#--------------------------------------------------------------------------------------------------
# test_worst.py: worst-value search in any order, NaN refused
#--------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.common import MeasureError, worst, wrap_deg


@pytest.mark.parametrize("values", [[0.1, 0.7, 0.3], [0.3, 0.7, 0.1], [0.7, 0.3, 0.1],
                                    [0.1, 0.3, 0.7]])
def test_max_and_min_in_any_order(values):
    v, n = worst(values, "max")
    assert v == 0.7 and values[n] == 0.7
    v, n = worst(values, "min")
    assert v == 0.1 and values[n] == 0.1


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, 1.0, -3.0], [-3.0, 2.0, 1.0]])
def test_absmax_keeps_the_sign(values):
    v, n = worst(values, "absmax")
    assert v == -3.0 and values[n] == -3.0


def test_reversed_arrays_agree():
    x = np.random.default_rng(7).normal(size=256)
    for mode in ("max", "min", "absmax"):
        v1, n1 = worst(x, mode)
        v2, n2 = worst(x[::-1], mode)
        assert v1 == v2 and n2 == len(x) - 1 - n1


def test_a_tie_keeps_the_first_index():
    assert worst([1.0, 2.0, 2.0], "max") == (2.0, 1)
    assert worst([2.0, -2.0], "absmax") == (2.0, 0)


@pytest.mark.parametrize("values", [[math.nan, 1.0, 2.0], [1.0, 2.0, math.nan],
                                    [1.0, math.nan, 2.0], [math.inf, 1.0], [1.0, -math.inf]])
@pytest.mark.parametrize("mode", ["max", "min", "absmax"])
def test_non_finite_is_refused_first_or_last(values, mode):
    with pytest.raises(MeasureError, match="not finite"):
        worst(values, mode)


def test_empty_is_refused():
    with pytest.raises(MeasureError, match="no values"):
        worst([], "max")


def test_wrap_is_half_open():
    a = np.array([-180.0, 180.0, 540.0, -540.0, 179.9, -179.9, 359.9, 0.0, -1e-300])
    w = wrap_deg(a)
    assert list(w[:4]) == [180.0, 180.0, 180.0, 180.0]
    assert np.allclose(w[4:], [179.9, -179.9, -0.1, 0.0, 0.0])
    assert np.all((w > -180) & (w <= 180))
