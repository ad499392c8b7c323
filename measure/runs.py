"""Run-length pattern"""
from .prbs import LEAD_BITS, prbs7

# Longest runs first, so the latch holds its longest run before it has settled into the pattern
RUN_LENGTHS = (15, 14, 13, 12, 11, 9, 7, 5, 3)
STRETCH_PAIRS = 3


def run_length_pattern():
    """PRBS7 lead-in, then for each length a run of ones and one of zeros, each followed by single bits and a 1010 stretch."""
    bits = prbs7(LEAD_BITS)
    for length in RUN_LENGTHS:
        for level in (1, 0):
            bits += [level] * length
            bits += [1 - level, level]
            bits += [1 - level, level] * STRETCH_PAIRS
    return bits
