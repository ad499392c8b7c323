"""Linear path sizing"""
from .hyst import latch_stage

TARGETS = {
    "input_current": 0.6e-3,
    "input_gm_id": 9.0,
    "feedback_current": 0.15e-3,
    "feedback_gm_id": 12.0,
    "output_current": 1.2e-3,
    "output_gm_id": 7.0,
    "latch_drop_v": 0.2,
    "output_drop_v": 0.3,
    "tap_fraction": 0.15,
    "resistor_width_um": 4.0,
    "tap_width_um": 10.0,
}


def devices(tables):
    return latch_stage("lin", TARGETS, tables)
