"""Input network sizing"""
from design.sizing.kit import cmim_side_um, rppd_length_um
from design.sizing.devices import Passive
from design.sizing.preamp_stage import pair_width_um

CELL = "rx_input"
COUPLING_F = 80e-15
DECAY_S = 70e-12
INJECTION_F = 3e-15
WIRE_F = 4e-15
DECOUPLING_F = 400e-15
TERMINATION_WIDTH_UM = 2.0

# The tables' cgg leaves out the overlap and fringe charge, so take the
# stage's input capacitance per um of pair width from an AC run of the loaded
# stage (0.96 fF/um, Miller term included) instead.
PREAMP_INPUT_F_PER_UM = 0.96e-15


def node_capacitance_f(tables):
    preamp = PREAMP_INPUT_F_PER_UM * pair_width_um(tables)
    return COUPLING_F + preamp + INJECTION_F + WIRE_F


def termination_ohm(tables):
    return DECAY_S / node_capacitance_f(tables)


def devices(tables):
    node = node_capacitance_f(tables)
    termination = termination_ohm(tables)
    length = rppd_length_um(termination, TERMINATION_WIDTH_UM)
    coupling = cmim_side_um(COUPLING_F)
    decoupling = cmim_side_um(DECOUPLING_F)
    termination_reason = f"{termination:.0f} ohm, 70 ps decay with {node * 1e15:.0f} fF on the input node"
    return [
        Passive(CELL, "C1", "cap_cmim", coupling, coupling, "80 fF coupling capacitor"),
        Passive(CELL, "C2", "cap_cmim", coupling, coupling, "80 fF coupling capacitor"),
        Passive(CELL, "R1", "rppd", TERMINATION_WIDTH_UM, length, termination_reason),
        Passive(CELL, "R2", "rppd", TERMINATION_WIDTH_UM, length, termination_reason),
        Passive(CELL, "C3", "cap_cmim", decoupling, decoupling, "400 fF vcm decoupling"),
    ]
