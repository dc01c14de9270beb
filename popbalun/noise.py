import math

from .checks import MeasurementError, finite_number, positive_number
from .raw import read_plot

BOLTZMANN = 1.380649e-23  # J/K
REFERENCE_TEMPERATURE = 290.0  # K
NOISE_PLOT = "Noise Spectral Density Curves"


def noise_factor(output_noise, gain, source_resistance, temperature):
    """Noise factor for a 290 K source from the output density (V/sqrt(Hz)), |Vout/Vsource| (V/V),
    the source resistance (ohm) and the circuit temperature (K) at which the source resistor sat."""
    output_noise = positive_number(output_noise, "output noise density")
    gain = positive_number(gain, "gain")
    source_resistance = positive_number(source_resistance, "source resistance")
    temperature = kelvin(temperature)

    output_power = output_noise ** 2
    source_power = 4 * BOLTZMANN * temperature * source_resistance * gain ** 2
    reference_power = source_power * REFERENCE_TEMPERATURE / temperature
    if output_power < source_power * (1 - 1e-9):
        raise MeasurementError(f"output noise {output_power:.4g} V^2/Hz is below the source's own "
                               f"{source_power:.4g} V^2/Hz, so gain or source resistance is wrong")
    return (output_power - source_power + reference_power) / reference_power


def noise_figure_db(output_noise, gain, source_resistance, temperature):
    return 10 * math.log10(noise_factor(output_noise, gain, source_resistance, temperature))


def noise_figure_from_spectra(output_noise, input_noise, source_resistance, temperature):
    """Noise figure (dB) from ngspice's onoise and inoise densities (V/sqrt(Hz)) at one frequency."""
    gain = positive_number(output_noise, "output noise density") / positive_number(input_noise, "input noise density")
    return noise_figure_db(output_noise, gain, source_resistance, temperature)


def noise_figure_from_raw(path, frequency, source_resistance, temperature):
    """Noise figure (dB) at a frequency (Hz) that the .noise sweep in the raw file contains."""
    plot = read_plot(path, NOISE_PLOT)
    output_noise = plot.value_at("onoise_spectrum", frequency)
    input_noise = plot.value_at("inoise_spectrum", frequency)

    # ngspice writes squared densities under 'set sqrnoise' and says so in the plot name
    if "^2" in plot.name:
        output_noise = math.sqrt(positive_number(output_noise, "output noise density"))
        input_noise = math.sqrt(positive_number(input_noise, "input noise density"))
    return noise_figure_from_spectra(output_noise, input_noise, source_resistance, temperature)


def kelvin(temperature):
    # Reject Celsius figures, which would pass silently as a very cold source.
    temperature = finite_number(temperature, "temperature")
    if not 100 <= temperature <= 1000:
        raise MeasurementError(f"temperature {temperature} is not in kelvin")
    return temperature
