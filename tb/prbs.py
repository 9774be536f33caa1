"""PRBS31 reference and word packing for the logic bench."""

import numpy as np


def prbs31(count, seed=0x7FFFFFFF):
    """Bits of x^31 + x^28 + 1 in the order sent, from a Fibonacci register."""
    if not 0 < seed < 1 << 31:
        raise ValueError("a PRBS31 seed is 31 bits and not zero")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 30) ^ (state >> 27)) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7FFFFFFF
    return bits


def pack(bits, width):
    """Whole words of width bits, the first bit sent in bit 0."""
    bits = np.asarray(bits)
    count = len(bits) // width
    if count == 0:
        raise ValueError(f"fewer than {width} bits to pack")
    weights = 1 << np.arange(width, dtype=np.uint64)
    words = bits[:count * width].reshape(count, width).astype(np.uint64) @ weights
    return [int(word) for word in words]


def locate(words, reference):
    """Index in reference where words start, or None."""
    if not words:
        raise ValueError("no words to locate")
    length = len(words)
    for index in range(len(reference) - length + 1):
        if reference[index] == words[0] and reference[index:index + length] == words:
            return index
    return None
