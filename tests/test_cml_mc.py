import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from lieedgetx import cml_mc as mc, measure
from lieedgetx.mismatch import SIGMA, offset
from lieedgetx.spice import SpiceError
from lieedgetx.transmitter import OptionError

# a clock buffer crossing at 100 ps + 62.5 ps k, so that the centres lie at 131.25 ps + 62.5 ps k
TIME = np.arange(0, mc.STOP + mc.STEP / 2, mc.STEP)
CLOCK = 0.18 * np.sin(2 * math.pi * (TIME - 100e-12) / mc.PERIOD)
CENTRES = [131.25e-12 + 62.5e-12 * k for k in range(18)]
EXPECTED = [t for t in CENTRES if any(start <= t <= stop for start, stop in mc.WINDOWS)]


def columns(**changes):
    """Every vector of a run: each output pair 0.35 V apart, each tail 0.12 V over a VDSAT of 0.08 V
    with 2 mA, and changes by vector name."""
    values = {"v(clkp)": 0.5 + CLOCK, "v(clkn)": 0.5 - CLOCK}
    for stage, (positive, negative) in mc.OUTPUTS.items():
        if stage != "xclkbuf":
            values[f"v({positive})"] = np.full(TIME.size, 0.6)
            values[f"v({negative})"] = np.full(TIME.size, 0.25)
        values[f"v({stage}.tail)"] = np.full(TIME.size, 0.12)
        values[f"@n.{stage}.ntail[vdssat]"] = np.full(TIME.size, 0.08)
        values[f"@n.{stage}.ntail[ids]"] = np.full(TIME.size, 2e-3 / 40)
    values.update(changes)
    return values


def write_table(path, values, time=TIME):
    data = np.column_stack([time] + [values[name] for name in mc.VECTORS])
    header = "time " + " ".join(mc.VECTORS)
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return path


def dip(at, depth, base, width=10e-12):
    """base with a dip of depth centred at time at."""
    return base - depth * np.exp(-((TIME - at) / width) ** 2)


# centres of the half periods

def test_centres_lie_midway_between_clock_crossings():
    found = mc.centres(TIME, 0.5 + CLOCK, 0.5 - CLOCK)
    assert found == pytest.approx(EXPECTED, abs=0.01e-12)


def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossings(time, np.array([-1.0, 1.0, 3.0, -1.0])) == pytest.approx([0.5, 2.75])


def test_a_clock_that_stops_fails():
    stopped = np.where(TIME < 700e-12, CLOCK, 0.18)
    with pytest.raises(SpiceError, match="half-period centres"):
        mc.centres(TIME, 0.5 + stopped, 0.5 - stopped)


# readings of one run

def test_known_levels_are_read(tmp_path):
    readings = mc.read_run(write_table(tmp_path / "cml.dat", columns()))
    assert readings["xmux_main"].swing == pytest.approx(0.35, abs=1e-6)
    assert readings["xmux_main"].margin == pytest.approx(0.04, abs=1e-6)
    assert readings["xmux_main"].current == pytest.approx(5e-5)
    assert readings["xclkbuf"].swing == pytest.approx(0.36, abs=1e-4)


def test_the_least_swing_and_margin_are_taken_at_a_centre(tmp_path):
    centre = EXPECTED[3]
    values = columns(**{"v(prep)": dip(centre, 0.05, np.full(TIME.size, 0.6)),
                        "v(xmux_post.tail)": dip(centre, 0.03, np.full(TIME.size, 0.12)),
                        "@n.xclkbuf.ntail[vdssat]": dip(centre, -0.05, np.full(TIME.size, 0.08))})
    readings = mc.read_run(write_table(tmp_path / "cml.dat", values))
    assert readings["xmux_pre"].swing == pytest.approx(0.30, abs=1e-4)
    assert readings["xmux_post"].margin == pytest.approx(0.01, abs=1e-4)
    assert readings["xclkbuf"].margin == pytest.approx(-0.01, abs=1e-4)
    assert readings["xmux_main"].margin == pytest.approx(0.04, abs=1e-6)


def test_a_dip_between_centres_is_not_read(tmp_path):
    between = EXPECTED[3] + 31.25e-12
    values = columns(**{"v(xmux_main.tail)": dip(between, 0.1, np.full(TIME.size, 0.12), 3e-12)})
    readings = mc.read_run(write_table(tmp_path / "cml.dat", values))
    assert readings["xmux_main"].margin == pytest.approx(0.04, abs=1e-6)


def test_a_swing_of_either_sign_reads_its_size(tmp_path):
    values = columns(**{"v(postp)": np.full(TIME.size, 0.25), "v(postn)": np.full(TIME.size, 0.62)})
    assert mc.read_run(write_table(tmp_path / "cml.dat", values))["xmux_post"].swing == pytest.approx(0.37)


def test_a_missing_short_or_garbled_table_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        mc.read_run(tmp_path / "missing.dat")
    short = TIME < 0.5 * mc.STOP
    write_table(tmp_path / "short.dat", {name: value[short] for name, value in columns().items()}, TIME[short])
    with pytest.raises(SpiceError, match="ends at"):
        mc.read_run(tmp_path / "short.dat")
    garbled = columns(**{"v(mainp)": np.where(TIME > 500e-12, np.nan, 0.6)})
    with pytest.raises(SpiceError, match="not a number"):
        mc.read_run(write_table(tmp_path / "nan.dat", garbled))
    (tmp_path / "columns.dat").write_text("time v(clkp)\n" + "".join(f"{t:.6e} 0.5\n" for t in TIME))
    with pytest.raises(SpiceError, match="not the table"):
        mc.read_run(tmp_path / "columns.dat")


def test_a_tail_without_current_fails(tmp_path):
    values = columns(**{"@n.xmux_pre.ntail[ids]": np.zeros(TIME.size)})
    with pytest.raises(SpiceError, match="no current"):
        mc.read_run(write_table(tmp_path / "cml.dat", values))


# figures over the seeds

def readings(clock=(0.36, 0.04, 1.0), pre=(0.35, 0.03, 1.0), main=(0.35, 0.03, 1.0), post=(0.35, 0.03, 1.0)):
    return {stage: mc.Reading(*values) for stage, values in zip(mc.OUTPUTS, (clock, pre, main, post))}


def test_least_swing_margin_and_current_sigma_of_a_known_set():
    draws = {1: readings(main=(0.31, 0.012, 1.02)), 2: readings(clock=(0.33, -0.004, 0.98))}
    figures = mc.summary(draws, readings())
    assert figures["mux_swing_least_v"] == pytest.approx(0.31)
    assert figures["clkbuf_swing_least_v"] == pytest.approx(0.33)
    assert figures["mux_tail_margin_least_mv"] == pytest.approx(12.0)
    assert figures["clkbuf_tail_margin_least_mv"] == pytest.approx(-4.0)
    assert figures["swing_least_v"] == pytest.approx(0.31)
    assert figures["tail_margin_least_mv"] == pytest.approx(-4.0)
    assert figures["clkbuf_current_sigma_pct"] == pytest.approx(math.sqrt(2))
    assert figures["mux_current_sigma_pct"] == pytest.approx(100 * float(np.std([0, 0, 0.02, 0, 0, 0], ddof=1)))
    assert figures["mux_nominal_swing_v"] == pytest.approx(0.35)
    assert figures["mux_nominal_tail_margin_mv"] == pytest.approx(30.0)
    assert (figures["seeds_swing_under_300mv"], figures["seeds_tail_margin_negative"], figures["seeds"]) == (0, 1, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_either_order_is_taken(order):
    sets = [readings(pre=(0.29, 0.02, 1.0), post=(0.34, -0.002, 1.0)),
            readings(clock=(0.31, 0.001, 1.0), main=(0.32, -0.006, 1.0)),
            readings(post=(0.30, 0.005, 1.0))]
    draws = dict(zip((1, 2, 3), sets[::order]))
    figures = mc.summary(draws, readings())
    assert figures["mux_swing_least_v"] == pytest.approx(0.29)
    assert figures["clkbuf_swing_least_v"] == pytest.approx(0.31)
    assert figures["mux_tail_margin_least_mv"] == pytest.approx(-6.0)
    assert figures["clkbuf_tail_margin_least_mv"] == pytest.approx(1.0)
    assert figures["tail_margin_least_mv"] == pytest.approx(-6.0)
    assert (figures["seeds_swing_under_300mv"], figures["seeds_tail_margin_negative"]) == (1, 2)


@pytest.mark.parametrize("draws, nominal, message", [
    ({1: readings()}, readings(), "two seeds"),
    ({1: readings(), 2: {stage: reading for stage, reading in readings().items() if stage != "xmux_post"}},
     readings(), "stages"),
    ({1: readings(), 2: readings(pre=(math.nan, 0.03, 1.0))}, readings(), "not a number"),
    ({1: readings(), 2: readings()}, readings(clock=(0.36, math.inf, 1.0)), "nominal"),
])
def test_too_few_seeds_a_missing_stage_or_a_garbled_reading_fails(draws, nominal, message):
    with pytest.raises(SpiceError, match=message):
        mc.summary(draws, nominal)


# the deck's draws

NETLIST = """.subckt bias ibias en vbn vdd vss
Nslice ibias ibias vss vss nmos_lvt nfin=2
.ends bias
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
Ndiode tail_gate tail_gate vss vss nmos_lvt nfin=1 m=120
.ends cml_clkbuf
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
Ntail tail tail_gate vss vss nmos_lvt nfin=60 m=40
.ends cml_mux
.subckt ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss
Nmain txp mainp vss vss nmos_rvt nfin=12
.ends ffe_driver
.subckt pad txp txn vdd vss
cp txp vss 150f
.ends pad
"""


def drawn(text):
    return [(line.split()[0], float(re.search(r"delvtrand=(\S+)", line).group(1)))
            for line in text.splitlines() if "delvtrand" in line]


def test_a_seed_draws_each_device_as_the_lane_does():
    values = drawn(mc.deck("t", "", NETLIST, seed=7))
    assert ("Ndiode", pytest.approx(offset(7, "xclkbuf.ndiode", SIGMA / math.sqrt(120)), rel=1e-5)) in values
    for tap in ("pre", "main", "post"):
        expected = offset(7, f"xmux_{tap}.ntail", SIGMA / math.sqrt(40))
        assert ("Ntail", pytest.approx(expected, rel=1e-5)) in values
    assert ("Nslice", pytest.approx(offset(7, "xbias.nslice"), rel=1e-5)) in values
    assert ("Nmain", pytest.approx(offset(7, "xdrv.nmain"), rel=1e-5)) in values
    assert len(values) == 6


def test_the_nominal_deck_draws_nothing_and_saves_every_vector():
    text = mc.deck("t", "", NETLIST)
    assert "delvtrand" not in text
    saved = re.search(r"^save (.*)$", text, re.MULTILINE).group(1).split()
    assert set(mc.VECTORS) | {"v(vbn)"} == set(saved)
    assert re.search(r"^wrdata cml\.dat (.*)$", text, re.MULTILINE).group(1).split() == mc.VECTORS


# options

@pytest.mark.parametrize("options, message", [
    (["--corner", "nokit"], "not one of the locked corners"),
    (["--seeds", "0,1"], "positive integers"),
    (["--seeds", "1,x"], "positive integers"),
    (["--seeds", "3,3"], "each once"),
    (["--seeds", "3"], "two seeds"),
])
def test_a_bad_option_is_refused_before_any_run(options, message, monkeypatch):
    monkeypatch.setattr(mc, "kit_files", lambda *args: pytest.fail("the kit was read"))
    with pytest.raises(OptionError, match=message):
        mc.main(options)


def test_the_default_is_16_seeds_at_the_signoff_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    args = mc.parse([])
    assert (args.corner, args.vdd, args.seeds) == ("ss", 0.665, tuple(range(1, 17)))


# failures end the bench with one line and a non-zero exit

def test_a_missing_cell_fails_the_bench(tmp_path):
    (tmp_path / "cells.sp").write_text((mc.ROOT / "spice" / "bias.sp").read_text())
    env = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(mc.ROOT / "build" / "kit" / "tt.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.sp"))
    result = subprocess.run([sys.executable, "-m", "lieedgetx.cml_mc"], cwd=mc.ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert result.stderr.strip() == "cml_mc: the netlist has no subcircuit cml_clkbuf"
    assert "cpu_s" not in result.stdout
