"""Bit error count of a received NRZ trace"""
import cmath
import math

from .prbs import LEAD_BITS
from .waveform import TraceError, crossings, value_at

# Longest latency searched, in bits
MAX_LATENCY_BITS = 8


def sample_bits(time, values, threshold, first_instant, period, count):
    return [int(value_at(time, values, first_instant + k * period) > threshold) for k in range(count)]


def sent_bits(time, values, start, period, pattern):
    """Bits of the transmitter's input at each bit centre, which must be the bench's own pattern."""
    threshold = (max(values) + min(values)) / 2
    bits = sample_bits(time, values, threshold, start + period / 2, period, len(pattern))
    if bits != list(pattern):
        first = next(k for k, (got, want) in enumerate(zip(bits, pattern)) if got != want)
        raise TraceError(f"the sent stream differs from the bench's pattern from bit {first} on")
    return bits


def eye_phase(time, values, threshold, start, stop, period):
    """Mean phase of the trace's own threshold crossings within a bit, as a fraction of the period."""
    edges = crossings(time, values, threshold, start, stop)
    if not edges:
        return 0.0
    vector = sum(cmath.exp(2j * math.pi * ((edge - start) / period % 1.0)) for edge in edges)
    if abs(vector) == 0:
        return 0.0
    return (cmath.phase(vector) / (2 * math.pi)) % 1.0


def count_errors(time, sent, received, start, period, pattern, threshold=None, lead_bits=LEAD_BITS):
    """Errors over the bits after the lead-in, at the latency with fewest errors, sampled at the centre of the output's eye.

    pattern holds every bit that the bench sent, lead-in first, and start is the leading edge of its
    first bit. Returns (errors, latency in seconds, received bits).
    """
    total = len(pattern)
    checked_bits = total - lead_bits
    if checked_bits <= 0:
        raise TraceError(f"the pattern of {total} bits holds nothing after its {lead_bits} lead-in bits")
    if time[-1] < start + total * period:
        raise TraceError(f"the trace ends at {time[-1]:.4g} s, before the {total} bits it must hold")
    bits = sent_bits(time, sent, start, period, pattern)
    if threshold is None:
        threshold = (max(received) + min(received)) / 2

    # Find the output's own eye centre
    phase = eye_phase(time, received, threshold, start, time[-1], period)
    centre = (phase + 0.5) % 1.0

    # Search the latency in whole bits from the eye centre
    best = None
    for shift in range(MAX_LATENCY_BITS + 1):
        first = start + (lead_bits + shift + centre) * period
        last = first + (checked_bits - 1) * period
        if last > time[-1]:
            break
        got = sample_bits(time, received, threshold, first, period, checked_bits)
        errors = sum(a != b for a, b in zip(got, bits[lead_bits:]))
        if best is None or errors < best[0]:
            best = (errors, (shift + centre) * period, got)
    if best is None:
        raise TraceError("the trace is too short for any latency")
    return best
