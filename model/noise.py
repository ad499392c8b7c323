"""Bathtub curve from the input-referred noise"""
import math

import numpy as np

TARGET_BER = 1e-12
POINTS = 401


def tail(distance, sigma):
    """Probability that Gaussian timing noise of sigma moves a crossing by more than distance."""
    if sigma <= 0:
        return 1.0 if distance < 0 else 0.0
    return 0.5 * math.erfc(distance / (sigma * math.sqrt(2.0)))


def decision_noise(figures):
    """Noise at the summer output, the decision point, from the input-referred noise.

    Only the linear path is counted, because hyst's output is settled everywhere but at its flips.
    The figure is an estimate from .noise, because ngspice has no periodic noise analysis.
    """
    path_gain = figures["preamp_gain"] * figures["coupling_divider"]
    return figures["noise_rms_v"] * path_gain * figures["lin_gain"] * figures["summer_weight_lin"]


def bathtub(deviations, slopes, sigma_v, period, checked_bits):
    """Bit error ratio against the sampling instant within one bit.

    Each crossing's noise is referred to time as the voltage noise over the trace's slope there.
    A crossing makes an error in the bit after it when it lands later than the sampling instant, and
    in the bit before it when it lands earlier than that bit's instant. Instants are measured from the
    crossings' nominal edge. Returns (instants, ratios).
    """
    instants = np.linspace(0.0, period, POINTS)
    ratios = np.zeros(POINTS)
    for deviation, slope in zip(deviations, slopes):
        sigma_t = sigma_v / abs(slope) if slope else math.inf
        for index, instant in enumerate(instants.tolist()):
            ratios[index] += tail(instant - deviation, sigma_t) + tail(period + deviation - instant, sigma_t)
    return instants, ratios / checked_bits


def eye_centre(deviations, period):
    """Middle of the deterministic eye, between the latest crossing and the earliest one a bit later."""
    return (max(deviations) + period + min(deviations)) / 2


def open_width(instants, ratios, period, target=TARGET_BER):
    """Width in UI over which the ratio stays below target, around the best instant."""
    below = ratios < target
    if not below.any():
        return 0.0
    best = int(np.argmin(ratios))
    first = last = best
    while first > 0 and below[first - 1]:
        first -= 1
    while last < len(below) - 1 and below[last + 1]:
        last += 1
    return (instants[last] - instants[first]) / period
