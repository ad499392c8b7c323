#!/usr/bin/env python3
"""Bit patterns for the receiver benches."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.patterns import PATTERNS  # noqa: E402
from measure.prbs import LEAD_BITS, SETTLE_NS  # noqa: E402

EDGE_PS = 25.0

# The amplitude is calibrated on the first eight bits of the lead-in, whose pulses are the pattern's largest
CALIBRATION_BITS = 8

# Run on past the last bit, so the latency search has room
TAIL_BITS = 3


def pwl(bits, period_ps, invert):
    """PWL points of one NRZ rail, idle low until the first bit."""
    level = (lambda bit: 1 - bit) if invert else (lambda bit: bit)
    points = [(0.0, level(0))]
    previous = level(0)
    for index, bit in enumerate(bits):
        start = SETTLE_NS * 1000 + index * period_ps
        value = level(bit)
        if value != previous:
            points.append((start - EDGE_PS / 2, previous))
            points.append((start + EDGE_PS / 2, value))
            previous = value
    values = " ".join(f"{time:.1f}p {'{vddd}' if value else '0'}" for time, value in points)
    return f"PWL({values})"


def stimulus(pattern):
    period_ns = 1.0 / pattern.rate_gbps
    times = {
        "settle_time": SETTLE_NS,
        "calibration_stop": SETTLE_NS + CALIBRATION_BITS * period_ns,
        "checked_start": SETTLE_NS + LEAD_BITS * period_ns,
        "checked_stop": SETTLE_NS + len(pattern.bits) * period_ns,
        "stop_time": SETTLE_NS + (len(pattern.bits) + TAIL_BITS) * period_ns,
    }
    lines = [f"* {pattern.title} stimulus at {pattern.rate_gbps:g} Gb/s, written by benches/stimulus.py",
             f".param bit_period={period_ns * 1000:g}p"]
    for name, value in times.items():
        lines += [f".param {name}={value:.6g}n", f".csparam {name}={{{name}}}"]
    lines += [f"Vdata_p data_p 0 {pwl(pattern.bits, period_ns * 1000, invert=False)}",
              f"Vdata_n data_n 0 {pwl(pattern.bits, period_ns * 1000, invert=True)}", ""]
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/stimulus")
    folder.mkdir(parents=True, exist_ok=True)
    for name, pattern in PATTERNS.items():
        path = folder / f"{name}.spice"
        path.write_text(stimulus(pattern))
        print(f"stimulus: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
