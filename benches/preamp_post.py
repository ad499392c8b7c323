#!/usr/bin/env python3
"""Pre-amplifier pulse ratio"""
import math
import os
import sys
from pathlib import Path


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or len(set(names)) != len(names):
        raise ValueError(f"{path} has no usable header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number} holds {field}")
            columns[name].append(value)
    if not columns[names[0]]:
        raise ValueError(f"{path} holds no samples")
    return columns


def edges(time, data, start, stop):
    """Times and signs of the data crossings of mid-level between start and stop."""
    middle = (max(data) + min(data)) / 2
    found = []
    for index in range(1, len(time)):
        before, after = data[index - 1] - middle, data[index] - middle
        if before * after < 0 or (after == 0 and before != 0):
            t = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if start <= t <= stop:
                found.append((t, 1 if after > before else -1))
    return found


def pulse_peaks(time, signal, crossings, window):
    """Peak of the signal in the direction of each edge, within one window after it."""
    peaks = []
    for edge_time, sign in crossings:
        values = [sign * v for t, v in zip(time, signal) if edge_time <= t <= edge_time + window]
        if not values:
            raise ValueError(f"no samples after the edge at {edge_time:.4g} s")
        peaks.append(max(values))
    return peaks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read the deck's results
    settings = read_columns(folder / "preamp_settings.dat")
    values = settings.get("settings")
    if values is None or len(values) != 5:
        raise ValueError("preamp_settings.dat does not hold the five settings")
    dc_gain, bit_period, checked_start, checked_stop, vin_pp_mv = values
    if dc_gain <= 0 or bit_period <= 0 or checked_stop <= checked_start or vin_pp_mv <= 0:
        raise ValueError(f"settings out of range: {values}")
    waves = read_columns(folder / "preamp.dat")
    time = waves[next(iter(waves))]
    print(f"preamp_post: {len(time)} samples, dc gain {dc_gain:.3f}", flush=True)
    if time[-1] < checked_stop:
        raise ValueError(f"trace ends at {time[-1]:.4g} s, before the checked bits end")

    # Find the edges of the checked bits
    crossings = edges(time, waves["v(data_p)"], checked_start, checked_stop)
    if len(crossings) < 32:
        raise ValueError(f"only {len(crossings)} edges among the checked bits")
    print(f"preamp_post: {len(crossings)} edges", flush=True)

    # Refer the smallest pulse to the input
    peaks = pulse_peaks(time, waves["vout"], crossings, bit_period)
    p_mv = min(peaks) / dc_gain * 1000
    print(f"p_mv = {p_mv:.3f}")
    print(f"p_ratio = {p_mv / (vin_pp_mv / 2):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, StopIteration) as error:
        print(f"preamp_post: {error}", file=sys.stderr)
        sys.exit(1)
