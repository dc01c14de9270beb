import numpy as np
import pytest

from popbalun import MeasurementError, differential_two_port, mu, mu_min, read_plot, s11, s11_db, worst_s11_db

SOURCE = 0.7 * np.exp(0.3j)


def port_voltage(load, source=SOURCE, source_resistance=50.0):
    return source * load / (load + source_resistance)


def port_voltage_for(reflection, source=SOURCE):
    return source * (1 + np.asarray(reflection)) / 2


# S11

@pytest.mark.parametrize("load, expected", [(150, 0.5), (50 / 3, -0.5), (50j, 1j), (50, 0)],
                         ids=["high", "low", "reactive", "matched"])
def test_s11_of_known_loads(load, expected):
    assert s11(SOURCE, port_voltage(load)) == pytest.approx(expected, abs=1e-12)


def test_s11_db_of_a_150_ohm_load():
    assert s11_db(SOURCE, port_voltage(150)) == pytest.approx(20 * np.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_s11_in_band_either_order(order):
    frequency = np.array([0.1e9, 0.3e9, 1.0e9, 1.5e9, 2.0e9])[::order]
    inside = np.array([-2.0, -12.0, -9.0, -15.0, -3.0])[::order]
    at_edge = np.array([-2.0, -12.0, -15.0, -9.0, -3.0])[::order]
    for s11_values, expected in [(inside, -9.0), (at_edge, -9.0)]:
        voltage = port_voltage_for(10 ** (s11_values / 20))
        assert worst_s11_db(frequency, np.full(5, SOURCE), voltage, 0.3e9, 1.5e9) == pytest.approx(expected)


def test_matched_pad_input_from_ngspice(ngspice, pad_deck):
    ac = read_plot(ngspice(pad_deck([".ac dec 10 1e8 1e10"])), "ac")
    reflection = s11(ac.vector("v(source)"), ac.vector("v(in)"))
    assert np.max(np.abs(reflection)) < 1e-6
    assert worst_s11_db(ac.scale, ac.vector("v(source)"), ac.vector("v(in)"), 0.3e9, 1.5e9) < -120


def test_malformed_s11_inputs_fail():
    frequency = np.array([0.3e9, 1.5e9])
    with pytest.raises(MeasurementError, match="empty"):
        worst_s11_db(frequency, [1, 1], [0.5, 0.5], 1.5e9, 0.3e9)
    with pytest.raises(MeasurementError, match="no frequency point"):
        worst_s11_db(frequency, [1, 1], [0.5, 0.5], 2e9, 3e9)
    with pytest.raises(MeasurementError, match="shape"):
        worst_s11_db(frequency, [1, 1, 1], [0.5, 0.5, 0.5], 0.3e9, 1.5e9)
    with pytest.raises(MeasurementError, match="zero"):
        s11([1, 0], [0.5, 0.5])
    with pytest.raises(MeasurementError, match="shape"):
        s11([1, 1], [0.5])
    with pytest.raises(MeasurementError, match="NaN"):
        s11([1, 1], [0.5, np.nan])


# EDWARDS-SINSKY MU

ATTENUATOR = [[0, 0.5], [0.5, 0]]
UNILATERAL = [[0.8, 0], [3, 0.5]]  # mu is 1/|S22|; with the ports swapped it would be 1/|S11|
UNSTABLE = [[0.3, 0], [4, 1.25]]


@pytest.mark.parametrize("s, expected", [(ATTENUATOR, 4.0), (UNILATERAL, 2.0), (UNSTABLE, 0.8)],
                         ids=["attenuator", "unilateral", "unstable"])
def test_mu_known_answers(s, expected):
    assert mu(s) == pytest.approx([expected])


def test_mu_min_in_either_order():
    sweep = np.array([ATTENUATOR, UNSTABLE, UNILATERAL])
    assert mu_min(sweep) == pytest.approx(0.8)
    assert mu_min(sweep[::-1]) == pytest.approx(0.8)
    assert mu_min(np.array([UNILATERAL, ATTENUATOR])) == pytest.approx(2.0)
    assert mu_min(np.array([ATTENUATOR, UNILATERAL])) == pytest.approx(2.0)


def test_malformed_two_port_fails():
    with pytest.raises(MeasurementError, match="2x2"):
        mu(np.zeros((4, 3, 3)))
    with pytest.raises(MeasurementError, match="NaN"):
        mu([[0, np.nan], [0.5, 0]])
    with pytest.raises(MeasurementError, match="empty"):
        mu_min(np.zeros((0, 2, 2)))


# MIXED MODE

def balun(gain_p, gain_n):
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0] = gain_p
    s[0, 2, 0] = gain_n
    return s


def test_antiphase_outputs_add_in_the_differential_port():
    two_port = differential_two_port([1e9], balun(2.0, -2.0))
    assert two_port[0] == pytest.approx(np.array([[0, 0], [2 * np.sqrt(2), 0]]))


def test_inphase_outputs_cancel_in_the_differential_port():
    two_port = differential_two_port([1e9], balun(2.0, 2.0))
    assert two_port[0, 1, 0] == pytest.approx(0)


def test_differential_two_port_matches_the_mixed_mode_formula():
    rng = np.random.default_rng(3)
    s = 0.4 * (rng.standard_normal((2, 3, 3)) + 1j * rng.standard_normal((2, 3, 3)))
    two_port = differential_two_port([0.5e9, 1e9], s)
    expected = np.empty((2, 2, 2), dtype=complex)
    expected[:, 0, 0] = s[:, 0, 0]
    expected[:, 0, 1] = (s[:, 0, 1] - s[:, 0, 2]) / np.sqrt(2)
    expected[:, 1, 0] = (s[:, 1, 0] - s[:, 2, 0]) / np.sqrt(2)
    expected[:, 1, 1] = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
    np.testing.assert_allclose(two_port, expected, atol=1e-12)


def test_malformed_three_port_fails():
    with pytest.raises(MeasurementError, match="shape"):
        differential_two_port([1e9, 2e9], balun(1, -1))
    with pytest.raises(MeasurementError, match="NaN"):
        differential_two_port([1e9], balun(np.nan, -1))
