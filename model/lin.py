"""Linear path"""
from .filters import delay, lowpass, pole_tau


def lin(signal, step, gain, bandwidth_hz, extra_delay_s=0.0):
    """Closed-loop gain and one pole, with any delay the pole does not account for."""
    return delay(gain * lowpass(signal, step, pole_tau(bandwidth_hz)), step, extra_delay_s)
