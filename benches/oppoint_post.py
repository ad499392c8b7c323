#!/usr/bin/env python3
"""Tail headroom and current"""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure.waveform import TraceError  # noqa: E402
from oppoint_probes import tails, vdsat_vector  # noqa: E402

# Average over the last part of the settled transient
WINDOW_S = 2e-9


@dataclass
class Reading:
    label: str
    vds: float
    vdsat: float
    current: float
    design: float
    judged: bool = True

    @property
    def margin(self):
        return self.vds - self.vdsat

    @property
    def error(self):
        return self.current / self.design - 1


def read_columns(path, names):
    """Columns of a wrdata file written with 'all', by the first column of each name."""
    path = Path(path)
    if not path.exists():
        raise TraceError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TraceError(f"{path} holds no trace")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise TraceError(f"{path} lacks the vectors {', '.join(missing)}")
    positions = {name: header.index(name) for name in ["time", *names]}
    columns = {name: [] for name in positions}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TraceError(f"{path}:{number} has {len(fields)} fields, the header {len(header)}")
        for name, position in positions.items():
            try:
                value = float(fields[position])
            except ValueError:
                raise TraceError(f"{path}:{number} is not numeric") from None
            if value != value or abs(value) == float("inf"):
                raise TraceError(f"{path}:{number} holds a value that is not finite")
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise TraceError(f"{path} has no rising time axis")
    return columns


def mean_over_end(time, values, window=WINDOW_S):
    """Time-weighted mean of a trace over its last window."""
    start = time[-1] - window
    if start < time[0]:
        raise TraceError(f"the trace spans {time[-1] - time[0]:.3g} s, shorter than the {window:.3g} s window")
    total = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), time[index]
        if high <= low:
            continue
        share = (low - time[index - 1]) / (time[index] - time[index - 1])
        value_low = values[index - 1] + share * (values[index] - values[index - 1])
        total += (value_low + values[index]) / 2 * (high - low)
    return total / window


def worst_margin(readings):
    if not readings:
        raise TraceError("no tail was read")
    return min(readings, key=lambda reading: reading.margin)


def worst_error(readings):
    """Worst current error among the tails held to their design current."""
    judged = [reading for reading in readings if reading.judged]
    if not judged:
        raise TraceError("no tail with a design current was read")
    return max(judged, key=lambda reading: abs(reading.error))


def read_tails(path, found):
    """One reading per tail from the deck's wrdata file."""
    columns = {}
    for tail in found:
        columns[tail.index] = (tail.label, f"vprobe_{tail.index}#branch", vdsat_vector(tail))
    names = [name for triple in columns.values() for name in triple]
    trace = read_columns(path, names)
    readings = []
    for tail in found:
        net, meter, vdsat = columns[tail.index]
        current = mean_over_end(trace["time"], trace[meter])
        if current <= 0:
            raise TraceError(f"{tail.label} carries {current:.3g} A, which is not a tail current")
        readings.append(Reading(tail.label, mean_over_end(trace["time"], trace[net]),
                                mean_over_end(trace["time"], trace[vdsat]), current, tail.design_a, tail.judged))
    return readings


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read every tail
    found = tails()
    print(f"oppoint_post: reading {len(found)} tails", flush=True)
    readings = read_tails(folder / "oppoint.dat", found)

    # List them, vbg tails against their width's current for reference only
    for reading in readings:
        against = "" if reading.judged else ", not judged on vbg"
        print(f"oppoint_post: {reading.label:26s} V_DS {reading.vds * 1e3:6.1f} mV, V_DSsat {reading.vdsat * 1e3:6.1f} mV,"
              f" margin {reading.margin * 1e3:6.1f} mV, {reading.current * 1e6:7.1f} uA of {reading.design * 1e6:7.1f} uA"
              f" ({reading.error * 100:+.1f}%{against})", flush=True)

    # Report the worst of each, and the worst vbg tail on its own
    margin = worst_margin(readings)
    error = worst_error(readings)
    gain_line = worst_margin([reading for reading in readings if not reading.judged])
    print(f"oppoint_post: worst margin at {margin.label}, worst current at {error.label}", flush=True)
    print(f"margin_mv = {margin.margin * 1e3:.2f}")
    print(f"current_error_pct = {abs(error.error) * 100:.2f}")
    print(f"vbg_margin_mv = {gain_line.margin * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, TraceError) as failure:
        print(f"oppoint_post: {failure}", file=sys.stderr)
        sys.exit(1)
