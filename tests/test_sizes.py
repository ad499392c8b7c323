"""Netlist sizes against design/size.py"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import size  # noqa: E402

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SIZED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def netlist_devices(cell):
    """Sized kit devices of one subcircuit file, by instance name without the X, with the comment beside each."""
    found = {}
    lines = (ROOT / "design" / f"{cell}.spice").read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        line, _, comment = line.partition(";")
        line = line.strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        model = next((w for w in words if "=" not in w and w in SIZED_MODELS), None)
        if model is None:
            continue
        values = {key.lower(): number(value) for key, value in (w.split("=", 1) for w in words if "=" in w)}
        found[words[0][1:]] = (model, values, comment.strip())
    return found


@pytest.fixture(scope="module")
def sized():
    return size.all_devices()


@pytest.mark.parametrize("cell", size.CELLS)
def test_netlist_matches_size_script(cell, sized):
    netlist = netlist_devices(cell)
    expected = {device.name: device for device in sized[cell]}
    assert sorted(netlist) == sorted(expected), f"{cell}: devices differ between netlist and size.py"
    for name, device in expected.items():
        model, values, _ = netlist[name]
        assert model == device.model, f"{cell}.X{name}: model {model}, size.py says {device.model}"
        for key, value in device.parameters().items():
            assert key in values, f"{cell}.X{name}: {key} missing in the netlist"
            assert values[key] == pytest.approx(value, rel=5e-3, abs=1e-21), (
                f"{cell}.X{name}: {key}={values[key]:g} in the netlist, size.py prints {value:g}")


@pytest.mark.parametrize("cell", size.CELLS)
def test_netlist_reasons_match_size_script(cell, sized):
    netlist = netlist_devices(cell)
    for device in sized[cell]:
        _, _, comment = netlist[device.name]
        assert comment == device.reason, f"{cell}.X{device.name}: the netlist says '{comment}', size.py '{device.reason}'"
