import math

import numpy as np
import pytest

from popbalun import MeasurementError, drift_percent, imbalance_db, read_plot, tone_amplitude, tone_average

FREQUENCY = 300e6
PERIOD = 1 / FREQUENCY


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(2e-12, 40e-12, size=int(stop / 2e-12))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_tone_amplitude_on_uneven_steps():
    time = uneven_time(40e-9)
    signal = (0.9 + 0.17 * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
              + 0.05 * np.sin(2 * np.pi * 2 * FREQUENCY * time)
              + 0.02 * np.cos(2 * np.pi * 3 * FREQUENCY * time))
    assert tone_amplitude(time, signal, FREQUENCY, 5e-9, 40e-9) == pytest.approx(0.17, rel=1e-3)


def test_tone_amplitude_uses_the_window():
    time = uneven_time(40e-9)
    amplitude = np.where(time < 20e-9, 0.1, 0.2)
    signal = amplitude * np.cos(2 * np.pi * FREQUENCY * time)
    assert tone_amplitude(time, signal, FREQUENCY, 0, 20e-9 - 1e-12) == pytest.approx(0.1, rel=1e-3)
    assert tone_amplitude(time, signal, FREQUENCY, 20e-9, 40e-9) == pytest.approx(0.2, rel=1e-3)

    # 5.7 periods, of which the last 5 are taken
    start = 20e-9 - 0.7 * PERIOD + 1e-12
    stop = 20e-9 + 5 * PERIOD + 1e-12
    assert tone_amplitude(time, signal, FREQUENCY, start, stop) == pytest.approx(0.2, rel=1e-3)


def test_tone_amplitude_across_the_pad(ngspice, pad_deck):
    transient = read_plot(ngspice(pad_deck([".tran 10p 20n"])), "transient")
    time = transient.scale
    input_amplitude = tone_amplitude(time, transient.vector("v(in)"), FREQUENCY, 5e-9, 20e-9)
    output_amplitude = tone_amplitude(time, transient.vector("v(out)"), FREQUENCY, 5e-9, 20e-9)
    assert input_amplitude == pytest.approx(0.05, rel=1e-3)
    assert output_amplitude == pytest.approx(0.025, rel=1e-3)
    assert imbalance_db(input_amplitude, output_amplitude) == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("start, stop", [
    (20e-9, 10e-9),
    (10e-9, 10e-9 + 0.9 * PERIOD),
    (-1e-9, 10e-9),
    (10e-9, 50e-9),
], ids=["swapped_edges", "less_than_a_period", "before_record", "after_record"])
def test_bad_window_fails(start, stop):
    time = uneven_time(40e-9)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, FREQUENCY, start, stop)


def test_malformed_waveform_fails():
    time = uneven_time(40e-9)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    with_nan = signal.copy()
    with_nan[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone_amplitude(time, with_nan, FREQUENCY, 0, 40e-9)
    with pytest.raises(MeasurementError, match="shape"):
        tone_amplitude(time, signal[:-1], FREQUENCY, 0, 40e-9)
    with pytest.raises(MeasurementError, match="increase"):
        tone_amplitude(time[::-1], signal, FREQUENCY, 0, 40e-9)
    with pytest.raises(MeasurementError, match="empty"):
        tone_amplitude([], [], FREQUENCY, 0, 40e-9)
    with pytest.raises(MeasurementError, match="frequency"):
        tone_amplitude(time, signal, 0, 0, 40e-9)


# IMBALANCE

def test_imbalance_is_identical_with_outputs_swapped():
    expected = 20 * math.log10(0.17 / 0.15)
    assert imbalance_db(0.17, 0.15) == pytest.approx(expected, rel=1e-12)
    assert imbalance_db(0.15, 0.17) == imbalance_db(0.17, 0.15)
    assert imbalance_db(0.2, 0.2) == 0


@pytest.mark.parametrize("amplitude_p, amplitude_n", [(0.0, 0.1), (0.1, -0.1), (float("nan"), 0.1), (0.1, None)])
def test_malformed_amplitudes_fail(amplitude_p, amplitude_n):
    with pytest.raises(MeasurementError):
        imbalance_db(amplitude_p, amplitude_n)


# DRIFT

def test_tone_average_drops_the_tone():
    time = uneven_time(40e-9)
    signal = 0.47 + 0.2 * np.sin(2 * np.pi * FREQUENCY * time + 1.1)
    assert tone_average(time, signal, FREQUENCY, 5e-9, 40e-9) == pytest.approx(0.47, abs=1e-4)


@pytest.mark.parametrize("slope", [1, -1], ids=["rising", "falling"])
def test_drift_of_a_ramp(slope):
    # 0.5 V rising or falling by 5 mV in 50 ns under the tone: 1% of the later mean either way
    time = uneven_time(200e-9)
    signal = 0.5 + slope * 0.005 * (time - 200e-9) / 50e-9 + 0.15 * np.cos(2 * np.pi * FREQUENCY * time)
    late = 0.5 - slope * 0.005 * 5 * PERIOD / 50e-9
    drift = drift_percent(time, signal, FREQUENCY, 200e-9, 50e-9, 10)
    assert drift == pytest.approx(slope * 100 * 0.005 / late, rel=1e-3)


def test_drift_of_a_settled_exponential():
    time = uneven_time(400e-9)
    signal = 0.8 - 0.1 * np.exp(-time / 20e-9)
    window = 10 * PERIOD

    def mean(stop):
        return 0.8 - 0.1 * 20e-9 / window * (np.exp(-(stop - window) / 20e-9) - np.exp(-stop / 20e-9))

    expected = 100 * (mean(300e-9) - mean(250e-9)) / mean(300e-9)
    drift = drift_percent(time, signal, FREQUENCY, 300e-9, 50e-9, 10)
    assert drift == pytest.approx(expected, rel=0.01)
    assert 5e-5 < drift < 2e-4


def test_drift_window_outside_the_record_fails():
    time = uneven_time(100e-9)
    signal = np.ones_like(time)
    with pytest.raises(MeasurementError, match="inside the record"):
        drift_percent(time, signal, FREQUENCY, 60e-9, 50e-9, 10)
    with pytest.raises(MeasurementError, match="zero"):
        drift_percent(time, 0 * signal, FREQUENCY, 100e-9, 50e-9, 10)
    with pytest.raises(MeasurementError, match="span"):
        drift_percent(time, signal, FREQUENCY, 100e-9, -50e-9, 10)
