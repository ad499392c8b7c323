"""Weighted summer"""
from .filters import lowpass, pole_tau


def summer(hyst_out, lin_out, step, weight_hyst, weight_lin, bandwidth_hz):
    """Both paths weighted into shared loads, with the loads' pole."""
    return lowpass(weight_hyst * hyst_out + weight_lin * lin_out, step, pole_tau(bandwidth_hz))
