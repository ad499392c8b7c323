#!/usr/bin/env python3
"""Model sweeps over supply, temperature, rate and offset"""
import json
import math
import re
import sys
from pathlib import Path

# Put the project first, since this folder holds a model.py of its own
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from measure.patterns import PATTERNS, Pattern  # noqa: E402

# Points of make sweeps, in the order of the record
POINTS = ("tt", "tt_1v08", "tt_1v32", "tt_cold", "tt_hot", "ss_hot")
RATES_GBPS = (2, 3, 4, 5, 6, 8, 10)

# hyst's own offset sigma, the 30-sample prbs5g run and prbs8g, all from one clean-clone CI run
CI_REVISION = "9879f21"
OFFSET_SIGMA_MV = 1.47
SAMPLES = 30
ERROR_FREE = {"tt": 28, "ss_hot": 18}
ERRORS_8G = 11

# Offsets scanned at the receiver input, then each edge refined by bisection
SCAN_LIMIT_MV = 10.0
SCAN_STEP_MV = 0.25
EDGE_ROUNDS = 6


def say(message):
    print(f"sweeps: {message}", file=sys.stderr, flush=True)


def header_value(header, pattern):
    found = re.search(pattern, header.read_text(), re.MULTILINE)
    return float(found[1]) if found else math.nan


def load_point(folder, name):
    """Block figures, transistor figures, supply and temperature of one point, or the reason it has none."""
    where = folder / name
    header = where / "header.spice"
    point = {"name": name, "vdd": math.nan, "temp": math.nan}
    if header.exists():
        point["vdd"] = header_value(header, r"^\.param vdd=(\S+)")
        point["temp"] = header_value(header, r"^\.temp (\S+)")
    kept = where / "figures.json"
    if not kept.exists():
        log = where / "command.log"
        lines = log.read_text(errors="replace").strip().splitlines() if log.exists() else []
        failures = [line for line in lines if line.startswith("model:")]
        point["failure"] = failures[-1] if failures else f"no run in {where}"
        return point
    data = json.loads(kept.read_text())
    point["figures"] = model.validate(data["figures"])
    point["transistor"] = data["transistor"]
    return point


def at_rate(rate):
    prbs = PATTERNS["prbs7_5g"]
    return Pattern(prbs.title, prbs.bits, float(rate), True)


def evaluate(point):
    """The model's eyes, errors, bathtub width and sensitivity at one point at 5 Gb/s."""
    figures = point["figures"]
    prbs = model.run(figures)
    runs = model.run(figures, "runs_5g", detailed=False)
    least = model.sensitivity(figures)
    return {
        "eye_ui": prbs.eye_ui, "rx_eye_ui": prbs.rx_eye_ui, "errors": prbs.errors,
        "runs_errors": runs.errors, "bathtub_ui": prbs.bathtub_ui,
        "sens_mv": None if least is None else least * 1000,
    }


def sweep_rate(figures):
    rows = []
    for rate in RATES_GBPS:
        pattern = at_rate(rate)
        result = model.run(figures, pattern)
        least = model.sensitivity(figures, pattern)
        rows.append({"rate": rate, "eye_ui": result.eye_ui, "rx_eye_ui": result.rx_eye_ui, "errors": result.errors,
                     "summer_errors": result.summer_errors, "bathtub_ui": result.bathtub_ui,
                     "sens_mv": None if least is None else least * 1000})
        say(f"{rate} Gb/s: eye {result.eye_ui:.3f} UI, {result.errors} errors, sensitivity {rows[-1]['sens_mv']}")
    return rows


def error_free(figures, offset_mv):
    """True when PRBS7 arrives without errors with offset_mv at hyst, referred to the receiver input."""
    offset_v = offset_mv / 1000 * figures["preamp_gain"]
    result = model.run(figures, offset_v=offset_v, detailed=False)
    return result.errors == 0 and result.summer_errors == 0


def offset_range(figures):
    """Error-free range of hyst's offset around zero, in mV at the receiver input, and whether it is contiguous."""
    steps = int(round(SCAN_LIMIT_MV / SCAN_STEP_MV))
    grid = [k * SCAN_STEP_MV for k in range(-steps, steps + 1)]
    passing = [error_free(figures, offset) for offset in grid]
    middle = steps
    if not passing[middle]:
        return None

    # Walk out from zero to the first failure each way
    high = middle
    while high + 1 < len(grid) and passing[high + 1]:
        high += 1
    low = middle
    while low > 0 and passing[low - 1]:
        low -= 1
    contiguous = not any(passing[:low]) and not any(passing[high + 1:])

    # Refine each edge between its last pass and first failure
    def refine(inside, outside):
        for _ in range(EDGE_ROUNDS):
            halfway = (inside + outside) / 2
            if error_free(figures, halfway):
                inside = halfway
            else:
                outside = halfway
        return inside

    upper = refine(grid[high], grid[high] + SCAN_STEP_MV) if high < len(grid) - 1 else grid[high]
    lower = refine(grid[low], grid[low] - SCAN_STEP_MV) if low > 0 else grid[low]
    return lower, upper, contiguous


def normal(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def at_most(count, samples, chance):
    """Chance of at most count successes in samples trials."""
    return sum(math.comb(samples, k) * chance ** k * (1 - chance) ** (samples - k) for k in range(count + 1))


def matching_sigma(lower, upper, share):
    """Offset sigma at which the error-free range holds exactly the given share of dies."""
    low, high = 0.01, 100.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if normal(upper / middle) - normal(lower / middle) > share:
            low = middle
        else:
            high = middle
    return high


def cell(value, form):
    return "failed" if value is None else format(value, form)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {entry}" for entry in row[1:])
    return "\n".join(lines)


def record(revision, points, rates, yields):
    """The record as reStructuredText."""
    out = [
        ".. Written by benches/sweeps.py from the runs of make sweeps. Run make sweeps to remake it.",
        "",
        "Model sweeps",
        "============",
        "",
        f"The runs on this page were made by ``make sweeps`` on revision {revision}. At each point the model bench ran its "
        "block runs and one transistor prbs5g run on the extracted core (hyst, lin and summer from their extracted layouts, "
        "every other block from its schematic), and the model was fitted to that point's own block figures. Every "
        "transistor figure below is extracted, and every model figure is the model's. The input is 100 mVp-p at the "
        "pre-amp input, calibrated at each point.",
        "",
        "Supply and temperature",
        "----------------------",
        "",
        "The points are tt transistors and typical passives at the supply and temperature given, and ss_hot for the "
        "offset sweep below. The sensitivity is the model's (PRBS7 at 5 Gb/s, 1 mVp-p steps, bathtub below 1e-12 at the "
        "eye centre).",
        "",
    ]
    rows = []
    for point in points:
        place = f"{point['vdd']:g} V, {point['temp']:g} °C"
        if "failure" in point:
            rows.append([point["name"], place] + ["failed"] * 9)
            continue
        transistor, modelled = point["transistor"], point["model"]
        rows.append([
            point["name"], place,
            f"{int(transistor['errors'])}", f"{transistor['eye_ui']:.3f}", f"{transistor['rx_eye_ui']:.3f}",
            f"{modelled['errors']} ({modelled['runs_errors']})", f"{modelled['eye_ui']:.3f}",
            f"{modelled['rx_eye_ui']:.3f}", f"{abs(modelled['eye_ui'] - transistor['eye_ui']):.3f}",
            f"{modelled['bathtub_ui']:.3f}", cell(modelled["sens_mv"], ".0f"),
        ])
    out.append(table(["Point", "Supply, temperature", "Extracted errors", "Extracted summer eye (UI)",
                      "Extracted rx_out eye (UI)", "Model errors, PRBS7 (runs)", "Model summer eye (UI)",
                      "Model rx_out eye (UI)", "eye_delta_ui", "Model bathtub at 1e-12 (UI)",
                      "Model sensitivity (mVp-p)"], rows))
    failed = [point for point in points if "failure" in point]
    for point in failed:
        out += ["", f"The run at {point['name']} gave no figures: {point['failure']}"]
    out.append("")

    # Rate
    out += [
        "Rate",
        "----",
        "",
        "These figures come from the model alone, on the block figures measured at tt at 5 Gb/s. The blocks were not "
        "measured at any other rate, and the latch stays fitted on the latch bench's pulse pair, 200 ps apart. At each "
        "rate the input is calibrated to 100 mVp-p over the checked bits of PRBS7, and the input noise is the same.",
        "",
    ]
    rows = [[f"{row['rate']:g}", f"{row['errors']} ({row['summer_errors']})", f"{row['eye_ui']:.3f}",
             f"{row['rx_eye_ui']:.3f}", f"{row['bathtub_ui']:.3f}", cell(row["sens_mv"], ".0f")] for row in rates]
    out.append(table(["Rate (Gb/s)", "Model errors at rx_out (summer)", "Model summer eye (UI)",
                      "Model rx_out eye (UI)", "Model bathtub at 1e-12 (UI)", "Model sensitivity (mVp-p)"], rows))
    out += ["", "The sensitivity is searched up to 500 mVp-p, so a rate that fails at 100 mVp-p still has one. The prbs8g "
            f"bench gave {ERRORS_8G} errors at 8 Gb/s at tt (extracted core, clean-clone CI run of revision {CI_REVISION}), so the "
            "transistors fail there too.", ""]

    # Offset
    out += [
        "Yield over hyst's offset",
        "------------------------",
        "",
        f"An offset added at hyst's input alone (the model's latch, referred to the receiver input by the pre-amp's "
        f"gain) was scanned from −{SCAN_LIMIT_MV:g} to {SCAN_LIMIT_MV:g} mV in {SCAN_STEP_MV:g} mV steps with PRBS7 at "
        f"100 mVp-p, and each edge of the error-free range refined to {SCAN_STEP_MV / 2 ** EDGE_ROUNDS:.3f} mV. The "
        f"predicted untrimmed yield is the share of a normal offset of sigma {OFFSET_SIGMA_MV} mV (hyst's own offset, "
        f"latch_offset bench, extracted core, {SAMPLES} samples at tt, clean-clone CI run of revision {CI_REVISION}) that "
        f"falls in that range. The same sigma is used at ss_hot, where it was not measured. The measured yield is "
        f"the prbs5g run on {SAMPLES} mismatch samples of the same CI run (extracted core).",
        "",
    ]
    rows = []
    for name, result in yields.items():
        if result is None:
            rows.append([name, "none (errors at zero offset)", "0", f"{ERROR_FREE[name]} of {SAMPLES}", ""])
            continue
        lower, upper, contiguous, predicted, chance, sigma = result
        span = f"{lower:.2f} to {upper:.2f}" + ("" if contiguous else " (with passing points outside)")
        rows.append([name, span, f"{predicted * 100:.2f} %", f"{ERROR_FREE[name]} of {SAMPLES}",
                     f"{chance:.2g}", f"{sigma:.2f}"])
    out.append(table(["Corner", "Model error-free offset (mV)", "Predicted yield (model)", "Measured (extracted)",
                      "Chance of the measured count or fewer at the predicted yield",
                      "Sigma that would give the measured yield (mV)"], rows))
    out += ["", conclusion(yields), ""]
    return "\n".join(out)


def conclusion(yields):
    """What the yield comparison shows, in a sentence or three."""
    found = {name: result for name, result in yields.items() if result is not None}
    if not found:
        return "The model made errors at zero offset, so no yield was predicted."
    if all(result[4] < 0.01 for result in found.values()):
        sigmas = sorted(result[5] for result in found.values())
        return (f"The measured yield lies far below the prediction at both corners. An offset at hyst of "
                f"{sigmas[0]:.1f} to {sigmas[-1]:.1f} mV sigma would give the measured counts, against the "
                f"{OFFSET_SIGMA_MV} mV that the latch_offset bench reads over its {SAMPLES} seeds. Taken die by die "
                f"inside the receiver, hyst's own offset and this error-free range account for the yield, so the "
                f"shortfall lies in a sigma read from too few seeds (design notes, Hyst inside the receiver against "
                f"the latch bench).")
    if all(result[4] >= 0.05 for result in found.values()):
        return "The measured yield is consistent with the prediction at every corner."
    return "The measured yield matches the prediction at some corners and falls far below it at others."


def main():
    if len(sys.argv) != 3:
        sys.exit("sweeps: give the model bench's run folder and the revision that made the runs")
    folder, revision = Path(sys.argv[1]), sys.argv[2]

    # Read every point and run the model on it
    points = []
    for name in POINTS:
        point = load_point(folder, name)
        if "figures" in point:
            say(f"{name}: running the model")
            point["model"] = evaluate(point)
            say(f"{name}: eye {point['model']['eye_ui']:.3f} UI, sensitivity {point['model']['sens_mv']} mVp-p")
        else:
            say(f"{name}: {point['failure']}")
        points.append(point)
    found = {point["name"]: point for point in points}

    # Sweep the rate on the tt figures
    if "figures" not in found["tt"]:
        sys.exit("sweeps: the tt run gave no figures, so the rate and offset sweeps cannot run")
    say("sweeping the rate at tt")
    rates = sweep_rate(found["tt"]["figures"])

    # Find the error-free offset range and the yield it predicts
    yields = {}
    for name in ERROR_FREE:
        if "figures" not in found[name]:
            yields[name] = None
            continue
        say(f"{name}: scanning hyst's offset")
        span = offset_range(found[name]["figures"])
        if span is None:
            yields[name] = None
            continue
        lower, upper, contiguous = span
        predicted = normal(upper / OFFSET_SIGMA_MV) - normal(lower / OFFSET_SIGMA_MV)
        chance = at_most(ERROR_FREE[name], SAMPLES, predicted)
        sigma = matching_sigma(lower, upper, ERROR_FREE[name] / SAMPLES)
        yields[name] = (lower, upper, contiguous, predicted, chance, sigma)
        say(f"{name}: error-free from {lower:.2f} to {upper:.2f} mV, predicted yield {predicted * 100:.1f} %")

    print(record(revision, points, rates, yields))


if __name__ == "__main__":
    main()
