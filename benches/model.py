#!/usr/bin/env python3
"""Model against a transistor run"""
import json
import math
import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Put the project first, since this script's own name would hide the model package
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)
sys.path.append(str(ROOT / "benches"))
import model  # noqa: E402
from measure.patterns import PATTERNS  # noqa: E402
from model.decisions import log10  # noqa: E402
from model_blocks import measure_blocks, run_transistor_prbs5g  # noqa: E402

TRANSISTOR_FIGURES = ("eye_ui", "rx_eye_ui", "errors", "weakest_pulse_v")
PERIOD = PATTERNS["prbs7_5g"].period


def fail(message):
    sys.exit(f"model: {message}")


def finished(job, what):
    """Result of a block or transistor job, or exit naming what failed."""
    try:
        return job.result()
    except Exception as error:
        traceback.print_exc()
        fail(f"the {what} failed: {error}")


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        fail(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Start the transistor run and the block runs together
    print("model: starting the transistor prbs5g run and the block runs", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_job = pool.submit(run_transistor_prbs5g, folder, header, netlist)
        blocks_job = pool.submit(measure_blocks, folder, header, netlist)
        figures = finished(blocks_job, "block runs")
        print("model: block runs done", flush=True)
        transistor = finished(transistor_job, "transistor prbs5g run")
        print("model: transistor run done", flush=True)

    # Check both sets of figures
    try:
        figures = model.validate(figures)
    except model.FigureError as error:
        fail(str(error))
    for name, value in sorted(figures.items()):
        print(f"model: {name} = {value:.6g} {model.figures.UNITS[name]}".rstrip(), flush=True)
    if not isinstance(transistor, dict):
        fail("the transistor run returned no figures")
    absent = [name for name in TRANSISTOR_FIGURES
              if not isinstance(transistor.get(name), (int, float)) or not math.isfinite(transistor[name])]
    if absent:
        fail(f"the transistor run gave no usable {', '.join(absent)}")

    # Run PRBS7 and the run-length pattern through the model
    fit = model.fitted(figures)[1]
    print(f"model: latch time constant {fit.latch.tau_s * 1e12:.1f} ps fitted to T_pulse,"
          f" extra delay {fit.latch.extra_delay_s * 1e12:.1f} ps on hyst and {fit.lin_extra_delay_s * 1e12:.1f} ps on lin",
          flush=True)
    prbs = model.run(figures, "prbs7_5g")
    runs = model.run(figures, "runs_5g", detailed=False)
    print(f"model: PRBS7 {prbs.errors} errors, run-length pattern {runs.errors} errors", flush=True)
    least = model.sensitivity(figures)
    weakest = min(prbs.pulse_v, transistor["weakest_pulse_v"])
    margins = model.margins(figures, weakest)
    decisions = prbs.decisions
    gain = figures["preamp_gain"]
    print(f"model: pulse-equivalent noise of a flip decision {decisions.pulse_sigma_v / gain * 1000:.3f} mV"
          f" at the input, offset gain of the pulse threshold {decisions.offset_gain:.2f} in the model against"
          f" {figures['trim_pulse_step_v'] / figures['trim_step_v']:.2f} from the trim steps", flush=True)

    # Write the bathtub curve beside the run
    instants, ratios = prbs.bathtub
    lines = ["instant_ui,ber"] + [f"{instant / PERIOD:.4f},{ratio:.4e}" for instant, ratio in zip(instants, ratios)]
    (folder / "bathtub.csv").write_text("\n".join(lines) + "\n")
    print(f"model: wrote {folder / 'bathtub.csv'}", flush=True)

    # Keep the block figures and the transistor run's figures beside it for the sweeps
    kept = {name: float(transistor[name]) for name in TRANSISTOR_FIGURES + ("vin_pp_mv",)}
    pulses = {"data_weakest_v": weakest, "model_weakest_v": prbs.pulse_v,
              "transistor_weakest_v": float(transistor["weakest_pulse_v"])}
    (folder / "figures.json").write_text(json.dumps({"figures": figures, "transistor": kept, "pulses": pulses},
                                                    indent=1) + "\n")
    print(f"model: wrote {folder / 'figures.json'}", flush=True)

    # Report
    print(f"eye_delta_ui = {abs(prbs.eye_ui - transistor['eye_ui']):.4f}")
    print(f"model_eye_ui = {prbs.eye_ui:.4f}")
    print(f"transistor_eye_ui = {transistor['eye_ui']:.4f}")
    print(f"model_rx_eye_ui = {prbs.rx_eye_ui:.4f}")
    print(f"transistor_rx_eye_ui = {transistor['rx_eye_ui']:.4f}")
    print(f"model_errors = {prbs.errors}")
    print(f"transistor_errors = {int(transistor['errors'])}")
    print(f"model_runs_errors = {runs.errors}")
    print(f"model_runs_rx_eye_ui = {runs.rx_eye_ui:.4f}")
    print(f"model_bathtub_ui = {prbs.bathtub_ui:.4f}")
    print(f"hold_margin_mv = {margins.hold_v * 1000:.3f}")
    print(f"flip_margin_data_mv = {margins.flip_data_v * 1000:.3f}")
    print(f"flip_margin_injected_mv = {margins.flip_injected_v * 1000:.3f}")
    print(f"model_p_mv = {prbs.pulse_v / gain * 1000:.3f}")
    print(f"transistor_p_mv = {transistor['weakest_pulse_v'] / gain * 1000:.3f}")
    print(f"injected_p_mv = {figures['injected_pulse_v'] / gain * 1000:.3f}")
    print(f"ber_hyst_log10 = {log10(decisions.worst):.2f}")
    print(f"ber_missed_flip_log10 = {log10(decisions.missed_flip):.2f}")
    print(f"ber_missed_flip_trimmed_log10 = {log10(decisions.missed_flip_trimmed):.2f}")
    print(f"ber_run_flip_log10 = {log10(decisions.run_flip):.2f}")
    print(f"ber_run_flip_trimmed_log10 = {log10(decisions.run_flip_trimmed):.2f}")
    if math.isfinite(fit.regeneration_tau_s):
        print(f"model_hyst_tau_ps = {fit.regeneration_tau_s * 1e12:.2f}")
    else:
        print("model: the smaller pulse of the overdrive check did not flip the fitted latch", flush=True)

    # Leave sens_mv unprinted when nothing is received, so a row that reads it fails and the other figures stand
    if least is None:
        print("model: the model receives no amplitude up to 500 mVp-p with hyst's ratio below 1e-12,"
              " so sens_mv is missing", flush=True)
    else:
        print(f"sens_mv = {least * 1000:.0f}")


if __name__ == "__main__":
    main()
