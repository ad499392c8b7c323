"""Hold and flip margins of the latch"""

NOISE_SIGMAS = 7


def hold_margin(threshold_v, baseline_v, offset_v, noise_rms_v, gain):
    """T - |V_os| - |b| less seven times the noise a run sees, all at one node, divided by gain (V)."""
    return (threshold_v - abs(offset_v) - abs(baseline_v) - NOISE_SIGMAS * noise_rms_v) / gain


def flip_margin(pulse_peaks_v, threshold_pulse_v, offset_v, noise_rms_v, gain):
    """P - T_pulse - |V_os| less seven times the whole noise, all at one node, divided by gain (V).

    P is the weakest of the pulses given, and V_os is the offset in pulse-threshold terms.
    """
    weakest = min(pulse_peaks_v)
    return (weakest - threshold_pulse_v - abs(offset_v) - NOISE_SIGMAS * noise_rms_v) / gain
