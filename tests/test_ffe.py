import numpy as np
import pytest

from lieedgetx import ffe


def cursors(*values, before=2, after=10):
    samples = np.zeros(before + after + 1)
    samples[: len(values)] = values
    return samples


def test_no_isi_needs_no_taps():
    samples = cursors(0, 0, 10.0)
    height, pre, post = ffe.best_codes(samples)
    assert (pre, post) == (0, 0)
    # 8 mA steered through 10 ohm of cursor gives +-40 mV, 80 mVppd
    assert height == pytest.approx(0.08, rel=1e-9)


def test_a_post_cursor_tail_takes_the_post_tap_alone():
    height, pre, post = ffe.best_codes(cursors(0, 0, 10.0, 5, 3, 2, 1, 0.5, 0.2, 0.1))
    assert pre == 0
    assert post > 20
    assert height > ffe.eye_height(cursors(0, 0, 10.0, 5, 3, 2, 1, 0.5, 0.2, 0.1), 0, 0)


def test_a_pre_cursor_takes_the_pre_tap_alone():
    height, pre, post = ffe.best_codes(cursors(3.0, 6.0, 10.0))
    assert post == 0
    assert pre > 5


def test_eye_height_by_hand():
    # main 7 mA, post 1 mA on cursors 10 and 2: taps 35, 2 and -1 mV
    assert ffe.eye_height(cursors(0, 0, 10.0, 2.0), 0, 20) == pytest.approx(2 * (0.035 - 0.003))
    # pre 0.75 mA, main 7.25 mA on cursors 2 and 10: taps -0.75, 3.5 and 36.25 mV
    assert ffe.eye_height(cursors(0, 2.0, 10.0), 10, 0) == pytest.approx(2 * (0.03625 - 0.0035 - 0.00075))


def test_the_limit_of_pre_plus_post_holds():
    height, pre, post = ffe.best_codes(cursors(0, 5.0, 10.0, 5.0, 3.0))
    assert ffe.codes_allowed(pre, post)
    assert not ffe.codes_allowed(15, 48)
    assert ffe.codes_allowed(12, 52)


def test_equalised_signs():
    taps = ffe.equalised(cursors(0, 0, 10.0, 2.0), 0, 20)
    # post current 1 mA: main 7 mA, the post cursor 7 mA * 2 - 1 mA * 10 over 2
    assert taps[2] == pytest.approx((7e-3 * 10 - 1e-3 * 0) / 2)
    assert taps[3] == pytest.approx((7e-3 * 2 - 1e-3 * 10) / 2)
    assert taps[1] == pytest.approx(0)
