import re

import pytest

from lieedgetx.spice import ROOT, SpiceError, run_spice

STANDINS = """
.model standin_diode d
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


def test_coverage_is_printed(tmp_path):
    printed = figures(tmp_path)
    assert (printed["codes_checked"], printed["states_checked"], printed["points_run"]) == (4, 32, 96)


def test_place_of_each_extreme_is_named(tmp_path):
    # 400 ohm more on txp at pre 15, post 0 and a negative 2 kohm on txn at pre 0, post 63
    extra = ("bextra_p txp vdd i = (v(txp) - v(vdd))/400*(v(pre0) > 0.35)*(v(post0) < 0.35)\n"
             "bextra_n txn vdd i = -(v(txn) - v(vdd))/2000*(v(pre0) < 0.35)*(v(post0) > 0.35)")
    printed = figures(tmp_path, extra)
    assert printed["rout_min_ohm"] == pytest.approx(parallel(45, 400, 400), abs=0.01)
    assert (printed["rout_min_pre"], printed["rout_min_post"], printed["rout_min_side"]) == (15, 0, 0)
    assert printed["rout_max_ohm"] == pytest.approx(1 / (1 / 55 + 1 / 400 - 1 / 2000), abs=0.01)
    assert (printed["rout_max_pre"], printed["rout_max_post"], printed["rout_max_side"]) == (0, 63, 1)


def test_worst_state_is_named(tmp_path):
    # the diode loads txp while mainp is low, in the states whose main bit is 0
    printed = figures(tmp_path, "d1 txp mainp standin_diode")
    assert printed["rout_min_side"] == 0
    assert int(printed["rout_min_state"]) % 2 == 0
