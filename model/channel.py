"""Capacitively coupled channel"""
import numpy as np

from .filters import highpass

# A linear edge spends 0.6 of its length between 20 and 80 %
EDGE_SHARE_20_80 = 0.6


def transmitter(time, bits, start, period, rise_s):
    """Differential NRZ of unit swing (+1 for a one) with linear edges centred on each bit boundary, low before the first bit."""
    edge = rise_s / EDGE_SHARE_20_80
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    output = np.full(len(time), -1.0)
    previous = -1.0
    for index, level in enumerate(levels):
        if level == previous:
            continue
        boundary = start + index * period
        share = np.clip((time - boundary) / edge + 0.5, 0.0, 1.0)
        output += (level - previous) * share
        previous = level
    return output


def input_node(pad, step, coupling_f, termination_ohm, input_node_f):
    """Pulse at the pre-amp input: the coupling capacitor into the termination and the node's own capacitance.

    v_in = C_c / (C_c + C_in) * (highpass of v_pad), with tau = R_t * (C_c + C_in)
    """
    total_f = coupling_f + input_node_f
    return coupling_f / total_f * highpass(pad, step, termination_ohm * total_f)


def step_peak(coupling_f, termination_ohm, input_node_f, swing, edge_s):
    """Closed-form peak at the input node for a linear edge of swing volts lasting edge_s."""
    total_f = coupling_f + input_node_f
    tau = termination_ohm * total_f
    if edge_s <= 0:
        return swing * coupling_f / total_f
    return swing * coupling_f / total_f * tau / edge_s * (1.0 - np.exp(-edge_s / tau))
