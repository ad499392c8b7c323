#!/usr/bin/env python3
"""Injected pulse at the paths' input, referred to the receiver input."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.pulses import smallest_pulse  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

SENT = "v(test_data)"
PATH = ("v(xacrx.path_p)", "v(xacrx.path_n)")

# Skip the first cycles after test_en, while the driver unparks
SKIP_S = 8 * 1.6e-9
WINDOW_S = 400e-12


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Take the pre-amp gain that the deck printed
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    found = re.findall(r"(?m)^preamp_gain = (\S+)", log)
    if len(found) != 1:
        sys.exit("selftest_post: the run printed no single preamp_gain")
    gain = float(found[0])
    enable = re.findall(r"(?m)^selftest: hyst starts at \S+ V, test_en at (\S+) s", log)
    if len(enable) != 1:
        sys.exit("selftest_post: the run printed no single test_en time")
    enable_s = float(enable[0])
    if not gain > 1:
        sys.exit(f"selftest_post: a pre-amp gain of {gain} cannot refer the pulse")

    # Find the weakest injected pulse at the paths' input
    try:
        trace = read_wrdata(folder / "injected.dat", [SENT, *PATH])
        path = [p - n for p, n in zip(trace[PATH[0]], trace[PATH[1]])]
        stop = trace["time"][-1] - WINDOW_S
        _, weakest = smallest_pulse(trace["time"], trace[SENT], path, enable_s + SKIP_S, stop, WINDOW_S)
    except TraceError as error:
        sys.exit(f"selftest_post: {error}")
    print(f"path_pulse_mv = {weakest * 1000:.3f}")
    print(f"p_mv = {weakest / gain * 1000:.3f}")


if __name__ == "__main__":
    main()
