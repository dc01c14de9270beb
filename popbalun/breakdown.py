import fnmatch
import re

from .checks import MeasurementError, finite_number, positive_number
from .noise import REFERENCE_TEMPERATURE, kelvin

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
SUFFIXES = ("_thermal", "_1overf")


def noise_contributions(text):
    """Each noise source's output density (V^2/Hz) from ngspice's 'print all' of a one-point noise1 plot.

    A MOSFET counts once with its total, a kit resistor once with its head and body together, and any
    other element once."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1).startswith("onoise"):
            values[match.group(1)] = finite_number(match.group(2), match.group(1))
    if "onoise_spectrum" not in values:
        raise MeasurementError("no onoise_spectrum in the noise print")

    contributions = {}
    for name, value in values.items():
        if name == "onoise_spectrum":
            continue
        if name.startswith("onoise.m."):
            # m.<path>.<model>[.<source>]: only the model's total counts
            path, _, model = name[len("onoise.m."):].rpartition(".")
            if not model.startswith("msky130"):
                continue
        elif name.startswith("onoise_"):
            path = name[len("onoise_"):]
            if path.endswith(SUFFIXES):
                continue
            if path.startswith("r.x"):
                path = path[len("r."):].rpartition(".")[0]
        else:
            raise MeasurementError(f"unrecognised noise entry '{name}'")
        contributions[path] = contributions.get(path, 0.0) + value ** 2

    listed = sum(contributions.values())
    total = values["onoise_spectrum"] ** 2
    if abs(listed - total) > 1e-3 * total:
        raise MeasurementError(f"the contributions add up to {listed:.4g} V^2/Hz, not the total {total:.4g}")
    return contributions


def noise_terms(contributions, source, temperature, groups):
    """Noise-factor terms for a 290 K source: each group's output noise over the source's own, which ngspice
    computed at the circuit temperature (K). groups maps a name to shell patterns of source paths; a path
    falls in the first group that matches, or in 'other'."""
    temperature = kelvin(temperature)
    if source not in contributions:
        raise MeasurementError(f"no noise from the source '{source}'")
    reference = positive_number(contributions[source], "source noise") * REFERENCE_TEMPERATURE / temperature

    terms = {name: 0.0 for name in groups}
    terms["other"] = 0.0
    for path, value in contributions.items():
        if path == source:
            continue
        group = next((name for name, patterns in groups.items()
                      if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns)), "other")
        terms[group] += value / reference
    return terms


def transfer_ratio(plot, numerator, denominator, frequency):
    """Complex ratio of two vectors of an AC plot at one frequency (Hz)."""
    top = complex(plot.value_at(numerator, frequency))
    bottom = complex(plot.value_at(denominator, frequency))
    if bottom == 0:
        raise MeasurementError(f"{denominator} is zero at {frequency:g} Hz")
    return top / bottom


def cancelling_gain(reached_gain, ratio):
    """CS path gain that would cancel the CG device's noise: the reached gain over |rho|."""
    magnitude = positive_number(abs(complex(ratio)), "noise ratio magnitude")
    return positive_number(reached_gain, "reached gain") / magnitude
