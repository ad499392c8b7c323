#!/usr/bin/env python3
"""Errors and eyes of a received pattern."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.errors import count_errors, sent_bits  # noqa: E402
from measure.eye import eye_opening  # noqa: E402
from measure.patterns import PATTERNS  # noqa: E402
from measure.prbs import CHECKED_BITS, LEAD_BITS, SETTLE_NS, is_prbs7  # noqa: E402
from measure.pulses import smallest_pulse  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

SENT = "v(data_p)"
OUTPUT = "v(rx_out)"
SUMMER = ("v(xrx.sum_p)", "v(xrx.sum_n)")
PATH = ("v(xrx.path_p)", "v(xrx.path_n)")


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


def weakest_pulse(trace_path, pattern_name, log_text):
    """Weakest pulse over the checked bits at the paths' input, there and referred to the receiver input (V)."""
    found = re.findall(r"(?m)^preamp_gain = (\S+)", log_text)
    if len(found) != 1:
        raise TraceError("the run printed no single preamp_gain")
    gain = float(found[0])
    if not gain > 1:
        raise TraceError(f"a pre-amp gain of {gain} cannot refer the pulse")
    pattern = PATTERNS[pattern_name]
    period = pattern.period
    start = SETTLE_NS * 1e-9 + LEAD_BITS * period
    stop = start + CHECKED_BITS * period
    trace = read_wrdata(trace_path, [SENT, *PATH])
    path = [p - n for p, n in zip(trace[PATH[0]], trace[PATH[1]])]
    _, weakest = smallest_pulse(trace["time"], trace[SENT], path, start, stop - period, period)
    return weakest, weakest / gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    arguments = [word for word in sys.argv[1:] if word != "--pulses"]
    if len(arguments) != 1 or arguments[0] not in PATTERNS:
        sys.exit(f"receive_post: name one pattern of {', '.join(PATTERNS)}, and --pulses for the weakest pulse")
    pattern_name = arguments[0]
    supply = os.environ.get("SIGNOFF_VDDD")
    if supply is None:
        sys.exit("receive_post: SIGNOFF_VDDD is not set, so the output threshold is unknown")

    # Measure the run and print its figures
    try:
        figures = measure_received(folder / "received.dat", pattern_name, float(supply))
    except TraceError as error:
        sys.exit(f"receive_post: {error}")
    print(f"errors = {figures['errors']}")
    print(f"eye_ui = {figures['eye_ui']:.4f}")
    print(f"rx_eye_ui = {figures['rx_eye_ui']:.4f}")
    print(f"summer_errors = {figures['summer_errors']}")
    print(f"latency_ps = {figures['latency_ps']:.1f}")
    print(f"eye_edges = {figures['eye_edges']}")
    print(f"rx_eye_edges = {figures['rx_eye_edges']}")

    # Print the weakest pulse at the paths' input, which the flip rule is judged on
    if "--pulses" in sys.argv[1:]:
        log = folder / "run.log"
        try:
            path_v, referred_v = weakest_pulse(folder / "received.dat", pattern_name, log.read_text() if log.exists() else "")
        except TraceError as error:
            sys.exit(f"receive_post: {error}")
        print(f"weakest_path_mv = {path_v * 1000:.3f}")
        print(f"weakest_pulse_mv = {referred_v * 1000:.3f}")


if __name__ == "__main__":
    main()
