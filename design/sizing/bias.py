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
    return [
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
