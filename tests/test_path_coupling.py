"""Plate parasitics of cap_cmim against the sizing"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from design.sizing import cml2cmos, gain_bias, path_coupling  # noqa: E402


@pytest.mark.parametrize("module, count", [(path_coupling, 2), (cml2cmos, 1), (gain_bias, 1)])
def test_plate_estimate_matches_the_netlist(module, count):
    text = (ROOT / "design" / f"{module.CELL}.spice").read_text()
    values = [float(value) * 1e-15 for value in re.findall(r"^XCplate\w* .* cparasitic c=([0-9.]+)f", text, re.M)]
    assert len(values) == count
    for value in values:
        assert value == pytest.approx(module.plate_f(), rel=0.01)
