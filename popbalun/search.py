from dataclasses import dataclass

import numpy as np

from .checks import MeasurementError, finite_array, finite_number, positive_array
from .tone import imbalance_db

BITS = 6
CODES = 2 ** BITS
MID_CODE = CODES // 2


@dataclass(frozen=True)
class SearchResult:
    code: int
    trials: tuple  # codes tried, in order
    imbalance_db: float
    imbalance_untrimmed_db: float


def reached_code(decisions):
    """Code that the search reaches when decisions[code] tells whether the trial bit stays."""
    decisions = np.asarray(decisions)
    if decisions.dtype != bool or decisions.shape != (CODES,):
        raise MeasurementError(f"need {CODES} true or false decisions, got {decisions.dtype} {decisions.shape}")
    code = 0
    trials = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        trials.append(trial)
        if decisions[trial]:
            code = trial
    return code, tuple(trials)


def search(amplitude_p, amplitude_n, offset=0.0):
    """Search over 64 amplitudes (V) at outp and outn, with the comparator offset (V) added to outp."""
    amplitude_p = code_array(amplitude_p, "outp amplitudes")
    amplitude_n = code_array(amplitude_n, "outn amplitudes")
    offset = finite_number(offset, "comparator offset")

    # The CS gain on outn rises with the code, so a bit stays while outp still wins
    code, trials = reached_code(amplitude_p + offset > amplitude_n)
    return SearchResult(
        code=code,
        trials=trials,
        imbalance_db=imbalance_db(amplitude_p[code], amplitude_n[code]),
        imbalance_untrimmed_db=imbalance_db(amplitude_p[MID_CODE], amplitude_n[MID_CODE]),
    )


def search_ratio(ratio_db):
    """Search over 64 ratios 20*log10(outp/outn) in dB, without offset."""
    ratio_db = finite_array(ratio_db, "outp to outn ratio")
    if ratio_db.shape != (CODES,):
        raise MeasurementError(f"outp to outn ratio needs {CODES} codes, got shape {ratio_db.shape}")
    code, trials = reached_code(ratio_db > 0)
    return SearchResult(
        code=code,
        trials=trials,
        imbalance_db=float(abs(ratio_db[code])),
        imbalance_untrimmed_db=float(abs(ratio_db[MID_CODE])),
    )


def code_array(values, name):
    array = positive_array(values, name)
    if array.shape != (CODES,):
        raise MeasurementError(f"{name} need {CODES} codes, got shape {array.shape}")
    return array
