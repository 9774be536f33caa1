"""Pseudo-random bit sequences."""

import numpy as np


def fibonacci(count, degree, tap, seed):
    """Bits of x^degree + x^tap + 1 in the order sent, from a Fibonacci register."""
    if not 0 < seed < 1 << degree:
        raise ValueError(f"a PRBS{degree} seed is {degree} bits and not zero")
    state, mask = seed, (1 << degree) - 1
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (degree - 1)) ^ (state >> (tap - 1))) & 1
        bits[index] = new
        state = ((state << 1) | new) & mask
    return bits


def prbs7(count, seed=0x7F):
    return fibonacci(count, 7, 6, seed)


def prbs31(count, seed=0x7FFFFFFF):
    return fibonacci(count, 31, 28, seed)
