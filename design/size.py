#!/usr/bin/env python3
"""Device sizes of every acrx block."""
import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from design.sizing.devices import Mos  # noqa: E402
from design.sizing.tables import load  # noqa: E402

CELLS = ["rx_input", "inj_driver", "bias", "preamp_stage", "path_coupling", "hyst", "offset_trim", "lin", "summer", "cml2cmos", "track_bias", "gain_bias"]


def all_devices(tables=None):
    """Every block's devices, keyed by cell, from the sizing module of each."""
    tables = tables or load()
    devices = {}
    for cell in CELLS:
        module = importlib.import_module(f"design.sizing.{cell}")
        devices[cell] = module.devices(tables)
    return devices


def describe(device):
    if isinstance(device, Mos):
        p = device.parameters()
        return (f"{device.cell:13s} X{device.name:10s} {device.model:13s} w={device.w_um:g}u l={device.l_um:g}u "
                f"ng={device.fingers} as={p['as']:.4g} ad={p['ad']:.4g} ps={p['ps']:.4g} pd={p['pd']:.4g}")
    values = " ".join(f"{key}={value:g}" if key == "b" else f"{key}={value * 1e6:g}u"
                      for key, value in device.parameters().items())
    return f"{device.cell:13s} X{device.name:10s} {device.model:13s} {values}"


def main():
    for cell, devices in all_devices().items():
        print(f"* {cell}")
        for device in devices:
            print(f"{describe(device)}  ; {device.reason}")


if __name__ == "__main__":
    main()
