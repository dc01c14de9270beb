import numpy as np
import skrf

from .checks import MeasurementError, finite_array, finite_number, positive_number


def s11(source_voltage, port_voltage):
    """Complex S11 of a port fed through a source resistance equal to the reference impedance."""
    source_voltage = finite_array(source_voltage, "source voltage", complex)
    port_voltage = finite_array(port_voltage, "port voltage", complex)
    if source_voltage.shape != port_voltage.shape:
        raise MeasurementError(f"source and port voltages differ in shape: "
                               f"{source_voltage.shape} and {port_voltage.shape}")
    if np.any(source_voltage == 0):
        raise MeasurementError("source voltage is zero")
    return 2 * port_voltage / source_voltage - 1


def s11_db(source_voltage, port_voltage):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(s11(source_voltage, port_voltage)))


def worst_s11_db(frequency, source_voltage, port_voltage, low, high):
    """Largest S11 (dB) from low to high (Hz), both edges included."""
    frequency = finite_array(frequency, "frequency")
    low = finite_number(low, "band low edge")
    high = finite_number(high, "band high edge")
    if not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise MeasurementError(f"no frequency point from {low:g} to {high:g} Hz")
    reflection_db = s11_db(source_voltage, port_voltage)
    if reflection_db.shape != frequency.shape:
        raise MeasurementError(f"frequency has shape {frequency.shape}, the voltages {reflection_db.shape}")
    return float(np.max(reflection_db[band]))


# STABILITY

def two_port_array(s):
    s = finite_array(s, "S-parameters", complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters must be 2x2 at each frequency, got shape {s.shape}")
    return s


def mu(s):
    """Edwards-Sinsky mu at each frequency from S-parameters shaped (frequencies, 2, 2)."""
    s = two_port_array(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(s):
    return float(np.min(mu(s)))


# MIXED MODE

def differential_two_port(frequency, s, reference_impedance=50.0):
    """Two-port with a differential output from a three-port (input, outp, outn) shaped (frequencies, 3, 3)."""
    frequency = finite_array(frequency, "frequency")
    s = finite_array(s, "S-parameters", complex)
    reference_impedance = positive_number(reference_impedance, "reference impedance")
    if s.shape != (frequency.size, 3, 3):
        raise MeasurementError(f"three-port S-parameters must have shape ({frequency.size}, 3, 3), got {s.shape}")

    # Port 1 is the input, ports 2 and 3 are outp and outn. se2gmm pairs the
    # first two ports and leaves the last one single-ended.
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=reference_impedance)
    network.renumber([0, 1, 2], [2, 0, 1])
    network.se2gmm(p=1)
    network.renumber([0, 1, 2], [1, 2, 0])
    return network.s[:, :2, :2]
