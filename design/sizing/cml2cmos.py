"""CML to CMOS buffer sizing"""
from design.sizing.bias import TAIL_L_UM, rppd_length_um, tail_fingers, tail_width_um
from design.sizing.devices import Mos, Passive

CELL = "cml2cmos"
SIGNAL_L_UM = 0.13
FINGER_UM = 2.5

# Resistively loaded gain stage
GAIN_TAIL_A = 2.0e-3
GAIN_GM_ID = 8.0
GAIN_DROP_V = 0.3
LOAD_WIDTH_UM = 2.0

# Mirror stage, switched fully by the gain stage
STAGE_TAIL_A = 3.0e-3
STAGE_GM_ID = 5.0
MIRROR_GM_ID = 4.0

# Inverters on vddd, widths in um
FIRST_NMOS_UM = 4.0
FIRST_PMOS_RATIO = 1.0
SECOND_NMOS_UM = 8.0
SECOND_PMOS_RATIO = 1.5


def width_um(tables, kind, gm_id, current_a):
    return current_a / abs(tables[kind].at_gm_id(SIGNAL_L_UM, gm_id)["id_per_um"])


def fingers(width, finger_um=FINGER_UM):
    return max(1, round(width / finger_um))


def load_ohm():
    return GAIN_DROP_V / (GAIN_TAIL_A / 2)


def devices(tables):
    gain_width = width_um(tables, "nmos", GAIN_GM_ID, GAIN_TAIL_A / 2)
    stage_width = width_um(tables, "nmos", STAGE_GM_ID, STAGE_TAIL_A / 2)
    mirror_width = width_um(tables, "pmos", MIRROR_GM_ID, STAGE_TAIL_A / 2)
    load_length = rppd_length_um(load_ohm(), LOAD_WIDTH_UM)
    first_pmos = FIRST_NMOS_UM * FIRST_PMOS_RATIO
    second_pmos = SECOND_NMOS_UM * SECOND_PMOS_RATIO

    gain_reason = f"gm/ID {GAIN_GM_ID:g} at 1 mA, gain 2.4 lifts the summer's weakest pulses"
    load_reason = f"{load_ohm():.0f} ohm, 0.3 V drop, swing enough to switch the mirror stage"
    stage_reason = f"gm/ID {STAGE_GM_ID:g} at 1.5 mA, small gate load on the gain stage"
    mirror_reason = f"gm/ID {MIRROR_GM_ID:g} at 1.5 mA, fast mirror pole"
    return [
        Mos(CELL, "M1", "nmos", gain_width, SIGNAL_L_UM, fingers(gain_width), gain_reason),
        Mos(CELL, "M2", "nmos", gain_width, SIGNAL_L_UM, fingers(gain_width), gain_reason),
        Mos(CELL, "M3", "nmos", tail_width_um(GAIN_TAIL_A), TAIL_L_UM, tail_fingers(GAIN_TAIL_A),
            "2.0 mA vbn mirror tail"),
        Passive(CELL, "R1", "rppd", LOAD_WIDTH_UM, load_length, load_reason),
        Passive(CELL, "R2", "rppd", LOAD_WIDTH_UM, load_length, load_reason),
        Mos(CELL, "M4", "nmos", stage_width, SIGNAL_L_UM, fingers(stage_width), stage_reason),
        Mos(CELL, "M5", "nmos", stage_width, SIGNAL_L_UM, fingers(stage_width), stage_reason),
        Mos(CELL, "M6", "pmos", mirror_width, SIGNAL_L_UM, fingers(mirror_width), mirror_reason),
        Mos(CELL, "M7", "pmos", mirror_width, SIGNAL_L_UM, fingers(mirror_width), mirror_reason),
        Mos(CELL, "M8", "nmos", tail_width_um(STAGE_TAIL_A), TAIL_L_UM, tail_fingers(STAGE_TAIL_A),
            "3.0 mA vbn mirror tail"),
        Mos(CELL, "M9", "nmos", FIRST_NMOS_UM, SIGNAL_L_UM, fingers(FIRST_NMOS_UM, 1.0),
            "first inverter, sized against the stage node's slew"),
        Mos(CELL, "M10", "pmos", first_pmos, SIGNAL_L_UM, fingers(FIRST_NMOS_UM, 1.0),
            "1:1 puts the threshold mid-rail, the kit's pmos is strong"),
        Mos(CELL, "M11", "nmos", SECOND_NMOS_UM, SIGNAL_L_UM, fingers(SECOND_NMOS_UM, 1.0),
            "output inverter into the flip-flop D pin and 20 fF"),
        Mos(CELL, "M12", "pmos", second_pmos, SIGNAL_L_UM, fingers(SECOND_NMOS_UM, 1.0),
            "1.5:1 for equal output edges"),
    ]
