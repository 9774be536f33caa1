import math
import re

import pytest

from lieedgetx.spice import ROOT, SpiceError, run_spice

# ck8 follows the bench clock through 1 kohm and 20 fF, about 19 ps late, so the bench clock's edge k
# gives a ck8 edge near 44 ps + k*125 ps; each divider is held until {hold} after the supply is final
CLOCK_PATH = """
.subckt dcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd vss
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
    # the kit's FinFETs of ser8to2's clock load as capacitors
    body = [re.sub(r"^N(\S+) \S+ (\S+) .*", r"c\1 \2 0 1f", line) for line in body]
    if renamed:
        body = [re.sub(rf"^{renamed} ", "Vrenamed ", line) for line in body]
    header = ".param vdd=0.7 rfac=1 cfac=1 cwire=1e-16"
    standins = CLOCK_PATH.format(hold=hold) + LOADS + DRIVER.format(tail=tail)
    run_spice(folder, "deck", "\n".join([title, header, standins, *body]) + "\n")
    log = (folder / "deck.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def first_division(hold):
    """Number and time of the ck8 edge that starts the stand-in dividers, released hold after the
    supply is final."""
    edge = math.ceil((1e-9 + hold - 44e-12) / 125e-12)
    return edge, 44e-12 + edge * 125e-12


@pytest.mark.parametrize("hold, state", [("350p", 1), ("475p", 0)])
def test_division_settles_when_the_dividers_start(tmp_path, hold, state):
    figures = run_deck(tmp_path, hold=hold)
    edge, rise = first_division(float(hold[:-1]) * 1e-12)
    assert (-edge) % 4 == state
    assert figures["divider_state"] == state
    # two flops of 10 ps, each with 1 ps in and half of a 10 ps edge out
    assert figures["ck2_settle_ns"] == pytest.approx(rise * 1e9 + 0.032, abs=0.005)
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


def test_blocks_are_wired_as_in_tx_analog():
    """Every block of tx_analog in the deck has tx_analog's instance name, and each of its ports on a
    clock or bias net meets the same net as in tx_analog."""
    nets = {"ckin", "ibias", "ck8", "ck8b", "ck4", "ck4b", "ck2", "ck2b", "clkp", "clkn", "vbn", "en", "txp", "txn"}

    def instances(path):
        text = re.sub(r"\n\+", " ", path.read_text())
        return {line.split()[0].lower(): line.split()[1:] for line in text.splitlines() if re.match(r"^X\w+\s", line)}

    design = instances(ROOT / "spice" / "tx_analog.sp")
    deck = instances(ROOT / "benches" / "startup.sp")
    for name in ("xdcc", "xdiv4", "xdiv2", "xclkbuf", "xmux_pre", "xmux_main", "xmux_post", "xbias", "xdrv", "xpad"):
        assert deck[name][-1] == design[name][-1]
        assert len(deck[name]) == len(design[name])
        for ours, theirs in zip(deck[name], design[name]):
            if theirs in nets:
                assert ours == theirs, f"{name}: {ours} where tx_analog has {theirs}"


def gate_fins(netlist, cell, ports):
    """{(port, model): fins} of every FinFET gate in cell, through its own subcircuits, on the given ports."""
    text = re.sub(r"\n\+", " ", netlist)
    cells = {match[1].lower(): ([word for word in match[2].split() if "=" not in word], match[3].splitlines())
             for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)}
    found = {}
    _, body = cells[cell]
    for line in body:
        words = line.split()
        if words and words[0][0] in "Nn" and words[2] in ports:
            key = (ports[words[2]], words[5])
            found[key] = found.get(key, 0) + int(re.search(r"nfin=(\d+)", line)[1])
        elif words and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            inner = {port: ports[node] for port, node in zip(cells[nodes[-1].lower()][0], nodes[:-1]) if node in ports}
            for key, fins in gate_fins(netlist, nodes[-1].lower(), inner).items():
                found[key] = found.get(key, 0) + fins
    return found


def test_ser8to2_load_has_its_gate_fins():
    clocks = ("ck2", "ck2b", "ck4", "ck4b", "ck8", "ck8b")
    design = gate_fins((ROOT / "spice" / "ser8to2.sp").read_text(), "ser8to2", {net: net for net in clocks})
    deck = (ROOT / "benches" / "startup.sp").read_text()
    load = {(gate, model): int(fins) for gate, model, fins in
            re.findall(r"^Nser_\w+ \S+ (\S+) \S+ \S+ (\S+) nfin=(\d+)$", deck, re.MULTILINE)}
    assert len(design) == 12
    assert load == design


def test_gate_fins_follow_a_subcircuit_port_once():
    netlist = """.subckt inner a b
n1 x a x x nmos_lvt nfin=3
n2 x b x x pmos_lvt nfin=2
.ends inner
.subckt outer ck ckb
xone ck ckb inner
xtwo ckb ck inner
n3 y ck y y nmos_lvt nfin=5
.ends outer
"""
    found = gate_fins(netlist, "outer", {"ck": "ck", "ckb": "ckb"})
    assert found == {("ck", "nmos_lvt"): 8, ("ck", "pmos_lvt"): 2, ("ckb", "nmos_lvt"): 3, ("ckb", "pmos_lvt"): 2}
