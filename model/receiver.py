"""Receiver model from the transmitter to rx_out"""
import math
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.errors import count_errors  # noqa: E402
from measure.eye import eye_opening  # noqa: E402
from measure.patterns import PATTERNS, Pattern  # noqa: E402
from measure.prbs import LEAD_BITS  # noqa: E402
from measure.pulses import pulse_peaks  # noqa: E402
from measure.waveform import crossings  # noqa: E402

from .cml2cmos import cml2cmos  # noqa: E402
from .decisions import Decisions, kernel, missed_flips, pulse_sigma, run_flip_ratio  # noqa: E402
from .figures import validate  # noqa: E402
from .fit import fit  # noqa: E402
from .front import front  # noqa: E402
from .hyst import hyst  # noqa: E402
from .lin import lin  # noqa: E402
from .margins import flip_margin, hold_margin  # noqa: E402
from .noise import TARGET_BER, bathtub, decision_noise, eye_centre, open_width, tail  # noqa: E402
from .summer import summer  # noqa: E402


@dataclass
class Result:
    time: np.ndarray
    sent: np.ndarray
    vin: np.ndarray
    path: np.ndarray
    hyst: np.ndarray
    lin: np.ndarray
    summer: np.ndarray
    rx_out: np.ndarray
    errors: int
    summer_errors: int
    eye_ui: float
    rx_eye_ui: float
    pulse_v: float
    bathtub: tuple
    bathtub_ui: float
    centre_ber: float
    decisions: Decisions


def fitted(figures):
    """Checked figures and the latch and delays fitted to them."""
    checked = validate(figures)
    return checked, fit(tuple(sorted(checked.items())))


def pattern_of(pattern):
    """A pattern of the benches by name, or a Pattern as given."""
    return PATTERNS[pattern] if isinstance(pattern, str) else pattern


@lru_cache(maxsize=64)
def cached_front(items, pattern):
    return front(dict(items), pattern.bits, pattern.rate_gbps)


@lru_cache(maxsize=64)
def cached_peaks(items, pattern):
    """Peak of each pulse at the paths' input in the direction of its edge, at the figures' own vin_pp."""
    trace = cached_front(items, pattern)
    time, sent = trace.time.tolist(), trace.sent.tolist()
    stop = trace.start + len(trace.bits) * trace.period - trace.period
    peaks = pulse_peaks(time, sent, trace.path.tolist(), trace.start + LEAD_BITS * trace.period, stop, trace.period)
    return tuple(peak for _, peak in peaks)


def runs_of(pattern):
    """The run-length pattern at the rate of pattern."""
    runs = PATTERNS["runs_5g"]
    return Pattern(runs.title, runs.bits, pattern.rate_gbps, False)


def hyst_errors(figures, pattern="prbs7_5g", vin_pp=None, noise_scale=1.0):
    """hyst's decision errors per bit, missed flips on the pattern's pulses and flips within the run-length pattern.

    Each is given at zero offset and at the trim's residual, half a code. noise_scale scales the noise.
    """
    checked, model = fitted(figures)
    items = tuple(sorted(checked.items()))
    pattern = pattern_of(pattern)
    scale = 1.0 if vin_pp is None else vin_pp / checked["vin_pp"]

    # Missed flips on every pulse, against T_pulse and against T_pulse moved by half a code
    peaks = [scale * peak for peak in cached_peaks(items, pattern)]
    sigma = pulse_sigma(checked, noise_scale)
    checked_bits = len(pattern.bits) - LEAD_BITS
    threshold = checked["hyst_threshold_pulse_v"]
    missed = missed_flips(peaks, threshold, sigma, 0.0, checked_bits)
    missed_trimmed = missed_flips(peaks, threshold, sigma, checked["trim_pulse_step_v"] / 2, checked_bits)

    # Flips within held runs, at zero offset and at half a static code either way
    runs = cached_front(items, runs_of(pattern))
    held = run_flip_ratio(checked, model, runs, scale, 0.0, noise_scale)
    held_trimmed = run_flip_ratio(checked, model, runs, scale, checked["trim_step_v"] / 2, noise_scale)
    return Decisions(missed, missed_trimmed, held, held_trimmed, sigma, kernel(items).offset_gain)


def worst(outcomes):
    """The outcome with the most errors, then the narrowest eye."""
    return min(outcomes, key=lambda outcome: (-outcome[0], outcome[1]))


def paths(figures, model, path, step, offset_v=0.0):
    """hyst and lin on the paths' input, both seeing hyst's kick, into the summer, with offset_v added at hyst alone."""
    latch = replace(model.latch, offset_v=offset_v)
    hyst_out, kicks, _ = hyst(path, step, latch, figures["coupling_tau_s"])
    lin_out = lin(path + kicks, step, figures["lin_gain"], figures["lin_bandwidth_hz"], model.lin_extra_delay_s)
    added = summer(hyst_out, lin_out, step, figures["summer_weight_hyst"], figures["summer_weight_lin"],
                   figures["summer_bandwidth_hz"])
    return hyst_out, lin_out, added


def buffered(figures, trace, added):
    """rx_out with the buffer's duty error taken both ways, the worse kept, as (errors, eye, rx_out)."""
    time, sent = trace.time.tolist(), trace.sent.tolist()
    supply = figures["vdd"]
    outcomes = []
    for sign in (1.0, -1.0):
        rx_out = cml2cmos(trace.time, added, supply, figures["buffer_delay_s"],
                          sign * figures["buffer_duty_error_ui"] * trace.period)
        rx_list = rx_out.tolist()
        errors, _, _ = count_errors(time, sent, rx_list, trace.start, trace.period, trace.bits, threshold=supply / 2)
        eye, _ = eye_opening(time, sent, rx_list, trace.start, trace.period, trace.bits, threshold=supply / 2)
        outcomes.append((errors, eye, rx_out))
    return worst(outcomes)


def summer_crossings(trace, added, latency):
    """Deviation of each summer crossing from its sent edge and the slope there, paired as eye_opening pairs them."""
    bits, period = trace.bits, trace.period
    expected = [trace.start + k * period + latency - period / 2
                for k in range(LEAD_BITS + 1, len(bits)) if bits[k] != bits[k - 1]]
    first = trace.start + LEAD_BITS * period + latency
    last = trace.start + (len(bits) - 1) * period + latency
    found = crossings(trace.time.tolist(), added.tolist(), 0.0, first, last)
    if len(found) != len(expected) or not found:
        return None
    slopes = np.interp(found, trace.time, np.gradient(added, trace.step))
    return [crossing - edge for edge, crossing in zip(expected, found)], slopes.tolist()


def centre_ratio(deviations, slopes, sigma_v, period, checked_bits):
    """Bit error ratio at the middle of the deterministic eye."""
    instant = eye_centre(deviations, period)
    total = 0.0
    for deviation, slope in zip(deviations, slopes):
        sigma_t = sigma_v / abs(slope) if slope else math.inf
        total += tail(instant - deviation, sigma_t) + tail(period + deviation - instant, sigma_t)
    return total / checked_bits


def run(figures, pattern="prbs7_5g", vin_pp=None, detailed=True, offset_v=0.0):
    """One pattern through the model at the block figures, or at another input amplitude.

    offset_v is an offset added at hyst's input, at the paths' input like T.
    """
    checked, model = fitted(figures)
    trace = cached_front(tuple(sorted(checked.items())), pattern_of(pattern))
    scale = 1.0 if vin_pp is None else vin_pp / checked["vin_pp"]
    path = scale * trace.path
    hyst_out, lin_out, added = paths(checked, model, path, trace.step, offset_v)

    # Count errors and open the eyes with the benches' own measurements
    time, sent = trace.time.tolist(), trace.sent.tolist()
    summer_errors, latency, _ = count_errors(time, sent, added.tolist(), trace.start, trace.period, trace.bits,
                                             threshold=0.0)
    eye, _ = eye_opening(time, sent, added.tolist(), trace.start, trace.period, trace.bits)
    errors, rx_eye, rx_out = buffered(checked, trace, added)

    # Find the weakest pulse at the paths' input and hyst's own decision errors
    items = tuple(sorted(checked.items()))
    weakest = scale * min(cached_peaks(items, pattern_of(pattern)))
    decisions = hyst_errors(checked, pattern, vin_pp)

    # Refer the noise to each crossing of the summer output, and add hyst's errors to every instant
    sigma = decision_noise(checked)
    checked_bits = len(trace.bits) - LEAD_BITS
    curve, width, centre = (np.zeros(0), np.zeros(0)), 0.0, 1.0
    paired = summer_crossings(trace, added, latency) if summer_errors == 0 else None
    if paired:
        deviations, slopes = paired
        centre = centre_ratio(deviations, slopes, sigma, trace.period, checked_bits) + decisions.worst
        if detailed:
            instants, ratios = bathtub(deviations, slopes, sigma, trace.period, checked_bits)
            curve = (instants, ratios + decisions.worst)
            width = open_width(*curve, trace.period)
    return Result(trace.time, trace.sent, scale * trace.vin, path, hyst_out, lin_out, added, rx_out,
                  errors, summer_errors, eye, rx_eye, weakest, curve, width, centre, decisions)


def receives(figures, vin_pp, pattern="prbs7_5g"):
    """True when the pattern arrives without errors and the bathtub lies below 1e-12 at the eye centre."""
    result = run(figures, pattern, vin_pp, detailed=False)
    return result.errors == 0 and result.summer_errors == 0 and result.centre_ber < TARGET_BER


# Shares of the calibrated amplitude that bracket the sensitivity search
LADDER = (1.0, 1.25, 1.5, 2.0, 3.0)


def sensitivity(figures, pattern="prbs7_5g", step_v=1e-3, highest_v=0.5):
    """Smallest input amplitude, a whole number of step_v, that receives the pattern, or None up to highest_v.

    A large input can fail too, because its pulses' tails eat into hyst's hold margin, so the search
    is bracketed by the first amplitude of a ladder from the calibrated one up to highest_v that receives.
    """
    calibrated = validate(figures)["vin_pp"]
    ladder = sorted({int(math.ceil(share * calibrated / step_v)) for share in LADDER if share * calibrated <= highest_v}
                    | {int(round(highest_v / step_v))})
    high = next((rung for rung in ladder if receives(figures, rung * step_v, pattern)), None)
    if high is None:
        return None
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if receives(figures, middle * step_v, pattern):
            high = middle
        else:
            low = middle
    return high * step_v


@dataclass(frozen=True)
class Margins:
    hold_v: float
    flip_data_v: float
    flip_injected_v: float


def margins(figures, data_pulse_v):
    """Hold and flip margins of a trimmed die referred to the receiver input (V).

    Every term is taken at the paths' input and divided by the pre-amp's DC gain. The data pulse is the
    weaker of data_pulse_v (the model's smallest pulse) and the latch bench's P, and the residual is half
    a trim code.
    """
    checked = validate(figures)
    gain = checked["preamp_gain"]
    path_gain = gain * checked["coupling_divider"]
    whole, slow = checked["noise_rms_v"] * path_gain, checked["noise_slow_rms_v"] * path_gain
    pulse_residual = checked["trim_pulse_step_v"] / 2
    hold = hold_margin(checked["hyst_threshold_v"], checked["hyst_baseline_v"], checked["trim_step_v"] / 2, slow, gain)
    flip_data = flip_margin([data_pulse_v, checked["path_pulse_v"]], checked["hyst_threshold_pulse_v"], pulse_residual,
                            whole, gain)
    flip_injected = flip_margin([checked["injected_pulse_v"]], checked["hyst_threshold_pulse_v"], pulse_residual,
                                whole, gain)
    return Margins(hold, flip_data, flip_injected)
