"""Block runs of the model bench."""
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
import numpy as np  # noqa: E402
from measure.waveform import TraceError, crossings, read_wrdata  # noqa: E402
from receive_post import measure_received, weakest_pulse  # noqa: E402

PARALLEL = 4
PREAMP_STAGES = 3

# Noise below this frequency is what a held run sees
SLOW_BAND_HZ = 1e9

# Each pulse is read in the direction of its edge within a window after it, as the model reads its own
PULSE_AFTER_S = 20e-12
PULSE_WINDOW_S = 1e-9
FAILURE = re.compile(r"(?mi)^\s*error\b|failed!|timestep too small|simulation\(s\) aborted")


class BlockRunError(RuntimeError):
    """A block run that failed, timed out or left a figure unprinted."""


@dataclass
class Run:
    name: str
    deck: str
    minutes: float
    cut: str = ""
    closing: str = ".endc\n.end\n"
    setting: tuple = ()


# List the block runs, longest first
# The pre-amp and buffer decks are cut before their long pattern runs, which give no block figure.
BLOCK_RUNS = [
    Run("latch", "latch.sp", 20),
    Run("hyst_tau", "hyst_tau.sp", 15),
    Run("buffer", "buffer.sp", 20, cut="* Run a weak one after zeros"),
    Run("paths", "paths.sp", 10),
    Run("noise", "noise.sp", 10),
    Run("noise_spectrum", "noise.sp", 10, cut=".control", closing=(BENCHES / "noise_spectrum.spice").read_text()),
    Run("injected", "injected.sp", 10),
    Run("summer", "summer.sp", 10),
    Run("input_edge", "input_edge.sp", 10),
    Run("preamp", "preamp.sp", 10, cut="* Calibrate the amplitude on the lead-in", closing=".end\n"),
    Run("loop", "loop.sp", 10),
    Run("summer_ac", "summer_ac.sp", 10),
    Run("passives", "passives.sp", 5),
]
# The transistor run also writes the paths' input, so its own weakest pulse is read
PRBS_RUN = Run("prbs5g", "prbs5g.sp", 30)


def header_parameter(header, name):
    """A .param value that the corner's header sets."""
    found = re.findall(rf"(?mi)^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text())
    if len(found) != 1:
        raise BlockRunError(f"{header} sets {name} {len(found)} times, not once")
    return number(found[0], f"{name} in {header}")


def number(text, what):
    """A finite float, or an error that names what was read."""
    try:
        value = float(text)
    except ValueError:
        raise BlockRunError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BlockRunError(f"{what} is not finite: {text!r}")
    return value


def netlist_cells(netlist):
    return {name.lower() for name in re.findall(r"(?mi)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def flatten(path, cells):
    """The deck with its includes read in and its own copies of the netlist's cells dropped."""
    # Read the includes in place
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include:
            lines.extend(flatten((Path(path).parent / include[1].strip("'\"")).resolve(), cells).splitlines())
        else:
            lines.append(line)

    # Drop each subcircuit that the netlist defines, as signoff does
    kept, dropping = [], False
    for line in lines:
        opening = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if opening and opening[1].lower() in cells:
            dropping = True
        if not dropping:
            kept.append(line)
        if dropping and re.match(r"(?i)^\.ends\b", line):
            dropping = False
    return "\n".join(kept)


def write_deck(run, where, header, netlist):
    """The run's copy of its deck, on the corner's header and netlist."""
    text = flatten(BENCHES / run.deck, netlist_cells(netlist))
    title, body = text.split("\n", 1)
    if run.cut:
        if body.count(run.cut) != 1:
            raise BlockRunError(f"{run.deck} has no single line '{run.cut}' to cut at")
        body = body[:body.index(run.cut)] + run.closing

    # Replace the one line that a setting names
    if run.setting:
        prefix, value = run.setting
        body, count = re.subn(rf"(?m)^{re.escape(prefix)} = \S+", f"{prefix} = {value}", body)
        if count != 1:
            raise BlockRunError(f"{run.deck} has no single line '{prefix} = ...' to set")
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}\n")


def run_all(runs, folder, header, netlist):
    """Run each deck in its own folder, at most PARALLEL at once; give each log and its seconds."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    waiting = list(runs)
    running = {}
    results = {}
    try:
        while waiting or running:

            # Start runs while there is room
            while waiting and len(running) < PARALLEL:
                run = waiting.pop(0)
                where = folder / run.name
                write_deck(run, where, header, netlist)
                log = open(where / "run.log", "w")
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                           stderr=subprocess.STDOUT, env=environment)
                running[run.name] = (run, process, log, time.monotonic())
                print(f"model_blocks: started {run.name}", flush=True)

            # Collect finished runs and stop any that overran
            time.sleep(0.5)
            for name, (run, process, log, started) in list(running.items()):
                seconds = time.monotonic() - started
                if process.poll() is None:
                    if seconds > run.minutes * 60:
                        raise BlockRunError(f"{name} did not finish in {run.minutes:g} minutes, see {folder / name}")
                    continue
                log.close()
                del running[name]
                text = (folder / name / "run.log").read_text(errors="replace")
                if process.returncode != 0 or FAILURE.search(text):
                    raise BlockRunError(f"ngspice failed in {name}, see {folder / name / 'run.log'}")
                results[name] = (text, seconds)
                print(f"model_blocks: {name} done in {seconds:.0f} s", flush=True)
    finally:
        for run, process, log, _ in running.values():
            process.kill()
            process.wait()
            log.close()
    return results


def printed(text, name, where):
    """The last value printed as 'name = number' in a run's log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if not found:
        raise BlockRunError(f"{name} was not printed, see {where}")
    return number(found[-1], f"{name} in {where}")


def block_figures(logs, folder, vdd):
    """The model's block figures from the logs of the block runs."""
    def read(run, name):
        return printed(logs[run], name, folder / run / "run.log")

    # Refer the latch bench's figures back to the paths' input by its own pre-amp gain
    latch_gain = read("latch", "preamp_gain")
    threshold = read("latch", "threshold_mv") * latch_gain / 1000
    threshold_pulse = read("latch", "t_pulse_mv") * latch_gain / 1000
    pulse = read("latch", "p_mv") * latch_gain / 1000
    baseline = read("latch", "baseline_mv") * latch_gain / 1000
    trim_step = read("latch", "trim_step_mv") * latch_gain / 1000
    trim_pulse_step = read("latch", "trim_pulse_step_mv") * latch_gain / 1000

    # Fit the input node from its decay
    coupling = read("passives", "coupling_ff") * 1e-15
    termination = read("passives", "termination_ohm")
    input_tau = read("input_edge", "tau_ps") * 1e-12

    # Weigh each summer pair by its full input step
    step = number(re.search(r"(?m)^\.param amplitude=(\S+)", (BENCHES / "summer.sp").read_text())[1], "summer amplitude")

    return {
        "vdd": vdd,
        "vin_pp": read("latch", "vin_pp_mv") / 1000,
        "coupling_f": coupling,
        "termination_ohm": termination,
        "input_node_f": input_tau / termination - coupling,
        "transmitter_rise_s": read("input_edge", "rise_ps") * 1e-12,
        "preamp_gain": 10 ** (read("preamp", "gain_db") / 20),
        "preamp_bandwidth_hz": read("preamp", "bandwidth_ghz") * 1e9,
        "preamp_stages": float(PREAMP_STAGES),
        "coupling_divider": read("preamp", "divider"),
        "coupling_tau_s": read("passives", "coupling_tau_ns") * 1e-9,
        "hyst_threshold_v": threshold,
        "hyst_threshold_pulse_v": threshold_pulse,
        "hyst_tau_s": read("hyst_tau", "tau_ps") * 1e-12,
        "hyst_delay_s": read("paths", "delay_hyst_ps") * 1e-12,
        "hyst_swing_v": read("latch", "hyst_swing_mv") / 1000,
        "hyst_baseline_v": baseline,
        "lin_gain": 10 ** (read("loop", "gain_db") / 20),
        "lin_bandwidth_hz": read("loop", "bandwidth_ghz") * 1e9,
        "lin_delay_s": read("paths", "delay_lin_ps") * 1e-12,
        "summer_weight_hyst": read("summer", "step_hyst_mv") / 1000 / step,
        "summer_weight_lin": read("summer", "step_lin_mv") / 1000 / step,
        "summer_bandwidth_hz": read("summer_ac", "bandwidth_ghz") * 1e9,
        "path_pulse_v": pulse,
        "buffer_delay_s": read("buffer", "delay_ps") * 1e-12,
        "buffer_duty_error_ui": read("buffer", "duty_error_ui"),
        "noise_rms_v": read("noise", "noise_mv") / 1000,
        "trim_step_v": trim_step,
        "trim_pulse_step_v": trim_pulse_step,
    }


def slow_noise(folder):
    """Input-referred noise below SLOW_BAND_HZ and its rms frequency, from the spectrum run's files."""
    where = folder / "noise_spectrum"
    try:
        spectrum = read_wrdata(where / "spectrum.dat", ["density"])
    except TraceError as error:
        raise BlockRunError(str(error)) from None
    frequency = np.asarray(spectrum["time"])
    density = np.asarray(spectrum["density"]) ** 2
    slow = frequency <= SLOW_BAND_HZ * (1 + 1e-9)
    if slow.sum() < 3 or frequency[slow][-1] < 0.9 * SLOW_BAND_HZ:
        raise BlockRunError(f"the noise spectrum in {where} does not reach {SLOW_BAND_HZ:.3g} Hz")
    power = np.trapezoid(density[slow], frequency[slow])
    moment = np.trapezoid(frequency[slow] ** 2 * density[slow], frequency[slow])
    if power <= 0:
        raise BlockRunError(f"the noise spectrum in {where} holds no power below {SLOW_BAND_HZ:.3g} Hz")
    return {"noise_slow_rms_v": float(np.sqrt(power)), "noise_slow_hz": float(np.sqrt(moment / power))}


def edge_pulses(times, sent, path, start, stop, window=PULSE_WINDOW_S):
    """Peak of the path in the direction of each sent edge within window, the direction read PULSE_AFTER_S
    after the edge, since a PWL source often has a sample exactly at its midpoint."""
    times, sent, path = np.asarray(times), np.asarray(sent), np.asarray(path)
    middle = (sent.max() + sent.min()) / 2
    peaks = []
    for edge in crossings(times.tolist(), sent.tolist(), middle, start, stop):
        sign = 1.0 if np.interp(edge + PULSE_AFTER_S, times, sent) > middle else -1.0
        inside = (times >= edge) & (times <= edge + window)
        peaks.append(float((sign * path[inside]).max()))
    return peaks


def injected_pulse(folder):
    """Weakest injected pulse at the paths' input, each the peak in the direction of its edge."""
    where = folder / "injected" / "injected.dat"
    try:
        trace = read_wrdata(where, ["v(test_data)", "vpath"])
    except TraceError as error:
        raise BlockRunError(str(error)) from None
    times = trace["time"]
    peaks = edge_pulses(times, trace["v(test_data)"], trace["vpath"], times[0], times[-1] - PULSE_WINDOW_S)
    if len(peaks) < 2:
        raise BlockRunError(f"{where} holds {len(peaks)} injected edges, too few to judge")
    return min(peaks)


def measure_blocks(folder: Path, header: str, netlist: str) -> dict:
    """Block figures at the header's corner, in SI units."""
    folder = Path(folder)
    vdd = header_parameter(header, "vdd")
    results = run_all(BLOCK_RUNS, folder, header, netlist)
    figures = block_figures({name: text for name, (text, _) in results.items()}, folder, vdd)
    figures.update(slow_noise(folder))
    figures["injected_pulse_v"] = injected_pulse(folder)
    return figures


def run_transistor_prbs5g(folder: Path, header: str, netlist: str) -> dict:
    """Errors and eyes of the transistor PRBS7 run at 5 Gb/s at the header's corner."""
    folder = Path(folder)
    supply = header_parameter(header, "vddd")
    text, _ = run_all([PRBS_RUN], folder, header, netlist)[PRBS_RUN.name]
    where = folder / PRBS_RUN.name
    trace = where / "received.dat"
    try:
        figures = measure_received(trace, "prbs7_5g", supply)
    except TraceError as error:
        raise BlockRunError(f"{error}, see {where}") from None
    return {
        "errors": figures["errors"],
        "eye_ui": figures["eye_ui"],
        "rx_eye_ui": figures["rx_eye_ui"],
        "vin_pp_mv": printed(text, "vin_pp_mv", where / "run.log"),
        "weakest_pulse_v": weakest_pulse(trace, "prbs7_5g", text)[0],
        "trace": trace,
    }


