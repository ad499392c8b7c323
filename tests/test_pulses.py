"""Pulse measurement"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.pulses import pulse_peaks, smallest_pulse  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-12
START = 1e-9
WINDOW = 200e-12


def weakest(name, stop=None):
    trace = read_wrdata(CASES / f"{name}.dat", ["sent", "pulse"])
    stop = stop if stop is not None else START + 11 * PERIOD
    return smallest_pulse(trace["time"], trace["sent"], trace["pulse"], START - PERIOD / 2, stop, WINDOW)


@pytest.mark.parametrize("name, edge", [("pulses_weak_first", 0), ("pulses_weak_third", 2), ("pulses_weak_last", 5)])
def test_weakest_pulse_is_found_wherever_it_lies(name, edge):
    when, peak = weakest(name)
    assert peak == pytest.approx(0.02, abs=1e-4)
    assert when == pytest.approx(START + 2 * edge * PERIOD, abs=1e-12)


def test_every_pulse_is_measured_at_its_height():
    trace = read_wrdata(CASES / "pulses_weak_third.dat", ["sent", "pulse"])
    peaks = pulse_peaks(trace["time"], trace["sent"], trace["pulse"], START - PERIOD / 2, START + 11 * PERIOD, WINDOW)
    assert [round(peak, 4) for _, peak in peaks] == [0.05, 0.045, 0.02, 0.048, 0.05, 0.05]


def test_pulse_against_its_edge_has_no_strength():
    _, peak = weakest("pulses_swapped")
    assert peak == pytest.approx(0.0, abs=1e-4)


def test_window_past_the_trace_fails():
    with pytest.raises(TraceError):
        weakest("pulses_weak_third", stop=START + 20 * PERIOD)
