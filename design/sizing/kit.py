"""Kit passives and layout rules"""
import math

from design.sizing.devices import snap

# rppd: sheet resistance, contact resistance of each head, and the drawn width's bias, typical
RPPD_SHEET_OHM = 260.0
RPPD_CONTACT_OHM_UM = 35.0
RPPD_WIDTH_BIAS_UM = 0.006

# cap_cmim: area and fringe capacitance, smallest side
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
CMIM_MIN_UM = 1.14

# cap_cmim bottom plate to substrate, from the kit's Metal5 extraction rules; the model leaves it out
PLATE_ENCLOSURE_UM = 0.6
METAL5_AREA_F_PER_UM2 = 7.136e-18
METAL5_FRINGE_F_PER_UM = 27.527e-18

# Signal pairs are drawn interleaved, so they take an even number of fingers of at most this width
PAIR_FINGER_UM = 2.0


def rppd_length_um(ohms, width_um):
    """Body length of a straight rppd with its two contact resistances taken off."""
    effective_width_um = width_um + RPPD_WIDTH_BIAS_UM
    return snap((ohms - 2 * RPPD_CONTACT_OHM_UM / width_um) * effective_width_um / RPPD_SHEET_OHM)


def cmim_capacitance_f(side_um):
    return CMIM_F_PER_UM2 * side_um * side_um + 4 * CMIM_F_PER_UM * side_um


def cmim_side_um(farads):
    """Side of a square cap_cmim of the given value, area and fringe included, no smaller than the kit allows."""
    a, b = CMIM_F_PER_UM2, 4 * CMIM_F_PER_UM
    return snap(max(CMIM_MIN_UM, (-b + math.sqrt(b * b + 4 * a * farads)) / (2 * a)))


def cmim_plate_f(farads):
    """Metal5 bottom plate of a square cap_cmim, area and fringe to substrate."""
    side = cmim_side_um(farads) + 2 * PLATE_ENCLOSURE_UM
    return side * side * METAL5_AREA_F_PER_UM2 + 4 * side * METAL5_FRINGE_F_PER_UM


def pair_fingers(width_um):
    count = max(1, math.ceil(width_um / PAIR_FINGER_UM))
    return count + count % 2
