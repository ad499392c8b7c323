"""Block figures of the model bench"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model_blocks import (BlockRunError, Run, block_figures, flatten, header_parameter,  # noqa: E402
                          FAILURE, injected_pulse, slow_noise, write_deck)

FOLDER = Path("/runs")
VDD = 1.2

LOGS = {
    "latch": "preamp_gain = 4\nthreshold_mv = 3\nvin_pp_mv = 100.5\np_mv = 30\nt_pulse_mv = 15\n"
             "baseline_mv = 1.5\nhyst_swing_mv = 280\ntrim_step_mv = 0.4\ntrim_pulse_step_mv = 1.1\n",
    "passives": "coupling_ff = 80\ntermination_ohm = 670\ncoupling_tau_ns = 6\n",
    "input_edge": "rise_ps = 11\ntau_ps = 100.5\n",
    "preamp": "gain_db = 20\nbandwidth_ghz = 5.5\ndivider = 0.9\n",
    "hyst_tau": "overdrive 27 mV at the paths' input, delay 88 ps\ntau_ps = 30\n",
    "paths": "delay_hyst_ps = 68\ndelay_lin_ps = 24\n",
    "loop": "gain_db = 6\nbandwidth_ghz = 8\n",
    "summer": "step_hyst_mv = 400\nstep_lin_mv = 240\n",
    "summer_ac": "gain_db = -0.8\nbandwidth_ghz = 4.4\n",
    "buffer": "delay_ps = 60\nduty_error_ui = 0.02\n",
    "noise": "noise_mv = 0.3\n",
}

# Pair each key with its run, its printed name and the value the logs above give
FIGURES = [
    ("vin_pp", "latch", "vin_pp_mv", 0.1005),
    ("coupling_f", "passives", "coupling_ff", 80e-15),
    ("termination_ohm", "passives", "termination_ohm", 670),
    ("input_node_f", "input_edge", "tau_ps", 100.5e-12 / 670 - 80e-15),
    ("transmitter_rise_s", "input_edge", "rise_ps", 11e-12),
    ("preamp_gain", "preamp", "gain_db", 10.0),
    ("preamp_bandwidth_hz", "preamp", "bandwidth_ghz", 5.5e9),
    ("coupling_divider", "preamp", "divider", 0.9),
    ("coupling_tau_s", "passives", "coupling_tau_ns", 6e-9),
    ("hyst_threshold_v", "latch", "threshold_mv", 0.012),
    ("hyst_threshold_pulse_v", "latch", "t_pulse_mv", 0.06),
    ("hyst_tau_s", "hyst_tau", "tau_ps", 30e-12),
    ("hyst_delay_s", "paths", "delay_hyst_ps", 68e-12),
    ("hyst_swing_v", "latch", "hyst_swing_mv", 0.28),
    ("hyst_baseline_v", "latch", "baseline_mv", 0.006),
    ("lin_gain", "loop", "gain_db", 10 ** 0.3),
    ("lin_bandwidth_hz", "loop", "bandwidth_ghz", 8e9),
    ("lin_delay_s", "paths", "delay_lin_ps", 24e-12),
    ("summer_weight_hyst", "summer", "step_hyst_mv", 0.5),
    ("summer_weight_lin", "summer", "step_lin_mv", 0.3),
    ("summer_bandwidth_hz", "summer_ac", "bandwidth_ghz", 4.4e9),
    ("path_pulse_v", "latch", "p_mv", 0.12),
    ("buffer_delay_s", "buffer", "delay_ps", 60e-12),
    ("buffer_duty_error_ui", "buffer", "duty_error_ui", 0.02),
    ("noise_rms_v", "noise", "noise_mv", 0.3e-3),
    ("trim_step_v", "latch", "trim_step_mv", 1.6e-3),
    ("trim_pulse_step_v", "latch", "trim_pulse_step_mv", 4.4e-3),
]
IDS = [key for key, *_ in FIGURES]


def edited(run, name, value):
    """The logs with one printed figure replaced, or dropped when value is None."""
    logs = dict(LOGS)
    lines = [line for line in logs[run].splitlines() if not line.startswith(f"{name} = ")]
    if value is not None:
        lines.append(f"{name} = {value}")
    logs[run] = "\n".join(lines) + "\n"
    return logs


def test_every_key_is_a_finite_float():
    figures = block_figures(LOGS, FOLDER, VDD)
    print(f"test_model_blocks: {len(figures)} figures", flush=True)
    assert len(figures) == 29
    assert all(isinstance(value, float) and math.isfinite(value) for value in figures.values())
    assert figures["vdd"] == VDD and figures["preamp_stages"] == 3.0


@pytest.mark.parametrize("key, run, name, value", FIGURES, ids=IDS)
def test_figure_parsed(key, run, name, value):
    assert block_figures(LOGS, FOLDER, VDD)[key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("key, run, name, value", FIGURES, ids=IDS)
def test_figure_missing(key, run, name, value):
    with pytest.raises(BlockRunError, match=rf"{name} was not printed, see /runs/{run}/run.log"):
        block_figures(edited(run, name, None), FOLDER, VDD)


@pytest.mark.parametrize("garbled", ["", "1.2.3", "nan", "-inf", "12 mV"])
@pytest.mark.parametrize("key, run, name, value", FIGURES, ids=IDS)
def test_figure_garbled(key, run, name, value, garbled):
    with pytest.raises(BlockRunError, match=rf"{name} in /runs/{run}/run.log"):
        block_figures(edited(run, name, garbled), FOLDER, VDD)


def test_latch_gain_missing():
    with pytest.raises(BlockRunError, match="preamp_gain was not printed"):
        block_figures(edited("latch", "preamp_gain", None), FOLDER, VDD)


def test_last_print_counts():
    logs = edited("noise", "noise_mv", 0.4)
    logs["noise"] = "noise_mv = 0.9\n" + logs["noise"]
    assert block_figures(logs, FOLDER, VDD)["noise_rms_v"] == pytest.approx(0.4e-3)


def test_supply_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.08\n.param vddd=1.08\n")
    assert header_parameter(header, "vdd") == 1.08
    header.write_text("* ss_hot\n.param vddd=1.08\n")
    with pytest.raises(BlockRunError, match="sets vdd 0 times"):
        header_parameter(header, "vdd")
    header.write_text("* ss_hot\n.param vdd=low\n")
    with pytest.raises(BlockRunError, match="not a number"):
        header_parameter(header, "vdd")


def test_ngspice_failures_are_seen():
    assert FAILURE.search("Error: measure  foo  when(WHEN) : out of interval\n")
    assert FAILURE.search(" meas tran foo when v(a)=2 rise=1 failed!\n")
    assert FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert not FAILURE.search("threshold_mv = 4.4\nNote: Simulation executed from .control section\n")


def test_deck_drops_netlist_cells(tmp_path):
    (tmp_path / "cell.spice").write_text("* Cell\n.subckt hyst a b\nR1 a b 1k\n.ends hyst\n.subckt other a\n.ends other\n")
    (tmp_path / "bench.sp").write_text("* Bench\n.include cell.spice\nX1 a b hyst\n.control\nop\n* Cut here\ntran 1p 1n\n.endc\n.end\n")
    text = flatten(tmp_path / "bench.sp", {"hyst"})
    assert ".subckt hyst" not in text and ".subckt other" in text and "X1 a b hyst" in text


def test_deck_cut_must_exist(tmp_path, monkeypatch):
    import model_blocks
    (tmp_path / "bench.sp").write_text("* Bench\n.control\nop\n* Cut here\ntran 1p 1n\n.endc\n.end\n")
    (tmp_path / "cells.spice").write_text("* Cells\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setattr(model_blocks, "BENCHES", tmp_path)
    write_deck(Run("bench", "bench.sp", 1, cut="* Cut here"), tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "tran" not in (tmp_path / "run" / "run.sp").read_text()
    with pytest.raises(BlockRunError, match="no single line"):
        write_deck(Run("bench", "bench.sp", 1, cut="* Not there"), tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


def fake_ngspice(tmp_path, monkeypatch, script):
    """A stand-in ngspice on PATH, and a deck, header and netlist for it."""
    import model_blocks
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    (tmp_path / "bench.sp").write_text("* Bench\n.end\n")
    (tmp_path / "cells.spice").write_text("* Cells\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setattr(model_blocks, "BENCHES", tmp_path)
    return tmp_path / "header.spice", tmp_path / "cells.spice"


def test_overrun_is_killed(tmp_path, monkeypatch):
    from model_blocks import run_all
    header, netlist = fake_ngspice(tmp_path, monkeypatch, "sleep 30")
    with pytest.raises(BlockRunError, match=rf"slow did not finish in 0.01 minutes, see {tmp_path}/runs/slow"):
        run_all([Run("slow", "bench.sp", 0.01)], tmp_path / "runs", header, netlist)


@pytest.mark.parametrize("script", ["echo 'Error: measure  foo  when(WHEN) : out of interval'", "exit 1"])
def test_ngspice_failure_raises(tmp_path, monkeypatch, script):
    from model_blocks import run_all
    header, netlist = fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(BlockRunError, match=rf"ngspice failed in bad, see {tmp_path}/runs/bad/run.log"):
        run_all([Run("bad", "bench.sp", 1)], tmp_path / "runs", header, netlist)


def test_clean_run_gives_its_log(tmp_path, monkeypatch):
    from model_blocks import run_all
    header, netlist = fake_ngspice(tmp_path, monkeypatch, "echo 'noise_mv = 0.3'")
    results = run_all([Run("good", "bench.sp", 1), Run("also", "bench.sp", 1)], tmp_path / "runs", header, netlist)
    assert results["good"][0] == "noise_mv = 0.3\n" and set(results) == {"good", "also"}


def write_columns(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def test_slow_noise_of_a_flat_density(tmp_path):
    # A flat density of 10 nV/rtHz from 1 MHz to 50 GHz gives sqrt(1 GHz) x 10 nV and 1 GHz / sqrt(3)
    frequency = [10 ** (6 + k / 20) for k in range(95)]
    write_columns(tmp_path / "noise_spectrum" / "spectrum.dat", ["frequency", "density"], [(f, 10e-9) for f in frequency])
    noise = slow_noise(tmp_path)
    assert noise["noise_slow_rms_v"] == pytest.approx(10e-9 * math.sqrt(1e9 - 1e6), rel=1e-3)
    assert noise["noise_slow_hz"] == pytest.approx(1e9 / math.sqrt(3), rel=0.01)


def test_slow_noise_missing_or_short(tmp_path):
    with pytest.raises(BlockRunError, match="spectrum.dat is missing"):
        slow_noise(tmp_path)
    write_columns(tmp_path / "noise_spectrum" / "spectrum.dat", ["frequency", "density"],
                  [(1e6, 1e-8), (1e7, 1e-8), (1e8, 1e-8)])
    with pytest.raises(BlockRunError, match="does not reach"):
        slow_noise(tmp_path)


def test_injected_pulse_is_the_weakest_in_its_own_direction(tmp_path):
    # Four edges with pulses of 90, 80, 95 and 85 mV, each decaying over 50 ps
    time = [k * 1e-12 for k in range(12001)]
    edges = [(2e-9, 1, 0.09), (4e-9, -1, 0.08), (6e-9, 1, 0.095), (8e-9, -1, 0.085)]
    rows = []
    for when in time:
        data = 1.2 * sum(1 for edge, sign, _ in edges if when >= edge and sign > 0) - 1.2 * sum(
            1 for edge, sign, _ in edges if when >= edge and sign < 0)
        path = sum(sign * peak * math.exp(-(when - edge) / 50e-12) for edge, sign, peak in edges if when >= edge)
        rows.append((when, data, path))
    write_columns(tmp_path / "injected" / "injected.dat", ["time", "v(test_data)", "vpath"], rows)
    assert injected_pulse(tmp_path) == pytest.approx(0.08, rel=0.01)


def test_weakest_pulse_is_the_weakest_over_the_checked_bits(tmp_path):
    from measure.patterns import PATTERNS
    from measure.waveform import TraceError
    from receive_post import weakest_pulse
    pattern = PATTERNS["prbs7_5g"]
    period, start = pattern.period, 1e-9

    # Flat-topped pulses of 80 mV, one of 60 mV on the 20th checked edge and a weaker one in the lead-in, which is not checked
    edges = [(start + k * period, 1 if bit else -1) for k, bit in enumerate(pattern.bits)
             if k and bit != pattern.bits[k - 1]]
    checked = [edge for edge in edges if edge[0] >= start + 16 * period]
    heights = {edge: 0.08 for edge in edges}
    heights[edges[0]] = 0.03
    heights[checked[20]] = 0.06
    rows = []
    for step in range(int((start + (len(pattern.bits) + 3) * period) / 2e-12)):
        when = step * 2e-12
        level = next((1.2 if sign > 0 else 0.0 for edge, sign in reversed(edges) if when >= edge), 0.0)
        path = sum(sign * heights[(edge, sign)] * math.exp(-max(when - edge - 20e-12, 0.0) / 20e-12)
                   for edge, sign in edges if 0 <= when - edge < 1e-9)
        rows.append((when, level, path / 2, -path / 2))
    write_columns(tmp_path / "received.dat", ["time", "v(data_p)", "v(xrx.path_p)", "v(xrx.path_n)"], rows)
    path, referred = weakest_pulse(tmp_path / "received.dat", "prbs7_5g", "preamp_gain = 3.0\n")
    assert path == pytest.approx(0.06, rel=0.02)
    assert referred == pytest.approx(0.02, rel=0.02)

    # Refuse a run that printed no gain, or one that cannot refer the pulse
    with pytest.raises(TraceError, match="no single preamp_gain"):
        weakest_pulse(tmp_path / "received.dat", "prbs7_5g", "")
    with pytest.raises(TraceError, match="cannot refer"):
        weakest_pulse(tmp_path / "received.dat", "prbs7_5g", "preamp_gain = 0.5\n")
