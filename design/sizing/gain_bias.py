"""Gain-holding bias sizing"""
from . import preamp_stage
from .bias import TAIL_CURRENT_PER_UM, TAIL_FINGER_WIDTH_UM, TAIL_L_UM, tail_fingers
from .devices import Mos, Passive
from .kit import cmim_plate_f, cmim_side_um, rppd_length_um

CELL = "gain_bias"

# Replica of one pre-amp stage at an eighth of its current
# One finger of the stage's pair and eight of its load resistors in series keep every device as drawn in the stage.
REPLICA_SCALE = 8
LOAD_UNITS = 8

# Small currents from one finger of the vbn unit, scaled down in PMOS mirrors and turned around into a local NMOS diode
# The step and level sinks mirror that diode rather than vbn, so their ratio holds at their high drain voltage.
COPY_FINGERS = 1
DIODE_FINGERS = 5
SINK_W_UM = 1.0
SINK_L_UM = 1.0
LEVEL_COPIES = 4

# Input step of the replica and the level shift that sets the target gain
STEP_OHM = 28000.0
STEP_WIDTH_UM = 0.5
DROP_OHM = 7500.0

# Replica gain, below one stage's 1.56 because the taps load the replica, set so that the tails carry 1.2 mA at tt
TARGET_GAIN = 1.426

# Gates of the replica at its own output common mode
# The step current is drawn through the taps, two load units above the outputs, and its drop there cancels the taps' height.
TAP_UNITS = 2
TAP_OHM = 17300.0
TAP_WIDTH_UM = 1.0

# PMOS mirror of the small currents
SMALL_W_UM = 5.0
SMALL_L_UM = 0.5

# Drop between the PMOS diode and the vbn copy, so the copy sits near the reference's V_DS
COPY_DROP_V = 0.35

# Limiter across the replica's high-gate device, sized at ss_hot, where the gain and the tails' headroom meet
LIMITER_W_UM = 2.5
LIMITER_L_UM = 1.0

# Error amplifier and its output stage
AMP_TAIL_FINGERS = 4
AMP_PAIR_W_UM = 4.0
AMP_PAIR_L_UM = 1.0
MIRROR_W_UM = 20.0
MIRROR_L_UM = 1.0
SINK_FINGERS = 6
# A larger Miller capacitor lifted the line 17% above its settled level 50 ns after a 1 ns ramp at the hot corners.
MILLER_F = 0.3e-12

# Filter of the vbg line
# vbg carries hyst's pair tails too, so a smaller resistor than vbt's keeps its rise at ss_cold within the start-up limit.
FILTER_OHM = 1500.0
FILTER_WIDTH_UM = 1.0
DECOUPLING_F = 1e-12


def copy_a():
    return COPY_FINGERS * TAIL_FINGER_WIDTH_UM * TAIL_CURRENT_PER_UM


def step_a():
    return copy_a() / DIODE_FINGERS


def step_v():
    return step_a() * STEP_OHM


def target_ohm():
    """Level-shift resistor whose drop at the level current is the target gain times the step."""
    return TARGET_GAIN * step_v() / (LEVEL_COPIES * step_a())


def plate_f():
    """Metal5 bottom plate of the Miller capacitor."""
    return cmim_plate_f(MILLER_F)


def devices(tables):
    pair_finger = preamp_stage.pair_width_um(tables) / preamp_stage.PAIR_FINGERS
    unit_length = rppd_length_um(preamp_stage.load_ohm(), preamp_stage.LOAD_WIDTH_UM)
    replica_fingers = tail_fingers(preamp_stage.TAIL_A) // REPLICA_SCALE
    amp_side_a = AMP_TAIL_FINGERS * TAIL_FINGER_WIDTH_UM * TAIL_CURRENT_PER_UM / 2
    sink_a = SINK_FINGERS * TAIL_FINGER_WIDTH_UM * TAIL_CURRENT_PER_UM
    output_ratio = sink_a / amp_side_a
    target = target_ohm()
    drop_ohm = COPY_DROP_V / copy_a()
    records = [
        Mos(CELL, "M1", "nmos", pair_finger, preamp_stage.PAIR_L_UM, 1,
            "replica input device, one finger of the pre-amp pair, gate at the top of the step"),
        Mos(CELL, "M2", "nmos", pair_finger, preamp_stage.PAIR_L_UM, 1,
            "replica input device, one finger of the pre-amp pair, gate at the foot of the step"),
        Mos(CELL, "M3", "nmos", replica_fingers * TAIL_FINGER_WIDTH_UM, TAIL_L_UM, replica_fingers,
            f"replica tail, {replica_fingers} fingers of the pre-amp tail on the line"),
        Mos(CELL, "M4", "nmos", LIMITER_W_UM, LIMITER_L_UM, 1,
            "limiter, conducts once the replica tail nears triode and lowers the gain the loop holds"),
    ]

    # Unit loads of the replica, side a then side b
    for side, offset in (("a", 0), ("b", LOAD_UNITS)):
        for unit in range(LOAD_UNITS):
            records.append(Passive(CELL, f"R{offset + unit + 1}", "rppd", preamp_stage.LOAD_WIDTH_UM, unit_length,
                                   f"load unit of side {side}, one pre-amp load resistor"))

    records += [
        Passive(CELL, "R17", "rppd", TAP_WIDTH_UM, rppd_length_um(TAP_OHM, TAP_WIDTH_UM),
                f"{TAP_OHM / 1e3:g} kohm from side a's tap, {TAP_UNITS} units above out_a, to the replica gates"),
        Passive(CELL, "R18", "rppd", TAP_WIDTH_UM, rppd_length_um(TAP_OHM, TAP_WIDTH_UM),
                f"{TAP_OHM / 1e3:g} kohm from side b's tap, {TAP_UNITS} units above out_b, to the replica gates"),
        Mos(CELL, "M5", "nmos", COPY_FINGERS * TAIL_FINGER_WIDTH_UM, TAIL_L_UM, COPY_FINGERS,
            f"vbn copy, {copy_a() * 1e6:.1f} uA into the PMOS diode"),
        Passive(CELL, "R24", "rppd", STEP_WIDTH_UM, rppd_length_um(drop_ohm, STEP_WIDTH_UM),
                f"{drop_ohm / 1e3:g} kohm, drops {COPY_DROP_V:g} V so M5 runs near the reference's V_DS"),
        Mos(CELL, "M6", "pmos", DIODE_FINGERS * SMALL_W_UM, SMALL_L_UM, DIODE_FINGERS,
            f"PMOS diode of the small currents, {DIODE_FINGERS} fingers of M18"),
        Passive(CELL, "R19", "rppd", STEP_WIDTH_UM, rppd_length_um(STEP_OHM, STEP_WIDTH_UM),
                f"{STEP_OHM / 1e3:g} kohm, input step of the replica at M8's current"),
        Passive(CELL, "R20", "rppd", STEP_WIDTH_UM, rppd_length_um(DROP_OHM, STEP_WIDTH_UM),
                f"{DROP_OHM / 1e3:g} kohm, holds M8's drain near the level of M9 and M10"),
        Mos(CELL, "M18", "pmos", SMALL_W_UM, SMALL_L_UM, 1,
            f"{step_a() * 1e6:.1f} uA copy of one finger of M6 into the local sink diode"),
        Mos(CELL, "M19", "nmos", SINK_W_UM, SINK_L_UM, 1, "local sink diode, gate of M8 to M10"),
        Mos(CELL, "M8", "nmos", SINK_W_UM, SINK_L_UM, 1, "copy of M19, sinks the step current"),
        Passive(CELL, "R21", "rppd", STEP_WIDTH_UM, rppd_length_um(DROP_OHM, STEP_WIDTH_UM),
                f"{DROP_OHM / 1e3:g} kohm, lowers side a's output into the error amplifier's range"),
        Passive(CELL, "R22", "rppd", STEP_WIDTH_UM, rppd_length_um(DROP_OHM + target, STEP_WIDTH_UM),
                f"{(DROP_OHM + target) / 1e3:.2f} kohm, side b's output lowered by the target gain times the step more"),
        Mos(CELL, "M9", "nmos", LEVEL_COPIES * SINK_W_UM, SINK_L_UM, LEVEL_COPIES,
            f"{LEVEL_COPIES} copies of M19, level current of side a"),
        Mos(CELL, "M10", "nmos", LEVEL_COPIES * SINK_W_UM, SINK_L_UM, LEVEL_COPIES,
            f"{LEVEL_COPIES} copies of M19, level current of side b"),
        Mos(CELL, "M11", "nmos", AMP_PAIR_W_UM, AMP_PAIR_L_UM, 2, "error amplifier input, side a"),
        Mos(CELL, "M12", "nmos", AMP_PAIR_W_UM, AMP_PAIR_L_UM, 2, "error amplifier input, side b"),
        Mos(CELL, "M13", "nmos", AMP_TAIL_FINGERS * TAIL_FINGER_WIDTH_UM, TAIL_L_UM, AMP_TAIL_FINGERS,
            f"vbn copy, {2 * amp_side_a * 1e6:.0f} uA error amplifier tail, slews the Miller capacitor at power-up"),
        Mos(CELL, "M14", "pmos", MIRROR_W_UM, MIRROR_L_UM, 2, "PMOS mirror diode"),
        Mos(CELL, "M15", "pmos", MIRROR_W_UM, MIRROR_L_UM, 2, "PMOS mirror output"),
        Mos(CELL, "M16", "pmos", output_ratio * MIRROR_W_UM, MIRROR_L_UM, round(2 * output_ratio),
            f"output stage, {output_ratio:g} times M14 at the sink's current, so the mirror sits balanced"),
        Mos(CELL, "M17", "nmos", SINK_FINGERS * TAIL_FINGER_WIDTH_UM, TAIL_L_UM, SINK_FINGERS,
            f"vbn copy, {sink_a * 1e6:.0f} uA output sink, its gm puts the line pole above the loop's crossover"),
        Passive(CELL, "C1", "cap_cmim", cmim_side_um(MILLER_F), cmim_side_um(MILLER_F),
                f"{MILLER_F * 1e12:g} pF Miller compensation across the output stage"),
        Passive(CELL, "R23", "rppd", FILTER_WIDTH_UM, rppd_length_um(FILTER_OHM, FILTER_WIDTH_UM),
                f"{FILTER_OHM / 1e3:g} kohm between line and vbg, filters with the line capacitance"),
        Passive(CELL, "C2", "cap_cmim", cmim_side_um(DECOUPLING_F), cmim_side_um(DECOUPLING_F),
                f"{DECOUPLING_F * 1e12:g} pF vbg decoupling against tail kickback"),
    ]
    return records
