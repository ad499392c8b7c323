"""Replica and target of the gain-holding bias"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from design.sizing import gain_bias, preamp_stage  # noqa: E402
from design.sizing.tables import load  # noqa: E402


@pytest.fixture(scope="module")
def devices():
    return {device.name: device for device in gain_bias.devices(load())}


@pytest.fixture(scope="module")
def stage():
    return {device.name: device for device in preamp_stage.devices(load())}


def test_replica_pair_is_one_finger_of_the_stage_pair(devices, stage):
    for name in ("M1", "M2"):
        assert devices[name].w_um == pytest.approx(stage["M1"].finger_um)
        assert devices[name].l_um == stage["M1"].l_um
        assert devices[name].fingers == 1


def test_replica_loads_are_the_stage_loads_in_series(devices, stage):
    units = [devices[f"R{index}"] for index in range(1, 2 * gain_bias.LOAD_UNITS + 1)]
    for unit in units:
        assert (unit.w_um, unit.l_um) == (stage["R1"].w_um, stage["R1"].l_um)


def test_replica_tail_is_an_eighth_of_the_stage_tail(devices, stage):
    assert devices["M3"].fingers * gain_bias.REPLICA_SCALE == stage["M3"].fingers
    assert devices["M3"].finger_um == pytest.approx(stage["M3"].finger_um)


def test_target_is_a_ratio_of_resistors():
    level_a = gain_bias.LEVEL_COPIES * gain_bias.step_a()
    shift_v = level_a * gain_bias.target_ohm()
    assert shift_v / gain_bias.step_v() == pytest.approx(gain_bias.TARGET_GAIN)


def test_level_and_step_sinks_mirror_one_diode(devices):
    diode = devices["M19"]
    for name, copies in (("M8", 1), ("M9", gain_bias.LEVEL_COPIES), ("M10", gain_bias.LEVEL_COPIES)):
        assert devices[name].l_um == diode.l_um
        assert devices[name].w_um == pytest.approx(copies * diode.w_um)


def test_vbn_copies_are_whole_tail_fingers():
    from oppoint_probes import cell_tails
    from design.sizing.bias import TAIL_FINGER_WIDTH_UM, TAIL_L_UM

    sized = {device.name: device for device in gain_bias.devices(load())}
    found = cell_tails("gain_bias", {"vbn"})
    assert found
    for name, _ in found:
        assert sized[name].l_um == TAIL_L_UM
        assert sized[name].finger_um == pytest.approx(TAIL_FINGER_WIDTH_UM)
