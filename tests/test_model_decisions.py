"""Decision errors of hyst from noise"""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402
from model.decisions import (missed_flips, pulse_sigma, run_flips, seeded_missed_flips,  # noqa: E402
                             seeded_run_flips, tail)
from model.margins import flip_margin, hold_margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = json.loads((CASES / "figures_tt.json").read_text())["figures"]
SLOW = json.loads((CASES / "figures_ss_hot.json").read_text())["figures"]


def slow_sigma(figures):
    return figures["noise_slow_rms_v"] * figures["preamp_gain"] * figures["coupling_divider"]


@pytest.mark.parametrize("sigmas", [1.0, 2.0])
def test_seeded_normal_form_misses_flips_as_the_closed_form_says(sigmas):
    figures, fit = model.fitted(FIGURES)
    sigma = pulse_sigma(figures)
    expected = tail(sigmas * sigma, sigma)

    # Drive the fitted latch with the bench pulse sigmas above its own threshold and seeded noise
    trials = 3000
    missed = seeded_missed_flips(figures, fit.pulse_threshold_v + sigmas * sigma, 1.0, trials, seed=11)
    spread = 4 * math.sqrt(expected * (1 - expected) / trials)
    print(f"decisions: {sigmas:g} sigma, seeded {missed:.4f} against {expected:.4f}")
    assert abs(missed - expected) < spread + 0.15 * expected


def test_seven_sigma_from_t_pulse_gives_about_1e_12():
    figures, _ = model.fitted(FIGURES)
    sigma = pulse_sigma(figures)
    threshold = figures["hyst_threshold_pulse_v"]
    ratio = missed_flips([threshold + 7 * sigma], threshold, sigma, 0.0, 1)
    print(f"decisions: 7 sigma gives {ratio:.3g}")
    assert 0.5e-12 < ratio < 2e-12


def test_doubled_noise_moves_the_ratio_far():
    figures, _ = model.fitted(FIGURES)
    threshold = figures["hyst_threshold_pulse_v"]
    peak = threshold + 7 * pulse_sigma(figures)
    plain = missed_flips([peak], threshold, pulse_sigma(figures), 0.0, 1)
    doubled = missed_flips([peak], threshold, pulse_sigma(figures, 2.0), 0.0, 1)
    assert doubled > 1e6 * plain

    # Hold a flat input 7 sigma of the slow noise below T, then double the noise
    time = np.arange(0, 20e-9, 5e-12)
    level = -(figures["hyst_threshold_v"] - 7 * slow_sigma(figures))
    held = [run_flips(time, np.full(len(time), level), np.zeros(len(time)), [], figures["hyst_threshold_v"], 0.0,
                      scale * slow_sigma(figures), figures["noise_slow_hz"], 200e-12, first_state=1.0)
            for scale in (1.0, 2.0)]
    print(f"decisions: held run {held[0]:.3g} and {held[1]:.3g} per bit")
    assert held[0] < 1e-11 and held[1] > 1e6 * held[0]


def test_closed_form_bounds_the_seeded_run_flips():
    figures, _ = model.fitted(FIGURES)
    sigma = slow_sigma(figures)
    duration = 3e-9
    for margin in (0.5, 1.0):
        seeded = seeded_run_flips(figures, margin * sigma, 1.0, duration, 2000, seed=5)
        closed = tail(margin, 1.0) + figures["noise_slow_hz"] * duration * math.exp(-margin ** 2 / 2)
        print(f"decisions: held {margin:g} sigma below T, seeded {seeded:.4f}, closed form {min(closed, 1):.4f}")
        assert seeded <= min(closed, 1.0)


def test_residual_raises_both_ratios():
    for figures in (FIGURES, SLOW):
        decisions = model.receiver.hyst_errors(figures)
        assert decisions.missed_flip_trimmed > decisions.missed_flip
        assert decisions.run_flip_trimmed >= decisions.run_flip
        assert decisions.worst == max(decisions.missed_flip_trimmed, decisions.run_flip_trimmed)


@pytest.mark.parametrize("name", ["trim_step_v", "trim_pulse_step_v", "noise_slow_rms_v", "noise_slow_hz",
                                  "injected_pulse_v"])
def test_missing_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(model.FigureError, match=name):
        model.receiver.hyst_errors(figures)


def test_slow_noise_above_the_whole_fails():
    with pytest.raises(model.FigureError, match="noise_slow_rms_v"):
        model.run(dict(FIGURES, noise_slow_rms_v=2 * FIGURES["noise_rms_v"]))


def test_margins_take_the_weakest_pulse_and_half_a_code():
    # Weakest pulse, in either order
    gain, threshold = 3.76, 0.0566
    assert flip_margin([0.09, 0.11], threshold, 0.0, 0.0, gain) == flip_margin([0.11, 0.09], threshold, 0.0, 0.0, gain)
    assert flip_margin([0.11, 0.09], threshold, 0.002, 0.0, gain) == pytest.approx((0.09 - threshold - 0.002) / gain)
    assert hold_margin(0.016, -0.005, 0.001, 0.0005, gain) == pytest.approx((0.016 - 0.005 - 0.001 - 0.0035) / gain)

    # The model's margins for a trimmed die
    checked, _ = model.fitted(FIGURES)
    result = model.run(FIGURES, detailed=False)
    margins = model.margins(FIGURES, result.pulse_v)
    noise = checked["noise_rms_v"] * checked["coupling_divider"]
    weakest = min(result.pulse_v, checked["path_pulse_v"])
    expected = (weakest - checked["hyst_threshold_pulse_v"] - checked["trim_pulse_step_v"] / 2) / checked["preamp_gain"]
    assert margins.flip_data_v == pytest.approx(expected - 7 * noise)
    assert margins.flip_injected_v != margins.flip_data_v
