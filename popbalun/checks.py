import math

import numpy as np


class MeasurementError(ValueError):
    """A measurement input is missing, empty or malformed."""


def finite_array(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return array


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is {number}")
    return number


def positive_number(value, name):
    number = finite_number(value, name)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def positive_array(values, name):
    array = finite_array(values, name)
    if np.any(array <= 0):
        raise MeasurementError(f"{name} must be positive everywhere")
    return array
