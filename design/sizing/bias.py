"""Bias reference sizing"""
from design.sizing.devices import Mos, Passive, snap
from design.sizing.kit import cmim_side_um, rppd_length_um
from design.sizing.tables import load

REFERENCE_A = 50e-6

# Unit tail device, shared by the reference diode and every tail
TAIL_L_UM = 0.5
TAIL_GM_ID = 13.0
REFERENCE_FINGERS = 4

# Isolation resistor and decoupling of the vbn line
ISOLATION_OHM = 2000.0
RPPD_WIDTH_UM = 1.0
DECOUPLING_F = 1e-12

# Replica of a CML stage under the reference diode
COMMON_MODE_DROP_V = 0.2
REPLICA_L_UM = 0.13
REPLICA_GM_ID = 12.0
REPLICA_FINGERS = 1
LEVEL_A = 10e-6
LEVEL_SUPPLY_V = 1.08
LEVEL_WIDTH_UM = 0.5

# Start-up charge path: a follower from ibias onto vbn, enabled by a kick capacitor from vdda
# The detector's sink stays below the kick capacitor's current on a 1 us ramp, so the path holds through it.
KICK_F = 1.5e-12
DETECTOR_W_UM = 0.3
DETECTOR_L_UM = 7.0
FOLLOWER_RATIO = 12
FOLLOWER_MIRROR_W_UM = 8.0
FOLLOWER_MIRROR_L_UM = 0.3
FOLLOWER_PAIR_W_UM = 160.0
FOLLOWER_PAIR_FINGERS = 16
SWITCH_L_UM = 0.13


def _reference_width_um(tables):
    return snap(tables["nmos"].width_um(TAIL_L_UM, TAIL_GM_ID, REFERENCE_A))


_TABLES = load()
REFERENCE_W_UM = _reference_width_um(_TABLES)
TAIL_CURRENT_PER_UM = REFERENCE_A / REFERENCE_W_UM
TAIL_FINGER_WIDTH_UM = snap(REFERENCE_W_UM / REFERENCE_FINGERS)


def tail_width_um(current_a):
    """Width of a vbn mirror tail that carries current_a."""
    return snap(current_a / TAIL_CURRENT_PER_UM)


def tail_fingers(current_a):
    """Even finger count that keeps a tail near the reference finger width, so the drawn tail can be split in two."""
    return max(2, 2 * round(tail_width_um(current_a) / TAIL_FINGER_WIDTH_UM / 2))


def devices(tables):
    point = tables["nmos"].at_gm_id(TAIL_L_UM, TAIL_GM_ID)
    overdrive = point["vgs"] - point["vth"]
    side = cmim_side_um(DECOUPLING_F)
    replica = tables["nmos"].width_um(REPLICA_L_UM, REPLICA_GM_ID, REFERENCE_A)
    top_ohm = COMMON_MODE_DROP_V / LEVEL_A
    bottom_ohm = (LEVEL_SUPPLY_V - COMMON_MODE_DROP_V) / LEVEL_A
    records = [
        Mos("bias", "M1", "nmos", REFERENCE_W_UM, TAIL_L_UM, REFERENCE_FINGERS,
            f"reference, 50 uA at gm/ID {TAIL_GM_ID:g}, V_ov {overdrive:.2f} V, L {TAIL_L_UM:g} um for output resistance"),
        Mos("bias", "M2", "nmos", replica, REPLICA_L_UM, REPLICA_FINGERS,
            f"replica input device at gm/ID {REPLICA_GM_ID:g}, holds M1's drain near the tails' V_DS"),
        Passive("bias", "R2", "rppd", LEVEL_WIDTH_UM, rppd_length_um(top_ohm, LEVEL_WIDTH_UM),
                f"{top_ohm / 1e3:g} kohm, level {COMMON_MODE_DROP_V:g} V below vdda at {LEVEL_SUPPLY_V:g} V"),
        Passive("bias", "R3", "rppd", LEVEL_WIDTH_UM, rppd_length_um(bottom_ohm, LEVEL_WIDTH_UM),
                f"{bottom_ohm / 1e3:g} kohm, lower leg of the level divider"),
        Passive("bias", "R1", "rppd", RPPD_WIDTH_UM, rppd_length_um(ISOLATION_OHM, RPPD_WIDTH_UM),
                "2 kohm between diode and vbn, filters reference noise with the line capacitance"),
        Passive("bias", "C1", "cap_cmim", side, side, "1 pF vbn decoupling against tail kickback"),
    ]
    return records + charge_path()


def charge_path():
    """Start-up follower from ibias onto vbn and its timer."""
    kick = cmim_side_um(KICK_F)
    mirror = REFERENCE_W_UM * FOLLOWER_RATIO / 2
    return [
        Passive("bias", "C2", "cap_cmim", kick, kick, f"{KICK_F * 1e12:g} pF kick from vdda, holds the path on through a 1 us ramp"),
        Mos("bias", "M3", "nmos", DETECTOR_W_UM, DETECTOR_L_UM, 1, "timer, drains the kick once ibias is up, about 3 us"),
        Mos("bias", "M4", "pmos", 0.5, 1.0, 1, "slow first inverter on the kick"),
        Mos("bias", "M10", "nmos", 0.5, 1.0, 1, "slow first inverter on the kick"),
        Mos("bias", "M12", "pmos", 4.0, SWITCH_L_UM, 1, "sharpening inverter"),
        Mos("bias", "M13", "nmos", 2.0, SWITCH_L_UM, 1, "sharpening inverter"),
        Mos("bias", "M18", "pmos", 4.0, SWITCH_L_UM, 1, "ready, one inverter after the output switch opens"),
        Mos("bias", "M19", "nmos", 2.0, SWITCH_L_UM, 1, "ready, one inverter after the output switch opens"),
        Mos("bias", "M22", "pmos", 4.0, SWITCH_L_UM, 1, "turns the follower's tail off last"),
        Mos("bias", "M23", "nmos", 2.0, SWITCH_L_UM, 1, "turns the follower's tail off last"),
        Mos("bias", "M14", "nmos", REFERENCE_W_UM, TAIL_L_UM, REFERENCE_FINGERS, "copy of M1, 50 uA for the follower's tail"),
        Mos("bias", "M15", "nmos", 2.0, SWITCH_L_UM, 1, "cuts the copy once the path is off"),
        Mos("bias", "M16", "pmos", FOLLOWER_MIRROR_W_UM, FOLLOWER_MIRROR_L_UM, 1, "PMOS diode of the copy"),
        Mos("bias", "M20", "pmos", 8.0, SWITCH_L_UM, 2, "pulls the PMOS diode up, so the tail stops at once"),
        Mos("bias", "M5", "pmos", FOLLOWER_RATIO * FOLLOWER_MIRROR_W_UM, FOLLOWER_MIRROR_L_UM, FOLLOWER_RATIO,
            f"follower tail, {FOLLOWER_RATIO} times the copy, slews the line in about 20 ns"),
        Mos("bias", "M6", "pmos", FOLLOWER_PAIR_W_UM, SWITCH_L_UM, FOLLOWER_PAIR_FINGERS,
            "input pair, wide for headroom under the tail at 1.08 V and -40 C"),
        Mos("bias", "M7", "pmos", FOLLOWER_PAIR_W_UM, SWITCH_L_UM, FOLLOWER_PAIR_FINGERS,
            "input pair, wide for headroom under the tail at 1.08 V and -40 C"),
        Mos("bias", "M8", "nmos", mirror, TAIL_L_UM, 2 * FOLLOWER_RATIO,
            "mirror at the reference's current density, so its diode sits at vbn and the mirror matches"),
        Mos("bias", "M9", "nmos", mirror, TAIL_L_UM, 2 * FOLLOWER_RATIO,
            "mirror at the reference's current density, so its diode sits at vbn and the mirror matches"),
        Mos("bias", "M11", "nmos", 8.0, SWITCH_L_UM, 2, "clamps the mirror once the path is off"),
        Mos("bias", "M17", "nmos", 4.0, SWITCH_L_UM, 1, "opens R1 while the follower drives vbn, so ibias sits at its own level"),
        Mos("bias", "M21", "nmos", 20.0, SWITCH_L_UM, 4, "output switch, opens first"),
    ]
