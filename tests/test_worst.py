import math

import pytest

from nepta.worst import WorstError, pick


def test_lowest_in_both_orders():
    assert pick({"x_lo_0": 61.5, "y_hi_15": 48.25}) == ("y_hi_15", 48.25)
    assert pick({"y_hi_15": 48.25, "x_lo_0": 61.5}) == ("y_hi_15", 48.25)


def test_highest_in_both_orders():
    assert pick({"lo": 1.5, "hi": 3.0}, lowest=False) == ("hi", 3.0)
    assert pick({"hi": 3.0, "lo": 1.5}, lowest=False) == ("hi", 3.0)


def test_negative_figures_keep_their_sign():
    assert pick({"a": -2.0, "b": 2.0}) == ("a", -2.0)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": math.nan}, {"a": "61.5"}, {"a": None}, {"a": True}])
def test_missing_or_garbled_fails(figures):
    with pytest.raises(WorstError):
        pick(figures)
