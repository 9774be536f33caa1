import numpy as np
import pytest

from lieedgetx import lane, spice, spicelog, transmitter
from lieedgetx.capture import Budget
from lieedgetx.prbs import prbs7

PERIOD = 125e-12


def square(time, delay=0.0, high=0.7):
    """A select of 8 GHz, high in the first half of each period after delay."""
    return np.where(((time - delay) % PERIOD) < PERIOD / 2, high, 0.0)


def stream(time, moments, vdd=0.7):
    """A CMOS stream that toggles at each moment."""
    return vdd * (np.searchsorted(np.sort(moments), time, side="right") % 2)


def columns_for(time, moments_h, moments_l):
    select = square(time)
    columns = {"clkp": select, "clkn": 0.7 - select}
    for name in lane.STREAMS:
        columns[name] = stream(time, moments_h if name.endswith("_h") else moments_l)
    return columns


def test_margins_of_streams_inside_their_halves():
    time = np.arange(0, 2e-9, 0.1e-12)
    # the select falls at 62.5 ps, so h streams may move from 62.5 to 125 ps of each period
    moments_h = 10 * PERIOD + np.array([0, 2, 4]) * PERIOD + 80e-12
    moments_l = 10 * PERIOD + np.array([0, 2, 4]) * PERIOD + 20e-12
    margins = lane.select_margins(time, columns_for(time, moments_h, moments_l), 0.7)
    assert margins["main_h"] == pytest.approx(17.5e-12, abs=0.3e-12)
    assert margins["main_l"] == pytest.approx(20e-12, abs=0.3e-12)


@pytest.mark.parametrize("late_first", [True, False])
def test_the_worst_margin_is_taken_in_either_order(late_first):
    time = np.arange(0, 2e-9, 0.1e-12)
    offsets = [80e-12, 120e-12] if late_first else [120e-12, 80e-12]
    moments_h = 10 * PERIOD + np.array([0, 2]) * PERIOD + np.array(offsets)
    margins = lane.select_margins(time, columns_for(time, moments_h, moments_h - 60e-12), 0.7)
    assert margins["pre_h"] == pytest.approx(5e-12, abs=0.3e-12)


def test_a_stream_moving_in_its_selected_half_is_negative():
    time = np.arange(0, 2e-9, 0.1e-12)
    moments_h = 10 * PERIOD + np.array([0, 2]) * PERIOD + 30e-12
    margins = lane.select_margins(time, columns_for(time, moments_h, moments_h), 0.7)
    assert margins["post_h"] < 0


def test_start_states_are_complementary():
    low, high = transmitter.start_state(0, 0.7), transmitter.start_state(1, 0.7)
    assert "v(xtx.ck4)=0 " in low and "v(xtx.ck4b)=0.7 " in low
    assert "v(xtx.ck2)=0.7 " in high and high.endswith("v(xtx.ck2b)=0")


def test_pwl_places_edges_on_each_change():
    text = spice.pwl([0, 1e-9, 2e-9], ["0", "0", "{vdd}"])
    assert text.split() == ["0.0000e+00", "0", "1.9950e-09", "0", "2.0050e-09", "{vdd}"]


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "none.dat", ["far"])
    garbled = tmp_path / "lane.dat"
    garbled.write_text("time v(far)\n" + "\n".join(f"{n} {n}" for n in range(20)))
    with pytest.raises(spice.SpiceError):
        spice.read_table(garbled, ["far", "ivdd"])
    assert spice.read_table(garbled, ["far"])[1]["far"][3] == 3


@pytest.mark.parametrize("log, failed", [
    ("Warning: singular matrix:  check node n.x1.np3#t\nNote: Dynamic gmin stepping completed\n", False),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n", False),
    ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", True),
    ("Error: unknown subckt: x1 a b foo\n", True),
    ("ERROR - Scalar connection expected, [ found\n", True),
])
def test_ngspice_logs_that_fail(log, failed):
    assert (spicelog.failure(log) is not None) == failed


def test_a_table_that_ends_early_fails(tmp_path):
    table = tmp_path / "lane.dat"
    table.write_text("time v(far)\n" + "\n".join(f"{n}e-9 {n}" for n in range(20)))
    with pytest.raises(spice.SpiceError):
        spice.read_table(table, ["far"], stop=30e-9)
    assert spice.read_table(table, ["far"], stop=19e-9)[0][-1] == pytest.approx(19e-9)


def test_every_leaf_of_spice_is_transistors():
    netlist = "\n".join((lane.ROOT / "spice" / f"{leaf}.sp").read_text() for leaf in spice.LEAVES)
    spice.check_transistors(netlist, spice.LEAVES)


@pytest.mark.parametrize("body", [
    "b1 out 0 v = v(in)\nNm1 out in 0 0 nmos_lvt nfin=1",
    "e1 out 0 in 0 10\nNm1 out in 0 0 nmos_lvt nfin=1",
    "a1 [in] [out] bridge\nNm1 out in 0 0 nmos_lvt nfin=1",
    "s1 out 0 in 0 switch\nNm1 out in 0 0 nmos_lvt nfin=1",
    "r1 out in 1k",
    "l1 out in 1n\nNm1 out in 0 0 nmos_lvt nfin=1",
    "d1 out in diode\nNm1 out in 0 0 nmos_lvt nfin=1",
    "t1 out 0 in 0 z0=50 td=10p\nNm1 out in 0 0 nmos_lvt nfin=1",
    "m1 out in 0 0 nmos_level1 w=1u l=0.1u\nNm1 out in 0 0 nmos_lvt nfin=1",
    "Nm2 out in 0 0 nmos_level1 w=1u l=0.1u\nNm1 out in 0 0 nmos_lvt nfin=1",
    "Nm2 out in 0 0\nNm1 out in 0 0 nmos_lvt nfin=1",
    ".model sw sw\nNm1 out in 0 0 nmos_lvt nfin=1",
])
def test_an_ideal_or_empty_leaf_fails(body):
    netlist = f".subckt leaf in out\n{body}\n.ends leaf\n"
    with pytest.raises(spice.SpiceError):
        spice.check_transistors(netlist, ["leaf"])


@pytest.mark.parametrize("unit", [
    "b1 out 0 v = v(in)",
    "e1 out 0 in 0 10",
    "r1 out in 1k",
])
def test_an_ideal_or_empty_unit_inside_a_leaf_fails(unit):
    netlist = (f".subckt unit in out\n{unit}\n.ends unit\n"
               ".subckt leaf in out\nx1 in mid unit\nx2 mid\n+ out unit\n.ends leaf\n")
    with pytest.raises(spice.SpiceError):
        spice.check_transistors(netlist, ["leaf"])


@pytest.mark.parametrize("line, kind", [("l1 out in 1n", "FinFET"), ("d1 out in diode", "FinFET"),
                                        ("t1 out 0 in 0 z0=50 td=10p", "FinFET"), ("m1 out in 0 0 nmos w=1u", "FinFET")])
def test_each_foreign_element_is_named(line, kind):
    netlist = f".subckt leaf in out\nNm1 out in 0 0 nmos_lvt nfin=1\n{line}\n.ends leaf\n"
    with pytest.raises(spice.SpiceError, match=kind) as error:
        spice.check_transistors(netlist, ["leaf"])
    assert line in str(error.value)


def test_a_leaf_of_transistor_units_passes():
    spice.check_transistors(".subckt leaf a b params: units=1\n.param half={units/2}\nNp a b 0 0 pmos_slvt nfin=1 m={units}\n"
                            "Rl a b {1k*rfac}\nCl a 0 {1f*cfac}\n.ends leaf\n", ["leaf"])
    netlist = (".subckt unit in out vss\nNm1 out in vss vss nmos_lvt nfin=1\n.ends unit\n"
               ".subckt leaf in out vss\nXa in mid vss unit\nXb mid\n+ out vss unit m=1\n.ends leaf\n")
    spice.check_transistors(netlist, ["leaf"])


def test_a_leaf_instancing_an_unknown_unit_fails():
    netlist = ".subckt leaf in out\nNm1 out in 0 0 nmos_lvt nfin=1\nx1 in out missing\n.ends leaf\n"
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.check_transistors(netlist, ["leaf"])


def test_a_missing_leaf_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_transistors(".subckt other a\nNm1 a a 0 0 nmos_lvt nfin=1\n.ends other\n", ["leaf"])


def test_the_header_must_load_the_corner():
    spice.check_corner(".include /kit/models/ngspice/7nm_SS.pm\n", "ss")
    with pytest.raises(spice.SpiceError):
        spice.check_corner(".include /kit/models/ngspice/7nm_TT.pm\n", "ff")


@pytest.mark.parametrize("argv, words", [
    (["--codes", "16,0"], "outside pre 0 to 15"),
    (["--codes", "0,64"], "outside pre 0 to 15 and post 0 to 63"),
    (["--codes=-1,3"], "outside"),
    (["--trim", "low"], "invalid int value"),
    (["--bench", "eye"], "invalid choice"),
    (["--codes", "10,56"], "3*pre + 2*post = 142, over 140"),
    (["--codes", "7"], "two integers"),
    (["--codes", "7,4x"], "two integers"),
    (["--corner", "nokit"], "not one of the locked corners"),
    (["--codes", "7,45", "--trim", "128"], "trim 128"),
    (["--trim", "30"], "goes with --codes"),
    (["--standins", "dcc"], "stand-ins have no model"),
    (["--standins", "nothing", "--codes", "7,45"], "no such block"),
    (["--step", "abc"], "--step takes a time"),
    (["--step", "9p"], "outside 0.5 to 5 ps"),
    (["--step", "0.1p"], "outside 0.5 to 5 ps"),
    (["--step", "1e-9"], "outside 0.5 to 5 ps"),
    (["--periods", "3"], "invalid choice"),
    (["--codes", "7,45", "--plot-scan", "scan.png"], "--plot-scan"),
    (["--crossed", "ss"], "ss is a locked corner"),
    (["--crossed", "nokit"], "'nokit' is not a crossed corner"),
    (["--crossed", "ss_cold;rm"], "is not a crossed corner"),
    (["--crossed", "SS_COLD"], "is not a crossed corner"),
    (["--crossed", ""], "'' is not a crossed corner"),
    (["--crossed", "ss_cold", "--corner", "ss"], "does not go with --corner"),
    (["--crossed", "ff_hot_low", "--bench", "model"], "runs bench lane"),
])
def test_options_out_of_range_fail_before_any_run(argv, words, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(lane, "kit_files", lambda *args: pytest.fail("a run started"))
    with pytest.raises(transmitter.OptionError, match=words.replace("*", r"\*").replace("+", r"\+")):
        lane.main(argv)


def test_the_highest_allowed_codes_pass():
    assert lane.parse_codes("10,55") == (10, 55)
    assert lane.parse_codes("0,63") == (0, 63)
    assert lane.parse_codes("15,47") == (15, 47)


def test_a_corner_takes_its_locked_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert lane.parse(["--corner", "ss", "--codes", "7,45"]).vdd == pytest.approx(0.665)
    assert lane.parse(["--corner", "ff", "--codes", "7,45"]).vdd == pytest.approx(0.735)


def test_a_crossed_corner_is_refused_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    with pytest.raises(transmitter.OptionError, match="outside signoff"):
        lane.parse(["--crossed", "ss_cold"])


class Stop(Exception):
    pass


@pytest.mark.parametrize("corner, header, vdd", [
    ("ss_cold", ".include /kit/7nm_SS.pm\n.temp 0\n.param vdd=0.665\n", 0.665),
    ("ff_passives", ".include /kit/7nm_FF.pm\n.temp 0\n.param vdd=0.735\n", 0.735),
])
def test_a_crossed_corner_takes_its_supply_from_its_header(monkeypatch, corner, header, vdd):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    asked = []
    monkeypatch.setattr(lane, "kit_files", lambda name, standins: asked.append(name) or (header, "* cells"))
    monkeypatch.setattr(lane, "check_transistors", lambda *args: None)

    def train(header, netlist, folder, args):
        raise Stop(args.corner, args.vdd)

    monkeypatch.setattr(lane, "train_on_model", train)
    with pytest.raises(Stop) as stop:
        lane.main(["--crossed", corner, "--folder", "/tmp/unused"])
    assert asked == [corner] and stop.value.args == (corner, pytest.approx(vdd))
    with pytest.raises(spice.SpiceError, match="models"):
        wrong = header.replace("7nm_SS", "7nm_XX").replace("7nm_FF", "7nm_XX")
        monkeypatch.setattr(lane, "kit_files", lambda name, standins: (wrong, "* cells"))
        lane.main(["--crossed", corner, "--folder", "/tmp/unused"])


@pytest.mark.parametrize("state", [0, 1])
def test_the_operating_point_bounds_follow_the_start_state_and_leave_out_ck2(state):
    bounds = transmitter.operating_point_bounds(state, 0.7)
    assert bounds["v(xtx.vbn)"] == (0.0, 0.7)
    assert "v(xtx.ck2)" not in bounds and "v(xtx.ck2b)" in bounds
    assert set(bounds) == {"v(xtx.vbn)"} | {f"v({node})" for node in transmitter.start_levels(state, 0.7)} - {"v(xtx.ck2)"}
    high, low = (0.35, pytest.approx(0.77)), (pytest.approx(-0.07), 0.35)
    assert bounds["v(xtx.ck4)"] == (high if state else low)
    assert bounds["v(xtx.ck4b)"] == (low if state else high)
    printed = "".join(f"{vector}[0] = {(low + high) / 2}\n" for vector, (low, high) in bounds.items())
    assert spice.operating_point_fault(printed, bounds) is None
    flipped = printed.replace(f"v(xtx.ck4)[0] = {sum(bounds['v(xtx.ck4)']) / 2}", f"v(xtx.ck4)[0] = {0.7 - 0.7 * state}")
    assert "v(xtx.ck4) at" in spice.operating_point_fault(flipped, bounds)


def test_a_code_source_refuses_a_value_beyond_its_bits():
    assert transmitter.code_sources("pre", 5, 4).split("\n") == [
        "vpre0 pre0 0 {vdd}", "vpre1 pre1 0 0", "vpre2 pre2 0 {vdd}", "vpre3 pre3 0 0"]
    with pytest.raises(transmitter.OptionError):
        transmitter.code_sources("pre", 16, 4)


def test_bits_of_words_are_sent_low_bit_first():
    assert transmitter.bits_of([0x01, 0x80]).tolist() == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]


def test_the_logic_words_must_be_prbs7():
    bits = prbs7(300)
    transmitter.check_prbs7(bits[5:])
    with pytest.raises(spice.SpiceError):
        transmitter.check_prbs7(bits[::-1])
    flipped = bits.copy()
    flipped[200] ^= 1
    with pytest.raises(spice.SpiceError):
        transmitter.check_prbs7(flipped)
    with pytest.raises(spice.SpiceError):
        transmitter.check_prbs7(np.zeros(300, dtype=np.int8))
    with pytest.raises(spice.SpiceError):
        transmitter.check_prbs7(bits[:126])
    transmitter.check_prbs7(bits[:127])


def test_a_good_step_is_read_in_seconds():
    assert transmitter.parse_step("4p") == pytest.approx(4e-12)
    assert transmitter.parse_step("2.5e-12") == pytest.approx(2.5e-12)
    assert lane.parse(["--step", "2p", "--codes", "7,45"]).step == "2p"


def test_the_lane_sends_the_first_settled_period_and_the_bit_after_it():
    assert lane.lane_words() == 26 and lane.lane_words(2) == 42
    assert lane.lane_words() * 8 > lane.FIRST_COMPARED + transmitter.PERIOD
    assert lane.lane_words() * 8 - 1 < lane.FIRST_COMPARED + transmitter.PERIOD + 8


def test_scan_plot_is_a_small_png(tmp_path):
    import dataclasses
    import pathlib

    from lieedgetx.model import Parameters

    params = Parameters.load(pathlib.Path(__file__).resolve().parent / "cases" / "model_tt.json")
    params = {"high": params, "low": dataclasses.replace(params, clock_high_ps=60.0)}
    codes = {"high": (8, 43, 20, 33), "low": (8, 43, 44, 33)}
    checks = {sign: transmitter.Check(value, 0.0, 3.0, 275.0, 64, 128, 1.0) for sign, value in (("high", 0.4), ("low", -1.1))}
    path = tmp_path / "scan.png"
    lane.plot_scan(params, codes, checks, path, "UI mismatch at the pad, tt")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    from matplotlib import image
    assert image.imread(path).shape[:2] == (230, 360)


def test_agreement_is_relative_to_the_transistors():
    assert lane.agreement(0.09, 0.08) == pytest.approx(12.5)
    assert lane.agreement(0.08, 0.09) == pytest.approx(11.11, abs=0.01)
    assert lane.agreement(0.04, 0.08) == pytest.approx(50)
    with pytest.raises(ValueError):
        lane.agreement(0.05, 0.0)


CAPTURES = 0.6431e-9 + np.arange(20) * 500e-12
EDGE = Budget(setup_ps=27.0, hold_ps=-2.0)


def pwl_points(deck, name):
    """Times and levels (as fractions of vdd) of one PWL source of a deck."""
    line = next(line for line in deck.splitlines() if line.split()[:1] == [f"vd{name[1:]}"])
    assert line.split()[1:3] == [name, "0"], line
    tokens = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array([float(token) for token in tokens[0::2]]), np.array([1.0 if level == "{vdd}" else
                                                                          float(level) for level in tokens[1::2]])


@pytest.mark.parametrize("corner, planned", [
    ("ss", CAPTURES[1:12] - 27e-12), ("tt", CAPTURES[1:12] - 27e-12), ("ff", CAPTURES[0:11] - 2e-12),
    ("ss_cold", CAPTURES[1:12] - 27e-12), ("ss_passives", CAPTURES[1:12] - 27e-12),
    ("ff_hot_low", CAPTURES[0:11] - 2e-12), ("ff_passives", CAPTURES[0:11] - 2e-12)])
def test_each_word_crosses_half_supply_at_the_edge_of_its_budget(corner, planned):
    bits = prbs7(12 * 8)
    deck = transmitter.data_sources(bits, CAPTURES, corner, EDGE)
    assert not [line for line in deck.splitlines() if line[:1] in "Nn"]
    for index in range(8):
        times, levels = pwl_points(deck, f"d{index}")
        assert levels[0] == bits[index]
        starts = times[1::2]
        assert np.allclose(times[2::2] - starts, transmitter.DATA_RAMP, atol=1e-18)
        crossings = starts + transmitter.DATA_RAMP / 2
        changed = [word for word in range(1, 12) if bits[8 * word + index] != bits[8 * (word - 1) + index]]
        assert np.allclose(crossings, planned[[word - 1 for word in changed]], rtol=0, atol=1e-17)
        # word w holds the pins from its own change to the next
        moments = np.concatenate([[0.0], planned, [planned[-1] + 500e-12]])
        assert np.array_equal(np.interp((moments[:-1] + moments[1:]) / 2, times, levels), bits[index::8][:12])


def test_an_arrival_for_an_unknown_corner_fails():
    with pytest.raises(transmitter.OptionError, match="nokit"):
        transmitter.data_sources(prbs7(64), CAPTURES, "nokit", EDGE)
    with pytest.raises(spice.SpiceError, match="fewer"):
        transmitter.data_sources(prbs7(8 * 30), CAPTURES, "ss", EDGE)


def test_the_data_sources_read_the_budget_file(monkeypatch):
    monkeypatch.setattr(lane.capture, "read_budget", lambda: Budget(11.0, 3.0))
    deck = transmitter.data_sources(np.array([0] * 8 + [1] * 8, dtype=np.int8), CAPTURES, "ff", None)
    times, _ = pwl_points(deck, "d0")
    assert times[1] + transmitter.DATA_RAMP / 2 == pytest.approx(CAPTURES[0] + 3e-12, abs=1e-17)


def pins(shift, late_pin, late_ps):
    """ck2 of a run whose edges come shift after the planned captures, and d[7:0] changing at the planned
    times of the ss budget, with one pin late_ps later."""
    time = np.arange(0, 7e-9, 0.25e-12)
    edges = CAPTURES[:12] + shift
    rising = lambda moment: np.clip((time - moment) / 15e-12 + 0.5, 0, 1)
    clock = 0.7 * sum(rising(edge) - rising(edge + 250e-12) for edge in edges)
    changes = transmitter.change_times(CAPTURES, 12, "ss", EDGE)
    data = []
    for index in range(8):
        moments = changes + (late_ps * 1e-12 if index == late_pin else 0.0)
        data.append(0.7 * (sum((-1) ** word * rising(moment) for word, moment in enumerate(moments)) % 2))
    return time, clock, data, changes


@pytest.mark.parametrize("late_pin", [2, 6])
def test_the_data_margins_are_read_against_the_run_own_ck2(late_pin):
    time, clock, data, changes = pins(1.5e-12, late_pin, 4.0)
    setup, hold = lane.data_margins(time, clock, data, CAPTURES, changes, 0.7)
    assert setup == pytest.approx(27e-12 + 1.5e-12 - 4e-12, abs=0.05e-12)
    assert hold == pytest.approx(500e-12 - 27e-12 - 1.5e-12, abs=0.05e-12)


def test_data_margins_fail_on_a_stray_change_or_a_missing_edge():
    time, clock, data, changes = pins(0.0, 3, 60.0)
    with pytest.raises(spice.SpiceError, match="away from every planned change"):
        lane.data_margins(time, clock, data, CAPTURES, changes, 0.7)
    time, clock, data, changes = pins(80e-12, 3, 0.0)
    with pytest.raises(spice.SpiceError, match="does not rise near capture edge"):
        lane.data_margins(time, clock, data, CAPTURES, changes, 0.7)
    with pytest.raises(spice.SpiceError, match="never changes"):
        lane.data_margins(time, clock, [np.zeros(time.size)] * 8, CAPTURES, changes, 0.7)


def test_the_clock_path_run_loads_ck2_as_tx_analog_and_takes_its_phase_from_the_last_edge(monkeypatch, tmp_path):
    decks = []

    def run(folder, name, deck):
        decks.append(deck)
        time = np.arange(0, 1.6e-9, 1e-12)
        # the first edge comes 0.4 ps early, as the bias settles
        rising = lambda moment: np.clip((time - moment) / 15e-12 + 0.5, 0, 1)
        wave = 0.7 * sum(rising(edge) - rising(edge + 250e-12) for edge in (143.0e-12, 642.8e-12, 1143.2e-12))
        np.savetxt(folder / "clock.dat", np.column_stack([time, wave]), header="time v(ck2)", comments="")
        return 3.0

    monkeypatch.setattr(transmitter, "run_spice", run)
    captures, cpu = transmitter.find_captures(tmp_path, "* header", "* cells", 32, 0, 0.7, 3e-9)
    assert cpu == 3.0
    assert captures[0] == pytest.approx(643.2e-12, abs=0.01e-12)
    assert np.allclose(np.diff(captures), 500e-12)
    lines = [line.split() for line in decks[0].splitlines()]
    assert any(line[:1] == ["xser"] and line[9:11] == ["ck2", "ck2b"] for line in lines)
    assert any(line[:1] == ["xclkbuf"] and line[-1] == "cml_clkbuf" for line in lines)
