"""Hold and flip margins of the latch"""

OFFSET_SIGMAS = 3
NOISE_SIGMAS = 7


def hold_margin(threshold_v, baseline_v, preamp_gain, offset_sigma_v, noise_rms_v):
    """T - |V_os| - b less seven times the noise, referred to the receiver input (V)."""
    return ((threshold_v - abs(baseline_v)) / preamp_gain
            - OFFSET_SIGMAS * offset_sigma_v - NOISE_SIGMAS * noise_rms_v)


def flip_margin(pulse_peaks_v, threshold_pulse_v, preamp_gain, offset_sigma_v, noise_rms_v):
    """P - T_pulse - |V_os| less seven times the noise, referred to the receiver input (V).

    P is the weakest of the pulses given, so both the model's own pattern and the measured pulse count.
    """
    weakest = min(pulse_peaks_v)
    return ((weakest - threshold_pulse_v) / preamp_gain
            - OFFSET_SIGMAS * offset_sigma_v - NOISE_SIGMAS * noise_rms_v)
