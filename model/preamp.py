"""Three-stage CML pre-amplifier"""
from .filters import lowpass, pole_tau


def preamp(signal, step, gain, bandwidth_hz, stages):
    """DC gain over stages equal poles, placed so that together they give bandwidth_hz."""
    tau = pole_tau(bandwidth_hz, int(stages))
    output = gain * signal
    for _ in range(int(stages)):
        output = lowpass(output, step, tau)
    return output
