"""Pre-amplifier stage sizing"""
import math

from design.sizing.bias import TAIL_L_UM, tail_fingers, tail_width_um
from design.sizing.devices import Mos, Passive
from design.sizing.kit import rppd_length_um

CELL = "preamp_stage"
TAIL_A = 1.2e-3
LOAD_DROP_V = 0.2
LOAD_WIDTH_UM = 2.0

# Input pair
PAIR_L_UM = 0.13
PAIR_GM_ID = 8.5
PAIR_FINGERS = 8
A_VT_MV_UM = 3.9


def pair_width_um(tables):
    return tables["nmos"].width_um(PAIR_L_UM, PAIR_GM_ID, TAIL_A / 2)


def load_ohm():
    return LOAD_DROP_V / (TAIL_A / 2)


def offset_sigma_mv(width_um):
    return math.sqrt(2) * A_VT_MV_UM / math.sqrt(width_um * PAIR_L_UM)


def devices(tables):
    width = pair_width_um(tables)
    pair_reason = (f"gm/ID {PAIR_GM_ID:g} at {TAIL_A / 2 * 1e3:g} mA, small because its gate and overlap load the stage before,"
                   f" {offset_sigma_mv(width):.1f} mV pair offset sigma")
    load = load_ohm()
    load_length = rppd_length_um(load, LOAD_WIDTH_UM)
    load_reason = f"{load:.0f} ohm for {LOAD_DROP_V:g} V drop at {TAIL_A / 2 * 1e3:g} mA, 2 um wide for current density"
    return [
        Mos(CELL, "M1", "nmos", width, PAIR_L_UM, PAIR_FINGERS, pair_reason),
        Mos(CELL, "M2", "nmos", width, PAIR_L_UM, PAIR_FINGERS, pair_reason),
        Mos(CELL, "M3", "nmos", tail_width_um(TAIL_A), TAIL_L_UM, tail_fingers(TAIL_A),
            f"{TAIL_A * 1e3:g} mA from the vbn unit"),
        Passive(CELL, "R1", "rppd", LOAD_WIDTH_UM, load_length, load_reason),
        Passive(CELL, "R2", "rppd", LOAD_WIDTH_UM, load_length, load_reason),
    ]
