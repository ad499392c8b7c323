"""Latch and path delays fitted to the block figures"""
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .front import STEPS_PER_BIT, rising_instant
from .hyst import Latch, hyst
from .lin import lin
from .path_coupling import path_coupling
from .preamp import preamp

# Pulse of the latch and paths benches, as their EXP sources give it
BENCH_EDGE_S = 0.5e-9
BENCH_PAIR_S = 0.2e-9
BENCH_RISE_S = 8e-12
BENCH_RISE_TIME_S = 20e-12
BENCH_DECAY_S = 70e-12
BENCH_SPAN_S = 2.5e-9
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
    """The latch bench's pulse pair on the paths' input, scaled to vin_pp at the pre-amp input.

    The latch and paths benches drive the pre-amp with a rise of BENCH_RISE_S to the peak and a decay of
    BENCH_DECAY_S, and the opposite pulse BENCH_PAIR_S later unless second is False. T_pulse and both path
    delays are measured on it, so the model is fitted on the same shape whatever the rate of the pattern.
    """

    def __init__(self, figures, second=True):
        period = BENCH_PAIR_S
        step = period / STEPS_PER_BIT
        time = np.arange(round(BENCH_SPAN_S / step) + 1) * step
        vin = bench_edge(time, BENCH_EDGE_S)
        if second:
            vin -= bench_edge(time, BENCH_EDGE_S + period)
        vin *= figures["vin_pp"] / (vin.max() - vin.min())
        amplified = preamp(vin, step, figures["preamp_gain"], figures["preamp_bandwidth_hz"], figures["preamp_stages"])
        self.time, self.step, self.period = time, step, period
        self.path = path_coupling(amplified, step, figures["coupling_divider"], figures["coupling_tau_s"])
        self.edge = int(round(BENCH_EDGE_S / step))
        self.before = self.edge - STEPS_PER_BIT // 4
        self.rest = self.path[self.before]
        self.top = self.path[self.edge:self.edge + 2 * STEPS_PER_BIT].max() - self.rest

    def half_rise(self, signal):
        rest = signal[self.before]
        top = signal[self.edge:self.edge + 2 * STEPS_PER_BIT].max()
        return rising_instant(self.time, signal, rest + (top - rest) / 2, self.before)


def bench_edge(time, start):
    """One pulse of the latch bench's source: an exponential rise for BENCH_RISE_TIME_S, then an exponential decay."""
    rising = 1.0 - np.exp(-np.clip(time - start, 0.0, None) / BENCH_RISE_S)
    after = np.clip(time - start - BENCH_RISE_TIME_S, 0.0, None)
    return rising - (1.0 - np.exp(-after / BENCH_DECAY_S)) * (after > 0)


def flips(latch, pulse, scale, coupling_tau_s):
    return bool(hyst(scale * pulse.path, pulse.step, latch, coupling_tau_s)[2])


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
    path = scale * pulse.path
    output, _, _ = hyst(path, pulse.step, latch, coupling_tau_s)
    start = pulse.half_rise(path)
    crossing = rising_instant(pulse.time, output, 0.0, pulse.before)
    if start is None or crossing is None:
        return None
    return crossing - start


@lru_cache(maxsize=32)
def fit(items):
    """Fit the latch's time constant to T_pulse, its kick to b and both paths' extra delay to their measured delays."""
    figures = dict(items)
    coupling_tau = figures["coupling_tau_s"]
    target = figures["hyst_threshold_pulse_v"]
    pulse = Pulse(figures)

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
    edge = Pulse(figures, second=False)
    _, _, instants = hyst(edge.path, edge.step, latch_of(tau), coupling_tau)
    own = 0.0
    if instants:
        own = edge.rest - np.interp(instants[0] + BASELINE_AFTER_S, edge.time, edge.path)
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
    lin_out = lin(pulse.path, pulse.step, figures["lin_gain"], figures["lin_bandwidth_hz"])
    lin_start, path_start = pulse.half_rise(lin_out), pulse.half_rise(pulse.path)
    lin_extra = 0.0
    if lin_start is not None and path_start is not None:
        lin_extra = max(0.0, figures["lin_delay_s"] - (lin_start - path_start))
    return Fit(latch, lin_extra, reached, own_delay if own_delay is not None else math.nan, regeneration)
