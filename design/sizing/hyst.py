"""Hysteresis latch sizing"""
from .bias import TAIL_L_UM, tail_fingers, tail_width_um
from .devices import Mos, Passive
from .kit import pair_fingers, rppd_length_um

SIGNAL_L_UM = 0.13
LOAD_DROP_V = 0.2

TARGETS = {
    "input_current": 0.6e-3,
    "input_gm_id": 9.0,
    "feedback_current": 0.26e-3,
    "feedback_gm_id": 10.0,
    "output_current": 1.2e-3,
    "output_gm_id": 9.0,
    "latch_drop_v": 0.3,
    "output_drop_v": 0.25,
    "tap_fraction": 0.05,
    "resistor_width_um": 4.0,
    "tap_width_um": 10.0,
}


def pair(cell, names, current, gm_id, table, reason):
    width = table.width_um(SIGNAL_L_UM, gm_id, current / 2)
    return [Mos(cell, name, "nmos", width, SIGNAL_L_UM, pair_fingers(width), reason) for name in names]


def tail(cell, name, current, tables, reason):
    return Mos(cell, name, "nmos", tail_width_um(current), TAIL_L_UM, tail_fingers(current), reason)


def latch_stage(cell, targets, tables):
    """Devices of the gm1, gm3, gm2 stage shared by hyst and lin."""
    nmos = tables["nmos"]
    input_current = targets["input_current"]
    feedback_current = targets["feedback_current"]
    output_current = targets["output_current"]
    width = targets["resistor_width_um"]
    tap_width = targets["tap_width_um"]

    # Loads from the common-mode drop
    latch_load = targets["latch_drop_v"] / ((input_current + feedback_current) / 2)
    output_load = targets["output_drop_v"] / (output_current / 2)
    tap_load = output_load * targets["tap_fraction"] / (1 - targets["tap_fraction"])

    devices = []
    devices += pair(cell, ["M1", "M2"], input_current, targets["input_gm_id"], nmos,
                    f"gm1, gm/ID {targets['input_gm_id']:g} at {input_current * 1e3:.2f} mA, small to spare stage 3")
    devices += pair(cell, ["M3", "M4"], feedback_current, targets["feedback_gm_id"], nmos,
                    f"gm3, gm/ID {targets['feedback_gm_id']:g} at {feedback_current * 1e3:.3g} mA, sets the loop gain and T with gm1")
    devices += pair(cell, ["M5", "M6"], output_current, targets["output_gm_id"], nmos,
                    f"gm2, gm/ID {targets['output_gm_id']:g} at {output_current * 1e3:.2f} mA, swings the summer pair fully")
    devices.append(tail(cell, "M7", input_current, tables, f"gm1 tail, {input_current * 1e3:.2f} mA"))
    devices.append(tail(cell, "M8", feedback_current, tables, f"gm3 tail, {feedback_current * 1e3:.3g} mA"))
    devices.append(tail(cell, "M9", output_current, tables, f"gm2 tail, {output_current * 1e3:.2f} mA"))

    # Widen RL2 so its short body stays above the head resistance
    for name, value, body_width, reason in [
        ("R1", latch_load, width, f"RL1, {targets['latch_drop_v']:g} V drop at the latch node"),
        ("R2", latch_load, width, f"RL1, {targets['latch_drop_v']:g} V drop at the latch node"),
        ("R3", tap_load, tap_width, "RL2, between gm2 drain and the output tap"),
        ("R4", tap_load, tap_width, "RL2, between gm2 drain and the output tap"),
        ("R5", output_load, width, f"RL3, {targets['output_drop_v']:g} V output common-mode drop"),
        ("R6", output_load, width, f"RL3, {targets['output_drop_v']:g} V output common-mode drop"),
    ]:
        devices.append(Passive(cell, name, "rppd", body_width, rppd_length_um(value, body_width),
                               f"{reason}, {value:.0f} ohm"))
    return devices


def devices(tables):
    return latch_stage("hyst", TARGETS, tables)
