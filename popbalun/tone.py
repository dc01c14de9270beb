import math

import numpy as np

from .checks import MeasurementError, finite_array, finite_number, positive_number

POINTS_PER_PERIOD = 256


def resampled_periods(time, signal, frequency, start, stop):
    """The record on a uniform grid over the whole periods of frequency (Hz) that end at stop (s), and its phase."""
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
    return np.interp(grid, time, signal), phase


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the tone at frequency (Hz) over the whole periods that end at stop (s)."""
    samples, phase = resampled_periods(time, signal, frequency, start, stop)
    return float(2 / samples.size * abs(np.sum(samples * np.exp(-1j * phase))))


def tone_average(time, signal, frequency, start, stop):
    """Mean of the signal over the whole periods of the tone at frequency (Hz) that end at stop (s)."""
    samples, _ = resampled_periods(time, signal, frequency, start, stop)
    return float(np.mean(samples))


def drift_percent(time, signal, frequency, stop, span, periods):
    """Change of the signal's mean over span (s) up to stop (s), in percent of the later mean. Each mean is
    taken over the given number of the tone's periods, so the tone itself drops out."""
    span = positive_number(span, "span")
    window = periods / positive_number(frequency, "frequency")
    late = tone_average(time, signal, frequency, stop - window, stop)
    early = tone_average(time, signal, frequency, stop - span - window, stop - span)
    if late == 0:
        raise MeasurementError("the later mean is zero")
    return 100 * (late - early) / abs(late)


def imbalance_db(amplitude_p, amplitude_n):
    amplitude_p = positive_number(amplitude_p, "outp amplitude")
    amplitude_n = positive_number(amplitude_n, "outn amplitude")
    return abs(20 * (math.log10(amplitude_p) - math.log10(amplitude_n)))
