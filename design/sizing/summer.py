"""Summer sizing"""
from .devices import Passive
from .hyst import LOAD_DROP_V, pair, tail
from .kit import rppd_length_um

TARGETS = {
    "hyst_current": 1.5e-3,
    "hyst_gm_id": 6.0,
    "lin_current": 0.75e-3,
    "lin_gm_id": 10.0,
    "resistor_width_um": 4.0,
}


def devices(tables):
    nmos = tables["nmos"]
    hyst_current = TARGETS["hyst_current"]
    lin_current = TARGETS["lin_current"]
    weight = lin_current / hyst_current
    load = LOAD_DROP_V / ((hyst_current + lin_current) / 2)
    width = TARGETS["resistor_width_um"]

    devices = []
    devices += pair("summer", ["M1", "M2"], hyst_current, TARGETS["hyst_gm_id"], nmos,
                    f"hyst pair, gm/ID {TARGETS['hyst_gm_id']:g}, half width to lighten hyst's outputs, still switched by the latch swing")
    devices += pair("summer", ["M3", "M4"], lin_current, TARGETS["lin_gm_id"], nmos,
                    f"lin pair, gm/ID {TARGETS['lin_gm_id']:g}, weight {weight:.2f} of the hyst pair")
    devices.append(tail("summer", "M5", hyst_current, tables, f"hyst pair tail, {hyst_current * 1e3:.2f} mA"))
    devices.append(tail("summer", "M6", lin_current, tables, f"lin pair tail, {lin_current * 1e3:.2f} mA"))
    for name in ["R1", "R2"]:
        devices.append(Passive("summer", name, "rppd", width, rppd_length_um(load, width),
                               f"shared load, 0.2 V drop at {load:.0f} ohm"))
    return devices
