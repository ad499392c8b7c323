"""Plate parasitics of path_coupling against its sizing"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from design.sizing.path_coupling import plate_f  # noqa: E402


def test_plate_estimate_matches_the_netlist():
    text = (ROOT / "design" / "path_coupling.spice").read_text()
    values = [float(value) * 1e-15 for value in re.findall(r"^XCplate_\w+ .* cparasitic c=([0-9.]+)f", text, re.M)]
    assert len(values) == 2
    for value in values:
        assert value == pytest.approx(plate_f(), rel=0.01)
