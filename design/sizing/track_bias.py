"""Tracking bias sizing"""
from . import bias
from .bias import COMMON_MODE_DROP_V, REFERENCE_A, REFERENCE_FINGERS, REFERENCE_W_UM, TAIL_L_UM, TAIL_FINGER_WIDTH_UM
from .devices import Mos, Passive
from .kit import cmim_side_um, rppd_length_um

# Strongly inverted diode against a weakly inverted follower, with rppd between them
DIODE_GM_ID = 5.0
FOLLOWER_W_UM = 40.0
FOLLOWER_FINGERS = 8
FOLLOWER_OHM = 4900.0
RPPD_WIDTH_UM = 1.0
OUTPUT_A = 78e-6

# PMOS mirrors at a low V_SG for headroom at 1.08 V
MIRROR_L_UM = 0.5
MIRROR_GM_ID = 12.0

# Hold the replica's drain at vbn, as the reference's replica drain sits at its gate
HOLD_A = 10e-6
HOLD_L_UM = 0.13
HOLD_GM_ID = 15.0
HOLD_RATIO = 5

# Mirror gain from the vbn copy into the strong diode
# The line was tuned while the copy ran 21% to 34% high, so the PMOS diode is narrowed to keep those currents.
COPY_GAIN = 1.23

# Tracking share in the line, from the latch bench at the hot corners of both supplies
# The line carries the tracking current alone, because a fixed share from vbn held T down at ff_hot_low against ss_hot_high.
TRACK_SHARE = 0.96

# Line diode of tail fingers, sized so that T at tt stays near its value under vbn
LINE_FINGERS = 6

# Replica of a gm3 device over the line diode, so the diode's drain sits at the gm3 tail's V_DS
REPLICA_L_UM = 0.13
REPLICA_GM_ID = 10.0
OUTPUT_DROP_V = 0.25
LEVEL_A = 10e-6
LEVEL_SUPPLY_V = 1.08
LEVEL_WIDTH_UM = 0.5

# Filter of the vbt line
ISOLATION_OHM = 2000.0
DECOUPLING_F = 1e-12


def devices(tables):
    nmos, pmos = tables["nmos"], tables["pmos"]
    diode = nmos.width_um(TAIL_L_UM, DIODE_GM_ID, REFERENCE_A)
    mirror = pmos.width_um(MIRROR_L_UM, MIRROR_GM_ID, OUTPUT_A)
    replica = nmos.width_um(REPLICA_L_UM, REPLICA_GM_ID, OUTPUT_A)
    copy_replica = nmos.width_um(bias.REPLICA_L_UM, bias.REPLICA_GM_ID, REFERENCE_A)
    hold_finger = nmos.width_um(HOLD_L_UM, HOLD_GM_ID, HOLD_A)
    stack_nmos = REFERENCE_W_UM * HOLD_A / REFERENCE_A
    stack_pmos = mirror / COPY_GAIN * HOLD_A / REFERENCE_A
    top_ohm = COMMON_MODE_DROP_V / LEVEL_A
    middle_ohm = (OUTPUT_DROP_V - COMMON_MODE_DROP_V) / LEVEL_A
    bottom_ohm = (LEVEL_SUPPLY_V - OUTPUT_DROP_V) / LEVEL_A
    side = cmim_side_um(DECOUPLING_F)
    return [
        Mos("track_bias", "M1", "nmos", REFERENCE_W_UM, TAIL_L_UM, REFERENCE_FINGERS,
            "vbn copy, 50 uA into the PMOS mirror"),
        Mos("track_bias", "M11", "nmos", copy_replica, bias.REPLICA_L_UM, bias.REPLICA_FINGERS,
            "replica input device as in bias, holds M1's drain at the reference's V_DS"),
        Mos("track_bias", "M12", "nmos", HOLD_RATIO * hold_finger, HOLD_L_UM, HOLD_RATIO,
            f"follower, {HOLD_RATIO} fingers of M13, holds M11's drain at M14's V_GS"),
        Mos("track_bias", "M13", "nmos", hold_finger, HOLD_L_UM, 1,
            f"diode, gm/ID {HOLD_GM_ID:g}, one finger of M12, lifts M12's gate by its V_GS"),
        Mos("track_bias", "M14", "nmos", stack_nmos, TAIL_L_UM, 1,
            f"diode at the reference's current density, V_GS at vbn"),
        Mos("track_bias", "M16", "nmos", stack_nmos, TAIL_L_UM, 1,
            f"vbn copy, {HOLD_A * 1e6:g} uA for the diode stack from outside the copy's loop"),
        Mos("track_bias", "M17", "pmos", stack_pmos, MIRROR_L_UM, 1,
            "PMOS diode of the stack current"),
        Mos("track_bias", "M15", "pmos", stack_pmos, MIRROR_L_UM, 1,
            f"copy of M17, {HOLD_A * 1e6:g} uA into the diode stack"),
        Mos("track_bias", "M2", "pmos", mirror / COPY_GAIN, MIRROR_L_UM, 4,
            f"PMOS diode at 50 uA, M3 over {COPY_GAIN:g}, V_SG as when the line was tuned"),
        Mos("track_bias", "M3", "pmos", mirror, MIRROR_L_UM, 4,
            f"{COPY_GAIN:g} times M2, feeds the strong diode"),
        Mos("track_bias", "M4", "nmos", diode, TAIL_L_UM, 1,
            f"strong diode, gm/ID {DIODE_GM_ID:g}, its overdrive grows with temperature"),
        Mos("track_bias", "M5", "nmos", FOLLOWER_W_UM, TAIL_L_UM, FOLLOWER_FINGERS,
            "weak follower, V_GS near V_th, so the overdrive difference falls across R1"),
        Mos("track_bias", "M6", "pmos", mirror, MIRROR_L_UM, 4,
            "PMOS diode of the tracking current"),
        Mos("track_bias", "M7", "pmos", mirror * TRACK_SHARE, MIRROR_L_UM, 4,
            f"copy of M6 at {TRACK_SHARE:g} into the line diode"),
        Mos("track_bias", "M8", "nmos", LINE_FINGERS * TAIL_FINGER_WIDTH_UM, TAIL_L_UM, LINE_FINGERS,
            "line diode, tail fingers, holds T at tt near its value under vbn"),
        Mos("track_bias", "M9", "nmos", replica, REPLICA_L_UM, 2,
            f"replica gm3 device at gm/ID {REPLICA_GM_ID:g}, holds M8's drain near the gm3 tail's V_DS"),
        Passive("track_bias", "R1", "rppd", RPPD_WIDTH_UM, rppd_length_um(FOLLOWER_OHM, RPPD_WIDTH_UM),
                f"{FOLLOWER_OHM / 1e3:g} kohm, sets the current from the overdrive difference"),
        Passive("track_bias", "R2", "rppd", RPPD_WIDTH_UM, rppd_length_um(ISOLATION_OHM, RPPD_WIDTH_UM),
                "2 kohm between diode and vbt, filters with the line capacitance"),
        Passive("track_bias", "R3", "rppd", LEVEL_WIDTH_UM, rppd_length_um(top_ohm, LEVEL_WIDTH_UM),
                f"{top_ohm / 1e3:g} kohm, copy level at the bias replica's gate"),
        Passive("track_bias", "R5", "rppd", LEVEL_WIDTH_UM, rppd_length_um(middle_ohm, LEVEL_WIDTH_UM),
                f"{middle_ohm / 1e3:g} kohm, level at hyst's output common mode"),
        Passive("track_bias", "R4", "rppd", LEVEL_WIDTH_UM, rppd_length_um(bottom_ohm, LEVEL_WIDTH_UM),
                f"{bottom_ohm / 1e3:g} kohm, lower leg of the level divider"),
        Passive("track_bias", "C1", "cap_cmim", side, side, "1 pF vbt decoupling against tail kickback"),
    ]
