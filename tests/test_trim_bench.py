import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
spec = importlib.util.spec_from_file_location("trim_bench", BENCH)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def log_with(*values):
    return "\n".join(["Note: ngspice chatter", *[f"offset_flip_v {value}" for value in values], "done"])


def test_offset_is_minus_the_flip_step():
    # outp judged larger from 2 mV below outn on means the comparator adds 2 mV to outp
    assert trim.offset_from_log(log_with(-0.002)) == pytest.approx(0.002)
    assert trim.offset_from_log(log_with(0.0035)) == pytest.approx(-0.0035)


def test_offset_run_without_a_result_fails():
    with pytest.raises(SystemExit):
        trim.offset_from_log(log_with())


def test_offset_run_with_two_results_fails():
    with pytest.raises(SystemExit):
        trim.offset_from_log(log_with(0.001, 0.002))


def test_offset_at_the_edge_of_the_span_fails():
    edge = trim.OFFSET_SPAN * (1 - 2 ** -trim.OFFSET_STEPS)
    with pytest.raises(SystemExit):
        trim.offset_from_log(log_with(edge))
    with pytest.raises(SystemExit):
        trim.offset_from_log(log_with(-edge))
    assert trim.offset_from_log(log_with(edge - trim.OFFSET_SPAN * 2 ** -(trim.OFFSET_STEPS - 1))) < 0


def test_garbled_offset_fails():
    for value in ["nan-ish", "nan", "inf"]:
        with pytest.raises(SystemExit):
            trim.offset_from_log(log_with(value))


def test_bit_levels_follow_the_code():
    assert trim.bit_levels(0, 1.8) == [0.0] * 6
    assert trim.bit_levels(32, 1.8) == [0.0] * 5 + [1.8]
    assert trim.bit_levels(41, 1.62) == [1.62, 0.0, 0.0, 1.62, 0.0, 1.62]
