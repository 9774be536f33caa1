import numpy as np
import pytest

from lieedgetx import measure
from lieedgetx.prbs import prbs7

UI = 62.5e-12


def nrz(bits, amplitude=0.1, edge=10e-12, skew=0.0, delay=0.0, step=0.25e-12, tail=4):
    """Differential NRZ with linear edges; boundary n moves by +skew when n is even, -skew when odd."""
    time = np.arange(0, (len(bits) + tail) * UI, step)
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    wave = np.full(time.size, levels[0], dtype=float)
    for n in range(1, len(bits)):
        if levels[n] == levels[n - 1]:
            continue
        boundary = delay + n * UI + (skew if n % 2 == 0 else -skew)
        ramp = np.clip((time - boundary) / edge + 0.5, 0, 1)
        wave += (levels[n] - levels[n - 1]) * ramp
    return time, wave


def test_crossings_rising_and_falling_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    wave = np.cos(2 * np.pi * 4e9 * time)
    rise = measure.crossings(time, wave, edge="rise")
    fall = measure.crossings(time, wave, edge="fall")
    assert np.allclose(rise[:3], [187.5e-12, 437.5e-12, 687.5e-12], atol=0.05e-12)
    assert np.allclose(fall[:3], [62.5e-12, 312.5e-12, 562.5e-12], atol=0.05e-12)
    assert measure.crossings(time, wave + 0.5, level=0.5).size == 8


def test_crossings_refuse_garbled_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 1])
    with pytest.raises(ValueError):
        measure.crossings([], [])
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], edge="up")


@pytest.mark.parametrize("flags, expected", [
    ([1, 1, 0, 1, 1, 1, 0], (3, 3)),
    ([1, 1, 1, 0, 1, 1, 0], (0, 3)),
    ([0, 1, 1, 1, 0, 1, 1], (1, 3)),
    ([0, 0, 0], (None, 0)),
])
def test_longest_run_in_both_orders(flags, expected):
    assert measure.longest_run(flags) == expected


def test_alignment_finds_a_known_delay():
    bits = prbs7(254)
    time, wave = nrz(bits, delay=7 * UI + 20e-12, tail=12)
    delay = measure.align(time, wave, bits, UI)
    assert abs(delay - (7.5 * UI + 20e-12)) < UI / 4


def test_eye_of_a_clean_nrz_with_known_skew():
    bits = prbs7(254)
    time, wave = nrz(bits, amplitude=0.05, skew=5e-12, delay=3 * UI)
    result = measure.eye(time, wave, bits, UI, np.arange(127, 254))
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == 127
    assert result["eye_height"] == pytest.approx(0.1, rel=0.02)
    # crossings at each boundary +-5 ps leave 52.5 ps open
    assert result["eye_width_ui"] == pytest.approx(52.5 / 62.5, abs=0.02)


@pytest.mark.parametrize("where", [130, 250])
def test_eye_height_takes_the_lowest_one_wherever_it_is(where):
    bits = prbs7(254)
    time, wave = nrz(bits, amplitude=0.05)
    one = where + int(np.argmax(bits[where:] == 1))
    centre = one * UI + UI / 2
    wave = wave - 0.03 * np.exp(-(((time - centre) / 5e-12) ** 2))
    result = measure.eye(time, wave, bits, UI, np.arange(127, 254))
    assert result["eye_height"] == pytest.approx(0.07, abs=0.004)


def test_inverted_lane_does_not_pass():
    bits = prbs7(254)
    time, wave = nrz(bits)
    with pytest.raises(ValueError):
        measure.eye(time, -wave, bits, UI, np.arange(127, 254))


def test_a_wrong_bit_is_counted():
    bits = prbs7(254)
    time, wave = nrz(bits)
    sent = bits.copy()
    sent[200] ^= 1
    result = measure.eye(time, wave, sent, UI, np.arange(127, 254))
    assert result["bit_errors"] == 1
    # the flipped bit sits on the level of its true class, so the eye closes to exactly zero
    assert result["eye_height"] == pytest.approx(0, abs=1e-9)
    assert result["eye_width_ui"] == 0


def test_bits_beyond_the_waveform_count_as_errors():
    bits = prbs7(254)
    time, wave = nrz(bits, tail=0)
    cut = time < 250 * UI
    result = measure.eye(time[cut], wave[cut], bits, UI, np.arange(127, 254))
    assert result["bits_checked"] < 127
    assert result["bit_errors"] >= 127 - result["bits_checked"]


def test_energy_of_a_known_load():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.full(time.size, 0.7)
    current = np.full(time.size, -10e-3)
    assert measure.delivered_energy(time, volts, current, 2e-9, 6e-9) == pytest.approx(28e-12, rel=1e-9)
    assert measure.delivered_energy(time, volts, -current, 2e-9, 6e-9) == pytest.approx(-28e-12, rel=1e-9)


def test_energy_follows_a_ramp_between_samples():
    time = np.array([0, 1e-9, 2e-9])
    volts = np.ones(3)
    current = -np.array([0.0, 1e-3, 2e-3])
    assert measure.delivered_energy(time, volts, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-12, rel=1e-9)


def test_energy_refuses_a_window_outside_or_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.delivered_energy(time, np.ones(11), np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.delivered_energy(time, np.ones(11), np.full(11, np.nan), 0.1e-9, 0.5e-9)
