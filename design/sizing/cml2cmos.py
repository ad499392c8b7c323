"""CML to CMOS buffer sizing"""
from design.sizing.bias import TAIL_L_UM, rppd_length_um, tail_fingers, tail_width_um
from design.sizing.devices import Mos, Passive

CELL = "cml2cmos"
SIGNAL_L_UM = 0.13
FINGER_UM = 2.5

# Two resistively loaded gain stages
GAIN_GM_ID = 8.0
GAIN_DROP_V = 0.3
FIRST_TAIL_A = 2.0e-3
SECOND_TAIL_A = 1.5e-3
LOAD_WIDTH_UM = 2.0

# Mirror stage
STAGE_TAIL_A = 3.0e-3
STAGE_GM_ID = 5.0
MIRROR_GM_ID = 4.0

# Inverters on vddd, widths in um
FIRST_NMOS_UM = 6.0
FIRST_PMOS_RATIO = 1.15
SECOND_NMOS_UM = 8.0
SECOND_PMOS_RATIO = 1.5


def width_um(tables, kind, gm_id, current_a):
    return tables[kind].width_um(SIGNAL_L_UM, gm_id, current_a)


def fingers(width, finger_um=FINGER_UM):
    return max(1, round(width / finger_um))


def load_ohm(tail_a):
    return GAIN_DROP_V / (tail_a / 2)


def gain_stage(tables, names, tail_a):
    pair_width = width_um(tables, "nmos", GAIN_GM_ID, tail_a / 2)
    load_length = rppd_length_um(load_ohm(tail_a), LOAD_WIDTH_UM)
    milliamps = tail_a * 1e3
    pair_reason = f"gm/ID {GAIN_GM_ID:g} at {milliamps / 2:g} mA, gain about 2.4"
    load_reason = f"{load_ohm(tail_a):.0f} ohm, {GAIN_DROP_V:g} V drop keeps the next pair in saturation"
    pair_p, pair_n, tail, load_p, load_n = names
    return [
        Mos(CELL, pair_p, "nmos", pair_width, SIGNAL_L_UM, fingers(pair_width), pair_reason),
        Mos(CELL, pair_n, "nmos", pair_width, SIGNAL_L_UM, fingers(pair_width), pair_reason),
        Mos(CELL, tail, "nmos", tail_width_um(tail_a), TAIL_L_UM, tail_fingers(tail_a),
            f"{milliamps:g} mA vbn mirror tail"),
        Passive(CELL, load_p, "rppd", LOAD_WIDTH_UM, load_length, load_reason),
        Passive(CELL, load_n, "rppd", LOAD_WIDTH_UM, load_length, load_reason),
    ]


def devices(tables):
    stage_width = width_um(tables, "nmos", STAGE_GM_ID, STAGE_TAIL_A / 2)
    mirror_width = width_um(tables, "pmos", MIRROR_GM_ID, STAGE_TAIL_A / 2)
    first_pmos = FIRST_NMOS_UM * FIRST_PMOS_RATIO
    second_pmos = SECOND_NMOS_UM * SECOND_PMOS_RATIO

    side_ma = STAGE_TAIL_A / 2 * 1e3
    stage_reason = f"gm/ID {STAGE_GM_ID:g} at {side_ma:g} mA, small gate load on the second gain stage"
    mirror_reason = f"gm/ID {MIRROR_GM_ID:g} at {side_ma:g} mA, fast mirror pole"
    return [
        *gain_stage(tables, ("M1", "M2", "M3", "R1", "R2"), FIRST_TAIL_A),
        *gain_stage(tables, ("M4", "M5", "M6", "R3", "R4"), SECOND_TAIL_A),
        Mos(CELL, "M7", "nmos", stage_width, SIGNAL_L_UM, fingers(stage_width), stage_reason),
        Mos(CELL, "M8", "nmos", stage_width, SIGNAL_L_UM, fingers(stage_width), stage_reason),
        Mos(CELL, "M9", "pmos", mirror_width, SIGNAL_L_UM, fingers(mirror_width), mirror_reason),
        Mos(CELL, "M10", "pmos", mirror_width, SIGNAL_L_UM, fingers(mirror_width), mirror_reason),
        Mos(CELL, "M11", "nmos", tail_width_um(STAGE_TAIL_A), TAIL_L_UM, tail_fingers(STAGE_TAIL_A),
            f"{STAGE_TAIL_A * 1e3:g} mA vbn mirror tail, slews the stage node through weak pulses"),
        Mos(CELL, "M12", "nmos", FIRST_NMOS_UM, SIGNAL_L_UM, fingers(FIRST_NMOS_UM, 1.0),
            "first inverter, sized against the stage node's slew"),
        Mos(CELL, "M13", "pmos", first_pmos, SIGNAL_L_UM, fingers(first_pmos, 1.0),
            f"{FIRST_PMOS_RATIO:g}:1 evens out the stage node's rise and fall"),
        Mos(CELL, "M14", "nmos", SECOND_NMOS_UM, SIGNAL_L_UM, fingers(SECOND_NMOS_UM, 1.0),
            "output inverter into the flip-flop D pin and 20 fF"),
        Mos(CELL, "M15", "pmos", second_pmos, SIGNAL_L_UM, fingers(second_pmos, 1.0),
            "1.5:1 for equal output edges"),
    ]
