import numpy as np
import pytest

from popbalun import MeasurementError, worst, yield_fraction


def test_yield_counts_both_limits():
    gains = np.full(30, 19.0)
    imbalances = np.full(30, 0.3)
    gains[3] = 13.9
    imbalances[7] = 0.85
    gains[11], imbalances[11] = 12.0, 1.2
    gains[20], imbalances[20] = 14.0, 0.8  # on both limits, which pass
    assert yield_fraction(gains, imbalances, 14, 0.8) == pytest.approx(27 / 30)


def test_yield_of_28_in_30_meets_the_row():
    gains = np.full(30, 19.0)
    imbalances = np.full(30, 0.3)
    imbalances[:2] = 1.0
    assert yield_fraction(gains, imbalances, 14, 0.8) >= 0.933
    imbalances[2] = 1.0
    assert yield_fraction(gains, imbalances, 14, 0.8) < 0.933


def test_malformed_samples_fail():
    with pytest.raises(MeasurementError, match="empty"):
        yield_fraction([], [], 14, 0.8)
    with pytest.raises(MeasurementError, match="NaN"):
        yield_fraction([19, np.nan], [0.3, 0.3], 14, 0.8)
    with pytest.raises(MeasurementError, match="shape"):
        yield_fraction([19, 19], [0.3], 14, 0.8)
    with pytest.raises(MeasurementError, match="negative"):
        yield_fraction([19, 19], [0.3, -0.3], 14, 0.8)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]], ids=["rising", "falling"])
def test_worst_picks_in_either_order(values):
    assert worst(values, larger_is_worse=True) == 3.0
    assert worst(values, larger_is_worse=False) == 1.0


def test_malformed_worst_inputs_fail():
    with pytest.raises(MeasurementError, match="empty"):
        worst([], larger_is_worse=True)
    with pytest.raises(MeasurementError, match="NaN"):
        worst([1.0, np.nan], larger_is_worse=True)
    with pytest.raises(MeasurementError, match="True or False"):
        worst([1.0, 2.0], larger_is_worse="max")
    with pytest.raises(TypeError):
        worst([1.0, 2.0])
