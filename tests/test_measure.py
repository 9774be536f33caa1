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


def pad(bits, mismatch=0.0, rise=0.0, fall=0.0, delay=5 * UI + 13e-12, edge=14e-12, tau=8e-12, step=0.25e-12):
    """NRZ whose odd boundaries come mismatch / 2 late, rising edges rise late and falling ones fall
    late, through a first-order low-pass for some intersymbol interference."""
    time = np.arange(0, (len(bits) + 8) * UI + delay, step)
    wave = np.full(time.size, -0.1)
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        boundary = delay + n * UI + (mismatch / 2 if n % 2 else 0.0) + (rise if bits[n] else fall)
        wave += (0.2 if bits[n] else -0.2) * np.clip((time - boundary) / edge + 0.5, 0, 1)
    decay = np.exp(-step / tau)
    filtered = np.empty_like(wave)
    state = wave[0]
    for index, value in enumerate(wave):
        state = decay * state + (1 - decay) * value
        filtered[index] = state
    return time, filtered


BITS = prbs7(300)


@pytest.mark.parametrize("mismatch", [2e-12, -3e-12])
def test_ui_mismatch_of_a_known_skew(mismatch):
    time, wave = pad(BITS, mismatch)
    result = measure.ui_mismatch(time, wave, BITS, UI, 17)
    assert result["mismatch"] == pytest.approx(mismatch, abs=0.1e-12)
    assert result["crossings"] == 128 and result["bits_read"] == 255


def test_ui_mismatch_follows_the_parity_of_the_bits_sent():
    time, wave = pad(BITS, 2e-12)
    shifted = np.concatenate([[0], BITS]).astype(np.int8)
    assert measure.ui_mismatch(time, wave, shifted, UI, 18)["mismatch"] == pytest.approx(-2e-12, abs=0.1e-12)


@pytest.mark.parametrize("rise, fall", [(-4e-12, 0.0), (0.0, 4e-12), (-2e-12, 2e-12)])
def test_pulse_width_distortion_is_not_ui_mismatch(rise, fall):
    time, wave = pad(BITS, 0.0, rise, fall)
    result = measure.ui_mismatch(time, wave, BITS, UI, 17)
    assert result["mismatch"] == pytest.approx(0, abs=0.1e-12)
    assert result["pulse_width"] == pytest.approx(4e-12, abs=0.1e-12)
    assert measure.ui_mismatch(time, -wave, 1 - BITS, UI, 17)["pulse_width"] == pytest.approx(-4e-12, abs=0.1e-12)
    time, wave = pad(BITS, 2e-12, rise, fall)
    assert measure.ui_mismatch(time, wave, BITS, UI, 17)["mismatch"] == pytest.approx(2e-12, abs=0.1e-12)


def test_ui_mismatch_refuses_other_bits():
    time, wave = pad(BITS)
    sent = BITS.copy()
    sent[100] ^= 1
    with pytest.raises(ValueError, match="do not match"):
        measure.ui_mismatch(time, wave, sent, UI, 17)
    with pytest.raises(ValueError, match="do not match"):
        measure.ui_mismatch(time, -wave, BITS, UI, 17)


def test_ui_mismatch_needs_two_whole_periods():
    time, wave = pad(BITS)
    with pytest.raises(ValueError, match="double periods"):
        measure.ui_mismatch(time, wave, BITS, UI, 17, count=127)
    cut = time < 200 * UI
    with pytest.raises(ValueError, match="fewer"):
        measure.ui_mismatch(time[cut], wave[cut], BITS, UI, 17)
    with pytest.raises(ValueError, match="not all among"):
        measure.ui_mismatch(time, wave, BITS[:260], UI, 17)


def test_ui_mismatch_refuses_a_flat_garbled_or_glitched_wave():
    time, wave = pad(BITS)
    with pytest.raises(ValueError, match="too few"):
        measure.ui_mismatch(time, np.full(time.size, 0.1), BITS, UI, 17)
    garbled = wave.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.ui_mismatch(time, garbled, BITS, UI, 17)
    # a dip through zero inside a run of ones
    run = 17 + int(np.nonzero((BITS[17:-1] == 1) & (BITS[18:] == 1))[0][0])
    centre = 5 * UI + 13e-12 + (run + 1) * UI
    glitched = wave - 0.3 * np.exp(-(((time - centre) / 3e-12) ** 2))
    with pytest.raises(ValueError, match="equal bits"):
        measure.ui_mismatch(time, glitched, BITS, UI, 17)


@pytest.mark.parametrize("values", [[1.2e-12, -2.5e-12], [-2.5e-12, 1.2e-12]])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert measure.worst(values) == -2.5e-12
    assert measure.worst([-value for value in values]) == 2.5e-12


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


# one period: the stream's first 150 bits, so that the period read matches the pad at one latency
ONE = BITS[:150]


@pytest.mark.parametrize("mismatch", [2e-12, -3e-12])
@pytest.mark.parametrize("rise, fall", [(1e-12, 0.0), (0.0, 1e-12)])
def test_fit_over_one_period_reads_a_known_skew_and_pulse_width(mismatch, rise, fall):
    time, wave = pad(ONE, mismatch, rise, fall)
    result = measure.ui_mismatch_fit(time, wave, ONE, UI, 17)
    assert result["mismatch"] == pytest.approx(mismatch, abs=0.01e-12)
    assert result["pulse_width"] == pytest.approx(fall - rise, abs=0.01e-12)
    assert result["crossings"] == 64 and result["bits_read"] == 128


def test_fit_over_one_period_of_a_longer_stream_reads_it_at_its_one_latency():
    # two periods and more sent: the period read matches the pad at one latency when every bit sent is matched
    time, wave = pad(BITS, 2e-12)
    result = measure.ui_mismatch_fit(time, wave, BITS, UI, 17)
    assert result["mismatch"] == pytest.approx(2e-12, abs=0.01e-12) and result["crossings"] == 64
    # read from the second period on, the bits sent also match the pad one period earlier
    with pytest.raises(ValueError, match="more than one latency"):
        measure.ui_mismatch_fit(time, wave, BITS, UI, 17 + 127)


def test_fit_over_one_period_follows_the_parity_of_the_bits_sent():
    time, wave = pad(ONE, 2e-12)
    shifted = np.concatenate([[0], ONE]).astype(np.int8)
    assert measure.ui_mismatch_fit(time, wave, shifted, UI, 18)["mismatch"] == pytest.approx(-2e-12, abs=0.01e-12)


@pytest.mark.parametrize("mismatch", [0.0, 2e-12, -3e-12])
def test_fit_over_one_period_agrees_with_two_periods_where_plain_means_do_not(mismatch):
    # a slow pad: 25 ps of low-pass leaves intersymbol interference that one period's means take for mismatch
    time, wave = pad(ONE, mismatch, 1e-12, 0.0, tau=25e-12)
    fitted = measure.ui_mismatch_fit(time, wave, ONE, UI, 17)["mismatch"]
    offsets, _, _ = measure._boundary_offsets(time, wave, ONE, UI, 17, 127, 0.0)
    plain = 2 * (np.mean(offsets[1]) - np.mean(offsets[0]))
    time, wave = pad(BITS, mismatch, 1e-12, 0.0, tau=25e-12)
    both = measure.ui_mismatch(time, wave, BITS, UI, 17)["mismatch"]
    assert fitted == pytest.approx(both, abs=0.1e-12)
    assert abs(plain - both) > 0.5e-12


def test_fit_refuses_other_bits_a_short_history_and_a_flat_wave():
    time, wave = pad(ONE)
    sent = ONE.copy()
    sent[100] ^= 1
    with pytest.raises(ValueError, match="do not match"):
        measure.ui_mismatch_fit(time, wave, sent, UI, 17)
    with pytest.raises(ValueError, match="history"):
        measure.ui_mismatch_fit(time, wave, ONE[:144], UI, 17)
    with pytest.raises(ValueError, match="history"):
        measure.ui_mismatch_fit(time, wave, ONE, UI, 3)
    with pytest.raises(ValueError):
        measure.ui_mismatch_fit(time, np.full(time.size, 0.1), ONE, UI, 17)
    with pytest.raises(ValueError, match="no boundaries"):
        measure.ui_mismatch_fit(time, wave, ONE, UI, 17, count=0)
