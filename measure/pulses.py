"""Edge pulses after the AC-coupled channel"""
from .waveform import TraceError, crossings


def pulse_peaks(time, sent, signal, start, stop, window):
    """Peak of the signal in the direction of each sent edge, within one window after the edge."""
    if time[-1] < stop + window:
        raise TraceError(f"the trace ends at {time[-1]:.4g} s, before the last pulse window closes")
    middle = (max(sent) + min(sent)) / 2
    edges = crossings(time, sent, middle, start, stop)
    if not edges:
        raise TraceError("no sent edge between the start and stop instants")
    peaks = []
    for edge in edges:
        index = next(k for k, when in enumerate(time) if when >= edge)
        sign = 1.0 if sent[index] > middle else -1.0
        inside = [sign * value for when, value in zip(time, signal) if edge <= when <= edge + window]
        if not inside:
            raise TraceError(f"no sample of the signal within the window after the edge at {edge:.4g} s")
        peaks.append((edge, max(inside)))
    return peaks


def smallest_pulse(time, sent, signal, start, stop, window):
    """The weakest pulse in the direction of its edge, as (edge instant, peak)."""
    return min(pulse_peaks(time, sent, signal, start, stop, window), key=lambda item: item[1])
