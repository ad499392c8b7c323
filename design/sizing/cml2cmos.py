"""CML to CMOS buffer sizing"""
import math

from design.sizing.bias import TAIL_L_UM, tail_fingers, tail_width_um
from design.sizing.devices import Mos, Passive
from design.sizing.kit import cmim_plate_f, cmim_side_um, rppd_length_um

CELL = "cml2cmos"
SIGNAL_L_UM = 0.13
FINGER_UM = 2.5

# Resistively loaded gain stages
FIRST_GM_ID = 14.0
LATER_GM_ID = 12.0
GAIN_DROP_V = 0.22
THIRD_DROP_V = 0.26
FIRST_TAIL_A = 2.0e-3
LATER_TAIL_A = 1.5e-3
LOAD_WIDTH_UM = 2.0

# Source degeneration of the first stage, one tail on each side
DEGENERATION_OHM = 700.0
DEGENERATION_WIDTH_UM = 1.0
DEGENERATION_F = 350e-15

# Mirror stage
STAGE_TAIL_A = 3.0e-3
STAGE_GM_ID = 5.0
MIRROR_GM_ID = 4.0

# Inverters on vddd, widths in um
FIRST_NMOS_UM = 6.0
FIRST_PMOS_RATIO = 1.25
SECOND_NMOS_UM = 8.0
SECOND_PMOS_RATIO = 1.5


def width_um(tables, kind, gm_id, current_a):
    return tables[kind].width_um(SIGNAL_L_UM, gm_id, current_a)


def fingers(width, finger_um=FINGER_UM):
    return max(1, round(width / finger_um))


def load_ohm(tail_a, drop_v=GAIN_DROP_V):
    return drop_v / (tail_a / 2)


def boost():
    """Ratio of high-frequency to DC gain of the first stage, at the tables' gm."""
    side_a = FIRST_TAIL_A / 2
    return 1 + FIRST_GM_ID * side_a * DEGENERATION_OHM / 2


def zero_hz():
    return 1 / (2 * math.pi * DEGENERATION_OHM * DEGENERATION_F)


def plate_f():
    """Metal5 bottom plate of the degeneration capacitor."""
    return cmim_plate_f(DEGENERATION_F)


def pair_and_loads(tables, names, tail_a, gm_id, purpose, load_purpose=None, drop_v=GAIN_DROP_V):
    pair_width = width_um(tables, "nmos", gm_id, tail_a / 2)
    load_length = rppd_length_um(load_ohm(tail_a, drop_v), LOAD_WIDTH_UM)
    pair_reason = f"gm/ID {gm_id:g} at {tail_a * 1e3 / 2:g} mA, {purpose}"
    load_purpose = load_purpose or "leaves the next tail its headroom"
    load_reason = f"{load_ohm(tail_a, drop_v):.0f} ohm, a {drop_v:g} V drop {load_purpose}"
    pair_p, pair_n, load_p, load_n = names
    return [
        Mos(CELL, pair_p, "nmos", pair_width, SIGNAL_L_UM, fingers(pair_width), pair_reason),
        Mos(CELL, pair_n, "nmos", pair_width, SIGNAL_L_UM, fingers(pair_width), pair_reason),
        Passive(CELL, load_p, "rppd", LOAD_WIDTH_UM, load_length, load_reason),
        Passive(CELL, load_n, "rppd", LOAD_WIDTH_UM, load_length, load_reason),
    ]


def equalizing_stage(tables):
    side_a = FIRST_TAIL_A / 2
    side = cmim_side_um(DEGENERATION_F)
    tail_reason = f"{side_a * 1e3:g} mA vbn mirror tail, one for each source"
    return [
        *pair_and_loads(tables, ("M1", "M2", "R1", "R2"), FIRST_TAIL_A, FIRST_GM_ID,
                         "low V_GS for the tail under the low input"),
        Mos(CELL, "M3", "nmos", tail_width_um(side_a), TAIL_L_UM, tail_fingers(side_a), tail_reason),
        Mos(CELL, "M4", "nmos", tail_width_um(side_a), TAIL_L_UM, tail_fingers(side_a), tail_reason),
        Passive(CELL, "R3", "rppd", DEGENERATION_WIDTH_UM, rppd_length_um(DEGENERATION_OHM, DEGENERATION_WIDTH_UM),
                f"{DEGENERATION_OHM / 1e3:g} kohm, DC gain down by {boost():.0f} against the summer's long runs"),
        Passive(CELL, "C1", "cap_cmim", side, side,
                f"{DEGENERATION_F * 1e15:.0f} fF, zero at {zero_hz() / 1e9:.2f} GHz restores the gain of single bits"),
    ]


def gain_stage(tables, names, drop_v=GAIN_DROP_V, load_purpose=None):
    *pair_names, tail = names
    return [
        *pair_and_loads(tables, pair_names, LATER_TAIL_A, LATER_GM_ID,
                         f"gain about {LATER_GM_ID * drop_v:.1f}", load_purpose, drop_v),
        Mos(CELL, tail, "nmos", tail_width_um(LATER_TAIL_A), TAIL_L_UM, tail_fingers(LATER_TAIL_A),
            f"{LATER_TAIL_A * 1e3:g} mA vbn mirror tail"),
    ]


def devices(tables):
    stage_width = width_um(tables, "nmos", STAGE_GM_ID, STAGE_TAIL_A / 2)
    mirror_width = width_um(tables, "pmos", MIRROR_GM_ID, STAGE_TAIL_A / 2)
    first_pmos = FIRST_NMOS_UM * FIRST_PMOS_RATIO
    second_pmos = SECOND_NMOS_UM * SECOND_PMOS_RATIO

    side_ma = STAGE_TAIL_A / 2 * 1e3
    stage_reason = f"gm/ID {STAGE_GM_ID:g} at {side_ma:g} mA, small gate load on the third gain stage"
    mirror_reason = f"gm/ID {MIRROR_GM_ID:g} at {side_ma:g} mA, fast mirror pole"
    return [
        *equalizing_stage(tables),
        *gain_stage(tables, ("M5", "M6", "R4", "R5", "M7")),
        *gain_stage(tables, ("M8", "M9", "R6", "R7", "M10"), THIRD_DROP_V,
                    "lowers the mirror pair's low level with low rppd"),
        Mos(CELL, "M11", "nmos", stage_width, SIGNAL_L_UM, fingers(stage_width), stage_reason),
        Mos(CELL, "M12", "nmos", stage_width, SIGNAL_L_UM, fingers(stage_width), stage_reason),
        Mos(CELL, "M13", "pmos", mirror_width, SIGNAL_L_UM, fingers(mirror_width), mirror_reason),
        Mos(CELL, "M14", "pmos", mirror_width, SIGNAL_L_UM, fingers(mirror_width), mirror_reason),
        Mos(CELL, "M15", "nmos", tail_width_um(STAGE_TAIL_A), TAIL_L_UM, tail_fingers(STAGE_TAIL_A),
            f"{STAGE_TAIL_A * 1e3:g} mA vbn mirror tail, slews the stage node through weak pulses"),
        Mos(CELL, "M16", "nmos", FIRST_NMOS_UM, SIGNAL_L_UM, fingers(FIRST_NMOS_UM, 1.0),
            "first inverter, sized against the stage node's slew"),
        Mos(CELL, "M17", "pmos", first_pmos, SIGNAL_L_UM, fingers(first_pmos, 1.0),
            f"{FIRST_PMOS_RATIO:g}:1 evens out the stage node's rise and fall"),
        Mos(CELL, "M18", "nmos", SECOND_NMOS_UM, SIGNAL_L_UM, fingers(SECOND_NMOS_UM, 1.0),
            "output inverter into the flip-flop D pin and 20 fF"),
        Mos(CELL, "M19", "pmos", second_pmos, SIGNAL_L_UM, fingers(second_pmos, 1.0),
            "1.5:1 for equal output edges"),
    ]
