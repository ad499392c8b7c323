"""First-order sections on a uniform time grid"""
import math

import numpy as np


def lowpass(signal, step, tau):
    """Single pole of time constant tau, exact for an input that is linear between samples.

    The output starts settled at the first input sample.
    """
    values = np.asarray(signal, dtype=float)
    if tau <= 0:
        return values.copy()
    decay = math.exp(-step / tau)
    ramp = 1.0 - tau * (1.0 - decay) / step
    output = np.empty_like(values)
    level = values[0]
    previous = values[0]
    for index, value in enumerate(values.tolist()):
        level = decay * level + (1.0 - decay) * previous + (value - previous) * ramp
        output[index] = level
        previous = value
    return output


def highpass(signal, step, tau):
    """Series capacitor into a resistor, time constant tau, settled at the first sample."""
    values = np.asarray(signal, dtype=float)
    return values - lowpass(values, step, tau)


def delay(signal, step, seconds):
    """Transport delay by linear interpolation, holding the first sample before the trace."""
    values = np.asarray(signal, dtype=float)
    if seconds <= 0:
        return values.copy()
    index = np.arange(len(values)) - seconds / step
    return np.interp(index, np.arange(len(values)), values)


def pole_tau(bandwidth_hz, poles=1):
    """Time constant of each of several equal poles that together give bandwidth_hz at -3 dB."""
    return math.sqrt(2.0 ** (1.0 / poles) - 1.0) / (2.0 * math.pi * bandwidth_hz)
