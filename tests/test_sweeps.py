"""Model sweeps record"""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = json.loads((CASES / "figures_tt.json").read_text())["figures"]

# Load the script by path, since benches/ also holds a model.py
spec = importlib.util.spec_from_file_location("sweeps", ROOT / "benches" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)


def test_yield_arithmetic_matches_known_values():
    # Binomial tail, 27 or fewer of 30 at 0.9
    assert sweeps.at_most(27, 30, 0.9) == pytest.approx(0.58865, abs=1e-5)
    assert sweeps.at_most(30, 30, 0.3) == pytest.approx(1.0)

    # One sigma either side holds 68.27 %, in either order of the edges' sizes
    assert sweeps.normal(1.0) - sweeps.normal(-1.0) == pytest.approx(0.682689, abs=1e-6)
    assert sweeps.matching_sigma(-2.0, 2.0, 0.682689) == pytest.approx(2.0, rel=1e-3)
    narrow = sweeps.matching_sigma(-1.0, 3.0, 0.8)
    assert sweeps.normal(3.0 / narrow) - sweeps.normal(-1.0 / narrow) == pytest.approx(0.8, abs=1e-6)


def test_offset_range_brackets_zero_and_fails_just_outside():
    figures = sweeps.model.validate(FIGURES)
    threshold_mv = figures["hyst_threshold_v"] / figures["preamp_gain"] * 1000
    lower, upper, contiguous = sweeps.offset_range(figures)
    print(f"sweeps: error-free from {lower:.2f} to {upper:.2f} mV, T {threshold_mv:.2f} mV")
    assert contiguous
    assert -2 * threshold_mv < lower < 0 < upper < 2 * threshold_mv
    assert not sweeps.error_free(figures, upper + 0.05)
    assert not sweeps.error_free(figures, lower - 0.05)


def test_missing_run_is_recorded_as_failed(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("model: starting\nmodel: ngspice failed in latch\n")
    point = sweeps.load_point(tmp_path, "tt")
    assert point["failure"] == "model: ngspice failed in latch"
    assert "failed" in sweeps.record("0000000", [point], [], {"tt": None})
    assert sweeps.load_point(tmp_path, "ss_hot")["failure"].startswith("no run")


def test_garbled_figures_raise(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "figures.json").write_text(json.dumps({"figures": dict(FIGURES, lin_gain="x"), "transistor": {}}))
    with pytest.raises(sweeps.model.FigureError):
        sweeps.load_point(tmp_path, "tt")
