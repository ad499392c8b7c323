"""Static hysteresis thresholds from synthetic sweeps"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.hysteresis import offset_and_window, read_sweep, refer_to_input, threshold  # noqa: E402
from measure.waveform import TraceError  # noqa: E402

STEP = 0.5e-3


def sweep(up, down, rising, span=0.02):
    """A latch with thresholds up and down, swept across the span from the state it starts in."""
    count = int(round(2 * span / STEP))
    vin = [-span + index * STEP for index in range(count + 1)]
    if not rising:
        vin = vin[::-1]
    state, vout = (-0.3 if rising else 0.3), []
    for value in vin:
        if value > up:
            state = 0.3
        elif value < down:
            state = -0.3
        vout.append(state)
    return vin, vout


def test_thresholds_of_an_offset_window():
    up = threshold(*sweep(6.2e-3, -1.7e-3, True), rising=True)
    down = threshold(*sweep(6.2e-3, -1.7e-3, False), rising=False)
    assert up == pytest.approx(6.2e-3, abs=STEP / 2)
    assert down == pytest.approx(-1.7e-3, abs=STEP / 2)
    offset, window = offset_and_window(up, down)
    assert offset == pytest.approx(2.25e-3, abs=STEP / 2)
    assert window == pytest.approx(3.95e-3, abs=STEP / 2)


def test_sweep_that_starts_on_the_wrong_side_fails():
    vin, vout = sweep(6e-3, -2e-3, True)
    vout = [0.3] + vout[1:]
    with pytest.raises(TraceError, match="did not start latched low"):
        threshold(vin, vout, rising=True)


def test_sweep_that_never_flips_fails():
    with pytest.raises(TraceError, match="never flipped"):
        threshold(*sweep(30e-3, -2e-3, True), rising=True)


def test_sweep_in_the_wrong_direction_fails():
    vin, vout = sweep(6e-3, -2e-3, False)
    with pytest.raises(TraceError, match="does not move up"):
        threshold(vin, vout, rising=True)


def test_window_without_hysteresis_fails():
    with pytest.raises(TraceError, match="does not lie above"):
        offset_and_window(-1e-3, 1e-3)


def test_input_referral():
    assert refer_to_input(45e-3, 12.5, 0.9) == pytest.approx(4e-3)
    with pytest.raises(TraceError):
        refer_to_input(45e-3, 0.0, 0.9)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep vin vout\n -6 -0.09 -0.31\n 0 0.0 -0.30\n 6 0.09 0.31\n")
    vin, vout = read_sweep(path)
    assert vin == [-0.09, 0.0, 0.09] and vout == [-0.31, -0.30, 0.31]
    with pytest.raises(TraceError, match="missing"):
        read_sweep(tmp_path / "absent.dat")
    (tmp_path / "short.dat").write_text(" v-sweep vin vout\n 0 0 0\n")
    with pytest.raises(TraceError, match="fewer than two"):
        read_sweep(tmp_path / "short.dat")
