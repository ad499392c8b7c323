#!/usr/bin/env python3
"""PRBS7 stimulus for the receiver benches."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.prbs import CHECKED_BITS, LEAD_BITS, SETTLE_NS, prbs7  # noqa: E402

EDGE_PS = 25.0
RATES_GBPS = {"5g": 5.0, "8g": 8.0}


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


def stimulus(name, rate_gbps):
    period_ps = 1000.0 / rate_gbps
    bits = prbs7(LEAD_BITS + CHECKED_BITS)
    stop_ns = SETTLE_NS + (len(bits) + 2) * period_ps / 1000
    return "\n".join([
        f"* PRBS7 stimulus at {rate_gbps:g} Gb/s, written by benches/stimulus.py",
        f".param bit_period={period_ps:g}p settle_time={SETTLE_NS:g}n stop_time={stop_ns:.4g}n",
        f".param checked_start={SETTLE_NS + LEAD_BITS * period_ps / 1000:.4g}n",
        f".param checked_stop={SETTLE_NS + (LEAD_BITS + CHECKED_BITS) * period_ps / 1000:.4g}n",
        f"Vdata_p data_p 0 {pwl(bits, period_ps, invert=False)}",
        f"Vdata_n data_n 0 {pwl(bits, period_ps, invert=True)}",
        "",
    ])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/stimulus")
    folder.mkdir(parents=True, exist_ok=True)
    for name, rate in RATES_GBPS.items():
        path = folder / f"prbs7_{name}.spice"
        path.write_text(stimulus(name, rate))
        print(f"stimulus: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
