import numpy as np
import pytest

from lieedgetx.prbs import prbs7, prbs31
from tb.prbs import locate, pack


def test_prbs31_first_words():
    # all-ones seed: 28 zeros, then b[n] = b[n-31] ^ b[n-28] sets bits 28 to 30, then 56 to 61
    words = pack(prbs31(64), 32)
    assert words == [0x70000000, 0x3F000000]


def test_prbs31_recurrence():
    bits = prbs31(3000)
    assert bits.any()
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert not np.array_equal(bits[31:], bits[:-31] ^ bits[4:-27])


def test_prbs31_seed_checked():
    for seed in (0, 1 << 31, -1):
        with pytest.raises(ValueError):
            prbs31(10, seed)


def test_garbled_seed_not_located():
    reference = pack(prbs31(32 * 200), 32)
    garbled = pack(prbs31(32 * 40, seed=0x7FFFFFFE), 32)[20:30]
    assert locate(garbled, reference) is None
    assert locate(reference[50:60], reference) == 50


def test_pack_sends_bit_zero_first():
    assert pack([1] + [0] * 7, 8) == [0x01]
    assert pack([0] * 7 + [1], 8) == [0x80]
    assert pack([1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1], 8) == [0x03, 0x01]
    with pytest.raises(ValueError):
        pack([1, 0, 1], 8)


def test_prbs7_first_word():
    # six zeros, then ones at bits 6, 12, 13, 18 and 20 of the first word
    bits = prbs7(32 * 4)
    words = pack(bits, 32)
    assert words[:2] == [0x4F143040, 0x70BE5734]


def test_locate_needs_words():
    with pytest.raises(ValueError):
        locate([], [1, 2, 3])
    assert locate([3, 4], [1, 2, 3, 4]) == 2
    assert locate([4, 3], [1, 2, 3, 4]) is None
