"""Word packing and search of the logic bench's PRBS references."""

import numpy as np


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
