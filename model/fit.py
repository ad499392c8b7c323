"""Latch and path delays fitted to the block figures"""
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .front import STEPS_PER_BIT, front, rising_instant
from .hyst import Latch, hyst
from .lin import lin

# Quiet bits either side of the fitting pulses
QUIET_BITS = 4
LONG_RUN_BITS = 10
ROUNDS = 16

# Range searched for the latch's time constant
SHORTEST_TAU_S = 5e-12
LONGEST_TAU_S = 2e-9

# The latch bench reads its baseline 1 ns after a flip
BASELINE_AFTER_S = 1e-9

# Second pulse of the delay-against-overdrive check, as a share of the first
SMALLER_PULSE = 0.72


@dataclass(frozen=True)
class Fit:
    latch: Latch
    lin_extra_delay_s: float
    pulse_threshold_v: float
    hyst_own_delay_s: float
    regeneration_tau_s: float


class Pulse:
    """The one-bit pulse at vin_pp on the paths' input, with its rest level, peak and half-rise instant."""

    def __init__(self, figures, bits, rate_gbps):
        self.trace = front(figures, [0] * QUIET_BITS + bits + [0] * QUIET_BITS, rate_gbps, lead_bits=0)
        self.edge = int(round((self.trace.start + QUIET_BITS * self.trace.period) / self.trace.step))
        self.before = self.edge - STEPS_PER_BIT // 4
        path = self.trace.path
        self.rest = path[self.before]
        self.top = path[self.edge:self.edge + 2 * STEPS_PER_BIT].max() - self.rest

    def half_rise(self, signal):
        rest = signal[self.before]
        top = signal[self.edge:self.edge + 2 * STEPS_PER_BIT].max()
        return rising_instant(self.trace.time, signal, rest + (top - rest) / 2, self.before)


def flips(latch, pulse, scale, coupling_tau_s):
    return bool(hyst(scale * pulse.trace.path, pulse.trace.step, latch, coupling_tau_s)[2])


def pulse_threshold(latch, pulse, coupling_tau_s, highest):
    """Smallest peak of the pulse shape at the paths' input that flips the latch, or inf up to highest."""
    low, high = 0.0, highest / pulse.top
    if not flips(latch, pulse, high, coupling_tau_s):
        return math.inf
    for _ in range(ROUNDS):
        middle = (low + high) / 2
        if flips(latch, pulse, middle, coupling_tau_s):
            high = middle
        else:
            low = middle
    return high * pulse.top


def hyst_delay(latch, pulse, scale, coupling_tau_s):
    """Half rise of the paths' input to hyst's zero crossing, as the paths bench measures it."""
    path = scale * pulse.trace.path
    output, _, _ = hyst(path, pulse.trace.step, latch, coupling_tau_s)
    start = pulse.half_rise(path)
    crossing = rising_instant(pulse.trace.time, output, 0.0, pulse.before)
    if start is None or crossing is None:
        return None
    return crossing - start


@lru_cache(maxsize=32)
def fit(items, rate_gbps):
    """Fit the latch's time constant to T_pulse, its kick to b and both paths' extra delay to their measured delays."""
    figures = dict(items)
    coupling_tau = figures["coupling_tau_s"]
    target = figures["hyst_threshold_pulse_v"]
    pulse = Pulse(figures, [1], rate_gbps)

    def latch_of(tau, kick=0.0, extra=0.0):
        return Latch(figures["hyst_threshold_v"], tau, figures["hyst_swing_v"], kick, extra)

    # Search the time constant on a log scale, since the pulse threshold rises with it
    low, high = math.log(SHORTEST_TAU_S), math.log(LONGEST_TAU_S)
    for _ in range(ROUNDS):
        middle = (low + high) / 2
        if pulse_threshold(latch_of(math.exp(middle)), pulse, coupling_tau, 2 * target) < target:
            low = middle
        else:
            high = middle
    tau = math.exp(high)
    reached = pulse_threshold(latch_of(tau), pulse, coupling_tau, 4 * target)

    # Kick the input by what the coupling's own baseline leaves short of b
    run = Pulse(figures, [1] * LONG_RUN_BITS, rate_gbps)
    _, _, instants = hyst(run.trace.path, run.trace.step, latch_of(tau), coupling_tau)
    own = 0.0
    if instants:
        own = run.rest - np.interp(instants[0] + BASELINE_AFTER_S, run.trace.time, run.trace.path)
    kick = (figures["hyst_baseline_v"] - own) * math.exp(BASELINE_AFTER_S / coupling_tau)

    # Delay hyst by what its regeneration leaves short of the measured delay
    own_delay = hyst_delay(latch_of(tau, kick), pulse, 1.0, coupling_tau)
    extra = max(0.0, figures["hyst_delay_s"] - own_delay) if own_delay is not None else 0.0
    latch = latch_of(tau, kick, extra)

    # Measure the model's own delay against overdrive, as the block run does
    regeneration = math.nan
    smaller = hyst_delay(latch, pulse, SMALLER_PULSE, coupling_tau)
    first, second = pulse.top - reached, SMALLER_PULSE * pulse.top - reached
    if own_delay is not None and smaller is not None and second > 0:
        regeneration = (smaller - extra - own_delay) / math.log(first / second)

    # Delay lin likewise
    lin_out = lin(pulse.trace.path, pulse.trace.step, figures["lin_gain"], figures["lin_bandwidth_hz"])
    lin_start, path_start = pulse.half_rise(lin_out), pulse.half_rise(pulse.trace.path)
    lin_extra = 0.0
    if lin_start is not None and path_start is not None:
        lin_extra = max(0.0, figures["lin_delay_s"] - (lin_start - path_start))
    return Fit(latch, lin_extra, reached, own_delay if own_delay is not None else math.nan, regeneration)
