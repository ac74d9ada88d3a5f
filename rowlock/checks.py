"""The one check of a figure that a bench or the model takes in: present, a number, finite"""

import math

import numpy as np


def number(name, value, error, text=True, positive=False):
    """value as a finite float, or error(message) saying what is wrong with it

    text: whether a string that reads as a number is taken (log fields are text; model inputs are not)
    positive: whether zero and below are refused
    """
    if value is None or isinstance(value, (bool, np.bool_)):
        raise error(f"{name} is missing")
    if not text and isinstance(value, (str, bytes)):
        raise error(f"{name} is text, not a number: {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise error(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise error(f"{name} is not finite: {result}")
    if positive and result <= 0:
        raise error(f"{name} must be positive, got {result}")
    return result
