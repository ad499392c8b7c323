"""Receiver model"""
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402
from model.channel import EDGE_SHARE_20_80, input_node, step_peak, transmitter  # noqa: E402
from model.fit import Pulse  # noqa: E402
from model.front import STEPS_PER_BIT, front  # noqa: E402
from model.hyst import hyst  # noqa: E402
from model.margins import flip_margin  # noqa: E402
from model.receiver import worst  # noqa: E402
from measure.patterns import PATTERNS, Pattern  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = json.loads((CASES / "figures_tt.json").read_text())["figures"]
SLOW = json.loads((CASES / "figures_ss_hot.json").read_text())["figures"]


def changed(**values):
    figures = dict(FIGURES)
    figures.update(values)
    return figures


def test_channel_pulse_matches_a_step_through_c_into_r_parallel_c():
    coupling, resistance, node = 80e-15, 667.0, 50e-15
    tau = resistance * (coupling + node)
    step = 0.05e-12
    time = np.arange(0, 1e-9, step)

    # Send one rising edge of 2 V differential at 0.2 ns, nearly a step and then a slower ramp
    for rise in (0.5e-12, 10e-12):
        pad = transmitter(time, [1], 0.2e-9, 1e-9, rise)
        vin = input_node(pad, step, coupling, resistance, node)
        assert vin.max() == pytest.approx(step_peak(coupling, resistance, node, 2.0, rise / EDGE_SHARE_20_80), rel=2e-3)

        # Compare the decay with the closed form
        top = int(np.argmax(vin))
        later = top + int(round(2 * tau / step))
        assert vin[later] / vin[top] == pytest.approx(math.exp(-2.0), rel=0.01)

    # Compare the near step with C_c / (C_c + C_in)
    pad = transmitter(time, [1], 0.2e-9, 1e-9, 0.5e-12)
    vin = input_node(pad, step, coupling, resistance, node)
    assert vin.max() == pytest.approx(2.0 * coupling / (coupling + node), rel=0.01)


def test_latch_holds_a_15_bit_run_and_flips_only_above_t_pulse():
    figures, fit = model.fitted(FIGURES)
    threshold = figures["hyst_threshold_pulse_v"]
    pulse = Pulse(figures)
    assert fit.pulse_threshold_v == pytest.approx(threshold, rel=1e-3)

    # Drive the latch bench's pulse pair just above and just below T_pulse
    for share, flips in ((1.03, True), (0.97, False)):
        scale = share * threshold / pulse.top
        _, _, instants = hyst(scale * pulse.path, pulse.step, fit.latch, figures["coupling_tau_s"])
        assert bool(instants) is flips, f"{share} of T_pulse"

    # Hold a run of 15 ones after four zeros, kick included
    run = front(figures, [0] * 4 + [1] * 15 + [0] * 4, 5.0, lead_bits=0)
    output, _, instants = hyst(run.path, run.step, fit.latch, figures["coupling_tau_s"])
    last_bit = run.start + (4 + 14.5) * run.period
    assert len([instant for instant in instants if instant < last_bit]) == 1
    assert np.interp(last_bit, run.time, output) > 0.9 * figures["hyst_swing_v"]

    # Receive the run-length pattern, runs of up to 15 bits
    result = model.run(FIGURES, "runs_5g")
    assert result.errors == 0 and result.rx_eye_ui > 0.5


def test_offset_moves_the_quasi_static_threshold_by_its_own_size_and_sign():
    figures, fit = model.fitted(FIGURES)
    threshold = figures["hyst_threshold_v"]
    step = 5e-12
    ramp = np.linspace(-2 * threshold, 2 * threshold, 40001)

    # Ramp slowly up from the low state and find the flip
    def flip_level(offset):
        latch = dataclasses.replace(fit.latch, kick_v=0.0, extra_delay_s=0.0, offset_v=offset)
        _, _, instants = hyst(ramp, step, latch, 1.0)
        assert len(instants) == 1
        return np.interp(instants[0] / step, np.arange(len(ramp)), ramp)

    # Shift the flip by the offset, less for a positive one
    plain = flip_level(0.0)
    assert plain == pytest.approx(threshold, rel=0.1)
    for share in (0.3, -0.3):
        assert flip_level(share * threshold) - plain == pytest.approx(-share * threshold, rel=0.03), f"offset {share} T"


def test_offset_at_hyst_gives_errors_only_when_large():
    threshold = model.fitted(FIGURES)[0]["hyst_threshold_v"]
    assert model.run(FIGURES, offset_v=0.2 * threshold, detailed=False).errors == 0
    assert model.run(FIGURES, offset_v=2 * threshold, detailed=False).errors > 0
    assert model.run(FIGURES, offset_v=-2 * threshold, detailed=False).errors > 0


def test_pattern_at_another_rate_keeps_the_bench_fit():
    # Space the fitted pulse pair as the latch bench does, whatever the pattern's rate
    figures = model.fitted(FIGURES)[0]
    pulse = Pulse(figures)
    spacing = (np.argmin(pulse.path) - np.argmax(pulse.path)) * pulse.step
    assert spacing == pytest.approx(200e-12, abs=20e-12)

    # Run a pattern given as a Pattern, at 5 Gb/s as by name and then at 4 Gb/s
    same = Pattern("PRBS7", PATTERNS["prbs7_5g"].bits, 5.0, True)
    assert model.run(FIGURES, same, detailed=False).eye_ui == model.run(FIGURES, detailed=False).eye_ui
    slower = model.run(FIGURES, Pattern("PRBS7", PATTERNS["prbs7_5g"].bits, 4.0, True), detailed=False)
    assert slower.errors == 0 and (slower.time[1] - slower.time[0]) * STEPS_PER_BIT == pytest.approx(250e-12)


def test_prbs7_at_tt_is_fast_and_error_free():
    model.run(FIGURES)
    began = time.perf_counter()
    result = model.run(FIGURES)
    elapsed = time.perf_counter() - began
    print(f"model: PRBS7 in {elapsed * 1000:.0f} ms, eye {result.eye_ui:.3f} UI, rx eye {result.rx_eye_ui:.3f} UI")
    assert elapsed < 0.5
    assert result.errors == 0 and result.summer_errors == 0
    assert 0.0 < result.bathtub_ui <= result.eye_ui
    assert result.centre_ber < 1e-12


def test_slow_corner_receives_with_a_narrower_eye():
    typical, slow = model.run(FIGURES), model.run(SLOW)
    print(f"model: summer eye {typical.eye_ui:.3f} UI at tt, {slow.eye_ui:.3f} UI at ss_hot")
    assert slow.errors == 0 and 0.0 < slow.eye_ui < typical.eye_ui


@pytest.mark.parametrize("name", ["preamp_gain", "summer_weight_lin"])
def test_doubled_gain_moves_the_eye(name):
    base = model.run(FIGURES).eye_ui
    doubled = model.run(changed(**{name: 2 * FIGURES[name]})).eye_ui
    assert abs(doubled - base) > 0.01


def test_sensitivity_lies_between_a_failing_and_a_passing_amplitude():
    least = model.sensitivity(FIGURES)
    assert least is not None and 0.02 < least < 0.1
    assert model.receives(FIGURES, least)
    assert not model.receives(FIGURES, least - 1e-3)


@pytest.mark.parametrize("figures", [
    {name: value for name, value in FIGURES.items() if name != "hyst_tau_s"},
    changed(preamp_gain="3.76"),
    changed(lin_gain=float("nan")),
    changed(summer_bandwidth_hz=float("inf")),
    changed(coupling_divider=True),
    changed(summer_weight_lin=-0.671),
    changed(termination_ohm=0.0),
    changed(preamp_stages=2.5),
    changed(hyst_threshold_pulse_v=0.01),
    dict(FIGURES, preamp_gain_db=11.5),
    [],
])
def test_missing_and_garbled_figures_raise(figures):
    with pytest.raises(model.FigureError):
        model.run(figures)


def test_worst_is_taken_in_either_order():
    # Weaker pulse in the flip margin
    gain, threshold = 3.76, 0.0566
    assert flip_margin([0.09, 0.11], threshold, 0.0, 0.0, gain) == flip_margin([0.11, 0.09], threshold, 0.0, 0.0, gain)
    assert flip_margin([0.11, 0.09], threshold, 0.0, 0.0, gain) == pytest.approx((0.09 - threshold) / gain)

    # More errors, then the narrower eye, of the two buffer duty-error signs
    narrow, wide, failing = (0, 0.70, "narrow"), (0, 0.80, "wide"), (2, 0.0, "failing")
    assert worst([narrow, wide])[2] == worst([wide, narrow])[2] == "narrow"
    assert worst([wide, failing])[2] == worst([failing, wide])[2] == "failing"
