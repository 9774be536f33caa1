import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from lieedgetx import strongarm_mc as mc
from lieedgetx.mismatch import SIGMA, offset
from lieedgetx.spice import SpiceError, run_spice
from lieedgetx.transmitter import OptionError

VDD = 0.7
COMMON = 0.5
TRIP = 3.7e-3

# a comparator of ideal sources whose latch and decision go high above TRIP at its inputs, inputs
# straight from the pads through 1 k, its instance named as the bench reads it
FAKE = f"""fake comparator
vdd vdd 0 {VDD}
vp txp 0 {COMMON}
vn txn 0 {COMMON}
rp txp inp 1k
rn txn inn 1k
.subckt fake inp inn decision vdd vss
bn latch_n vss v = (v(inp) - v(inn) > {TRIP}) ? {VDD} : 0
bp latch_p vss v = (v(inp) - v(inn) > {TRIP}) ? 0 : {VDD}
bd decision vss v = v(latch_n)
.ends fake
xcmp inp inn decision vdd 0 fake
"""


def run_fake(tmp_path, lines):
    deck = FAKE + "\n".join([".control", *lines, ".endc", ".end", ""])
    run_spice(tmp_path, "fake", deck)
    return (tmp_path / "fake.log").read_text()


def step(level, reading, code=32, input=None):
    return mc.Step(code, level, level if input is None else input, reading)


# searches in ngspice on the ideal comparator

@pytest.mark.parametrize("reading", [mc.LATCH, mc.DECISION.format(half=VDD / 2)])
def test_bisection_finds_a_known_trip_point(tmp_path, reading):
    lines = mc.bisection(32, 0.0, 0.016, 10, COMMON, 10e-12, reading)
    steps = mc.read_steps(run_fake(tmp_path, lines), 32, 10)
    trip = mc.bracket(steps)
    assert trip.level == pytest.approx(TRIP, abs=0.032 / 2 ** 10)
    assert trip.input == pytest.approx(trip.level, abs=1e-9)
    assert [step.high for step in steps] == [step.level > TRIP for step in steps]


def test_bisection_writes_a_waveform_a_step(tmp_path):
    lines = mc.bisection(32, 0.0, 0.016, 3, COMMON, 10e-12, mc.LATCH, waves=True)
    mc.read_steps(run_fake(tmp_path, lines), 32, 3)
    for index in range(3):
        time, decision, swing = mc.read_wave(tmp_path / f"wave_32_{index}")
        assert np.all((decision > VDD / 2) == (swing > 0))


def test_a_trip_point_outside_the_window_leaves_it_open(tmp_path):
    lines = mc.bisection(32, -0.01, 0.004, 6, COMMON, 10e-12, mc.LATCH)
    steps = mc.read_steps(run_fake(tmp_path, lines), 32, 6)
    assert not any(step.high for step in steps)
    assert mc.bracket(steps) is None


@pytest.mark.parametrize("start", [TRIP - 1.1e-3, TRIP + 0.4e-3])
def test_step_out_brackets_the_trip_point_from_either_side(tmp_path, start):
    lines = mc.step_out(0, start, 1.5e-3, COMMON, 10e-12, mc.LATCH)
    steps = mc.read_steps(run_fake(tmp_path, lines), 0, 2)
    assert steps[0].level == pytest.approx(start, abs=1e-9)
    assert abs(steps[1].level - steps[0].level) == pytest.approx(1.5e-3, abs=1e-9)
    trip = mc.bracket(steps)
    assert trip is not None
    assert min(step.level for step in steps) < TRIP < max(step.level for step in steps)


# steps, brackets and waveforms

def test_steps_are_read_from_the_log():
    text = "result_step 32 0.001 0.0010051 -0.7\nnoise\nresult_step 32 -0.002 -0.002010 0.69\n"
    steps = mc.read_steps(text, 32, 2)
    assert [(step.level, step.input, step.high) for step in steps] == [(0.001, 0.0010051, False),
                                                                      (-0.002, -0.002010, True)]


@pytest.mark.parametrize("text, message", [
    ("result_step 32 0.001 0.001 0.7\n", "ran 1 steps, not 2"),
    ("result_step 32 0.001 0.001 0.7\nresult_step 32 0.002 0.002 0.7\nresult_step 32 0.003 0.003 0.7\n",
     "ran 3 steps"),
    ("result_step 32 0.001 0.001 0.7\nresult_step 32 0.002 x 0.7\n", "unreadable"),
    ("result_step 32 0.001 0.001 0.7\nresult_step 32 0.002 0.002 nan\n", "without a number"),
    ("result_step 32 0.001 0.001 0.7\nresult_step 0 0.002 0.002 0.7\n", "at code 0"),
])
def test_a_missing_extra_or_garbled_step_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        mc.read_steps(text, 32, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_takes_the_nearest_low_and_high_in_either_order(order):
    steps = [step(-0.010, -1), step(0.002, -1, input=0.00201), step(0.0025, 1, input=0.00251), step(0.008, 1)]
    trip = mc.bracket(steps[::order])
    assert trip.level == pytest.approx(0.00225)
    assert trip.input == pytest.approx(0.00226)


def test_decisions_out_of_order_fail():
    with pytest.raises(SpiceError, match="out of order"):
        mc.bracket([step(0.001, 1), step(0.003, -1)])


def write_wave(path, time, decision, swing):
    path.write_text("time decision swing\n" + "\n".join(f"{t:.6e} {d:.6e} {s:.6e}"
                                                        for t, d, s in zip(time, decision, swing)) + "\n")


def latch_wave(path, swing_at, sign, final=True):
    time = np.arange(0, 100e-12, 1e-12)
    swing = sign * VDD * np.clip((time - swing_at) / 20e-12 + 0.5, 0, 1)
    decision = np.full(time.size, VDD if (sign > 0) == final else 0.0)
    write_wave(path, time, decision, swing)


@pytest.mark.parametrize("times", [(40e-12, 55e-12), (55e-12, 40e-12)])
def test_read_time_is_the_slowest_latch_in_either_order(tmp_path, times):
    latch_wave(tmp_path / "a", times[0], 1)
    latch_wave(tmp_path / "b", times[1], -1)
    assert mc.read_time([tmp_path / "a", tmp_path / "b"], VDD) == pytest.approx(55e-12, abs=1e-12)


def test_a_latch_against_its_decision_fails(tmp_path):
    latch_wave(tmp_path / "a", 40e-12, 1, final=False)
    with pytest.raises(SpiceError, match="disagree"):
        mc.read_time([tmp_path / "a"], VDD)


def test_a_latch_that_never_swings_or_a_garbled_wave_fails(tmp_path):
    time = np.arange(0, 100e-12, 1e-12)
    write_wave(tmp_path / "flat", time, np.zeros(time.size), np.full(time.size, 0.1))
    with pytest.raises(SpiceError, match="never swings"):
        mc.read_time([tmp_path / "flat"], VDD)
    (tmp_path / "short").write_text("time decision swing\n0 0 0\n")
    with pytest.raises(SpiceError, match="not a decision"):
        mc.read_time([tmp_path / "short"], VDD)
    with pytest.raises(SpiceError, match="no missing"):
        mc.read_time([tmp_path / "missing"], VDD)


def test_operating_point_keeps_nodes_and_drops_branches(tmp_path):
    path = tmp_path / "operating.dat"
    path.write_text("time xcmp.tail n.xcmp.ninput_p#di vdd#branch inp\n0 0.5 0.7 -1e-6 0.49\n1e-12 0 0 0 0\n")
    assert mc.read_operating_point(path) == {"xcmp.tail": 0.5, "n.xcmp.ninput_p#di": 0.7, "inp": 0.49}


@pytest.mark.parametrize("text, message", [("time a\n", "no operating point"), ("time a b\n0 1\n", "names"),
                                           ("time a\n0 x\n", "not a number"), ("time a\n0 nan\n", "not finite")])
def test_a_garbled_operating_point_fails(tmp_path, text, message):
    path = tmp_path / "operating.dat"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        mc.read_operating_point(path)


# the deck's draws

NETLIST = """.subckt duty_det txp txn swap short inp inn vdd vss
Npass inp swap txp vss nmos_lvt nfin=2
.ends duty_det
.subckt strongarm_kick bit inp vss units=1
Nunit inp bit vss vss nmos_lvt nfin=1 m={units}
.ends strongarm_kick
.subckt strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss
Ninput_p integ_p inp tail vss nmos_lvt nfin=32
Xweight5 ost5 inp vss strongarm_kick units=32
.ends strongarm
"""


def drawn(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand" in line}


def test_a_seed_draws_each_device_as_the_lane_does():
    values = drawn(mc.deck("t", "", NETLIST, mc.Slot(32, seed=5), COMMON, "op"))
    assert values["Ninput_p"] == pytest.approx(offset(5, "xcmp.ninput_p"), rel=1e-6)
    assert values["Nunit"] == pytest.approx(offset(5, "xcmp.xweight5.nunit", SIGMA / math.sqrt(32)), rel=1e-6)
    assert values["Npass"] == pytest.approx(offset(5, "xdet.npass"), rel=1e-6)


def test_one_device_moves_by_its_own_sigma_and_no_seed_moves_none():
    values = drawn(mc.deck("t", "", NETLIST, mc.Slot(32, device="xcmp.xweight5.nunit"), COMMON, "op"))
    assert values == {"Npass": 0.0, "Ninput_p": 0.0, "Nunit": pytest.approx(SIGMA / math.sqrt(32), rel=1e-6)}
    assert set(drawn(mc.deck("t", "", NETLIST, mc.Slot(32), COMMON, "op")).values()) == {0.0}


def test_the_code_sets_the_trim_bits():
    text = mc.deck("t", "", NETLIST, mc.Slot(37), COMMON, "op")
    levels = dict(re.findall(r"^vost(\d) ost\d 0 \{vdd\*(\d)\}", text, re.MULTILINE))
    assert levels == {"0": "1", "1": "0", "2": "1", "3": "0", "4": "0", "5": "1"}
    with pytest.raises(OptionError):
        mc.Slot(64)


def test_device_paths_carry_their_own_sigma():
    paths = dict(mc.device_paths(NETLIST))
    assert paths == {"xdet.npass": pytest.approx(SIGMA), "xcmp.ninput_p": pytest.approx(SIGMA),
                     "xcmp.xweight5.nunit": pytest.approx(SIGMA / math.sqrt(32))}


# figures

def trips(*draws):
    return {seed: {32: middle, 0: low, 63: high} for seed, (middle, low, high) in enumerate(draws, 1)}


def test_spread_mean_reach_and_margin_of_a_known_set():
    figures = mc.summary(trips((-0.002, -0.090, 0.085), (0.002, -0.087, 0.090)))
    assert figures["trip_sigma_mv"] == pytest.approx(2 * math.sqrt(2))
    assert figures["trip_mean_mv"] == pytest.approx(0.0)
    assert figures["reach_low_worst_mv"] == pytest.approx(-88.0)
    assert figures["reach_high_worst_mv"] == pytest.approx(87.0)
    assert figures["null_margin_worst_mv"] == pytest.approx(85.0)
    assert (figures["unnulled_draws"], figures["draws"]) == (0, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reach_and_margin_in_either_order(order):
    draws = [(0.0, -0.080, 0.090), (0.010, -0.085, 0.082), (-0.020, -0.110, 0.070)]
    figures = mc.summary(trips(*draws[::order]))
    assert figures["reach_low_worst_mv"] == pytest.approx(-80.0)
    assert figures["reach_high_worst_mv"] == pytest.approx(72.0)
    assert figures["null_margin_worst_mv"] == pytest.approx(70.0)


@pytest.mark.parametrize("draw", [(0.070, 0.005, 0.150), (-0.070, -0.150, -0.002), (0.0, 0.080, -0.080)])
def test_a_trim_that_cannot_reach_zero_or_runs_backwards_is_not_nulled(draw):
    figures = mc.summary(trips((0.0, -0.085, 0.085), draw))
    assert figures["unnulled_draws"] == 1
    assert figures["null_margin_worst_mv"] < 0


@pytest.mark.parametrize("bad, message", [
    (trips((0.0, -0.08, 0.08)), "two draws"),
    ({1: {32: 0.0, 0: -0.08}, 2: {32: 0.0, 0: -0.08, 63: 0.08}}, "codes"),
    ({1: {32: math.nan, 0: -0.08, 63: 0.08}, 2: {32: 0.0, 0: -0.08, 63: 0.08}}, "not a number"),
])
def test_too_few_draws_a_missing_code_or_a_garbled_trip_point_fails(bad, message):
    with pytest.raises(SpiceError, match=message):
        mc.summary(bad)


# options

@pytest.mark.parametrize("options, message", [
    (["--corner", "tt_hot"], "not one of the locked corners"),
    (["--seeds", "0,1"], "positive integers"),
    (["--seeds", "1,x"], "positive integers"),
    (["--seeds", "3,3"], "each once"),
    (["--seeds", "3"], "two seeds"),
    (["--sensitivity", "--seeds", "1,2"], "takes no seeds"),
    (["--draws", "64"], "unrecognized"),
])
def test_a_bad_option_is_refused_before_any_run(options, message, monkeypatch):
    monkeypatch.setattr(mc, "kit_files", lambda *args: pytest.fail("the kit was read"))
    with pytest.raises(OptionError, match=message):
        mc.main(options)


def test_the_default_is_64_seeds_at_the_signoff_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    args = mc.parse([])
    assert (args.corner, args.vdd, args.seeds) == ("ss", 0.665, tuple(range(1, 65)))


# failures end the bench with one line and a non-zero exit

def run_bench(tmp_path, netlist):
    (tmp_path / "cells.sp").write_text(netlist)
    env = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(mc.ROOT / "build" / "kit" / "tt.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.sp"))
    return subprocess.run([sys.executable, "-m", "lieedgetx.strongarm_mc"], cwd=mc.ROOT, env=env,
                          capture_output=True, text=True)


def test_a_missing_cell_fails_the_bench(tmp_path):
    result = run_bench(tmp_path, (mc.ROOT / "spice" / "duty_det.sp").read_text())
    assert result.returncode == 1
    assert result.stderr.strip() == "strongarm_mc: the netlist has no subcircuit strongarm"
    assert "cpu_s" not in result.stdout


def test_a_failed_ngspice_run_fails_the_bench(tmp_path):
    # a leaf of the kit's devices that ngspice cannot read: a resistor on a parameter nobody sets
    broken = (".subckt strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss\n"
              "Ninput decision inp vss vss nmos_lvt nfin=1\nRbroken decision vss {nowhere*rfac}\n.ends strongarm\n")
    result = run_bench(tmp_path, (mc.ROOT / "spice" / "duty_det.sp").read_text() + broken)
    assert result.returncode == 1
    assert result.stderr.startswith("strongarm_mc: ngspice failed on operating")
    assert len(result.stderr.strip().splitlines()) == 1
