import re
import subprocess

import pytest

from lieedgetx import blocks
from lieedgetx.blocks import BlockError, Figure, first, highest, judge, largest_step, lowest, offset, printed, read

SPICERUN = str(blocks.ROOT / "scripts" / "spicerun")


def test_printed_reads_print_echo_and_measure_lines():
    values = printed("sum_min_ma = 7.95\nmain_high           =  6.4e-01 at=  1.5e-09\n"
                     "select_margin_ps = 22.5\nselect_margin_ps = 21.0\nui  time_ps  main bit diff\n"
                     "const.sum_max_ma = 8.16\nop64.worst_error_pct = 2.02\n")
    assert read(values, "sum_min_ma") == [7.95]
    assert read(values, "main_high") == [0.64]
    assert read(values, "select_margin_ps") == [22.5, 21.0]
    assert read(values, "sum_max_ma") == [8.16]
    assert read(values, "worst_error_pct") == [2.02]


@pytest.mark.parametrize("text", ["", "bias_v = 0.4\n", "sum_min_ma = nan\n", "sum_min_ma = 7.9x\n",
                                  "sum_min_ma = inf\n", "sum_min_ma = 7.9\nsum_min_ma = garbled\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BlockError):
        read(printed(text), "sum_min_ma")


@pytest.mark.parametrize("order", [(45.2, 54.8), (54.8, 45.2)])
def test_lowest_and_highest_in_both_orders(order):
    values = {"rout_post_0_p_ohm": [order[0]], "rout_post_0_n_ohm": [order[1]]}
    assert lowest("rout_post_0_p_ohm", "rout_post_0_n_ohm")(values) == 45.2
    assert highest("rout_post_0_p_ohm", "rout_post_0_n_ohm")(values) == 54.8
    assert lowest("select_margin_ps")({"select_margin_ps": list(order)}) == 45.2


@pytest.mark.parametrize("margins", [(0.031, -0.004, 0.052), (0.052, 0.031, -0.004)])
def test_cml_tail_margin_is_the_least_of_the_three_muxes(margins):
    figure = next(figure for figure in blocks.FIGURES if figure.label == "tail VDS over VDSAT, least of three at the half-period centres (V)")
    values = {name: [margin] for name, margin in zip(blocks.MUX_TAILS["margin"], margins)}
    assert judge(figure, values) == (-0.004, False)
    del values[blocks.MUX_TAILS["margin"][2]]
    with pytest.raises(BlockError):
        judge(figure, values)


@pytest.mark.parametrize("trips", [(-1.0, 1.5, 4.5), (4.5, 1.5, -1.0)])
def test_largest_step_takes_the_larger_of_either_sign(trips):
    names = ["trip_code_31_mv", "trip_code_32_mv", "trip_code_33_mv"]
    values = {name: [trip] for name, trip in zip(names, trips)}
    assert largest_step(names)(values) == pytest.approx(3.0)


def test_range_keeps_its_sign():
    reader = offset("mismatch_65_trim_0_ps", "mismatch_65_trim_32_ps")
    assert reader({"mismatch_65_trim_0_ps": [-11.8], "mismatch_65_trim_32_ps": [5.1]}) == pytest.approx(-16.9)
    assert reader({"mismatch_65_trim_0_ps": [5.1], "mismatch_65_trim_32_ps": [-11.8]}) == pytest.approx(16.9)


def test_period_error_catches_a_divider_at_the_wrong_ratio():
    values = {name: [nominal] for name, nominal in blocks.TSPC_PERIODS.items()}
    reader = blocks.period_error(blocks.TSPC_PERIODS)
    assert reader(values) == 0
    values["period_ck4_c_ps"] = [125.0]
    assert reader(values) == 125.0
    values["period_ck2_d_ps"] = [1000.0]
    assert reader(values) == 500.0


def test_budget_from_a_number_or_a_printed_figure():
    swing = Figure("cml_mux", "main swing (V)", "cml_mux", first("main_swing"), low=0.3)
    assert judge(swing, {"main_swing": [0.29]}) == (0.29, False)
    assert judge(swing, {"main_swing": [0.31]}) == (0.31, True)
    pin = Figure("bias", "ibias pin (V)", "bias", first("ibias_v"), high="supply_v")
    assert judge(pin, {"ibias_v": [0.888], "supply_v": [0.665]}) == (0.888, False)
    assert judge(pin, {"ibias_v": [0.448], "supply_v": [0.665]}) == (0.448, True)
    with pytest.raises(BlockError):
        judge(pin, {"ibias_v": [0.448]})
    free = Figure("dcc", "ckin to ck8 (ps)", "dcc", first("ckin_to_ck8_delay_ps"))
    assert judge(free, {"ckin_to_ck8_delay_ps": [40.0]}) == (40.0, None)


def test_table_marks_misses_failed_runs_and_missing_logs(tmp_path):
    log = tmp_path / "tt" / "strongarm" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("trip_code_0_mv = -88.2\ntrip_code_31_mv = -2.0\ntrip_code_32_mv = -0.4\n"
                   "trip_code_33_mv = 3.5\ntrip_code_63_mv = 85.6\ndelay_ps = 78\n")
    text, misses = blocks.table(["tt", "ss", "ff"], ["strongarm"], tmp_path, failed={("ff", "strongarm")})
    rows = re.findall(r"\* - strongarm\n((?:     - .*\n)+)", text)
    cells = {row.splitlines()[0][7:]: [line[7:] for line in row.splitlines()[2:]] for row in rows}
    assert cells["trip point at code 0 (mV)"] == ["-88.2", "no log", "run failed"]
    assert cells["largest step about code 32 (mV)"] == ["3.90 (miss)", "no log", "run failed"]
    assert cells["decision time for 0.4 mV (ps)"] == ["78", "no log", "run failed"]
    assert misses == 1 + 2 * len(cells)


def test_every_bench_is_one_deck_that_takes_its_corner_from_the_header():
    folder = blocks.ROOT / "benches" / "blocks"
    assert sorted(path.stem for path in folder.glob("*.sp")) == sorted(blocks.DECKS)
    assert not list(folder.glob("*.inc"))
    for deck in blocks.DECKS:
        text = (folder / f"{deck}.sp").read_text()
        assert re.search(r"^\.include header\.spice$", text, re.MULTILINE), deck
        assert "build/kit" not in text, deck
    assert {figure.deck for figure in blocks.FIGURES} == set(blocks.DECKS)


def test_unknown_corner_is_refused_before_any_run(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        blocks.main(["--corners", "tt nokit", "--folder", str(tmp_path / "runs")])
    assert stop.value.code == 2
    assert "no corner nokit" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("options, message", [(["--jobs", "0"], "--jobs"), (["--decks", "nodeck"], "no deck nodeck"),
                                              (["--corners", " "], "no corner")])
def test_options_out_of_range_are_refused(tmp_path, capsys, options, message):
    with pytest.raises(SystemExit) as stop:
        blocks.main(["--folder", str(tmp_path / "runs"), *options])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_spicerun_refuses_an_unknown_corner(tmp_path):
    result = subprocess.run([SPICERUN, str(blocks.ROOT / "benches" / "blocks" / "strongarm.sp"), "nokit",
                             str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("spicerun: no corner nokit")
    assert not (tmp_path / "run").exists()


def test_spicerun_refuses_a_deck_with_its_own_corner(tmp_path):
    deck = tmp_path / "fixed.sp"
    deck.write_text("fixed corner\n.include ../../build/kit/tt.spice\n.end\n")
    result = subprocess.run([SPICERUN, str(deck), "tt", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "header.spice" in result.stderr


@pytest.mark.parametrize("corner, supply, temperature, rfac, cfac", [
    ("tt", 0.7, 25, 1.0, 1.0), ("ss", 0.665, 100, 1.05, 1.10), ("ss_cold", 0.665, 0, 1.05, 1.10),
    ("ff_hot_low", 0.665, 100, 0.95, 0.90), ("ss_passives", 0.665, 100, 0.95, 0.90),
    ("ff_passives", 0.735, 0, 1.05, 1.10)])
def test_spicerun_gives_the_deck_its_corner(tmp_path, corner, supply, temperature, rfac, cfac):
    # the 1 V source across a resistor of 1e-3 per degree from 27 C reads the temperature back
    deck = tmp_path / "corner.sp"
    deck.write_text("corner probe\n.include header.spice\nVdd vdd 0 {vdd}\nVrfac rfac 0 {rfac}\n"
                    "Vcfac cfac 0 {cfac}\nVone one 0 1\nRtemp one 0 1k tc1=1e-3\n.control\nop\n"
                    "let supply_v = v(vdd)\nlet rfac_value = v(rfac)\nlet cfac_value = v(cfac)\n"
                    "let temperature_c = 27 + (-1/i(vone)/1e3 - 1)/1e-3\n"
                    "print supply_v rfac_value cfac_value temperature_c\n.endc\n.end\n")
    result = subprocess.run([SPICERUN, str(deck), corner, str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert read(values, "supply_v") == [pytest.approx(supply)]
    assert read(values, "rfac_value") == [pytest.approx(rfac)]
    assert read(values, "cfac_value") == [pytest.approx(cfac)]
    assert read(values, "temperature_c") == [pytest.approx(temperature, abs=0.01)]
    header = (tmp_path / "run" / "header.spice").read_text()
    assert header == (blocks.ROOT / "build" / "kit" / f"{corner}.spice").read_text()


MEASURED = ("capture_setup_ps = 27.00\ncapture_hold_ps = -6.10\nclock_to_output_min_ps = 3.49\n"
            "clock_to_output_max_ps = 10.40\nbudget_setup_ps = {setup}\nbudget_hold_ps = -1\n")


def capture_cells(folder):
    text, misses = blocks.table(["ss"], ["ser8to2_capture"], folder)
    rows = re.findall(r"\* - ser8to2\n((?:     - .*\n)+)", text)
    return {row.splitlines()[0][7:]: row.splitlines()[2][7:] for row in rows}, misses


def test_a_measured_deck_is_read_from_its_measurement_log(tmp_path):
    place = tmp_path / "ss" / "ser8to2_capture"
    place.mkdir(parents=True)
    (place / "run.log").write_text("Note: Simulation executed from .control section\n")
    cells, misses = capture_cells(tmp_path)
    assert set(cells.values()) == {"no log"} and misses == 4
    (place / "measure.log").write_text(MEASURED.format(setup=27))
    cells, misses = capture_cells(tmp_path)
    assert cells == {"capture setup (ps)": "27.00", "capture hold (ps)": "-6.10",
                     "capture clock to output, shortest (ps)": "3.49",
                     "capture clock to output, longest (ps)": "10.40"}
    assert misses == 0
    (place / "measure.log").write_text(MEASURED.format(setup=26))
    cells, misses = capture_cells(tmp_path)
    assert cells["capture setup (ps)"] == "27.00 (miss)" and misses == 1


@pytest.mark.parametrize("statuses, ok", [((0, 0), True), ((0, 1), False), ((1, None), False)])
def test_a_measured_deck_runs_its_measurement_after_ngspice(tmp_path, monkeypatch, statuses, ok):
    commands = []

    def run_child(command, stdout, stderr, cwd=None):
        commands.append(command)
        return statuses[len(commands) - 1], 2.0

    monkeypatch.setattr(blocks, "run_child", run_child)
    assert blocks.run_one("ss", "ser8to2_capture", tmp_path) == (ok, 2.0 * len(commands))
    assert commands[0][0].endswith("scripts/spicerun")
    if statuses[0] == 0:
        assert commands[1][1:] == ["-m", "lieedgetx.capture", str(tmp_path / "ss" / "ser8to2_capture")]
    else:
        assert len(commands) == 1


@pytest.mark.parametrize("load, expected", [([], 1.5e-16), (["--cwire", "3e-16"], 3e-16), (["--cwire", "0"], 0.0)])
def test_spicerun_puts_the_wire_load_given_in_place_of_the_corners(tmp_path, load, expected):
    deck = tmp_path / "wire.sp"
    deck.write_text("wire probe\n.include header.spice\nVwire wire 0 {cwire*1e15}\n.control\nop\n"
                    "let wire_ff = v(wire)\nprint wire_ff\n.endc\n.end\n")
    result = subprocess.run([SPICERUN, *load, str(deck), "ss", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert read(printed(result.stdout), "wire_ff") == [pytest.approx(expected * 1e15)]
    header = (tmp_path / "run" / "header.spice").read_text()
    assert "7nm_SS.pm" in header and header.count(".param cwire=") == 1


@pytest.mark.parametrize("value", ["", "-3e-16", "3e-16x", "big"])
def test_spicerun_refuses_a_wire_load_that_is_not_a_capacitance(tmp_path, value):
    result = subprocess.run([SPICERUN, "--cwire", value, str(blocks.ROOT / "benches" / "blocks" / "dcc.sp"), "tt",
                             str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "--cwire" in result.stderr
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("value", ["-3e-16", "nan", "inf"])
def test_blocks_refuses_a_wire_load_that_is_not_a_capacitance(tmp_path, capsys, value):
    with pytest.raises(SystemExit) as stop:
        blocks.main(["--folder", str(tmp_path / "runs"), "--decks", "dcc", "--cwire", value])
    assert stop.value.code == 2
    assert "--cwire" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_run_one_passes_the_wire_load_to_spicerun(tmp_path, monkeypatch):
    commands = []

    def run_child(command, stdout, stderr, cwd=None):
        commands.append(command)
        return 0, 1.0

    monkeypatch.setattr(blocks, "run_child", run_child)
    assert blocks.run_one("ff_hot_low", "dcc", tmp_path, 3e-16) == (True, 1.0)
    assert blocks.run_one("ff_hot_low", "dcc", tmp_path) == (True, 1.0)
    assert commands[0][1:3] == ["--cwire", "3e-16"]
    assert commands[0][-2:] == ["ff_hot_low", str(tmp_path / "ff_hot_low" / "dcc")]
    assert "--cwire" not in commands[1]
