#!/usr/bin/env python3
"""Offset and window of one sample from its static sweeps"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.hysteresis import offset_and_window, read_sweep, refer_to_input, threshold  # noqa: E402
from measure.waveform import TraceError  # noqa: E402


def read_values(path):
    """The name = value lines that the deck writes beside its sweeps."""
    if not path.exists():
        raise TraceError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            values[name.strip()] = value.strip()
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample = os.environ.get("SIGNOFF_SEED", "nominal")

    # Read the deck's own figures
    try:
        values = read_values(folder / "offset_values.txt")
        gain = float(values["preamp_gain"])
        dividers = float(values["divider_low"]), float(values["divider_high"])
    except (TraceError, KeyError, ValueError) as error:
        sys.exit(f"offset_post: sample {sample} has no pre-amp gain or divider: {error}")

    # Find both static thresholds and refer them to the receiver input
    try:
        up = threshold(*read_sweep(folder / "sweep_up.dat"), rising=True)
        down = threshold(*read_sweep(folder / "sweep_down.dat"), rising=False)
        up_input = refer_to_input(up, gain, dividers[0])
        down_input = refer_to_input(down, gain, dividers[1])
        offset, window = offset_and_window(up_input, down_input)
    except TraceError as error:
        sys.exit(f"offset_post: sample {sample} gives no static threshold: {error}")
    print(f"preamp_gain = {gain:.4f}")
    print(f"divider_low = {dividers[0]:.4f}")
    print(f"divider_high = {dividers[1]:.4f}")
    print(f"up_path_mv = {up * 1e3:.3f}")
    print(f"down_path_mv = {down * 1e3:.3f}")
    print(f"up_threshold_mv = {up_input * 1e3:.4f}")
    print(f"down_threshold_mv = {down_input * 1e3:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"window_mv = {window * 1e3:.4f}")

    # Name a sample whose strongest pulse left hyst unflipped, without voiding its static figures
    for edge in ("set", "reset"):
        if values.get(f"{edge}_threshold_mv", "none") == "none":
            print(f"offset_post: sample {sample} has no {edge} pulse threshold, because its strongest pulse did not flip hyst")


if __name__ == "__main__":
    main()
