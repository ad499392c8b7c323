"""PRBS7 pattern"""

ORDER = 7
LEAD_BITS = 16
CHECKED_BITS = 127
SETTLE_NS = 1.0


def prbs7(count, seed=(1, 1, 1, 1, 1, 1, 1)):
    """Bits of x^7 + x^6 + 1, so each bit is the XOR of the bits 6 and 7 places before it."""
    bits = list(seed)
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def is_prbs7(bits):
    """True when every bit after the first seven follows the recurrence and the seed is not all zero."""
    if len(bits) < 2 * ORDER or not any(bits[:ORDER]):
        return False
    return all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(ORDER, len(bits)))


def longest_run(bits, value):
    longest = current = 0
    for bit in bits:
        current = current + 1 if bit == value else 0
        longest = max(longest, current)
    return longest
