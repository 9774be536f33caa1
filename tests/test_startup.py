import math
import re

import pytest

from lieedgetx.spice import ROOT, SpiceError, run_spice

# ck8 follows the bench clock 14 ps late (20 fF into 1 kohm), so the bench clock's edge k gives a
# ck8 edge at 39 ps + k*125 ps; each divider is held until {hold} after the supply is final
CLOCK_PATH = """
.subckt dcc ckin t0 t1 t2 t3 t4 t5 ibias ck8 ck8b vdd vss
r1 ckin slow 1k
c1 slow vss 20f
e1 ck8 vss slow vss 1
b1 ck8b vss v = {{vdd}} - v(slow)
.ends dcc
.subckt tspc_div2 ck q qb vdd vss
bhold hold vss v = {{vdd}}*(time < {{ramp_delay + ramp + {hold}}})
aclock [ck hold] [dck dhold] adc
aflop dd dck null dhold dq dqb flop
ainv dq dd inv
aout [dq dqb] [q qb] dac
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model adc adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
.ends tspc_div2
"""

LOADS = """
.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b
+ pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss
c2 ck2 vss 2f
c4 ck4 vss 2f
c8 ck8 vss 2f
r1 pre_h vss 1k
r2 pre_hb vss 1k
r3 pre_l vss 1k
r4 pre_lb vss 1k
r5 main_h vss 1k
r6 main_hb vss 1k
r7 main_l vss 1k
r8 main_lb vss 1k
r9 post_h vss 1k
r10 post_hb vss 1k
r11 post_l vss 1k
r12 post_lb vss 1k
.ends ser8to2
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
r1 vdd clkp 1k
r2 vdd clkn 1k
.ends cml_clkbuf
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
r1 vdd outp 1k
r2 vdd outn 1k
.ends cml_mux
.subckt bias ibias en vbn vdd vss
r1 ibias vss 10k
r2 en vbn 1k
.ends bias
.subckt pad txp txn vdd vss
cp txp vss 150f
cn txn vss 150f
.ends pad
"""

# the tail sum drawn from the driver's supply, as a function of time
DRIVER = """
.subckt ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5
+ vbn txp txn vdd vss
rp vdd txp 50
rn vdd txn 50
btail vdd vss i = {tail}
.ends ffe_driver
"""

SETTLING = "8m*(1 - exp(-max(time - {start}, 0)/{tau}))"


def run_deck(folder, hold="350p", tail=SETTLING.format(start="1n", tau="2.2n"), renamed=None):
    """benches/startup.sp with behavioural stand-ins in place of the cells, and its printed figures."""
    title, *body = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    body = [line for line in body if not line.startswith(".include ../spice/")]
    if renamed:
        body = [re.sub(rf"^{renamed} ", "Vrenamed ", line) for line in body]
    header = ".param vdd=0.7 rfac=1 cfac=1 cwire=1e-16"
    standins = CLOCK_PATH.format(hold=hold) + LOADS + DRIVER.format(tail=tail)
    run_spice(folder, "deck", "\n".join([title, header, standins, *body]) + "\n")
    log = (folder / "deck.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def first_division(hold, ramp_delay=0.0):
    """ck8 edge number and time of the first ck2 rise from the stand-ins: each divider is released
    hold after the supply is final, and the first ck8 edge after that starts both."""
    release = ramp_delay + 1e-9 + hold
    edge = math.ceil((release - 39e-12) / 125e-12)
    return edge, 39e-12 + edge * 125e-12


@pytest.mark.parametrize("hold, state", [("350p", 1), ("475p", 0)])
def test_division_settles_when_the_dividers_start(tmp_path, hold, state):
    figures = run_deck(tmp_path, hold=hold)
    edge, rise = first_division(float(hold[:-1]) * 1e-12)
    assert (-edge) % 4 == state
    assert figures["divider_state"] == state
    # two flops of 10 ps and their bridges after the ck8 edge
    assert figures["ck2_settle_ns"] == pytest.approx(rise * 1e9 + 0.03, abs=0.01)
    # the delayed ramps reach the other start state
    assert figures["divider_states_reached"] == 2
    assert figures[f"divider_state_ramp_delay_{375 if state == 0 else 125}ps"] == 1 - state


def test_dividers_that_never_start_fail(tmp_path):
    figures = run_deck(tmp_path, hold="1u")
    assert figures["ck2_settle_ns"] == 1000
    assert figures["divider_state"] == -1
    assert figures["divider_states_reached"] == 0


@pytest.mark.parametrize("start, tau", [("1n", "2.2n"), ("3n", "0.5n")])
def test_tail_settles_within_two_percent(tmp_path, start, tau):
    figures = run_deck(tmp_path, tail=SETTLING.format(start=start, tau=tau))
    expected = float(start[:-1]) + float(tau[:-1]) * math.log(50)
    # the mean of each 125 ps window is judged, so the edge lies within one window of the exact time
    assert figures["tail_settle_ns"] == pytest.approx(expected, abs=0.13)
    assert figures["tail_sum_ma"] == pytest.approx(8.0, abs=0.02)


@pytest.mark.parametrize("tail", ["8m*time/20n", "8m + 1m*sin(6.2832e9*time)", "0"])
def test_tail_that_never_settles_fails(tmp_path, tail):
    assert run_deck(tmp_path, tail=tail)["tail_settle_ns"] == 1000


def test_missing_vector_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"i\(vdriver\)"):
        run_deck(tmp_path, renamed="Vdriver")
