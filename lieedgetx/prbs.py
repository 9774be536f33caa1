"""Pseudo-random bit sequences."""

import numpy as np


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 in the order sent, from a Fibonacci register."""
    if not 0 < seed < 0x80:
        raise ValueError("a PRBS7 seed is 7 bits and not zero")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7F
    return bits
