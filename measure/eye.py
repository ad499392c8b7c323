"""Horizontal eye opening at the zero crossings of a differential trace"""
from .errors import count_errors, sent_bits
from .prbs import CHECKED_BITS, LEAD_BITS
from .waveform import crossings


def eye_opening(time, sent, differential, start, period, lead_bits=LEAD_BITS, checked_bits=CHECKED_BITS):
    """Opening in UI: one period less the spread of the zero crossings about their sent edges.

    A bit error, a sent edge with no crossing near it, or a crossing that belongs to no sent
    edge closes the eye. Returns (opening in UI, crossings matched).
    """
    errors, latency, _ = count_errors(time, sent, differential, start, period, threshold=0.0,
                                      lead_bits=lead_bits, checked_bits=checked_bits)
    if errors:
        return 0.0, 0

    # Expect a crossing half a bit before each sampling instant that follows a sent edge
    bits = sent_bits(time, sent, start, period, lead_bits + checked_bits)
    expected = [start + k * period + latency - period / 2
                for k in range(lead_bits + 1, lead_bits + checked_bits) if bits[k] != bits[k - 1]]

    # Take every crossing between the first and last checked samples
    window_start = start + lead_bits * period + latency
    window_stop = start + (lead_bits + checked_bits - 1) * period + latency
    found = crossings(time, differential, 0.0, window_start, window_stop)
    if len(found) != len(expected):
        return 0.0, 0

    # Spread of crossings about their edges
    deviations = [crossing - edge for edge, crossing in zip(expected, found)]
    if any(abs(deviation) >= period / 2 for deviation in deviations):
        return 0.0, 0
    spread = max(deviations) - min(deviations)
    return max(0.0, 1.0 - spread / period), len(found)
