import math

import numpy as np

from .checks import MeasurementError, finite_array, finite_number, positive_number

POINTS_PER_PERIOD = 256


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the tone at frequency (Hz) over the whole periods that end at stop (s)."""
    time = finite_array(time, "time")
    signal = finite_array(signal, "signal")
    frequency = positive_number(frequency, "frequency")
    start = finite_number(start, "window start")
    stop = finite_number(stop, "window stop")
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record "
                               f"{time[0]:g} to {time[-1]:g} s")

    # Whole periods that end at the window's stop
    period = 1 / frequency
    periods = math.floor((stop - start) / period * (1 + 1e-9))
    if periods < 1:
        raise MeasurementError(f"window of {stop - start:g} s holds no whole period of {frequency:g} Hz")

    # ngspice steps are not uniform, so the record is resampled on a uniform grid first
    points = periods * POINTS_PER_PERIOD
    phase = 2 * np.pi * np.arange(points) / POINTS_PER_PERIOD
    grid = stop - periods * period + phase / (2 * np.pi * frequency)
    samples = np.interp(grid, time, signal)
    return float(2 / points * abs(np.sum(samples * np.exp(-1j * phase))))


def imbalance_db(amplitude_p, amplitude_n):
    amplitude_p = positive_number(amplitude_p, "outp amplitude")
    amplitude_n = positive_number(amplitude_n, "outn amplitude")
    return abs(20 * (math.log10(amplitude_p) - math.log10(amplitude_n)))
