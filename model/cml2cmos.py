"""CML to CMOS buffer"""
import numpy as np


def zero_crossings(time, signal):
    """Instants where a trace crosses zero, by linear interpolation, with +1 for rising and -1 for falling."""
    above = signal > 0.0
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    instants = time[index] + share * (time[index + 1] - time[index])
    return instants, np.where(above[index + 1], 1, -1)


def cml2cmos(time, signal, supply, delay_s, duty_error_s):
    """Comparator at zero, delay_s behind its input, with rising edges duty_error_s later than falling ones.

    Each output edge is a ramp two samples long centred on its instant, so the output crosses
    supply / 2 exactly there.
    """
    instants, directions = zero_crossings(time, signal)
    shifted = instants + delay_s + np.where(directions > 0, duty_error_s / 2, -duty_error_s / 2)
    step = time[1] - time[0]
    output = np.full(len(time), supply if signal[0] > 0 else 0.0)
    for instant, direction in zip(shifted.tolist(), directions.tolist()):
        share = np.clip((time - instant) / (2 * step) + 0.5, 0.0, 1.0)
        output += direction * supply * share
    return np.clip(output, 0.0, supply)
