"""Offset trim sizing"""
from .bias import TAIL_L_UM, tail_width_um
from .devices import Mos
from .hyst import TARGETS as HYST

CELL = "offset_trim"
BITS = 5
L_UM = 0.13

# Step at the receiver input, and the pre-amp's DC gain with path_coupling's divider that refers it to hyst
STEP_V = 0.45e-3
PREAMP_GAIN = 3.04

# Steering switches at one current density, so every source sees the same drain voltage and the
# weights hold against channel-length modulation; the smallest device sets the floor
SWITCH_GM_ID = 10.0
SWITCH_MIN_UM = 0.15

# Fold the wider switches about a shared drain, which halves their junction on the latch node
FOLD_UM = 0.6

# Code inverters, the smallest unit of the injection driver's logic
LOGIC_N_UM = 0.5
LOGIC_GM_ID = 3.0


def unit_current():
    """Half the differential step, which moving one unit from latn to latp gives."""
    gm1 = HYST["input_gm_id"] * HYST["input_current"] / 2
    return gm1 * STEP_V * PREAMP_GAIN / 2


def devices(tables):
    nmos = tables["nmos"]
    unit = unit_current()
    p_ratio = nmos.at_gm_id(L_UM, LOGIC_GM_ID)["id_per_um"] / tables["pmos"].at_gm_id(L_UM, LOGIC_GM_ID)["id_per_um"]
    records = []

    # Binary-weighted sources, each bit its own instance so every weight gets its own mismatch draw
    for bit in range(BITS):
        weight = 2 ** bit
        current = weight * unit
        source_w = weight * tail_width_um(unit)
        switch_w = max(SWITCH_MIN_UM, nmos.width_um(L_UM, SWITCH_GM_ID, current))
        records.append(Mos(CELL, f"MC{bit}", "nmos", source_w, TAIL_L_UM, weight,
                           f"{weight} unit{'s' if weight > 1 else ''} of {unit * 1e6:.2f} uA on vbn, tail length so it tracks gm1's tail"))
        for side in ("P", "N"):
            records.append(Mos(CELL, f"MS{side}{bit}", "nmos", switch_w, L_UM, 2 if switch_w > FOLD_UM else 1,
                               f"steers {current * 1e6:.1f} uA at gm/ID {SWITCH_GM_ID:g}, narrow to keep the latch node light"))

    # Fixed unit on latn, so the mid code gives no differential current
    records.append(Mos(CELL, "MCF", "nmos", tail_width_um(unit), TAIL_L_UM, 1,
                       f"fixed unit of {unit * 1e6:.2f} uA, centres the code range on zero"))
    for side in ("P", "N"):
        records.append(Mos(CELL, f"MS{side}F", "nmos", max(SWITCH_MIN_UM, nmos.width_um(L_UM, SWITCH_GM_ID, unit)), L_UM, 1,
                           "fixed unit's switch pair, loads both latch nodes like a bit"))

    # Two inverters a bit, so both switch gates are driven inside the cell
    for bit in range(BITS):
        for stage in ("A", "B"):
            records.append(Mos(CELL, f"MN{stage}{bit}", "nmos", LOGIC_N_UM, L_UM, 1, "code inverter, static"))
            records.append(Mos(CELL, f"MP{stage}{bit}", "pmos", LOGIC_N_UM * p_ratio, L_UM, 1,
                               f"code inverter, matched to the NMOS at gm/ID {LOGIC_GM_ID:g}"))
    return records
