"""CML to CMOS buffer sizing"""
from design.sizing.bias import TAIL_L_UM, tail_fingers, tail_width_um
from design.sizing.devices import Mos

CELL = "cml2cmos"
TAIL_A = 1.0e-3
SIGNAL_L_UM = 0.13

# Input pair and mirror load
PAIR_GM_ID = 7.0
PAIR_FINGERS = 4
MIRROR_GM_ID = 5.5
MIRROR_FINGERS = 6

# Inverters on vddd, widths in um
FIRST_NMOS_UM = 3.0
SECOND_NMOS_UM = 6.0
PMOS_RATIO = 2.0


def devices(tables):
    branch = TAIL_A / 2
    pair_width = branch / tables["nmos"].at_gm_id(SIGNAL_L_UM, PAIR_GM_ID)["id_per_um"]
    mirror_width = branch / abs(tables["pmos"].at_gm_id(SIGNAL_L_UM, MIRROR_GM_ID)["id_per_um"])
    pair_reason = f"gm/ID {PAIR_GM_ID:g} at 0.5 mA, steers most of the tail at 0.3 V differential with little drain load"
    mirror_reason = f"gm/ID {MIRROR_GM_ID:g} at 0.5 mA, small drain capacitance on the slewing output node"
    return [
        Mos(CELL, "M1", "nmos", pair_width, SIGNAL_L_UM, PAIR_FINGERS, pair_reason),
        Mos(CELL, "M2", "nmos", pair_width, SIGNAL_L_UM, PAIR_FINGERS, pair_reason),
        Mos(CELL, "M3", "pmos", mirror_width, SIGNAL_L_UM, MIRROR_FINGERS, mirror_reason),
        Mos(CELL, "M4", "pmos", mirror_width, SIGNAL_L_UM, MIRROR_FINGERS, mirror_reason),
        Mos(CELL, "M5", "nmos", tail_width_um(TAIL_A), TAIL_L_UM, tail_fingers(TAIL_A),
            "1.0 mA vbn mirror tail"),
        Mos(CELL, "M6", "nmos", FIRST_NMOS_UM, SIGNAL_L_UM, 3,
            "first inverter, fastest of the sizes tried on the slewing mirror output"),
        Mos(CELL, "M7", "pmos", FIRST_NMOS_UM * PMOS_RATIO, SIGNAL_L_UM, 3, "first inverter, 2:1 for a mid-rail threshold"),
        Mos(CELL, "M8", "nmos", SECOND_NMOS_UM, SIGNAL_L_UM, 6, "output inverter, fan-out of two into the flip-flop D pin and 20 fF"),
        Mos(CELL, "M9", "pmos", SECOND_NMOS_UM * PMOS_RATIO, SIGNAL_L_UM, 6, "output inverter, 2:1 for equal edges"),
    ]
