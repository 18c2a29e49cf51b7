"""Worst of a set of figures."""

import math

from meas import MeasError


def _checked(values):
    if not values:
        raise MeasError("no figures to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasError(f"figure {name} is {value!r}, not a finite number")
    return values


def worst(values):
    """Name and value of the figure farthest from zero, either sign."""
    name = max(_checked(values), key=lambda key: abs(values[key]))
    return name, values[name]


def lowest(values):
    """Name and value of the smallest figure."""
    name = min(_checked(values), key=lambda key: values[key])
    return name, values[name]
