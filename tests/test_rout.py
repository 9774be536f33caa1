import re

import pytest

from lieedgetx.spice import ROOT, SpiceError, run_spice

STANDINS = """
.model standin_diode d
.model standin_nmos bsimcmg_va type=1
.subckt bias ibias en vbn vdd vss
r1 ibias vbn 1k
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


def run_deck(folder, diode="", standins=STANDINS):
    """benches/rout.sp with resistor stand-ins in place of the cells, and its printed resistances."""
    title, *body = (ROOT / "benches" / "rout.sp").read_text().splitlines()
    body = [line for line in body if not line.startswith(".include ../spice/")]
    header = ".param vdd=0.7 rfac=1 cfac=1 cwire=1e-16"
    run_spice(folder, "deck", "\n".join([title, header, standins.format(diode=diode), *body]) + "\n")
    log = (folder / "deck.log").read_text()
    printed = dict(re.findall(r"^(rout_m\w+_ohm) = (\S+)", log, re.MULTILINE))
    if set(printed) != {"rout_min_ohm", "rout_max_ohm"}:
        raise SpiceError(f"the deck printed {sorted(printed)}")
    return float(printed["rout_min_ohm"]), float(printed["rout_max_ohm"])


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
