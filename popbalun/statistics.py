import numpy as np

from .checks import MeasurementError, finite_array, finite_number


def yield_fraction(gains_db, imbalances_db, minimum_gain_db, maximum_imbalance_db):
    """Share of samples whose gain is at least the minimum and whose imbalance is at most the maximum."""
    gains_db = finite_array(gains_db, "gains")
    imbalances_db = finite_array(imbalances_db, "imbalances")
    minimum_gain_db = finite_number(minimum_gain_db, "minimum gain")
    maximum_imbalance_db = finite_number(maximum_imbalance_db, "maximum imbalance")
    if gains_db.ndim != 1 or gains_db.shape != imbalances_db.shape:
        raise MeasurementError(f"gains and imbalances differ in shape: {gains_db.shape} and {imbalances_db.shape}")
    if np.any(imbalances_db < 0):
        raise MeasurementError("an imbalance is negative")

    passing = (gains_db >= minimum_gain_db) & (imbalances_db <= maximum_imbalance_db)
    return float(np.mean(passing))


def worst(values, *, larger_is_worse):
    if not isinstance(larger_is_worse, bool):
        raise MeasurementError("larger_is_worse must be True or False")
    values = finite_array(values, "values")
    return float(np.max(values) if larger_is_worse else np.min(values))
