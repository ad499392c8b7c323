#!/usr/bin/env python3
"""Pre-amplifier pulse ratio"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.pulses import smallest_pulse  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

SENT = "v(data_p)"
OUTPUT = "vout"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read the settings the deck handed over
    settings = read_wrdata(folder / "preamp_settings.dat", ["settings"])["settings"]
    if len(settings) != 5:
        raise TraceError(f"preamp_settings.dat holds {len(settings)} settings, not 5")
    dc_gain, bit_period, checked_start, checked_stop, vin_pp_mv = settings
    if dc_gain <= 0 or bit_period <= 0 or checked_stop <= checked_start or vin_pp_mv <= 0:
        raise TraceError(f"settings out of range: {settings}")

    # Read the waveforms
    trace = read_wrdata(folder / "preamp.dat", [SENT, OUTPUT])
    print(f"preamp_post: {len(trace['time'])} samples, dc gain {dc_gain:.3f}", flush=True)

    # Refer the smallest pulse of the checked bits to the input
    edge, peak = smallest_pulse(trace["time"], trace[SENT], trace[OUTPUT],
                                checked_start, checked_stop, bit_period)
    print(f"preamp_post: smallest pulse after the edge at {edge * 1e9:.3f} ns", flush=True)
    p_mv = peak / dc_gain * 1000
    print(f"p_mv = {p_mv:.3f}")
    print(f"p_ratio = {p_mv / (vin_pp_mv / 2):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, TraceError) as error:
        print(f"preamp_post: {error}", file=sys.stderr)
        sys.exit(1)
