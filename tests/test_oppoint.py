"""Tail readings of the operating-point bench"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from oppoint_post import Reading, mean_over_end, read_columns, worst_error, worst_margin  # noqa: E402
from measure.waveform import TraceError  # noqa: E402


def test_mean_over_end_of_a_ramp():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert mean_over_end(time, values, 2e-9) == pytest.approx(3.0)


def test_mean_over_end_needs_the_whole_window():
    with pytest.raises(TraceError):
        mean_over_end([0.0, 1e-9], [0.0, 1.0], 2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    readings = [Reading("a", 0.30, 0.15, 1.0e-3, 1.0e-3), Reading("b", 0.18, 0.15, 0.8e-3, 1.0e-3)][::order]
    assert worst_margin(readings).label == "b"
    assert worst_error(readings).label == "b"
    assert worst_margin(readings).margin == pytest.approx(0.03)
    assert worst_error(readings).error == pytest.approx(-0.2)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(TraceError):
        read_columns(tmp_path / "absent.dat", ["x"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time x\n 0 1\n 1e-9 nope\n 2e-9 3\n")
    with pytest.raises(TraceError):
        read_columns(garbled, ["x"])


def test_probes_find_every_pre_amp_tail_at_its_design_current():
    from oppoint_probes import tails
    from design.sizing.preamp_stage import TAIL_A

    found = {tail.label: tail for tail in tails()}
    for stage in (1, 2, 3):
        tail = found[f"xrx.xstage{stage}.tail"]
        assert tail.design_a == pytest.approx(TAIL_A, rel=0.01)
    assert "xrx.xbuffer.tail_stage" in found
    assert not any(label.startswith("xrx.xbias.") for label in found)


def test_pre_amp_and_hyst_pair_tails_sit_on_vbg_and_are_not_held_to_their_width():
    from oppoint_probes import tails

    found = {tail.label: tail for tail in tails()}
    on_vbg = sorted(label for label, tail in found.items() if tail.line == "vbg")
    assert on_vbg == ["xrx.xhyst.tail1", "xrx.xhyst.tail2"] + [f"xrx.xstage{stage}.tail" for stage in (1, 2, 3)]
    assert not any(found[label].judged for label in on_vbg)
    assert all(tail.judged for tail in found.values() if tail.line == "vbn")


def test_probe_gate_follows_the_tail_line():
    from oppoint_probes import Tail, probe_lines
    from design.sizing.devices import Mos

    device = Mos("preamp_stage", "M3", "nmos", 255.36, 0.5, 96, "")
    lines = probe_lines(Tail(0, "xstage1", "preamp_stage", "M3", "tail", 1.2e-3, "vbg"), device)
    assert lines[-1].split()[2] == "xrx.vbg"


def test_a_vbg_tail_is_left_out_of_the_current_check():
    readings = [Reading("vbn", 0.30, 0.15, 1.0e-3, 1.0e-3), Reading("vbg", 0.10, 0.15, 1.5e-3, 1.0e-3, judged=False)]
    assert worst_error(readings).label == "vbn"
    assert worst_margin(readings).label == "vbg"


def test_current_check_needs_a_judged_tail():
    with pytest.raises(TraceError):
        worst_error([Reading("vbg", 0.30, 0.15, 1.5e-3, 1.0e-3, judged=False)])


def test_every_tail_has_the_reference_length():
    import oppoint_probes
    assert all(tail.design_a > 0 for tail in oppoint_probes.tails())


def test_a_tail_of_another_length_is_refused(monkeypatch):
    import oppoint_probes
    sized = oppoint_probes.size.all_devices()
    hyst_tail = next(device for device in sized["hyst"] if device.name == "M7")
    monkeypatch.setattr(hyst_tail, "l_um", 0.6)
    monkeypatch.setattr(oppoint_probes.size, "all_devices", lambda: sized)
    with pytest.raises(ValueError, match="design current"):
        oppoint_probes.tails()


def test_startup_probes_cover_every_bias_line():
    from startup_probes import BIAS_LINES, tails

    found = tails()
    for line in BIAS_LINES:
        assert any(tail.line == line for tail in found)
    on_vbg = sorted(tail.name for tail in found if tail.line == "vbg")
    assert on_vbg == ["xhyst.tail1", "xhyst.tail2"] + [f"xstage{stage}.tail" for stage in (1, 2, 3)]


def test_a_tail_drain_on_a_port_is_probed_on_the_top_level_net():
    from oppoint_probes import tails

    found = {(tail.instance, tail.device): tail for tail in tails()}
    assert found[("xgain", "M17")].label == "xrx.gain_line"
    assert found[("xstage1", "M3")].label == "xrx.xstage1.tail"
