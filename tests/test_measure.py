"""Eye and error measurements"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.errors import count_errors  # noqa: E402
from measure.eye import eye_opening  # noqa: E402
from measure.prbs import CHECKED_BITS, LEAD_BITS, is_prbs7, longest_run, prbs7  # noqa: E402
from measure.runs import run_length_pattern  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-12
START = 1e-9
PRBS = prbs7(LEAD_BITS + CHECKED_BITS)
RUNS = run_length_pattern()


def load(name):
    return read_wrdata(CASES / f"{name}.dat", ["sent", "rx", "diff"])


def errors_of(name, pattern=PRBS):
    trace = load(name)
    return count_errors(trace["time"], trace["sent"], trace["rx"], START, PERIOD, pattern)


def eye_of(name, pattern=PRBS):
    trace = load(name)
    return eye_opening(trace["time"], trace["sent"], trace["diff"], START, PERIOD, pattern)


def test_prbs7_has_period_127_and_longest_runs_of_seven_and_six():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert is_prbs7(bits)
    assert not is_prbs7([0] * 30)


def test_clean_trace_has_no_errors_at_its_latency():
    errors, latency, _ = errors_of("eye_080")
    assert errors == 0
    assert latency == pytest.approx(330e-12 + PERIOD / 2, abs=5e-12)


@pytest.mark.parametrize("name, opening", [("eye_080", 0.8), ("eye_060", 0.6)])
def test_known_opening(name, opening):
    measured, matched = eye_of(name)
    assert measured == pytest.approx(opening, abs=0.01)
    assert matched > 50


@pytest.mark.parametrize("name", ["eye_080_early_first", "eye_080_late_first"])
def test_unequal_early_and_late_edges_in_both_orders(name):
    measured, _ = eye_of(name)
    assert measured == pytest.approx(0.8, abs=0.01)


def test_swapped_edge_counts_two_errors_and_closes_the_eye():
    errors, _, _ = errors_of("swapped_edge")
    assert errors == 2
    assert eye_of("swapped_edge")[0] == 0.0


@pytest.mark.parametrize("name", ["inverted", "stuck_low"])
def test_wrong_output_counts_errors(name):
    errors, _, _ = errors_of(name)
    assert errors >= 50


@pytest.mark.parametrize("name", ["truncated", "not_prbs7"])
def test_unjudgeable_trace_fails(name):
    with pytest.raises(TraceError):
        errors_of(name)
    with pytest.raises(TraceError):
        eye_of(name)


def test_run_length_pattern_holds_runs_of_fifteen_and_is_not_prbs7():
    checked = RUNS[LEAD_BITS:]
    assert max(longest_run(checked, 1), longest_run(checked, 0)) == 15
    assert not is_prbs7(RUNS)


def test_clean_run_length_trace_is_judged_against_its_own_pattern():
    errors, _, _ = errors_of("runs_clean", RUNS)
    assert errors == 0
    measured, _ = eye_of("runs_clean", RUNS)
    assert measured == pytest.approx(0.8, abs=0.01)


def test_run_length_trace_counts_its_lost_single_bit():
    errors, _, _ = errors_of("runs_lost_bit", RUNS)
    assert errors == 1
    assert eye_of("runs_lost_bit", RUNS)[0] == 0.0


def test_run_length_swapped_edge_fails():
    errors, _, _ = errors_of("runs_swapped_edge", RUNS)
    assert errors == 2
    assert eye_of("runs_swapped_edge", RUNS)[0] == 0.0


def test_run_length_trace_against_the_prbs7_pattern_fails():
    with pytest.raises(TraceError):
        errors_of("runs_clean", PRBS)


def test_rx_eye_is_taken_at_the_cmos_threshold():
    trace = load("eye_080")
    measured, _ = eye_opening(trace["time"], trace["sent"], trace["rx"], START, PERIOD, PRBS, threshold=0.6)
    assert measured == pytest.approx(1.0, abs=0.01)
    shifted = [value + 0.5 for value in trace["diff"]]
    measured, _ = eye_opening(trace["time"], trace["sent"], shifted, START, PERIOD, PRBS, threshold=0.5)
    assert measured == pytest.approx(0.8, abs=0.01)


def test_garbled_trace_fails():
    with pytest.raises(TraceError):
        load("garbled")


def test_missing_trace_fails():
    with pytest.raises(TraceError):
        load("absent")


def test_missing_vector_fails():
    with pytest.raises(TraceError):
        read_wrdata(CASES / "eye_080.dat", ["sent", "summer"])
