#!/usr/bin/env python3
"""Tail currents after power-up"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure.waveform import TraceError  # noqa: E402
from oppoint_post import read_columns  # noqa: E402
from startup_probes import RECEIVERS, tails  # noqa: E402
from design.sizing.bias import TAIL_CURRENT_PER_UM  # noqa: E402

# End of each supply ramp, as in the deck, and the read-out 50 ns later
RAMP_END_S = {"xfast": 2e-9, "xslow": 1.001e-6}
READ_AFTER_S = 50e-9
GM3_TAIL = "xhyst.tail3"
GAIN_LINE = "vbg"

# Follower tail and reference copy of the start-up path in bias, and the signal that ends it
CHARGE = ("@n.{receiver}.xbias.xm5.nsg13_lv_pmos[ids]", "@n.{receiver}.xbias.xm14.nsg13_lv_nmos[ids]")
READY = "{receiver}.xbias.ready"

# Settled current from the mean over the last 50 ns, and the band that counts as started
SETTLED_WINDOW_S = 50e-9
BAND = 0.1


def saturation_vector(receiver, index):
    return f"@n.x{receiver}_{index}.nsg13_lv_nmos[vdss]"


def value_at(time, values, moment):
    """Linear interpolation of a trace at one moment."""
    if not time[0] <= moment <= time[-1]:
        raise TraceError(f"the trace ends at {time[-1]:.4g} s, before {moment:.4g} s")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def settled(time, values):
    start = time[-1] - SETTLED_WINDOW_S
    kept = [value for moment, value in zip(time, values) if moment >= start]
    return sum(kept) / len(kept)


def last_outside(time, values, final, after):
    """Last moment after a time at which a trace lies outside the band around its final value."""
    last = after
    for moment, value in zip(time, values):
        if moment >= after and abs(value / final - 1) > BAND:
            last = moment
    return last


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read every probe of both receivers
    found = tails()
    print(f"startup_post: reading {len(found)} tails in each receiver", flush=True)
    vectors = []
    for receiver in RECEIVERS:
        for index, tail in enumerate(found):
            vectors += [f"v{receiver}_{index}#branch", f"{receiver}.{tail.name}", saturation_vector(receiver, index)]
        vectors += [name.format(receiver=receiver) for name in (*CHARGE, READY)]
    trace = read_columns(folder / "startup.dat", vectors)
    time = trace["time"]

    # Error of each tail at the read-out, and the time until every tail stays in the band
    worst = {}
    drift = {}
    collapsed = set()
    for receiver in RECEIVERS:
        ramp_end = RAMP_END_S[receiver]
        worst[receiver] = (0.0, "")
        gain_line = 0.0
        drift[receiver] = 0.0
        latest = ramp_end
        for index, tail in enumerate(found):
            values = trace[f"v{receiver}_{index}#branch"]
            final = settled(time, values)
            if final <= 0:
                raise TraceError(f"{receiver}.{tail.name} carries {final:.3g} A once settled")
            early = value_at(time, values, ramp_end + READ_AFTER_S)
            error = 100 * abs(early / final - 1)
            margin = settled(time, trace[f"{receiver}.{tail.name}"]) - settled(time, trace[saturation_vector(receiver, index)])
            density = final / (tail.finger_um * TAIL_CURRENT_PER_UM)
            print(f"startup_post: {receiver}.{tail.name:22s} {tail.line} {early * 1e6:8.3f} of {final * 1e6:8.3f} uA"
                  f" a finger ({error:6.2f}%), V_DS {margin * 1e3:+6.1f} mV from V_DSsat,"
                  f" {density * 100:5.1f}% of the reference's density", flush=True)

            # A tail under half the reference's current density has lost its drain, follows it rather than the
            # bias line, and is listed and left out
            if density < 0.5:
                collapsed.add(tail.name)
                continue
            latest = max(latest, last_outside(time, values, final, ramp_end))
            later = max(abs(value / final - 1) for moment, value in zip(time, values) if moment >= ramp_end + READ_AFTER_S)
            drift[receiver] = max(drift[receiver], 100 * later)
            if error >= worst[receiver][0]:
                worst[receiver] = (error, tail.name)
            if tail.name == GM3_TAIL:
                print(f"{receiver[1:]}_gm3_error_pct = {error:.3f}")
            if tail.line == GAIN_LINE:
                gain_line = max(gain_line, error)
        print(f"startup_post: worst tail after the {receiver[1:]} ramp is {worst[receiver][1]}", flush=True)
        print(f"{receiver[1:]}_vbg_error_pct = {gain_line:.3f}")
        print(f"{receiver[1:]}_error_pct = {worst[receiver][0]:.3f}")
        print(f"{receiver[1:]}_settle_ns = {(latest - ramp_end) * 1e9:.1f}")
        print(f"{receiver[1:]}_later_pct = {drift[receiver]:.3f}")

        # The start-up path must have turned itself off and draw nothing once settled
        charge = [sum(abs(trace[name.format(receiver=receiver)][index]) for name in CHARGE) for index in range(len(time))]
        ready = trace[READY.format(receiver=receiver)]
        off = next((moment for moment, level in zip(time, ready) if level > ready[-1] / 2), None)
        if off is None or off > time[-1] - 2 * SETTLED_WINDOW_S:
            raise TraceError(f"the start-up path of {receiver} has not turned off before the settled window")
        print(f"{receiver[1:]}_charge_peak_ua = {max(charge) * 1e6:.1f}")
        print(f"{receiver[1:]}_charge_off_us = {off * 1e6:.3f}")
        print(f"{receiver[1:]}_charge_left_na = {settled(time, charge) * 1e9:.3f}")

    print(f"startup_post: {len(found) - len(collapsed)} of {len(found)} tails judged"
          + (f", {', '.join(sorted(collapsed))} under half the reference's current density" if collapsed else ""),
          flush=True)
    print(f"error_pct = {max(error for error, _ in worst.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, TraceError, ValueError) as failure:
        print(f"startup_post: {failure}", file=sys.stderr)
        sys.exit(1)
