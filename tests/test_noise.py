import math

import pytest

from popbalun import MeasurementError, RawFileError, noise_factor, noise_figure_db, noise_figure_from_raw

BOLTZMANN = 1.380649e-23
PAD_LOSS = 4.0
PAD_GAIN = 0.25  # source EMF to the matched load
SOURCE_RESISTANCE = 50.0

NOISE_AT_1GHZ = [".noise v(out) vsource lin 1 1e9 1e9"]
PAD_290K_DB = 10 * math.log10(PAD_LOSS)  # 6.02 dB
PAD_358K_DB = 10 * math.log10(1 + (PAD_LOSS - 1) * 358 / 290)  # 6.72 dB


def pad_output_noise(temperature):
    # source and pad seen from the load: 50 ohm at the circuit temperature, halved by the load
    return math.sqrt(4 * BOLTZMANN * temperature * SOURCE_RESISTANCE / 4)


# NGSPICE .NOISE ON THE PAD

def test_matched_6db_pad_reads_6db_noise_figure(ngspice, pad_deck):
    raw = ngspice(pad_deck(NOISE_AT_1GHZ, temperature_celsius=290 - 273.15))
    noise_figure = noise_figure_from_raw(raw, 1e9, SOURCE_RESISTANCE, 290)
    assert noise_figure == pytest.approx(6.0, abs=0.03)
    assert noise_figure == pytest.approx(PAD_290K_DB, abs=1e-4)


def test_hot_pad_reads_known_higher_noise_figure(ngspice, pad_deck):
    raw = ngspice(pad_deck(NOISE_AT_1GHZ, temperature_celsius=358 - 273.15))
    assert noise_figure_from_raw(raw, 1e9, SOURCE_RESISTANCE, 358) == pytest.approx(6.72, abs=0.01)
    assert noise_figure_from_raw(raw, 1e9, SOURCE_RESISTANCE, 358) == pytest.approx(PAD_358K_DB, abs=1e-4)


def test_squared_noise_spectra_read_alike(ngspice, pad_deck):
    raw = ngspice(pad_deck(NOISE_AT_1GHZ, temperature_celsius=290 - 273.15), settings=["set sqrnoise"])
    assert noise_figure_from_raw(raw, 1e9, SOURCE_RESISTANCE, 290) == pytest.approx(PAD_290K_DB, abs=1e-4)


def test_noise_figure_needs_a_swept_frequency(ngspice, pad_deck):
    raw = ngspice(pad_deck(NOISE_AT_1GHZ))
    with pytest.raises(RawFileError, match="no point at 2e\\+09"):
        noise_figure_from_raw(raw, 2e9, SOURCE_RESISTANCE, 300.15)


def test_noise_figure_needs_a_noise_plot(ngspice, pad_deck):
    raw = ngspice(pad_deck([".ac lin 1 1e9 1e9"]))
    with pytest.raises(RawFileError, match="0 plots named"):
        noise_figure_from_raw(raw, 1e9, SOURCE_RESISTANCE, 300.15)


# SYNTHETIC NUMBERS

@pytest.mark.parametrize("temperature, expected_db", [(290, PAD_290K_DB), (358, PAD_358K_DB)])
def test_pad_noise_figure_from_numbers(temperature, expected_db):
    output_noise = pad_output_noise(temperature)
    assert noise_figure_db(output_noise, PAD_GAIN, SOURCE_RESISTANCE, temperature) == pytest.approx(expected_db, abs=1e-9)


def test_noiseless_circuit_reads_0db_at_any_temperature():
    for temperature in (233.15, 290, 358.15):
        source_only = math.sqrt(4 * BOLTZMANN * temperature * SOURCE_RESISTANCE) * PAD_GAIN
        assert noise_factor(source_only, PAD_GAIN, SOURCE_RESISTANCE, temperature) == pytest.approx(1, abs=1e-12)


def test_hot_source_counts_only_its_290k_share():
    # 3 dB of circuit noise at 290 K, then the same circuit noise with the source at 358 K
    circuit_power = 4 * BOLTZMANN * 290 * SOURCE_RESISTANCE
    cold = math.sqrt(4 * BOLTZMANN * 290 * SOURCE_RESISTANCE + circuit_power)
    hot = math.sqrt(4 * BOLTZMANN * 358 * SOURCE_RESISTANCE + circuit_power)
    assert noise_factor(cold, 1, SOURCE_RESISTANCE, 290) == pytest.approx(2)
    assert noise_factor(hot, 1, SOURCE_RESISTANCE, 358) == pytest.approx(2)


@pytest.mark.parametrize("output_noise, gain, source_resistance, temperature", [
    (float("nan"), PAD_GAIN, 50, 290),
    (None, PAD_GAIN, 50, 290),
    (pad_output_noise(290), 0, 50, 290),
    (pad_output_noise(290), PAD_GAIN, -50, 290),
    (pad_output_noise(290), PAD_GAIN, 50, 27),
    (pad_output_noise(290), 1.0, 50, 290),
], ids=["nan_noise", "missing_noise", "zero_gain", "negative_resistance", "celsius", "noise_below_source"])
def test_malformed_noise_inputs_fail(output_noise, gain, source_resistance, temperature):
    with pytest.raises(MeasurementError):
        noise_factor(output_noise, gain, source_resistance, temperature)
