import math

import numpy as np
import pytest

from lieedgetx import deemphasis
from lieedgetx.spice import SpiceError
from lieedgetx.transmitter import OptionError


def levels_for(steady_of_code, transition=0.2, codes=deemphasis.POST_CODES):
    """Levels of both signs of main data, the steady level a function of the code."""
    return {
        "rise": {code: transition for code in range(codes)},
        "high": {code: steady_of_code(code) for code in range(codes)},
        "fall": {code: -transition for code in range(codes)},
        "low": {code: -steady_of_code(code) for code in range(codes)},
    }


def dac(code):
    """Steady level of an exact DAC: 8 mA less twice the post current, 25 ohm a side."""
    return 25 * (8e-3 - 2 * 50e-6 * code)


def test_a_factor_of_two_is_six_decibels():
    assert deemphasis.deemphasis_db(0.2, 0.1) == pytest.approx(6.0206, abs=1e-4)
    assert deemphasis.deemphasis_db(-0.2, -0.1) == pytest.approx(6.0206, abs=1e-4)


def test_swapped_levels_give_a_negative_figure():
    assert deemphasis.deemphasis_db(0.1, 0.2) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("transition, steady", [(0.2, -0.1), (0.2, 0.0), (math.nan, 0.1), (0.2, math.inf)])
def test_levels_of_opposite_sign_zero_or_not_finite_fail(transition, steady):
    with pytest.raises(deemphasis.MeasureError):
        deemphasis.deemphasis_db(transition, steady)


def test_exact_dac_range_and_largest_step_at_the_top():
    figures = deemphasis.summary(levels_for(dac))
    assert figures["range"] == pytest.approx(20 * math.log10(8 / (8 - 6.3)), abs=1e-9)
    assert figures["step"] == pytest.approx(20 * math.log10(1.8 / 1.7), abs=1e-9)
    assert figures["step_code"] == 62
    assert figures["min_step"] == pytest.approx(20 * math.log10(8 / 7.9), abs=1e-9)


@pytest.mark.parametrize("code", [20, 40])
def test_largest_step_is_found_wherever_it_lies(code):
    # four LSBs of error at a carry, 10 mV of steady level
    def steady(value):
        return dac(value) - (10e-3 if value > code else 0)

    figures = deemphasis.summary(levels_for(steady))
    assert figures["step_code"] == code
    assert figures["step"] == pytest.approx(20 * math.log10(dac(code) / (dac(code + 1) - 10e-3)), abs=1e-9)


@pytest.mark.parametrize("first", [0.3, 0.9])
def test_largest_step_takes_the_larger_in_either_order(first):
    curve = [0.0, first, 1.2]
    size, code, smallest = deemphasis.largest_step(curve)
    assert size == pytest.approx(max(first, 1.2 - first))
    assert code == (0 if first > 0.6 else 1)
    assert smallest == pytest.approx(min(first, 1.2 - first))


def test_a_falling_step_counts_by_its_size():
    size, code, smallest = deemphasis.largest_step([0.0, 0.5, -0.5, 0.0])
    assert (size, code, smallest) == (pytest.approx(1.0), 1, pytest.approx(-1.0))


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_the_worse_sign_sets_the_step_and_the_other_the_range(worse):
    levels = levels_for(dac)
    steady, sign = ("high", 1) if worse == "rise" else ("low", -1)
    # the worse sign's steady level is 5 mV smaller from code 40 up
    for code in range(40, deemphasis.POST_CODES):
        levels[steady][code] -= sign * 5e-3
    figures = deemphasis.summary(levels)
    assert figures["step_code"] == 39
    assert figures["step"] == pytest.approx(20 * math.log10(dac(39) / (dac(40) - 5e-3)), abs=1e-9)
    assert figures["range"] == pytest.approx(20 * math.log10(0.2 / dac(63)), abs=1e-9)


def test_a_missing_code_fails():
    levels = levels_for(dac)
    del levels["low"][17]
    with pytest.raises(deemphasis.MeasureError, match="low at post 17"):
        deemphasis.summary(levels)


def test_a_missing_state_fails():
    levels = levels_for(dac)
    del levels["fall"]
    with pytest.raises(deemphasis.MeasureError):
        deemphasis.summary(levels)


def test_swapped_transition_and_steady_give_a_negative_range():
    levels = levels_for(dac)
    levels["rise"], levels["high"] = levels["high"], levels["rise"]
    assert deemphasis.summary(levels)["range"] < -13


def test_starting_point_takes_each_bit_from_its_own_solution():
    low = {"txp": 0.6, "post5": 0.0, "xdrv.post5_tap": 0.0, "xdrv.xpost5.tap_source": 0.56,
           "xdrv.xpost0.tap_source": 0.56, "xdrv.xsteer_post0.codeb": 0.7, "xch.a1p": 0.5}
    high = {"txp": 0.3, "post5": 0.7, "xdrv.post5_tap": 0.41, "xdrv.xpost5.tap_source": 0.1,
            "xdrv.xpost0.tap_source": 0.1, "xdrv.xsteer_post0.codeb": 0.0, "xch.a1p": 0.2}
    guess = deemphasis.starting_point(32, low, high)
    assert guess["post5"] == 0.7 and guess["xdrv.post5_tap"] == 0.41
    assert guess["xdrv.xpost5.tap_source"] == 0.1
    assert guess["xdrv.xpost0.tap_source"] == 0.56 and guess["xdrv.xsteer_post0.codeb"] == 0.7
    assert guess["txp"] == pytest.approx(0.6 - 0.3 * 32 / 63)
    assert "xch.a1p" not in guess


def test_read_nodes_keeps_nodes_and_fails_on_garbled_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" vdd txp n.xdrv.nmain_p#di vdd#branch xdrv.main_source\n 0.7 0.6 0.1 -0.01 0.05\n")
    assert deemphasis.read_nodes(good) == {"txp": 0.6, "xdrv.main_source": 0.05}
    for text in (" vdd txp\n 0.7 nan-ish\n", " vdd txp\n 0.7\n", " vdd txp\n", ""):
        (tmp_path / "bad.dat").write_text(text)
        with pytest.raises(SpiceError):
            deemphasis.read_nodes(tmp_path / "bad.dat")
    with pytest.raises(SpiceError):
        deemphasis.read_nodes(tmp_path / "missing.dat")


def test_chain_names_follow_tx_analog():
    names = {line.split()[0] for line in deemphasis.chain()}
    assert {"xbias", "xclkbuf", "xmux_pre", "xmux_main", "xmux_post", "xdrv", "xpad"} <= names
    assert any(line.startswith("lteep txp teep") for line in deemphasis.chain(tee=True))


@pytest.mark.parametrize("text", ["1,1", "", "1,x", "1.5", "0,2", "2,,3"])
def test_bad_seeds_are_refused_before_any_run(text):
    with pytest.raises(OptionError):
        deemphasis.parse(["--seeds", text])


def test_seeds_are_read_in_order():
    assert deemphasis.parse(["--seeds", "3,1,2"]).seeds == [3, 1, 2]


def test_an_unknown_corner_is_refused():
    with pytest.raises(OptionError, match="nokit"):
        deemphasis.parse(["--corner", "nokit"])


def test_tail_sum_error_is_a_percentage_of_the_reference_at_the_same_code():
    reference = {(0, 0): 8.0, (0, 63): 7.5}
    errors = deemphasis.percent_of({"up": ((0, 0), 8.24), "down": ((0, 63), 7.275), "same": ((0, 0), 8.0)}, reference)
    assert errors == {"up": pytest.approx(3.0), "down": pytest.approx(-3.0), "same": 0.0}


@pytest.mark.parametrize("sums, reference", [
    ({"a": ((15, 63), 8.0)}, {(0, 0): 8.0}),
    ({"a": ((0, 0), 8.0)}, {}),
    ({"a": ((0, 0), float("nan"))}, {(0, 0): 8.0}),
    ({"a": ((0, 0), 8.0)}, {(0, 0): 0.0}),
])
def test_a_tail_sum_without_a_usable_reference_fails(sums, reference):
    with pytest.raises(deemphasis.MeasureError):
        deemphasis.percent_of(sums, reference)


def test_the_worst_error_is_the_largest_in_size_in_either_order():
    assert deemphasis.worst_error({"a": 1.0, "b": -2.5, "c": 2.0}) == ("b", -2.5)
    assert deemphasis.worst_error({"c": 2.0, "b": -2.5, "a": 1.0}) == ("b", -2.5)
    assert deemphasis.worst_error({"a": -0.5, "b": 0.75}) == ("b", 0.75)
    assert deemphasis.worst_error({"b": 0.75, "a": -0.5}) == ("b", 0.75)
    with pytest.raises(deemphasis.MeasureError):
        deemphasis.worst_error({})


def test_bias_lines_and_driver_tails_each_at_a_code_that_turns_them_on():
    spreads = {"xbias.ntail": 0.012, "xbias.npair": 0.012, "xdrv.nmain_tail": 0.001, "xdrv.nmain_p": 0.001,
               "xdrv.xpost5.nmain_tail": 0.002, "xdrv.xpost5.ntap_tail": 0.002, "xmux_main.ntail": 0.012}
    lines = deemphasis.tail_lines(spreads)
    assert lines == {"xbias.ntail": deemphasis.MAIN_CODE, "xbias.npair": deemphasis.MAIN_CODE,
                     "xdrv.nmain_tail": deemphasis.MAIN_CODE, "xdrv.xpost5.nmain_tail": deemphasis.MAIN_CODE,
                     "xdrv.xpost5.ntap_tail": deemphasis.TAP_CODE}
    assert deemphasis.TAP_CODE == (15, 63)
    with pytest.raises(deemphasis.MeasureError, match="bias"):
        deemphasis.tail_lines({"xdrv.nmain_tail": 0.001})
    with pytest.raises(deemphasis.MeasureError, match="tail of the driver"):
        deemphasis.tail_lines({"xbias.ntail": 0.012, "xdrv.nmain_p": 0.001})


def test_tail_sum_is_the_driver_supply_current_in_ma():
    assert deemphasis.tail_sum_ma({"vdriver#branch": -8.0e-3, "vdd#branch": -2e-3}, "here") == pytest.approx(8.0)
    with pytest.raises(SpiceError, match="here"):
        deemphasis.tail_sum_ma({"vdd#branch": -8.0e-3}, "here")


def test_the_driver_has_its_own_supply_in_the_chain():
    lines = deemphasis.chain()
    assert "vdriver vdd_driver 0 {vdd}" in lines
    assert next(line for line in lines if line.startswith("xdrv ")).split()[-3:] == ["vdd_driver", "0", "ffe_driver"]


def test_devices_and_seeds_are_not_run_together():
    with pytest.raises(OptionError):
        deemphasis.parse(["--devices", "--seeds", "1,2"])
