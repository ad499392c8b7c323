"""Path coupling sizing"""
import math

from design.sizing.kit import cmim_plate_f, cmim_side_um, rppd_length_um
from design.sizing.devices import Passive

CELL = "path_coupling"

# Series capacitor against the paths' input
SERIES_F = 600e-15
PATH_INPUT_F = 33e-15
COMMON_MODE_TAU_S = 12.7e-9
SETTLE_S = 50e-9

# Centre tap across stage 3
CENTRE_OHM = 20e3
RESISTOR_WIDTH_UM = 0.5


def divider():
    return SERIES_F / (SERIES_F + PATH_INPUT_F)


def bias_ohm():
    """Resistor from each path input to the centre tap, for the common-mode time constant.

    The two centre resistors in parallel sit in series with it for the common mode, so their share is taken off.
    """
    return COMMON_MODE_TAU_S / (SERIES_F + PATH_INPUT_F) - CENTRE_OHM / 2


def differential_tau_s():
    """The centre tap is a virtual ground for a differential pulse, so only the bias resistor counts."""
    return bias_ohm() * (SERIES_F + PATH_INPUT_F)


def plate_f():
    """Metal5 bottom plate of one series capacitor."""
    return cmim_plate_f(SERIES_F)


def devices(tables):
    side = cmim_side_um(SERIES_F)
    bias = bias_ohm()
    series_reason = f"{SERIES_F * 1e15:.0f} fF, divider {divider():.2f} against about {PATH_INPUT_F * 1e15:.0f} fF of path input"
    residue = math.exp(-SETTLE_S / COMMON_MODE_TAU_S) * 100
    bias_reason = (f"{bias / 1e3:.0f} kohm, {differential_tau_s() * 1e9:.1f} ns differential and"
                   f" {COMMON_MODE_TAU_S * 1e9:g} ns common-mode time constant,"
                   f" {residue:.1f}% of the power-up step left after {SETTLE_S * 1e9:.0f} ns")
    centre_reason = f"{CENTRE_OHM / 1e3:.0f} kohm, centre tap of stage 3 at a light load"
    return [
        Passive(CELL, "C1", "cap_cmim", side, side, series_reason),
        Passive(CELL, "C2", "cap_cmim", side, side, series_reason),
        Passive(CELL, "R1", "rppd", RESISTOR_WIDTH_UM, rppd_length_um(bias, RESISTOR_WIDTH_UM), bias_reason),
        Passive(CELL, "R2", "rppd", RESISTOR_WIDTH_UM, rppd_length_um(bias, RESISTOR_WIDTH_UM), bias_reason),
        Passive(CELL, "R3", "rppd", RESISTOR_WIDTH_UM, rppd_length_um(CENTRE_OHM, RESISTOR_WIDTH_UM), centre_reason),
        Passive(CELL, "R4", "rppd", RESISTOR_WIDTH_UM, rppd_length_um(CENTRE_OHM, RESISTOR_WIDTH_UM), centre_reason),
    ]
