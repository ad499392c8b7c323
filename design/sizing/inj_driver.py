"""Injection driver sizing"""
from .devices import Mos, Passive
from .kit import cmim_capacitance_f, cmim_side_um

CELL = "inj_driver"

# Pulse target at the pre-amp input, per side of a 100 mVp-p differential pulse, in V
STEP_PER_SIDE_V = 0.025
VDDD_V = 1.2

# Input node with the pads floating at wafer sort, in fF (pre-amp pair of 18 um with its Miller load)
COUPLING_FF = 80.0
PAD_FF = 30.0
PREAMP_INPUT_FF = 15.0
WIRE_FF = 4.0

# Share of the ideal step kept at the pulse peak, from the tt injection run. The input decays in about
# 30 ps with the pads floating, which is not much longer than the driver's edge.
EDGE_LOSS = 0.43

# Output edge target into the injection capacitor, its plate and wire, in s
EDGE_S = 15e-12
OUTPUT_LOAD_FF = 2.0

# Each NAND drives the output inverter at a fan-out of 3, and the data stages stay near the smallest device
FANOUT = 3
LOGIC_N_UM = 0.5
L_UM = 0.13

# The NOR's pull-down also discharges its stacked PMOS's drains, and the data inverter also drives that PMOS,
# so both are widened until the plates' edges line up within 5 ps at tt and ss_hot (the driver alone into 54 fF and 700 ohm).
NOR_PULL_DOWN_GAIN = 1.6
INVERTER_N_UNITS = 2.6


def node_ff():
    """Input node capacitance to ground, excluding the injection capacitor."""
    series = COUPLING_FF * PAD_FF / (COUPLING_FF + PAD_FF)
    return series + PREAMP_INPUT_FF + WIRE_FF


def injection_ff():
    """Injection capacitor for the per-side step, from the divider Cinj / (Cinj + Cnode)."""
    ratio = STEP_PER_SIDE_V / (VDDD_V * EDGE_LOSS)
    return ratio * node_ff() / (1 - ratio)


def devices(tables):
    nmos = tables["nmos"].at_gm_id(L_UM, 3)
    pmos = tables["pmos"].at_gm_id(L_UM, 3)
    p_ratio = nmos["id_per_um"] / pmos["id_per_um"]

    side = cmim_side_um(injection_ff() * 1e-15)
    capacitance = cmim_capacitance_f(side) * 1e15

    # Output inverter width for the edge: I = C * 0.8 * VDD / t at full gate drive
    load = (capacitance + OUTPUT_LOAD_FF) * 1e-15
    out_n = load * 0.8 * VDDD_V / (EDGE_S * nmos["id_per_um"])
    out_p = out_n * p_ratio

    # NAND gate on the true side and NOR gate on the inverted side, each with its series pair at twice the width
    nand_n = 2 * out_n / FANOUT
    nand_p = out_p / FANOUT
    nor_n = NOR_PULL_DOWN_GAIN * out_n / FANOUT
    nor_p = 2 * out_p / FANOUT
    logic_p = LOGIC_N_UM * p_ratio

    size = f"{capacitance:.2f} fF, smallest cap_cmim, for {4000 * STEP_PER_SIDE_V:.0f} mVp-p with the pads floating"
    edge = f"{EDGE_S * 1e12:.0f} ps edge into {capacitance + OUTPUT_LOAD_FF:.1f} fF"
    records = [
        Mos(CELL, "MNANDP1", "nmos", nand_n, L_UM, 1, f"stacked pair at twice the width, fan-out {FANOUT}"),
        Mos(CELL, "MNANDP2", "nmos", nand_n, L_UM, 1, f"stacked pair at twice the width, fan-out {FANOUT}"),
        Mos(CELL, "MPNANDP1", "pmos", nand_p, L_UM, 1, f"output inverter over fan-out {FANOUT}"),
        Mos(CELL, "MPNANDP2", "pmos", nand_p, L_UM, 1, f"output inverter over fan-out {FANOUT}"),
        Mos(CELL, "MNORN1", "nmos", nor_n, L_UM, 1, f"{NOR_PULL_DOWN_GAIN:g} times the unit, also discharges the stacked PMOS"),
        Mos(CELL, "MNORN2", "nmos", nor_n, L_UM, 1, f"{NOR_PULL_DOWN_GAIN:g} times the unit, also discharges the stacked PMOS"),
        Mos(CELL, "MPNORN1", "pmos", nor_p, L_UM, 1, f"stacked pair at twice the width, fan-out {FANOUT}"),
        Mos(CELL, "MPNORN2", "pmos", nor_p, L_UM, 1, f"stacked pair at twice the width, fan-out {FANOUT}"),
    ]
    for side_name in ("P", "N"):
        records += [
            Mos(CELL, f"MOUT{side_name}", "nmos", out_n, L_UM, 2, edge),
            Mos(CELL, f"MPOUT{side_name}", "pmos", out_p, L_UM, 2, "matched to the NMOS by current per um at gm/ID 3"),
            Passive(CELL, f"C{side_name}", "cap_cmim", side, side, f"{size}"),
        ]
    records += [
        Mos(CELL, "MINV", "nmos", INVERTER_N_UNITS * LOGIC_N_UM, L_UM, 1,
            f"{INVERTER_N_UNITS:g} times the unit, so the inverted path keeps up with the pass gate on a rising edge"),
        Mos(CELL, "MPINV", "pmos", logic_p, L_UM, 1, "data inverter, balanced edges"),
        Mos(CELL, "MPASS", "nmos", LOGIC_N_UM, L_UM, 1, "always-on pass gate, matches the inverter's delay"),
        Mos(CELL, "MPPASS", "pmos", logic_p, L_UM, 1, "always-on pass gate, matches the inverter's delay"),
        Mos(CELL, "MENINV", "nmos", LOGIC_N_UM, L_UM, 1, "enable inverter, static while the test runs"),
        Mos(CELL, "MPENINV", "pmos", logic_p, L_UM, 1, "enable inverter, static while the test runs"),
    ]
    return records
