#!/usr/bin/env python3
"""Errors and eyes of a received pattern."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.errors import count_errors, sent_bits  # noqa: E402
from measure.eye import eye_opening  # noqa: E402
from measure.patterns import PATTERNS  # noqa: E402
from measure.prbs import SETTLE_NS, is_prbs7  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

SENT = "v(data_p)"
OUTPUT = "v(rx_out)"
SUMMER = ("v(xrx.sum_p)", "v(xrx.sum_n)")


def measure_received(trace_path, pattern_name, supply):
    """Errors, eyes and latency of one received.dat, in the order they are printed."""
    pattern = PATTERNS[pattern_name]
    period = pattern.period
    start = SETTLE_NS * 1e-9
    middle = supply / 2

    # Read the run's traces
    trace = read_wrdata(trace_path, [SENT, OUTPUT, *SUMMER])
    time = trace["time"]
    summer = [p - n for p, n in zip(trace[SUMMER[0]], trace[SUMMER[1]])]
    bits = pattern.bits

    # Count errors at the CMOS output and open both eyes
    if pattern.is_prbs7 and not is_prbs7(sent_bits(time, trace[SENT], start, period, bits)):
        raise TraceError("the sent stream is not PRBS7 (x^7 + x^6 + 1)")
    errors, latency, _ = count_errors(time, trace[SENT], trace[OUTPUT], start, period, bits, threshold=middle)
    summer_errors, _, _ = count_errors(time, trace[SENT], summer, start, period, bits, threshold=0.0)
    opening, edges = eye_opening(time, trace[SENT], summer, start, period, bits)
    rx_opening, rx_edges = eye_opening(time, trace[SENT], trace[OUTPUT], start, period, bits, threshold=middle)

    # Take the latency from the transmitter's input edge to the output edge, half a bit before the sampling instant
    return {
        "errors": errors,
        "eye_ui": opening,
        "rx_eye_ui": rx_opening,
        "summer_errors": summer_errors,
        "latency_ps": (latency - period / 2) * 1e12,
        "eye_edges": edges,
        "rx_eye_edges": rx_edges,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(sys.argv) != 2 or sys.argv[1] not in PATTERNS:
        sys.exit(f"receive_post: name one pattern of {', '.join(PATTERNS)}")
    supply = os.environ.get("SIGNOFF_VDDD")
    if supply is None:
        sys.exit("receive_post: SIGNOFF_VDDD is not set, so the output threshold is unknown")

    # Measure the run and print its figures
    try:
        figures = measure_received(folder / "received.dat", sys.argv[1], float(supply))
    except TraceError as error:
        sys.exit(f"receive_post: {error}")
    print(f"errors = {figures['errors']}")
    print(f"eye_ui = {figures['eye_ui']:.4f}")
    print(f"rx_eye_ui = {figures['rx_eye_ui']:.4f}")
    print(f"summer_errors = {figures['summer_errors']}")
    print(f"latency_ps = {figures['latency_ps']:.1f}")
    print(f"eye_edges = {figures['eye_edges']}")
    print(f"rx_eye_edges = {figures['rx_eye_edges']}")


if __name__ == "__main__":
    main()
