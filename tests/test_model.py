import dataclasses
import math
from pathlib import Path

import pytest

from popbalun import MeasurementError
from popbalun.block_runs import device_lines
from popbalun.model import (BOLTZMANN, SOURCE_RESISTANCE, Parameters, cs_term_classic, gains, imbalance_db,
                            noise_factor, noise_terms)
from popbalun.ngspice import echoed

T0 = 290.0
KT0 = 4 * BOLTZMANN * T0


def balanced(**changes):
    """Ideal CG match (gm1 + gmb1 = 1/Rs, no ro) and a CS path of exactly the same gain."""
    values = dict(
        gm1=0.018, gmb1=0.002, gds1=0.0, gamma1=1.5,
        gm2=0.02 / 0.95, gds2=0.0, gamma2=1.4, alpha=0.95,
        r1=500.0, r2=500.0, load1_noise=KT0 / 500, load2_noise=KT0 / 500,
        sink_noise=0.2 * KT0 / SOURCE_RESISTANCE, sink_conductance=0.0, rb_noise=0.05 * KT0 / SOURCE_RESISTANCE,
        buffer_p_noise=4e-18, buffer_n_noise=4e-18, buffer_p_gain=0.8, buffer_n_gain=0.8,
        temperature=T0,
    )
    values.update(changes)
    return Parameters(**values)


def test_balanced_gains_are_equal_and_input_is_matched():
    g = gains(balanced())
    assert g.cg == pytest.approx(10.0)
    assert g.cs == pytest.approx(10.0)
    assert g.input_conductance == pytest.approx(1 / SOURCE_RESISTANCE)
    assert g.source_transfer == pytest.approx(10.0)
    assert imbalance_db(balanced()) == pytest.approx(0, abs=1e-12)


def test_noiseless_cs_at_balance_leaves_sink_loads_rb_and_buffers():
    p = balanced(gamma2=0.0)
    terms = noise_terms(p)
    assert terms["cs_device"] == 0
    assert terms["cg_device"] == pytest.approx(0, abs=1e-15)
    assert terms["residual"] == pytest.approx(0, abs=1e-15)

    # both loads 2*Rs/R1, sink and Rb as given, buffers 2 * 4e-18/0.8^2 over 4kT0*Rs*A^2
    buffers = 2 * 4e-18 / 0.64 / (KT0 * SOURCE_RESISTANCE * 100)
    assert terms["loads"] == pytest.approx(2 * SOURCE_RESISTANCE / 500)
    assert terms["sink"] == pytest.approx(0.2)
    assert terms["rb"] == pytest.approx(0.05)
    assert terms["buffers"] == pytest.approx(buffers)
    assert noise_factor(p) == pytest.approx(1 + 0.2 + 0.2 + 0.05 + buffers)


def test_cs_term_at_balance_is_gamma_over_alpha_squared_gm_rs():
    p = balanced()
    assert noise_terms(p)["cs_device"] == pytest.approx(1.4 / (0.95 ** 2 * (0.02 / 0.95) * 50))
    assert cs_term_classic(p) == pytest.approx(noise_terms(p)["cs_device"])


def test_one_db_path_mismatch_gives_the_known_residual():
    # ((r - 1)/(r + 1))^2 * gamma1 * gm1 * Rs with r = 10^(1/20): 0.0033065 * 1.5 * 0.9
    for ratio_db, sign in [(1.0, 1), (-1.0, -1)]:
        p = balanced(gm2=0.02 / 0.95 * 10 ** (ratio_db / 20))
        assert imbalance_db(p) == pytest.approx(ratio_db)
        assert noise_terms(p)["residual"] == pytest.approx(0.0044638, rel=1e-4)
        assert noise_terms(p)["cg_device"] == pytest.approx(0, abs=1e-15)


def test_more_cs_gain_cancels_more_when_ro1_leaves_cg_noise():
    # with ro1 the CG noise cancels at a CS gain above balance, so a little more CS gain helps
    unbalanced = balanced(gds1=1 / 1500)
    g = gains(unbalanced)
    assert g.cg < 500 / SOURCE_RESISTANCE
    base = dataclasses.replace(unbalanced, gm2=g.cg / (0.95 * 500))
    assert imbalance_db(base) == pytest.approx(0, abs=1e-12)
    more = dataclasses.replace(base, gm2=base.gm2 * 1.05)
    less = dataclasses.replace(base, gm2=base.gm2 / 1.05)
    assert noise_terms(base)["cg_device"] > 0
    assert noise_terms(more)["residual"] < 0 < noise_terms(less)["residual"]


@pytest.mark.parametrize("name, factor, term, scale", [
    ("gamma2", 2.0, "cs_device", 2.0),
    ("sink_noise", 3.0, "sink", 3.0),
    ("rb_noise", 0.5, "rb", 0.5),
    ("buffer_p_noise", 2.0, "buffers", 1.5),
    ("buffer_p_gain", 2.0, "buffers", 0.625),
    ("gamma1", 2.0, "residual", 2.0),
])
def test_term_scales_as_its_equation(name, factor, term, scale):
    base = balanced(gm2=0.02 / 0.95 * 1.1)
    changed = dataclasses.replace(base, **{name: getattr(base, name) * factor})
    assert noise_terms(changed)[term] == pytest.approx(noise_terms(base)[term] * scale)
    others = {key: value for key, value in noise_terms(changed).items() if key != term}
    assert others == pytest.approx({key: value for key, value in noise_terms(base).items() if key != term})


def test_hot_devices_are_referred_to_a_290_k_source():
    cold, hot = balanced(), balanced(temperature=358.0)
    assert noise_terms(hot)["cs_device"] == pytest.approx(noise_terms(cold)["cs_device"] * 358 / 290)
    # the densities the block runs give are already hot, so the sink term does not move
    assert noise_terms(hot)["sink"] == pytest.approx(noise_terms(cold)["sink"])


def test_a_larger_load_lowers_its_term():
    small, large = balanced(), balanced(r1=1000.0, load1_noise=KT0 / 1000, r2=1000.0, load2_noise=KT0 / 1000,
                                        gm1=0.018, gm2=0.02 / 0.95)
    assert noise_terms(large)["loads"] == pytest.approx(noise_terms(small)["loads"] / 2)


def figures():
    return {field.name: getattr(balanced(), field.name) for field in dataclasses.fields(Parameters)}


def test_parameters_from_figures_round_trip():
    assert Parameters.from_figures(figures()) == balanced()


@pytest.mark.parametrize("name, value, message", [
    ("gamma2", None, "missing: gamma2"),
    ("gm1", "0.0x18", "not a number"),
    ("alpha", math.nan, "alpha is nan"),
    ("gm2", -0.01, "must be positive"),
    ("sink_noise", -1e-24, "must not be negative"),
    ("temperature", 27.0, "kelvin"),
    ("alpha", 1.5, "no capacitive divider"),
], ids=["missing", "garbled", "nan", "negative_gain", "negative_noise", "celsius", "alpha_above_one"])
def test_missing_or_garbled_parameter_fails(name, value, message):
    values = figures()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(MeasurementError, match=message):
        Parameters.from_figures(values)


def test_echoed_values_are_read_and_a_garbled_line_fails():
    log = "Note: chatter\nmodel_value gm1 1.8e-02\nmodel_value v_rfin 0.6\n"
    assert echoed(log, "model_value") == {"gm1": 0.018, "v_rfin": 0.6}
    for garbled in ["model_value gm1 1.8e-0x", "model_value gm1", "model_value gm1 nan",
                    "model_value gm1 1\nmodel_value gm1 2"]:
        with pytest.raises(MeasurementError):
            echoed(garbled, "model_value")


def test_block_runs_need_every_device_of_the_core(tmp_path):
    schematic = Path(__file__).resolve().parent.parent / "design" / "lna_core.spice"
    devices = device_lines(schematic)
    assert devices["xm2"].startswith("sky130_fd_pr__nfet_01v8 w=")
    assert devices["xrb"].startswith("sky130_fd_pr__res_high_po ")

    damaged = tmp_path / "lna_core.spice"
    damaged.write_text("\n".join(line for line in schematic.read_text().splitlines() if not line.startswith("xrb ")))
    with pytest.raises(MeasurementError, match="no xrb"):
        device_lines(damaged)
