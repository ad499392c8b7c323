#!/usr/bin/env python3
"""Device tables for gm/ID sizing."""
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
WIDTH_UM = 10.0
FINGERS = 10
VDS = 0.6
# PSP reports intrinsic charges apart from the overlap capacitances cgsol and cgdol
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cjd", "cgsol", "cgdol", "vth", "vdss"]


def deck(kind, length_um, datafile):
    sign = 1 if kind == "nmos" else -1
    instance = f"@n.x1.nsg13_lv_{kind}"
    saves = " ".join(f"{instance}[{q}]" for q in QUANTITIES)
    return f"""sg13_lv_{kind} sweep at L={length_um}u
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0
vd d 0 {sign * VDS}
x1 d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length_um}u ng={FINGERS}
.control
set wr_singlescale
set wr_vecnames
save v(g) {saves}
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata {datafile} {saves}
.endc
.end
"""


def sweep(kind, length_um, workdir):
    datafile = workdir / f"{kind}_{length_um}.dat"
    deckfile = workdir / f"{kind}_{length_um}.sp"
    deckfile.write_text(deck(kind, length_um, datafile))
    run = subprocess.run(["ngspice", "-b", str(deckfile)], cwd=workdir, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not datafile.exists():
        sys.exit(f"sweep_devices: ngspice failed for {kind} L={length_um}u\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    lines = datafile.read_text().split("\n")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        values = [float(v) for v in line.split()]
        vgs = abs(values[0])
        record = dict(zip(QUANTITIES, (abs(v) for v in values[1:])))
        record.update(l_um=length_um, vgs=round(vgs, 4), vds=VDS, w_um=WIDTH_UM, fingers=FINGERS)
        rows.append(record)
    if len(rows) < 100:
        sys.exit(f"sweep_devices: short sweep for {kind} L={length_um}u ({len(rows)} points)")
    return rows


def main():
    outdir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        workdir = Path(scratch)
        (workdir / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        os.environ.setdefault("PDK_ROOT", str(PDK_ROOT))
        os.environ["PDK"] = "ihp-sg13g2"
        for kind in ("nmos", "pmos"):
            rows = []
            for length_um in LENGTHS_UM:
                print(f"sweep_devices: {kind} L={length_um} um", flush=True)
                rows += sweep(kind, length_um, workdir)
            with open(outdir / f"{kind}.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=["l_um", "vgs", "vds", "w_um", "fingers"] + QUANTITIES)
                writer.writeheader()
                writer.writerows(rows)
            print(f"sweep_devices: wrote {outdir / (kind + '.csv')} ({len(rows)} points)", flush=True)


if __name__ == "__main__":
    main()
