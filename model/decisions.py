"""Decision errors of hyst from noise"""
import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from .filters import pole_tau
from .fit import Pulse, fit
from .hyst import FOLD, STEPS_PER_TAU, hyst

# Split between the noise a held run sees and the noise a pulse decision sees
SLOW_BAND_HZ = 1e9
HIGHEST_HZ = 50e9
FAST_POINTS = 400

# A held run is judged from one bit after hyst's flip to one bit before its next flip
GUARD_BITS = 1

# Share above T_pulse at which the latch's sensitivity is traced
ABOVE_THRESHOLD = 1e-6


@dataclass(frozen=True)
class Kernel:
    """Weight of the input at each instant on the flip decision of the latch bench's pulse, at its threshold.

    weights are per second on the grid time, and pulse is the input divided by its peak. The
    pulse-equivalent of an input disturbance n(t) is sum(weights * n) / sum(weights * pulse).
    """
    time: np.ndarray
    weights: np.ndarray
    pulse: np.ndarray

    @property
    def offset_gain(self):
        """Move of the pulse threshold per volt of static offset."""
        return float(self.weights.sum() / (self.weights * self.pulse).sum())

    def equivalent_rms(self, frequency_hz, density):
        """Pulse-equivalent rms of noise with one-sided density (V^2/Hz) on frequency_hz."""
        step = self.time[1] - self.time[0]
        phase = np.exp(-2j * np.pi * np.outer(frequency_hz, self.time))
        response = np.abs(phase @ self.weights * step) ** 2
        power = np.trapezoid(density * response, frequency_hz)
        return math.sqrt(power) / float((self.weights * self.pulse).sum() * step)


@dataclass(frozen=True)
class Decisions:
    """Per-bit probabilities of hyst's decision errors, at zero offset and at the trim's residual."""
    missed_flip: float
    missed_flip_trimmed: float
    run_flip: float
    run_flip_trimmed: float
    pulse_sigma_v: float
    offset_gain: float

    @property
    def worst(self):
        return max(self.missed_flip, self.missed_flip_trimmed, self.run_flip, self.run_flip_trimmed)


def tail(margin, sigma):
    """Probability that Gaussian noise of sigma exceeds margin."""
    if sigma <= 0:
        return 1.0 if margin <= 0 else 0.0
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2.0)))


def log10(ratio):
    """log10 of a ratio, with a floor far below any limit so that zero prints."""
    return math.log10(max(ratio, 1e-300))


@lru_cache(maxsize=32)
def kernel(items):
    """Trace the fitted latch just above T_pulse and carry its sensitivity back from its flip."""
    figures = dict(items)
    latch = fit(items).latch
    pulse = Pulse(figures)
    substeps = max(1, math.ceil(pulse.step * STEPS_PER_TAU / latch.tau_s))
    small = pulse.step / substeps
    time = np.arange((len(pulse.path) - 1) * substeps + 1) * small
    shape = np.interp(time, pulse.time, pulse.path) / pulse.top
    drive = FOLD / latch.threshold_v
    rate = small / latch.tau_s

    # Integrate the normal form on the bench pulse just above its threshold, until x crosses zero
    signal = (1.0 + ABOVE_THRESHOLD) * fit(items).pulse_threshold_v * shape
    states = np.empty(len(time))
    state = -1.0
    end = len(time) - 1
    for index, value in enumerate(signal.tolist()):
        states[index] = state
        state += rate * (drive * value + state - state ** 3)
        if state > 0.0:
            end = index
            break

    # Carry the sensitivity of the final state back to each input sample
    weights = np.zeros(len(time))
    adjoint = 1.0
    for index in range(end, -1, -1):
        weights[index] = adjoint * rate * drive / small
        adjoint *= 1.0 + rate * (1.0 - 3.0 * states[index] ** 2)
    return Kernel(time, weights, shape)


def noise_bands(figures):
    """Input-referred noise density (V^2/Hz) against frequency, from the three figures of the .noise run.

    Below SLOW_BAND_HZ the density is flat up to the corner that gives noise_slow_hz as its rms
    frequency, and the rest of noise_rms_v follows the pre-amp's poles above SLOW_BAND_HZ.
    """
    total, slow, slow_hz = figures["noise_rms_v"], figures["noise_slow_rms_v"], figures["noise_slow_hz"]

    # Spread the slow band flat up to the corner that gives its rms frequency
    corner = min(SLOW_BAND_HZ, math.sqrt(3.0) * slow_hz)
    slow_frequency = np.linspace(0.0, corner, 50)
    slow_density = np.full(50, slow ** 2 / corner)

    # Shape the rest by the pre-amp's equal poles above the slow band
    fast_frequency = np.geomspace(SLOW_BAND_HZ, HIGHEST_HZ, FAST_POINTS)
    tau = pole_tau(figures["preamp_bandwidth_hz"], int(figures["preamp_stages"]))
    shape = (1.0 + (2 * np.pi * fast_frequency * tau) ** 2) ** -figures["preamp_stages"]
    fast_power = max(total ** 2 - slow ** 2, 0.0)
    fast_density = fast_power * shape / np.trapezoid(shape, fast_frequency)
    return np.concatenate([slow_frequency, fast_frequency]), np.concatenate([slow_density, fast_density])


@lru_cache(maxsize=32)
def unscaled_pulse_sigma(items):
    figures = dict(items)
    frequency, density = noise_bands(figures)
    path_gain = figures["preamp_gain"] * figures["coupling_divider"]
    return path_gain * kernel(items).equivalent_rms(frequency, density)


def pulse_sigma(figures, scale=1.0):
    """Pulse-equivalent noise of a flip decision at the paths' input, with the noise scaled by scale."""
    return scale * unscaled_pulse_sigma(tuple(sorted(figures.items())))


def missed_flips(peaks_v, threshold_pulse_v, sigma_v, shift_v, checked_bits):
    """Expected missed flips per bit, each pulse judged on its own peak against T_pulse moved up by shift_v."""
    return sum(tail(peak - threshold_pulse_v - shift_v, sigma_v) for peak in peaks_v) / checked_bits


def held_spans(start, flips, period, stop, first_state):
    """Spans in which hyst holds one state, GUARD_BITS clear of each flip, as (begin, end, state)."""
    spans = []
    bounds = [start - GUARD_BITS * period] + list(flips) + [stop]
    state = first_state
    for begin, end in zip(bounds[:-1], bounds[1:]):
        begin, end = begin + GUARD_BITS * period, end - GUARD_BITS * period
        if end > begin:
            spans.append((begin, end, state))
        state = -state
    return spans


def held_flip_chances(time, signal, kicks, flips, threshold_v, offset_v, sigma_v, rms_hz, period, first_state=-1.0):
    """Chance that slow noise flips hyst within each held span, as (chance, span in bits).

    The state flips when the noise lifts the input past the quasi-static threshold. Each span counts
    the chance that the noise already lies past its margin at the start, and then Rice's rate of
    upcrossings, rms_hz times exp(-m^2 / 2 sigma^2). The latch needs time to leave its state near the
    fold, so this bounds the normal form's own rate from above.
    """
    seen = np.asarray(signal) + np.asarray(kicks) + offset_v
    step = time[1] - time[0]
    chances = []
    for begin, end, state in held_spans(time[0], flips, period, time[-1] - period, first_state):
        inside = (time >= begin) & (time <= end)
        if not inside.any():
            continue
        margins = threshold_v + state * seen[inside]
        if sigma_v <= 0:
            chance = 1.0 if margins.min() <= 0 else 0.0
        else:
            rate = rms_hz * np.exp(-0.5 * (margins / sigma_v) ** 2)
            chance = tail(margins[0], sigma_v) + float(rate.sum() * step)
        chances.append((min(chance, 1.0), (end - begin) / period + 2 * GUARD_BITS))
    return chances


def run_flips(time, signal, kicks, flips, threshold_v, offset_v, sigma_v, rms_hz, period, first_state=-1.0):
    """Chance per held bit that slow noise flips hyst, from the worst held span."""
    chances = held_flip_chances(time, signal, kicks, flips, threshold_v, offset_v, sigma_v, rms_hz, period,
                                first_state)
    return max((chance / bits for chance, bits in chances), default=0.0)


def hold_trace(figures, model, path, step, offset_v):
    """hyst on the paths' input with an offset, as (kicks, flip instants)."""
    latch = replace(model.latch, offset_v=offset_v, extra_delay_s=0.0)
    _, kicks, flips = hyst(path, step, latch, figures["coupling_tau_s"])
    return kicks, flips


def run_flip_ratio(figures, model, trace, scale, offset_v, noise_scale=1.0):
    """Worse of both offset signs of the run-flip ratio on a pattern's front."""
    path = scale * trace.path
    sigma = noise_scale * figures["noise_slow_rms_v"] * figures["preamp_gain"] * figures["coupling_divider"]
    ratios = []
    for sign in ((1.0, -1.0) if offset_v else (1.0,)):
        kicks, flips = hold_trace(figures, model, path, trace.step, sign * offset_v)
        ratios.append(run_flips(trace.time, path, kicks, flips, figures["hyst_threshold_v"], sign * offset_v, sigma,
                                figures["noise_slow_hz"], trace.period))
    return max(ratios)


def seeded_records(frequency_hz, density, step, count, trials, seed):
    """Gaussian records of count samples, one row a trial, with one-sided density (V^2/Hz) on frequency_hz."""
    frequency = np.fft.rfftfreq(count, step)
    shaped = np.interp(frequency, frequency_hz, density, left=0.0, right=0.0)
    shaped[0] = 0.0

    # Keep the whole power on the record's coarser grid
    represented = shaped.sum() * frequency[1]
    if represented > 0:
        shaped *= np.trapezoid(density, frequency_hz) / represented

    # Shape white spectra and scale so the variance equals the integral of the density
    generator = np.random.default_rng(seed)
    spectra = generator.standard_normal((trials, len(frequency))) + 1j * generator.standard_normal((trials, len(frequency)))
    return np.fft.irfft(spectra * np.sqrt(shaped), n=count, axis=1) * count * math.sqrt(frequency[1]) / 2


def seeded_noise(figures, time, trials, scale, seed, record_factor=16):
    """Noise at the paths' input with the density of noise_bands, each row cut from a record record_factor times
    longer than time, so the slow band keeps its low frequencies."""
    frequency, density = noise_bands(figures)
    records = seeded_records(frequency, density, time[1] - time[0], len(time) * record_factor, trials, seed)
    path_gain = figures["preamp_gain"] * figures["coupling_divider"]
    return scale * path_gain * records[:, :len(time)]


def seeded_missed_flips(figures, peak_v, noise_scale, trials, seed):
    """Share of seeded trials in which the latch bench's pulse of peak_v fails to flip the fitted normal form."""
    items = tuple(sorted(figures.items()))
    shape = kernel(items)
    latch = fit(items).latch
    small = shape.time[1] - shape.time[0]
    signal = peak_v * shape.pulse
    noise = seeded_noise(figures, shape.time, trials, noise_scale, seed)
    drive = FOLD / latch.threshold_v
    rate = small / latch.tau_s

    # Integrate every trial at once and mark those that ever cross zero
    states = np.full(trials, -1.0)
    flipped = np.zeros(trials, dtype=bool)
    for index in range(len(shape.time)):
        states += rate * (drive * (signal[index] + noise[:, index]) + states - states ** 3)
        flipped |= states > 0.0
    return 1.0 - flipped.mean()


def seeded_run_flips(figures, margin_v, noise_scale, duration_s, trials, seed):
    """Share of seeded trials in which slow noise flips the fitted normal form held margin_v below T for duration_s."""
    items = tuple(sorted(figures.items()))
    latch = fit(items).latch
    small = latch.tau_s / STEPS_PER_TAU
    time = np.arange(int(duration_s / small)) * small
    slow = dict(figures, noise_rms_v=figures["noise_slow_rms_v"])
    noise = seeded_noise(slow, time, trials, noise_scale, seed, record_factor=4)
    drive = FOLD / latch.threshold_v
    rate = small / latch.tau_s
    level = latch.threshold_v - margin_v

    # Start each trial at the low state's rest point for the held input
    rest = np.roots([-1.0, 0.0, 1.0, drive * level]).real.min()
    states = np.full(trials, rest)
    flipped = np.zeros(trials, dtype=bool)
    for index in range(len(time)):
        states += rate * (drive * (level + noise[:, index]) + states - states ** 3)
        flipped |= states > 0.0
    return flipped.mean()
