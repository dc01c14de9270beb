import numpy as np
import pytest

from popbalun import CODES, MeasurementError, reached_code, search, search_ratio

CODE = np.arange(CODES)
OUTP = np.full(CODES, 0.17)


def outn_crossing_after(last_code):
    # outn rises with the code and stays below outp up to last_code
    return 0.17 + 0.001 * (CODE - last_code - 0.5)


def outn_in_steps(step_db=0.054, centre=40.5):
    return 0.17 * 10 ** (step_db * (CODE - centre) / 20)


def test_search_reaches_every_crossing():
    for last_code in range(CODES):
        assert search(OUTP, outn_crossing_after(last_code)).code == last_code


def test_search_trials_from_the_mid_code():
    result = search(OUTP, outn_crossing_after(40))
    assert result.trials == (32, 48, 40, 44, 42, 41)
    assert search(OUTP, outn_crossing_after(0)).trials == (32, 16, 8, 4, 2, 1)


def test_offset_moves_the_code_by_its_sign():
    outn = outn_in_steps()
    assert search(OUTP, outn).code == 40
    assert search(OUTP, outn, offset=2.5e-3).code == 42
    assert search(OUTP, outn, offset=-2.5e-3).code == 38


def test_trimmed_and_untrimmed_imbalance():
    result = search(OUTP, outn_in_steps())
    assert result.imbalance_db == pytest.approx(0.5 * 0.054)
    assert result.imbalance_untrimmed_db == pytest.approx(8.5 * 0.054)


def test_tie_clears_the_bit():
    assert search(OUTP, OUTP).code == 0
    assert search(OUTP, OUTP + 1e-3, offset=1e-3).code == 0


def test_ratio_search_agrees_with_amplitudes():
    outn = outn_in_steps()
    ratio = 20 * np.log10(OUTP / outn)
    by_ratio = search_ratio(ratio)
    by_amplitude = search(OUTP, outn)
    assert by_ratio.code == by_amplitude.code == 40
    assert by_ratio.imbalance_untrimmed_db == pytest.approx(by_amplitude.imbalance_untrimmed_db)


@pytest.mark.parametrize("outp, outn, offset", [
    (OUTP[:63], OUTP[:63], 0),
    (OUTP, np.where(CODE == 5, np.nan, OUTP), 0),
    (OUTP, np.where(CODE == 5, 0, OUTP), 0),
    (OUTP, OUTP, float("nan")),
    (None, OUTP, 0),
], ids=["63_codes", "nan_amplitude", "zero_amplitude", "nan_offset", "missing"])
def test_malformed_search_inputs_fail(outp, outn, offset):
    with pytest.raises(MeasurementError):
        search(outp, outn, offset)


@pytest.mark.parametrize("ratio", [np.full(63, 0.1), np.where(CODE == 5, np.nan, 0.1)], ids=["63_codes", "nan"])
def test_malformed_ratios_fail(ratio):
    with pytest.raises(MeasurementError):
        search_ratio(ratio)


def test_decisions_must_be_booleans():
    with pytest.raises(MeasurementError):
        reached_code(np.full(CODES, 0.5))
    assert reached_code(np.ones(CODES, dtype=bool)) == (63, (32, 48, 56, 60, 62, 63))
