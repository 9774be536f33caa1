import re

import pytest

from lieedgetx.spice import ROOT, SpiceError, run_spice

STANDINS = """
.model standin_diode d
.model standin_nmos bsimcmg_va type=1
.subckt bias ibias en vbn vdd vss
r1 ibias vss 4k
r2 ibias vbn 1k
.ends bias
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
r1 ck8 clkp 1k
r2 ck8b clkn 1k
rtail vdd tail 10k
ntail tail vdd vss vss standin_nmos
.ends cml_clkbuf
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
r1 h outp 1k
r2 hb outn 1k
rshift vdd load 30
rload load tail 10k
ntail tail vdd vss vss standin_nmos
.ends cml_mux
.subckt ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5
+ vbn txp txn vdd vss
rp vdd txp 45
rn vdd txn 55
rpn txp txn 400
{diode}
.ends ffe_driver
"""


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def figures(folder, diode="", standins=STANDINS):
    """Every figure that benches/rout.sp prints with resistor stand-ins in place of the cells."""
    title, *body = (ROOT / "benches" / "rout.sp").read_text().splitlines()
    body = [line for line in body if not line.startswith(".include ../spice/")]
    header = ".param vdd=0.7 rfac=1 cfac=1 cwire=1e-16"
    run_spice(folder, "deck", "\n".join([title, header, standins.format(diode=diode), *body]) + "\n")
    log = (folder / "deck.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def run_deck(folder, diode="", standins=STANDINS):
    """The lowest and highest resistance that the deck prints."""
    printed = figures(folder, diode, standins)
    if not {"rout_min_ohm", "rout_max_ohm"} <= set(printed):
        raise SpiceError(f"the deck printed {sorted(printed)}")
    return printed["rout_min_ohm"], printed["rout_max_ohm"]


def test_resistor_driver_gives_each_side(tmp_path):
    low, high = run_deck(tmp_path)
    assert low == pytest.approx(parallel(45, 400), abs=0.01)
    assert high == pytest.approx(parallel(55, 400), abs=0.01)


def test_lowest_state_is_found_whichever_data_state_holds_it(tmp_path):
    # a diode from txp into one mux output loads txp only while that output is low, so in the even data
    # states for mainp and in the odd ones for mainn
    even = run_deck(tmp_path / "mainp", "d1 txp mainp standin_diode")
    odd = run_deck(tmp_path / "mainn", "d1 txp mainn standin_diode")
    assert even[0] < parallel(45, 400) - 0.5
    assert even[0] == pytest.approx(odd[0], abs=1e-3)
    assert even[1] == odd[1] == pytest.approx(parallel(55, 400), abs=0.01)


def test_deck_without_the_driver_fails(tmp_path):
    without = STANDINS[:STANDINS.index(".subckt ffe_driver")]
    with pytest.raises(SpiceError):
        run_deck(tmp_path, standins=without)


def code_is(pre, post):
    """A stand-in factor that is 1 at exactly this code of the driver's code pins."""
    bits = [(f"pre{bit}", pre >> bit & 1) for bit in range(4)] + [(f"post{bit}", post >> bit & 1) for bit in range(6)]
    return "*".join(f"(v({pin}) {'>' if high else '<'} 0.35)" for pin, high in bits)


def test_coverage_is_printed(tmp_path):
    printed = figures(tmp_path)
    assert (printed["codes_checked"], printed["states_checked"], printed["points_run"]) == (156, 1248, 3744)
    assert printed["codes_retried"] == 0


@pytest.mark.parametrize("low_side, high_side", [(0, 1), (1, 0)])
def test_extremes_at_inner_edge_codes_are_found_and_placed(tmp_path, low_side, high_side):
    # 100 ohm more on one side at pre 7, post 0 and a negative 200 ohm on the other at pre 15, post 40,
    # codes that the four corners of the code square miss, each beyond the other side's own value
    low_pin, high_pin = ("txp", "txn")[low_side], ("txp", "txn")[high_side]
    extra = (f"bextra_low {low_pin} vdd i = (v({low_pin}) - v(vdd))/100*{code_is(7, 0)}\n"
             f"bextra_high {high_pin} vdd i = -(v({high_pin}) - v(vdd))/200*{code_is(15, 40)}")
    printed = figures(tmp_path, extra)
    resistance = (45, 55)
    assert printed["rout_min_ohm"] == pytest.approx(parallel(resistance[low_side], 400, 100), abs=0.01)
    assert (printed["rout_min_pre"], printed["rout_min_post"], printed["rout_min_side"]) == (7, 0, low_side)
    expected = 1 / (1 / resistance[high_side] + 1 / 400 - 1 / 200)
    assert printed["rout_max_ohm"] == pytest.approx(expected, abs=0.01)
    assert (printed["rout_max_pre"], printed["rout_max_post"], printed["rout_max_side"]) == (15, 40, high_side)


def test_worst_state_is_named(tmp_path):
    # the diode loads txp while mainp is low, in the states whose main bit is 0
    printed = figures(tmp_path, "d1 txp mainp standin_diode")
    assert printed["rout_min_side"] == 0
    assert int(printed["rout_min_state"]) % 2 == 0


def test_step_against_the_edge_direction_is_measured(tmp_path):
    # conductance on txp rises by 0.1 mS a pre code, except at pre 9 where it falls back by 0.1 mS, so
    # rout falls along both pre edges and rises once, from pre 8 to 9
    code = "(v(pre0) + 2*v(pre1) + 4*v(pre2) + 8*v(pre3))/0.7"
    bump = "*".join(f"(v(pre{bit}) {'>' if 9 >> bit & 1 else '<'} 0.35)" for bit in range(4))
    extra = f"bextra txp vdd i = (v(txp) - v(vdd))*(100u*{code} - 200u*{bump})"
    printed = figures(tmp_path, extra)
    expected = 1000 * (1 / (1 / 45 + 1 / 400 + 700e-6) - 1 / (1 / 45 + 1 / 400 + 800e-6))
    assert printed["reverse_mohm"] == pytest.approx(expected, rel=1e-3)
    assert printed["rout_min_ohm"] == pytest.approx(parallel(45, 400, 1 / 1.5e-3), abs=0.01)


def test_monotonic_driver_has_no_reverse_step(tmp_path):
    code = "(v(post0) + 2*v(post1) + 4*v(post2) + 8*v(post3) + 16*v(post4) + 32*v(post5))/0.7"
    printed = figures(tmp_path, f"bextra txn vdd i = -(v(txn) - v(vdd))*10u*{code}")
    assert printed["reverse_mohm"] == pytest.approx(0, abs=1e-3)
    assert printed["rout_max_ohm"] == pytest.approx(1 / (1 / 55 + 1 / 400 - 630e-6), abs=0.01)
    assert (printed["rout_max_post"], printed["rout_max_side"]) == (63, 1)


def test_failed_operating_point_fails_the_deck(tmp_path):
    # at pre 9, post 63 a node whose equation x + (1 + x^2) = 0 has no real root
    extra = f"rtrap trap 0 1\nbtrap trap 0 i = {code_is(9, 63)}*(1 + v(trap)*v(trap))"
    with pytest.raises(SpiceError):
        figures(tmp_path, extra)
    log = (tmp_path / "deck.log").read_text()
    assert "failed at pre 9, post 63" in log
    assert not re.search(r"^rout_max_ohm = ", log, re.MULTILINE)


def test_false_solution_fails_the_deck(tmp_path):
    # 10 mA drawn from vbn at pre 3, post 0 puts it far below ground, as a false gmin solution would
    with pytest.raises(SpiceError):
        figures(tmp_path, f"bfalse vbn 0 i = 10m*{code_is(3, 0)}")
    assert "failed at pre 3, post 0" in (tmp_path / "deck.log").read_text()
