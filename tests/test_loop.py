import numpy as np
import pytest

from popbalun import MeasurementError, phase_margin, read_raw, tian_loop_gain
from conftest import CASES

FREQUENCY = np.logspace(2, 10, 801)


def two_pole(gain, first_pole, second_pole, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def crossing_and_margin(gain, first_pole, second_pole):
    # |T| = 1 solved on a fine grid
    fine = np.logspace(2, 10, 2_000_001)
    crossing = fine[np.argmin(np.abs(np.abs(two_pole(gain, first_pole, second_pole, fine)) - 1))]
    margin = 180 - np.degrees(np.arctan(crossing / first_pole) + np.arctan(crossing / second_pole))
    return crossing, margin


@pytest.mark.parametrize("second_pole, expected_margin", [(1e7, 51.9), (3e6, 30.7), (1e8, 84.4)])
def test_phase_margin_of_two_poles(second_pole, expected_margin):
    crossing, margin = crossing_and_margin(1000, 1e4, second_pole)
    measured_margin, measured_crossing = phase_margin(FREQUENCY, two_pole(1000, 1e4, second_pole))
    assert measured_margin == pytest.approx(margin, abs=0.2)
    assert measured_margin == pytest.approx(expected_margin, abs=1.0)
    assert measured_crossing == pytest.approx(crossing, rel=0.01)


def test_least_margin_over_three_crossings():
    # a resonant peak lifts the gain above one again past the first crossing
    decades = np.log10(FREQUENCY)
    magnitude_db = 60 - 20 * (decades - 3) + 30 * np.exp(-(((decades - 7) / 0.2) ** 2))
    phase = -90 - 30 * np.clip(decades - 5, 0, None)
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    assert np.count_nonzero(np.diff(np.sign(magnitude_db))) == 3

    margin, crossing = phase_margin(FREQUENCY, gain)
    last = FREQUENCY[np.flatnonzero(np.diff(np.sign(magnitude_db)))[-1]]
    assert crossing == pytest.approx(last, rel=0.05)
    assert margin == pytest.approx(90 - 30 * (np.log10(crossing) - 5), abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not negative"):
        phase_margin(FREQUENCY, -two_pole(1000, 1e4, 1e7))


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY, two_pole(0.5, 1e4, 1e7), "not above one"),
    (FREQUENCY[:400], two_pole(1000, 1e4, 1e7)[:400], "never falls"),
    (FREQUENCY[::-1], two_pole(1000, 1e4, 1e7), "rise"),
    (FREQUENCY[:-1], two_pole(1000, 1e4, 1e7), "shape"),
    ([], [], "empty"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1000), "NaN"),
])
def test_bad_loop_inputs_fail(frequency, gain, message):
    with pytest.raises(MeasurementError, match=message):
        phase_margin(frequency, gain)


def test_tian_against_a_modelled_break():
    # driving side: v_a = -H v_b - Zs i_a; loaded side: v_b = ZL (i_a + Ii); probe: v_b = v_a + Vi
    s = 1j * FREQUENCY
    forward = two_pole(200, 1e5, 1e8)
    source_impedance = 5e3 / (1 + s * 5e3 * 0.2e-12)
    load_impedance = 1e3 + 1 / (s * 10e-12)

    def run(probe_voltage, probe_current):
        loaded = load_impedance * (probe_voltage + source_impedance * probe_current) / (
            source_impedance + load_impedance * (1 + forward))
        driven = loaded / load_impedance - probe_current
        return loaded, -driven

    expected = forward * load_impedance / (load_impedance + source_impedance)
    assert tian_loop_gain(run(1, 0), run(0, 1)) == pytest.approx(expected, rel=1e-9)


def test_tian_on_a_simulated_loop(ngspice):
    deck = "\n".join([
        "gm loop with Tian's probe",
        f'.include "{CASES / "gm_loop.cir"}"',
        ".control",
        "set filetype=binary",
        "set appendwrite",
        "ac dec 50 1k 10g",
        "write loop.raw v(loaded) i(vprobe)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac dec 50 1k 10g",
        "write loop.raw v(loaded) i(vprobe)",
        ".endc",
        ".end",
        "",
    ])
    plots = read_raw(ngspice(deck, raw_file=False).parent / "loop.raw")
    assert len(plots) == 2
    frequency = plots[0].scale.real
    gain = tian_loop_gain(*[(plot.vector("v(loaded)"), plot.vector("i(vprobe)")) for plot in plots])

    s = 2j * np.pi * frequency
    driver = 1 / (1 / 100e3 + s * 10e-12)
    load = 1 / (1 / 2e3 + s * 1e-12)
    expected = 1e-3 * driver / (1 + s * 1e3 * 10e-12) * load / (load + driver)
    assert gain == pytest.approx(expected, rel=1e-6)
    assert phase_margin(frequency, gain)[0] == pytest.approx(phase_margin(frequency, expected)[0], abs=0.01)

def test_tian_needs_matching_runs():
    with pytest.raises(MeasurementError, match="shape"):
        tian_loop_gain((np.ones(3), np.ones(3)), (np.ones(3), np.ones(2)))
    with pytest.raises(MeasurementError, match="not numeric"):
        tian_loop_gain((["a"], [1]), ([1], [1]))
