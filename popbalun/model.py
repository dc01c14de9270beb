import math
from dataclasses import dataclass, fields

from .checks import MeasurementError, finite_number, positive_number
from .noise import BOLTZMANN, REFERENCE_TEMPERATURE, kelvin

SOURCE_RESISTANCE = 50.0  # ohm

# Gains and resistances must be positive; noise, gmb and output conductance may be zero
POSITIVE = {"gm1", "gm2", "alpha", "r1", "r2", "buffer_p_gain", "buffer_n_gain"}


@dataclass(frozen=True)
class Parameters:
    gm1: float  # S, CG device
    gmb1: float  # S
    gds1: float  # S
    gamma1: float  # drain current noise over 4kT*gm1
    gm2: float  # S, CS device
    gds2: float  # S
    gamma2: float
    alpha: float  # coupling divider at M2's gate
    r1: float  # ohm, CG load
    r2: float  # ohm, CS load
    load1_noise: float  # A^2/Hz, short-circuit noise current of each load
    load2_noise: float
    sink_noise: float  # A^2/Hz, sink into rfin
    sink_conductance: float  # S
    rb_noise: float  # A^2/Hz, Rb into M2's gate
    buffer_p_noise: float  # V^2/Hz at the buffer's output, input held
    buffer_n_noise: float
    buffer_p_gain: float  # V/V
    buffer_n_gain: float
    temperature: float  # K, the circuit's

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "temperature":
                kelvin(value)
            elif field.name in POSITIVE:
                positive_number(value, field.name)
            elif finite_number(value, field.name) < 0:
                raise MeasurementError(f"{field.name} must not be negative, got {value}")
        if self.alpha > 1.05:
            raise MeasurementError(f"alpha of {self.alpha} is no capacitive divider")

    @classmethod
    def from_figures(cls, figures):
        """Parameters from a mapping of name to number, as the block runs print them."""
        missing = [field.name for field in fields(cls) if field.name not in figures]
        if missing:
            raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
        return cls(**{field.name: finite_number(figures[field.name], field.name) for field in fields(cls)})


@dataclass(frozen=True)
class Gains:
    cg: float  # V/V, rfin to xcg
    cs: float  # V/V, rfin to xcs, inverting
    input_conductance: float  # S, everything at rfin but the source
    source_transfer: float  # V/V, source's open-circuit voltage to the differential core output


def gains(p):
    cg = (p.gm1 + p.gmb1 + p.gds1) / (1 / p.r1 + p.gds1)
    cs = p.alpha * p.gm2 / (1 / p.r2 + p.gds2)
    outside = 1 / SOURCE_RESISTANCE + p.sink_conductance
    conductance = outside + cg / p.r1
    return Gains(cg, cs, conductance - 1 / SOURCE_RESISTANCE,
                 (cg + cs) / (conductance * SOURCE_RESISTANCE))


def noise_terms(p):
    """Noise-factor terms at the differential output for a 290 K source."""
    g = gains(p)
    four_kt = 4 * BOLTZMANN * p.temperature
    source = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE * g.source_transfer ** 2
    outside = 1 / SOURCE_RESISTANCE + p.sink_conductance
    total = outside + g.cg / p.r1
    gmt1 = p.gm1 + p.gmb1
    drain_ratio = 1 + p.r1 * p.gds1  # CG channel current splits between ro1 and R1

    # CG channel noise reaches xcg and, through rfin, xcs in the same phase
    def cg_transfer(cs_gain):
        return (cs_gain - p.r1 * outside) / (drain_ratio * total)

    cg_noise = four_kt * p.gamma1 * p.gm1
    cg_balanced = cg_noise * cg_transfer(g.cg) ** 2 / source
    cg_actual = cg_noise * cg_transfer(g.cs) ** 2 / source

    # CS channel and CS load into R2 || ro2
    r2_effective = 1 / (1 / p.r2 + p.gds2)
    cs_device = four_kt * p.gamma2 * p.gm2 * r2_effective ** 2 / source
    load2 = p.load2_noise * r2_effective ** 2 / source

    # CG load into xcg, a little of it through rfin to xcs
    source_share = p.gds1 / (outside + gmt1 + p.gds1)
    r1_effective = 1 / (1 / p.r1 + outside * source_share)
    load1 = p.load1_noise * (r1_effective * (1 + g.cs * source_share)) ** 2 / source

    # currents at rfin and at M2's gate act as the source's own
    reference_current = 4 * BOLTZMANN * REFERENCE_TEMPERATURE / SOURCE_RESISTANCE
    sink = p.sink_noise / reference_current
    rb = p.rb_noise / reference_current

    # FRIIS
    # each buffer's noise is referred back through its own gain to the core's output
    buffers = (p.buffer_p_noise / p.buffer_p_gain ** 2 + p.buffer_n_noise / p.buffer_n_gain ** 2) / source

    return {
        "cs_device": cs_device,
        "cg_device": cg_balanced,
        "residual": cg_actual - cg_balanced,
        "sink": sink,
        "loads": load1 + load2,
        "rb": rb,
        "buffers": buffers,
    }


def noise_factor(p):
    return 1 + sum(noise_terms(p).values())


def noise_figure_db(p):
    return 10 * math.log10(noise_factor(p))


def cs_term_classic(p):
    """gamma/(alpha^2*gm2*Rs) at the circuit's temperature, the CS term at balance and match."""
    return p.gamma2 / (p.alpha ** 2 * p.gm2 * SOURCE_RESISTANCE) * p.temperature / REFERENCE_TEMPERATURE


def imbalance_db(p):
    """Path-gain mismatch, CS over CG, in dB."""
    g = gains(p)
    return 20 * math.log10(g.cs / g.cg)
