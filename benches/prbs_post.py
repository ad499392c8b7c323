#!/usr/bin/env python3
"""Errors and eye of a PRBS7 run."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.errors import count_errors  # noqa: E402
from measure.eye import eye_opening  # noqa: E402
from measure.prbs import SETTLE_NS  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

SENT = "v(data_p)"
OUTPUT = "v(rx_out)"
SUMMER = ("v(xrx.sum_p)", "v(xrx.sum_n)")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rate_gbps = float(sys.argv[1])
    period = 1e-9 / rate_gbps
    start = SETTLE_NS * 1e-9
    supply = os.environ.get("SIGNOFF_VDDD")
    if supply is None:
        sys.exit("prbs_post: SIGNOFF_VDDD is not set, so the output threshold is unknown")

    # Read the run's traces
    try:
        trace = read_wrdata(folder / "prbs.dat", [SENT, OUTPUT, *SUMMER])
    except TraceError as error:
        sys.exit(f"prbs_post: {error}")
    time = trace["time"]
    summer = [p - n for p, n in zip(trace[SUMMER[0]], trace[SUMMER[1]])]

    # Count errors at the CMOS output and open the summer's eye
    try:
        errors, latency, _ = count_errors(time, trace[SENT], trace[OUTPUT], start, period,
                                          threshold=float(supply) / 2)
        summer_errors, _, _ = count_errors(time, trace[SENT], summer, start, period, threshold=0.0)
        opening, edges = eye_opening(time, trace[SENT], summer, start, period)
    except TraceError as error:
        sys.exit(f"prbs_post: {error}")
    print(f"errors = {errors}")
    print(f"eye_ui = {opening:.4f}")
    print(f"summer_errors = {summer_errors}")
    # Report the latency from the transmitter's input edge to the output edge, half a bit before the sampling instant
    print(f"latency_ps = {(latency - period / 2) * 1e12:.1f}")
    print(f"eye_edges = {edges}")


if __name__ == "__main__":
    main()
