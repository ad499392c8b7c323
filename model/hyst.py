"""Hysteresis latch"""
import math
from dataclasses import dataclass

import numpy as np

from .filters import delay

# Drive that just removes the low state of x - x^3, the height of its local maximum
FOLD = 2.0 / (3.0 * math.sqrt(3.0))

# Integration steps per time constant
STEPS_PER_TAU = 10


@dataclass(frozen=True)
class Latch:
    threshold_v: float
    tau_s: float
    swing_v: float
    kick_v: float = 0.0
    extra_delay_s: float = 0.0
    offset_v: float = 0.0


def hyst(signal, step, latch, coupling_tau_s, state=-1.0):
    """Regenerative latch on the paths' input.

    The state x follows tau dx/dt = FOLD * (u + V_os) / T + x - x^3. It rests at x = +-1 and leaves the low
    state exactly when a slow input u passes T - V_os, while a short pulse must overshoot that by a margin
    that grows with tau. Each flip kicks the paths' input by kick_v against the new state, and the kick decays with
    the coupling time constant. Returns the output (swing times x, delayed), the kick at each sample and
    the flip instants.
    """
    values = np.asarray(signal, dtype=float).tolist()
    substeps = max(1, math.ceil(step * STEPS_PER_TAU / latch.tau_s))
    small = step / substeps
    drive = FOLD / latch.threshold_v
    rate = small / latch.tau_s
    fade = math.exp(-small / coupling_tau_s)

    # Integrate sample by sample, the input linear between samples
    output = np.empty(len(values))
    kicks = np.empty(len(values))
    flips = []
    kick = 0.0
    previous = values[0]
    for index, value in enumerate(values):
        for part in range(1, substeps + 1):
            seen = previous + (value - previous) * part / substeps + kick + latch.offset_v
            before = state
            state += rate * (drive * seen + state - state * state * state)
            kick *= fade
            if (before < 0.0) != (state < 0.0):
                kick -= math.copysign(latch.kick_v, state)
                flips.append((index - 1 + part / substeps) * step)
        output[index] = latch.swing_v * state
        kicks[index] = kick
        previous = value
    return delay(output, step, latch.extra_delay_s), kicks, flips
