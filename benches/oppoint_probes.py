#!/usr/bin/env python3
"""Tail probes of the operating-point bench"""
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
import size  # noqa: E402
from design.sizing.bias import TAIL_CURRENT_PER_UM, TAIL_L_UM  # noqa: E402

TOP = "acrx"
RECEIVER = "xrx"
BIAS_LINE = "vbn"
GAIN_LINE = "vbg"
GROUND = "vss"


@dataclass
class Tail:
    """One mirror device of the receiver on vbn or vbg, found by its nets."""

    index: int
    instance: str
    cell: str
    device: str
    net: str
    design_a: float
    line: str = BIAS_LINE
    node: str = ""

    @property
    def label(self):
        return f"{RECEIVER}.{self.node or self.instance + '.' + self.net}"

    @property
    def judged(self):
        """Whether the tail is held to its design current. A vbg tail's current moves with the corner by design."""
        return self.line == BIAS_LINE


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit_ports(cell):
    for line in logical_lines(ROOT / "design" / f"{cell}.spice"):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"design/{cell}.spice holds no subcircuit {cell}")


def top_instances(lines=(BIAS_LINE,)):
    """Leaf instances of the top level, once for each bias line that one of their ports is wired to, with those ports and the nets on every port."""
    instances = []
    for line in logical_lines(ROOT / "design" / f"{TOP}.spice"):
        words = line.split()
        if not words[0].lower().startswith("x") or "=" in words[-1]:
            continue
        cell = words[-1]
        if cell not in size.CELLS:
            continue
        ports = subcircuit_ports(cell)
        wiring = dict(zip(ports, words[1:-1]))
        for bias_line in lines:
            on_line = {port for port, net in wiring.items() if net == bias_line}
            if on_line:
                instances.append((words[0].lower(), cell, bias_line, on_line, wiring))
    return instances


def top_node(instance, wiring, net):
    """A cell's net as the top level names it, which differs from the instance's own name for a net on a port."""
    return wiring.get(net, f"{instance}.{net}")


def cell_tails(cell, on_line):
    """(device, drain net) of each NMOS with its gate on a port wired to a bias line and its source on vss."""
    tails = []
    for line in logical_lines(ROOT / "design" / f"{cell}.spice"):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = words[1:4]
        if gate in on_line and source == GROUND:
            tails.append((words[0][1:], drain))
    return tails


def tails():
    """Every tail of the receiver, with its design current from the sizing modules."""
    sized = size.all_devices()
    found = []
    for instance, cell, line, on_line, wiring in top_instances((BIAS_LINE, GAIN_LINE)):
        devices = {device.name: device for device in sized[cell]}
        for name, net in cell_tails(cell, on_line):
            device = devices[name]

            # Refuse a tail whose length differs from the reference's, since its design current is read from its width
            if abs(device.l_um - TAIL_L_UM) > 1e-6:
                raise ValueError(f"{cell} X{name} has L of {device.l_um:g} um against the reference's {TAIL_L_UM:g} um, "
                                 "so its design current cannot be read from its width")
            found.append(Tail(len(found), instance, cell, name, net, device.w_um * TAIL_CURRENT_PER_UM, line,
                              top_node(instance, wiring, net)))
    for line in (BIAS_LINE, GAIN_LINE):
        if not any(tail.line == line for tail in found):
            raise ValueError(f"no {line} tail found in the receiver")
    return found


def vdsat_vector(tail):
    return f"@n.xprobe_{tail.index}.nsg13_lv_nmos[vdss]"


def probe_lines(tail, device):
    """A copy of the tail with its drain held at the tail net through a meter."""
    p = device.parameters()
    geometry = (f"w={device.w_um:g}u l={device.l_um:g}u ng={device.fingers}"
                f" as={p['as']:.4g} ad={p['ad']:.4g} ps={p['ps']:.4g} pd={p['pd']:.4g}")
    n = tail.index
    return [
        f"* {tail.label} ({tail.cell} X{tail.device} on {tail.line}, {tail.design_a * 1e6:.1f} uA at its width)",
        f"Eprobe_{n} probe_hold_{n} 0 {tail.label} 0 1",
        f"Vprobe_{n} probe_hold_{n} probe_drain_{n} 0",
        f"Xprobe_{n} probe_drain_{n} {RECEIVER}.{tail.line} 0 0 sg13_lv_nmos {geometry}",
    ]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "oppoint")
    folder.mkdir(parents=True, exist_ok=True)

    # Find the tails
    sized = size.all_devices()
    found = tails()
    print(f"oppoint_probes: {len(found)} tails", flush=True)

    # Write one probe each with the vectors it needs
    lines = ["* Tail probes, written by benches/oppoint_probes.py"]
    for tail in found:
        device = next(d for d in sized[tail.cell] if d.name == tail.device)
        lines += probe_lines(tail, device)
        lines.append(f".save v({tail.label}) i(vprobe_{tail.index}) {vdsat_vector(tail)}")
    (folder / "probes.spice").write_text("\n".join(lines) + "\n")
    print(f"oppoint_probes: wrote {folder / 'probes.spice'}", flush=True)


if __name__ == "__main__":
    main()
