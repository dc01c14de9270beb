import numpy as np

from .checks import MeasurementError, finite_array, positive_array


def complex_array(values, name):
    return finite_array(values, name, dtype=complex)


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections at one node of the loop.

    The probe is a voltage source from the driving side to the loaded side (its plus terminal on the
    loaded side) and a current source into the loaded side. Each run is (v, i): the loaded side's
    voltage and the current through the voltage source from its plus terminal, with the voltage source
    at 1 in the first run and the current source at 1 in the second."""
    v1, i1 = (complex_array(values, f"voltage run {name}") for values, name in zip(voltage_run, "vi"))
    v2, i2 = (complex_array(values, f"current run {name}") for values, name in zip(current_run, "vi"))
    if not v1.shape == i1.shape == v2.shape == i2.shape or v1.ndim != 1:
        raise MeasurementError("the four probe vectors differ in shape")

    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(inner == 0):
        raise MeasurementError("the probe vectors give no loop gain")
    outer = 1 - 1 / inner
    if np.any(outer == 0):
        raise MeasurementError("the probe vectors give an infinite loop gain")
    return -1 / outer


def phase_margin(frequency, gain):
    """Least phase margin (degrees) over the crossings of unity gain, and the frequency (Hz) of that crossing.

    The phase is unwrapped from the lowest frequency, where the loop gain must be above one and positive."""
    frequency = positive_array(frequency, "frequency")
    gain = complex_array(gain, "loop gain")
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise MeasurementError("frequency and loop gain differ in shape")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise with at least two points")
    if np.any(gain == 0):
        raise MeasurementError("the loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise MeasurementError(f"the loop gain is {magnitude_db[0]:.2f} dB at the lowest frequency, not above one")
    if gain[0].real <= 0:
        raise MeasurementError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
    phase = np.degrees(np.unwrap(np.angle(gain)))

    crossings = np.flatnonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))
    if crossings.size == 0:
        raise MeasurementError("the loop gain never falls to one")

    margins = []
    for index in crossings:
        log_frequency = np.log10(frequency[index:index + 2])
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        crossing = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180 + crossing_phase, crossing))
    return min(margins)
