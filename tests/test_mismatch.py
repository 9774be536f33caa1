import os
import re
import subprocess

import numpy as np
import pytest

from lieedgetx import mismatch
from lieedgetx.spice import ROOT

UNIT = """.subckt unit a b vss
N1 a b vss vss nmos_lvt nfin=2
N2 b a vss vss nmos_lvt nfin=2
.ends unit
"""
ARRAY = """.subckt array a b vss
X1 a b vss unit
X2 a b vss
+ unit
.ends array
"""


def offsets(deck):
    return {line.split()[0] + "@" + str(index): float(re.search(r"delvtrand=(\S+)", line).group(1))
            for index, line in enumerate(deck.splitlines()) if "delvtrand" in line}


def values(deck):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", deck)]


def test_every_unit_of_an_array_draws_its_own_offset():
    deck = mismatch.apply("title\n" + UNIT + ARRAY + "Xa p q 0 array\nNbench p q 0 0 nmos_lvt nfin=1\n.end\n", seed=1)
    drawn = values(deck)
    assert len(drawn) == 4
    assert len(set(drawn)) == 4
    assert "Nbench p q 0 0 nmos_lvt nfin=1" in deck.splitlines()
    assert deck.rstrip().endswith(".end")


def test_a_seed_repeats_and_another_seed_differs():
    text = "title\n" + UNIT + ARRAY + "Xa p q 0 array\n.end\n"
    assert mismatch.apply(text, seed=3) == mismatch.apply(text, seed=3)
    assert values(mismatch.apply(text, seed=3)) != values(mismatch.apply(text, seed=4))


def test_a_block_draws_the_same_offsets_alone_and_inside_the_lane_wrapper():
    wrapper = ".subckt tx_analog p q vss\nXdcc p q vss array\n.ends tx_analog\n"
    alone = mismatch.apply("title\n" + UNIT + ARRAY + "xdcc p q 0 array\n.end\n", seed=7)
    inside = mismatch.apply("title\n" + UNIT + ARRAY + wrapper + "xtx p q 0 tx_analog\n.end\n", seed=7)
    assert sorted(values(alone)) == sorted(values(inside))


def test_the_spread_is_the_stated_sigma():
    drawn = np.array([mismatch.offset(5, f"x{index}.n1") for index in range(4000)])
    assert np.std(drawn) == pytest.approx(mismatch.SIGMA, rel=0.05)
    assert abs(np.mean(drawn)) < 0.1 * mismatch.SIGMA
    doubled = np.array([mismatch.offset(5, f"x{index}.n1", sigma=0.024) for index in range(4000)])
    assert np.std(doubled) == pytest.approx(0.024, rel=0.05)


def test_control_lines_and_the_header_stay_in_place():
    text = ("title\n.include models.pm\n.param vdd=0.7\n" + UNIT + "Xa p q 0 unit\n"
            ".control\nx = 1\n.endc\n.end\n")
    lines = mismatch.apply(text, seed=1).splitlines()
    assert lines[:3] == ["title", ".include models.pm", ".param vdd=0.7"]
    assert lines.index(".control") > max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    assert "x = 1" in lines


@pytest.mark.parametrize("text, message", [
    ("title\n.subckt unit a vss\nN1 a a vss vss nmos_lvt nfin=1 delvtrand=0.01\n.ends unit\nXa p 0 unit\n.end\n", "already"),
    ("title\nXa p 0 missing\n.end\n", "no subcircuit"),
    ("title\n.subckt unit a vss\nN1 a a vss vss nmos_lvt nfin=1\nXa p 0 unit\n.end\n", "no .ends"),
    ("title\n.subckt outer a\n.subckt inner a\n.ends inner\n.ends outer\n.end\n", "holds another"),
])
def test_a_deck_that_cannot_be_drawn_fails(text, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.apply(text, seed=1)


def test_ngspice_runs_the_drawn_deck_and_equal_devices_differ(tmp_path):
    kit = os.environ["PDK_ROOT"] + "/asap7/models"
    deck = f"""mismatch pair
.include {kit}/ngspice/7nm_TT.pm
.subckt half d g vss
N1 d g vss vss nmos_lvt nfin=4
.ends half
vg g 0 0.35
va a 0 0.7
vb b 0 0.7
Xa a g 0 half
Xb b g 0 half
.control
op
print i(va) i(vb)
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/osdi/bsimcmg.osdi\n")
    (tmp_path / "pair.sp").write_text(mismatch.apply(deck, seed=2, sigma=0.03))
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True)
    currents = [float(value) for value in re.findall(r"i\(v[ab]\) = (\S+)", result.stdout)]
    assert len(currents) == 2
    assert abs(currents[0] / currents[1] - 1) > 0.02


SLICE = """.subckt slice a b vss params: units=1
N1 a b vss vss nmos_lvt nfin=1 m={units}
N2 b a vss vss nmos_lvt nfin=1 m=4
N3 a a vss vss nmos_lvt nfin=1
.ends slice
"""


def test_a_device_drawn_m_times_draws_sigma_over_the_root_of_m():
    deck = mismatch.apply("title\n" + SLICE + "Xs p q 0 slice units=16\n.end\n", seed=2)
    drawn = dict(re.findall(r"^(N\d) .*delvtrand=(\S+)", deck, flags=re.MULTILINE))
    assert float(drawn["N1"]) == pytest.approx(mismatch.offset(2, "xs.n1", mismatch.SIGMA / 4), rel=1e-6)
    assert float(drawn["N2"]) == pytest.approx(mismatch.offset(2, "xs.n2", mismatch.SIGMA / 2), rel=1e-6)
    assert float(drawn["N3"]) == pytest.approx(mismatch.offset(2, "xs.n3", mismatch.SIGMA), rel=1e-6)


def test_m_takes_the_subcircuit_default_and_a_parent_s_expression():
    parent = ".subckt pair a b vss params: count=2\nXs a b vss slice units={count*4}\n.ends pair\n"
    alone = mismatch.apply("title\n" + SLICE + "Xs p q 0 slice\n.end\n", seed=2)
    nested = mismatch.apply("title\n" + SLICE + parent + "Xp p q 0 pair\n.end\n", seed=2)
    first = float(re.search(r"^N1 .*delvtrand=(\S+)", alone, flags=re.MULTILINE).group(1))
    inner = float(re.search(r"^N1 .*delvtrand=(\S+)", nested, flags=re.MULTILINE).group(1))
    assert first == pytest.approx(mismatch.offset(2, "xs.n1", mismatch.SIGMA), rel=1e-6)
    assert inner == pytest.approx(mismatch.offset(2, "xp.xs.n1", mismatch.SIGMA / 8 ** 0.5), rel=1e-6)


@pytest.mark.parametrize("m", ["{size}", "2.5", "0", "{units/3}"])
def test_an_m_that_is_no_whole_count_is_refused(m):
    body = f".subckt bad a b vss params: units=1\nN1 a b vss vss nmos_lvt nfin=1 m={m}\n.ends bad\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("title\n" + body + "Xb p q 0 bad\n.end\n", seed=1)


def test_each_driver_weight_is_one_slice_drawn_m_times():
    driver = (ROOT / "spice" / "ffe_driver.sp").read_text()
    ports = driver.splitlines()[0].split()[2:]
    spreads = {}

    def record(seed, path, sigma=mismatch.SIGMA):
        spreads[path] = sigma
        return 0.0

    mismatch.apply("title\n" + driver + f"Xdrv {' '.join(ports)} ffe_driver\n.end\n", seed=1, draw=record)
    # 60 slice devices, 80 in the code steering and 3 in the fixed main part
    assert len(spreads) == 143
    devices = ("nmain_p", "nmain_n", "ntap_p", "ntap_n", "nmain_tail", "ntap_tail")
    for tap, bits in (("post", 6), ("pre", 4)):
        for bit in range(bits):
            for device in devices:
                assert spreads[f"xdrv.x{tap}{bit}.{device}"] == pytest.approx(mismatch.SIGMA / 2 ** (bit / 2))

    # the fixed main part averages over its 149 half units on each line
    for device in ("nmain_p", "nmain_n", "nmain_tail"):
        assert spreads[f"xdrv.{device}"] == pytest.approx(mismatch.SIGMA / 149 ** 0.5)

    # the kit's FinFETs ignore m on an instance, so it sits on every line of the slice
    for name in ("ffe_post_unit", "ffe_pre_unit"):
        body = re.search(rf"^\.subckt {name} .*?^\.ends", driver, flags=re.MULTILINE | re.DOTALL).group(0)
        lines = [line for line in body.splitlines() if line[:1] in "NR"]
        assert len(lines) == 8 and all(line.endswith(" m={units}") for line in lines)


def test_aliased_instances_draw_as_their_own_seed_and_path_alone():
    text = "title\n" + UNIT + "Xone p q 0 unit\nXtwo r s 0 unit\n.end\n"
    both = mismatch.apply(text, seed=1, aliases={"Xone": (7, "xa"), "xtwo": (9, "xa")})
    alone = [mismatch.apply("title\n" + UNIT + "Xa p q 0 unit\n.end\n", seed=seed) for seed in (7, 9)]
    assert values(both) == values(alone[0]) + values(alone[1])
    assert len(set(values(both))) == 4


def test_an_alias_of_no_instance_is_refused():
    with pytest.raises(mismatch.MismatchError, match="no top-level instance"):
        mismatch.apply("title\n" + UNIT + "Xa p q 0 unit\n.end\n", seed=1, aliases={"xb": (2, "xa")})


def test_the_draw_function_gives_each_offset_from_seed_path_and_spread():
    calls = []

    def draw(seed, path, spread):
        calls.append((seed, path, spread))
        return 0.001 * len(calls)

    deck = mismatch.apply("title\n" + SLICE + "Xs p q 0 slice units=4\n.end\n", seed=3, draw=draw)
    assert calls == [(3, "xs.n1", pytest.approx(mismatch.SIGMA / 2)), (3, "xs.n2", pytest.approx(mismatch.SIGMA / 2)),
                     (3, "xs.n3", pytest.approx(mismatch.SIGMA))]
    assert values(deck) == pytest.approx([0.001, 0.002, 0.003])


def test_spreads_list_every_drawn_line_with_its_one_sigma():
    found = mismatch.spreads("title\n" + SLICE + "Xs p q 0 slice units=9\nNbench p q 0 0 nmos_lvt nfin=1\n.end\n")
    assert found == {"xs.n1": pytest.approx(mismatch.SIGMA / 3), "xs.n2": pytest.approx(mismatch.SIGMA / 2),
                     "xs.n3": pytest.approx(mismatch.SIGMA)}


def test_one_device_alone_takes_its_one_sigma_and_the_rest_none():
    text = "title\n" + SLICE + "Xs p q 0 slice units=9\nXt p q 0 slice\n.end\n"
    deck = mismatch.one_device(text, "xs.n1")
    drawn = [float(value) for value in re.findall(r"delvtrand=(\S+)", deck)]
    assert len(drawn) == 6
    assert sorted(drawn)[-1] == pytest.approx(mismatch.SIGMA / 3, rel=1e-5)
    assert sorted(drawn)[:-1] == [0.0] * 5
    lowered = [float(value) for value in re.findall(r"delvtrand=(\S+)", mismatch.one_device(text, "xt.n2", sign=-1))]
    assert min(lowered) == pytest.approx(-mismatch.SIGMA / 2, rel=1e-5) and max(lowered) == 0.0


def test_one_device_of_no_such_line_is_refused():
    with pytest.raises(mismatch.MismatchError, match="xs.n9"):
        mismatch.one_device("title\n" + SLICE + "Xs p q 0 slice\n.end\n", "xs.n9")
