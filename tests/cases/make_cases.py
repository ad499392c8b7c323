#!/usr/bin/env python3
"""Synthetic receiver traces for the measurement tests."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.prbs import CHECKED_BITS, LEAD_BITS, SETTLE_NS, prbs7  # noqa: E402
from measure.runs import run_length_pattern  # noqa: E402

PERIOD = 200e-12
START = SETTLE_NS * 1e-9
EDGE = 20e-12
LATENCY = 330e-12
BITS = LEAD_BITS + CHECKED_BITS
HERE = Path(__file__).resolve().parent


def nrz(bits, low, high, delay, shifts=None, stop=None):
    """Breakpoints of an NRZ trace with linear edges centred on each bit boundary plus its shift."""
    level = lambda bit: high if bit else low
    points = [(0.0, level(0))]
    previous = 0
    edge_number = 0
    for index, bit in enumerate(bits):
        if bit == previous:
            continue
        centre = START + index * PERIOD + delay
        if shifts and index > 0:
            centre += shifts[edge_number % len(shifts)] * PERIOD
        edge_number += 1
        points += [(centre - EDGE / 2, level(previous)), (centre + EDGE / 2, level(bit))]
        previous = bit
    end = stop if stop is not None else START + (len(bits) + 4) * PERIOD + delay
    points.append((end, level(previous)))
    return [point for point in points if point[0] <= end]


def write(name, traces, stop=None, garble=False):
    """Sample every trace on the union of their breakpoints and write a wrdata-style file."""
    def at(points, when):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= when <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        return points[-1][1]

    instants = sorted({t for points in traces.values() for t, _ in points})
    if stop is not None:
        instants = [t for t in instants if t <= stop]
    rows = [" ".join(["time"] + list(traces))]
    for when in instants:
        rows.append(" ".join(f"{value:.9e}" for value in [when] + [at(points, when) for points in traces.values()]))
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    (HERE / f"{name}.dat").write_text("\n".join(rows) + "\n")
    print(f"make_cases: wrote {name}.dat ({len(rows) - 1} rows)", flush=True)


def main():
    bits = prbs7(BITS + 4)
    sent = nrz(bits, 0.0, 1.2, 0.0)
    received = nrz(bits, 0.0, 1.2, LATENCY)

    # Opening of 0.8 UI, edges alternately 0.1 UI early and late
    write("eye_080", {"sent": sent, "rx": received, "diff": nrz(bits, -0.3, 0.3, LATENCY, [-0.1, 0.1])})

    # Opening of 0.6 UI
    write("eye_060", {"sent": sent, "rx": received, "diff": nrz(bits, -0.3, 0.3, LATENCY, [-0.2, 0.2])})

    # Unequal early and late shifts, in both orders
    write("eye_080_early_first", {"sent": sent, "rx": received, "diff": nrz(bits, -0.3, 0.3, LATENCY, [-0.15, 0.05])})
    write("eye_080_late_first", {"sent": sent, "rx": received, "diff": nrz(bits, -0.3, 0.3, LATENCY, [0.05, -0.15])})

    # Two neighbouring unequal bits swapped inside the checked bits
    swapped = list(bits)
    k = next(k for k in range(LEAD_BITS + 40, BITS) if swapped[k] != swapped[k + 1])
    swapped[k], swapped[k + 1] = swapped[k + 1], swapped[k]
    write("swapped_edge", {"sent": sent, "rx": nrz(swapped, 0.0, 1.2, LATENCY),
                           "diff": nrz(swapped, -0.3, 0.3, LATENCY)})

    # Inverted and stuck outputs
    inverted = [1 - bit for bit in bits]
    write("inverted", {"sent": sent, "rx": nrz(inverted, 0.0, 1.2, LATENCY), "diff": nrz(inverted, -0.3, 0.3, LATENCY)})
    write("stuck_low", {"sent": sent, "rx": [(0.0, 0.0), (START + (BITS + 4) * PERIOD, 0.0)],
                        "diff": [(0.0, -0.3), (START + (BITS + 4) * PERIOD, -0.3)]})

    # Not PRBS7 at the transmitter
    wrong = list(bits)
    wrong[LEAD_BITS + 20] ^= 1
    write("not_prbs7", {"sent": nrz(wrong, 0.0, 1.2, 0.0), "rx": received, "diff": nrz(bits, -0.3, 0.3, LATENCY)})

    # Truncated after 100 bits, and garbled
    write("truncated", {"sent": sent, "rx": received, "diff": nrz(bits, -0.3, 0.3, LATENCY)},
          stop=START + 100 * PERIOD)
    write("garbled", {"sent": sent, "rx": received, "diff": nrz(bits, -0.3, 0.3, LATENCY)}, garble=True)



def run_length_cases():
    bits = run_length_pattern()
    sent = nrz(bits, 0.0, 1.2, 0.0)
    write("runs_clean", {"sent": sent, "rx": nrz(bits, 0.0, 1.2, LATENCY),
                         "diff": nrz(bits, -0.3, 0.3, LATENCY, [-0.1, 0.1])})

    # Lose the single 1 that ends the run of 13 zeros
    lost = list(bits)
    k = next(k for k in range(LEAD_BITS, len(bits) - 14)
             if lost[k - 1] == 1 and lost[k:k + 13] == [0] * 13 and lost[k + 13] == 1)
    lost[k + 13] = 0
    write("runs_lost_bit", {"sent": sent, "rx": nrz(lost, 0.0, 1.2, LATENCY), "diff": nrz(lost, -0.3, 0.3, LATENCY)})

    # Swap the last two bits of a 1010 stretch before a long run
    swapped = list(bits)
    k = next(k for k in range(LEAD_BITS + 40, len(bits) - 10) if swapped[k + 1:k + 10] == [swapped[k + 1]] * 9
             and swapped[k] != swapped[k + 1])
    swapped[k - 1], swapped[k] = swapped[k], swapped[k - 1]
    write("runs_swapped_edge", {"sent": sent, "rx": nrz(swapped, 0.0, 1.2, LATENCY),
                                "diff": nrz(swapped, -0.3, 0.3, LATENCY)})


def pulses(amplitudes, signs=None):
    """Sent NRZ edges every two bits, each followed by a triangular pulse of the given height."""
    sent, pulse = [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0.0
    for k, height in enumerate(amplitudes):
        edge = START + 2 * k * PERIOD
        level = 1.2 - level
        sign = (1 if level else -1) * (signs[k] if signs else 1)
        sent += [(edge - EDGE / 2, 1.2 - level), (edge + EDGE / 2, level)]
        pulse += [(edge + 10e-12, 0.0), (edge + 60e-12, sign * height), (edge + 160e-12, 0.0)]
    end = START + (2 * len(amplitudes) + 2) * PERIOD
    sent.append((end, level))
    pulse.append((end, 0.0))
    return sent, pulse


def pulse_cases():
    heights = [0.05, 0.045, 0.05, 0.048, 0.05, 0.05]
    for name, values, signs in [
        ("pulses_weak_third", heights[:2] + [0.02] + heights[3:], None),
        ("pulses_weak_first", [0.02] + heights[1:], None),
        ("pulses_weak_last", heights[:-1] + [0.02], None),
        ("pulses_swapped", heights, [1, 1, -1, 1, 1, 1]),
    ]:
        sent, pulse = pulses(values, signs)
        write(name, {"sent": sent, "pulse": pulse})


if __name__ == "__main__":
    main()
    run_length_cases()
    pulse_cases()
