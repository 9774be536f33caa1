import re

import numpy as np
import pytest

from lieedgetx import rout
from lieedgetx.spice import SpiceError, read_table

LINE = 102.4


def network(r_p, r_n, r_pn, groups=2, offset=(0.40, 0.60)):
    """Samples of a resistor driver with the far end attached: txp, txn and the line current, (group, phase)."""
    driver = np.array([[1 / r_p + 1 / r_pn, -1 / r_pn], [-1 / r_pn, 1 / r_n + 1 / r_pn]])
    line = np.array([[1, -1], [-1, 1]]) / LINE
    impedance = np.linalg.inv(driver + line)
    txp, txn, far = (np.zeros((groups, 3)) for _ in range(3))
    for phase, probe in enumerate(([0, 0], [rout.PROBE, 0], [0, rout.PROBE])):
        volts = impedance @ np.array(probe)
        txp[:, phase] = offset[0] + volts[0]
        txn[:, phase] = offset[1] + volts[1]
        far[:, phase] = -1e-3 + (volts[0] - volts[1]) / LINE
    return txp, txn, far


def expected(r, r_pn):
    return 1 / (1 / r + 1 / r_pn)


@pytest.mark.parametrize("r_p, r_n", [(45.0, 55.0), (55.0, 45.0)])
def test_resistor_network_gives_each_side(r_p, r_n):
    resistance = rout.output_resistance(*network(r_p, r_n, 400.0))
    assert resistance[:, 0] == pytest.approx(expected(r_p, 400.0), rel=1e-9)
    assert resistance[:, 1] == pytest.approx(expected(r_n, 400.0), rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_groups_in_either_order(order):
    values = np.array([[50.0, 49.0], [47.0, 53.0]])[list(order)]
    groups = [(3, 7, 2), (15, 63, 5)]
    groups = [groups[index] for index in order]
    places = rout.worst(values, groups)
    assert places["min"] == (47.0, (15, 63, 5), "txp")
    assert places["max"] == (53.0, (15, 63, 5), "txn")


def table(groups, phase, drift=0.0, rows=rout.SAMPLES):
    """A written table of resistor samples: each phase holds its value, and each txp probe phase drifts
    until its end by drift."""
    txp, txn, far = network(48.0, 52.0, 1e9, groups)
    steps = 3 * groups * rows
    time = np.arange(steps + 1) * phase / rows
    index = np.minimum((np.arange(steps + 1) - 1) // rows, 3 * groups - 1).clip(0)
    within = (np.arange(steps + 1) - 1) % rows + 1
    tail = drift * (rows - within) / rows * (index % 3 == 1)
    columns = {name: np.full(steps + 1, 1.0) for name in rout.VECTORS}
    columns["v(txp)"] = txp.reshape(-1)[index] + tail
    columns["v(txn)"] = txn.reshape(-1)[index]
    columns["i(vfar_p)"] = far.reshape(-1)[index]
    columns["i(vdriver)"] = np.full(steps + 1, -8e-3)
    return time, columns


def test_settled_table_gives_its_figures():
    time, columns = table(4, 1e-9)
    result = rout.figures(time, columns, [(0, 0, state) for state in range(4)], 1e-9)
    assert result["resistance"]["min"][0] == pytest.approx(48.0, rel=1e-6)
    assert result["resistance"]["max"][0] == pytest.approx(52.0, rel=1e-6)
    assert result["tail_sum_ma_min"] == pytest.approx(8.0)


def test_unsettled_phase_fails():
    time, columns = table(4, 1e-9, drift=20e-6)
    with pytest.raises(SpiceError, match="not settled"):
        rout.figures(time, columns, [(0, 0, state) for state in range(4)], 1e-9)


def test_table_short_of_the_last_phase_fails():
    time, columns = table(4, 1e-9)
    with pytest.raises(SpiceError, match="not every phase"):
        rout.figures(time, columns, [(0, 0, state) for state in range(5)], 1e-9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "rout.dat"
    path.write_text("time v(txp)\n0 0.4\n1e-9 garbled\n")
    with pytest.raises((SpiceError, ValueError)):
        read_table(path, rout.VECTORS)


def test_schedule_covers_every_code_and_state_once_moving_one_input_at_a_time():
    groups = rout.schedule(rout.all_codes())
    assert len(set(groups)) == len(groups) == 16 * 64 * 8
    for (pre, post, state), (next_pre, next_post, next_state) in zip(groups, groups[1:]):
        moved = bin(pre ^ next_pre).count("1") + bin(post ^ next_post).count("1") + bin(state ^ next_state).count("1")
        assert moved == 1


def test_sources_hold_each_phase_level():
    text = rout.source("vx", "x", "0", [0, 0.7, 0.7, 0], 1e-9, 20e-12)
    body = text.split("(", 1)[1].rstrip(")")
    values = [float(token) for line in body.splitlines() for token in line.removeprefix("+ ").split()]
    assert values == pytest.approx([0, 0, 1e-9, 0, 1.02e-9, 0.7, 3e-9, 0.7, 3.02e-9, 0], abs=1e-15)


@pytest.mark.parametrize("argv", [["--phase", "10"], ["--phase", "1e6"], ["--corner", "nokit"], ["--codes", "some"]])
def test_options_out_of_range_fail_before_simulation(argv):
    with pytest.raises(rout.OptionError):
        rout.parse(argv)


STANDINS = """
.subckt bias ibias en vbn vdd vss
r1 ibias vbn 1k
.ends bias
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
r1 ck8 clkp 1k
r2 ck8b clkn 1k
.ends cml_clkbuf
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
r1 h outp 1k
r2 hb outn 1k
.ends cml_mux
.subckt ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5
+ vbn txp txn vdd vss
rp vdd txp 45
rn vdd txn 55
rpn txp txn 400
.ends ffe_driver
"""


def test_resistor_driver_through_ngspice(tmp_path):
    header = ".param vdd=0.7 rfac=1 cfac=1 cwire=1e-16"
    result, _ = rout.measure(header, STANDINS, [(0, 0), (15, 63)], 0.7, 200e-12, tmp_path)
    assert result["resistance"]["min"][0] == pytest.approx(expected(45.0, 400.0), abs=0.01)
    assert result["resistance"]["min"][2] == "txp"
    assert result["resistance"]["max"][0] == pytest.approx(expected(55.0, 400.0), abs=0.01)
    assert result["resistance"]["max"][2] == "txn"


def test_deck_arithmetic_on_a_resistor_driver(tmp_path):
    from lieedgetx.spice import ROOT, run_spice

    title, *body = (ROOT / "benches" / "rout.sp").read_text().splitlines()
    body = [line for line in body if not line.startswith(".include ../spice/")]
    header = ".param vdd=0.7 rfac=1 cfac=1 cwire=1e-16"
    run_spice(tmp_path, "deck", "\n".join([title, header, STANDINS, *body]) + "\n")
    log = (tmp_path / "deck.log").read_text()
    printed = {name: float(value) for name, value in re.findall(r"^(rout_m\w+_ohm) = (\S+)", log, re.MULTILINE)}
    assert printed["rout_min_ohm"] == pytest.approx(expected(45.0, 400.0), abs=0.01)
    assert printed["rout_max_ohm"] == pytest.approx(expected(55.0, 400.0), abs=0.01)
