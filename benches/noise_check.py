#!/usr/bin/env python3
"""Seeded noise at the paths' input against the model's decision errors"""
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Put the project first, since benches/ holds a script named like the model package
ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path[0] = str(ROOT)
sys.path.append(str(BENCHES))
import model  # noqa: E402
from measure.errors import count_errors  # noqa: E402
from measure.patterns import PATTERNS, Pattern  # noqa: E402
from measure.prbs import CHECKED_BITS, LEAD_BITS, prbs7  # noqa: E402
from measure.pulses import pulse_peaks  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402
from model.decisions import held_flip_chances, hold_trace, pulse_sigma, seeded_records, tail  # noqa: E402
from model.front import front  # noqa: E402
from model_blocks import FAILURE, edge_pulses, flatten, header_parameter, netlist_cells  # noqa: E402
from stimulus import stimulus  # noqa: E402

# Noise scales and their seeds, each run at most two at once
SCALES = [(float(scale), 100 + index) for index, scale in enumerate(os.environ.get("NOISE_SCALES", "3 4 5").split())]
PARALLEL = 2
MINUTES = 15

# Two PRBS7 periods, then the run-length pattern's runs of up to 15 bits
PRBS_PERIODS = 2

# Each corner of the noise PWL is a breakpoint, so the points are spaced well apart. The density is raised
# by the loss of linear interpolation between them, sinc^4, and ends at their Nyquist frequency.
NOISE_STEP_S = 20e-12

# The noise is held at zero for the operating point and ramps in over the lead-in, so it cannot set hyst at rest
RAMP_S = 0.5e-9

SENT = "v(data_p)"
OUTPUT = "v(rx_out)"
HYST = ("v(xrx.hyst_p)", "v(xrx.hyst_n)")
PATH = ("v(xrx.path_p)", "v(xrx.path_n)")


def fail(message):
    sys.exit(f"noise_check: {message}")


def pattern():
    bits = prbs7(LEAD_BITS + PRBS_PERIODS * CHECKED_BITS) + list(PATTERNS["runs_5g"].bits[LEAD_BITS:])
    return Pattern("PRBS7 and runs", tuple(bits), 5.0, False)


def spectrum(folder):
    """Density at the paths' input from the model bench's noise spectrum run, as (frequency, V^2/Hz)."""
    where = folder / "noise_spectrum"
    found = re.findall(r"(?m)^spectrum_gain = (\S+)", (where / "run.log").read_text())
    if not found:
        fail(f"{where / 'run.log'} prints no spectrum_gain")
    trace = read_wrdata(where / "spectrum.dat", ["density"])
    frequency = np.asarray(trace["time"])
    density = (np.asarray(trace["density"]) * float(found[-1])) ** 2 / np.sinc(frequency * NOISE_STEP_S) ** 4
    below = frequency <= 0.5 / NOISE_STEP_S
    return frequency[below], density[below]


def receiver_deck(header, netlist, bits, noise, title):
    """The receiver bench with the seeded noise added in series at hyst's and lin's inputs."""
    text = flatten(BENCHES / "receiver_bench.spice", netlist_cells(netlist))

    # Bring the noise into acrx as one more port and add it in series at the paths' input
    replacements = [
        (r"(?m)^(\.subckt acrx .*?)\s*$", r"\1 noise"),
        (r"(?m)^(xrx .*?) acrx\s*$", r"\1 noise acrx"),
        (r"(?m)^xhyst path_p path_n ", "xhyst noisy_p noisy_n "),
        (r"(?m)^xlin path_p path_n ", "xlin noisy_p noisy_n "),
        (r"(?m)^(xcoupling .*)$", "\\1\nEnoise_p noisy_p path_p noise vss 0.5\nEnoise_n noisy_n path_n noise vss -0.5"),
    ]
    for pattern_text, replacement in replacements:
        text, count = re.subn(pattern_text, replacement, text)
        if count != 1:
            fail(f"the receiver bench has {count} lines matching {pattern_text!r}, not one")

    # Write the noise source and the pattern
    pairs = [f"{k * NOISE_STEP_S:.4e} {value:.5e}" for k, value in enumerate(noise.tolist())]
    points = "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", text,
             stimulus(Pattern("noise check", bits, 5.0, False)),
             "Vnoise noise 0 PWL(" + points + ")",
             ".control", "set target_pp = 0.1", "set input_p = xrx.inp", "set input_n = xrx.inn", ".endc",
             (BENCHES / "calibrate.spice").read_text(),
             ".control",
             "save data_p rx_out xrx.hyst_p xrx.hyst_n xrx.path_p xrx.path_n",
             "tran 1p $&stop_time 0 10p",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata noisy.dat {SENT} {OUTPUT} {' '.join(HYST)} {' '.join(PATH)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(where, deck):
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck)
    began = time.monotonic()
    with open(where / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=MINUTES * 60)
    text = (where / "run.log").read_text(errors="replace")
    if process.returncode != 0 or FAILURE.search(text):
        raise RuntimeError(f"ngspice failed in {where}, see {where / 'run.log'}")
    return time.monotonic() - began


def events(sent_bits, received_bits):
    """Missed flips and flips within runs, each counted where hyst leaves the sent state."""
    missed = flipped = 0
    for index in range(1, len(sent_bits)):
        was_right = received_bits[index - 1] == sent_bits[index - 1]
        if was_right and received_bits[index] != sent_bits[index]:
            if sent_bits[index] != sent_bits[index - 1]:
                missed += 1
            else:
                flipped += 1
    return missed, flipped


def measured(where, bits, supply):
    """Errors at rx_out, and hyst's missed flips and flips within runs, from one noisy run."""
    trace = read_wrdata(where / "noisy.dat", [SENT, OUTPUT, *HYST, *PATH])
    times = trace["time"]
    start = 1e-9
    period = 0.2e-9
    hyst = [p - n for p, n in zip(trace[HYST[0]], trace[HYST[1]])]
    path = [p - n for p, n in zip(trace[PATH[0]], trace[PATH[1]])]
    errors, _, _ = count_errors(times, trace[SENT], trace[OUTPUT], start, period, bits, threshold=supply / 2)
    hyst_errors, _, received = count_errors(times, trace[SENT], hyst, start, period, bits, threshold=0.0)
    missed, flipped = events(list(bits[LEAD_BITS:]), received)
    peaks = edge_pulses(times, trace[SENT], path, start + LEAD_BITS * period, start + (len(bits) - 1) * period, period)
    return {"errors": errors, "hyst_errors": hyst_errors, "missed": missed, "flipped": flipped, "peaks": peaks}


def expected(figures, bits, scale, peaks_run):
    """The model's expected missed flips on its own pulses and on the run's, and its flips within runs."""
    checked, fitted = model.fitted(figures)
    trace = front(checked, bits, 5.0)
    times, sent = trace.time.tolist(), trace.sent.tolist()
    stop = trace.start + (len(bits) - 1) * trace.period
    own = [peak for _, peak in pulse_peaks(times, sent, trace.path.tolist(), trace.start + LEAD_BITS * trace.period,
                                           stop, trace.period)]
    sigma = pulse_sigma(checked, scale)
    threshold = checked["hyst_threshold_pulse_v"]
    slow = scale * checked["noise_slow_rms_v"] * checked["preamp_gain"] * checked["coupling_divider"]
    kicks, flips = hold_trace(checked, fitted, trace.path, trace.step, 0.0)
    chances = held_flip_chances(trace.time, trace.path, kicks, flips, checked["hyst_threshold_v"], 0.0, slow,
                                checked["noise_slow_hz"], trace.period)
    return {
        "missed_model_pulses": sum(tail(peak - threshold, sigma) for peak in own),
        "missed_run_pulses": sum(tail(peak - threshold, sigma) for peak in peaks_run),
        "flipped_expected": sum(chance for chance, _ in chances),
        "sigma_v": sigma,
        "weakest_model_v": min(own),
        "weakest_run_v": min(peaks_run),
    }


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        fail(f"{', '.join(missing)} not set")
    if len(sys.argv) != 2:
        fail("name the model bench's run folder at this corner, which holds figures.json and noise_spectrum/")
    folder = Path(os.environ["SIGNOFF_DIR"])
    source = Path(sys.argv[1]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = header_parameter(header, "vddd")

    # Read the model's figures and the measured spectrum
    try:
        figures = model.validate(json.loads((source / "figures.json").read_text())["figures"])
        frequency, density = spectrum(source)
    except (OSError, KeyError, TraceError, model.FigureError) as error:
        fail(f"cannot read the model bench's run in {source}: {error}")
    bits = pattern().bits
    count = int(math.ceil((1e-9 * (1 + (len(bits) + 3) / 5.0)) / NOISE_STEP_S)) + 1
    print(f"noise_check: {len(bits)} bits, {count} noise points a run, scales {[scale for scale, _ in SCALES]}",
          flush=True)

    # Write one deck a scale, each from its own seed
    decks = {}
    for scale, seed in SCALES:
        noise = scale * seeded_records(frequency, density, NOISE_STEP_S, count * 4, 1, seed)[0, :count]
        noise *= np.clip(np.arange(count) * NOISE_STEP_S / RAMP_S - 1.0, 0.0, 1.0)
        title = f"Receiver under seeded noise at the paths' input, {scale:g} times the .noise spectrum, seed {seed}"
        decks[scale] = receiver_deck(header, netlist, bits, noise, title)
        interpolated = scale * math.sqrt(np.trapezoid(density * np.sinc(frequency * NOISE_STEP_S) ** 4, frequency))
        print(f"noise_check: scale {scale:g}, seed {seed}, noise {noise.std() * 1000:.3f} mV rms at the PWL points and"
              f" {interpolated * 1000:.3f} mV rms between them, at the paths' input", flush=True)

    # Run two at a time
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {scale: pool.submit(simulate, folder / f"scale_{scale:g}", deck) for scale, deck in decks.items()}
        seconds = {}
        for scale, job in jobs.items():
            try:
                seconds[scale] = job.result()
            except (RuntimeError, subprocess.TimeoutExpired) as error:
                fail(f"scale {scale:g}: {error}")
            print(f"noise_check: scale {scale:g} done in {seconds[scale]:.0f} s", flush=True)

    # Compare each run with the model at the same scale
    gain = figures["preamp_gain"]
    rows = []
    for scale, seed in SCALES:
        where = folder / f"scale_{scale:g}"
        try:
            run = measured(where, bits, supply)
        except TraceError as error:
            fail(f"scale {scale:g}: {error}")
        guess = expected(figures, bits, scale, run["peaks"])
        rows.append({"scale": scale, "seed": seed, "seconds": seconds[scale], **run, **guess})
        print(f"noise_check: scale {scale:g}: {run['missed']} missed flips and {run['flipped']} flips within runs at"
              f" hyst, {run['errors']} errors at rx_out; the model expects {guess['missed_model_pulses']:.2f} missed"
              f" flips on its own pulses, {guess['missed_run_pulses']:.2f} on the run's, and {guess['flipped_expected']:.3g}"
              f" flips within runs; pulse sigma {guess['sigma_v'] / gain * 1000:.3f} mV, weakest pulse"
              f" {guess['weakest_run_v'] / gain * 1000:.2f} mV in the run and {guess['weakest_model_v'] / gain * 1000:.2f}"
              f" mV in the model, referred to the input", flush=True)
    for row in rows:
        row.pop("peaks")
    (folder / "noise_check.json").write_text(json.dumps({"bits": len(bits), "rows": rows}, indent=1) + "\n")
    for row in rows:
        name = f"{row['scale']:g}".replace(".", "p")
        print(f"missed_flips_{name} = {row['missed']}")
        print(f"expected_missed_flips_{name} = {row['missed_model_pulses']:.3f}")


if __name__ == "__main__":
    main()
