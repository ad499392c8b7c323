"""Waveform files written by ngspice"""
import math
from pathlib import Path


class TraceError(ValueError):
    """A trace that is missing, garbled or too short to judge."""


def read_columns(path):
    """Header and columns of a wrdata file (wr_singlescale, wr_vecnames), every value finite."""
    path = Path(path)
    if not path.exists():
        raise TraceError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TraceError(f"{path} is empty")
    header = lines[0].split()
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TraceError(f"{path}:{number} has {len(fields)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TraceError(f"{path}:{number} is not numeric: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}:{number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return header, columns


def read_wrdata(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by vector name, time first."""
    header, columns = read_columns(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise TraceError(f"{path} lacks the vectors {', '.join(missing)}")
    time = columns[header[0]]
    if len(time) < 2 or time[-1] <= time[0] or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise TraceError(f"{path} has no rising time axis")
    return {"time": time, **{name: columns[name] for name in names}}


def value_at(time, values, when):
    """Linear interpolation of a trace at one instant inside it."""
    if when < time[0] or when > time[-1]:
        raise TraceError(f"instant {when:.4g} s lies outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, threshold, start, stop):
    """Instants where a trace crosses a threshold between start and stop, either way."""
    found = []
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before = values[index - 1] - threshold
        after = values[index] - threshold
        if (before < 0) != (after < 0):
            when = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if start <= when <= stop:
                found.append(when)
    return found
