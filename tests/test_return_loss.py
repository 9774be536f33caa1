import math

import numpy as np
import pytest

from lieedgetx import return_loss
from lieedgetx.spice import SpiceError
from lieedgetx.transmitter import OptionError

FREQ = np.linspace(100e6, 8e9, return_loss.POINTS)


def parallel_rc(resistance, capacitance, freq=FREQ):
    """Differential impedance of resistance in parallel with capacitance on each side."""
    return 2 / (1 / resistance + 2j * np.pi * freq * capacitance)


def test_a_matched_port_reflects_nothing():
    assert return_loss.return_loss_db(np.full(3, 100.0)) == pytest.approx(np.full(3, np.inf))


def test_fifty_ohm_differential_gives_a_third():
    assert return_loss.return_loss_db(50.0) == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert return_loss.return_loss_db(200.0) == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_rc_at_eight_gigahertz():
    # 50 ohm and 200 fF a side: x = wRC = 0.5027, Z = 100 / (1 + jx), S = -jx / (2 + jx)
    zdiff = parallel_rc(50.0, 200e-15, np.array([8e9]))
    x = 2 * math.pi * 8e9 * 50 * 200e-15
    expected = -20 * math.log10(x / math.hypot(2, x))
    assert return_loss.return_loss_db(zdiff)[0] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(12.26, abs=0.01)


@pytest.mark.parametrize("order", [("more", "less"), ("less", "more")])
def test_lowest_is_the_larger_capacitance_at_the_top_in_either_order(order):
    capacitance = {"more": 260e-15, "less": 180e-15}
    traces = {name: (FREQ, parallel_rc(52.0, capacitance[name])) for name in order}
    loss, label, frequency = return_loss.lowest(traces)
    assert label == "more"
    assert frequency == pytest.approx(8e9)
    assert loss == pytest.approx(return_loss.return_loss_db(parallel_rc(52.0, 260e-15, np.array([8e9])))[0])


def test_lowest_takes_a_dip_inside_the_band():
    zdiff = np.full(FREQ.size, 100.0, dtype=complex)
    zdiff[30] = 50.0
    loss, _, frequency = return_loss.lowest({"dip": (FREQ, zdiff)})
    assert frequency == pytest.approx(FREQ[30])
    assert loss == pytest.approx(20 * math.log10(3))


@pytest.mark.parametrize("freq", [FREQ[:-1], FREQ[1:], FREQ[::-1], np.append(FREQ[:-1], np.nan)])
def test_a_sweep_short_of_the_band_or_out_of_order_fails(freq):
    with pytest.raises(return_loss.MeasureError):
        return_loss.lowest({"short": (freq, np.full(freq.size, 60.0))})


@pytest.mark.parametrize("bad", [np.nan, complex(-5, 1)])
def test_garbled_impedance_fails(bad):
    zdiff = parallel_rc(52.0, 200e-15).astype(complex)
    zdiff[10] = bad
    with pytest.raises(return_loss.MeasureError):
        return_loss.lowest({"garbled": (FREQ, zdiff)})


def test_no_trace_fails():
    with pytest.raises(return_loss.MeasureError):
        return_loss.lowest({})


def test_read_ac_takes_three_columns_and_fails_otherwise(tmp_path):
    path = tmp_path / "zdiff.dat"
    rows = np.column_stack([FREQ, np.full(FREQ.size, 90.0), np.full(FREQ.size, -10.0)])
    np.savetxt(path, rows)
    freq, zdiff = return_loss.read_ac(path)
    assert freq == pytest.approx(FREQ) and zdiff[0] == complex(90, -10)
    np.savetxt(path, rows[:-1])
    with pytest.raises(SpiceError):
        return_loss.read_ac(path)
    path.write_text("1e8 90 -10\n1e8 ninety -10\n")
    with pytest.raises(SpiceError):
        return_loss.read_ac(path)
    with pytest.raises(SpiceError):
        return_loss.read_ac(tmp_path / "missing.dat")


def test_capacitance_read_back_from_an_rc():
    assert return_loss.capacitance_ff(FREQ, parallel_rc(52.0, 224e-15)) == pytest.approx(224.0)


@pytest.mark.parametrize("argv", [["--codes", "16,0"], ["--codes", "8"], ["--codes", "15,60"], ["--corner", "nokit"]])
def test_options_out_of_range_are_refused(argv):
    with pytest.raises(OptionError):
        return_loss.parse(argv)


def test_fixed_codes_are_read_and_the_default_is_the_extreme_codes():
    assert return_loss.parse(["--codes", "8,43"]).codes == ((8, 43),)
    assert return_loss.parse([]).codes == ((0, 0), (15, 0), (0, 63), (15, 47))
    assert all(3 * pre + 2 * post <= 140 for pre, post in return_loss.EXTREME_CODES)
