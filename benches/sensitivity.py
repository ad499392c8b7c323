#!/usr/bin/env python3
"""Smallest input amplitude with error-free PRBS7 at 5 Gb/s."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.errors import count_errors  # noqa: E402
from measure.patterns import PATTERNS  # noqa: E402
from measure.prbs import SETTLE_NS  # noqa: E402
from measure.waveform import TraceError, read_wrdata  # noqa: E402

PATTERN = PATTERNS["prbs7_5g"]
FIRST_ROUND_MV = [40, 65, 90, 115]
STEP_MV = 5
RUN_MINUTES = 25


def deck(target_mv, header, netlist):
    """The prbs5g deck at another amplitude, with the corner's models and cells."""
    text = (ROOT / "benches" / "prbs5g.sp").read_text()
    title, body = text.split("\n", 1)

    # Make the bench's includes absolute, since the run folder is elsewhere
    body = re.sub(r"(?m)^\.include (\S+)", lambda m: f".include {(ROOT / 'benches' / m[1]).resolve()}", body)
    body, count = re.subn(r"(?m)^set target_pp = \S+", f"set target_pp = {target_mv / 1000:g}", body)
    if count != 1:
        sys.exit("sensitivity: the prbs5g deck has no single 'set target_pp' line")
    return f"{title} at {target_mv} mVp-p\n.include {header}\n.include {netlist}\n{body}"


def run_round(amplitudes, folder, header, netlist, supply):
    """Simulate each amplitude in its own process at once, then count errors."""
    runs = {}
    for amplitude in amplitudes:
        where = folder / f"vin_{amplitude}mv"
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(deck(amplitude, header, netlist))
        log = open(where / "run.log", "w")
        runs[amplitude] = (where, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT))
        print(f"sensitivity: started {amplitude} mVp-p", flush=True)
    results = {}
    for amplitude, (where, process) in runs.items():
        try:
            code = process.wait(timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            sys.exit(f"sensitivity: the run at {amplitude} mVp-p did not finish in {RUN_MINUTES} minutes")
        log = (where / "run.log").read_text()
        if code != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", log):
            sys.exit(f"sensitivity: ngspice failed at {amplitude} mVp-p, see {where / 'run.log'}")
        measured = re.search(r"(?m)^vin_pp_mv = (\S+)", log)
        try:
            trace = read_wrdata(where / "received.dat", ["v(data_p)", "v(rx_out)"])
            errors, _, _ = count_errors(trace["time"], trace["v(data_p)"], trace["v(rx_out)"],
                                        SETTLE_NS * 1e-9, PATTERN.period, PATTERN.bits, threshold=supply / 2)
        except TraceError as error:
            sys.exit(f"sensitivity: {error} at {amplitude} mVp-p")
        if not measured:
            sys.exit(f"sensitivity: no vin_pp_mv in the run at {amplitude} mVp-p")
        results[amplitude] = (errors, float(measured[1]))
        print(f"sensitivity: {amplitude} mVp-p nominal, {float(measured[1]):.1f} measured, {errors} errors", flush=True)
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDDD"])

    # Bracket the threshold, then resolve it in steps of 5 mV
    first = run_round(FIRST_ROUND_MV, folder, header, netlist, supply)
    passing = [a for a in FIRST_ROUND_MV if first[a][0] == 0]
    if not passing:
        sys.exit(f"sensitivity: no amplitude up to {FIRST_ROUND_MV[-1]} mVp-p was received without errors")
    lowest = min(passing)
    results = dict(first)
    if lowest > FIRST_ROUND_MV[0]:
        below = lowest - (FIRST_ROUND_MV[1] - FIRST_ROUND_MV[0])
        second = [below + STEP_MV * k for k in range(1, 5)]
        results.update(run_round(second, folder, header, netlist, supply))

    # Report the smallest error-free amplitude above the largest failing one
    failing = [a for a, (errors, _) in results.items() if errors]
    floor = max([a for a in failing if a < lowest], default=0)
    answer = min(a for a, (errors, _) in results.items() if errors == 0 and a > floor)
    print(f"vin_min_mv = {results[answer][1]:.1f}")
    print(f"vin_min_nominal_mv = {answer}")


if __name__ == "__main__":
    main()
