import pytest

from popbalun import MeasurementError
from popbalun import testbench as trim
from popbalun.ngspice import echoed, simulate


def log_with(*values):
    return "\n".join(["Note: ngspice chatter", *[f"offset flip_v {value}" for value in values], "done"])


def test_offset_is_minus_the_flip_step():
    # outp judged larger from 2 mV below outn on means the comparator adds 2 mV to outp
    assert trim.offset_from_log(log_with(-0.002)) == pytest.approx(0.002)
    assert trim.offset_from_log(log_with(0.0035)) == pytest.approx(-0.0035)


def test_offset_run_without_a_result_fails():
    with pytest.raises(MeasurementError):
        trim.offset_from_log(log_with())


def test_offset_run_with_two_results_fails():
    with pytest.raises(MeasurementError):
        trim.offset_from_log(log_with(0.001, 0.002))


def test_offset_at_the_edge_of_the_span_fails():
    edge = trim.OFFSET_SPAN * (1 - 2 ** -trim.OFFSET_STEPS)
    with pytest.raises(MeasurementError):
        trim.offset_from_log(log_with(edge))
    with pytest.raises(MeasurementError):
        trim.offset_from_log(log_with(-edge))
    assert trim.offset_from_log(log_with(edge - trim.OFFSET_SPAN * 2 ** -(trim.OFFSET_STEPS - 1))) < 0


def test_garbled_offset_fails():
    for value in ["nan-ish", "nan", "inf"]:
        with pytest.raises(MeasurementError):
            trim.offset_from_log(log_with(value))


def test_bit_levels_follow_the_code():
    assert trim.bit_levels(0, 1.8) == [0.0] * 6
    assert trim.bit_levels(32, 1.8) == [0.0] * 5 + [1.8]
    assert trim.bit_levels(41, 1.62) == [1.62, 0.0, 0.0, 1.62, 0.0, 1.62]


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    deck = "broken deck\nx1 a 0 missing_block\nv1 a 0 dc 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="ngspice failed"):
        simulate(tmp_path, "broken", deck)
    assert (tmp_path / "broken.log").is_file()


def test_simulate_fails_when_an_output_is_not_written(tmp_path):
    deck = "quiet deck\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\n.endc\n.end\n"
    (tmp_path / "result.raw").write_text("stale")
    with pytest.raises(MeasurementError, match="wrote no result.raw"):
        simulate(tmp_path, "quiet", deck, ["result.raw"])


def test_simulate_returns_the_log(tmp_path):
    deck = "divider deck\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 dc 2\n.control\nop\necho \"value half $&v(b)\"\n.endc\n.end\n"
    log = simulate(tmp_path, "divider", deck)
    assert echoed(log, "value") == {"half": pytest.approx(1.5)}


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        trim.environment()


ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
       "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


def instances(deck):
    return [line.split()[0] for line in deck.splitlines() if line[:1] in ("x", "v")]


def test_offset_session_draws_like_the_trim_netlist():
    # a mismatch sample draws in netlist order, so the offset session's devices must be the first ones
    # of the 64-code and noise sessions' netlist, in the same order
    offset = instances(trim.offset_deck(ENV))
    for deck in (trim.trim_deck(ENV), trim.noise_deck(ENV, [40, 32])):
        assert instances(deck)[:len(offset)] == offset
    assert "xdut" not in offset and "xdut" in instances(trim.trim_deck(ENV))


def test_offset_session_runs_the_bisection_only():
    commands = [line.split()[0] for line in trim.offset_deck(ENV).splitlines() if line.strip()]
    assert commands.count("tran") == 1 and "ac" not in commands and "noise" not in commands
