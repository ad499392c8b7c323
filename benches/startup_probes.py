#!/usr/bin/env python3
"""Tail probes of the start-up bench"""
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import size  # noqa: E402
from design.sizing.devices import Mos  # noqa: E402
from oppoint_probes import cell_tails, top_instances, top_node  # noqa: E402

BIAS_LINES = ("vbn", "vbt", "vbg")
RECEIVERS = ("xfast", "xslow")


@dataclass
class Tail:
    """One tail of the receiver on a bias line, found by its nets."""

    instance: str
    cell: str
    device: str
    net: str
    line: str
    finger_um: float
    l_um: float
    node: str = ""

    @property
    def name(self):
        return self.node or f"{self.instance}.{self.net}"


def tails():
    """Every tail on vbn, vbt or vbg, with its finger from the sizing modules."""
    sized = size.all_devices()
    found = []
    for instance, cell, bias_line, on_line, wiring in top_instances(BIAS_LINES):
        devices = {device.name: device for device in sized[cell]}
        for name, net in cell_tails(cell, on_line):
            device = devices[name]
            found.append(Tail(instance, cell, name, net, bias_line, device.finger_um, device.l_um,
                              top_node(instance, wiring, net)))
    missing = [line for line in BIAS_LINES if not any(tail.line == line for tail in found)]
    if missing:
        raise ValueError(f"no tail found on {', '.join(missing)}")
    return found


def probe_lines(receiver, index, tail):
    """One finger of the tail, its drain held at the tail net through a meter.

    A single finger loads the line with a few per cent of the tails' own gate area, so the probes
    barely slow the start-up that they measure.
    """
    finger = Mos(tail.cell, tail.device, "nmos", tail.finger_um, tail.l_um, 1, "")
    p = finger.parameters()
    geometry = (f"w={finger.w_um:g}u l={finger.l_um:g}u ng=1"
                f" as={p['as']:.4g} ad={p['ad']:.4g} ps={p['ps']:.4g} pd={p['pd']:.4g}")
    node = f"{receiver}_{index}"
    return [
        f"E{node} hold_{node} 0 {receiver}.{tail.name} 0 1",
        f"V{node} hold_{node} drain_{node} 0",
        f"X{node} drain_{node} {receiver}.{tail.line} 0 0 sg13_lv_nmos {geometry}",
        f".save i(v{node}) v({receiver}.{tail.name}) @n.x{node}.nsg13_lv_nmos[vdss]",
    ]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "startup")
    folder.mkdir(parents=True, exist_ok=True)

    # Find the tails
    found = tails()
    print(f"startup_probes: {len(found)} tails", flush=True)

    # One probe a tail in each receiver, and the list of meters in order
    lines = ["* Start-up tail probes, written by benches/startup_probes.py"]
    for receiver in RECEIVERS:
        for index, tail in enumerate(found):
            lines.append(f"* {receiver}.{tail.name} ({tail.cell} X{tail.device}, {tail.line})")
            lines += probe_lines(receiver, index, tail)
    (folder / "probes.spice").write_text("\n".join(lines) + "\n")
    (folder / "tails.txt").write_text("".join(f"{tail.name} {tail.line}\n" for tail in found))
    print(f"startup_probes: wrote {folder / 'probes.spice'}", flush=True)


if __name__ == "__main__":
    main()
