import numpy as np
import pytest

from popbalun import MeasurementError, Plot
from popbalun.breakdown import cancelling_gain, noise_contributions, noise_terms, transfer_ratio

# Output-noise shares of the matched 6 dB pad: the series arm at the source sees the source's own
# transfer, the shunt and the series arm at the load each carry twice its voltage.
PAD_TERMS = {"rseries_in": 1 / 3, "rshunt": 4 / 3, "rseries_out": 4 / 3}


def pad_print(ngspice, pad_deck, tmp_path, temperature_celsius):
    deck = pad_deck([".control", "noise v(out) vsource lin 1 1e9 1e9 1", "print all > contributions.txt", ".endc"],
                    temperature_celsius)
    ngspice(deck, raw_file=False)
    return (tmp_path / "contributions.txt").read_text()


@pytest.mark.parametrize("temperature", [290.0, 358.0])
def test_pad_terms_have_known_shares(ngspice, pad_deck, tmp_path, temperature):
    contributions = noise_contributions(pad_print(ngspice, pad_deck, tmp_path, temperature - 273.15))
    groups = {name: [name] for name in PAD_TERMS}
    terms = noise_terms(contributions, "rsource", temperature, groups)

    # a hot pad is noisier by its temperature over the 290 K reference
    scale = temperature / 290.0
    for name, share in PAD_TERMS.items():
        assert terms[name] == pytest.approx(share * scale, rel=1e-5)
    assert terms["other"] == 0
    assert 1 + sum(terms.values()) == pytest.approx(1 + 3 * scale, rel=1e-5)


def test_first_matching_group_takes_a_source():
    contributions = {"rsource": 1.0, "xdut.xcore.xcs.xm2": 2.0, "xdut.xcore.xcs.xm2d": 0.5, "xdut.xbufp.xmf": 0.25}
    groups = {"cs_device": ["*.xcs.xm2"], "cs_bias": ["*.xcs.*"]}
    terms = noise_terms(contributions, "rsource", 290, groups)
    assert terms == {"cs_device": 2.0, "cs_bias": 0.5, "other": 0.25}

    swapped = noise_terms(contributions, "rsource", 290, {"cs_bias": ["*.xcs.*"], "cs_device": ["*.xcs.xm2"]})
    assert swapped == {"cs_bias": 2.5, "cs_device": 0.0, "other": 0.25}


def test_mosfet_and_kit_resistor_entries_count_once():
    text = "\n".join([
        "frequency = 1e9",
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8 = 3e-9",
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.id = 2.9e-9",
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf = 1e-10",
        "onoise_r.xdut.xr1.rbody = 3e-9",
        "onoise_r.xdut.xr1.rbody_thermal = 3e-9",
        "onoise_r.xdut.xr1.rhead = 4e-9",
        "onoise_rsource = 1e-9",
        "onoise_rsource_thermal = 1e-9",
        f"onoise_spectrum = {(9e-18 + 25e-18 + 1e-18) ** 0.5}",
    ])
    contributions = noise_contributions(text)
    assert contributions == pytest.approx({"xdut.xm2": 9e-18, "xdut.xr1": 25e-18, "rsource": 1e-18})


@pytest.mark.parametrize("text, message", [
    ("frequency = 1e9\nonoise_rsource = 1e-9", "onoise_spectrum"),
    ("onoise_rsource = 1e-9\nonoise_spectrum = nan", "onoise_spectrum is nan"),
    ("onoise_rsource = garbled\nonoise_spectrum = 1e-9", "not a number"),
    ("onoise_rsource = 1e-9\nonoise_spectrum = 2e-9", "add up"),
    ("onoise.q.x1 = 1e-9\nonoise_spectrum = 1e-9", "unrecognised"),
], ids=["no_total", "nan_total", "garbled_value", "missing_sources", "unknown_entry"])
def test_malformed_noise_print_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        noise_contributions(text)


def test_terms_need_the_source_and_kelvin():
    with pytest.raises(MeasurementError, match="no noise from the source"):
        noise_terms({"r1": 1.0}, "rsource", 290, {})
    with pytest.raises(MeasurementError, match="kelvin"):
        noise_terms({"rsource": 1.0}, "rsource", 27, {})


# CANCELLATION RATIO

def ac_plot(**vectors):
    frequency = np.array([0.3e9, 1e9])
    return Plot(title="t", name="AC Analysis", vectors={"frequency": frequency, **vectors})


def test_transfer_ratio_of_known_values():
    plot = ac_plot(**{"v(outn)": np.array([1 + 1j, 0.45j]), "v(outp)": np.array([2 + 0j, 1 + 0j])})
    ratio = transfer_ratio(plot, "v(outn)", "v(outp)", 0.3e9)
    assert abs(ratio) == pytest.approx(2 ** 0.5 / 2)
    assert np.degrees(np.angle(ratio)) == pytest.approx(45)

    # the phase sign follows the numerator, so a swapped pair shows
    ratio = transfer_ratio(plot, "v(outp)", "v(outn)", 1e9)
    assert abs(ratio) == pytest.approx(1 / 0.45)
    assert np.degrees(np.angle(ratio)) == pytest.approx(-90)


def test_transfer_ratio_needs_its_vectors_and_point():
    plot = ac_plot(**{"v(outp)": np.array([1 + 0j, 0j])})
    with pytest.raises(MeasurementError, match="no vector 'v\\(outn\\)'"):
        transfer_ratio(plot, "v(outn)", "v(outp)", 1e9)
    with pytest.raises(MeasurementError, match="no point"):
        transfer_ratio(plot, "v(outp)", "v(outp)", 0.5e9)
    with pytest.raises(MeasurementError, match="zero"):
        transfer_ratio(plot, "v(outp)", "v(outp)", 1e9)


def test_cancelling_gain_is_reached_gain_over_ratio():
    assert cancelling_gain(6.9, 0.46 * np.exp(0.3j)) == pytest.approx(15.0)
    assert cancelling_gain(6.9, 1.0) == pytest.approx(6.9)
    with pytest.raises(MeasurementError):
        cancelling_gain(6.9, 0)
    with pytest.raises(MeasurementError):
        cancelling_gain(float("nan"), 0.5)
