"""AC coupling onto both paths"""
from .filters import highpass


def path_coupling(signal, step, divider, tau):
    """Series capacitor against the paths' input capacitance (divider), biased through a resistor (tau)."""
    return divider * highpass(signal, step, tau)
