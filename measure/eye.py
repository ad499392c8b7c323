"""Horizontal eye opening at the threshold crossings of a received trace"""
from .errors import count_errors
from .prbs import LEAD_BITS
from .waveform import crossings


def eye_opening(time, sent, received, start, period, pattern, threshold=0.0, lead_bits=LEAD_BITS):
    """Opening in UI: one period less the spread of the threshold crossings about their sent edges.

    A bit error, a sent edge with no crossing near it, or a crossing that belongs to no sent
    edge closes the eye. Returns (opening in UI, crossings matched).
    """
    errors, latency, _ = count_errors(time, sent, received, start, period, pattern,
                                      threshold=threshold, lead_bits=lead_bits)
    if errors:
        return 0.0, 0

    # Expect a crossing half a bit before each sampling instant that follows a sent edge
    total = len(pattern)
    expected = [start + k * period + latency - period / 2
                for k in range(lead_bits + 1, total) if pattern[k] != pattern[k - 1]]

    # Take every crossing between the first and last checked samples
    window_start = start + lead_bits * period + latency
    window_stop = start + (total - 1) * period + latency
    found = crossings(time, received, threshold, window_start, window_stop)
    if len(found) != len(expected):
        return 0.0, 0

    # Spread of crossings about their edges
    deviations = [crossing - edge for edge, crossing in zip(expected, found)]
    if any(abs(deviation) >= period / 2 for deviation in deviations):
        return 0.0, 0
    spread = max(deviations) - min(deviations)
    return max(0.0, 1.0 - spread / period), len(found)
