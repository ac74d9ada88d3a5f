"""The shared figure check: what it takes, what it refuses, and which error it raises"""

import math

import numpy as np
import pytest

from rowlock import checks


class Refused(ValueError):
    pass


def test_a_number_comes_back_as_float():
    assert checks.number("gain", np.float64(2.5), Refused) == 2.5
    assert checks.number("gain", "2.5", Refused) == 2.5


@pytest.mark.parametrize("value, words", [(None, "missing"), (True, "missing"), (np.bool_(False), "missing"),
                                          ("fast", "not a number"), ([1.0], "not a number"),
                                          (math.nan, "not finite"), (-math.inf, "not finite")])
def test_missing_garbled_or_infinite_is_refused_with_the_callers_error(value, words):
    with pytest.raises(Refused, match=words):
        checks.number("gain", value, Refused)


def test_text_is_refused_where_the_caller_takes_no_text():
    with pytest.raises(Refused, match="text"):
        checks.number("gain", "2.5", Refused, text=False)
    with pytest.raises(Refused, match="text"):
        checks.number("gain", b"2.5", Refused, text=False)


def test_positive_refuses_zero_and_below_and_takes_a_small_value():
    assert checks.number("lsb", 1e-6, Refused, positive=True) == 1e-6
    for value in (0.0, -1e-6):
        with pytest.raises(Refused, match="positive"):
            checks.number("lsb", value, Refused, positive=True)
