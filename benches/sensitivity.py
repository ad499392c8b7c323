#!/usr/bin/env python3
"""Smallest input amplitude with error-free PRBS7 at 5 Gb/s."""
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
from model_blocks import BlockRunError, Run, header_parameter, printed, run_all  # noqa: E402
from receive_post import measure_received  # noqa: E402
from measure.waveform import TraceError  # noqa: E402

FIRST_ROUND_MV = [40, 65, 90, 115]
STEP_MV = 5
RUN_MINUTES = 25


def amplitude_run(amplitude):
    """The prbs5g deck at another amplitude."""
    return Run(f"vin_{amplitude}mv", "prbs5g.sp", RUN_MINUTES, setting=("set target_pp", f"{amplitude / 1000:g}"))


def run_round(amplitudes, folder, header, netlist, supply):
    """Simulate the amplitudes side by side, then count the errors of each."""
    runs = {amplitude: amplitude_run(amplitude) for amplitude in amplitudes}
    for amplitude in amplitudes:
        print(f"sensitivity: starting {amplitude} mVp-p", flush=True)
    logs = run_all(list(runs.values()), folder, header, netlist)
    results = {}
    for amplitude, run in runs.items():
        where = folder / run.name
        measured = printed(logs[run.name][0], "vin_pp_mv", where / "run.log")
        errors = measure_received(where / "received.dat", "prbs7_5g", supply)["errors"]
        results[amplitude] = (errors, measured)
        print(f"sensitivity: {amplitude} mVp-p nominal, {measured:.1f} measured, {errors} errors", flush=True)
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Bracket the threshold, then resolve it in steps of 5 mV
    try:
        supply = header_parameter(header, "vddd")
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
    except (BlockRunError, TraceError) as error:
        sys.exit(f"sensitivity: {error}")

    # Report the smallest error-free amplitude above the largest failing one
    failing = [a for a, (errors, _) in results.items() if errors]
    floor = max([a for a in failing if a < lowest], default=0)
    answer = min(a for a, (errors, _) in results.items() if errors == 0 and a > floor)
    print(f"vin_min_mv = {results[answer][1]:.1f}")
    print(f"vin_min_nominal_mv = {answer}")


if __name__ == "__main__":
    main()
