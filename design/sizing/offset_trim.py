"""Offset trim sizing"""
from .bias import TAIL_L_UM, tail_width_um
from .devices import Mos
from .hyst import TARGETS as HYST

CELL = "offset_trim"
COARSE_BITS = 5
FINE_BITS = 4
L_UM = 0.13

# Coarse step at the receiver input, and the pre-amp's DC gain with path_coupling's divider that refers it to hyst
# The latch bench measured 0.8 of the first estimate, so 0.5625 mV here gives about 0.45 mV at tt and 0.58 mV at
# ss_hot, and the 32 coarse codes reach 4 sigma of hyst's in-situ offset (2.22 mV at ss_hot) either side.
COARSE_STEP_V = 0.5625e-3
PREAMP_GAIN = 3.04

# Fine bits split one coarse unit among 16 equal switch units on a shared source, so a fine unit is exactly a
# sixteenth of a coarse one at every corner and the nine bits form one binary DAC
FINE_UNITS = 16
FINE_SWITCH_UM = 0.15
FINE_SWITCH_L_UM = 2.0

# The split units run in weak inversion, so the split node sits higher than the coarse nodes and the split source
# carries more through channel-length modulation; its width is cut by the step that the trim_dac bench measured
SPLIT_WIDTH_SCALE = 0.92

# Steering switches at one current density, so every source sees the same drain voltage and the
# weights hold against channel-length modulation; the one-unit switch sits at the floor and the others scale from it
SWITCH_GM_ID = 10.0
SWITCH_MIN_UM = 0.15

# Fold the wider switches about a shared drain, which halves their junction on the latch node
FOLD_UM = 0.6

# Code inverters, the smallest unit of the injection driver's logic
LOGIC_N_UM = 0.5
LOGIC_GM_ID = 3.0


def unit_current():
    """Half the coarse differential step, which moving one coarse unit from latn to latp gives."""
    gm1 = HYST["input_gm_id"] * HYST["input_current"] / 2
    return gm1 * COARSE_STEP_V * PREAMP_GAIN / 2


def fine_current():
    return unit_current() / FINE_UNITS


def switches(nmos, bit, weight, unit):
    """Switch pair of a coarse bit, scaled from the one-unit switch so every coarse node sits at one V_DS."""
    width = weight * max(SWITCH_MIN_UM, nmos.width_um(L_UM, SWITCH_GM_ID, unit))
    return [Mos(CELL, f"MS{side}{bit}", "nmos", width, L_UM, 2 if width > FOLD_UM else 1,
                f"steers {weight * unit * 1e6:.2f} uA at the one-unit switch's density, narrow to keep the latch node light")
            for side in ("P", "N")]


def devices(tables):
    nmos = tables["nmos"]
    pmos = tables["pmos"]
    unit = unit_current()
    fine = fine_current()
    p_ratio = nmos.at_gm_id(L_UM, LOGIC_GM_ID)["id_per_um"] / pmos.at_gm_id(L_UM, LOGIC_GM_ID)["id_per_um"]
    records = []

    # Fine bits, one coarse unit split among equal switch units, each bit its own pair for its own mismatch draw
    records.append(Mos(CELL, "MCF", "nmos", SPLIT_WIDTH_SCALE * tail_width_um(unit), TAIL_L_UM, 1,
                       f"one coarse unit of {unit * 1e6:.2f} uA on vbn, split among the fine switches"))
    for bit in range(FINE_BITS):
        weight = 2 ** bit
        for side in ("P", "N"):
            records.append(Mos(CELL, f"MS{side}{bit}", "nmos", weight * FINE_SWITCH_UM, FINE_SWITCH_L_UM, weight,
                               f"{weight} of {FINE_UNITS} split units, {weight * fine * 1e9:.0f} nA, long for matching"))
    records.append(Mos(CELL, "MSF", "nmos", FINE_SWITCH_UM, FINE_SWITCH_L_UM, 1,
                       "fixed split unit on latn, centres the code range on zero"))

    # Coarse bits, binary-weighted vbn sources at the tails' length so the step tracks gm1's tail
    for index in range(COARSE_BITS):
        bit = FINE_BITS + index
        weight = 2 ** index
        records.append(Mos(CELL, f"MC{bit}", "nmos", weight * tail_width_um(unit), TAIL_L_UM, weight,
                           f"{weight} coarse unit{'s' if weight > 1 else ''} of {unit * 1e6:.2f} uA on vbn"))
        records.extend(switches(nmos, bit, weight, unit))

    # Two inverters a bit, so both switch gates are driven inside the cell
    for bit in range(FINE_BITS + COARSE_BITS):
        for stage in ("A", "B"):
            records.append(Mos(CELL, f"MN{stage}{bit}", "nmos", LOGIC_N_UM, L_UM, 1, "code inverter, static"))
            records.append(Mos(CELL, f"MP{stage}{bit}", "pmos", LOGIC_N_UM * p_ratio, L_UM, 1,
                               f"code inverter, matched to the NMOS at gm/ID {LOGIC_GM_ID:g}"))
    return records
