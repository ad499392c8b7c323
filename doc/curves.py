#!/usr/bin/env python3
"""Curves of the datasheet"""
import json
import math
import sys
from pathlib import Path

import matplotlib
from PIL import Image
from PIL.PngImagePlugin import PngInfo

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Put the project first and the benches last, since benches/model.py would hide the model package
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)
sys.path.append(str(ROOT / "benches"))
import model  # noqa: E402
from measure.errors import count_errors  # noqa: E402
from measure.patterns import PATTERNS, Pattern  # noqa: E402
from measure.prbs import LEAD_BITS, SETTLE_NS  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from receive_post import OUTPUT, SENT, SUMMER  # noqa: E402
from sweeps import RATES_GBPS  # noqa: E402

SIZE_IN = (5.0, 3.2)
DPI = 100
LIMIT_BYTES = 100_000
COLOURS = 64

SUPPLY_POINTS = ("tt_1v08", "tt", "tt_1v32")
TEMPERATURE_POINTS = ("tt_cold", "tt", "tt_hot")


def say(message):
    print(f"curves: {message}", flush=True)


def made_by():
    """PNG text that names the generator, since the file is committed."""
    info = PngInfo()
    info.add_text("Software", "doc/curves.py, from the runs of make sweeps (make curves)")
    return info


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # Reduce to a small palette, which keeps each file a few tens of kB
    Image.open(path).convert("RGB").quantize(colors=COLOURS).save(path, optimize=True, pnginfo=made_by())
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        sys.exit(f"curves: {path} is {size} bytes, over {LIMIT_BYTES}")
    say(f"wrote {path} ({size // 1000} kB)")


def load(folder, name):
    data = json.loads((folder / name / "figures.json").read_text())
    return data["figures"], data["transistor"]


def eyes(folder, out):
    """Eye diagrams at the summer and at rx_out of the transistor prbs5g run at tt."""
    pattern = PATTERNS["prbs7_5g"]
    period, start = pattern.period, SETTLE_NS * 1e-9
    trace = read_wrdata(folder / "tt" / "prbs5g" / "received.dat", [SENT, OUTPUT, *SUMMER])
    time = trace["time"]
    summer = [p - n for p, n in zip(trace[SUMMER[0]], trace[SUMMER[1]])]
    supply = json.loads((folder / "tt" / "figures.json").read_text())["figures"]["vdd"]
    for name, values, threshold, label, scale in (
            ("summer", summer, 0.0, "summer output, differential (mV)", 1000.0),
            ("rx_out", trace[OUTPUT], supply / 2, "rx_out (V)", 1.0)):

        # Align each checked bit to its own sampling instant
        _, latency, _ = count_errors(time, trace[SENT], values, start, period, pattern.bits, threshold=threshold)
        figure, axes = plt.subplots(figsize=SIZE_IN)
        for index in range(LEAD_BITS, len(pattern.bits) - 1):
            instant = start + index * period + latency
            chosen = [k for k, moment in enumerate(time) if instant - period <= moment <= instant + period]
            axes.plot([(time[k] - instant) / period for k in chosen], [values[k] * scale for k in chosen],
                      color="tab:blue", linewidth=0.5)
        axes.set_xlim(-1, 1)
        axes.set_xlabel("time from the sampling instant (UI at 5 Gb/s)")
        axes.set_ylabel(label)
        axes.set_title(f"PRBS7 at 5 Gb/s, tt, extracted core, {name}")
        axes.grid(alpha=0.3)
        save(figure, out / f"eye_{name}.png")


def bathtub(folder, out):
    rows = (folder / "tt" / "bathtub.csv").read_text().split()[1:]
    instants = [float(row.split(",")[0]) for row in rows]
    ratios = [max(float(row.split(",")[1]), 1e-24) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.semilogy(instants, ratios, color="tab:blue")
    axes.axhline(1e-12, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-24, 1)
    axes.set_xlabel("sampling instant from the nominal edge (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title("Bathtub at 5 Gb/s, tt (model)")
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "bathtub_tt.png")


def sensitivity(figures):
    least = model.sensitivity(figures)
    return math.nan if least is None else least * 1000


def over_rate(folder, out):
    figures, _ = load(folder, "tt")
    prbs = PATTERNS["prbs7_5g"]
    values = []
    for rate in RATES_GBPS:
        least = model.sensitivity(figures, Pattern(prbs.title, prbs.bits, float(rate), True))
        values.append(math.nan if least is None else least * 1000)
        say(f"{rate} Gb/s: {values[-1]:.0f} mVp-p")
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(RATES_GBPS, values, marker="o")
    axes.set_xlabel("rate (Gb/s)")
    axes.set_ylim(0, None)
    axes.set_ylabel("sensitivity (mVp-p)")
    axes.set_title("Sensitivity over rate, tt (model)")
    axes.grid(alpha=0.3)
    save(figure, out / "sensitivity_rate.png")


def over_points(folder, out):
    """Sensitivity over supply at 27 C and over temperature at 1.2 V."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE_IN[0] * 1.4, SIZE_IN[1]), sharey=True)
    for axes, names, key, label in ((left, SUPPLY_POINTS, "vdd", "supply (V), 27 °C"),
                                    (right, TEMPERATURE_POINTS, "temp", "temperature (°C), 1.2 V")):
        places, values = [], []
        for name in names:
            where = folder / name
            if not (where / "figures.json").exists():
                say(f"{name} has no figures, left out")
                continue
            figures, _ = load(folder, name)
            header = (where / "header.spice").read_text()
            place = figures["vdd"] if key == "vdd" else float(header.split(".temp ")[1].split()[0])
            places.append(place)
            values.append(sensitivity(figures))
            say(f"{name}: {values[-1]:.0f} mVp-p")
        axes.plot(places, values, marker="o")
        axes.set_xlabel(label)
        axes.set_ylim(0, 100)
        axes.grid(alpha=0.3)
    left.set_ylabel("sensitivity (mVp-p)")
    figure.suptitle("Sensitivity at 5 Gb/s, tt, block figures of each point (model)")
    save(figure, out / "sensitivity_points.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("curves: give the model bench's run folder of make sweeps and the output folder")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    if not (folder / "tt" / "figures.json").exists():
        sys.exit(f"curves: {folder / 'tt'} holds no model bench run, run make sweeps first")

    # Draw each curve
    eyes(folder, out)
    bathtub(folder, out)
    over_rate(folder, out)
    over_points(folder, out)


if __name__ == "__main__":
    main()
