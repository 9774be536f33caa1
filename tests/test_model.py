import json
import math

import numpy as np
import pytest
from scipy.special import ndtri

from lieedgetx import measure
from lieedgetx.model import Link, ModelError, Parameters, far_end_wave, statistical_eye
from lieedgetx.model.eye import isi_pdf
from lieedgetx.model.link import POST_CURSORS
from lieedgetx.model.response import responses
from lieedgetx.prbs import prbs7

UI = 62.5e-12
SAMPLE = 1e-12
LENGTH = 8500
DELAY = 100


def exponential(ratio, resistance=10.0):
    """Far-end step whose bit cursors fall by ratio each UI."""
    time = np.arange(LENGTH) * SAMPLE
    age = np.maximum(time - DELAY * SAMPLE, 0)
    return resistance * (1 - ratio ** (age / UI)) * (time >= DELAY * SAMPLE)


def ramp(rise=20e-12, resistance=10.0, post=0.0):
    """Far-end step that ramps linearly over rise, with a share post of it arriving one UI late.

    A bit's pulse then holds its main cursor (1 - post) and its first post-cursor (post) flat for
    the UI less rise, and has no other ISI.
    """
    time = np.arange(LENGTH) * SAMPLE
    def edge(delay):
        return np.clip((time - DELAY * SAMPLE - delay) / rise, 0, 1)
    return resistance * ((1 - post) * edge(0.0) + post * edge(UI))


def synthetic(far, fall_delay=0, noise=0.0, trims=None):
    """Parameters with ideal pad steps one sample after the edge, binary code currents summing to 8 mA."""
    rise = [0.0] + [1.0] * 599
    fall = [0.0] * (1 + fall_delay) + [1.0] * (599 - fall_delay)
    steps = {tap: {"rise": rise, "fall": fall} for tap in ("pre", "main", "post")}
    pre_bits = [75e-6 * 2 ** bit for bit in range(4)]
    post_bits = [50e-6 * 2 ** bit for bit in range(6)]
    return Parameters(
        corner="tt", vdd=0.7, source="test", generated_by="tests/test_model.py", sample_period=SAMPLE,
        pad_steps=steps, far_end_step=[float(value) for value in far], pad_resistance=25.0,
        pre_bit_currents=pre_bits, post_bit_currents=post_bits, main_zero_current=8e-3,
        main_pre_bit_currents=pre_bits, main_post_bit_currents=post_bits,
        trim_mismatch_ps=trims if trims is not None else [0.5 * (code - 32) for code in range(128)],
        pad_mismatch_ps=0.0, detector_gain=1.0, detector_tau_fast=2e-9, detector_tau_slow=4e-9,
        detector_settle_cycles=80, comparator_codes=[0, 16, 32, 48, 63],
        comparator_trip_volts=[2.5e-3 * (code - 32) for code in (0, 16, 32, 48, 63)],
        noise_rms_volts=noise, noise_band=[10e6, 16e9], output_resistance=50.0, output_capacitance=50e-15,
        common_mode=0.49, cpu_seconds=0.0)


def byte(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def test_an_isolated_one_gives_its_cursors():
    params = synthetic(ramp(post=0.25))
    bits = np.zeros(40, dtype=np.int8)
    bits[20] = 1
    time, wave = far_end_wave(params, bits, 0, 0, 32)
    # the flat top runs from the end of the rising ramp to the start of the falling one, and the
    # step starts a sample after the edge
    peak = responses(params).peak
    assert peak == pytest.approx((DELAY + 1) * SAMPLE + (20e-12 + UI) / 2, abs=SAMPLE)
    samples = np.interp(20 * UI + peak + np.arange(-1, 4) * UI, time, wave)
    # 8 mA on 10 ohm: the line rests at -80 mV, the one's cursors are 160 mV times 0.75 and 0.25
    assert samples == pytest.approx([-0.080, 0.040, -0.040, -0.080, -0.080], abs=1e-6)


def test_post_tap_cancels_the_first_post_cursor():
    params = synthetic(ramp(post=0.25))
    bits = np.zeros(40, dtype=np.int8)
    bits[20] = 1
    # post 40 takes 2 mA of the 8 mA, one third of the main's 6 mA
    time, wave = far_end_wave(params, bits, 0, 40, 32)
    peak = responses(params).peak
    samples = np.interp(20 * UI + peak + np.arange(-1, 4) * UI, time, wave)
    level = -0.040
    assert samples == pytest.approx([level, level + 2 * 6e-3 * 7.5 - 2 * 2e-3 * 0,
                                     level + 2 * 6e-3 * 2.5 - 2 * 2e-3 * 7.5, level - 2 * 2e-3 * 2.5, level], abs=1e-6)
    assert samples[2] == pytest.approx(level, abs=1e-6)


@pytest.mark.parametrize("first", [0, 1])
def test_a_wave_starts_from_rest_at_zeros(first):
    params = synthetic(ramp(post=0.25))
    bits = np.concatenate([[first], prbs7(60)])
    time, wave = far_end_wave(params, bits, 7, 45, 32)
    later_time, later = far_end_wave(params, np.concatenate([np.zeros(10, dtype=np.int8), bits]), 7, 45, 32)
    assert np.interp(time, later_time - 10 * UI, later) == pytest.approx(wave, abs=1e-9)


def test_falling_steps_later_than_rising_ones_delay_only_falling_crossings():
    symmetric = synthetic(ramp())
    skewed = synthetic(ramp(), fall_delay=6)
    bits = np.tile([1, 1, 0, 0], 20)
    crossings = {}
    for name, params in (("symmetric", symmetric), ("skewed", skewed)):
        time, wave = far_end_wave(params, bits, 0, 0, 32)
        crossings[name] = (measure.crossings(time, wave, 0, "rise"), measure.crossings(time, wave, 0, "fall"))
    rise_shift = crossings["skewed"][0][5:15] - crossings["symmetric"][0][5:15]
    fall_shift = crossings["skewed"][1][5:15] - crossings["symmetric"][1][5:15]
    assert rise_shift == pytest.approx(0, abs=0.05e-12)
    assert fall_shift == pytest.approx(6e-12, abs=0.05e-12)


@pytest.mark.parametrize("trim, shift", [(40, 2e-12), (24, -2e-12)])
def test_trim_moves_odd_edges_by_half_the_mismatch(trim, shift):
    params = synthetic(ramp())
    bits = np.tile([1, 0], 40)
    base = far_end_wave(params, bits, 0, 0, 32)
    moved = far_end_wave(params, bits, 0, 0, trim)
    # 1010: falling edges start the odd bits, rising edges the even ones
    rise = measure.crossings(*moved, 0, "rise")[5:30] - measure.crossings(*base, 0, "rise")[5:30]
    fall = measure.crossings(*moved, 0, "fall")[5:30] - measure.crossings(*base, 0, "fall")[5:30]
    assert rise == pytest.approx(0, abs=0.05e-12)
    assert fall == pytest.approx(shift, abs=0.05e-12)


def test_statistical_eye_of_a_known_pulse_is_its_peak_distortion():
    params = synthetic(ramp(post=0.25))
    estimate = statistical_eye(params, 0, 0, 32, jitter_rms=0.0, noise_rms=0.0)
    # cursors 7.5 and 2.5 ohm: 8 mA times 5 ohm on each side
    assert estimate["eye_height"] == pytest.approx(0.080, abs=0.1e-3)
    assert estimate["ber_log10"] == -40.0


def echoed(main=7.5, echo=0.0, lag=0):
    """Far-end step of a main cursor and one echo (ohm), the echo lag UI after the main or before it if lag is negative."""
    time = np.arange(LENGTH) * SAMPLE
    def edge(delay):
        return np.clip((time - (DELAY + max(-lag, 0)) * SAMPLE - delay) / 20e-12, 0, 1)
    return main * edge(0.0) + echo * edge(lag * UI)


def test_statistical_eye_without_echo_is_twice_the_main_cursor():
    estimate = statistical_eye(synthetic(echoed()), 0, 0, 32, jitter_rms=0.0, noise_rms=0.0)
    # 8 mA on 7.5 ohm puts each sample 60 mV from 0 V
    assert estimate["eye_height"] == pytest.approx(0.120, abs=0.1e-3)
    # with neither noise nor jitter only the crossing itself closes
    assert estimate["eye_width_ui"] == 1.0


@pytest.mark.parametrize("lag", [2, 3, 7, 20, 100, -1, -2, -3])
@pytest.mark.parametrize("echo", [2.5, -1.0])
def test_statistical_eye_loses_twice_an_echo(lag, echo):
    estimate = statistical_eye(synthetic(echoed(echo=echo, lag=lag)), 0, 0, 32, jitter_rms=0.0, noise_rms=0.0)
    # an echo of 8 mA x |echo| adds to or takes from every sample, so the ones' lowest level and the
    # zeros' highest each move that far in: the eye of 120 mVppd loses twice it, whichever bit the echo
    # comes from (positive lags are earlier bits, negative lags later ones)
    assert estimate["eye_height"] == pytest.approx(0.120 - 2 * 8e-3 * abs(echo), abs=0.1e-3)


def test_statistical_eye_of_a_long_tail_counts_only_its_likely_sums():
    # 0.25^k cursors: at 1e-12 every sign pattern of the cursors above 20 nV is likely enough
    params = synthetic(exponential(0.25))
    estimate = statistical_eye(params, 0, 0, 32, jitter_rms=0.0, noise_rms=0.0)
    model = responses(params)
    phase = model.peak + estimate["centre_ui"] * UI
    pulse = model.pulse("main", phase + np.arange(0, 160) * UI, 0.0, UI)
    assert estimate["eye_height"] == pytest.approx(2 * 8e-3 * (pulse[0] - np.abs(pulse[1:]).sum()), abs=0.1e-3)


def test_statistical_eye_height_and_width_with_noise_and_jitter():
    params = synthetic(ramp())
    estimate = statistical_eye(params, 0, 0, 32, jitter_rms=0.3e-12, noise_rms=1e-3)
    margin = -ndtri(2e-12)
    assert estimate["eye_height"] == pytest.approx(2 * (0.080 - margin * 1e-3), abs=0.3e-3)
    # 8 mV/ps at the crossing: open once 8 mV/ps t exceeds margin sqrt(1 + (8 x 0.3)^2) mV on each side
    closed = 2 * margin * math.hypot(1.0, 8 * 0.3) / 8 * 1e-12
    assert estimate["eye_width_ui"] == pytest.approx(1 - closed / UI, abs=0.01)
    assert -40 <= estimate["ber_log10"] < -12


@pytest.mark.parametrize("trim", [40, 24])
def test_even_odd_mismatch_of_either_sign_narrows_the_eye_alike(trim):
    params = synthetic(ramp())
    estimate = statistical_eye(params, 0, 0, trim, jitter_rms=0.0, noise_rms=0.0)
    # 4 ps of mismatch moves the odd edges by 2 ps
    assert estimate["eye_width_ui"] == pytest.approx(1 - 2e-12 / UI, abs=0.01)


def test_statistical_eye_refuses_a_bad_target():
    with pytest.raises(ModelError):
        statistical_eye(synthetic(ramp()), 0, 0, 32, target=0.0)


@pytest.mark.parametrize("lag", [7, 100, -2])
def test_far_end_wave_places_an_echo_lag_bits_after_its_bit(lag):
    params = synthetic(echoed(echo=2.5, lag=lag))
    bits = np.zeros(160, dtype=np.int8)
    bits[40] = 1
    time, wave = far_end_wave(params, bits, 0, 0, 32)
    peak = responses(params).peak
    samples = np.interp((40 + np.array([0, lag, 50])) * UI + peak, time, wave)
    # zeros rest at -80 mV, and the one lifts its main cursor by 2 x 60 mV and its echo by 2 x 20 mV
    assert samples == pytest.approx([0.040, -0.040, -0.080], abs=1e-6)


@pytest.mark.parametrize("lag", [7, 20, 100, -2])
def test_link_weighs_the_bit_lag_ui_earlier_with_the_echo(lag):
    link = Link(synthetic(echoed(echo=2.5, lag=lag)))
    link.step(0, 0, 0, 32, 32, False, False, False, True)
    # the judged byte's bit 3 sits POST_CURSORS + 3 into the history, oldest bit first
    judged = POST_CURSORS + 3
    expected = np.zeros(link.matrix.shape[1])
    expected[judged] = 0.060
    expected[judged - lag] = 0.020
    assert link.matrix[3] == pytest.approx(expected, abs=1e-6)


def test_isi_pdf_of_two_cursors_holds_their_four_sums():
    grid, pdf = isi_pdf(np.array([1e-3, -0.4e-3]))
    assert grid[pdf > 0] == pytest.approx([-1.4e-3, -0.6e-3, 0.6e-3, 1.4e-3], abs=1e-12)
    assert pdf[pdf > 0] == pytest.approx([0.25] * 4, abs=1e-12)


@pytest.mark.parametrize("outer", [np.full(40, 1e-6), np.concatenate([[4e-3, -1.3e-3, 0.31e-3], np.full(30, -2e-6)])])
def test_isi_pdf_keeps_the_spread_of_cursors_under_a_bin(outer):
    grid, pdf = isi_pdf(outer)
    # on a bare 20 uV grid forty 1 uV cursors would show twenty times their variance and reach 800 uV
    assert pdf.sum() == pytest.approx(1.0, abs=1e-12)
    assert grid @ pdf == pytest.approx(0.0, abs=1e-12)
    assert (grid ** 2) @ pdf == pytest.approx((outer ** 2).sum(), rel=0.01)
    # sharing may carry the extreme sum one 20 uV bin further
    assert np.abs(grid).max() <= np.abs(outer).sum() + 20e-6


def run_training(params, steps=40000):
    link = Link(params, seed=3)
    bits = prbs7(127 * 8)
    pre, post = 0, 0
    for index in range(steps):
        word = byte(bits[(8 * index + np.arange(8)) % bits.size])
        result = link.step(word, pre, post, 32, 32, False, False, False, True)
        if result.request_valid:
            new_pre = min(15, max(0, pre + result.pre_request))
            new_post = min(63, max(0, post + result.post_request))
            if 3 * new_pre + 2 * new_post <= 140:
                pre, post = new_pre, new_post
        if result.done:
            return pre, post, index
    raise AssertionError(f"training did not finish, at pre {pre}, post {post}")


def test_lms_finds_the_post_tap_that_cancels_a_geometric_tail():
    params = synthetic(exponential(0.25), noise=0.2e-3)
    pre, post, steps = run_training(params)
    # the post tap cancels the first post-cursor at the sampling phase when post / main = c1 / c0
    model = responses(params)
    main, first = model.pulse("main", model.peak + np.array([0, UI]), 0.0, UI)
    ratio = first / main
    assert ratio > 0.25
    assert pre <= 1
    assert abs(post - 8e-3 * ratio / (1 + ratio) / 50e-6) <= 2
    assert steps < 30000


def test_lms_leaves_the_post_tap_off_without_a_tail():
    pre, post, _ = run_training(synthetic(ramp(), noise=0.2e-3))
    assert pre <= 1
    assert post <= 2


def settle(link, word, trim=32, pad_cycles=300, **flags):
    settings = {"swap": False, "tie": False, "ost": 32}
    settings.update(flags)
    for cycle in range(pad_cycles):
        result = link.step(word, 0, 0, trim, settings["ost"], settings["swap"], settings["tie"], cycle % 8 == 0, True)
    return result


@pytest.mark.parametrize("trim, mismatch", [(34, 1e-12), (30, -1e-12), (40, 4e-12)])
def test_pad_mean_is_1_6_mv_per_ps_of_mismatch(trim, mismatch):
    link = Link(synthetic(ramp()))
    settle(link, 0x55, trim)
    # 25 ohm x 8 mA x (m / 2) / 62.5 ps
    assert link.first_pole == pytest.approx(25 * 8e-3 * mismatch / 2 / UI, rel=0.01)
    assert link.second_pole == pytest.approx(link.first_pole, rel=0.01)


def test_inverted_pattern_flips_mismatch_but_not_pulse_width():
    results = {}
    for word in (0x55, 0xAA):
        for name, trim, width in (("mismatch", 34, 0.0), ("width", 32, 1.0)):
            link = Link(synthetic(ramp()), pulse_width_ps=width)
            settle(link, word, trim)
            results[word, name] = link.first_pole
    assert results[0x55, "mismatch"] == pytest.approx(1.6e-3, rel=0.01)
    assert results[0xAA, "mismatch"] == pytest.approx(-1.6e-3, rel=0.01)
    assert results[0x55, "width"] == pytest.approx(3.2e-3, rel=0.01)
    assert results[0xAA, "width"] == pytest.approx(3.2e-3, rel=0.01)


def test_comparator_follows_swap_tie_trim_and_offset():
    params = synthetic(ramp())
    assert settle(Link(params), 0x55, 34).decision == 1
    assert settle(Link(params), 0x55, 30).decision == 0
    assert settle(Link(params), 0x55, 34, swap=True).decision == 0
    # 1.6 mV at the detector against a trip of 2.5 mV a code
    assert settle(Link(params), 0x55, 34, ost=33).decision == 0
    assert settle(Link(params), 0x55, 34, ost=31).decision == 1
    assert settle(Link(params, comparator_offset_mv=70), 0x55, 34, tie=True, ost=3).decision == 1
    assert settle(Link(params, comparator_offset_mv=70), 0x55, 34, tie=True, ost=5).decision == 0
    assert settle(Link(params, comparator_offset_mv=-70), 0x55, 34, tie=True, ost=61).decision == 0
    assert settle(Link(params, comparator_offset_mv=-70), 0x55, 34, tie=True, ost=59).decision == 1


def test_decision_is_taken_only_on_a_rising_strobe():
    link = Link(synthetic(ramp()))
    for cycle in range(300):
        result = link.step(0x55, 0, 0, 40, 32, False, False, False, True)
    assert result.decision == 0
    result = link.step(0x55, 0, 0, 40, 32, False, False, True, True)
    assert result.decision == 1
    for cycle in range(300):
        result = link.step(0x55, 0, 0, 24, 32, False, False, True, True)
    assert result.decision == 1


def test_detector_settles_within_its_cycle_count():
    params = synthetic(ramp())
    link = Link(params)
    for cycle in range(params.detector_settle_cycles):
        link.step(0x55, 0, 0, 40, 32, False, False, False, True)
    assert link.second_pole == pytest.approx(25 * 8e-3 * 2e-12 / UI, rel=0.01)


@pytest.mark.parametrize("name, value", [("d", 256), ("d", -1), ("pre", 16), ("post", 64), ("trim", 128),
                                         ("ost", 64), ("pre", "3"), ("post", 2.0)])
def test_link_refuses_an_out_of_range_input(name, value):
    link = Link(synthetic(ramp()))
    arguments = {"d": 0x55, "pre": 0, "post": 0, "trim": 32, "ost": 32, "swap": False, "tie": False,
                 "strobe": False, "bias_en": True}
    arguments[name] = value
    with pytest.raises(ModelError):
        link.step(**arguments)


def test_link_refuses_a_bad_offset():
    with pytest.raises(ModelError):
        Link(synthetic(ramp()), comparator_offset_mv=float("nan"))


def test_done_is_held_until_training_restarts():
    link = Link(synthetic(ramp()))
    done = False
    for index in range(2000):
        done = link.step(index % 256, 0, 0, 32, 32, False, False, False, True).done or done
        if done:
            break
    assert done
    assert link.step(0, 0, 0, 32, 32, False, False, False, True).done
    link.restart_training()
    assert not link.step(0, 0, 0, 32, 32, False, False, False, True).done


def test_parameters_round_trip(tmp_path):
    params = synthetic(ramp())
    params.save(tmp_path / "model.json")
    again = Parameters.load(tmp_path / "model.json")
    assert again.far_end_step == params.far_end_step
    assert again.comparator_trip_volts == params.comparator_trip_volts


def test_parameters_missing_file(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        Parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("edit", ["garbled", "missing", "short", "nan", "unknown", "tail"])
def test_parameters_refuse_a_bad_file(tmp_path, edit):
    path = tmp_path / "model.json"
    synthetic(ramp()).save(path)
    data = json.loads(path.read_text())
    if edit == "garbled":
        path.write_text(path.read_text()[:-200])
    else:
        if edit == "missing":
            del data["trim_mismatch_ps"]
        elif edit == "short":
            data["trim_mismatch_ps"] = data["trim_mismatch_ps"][:127]
        elif edit == "nan":
            data["post_bit_currents"][2] = float("nan")
        elif edit == "unknown":
            data["trim"] = 3
        elif edit == "tail":
            # a step under 128 UI can't carry the post-cursors that the eye folds
            data["far_end_step"] = data["far_end_step"][:7999]
        path.write_text(json.dumps(data))
    with pytest.raises(ModelError) as raised:
        Parameters.load(path)
    assert "\n" not in str(raised.value)
