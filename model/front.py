"""Linear front of the receiver"""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.prbs import LEAD_BITS, SETTLE_NS  # noqa: E402

from .channel import input_node, transmitter  # noqa: E402
from .path_coupling import path_coupling  # noqa: E402
from .preamp import preamp  # noqa: E402

STEPS_PER_BIT = 40

# Run on past the last bit, as the benches do, so the latency search has room
TAIL_BITS = 3


@dataclass(frozen=True)
class Front:
    time: np.ndarray
    step: float
    start: float
    period: float
    bits: tuple
    sent: np.ndarray
    vin: np.ndarray
    path: np.ndarray


def front(figures, bits, rate_gbps, lead_bits=LEAD_BITS):
    """Transmitter, channel, pre-amp and path_coupling for one pattern.

    The input is scaled to vin_pp peak to peak at the pre-amp input over the bits after the lead-in,
    as the benches calibrate it.
    """
    period = 1e-9 / rate_gbps
    step = period / STEPS_PER_BIT
    start = SETTLE_NS * 1e-9
    count = round((start + (len(bits) + TAIL_BITS) * period) / step) + 1
    time = np.arange(count) * step

    # Send the bits through the channel at unit swing
    pad = transmitter(time, bits, start, period, figures["transmitter_rise_s"])
    vin = input_node(pad, step, figures["coupling_f"], figures["termination_ohm"], figures["input_node_f"])

    # Scale to vin_pp
    checked = (time >= start + lead_bits * period) & (time <= start + len(bits) * period)
    vin = vin * figures["vin_pp"] / (vin[checked].max() - vin[checked].min())

    # Amplify and couple onto the paths
    amplified = preamp(vin, step, figures["preamp_gain"], figures["preamp_bandwidth_hz"], figures["preamp_stages"])
    path = path_coupling(amplified, step, figures["coupling_divider"], figures["coupling_tau_s"])

    # Keep the sent bits as the transmitter's logic input
    sent = np.zeros(count)
    for index, bit in enumerate(bits):
        sent[(time >= start + index * period) & (time < start + (index + 1) * period)] = float(bit)
    return Front(time, step, start, period, tuple(bits), sent, vin, path)


def rising_instant(time, signal, level, after):
    """First instant after sample index after where signal rises through level, or None."""
    above = signal[after:] > level
    where = np.nonzero(above[1:] & ~above[:-1])[0]
    if not len(where):
        return None
    index = after + int(where[0])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])
