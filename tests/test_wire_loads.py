import pytest

from lieedgetx import wire_loads


def write(out, bench, corner, cwire, text, log="run.log"):
    folder = wire_loads.run_folder(out, bench, corner, cwire)
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def row(rows, label, corner):
    return next(entry for entry in rows if entry[0] == label and entry[2] == corner)


def test_a_margin_that_falls_is_marked_worse(tmp_path):
    write(tmp_path, "lane", "tt", wire_loads.SINGLE, "eye_height_mv = 78.0\n")
    write(tmp_path, "lane", "tt", wire_loads.DOUBLE, "noise line\neye_height_mv = 70.0\n", log="command.log")
    entry = row(wire_loads.table(tmp_path, ["tt"]), "far-end eye height", "tt")
    assert entry[3:5] == ("78", "70")
    assert entry[5] == "-8 (worse)"


def test_a_rise_of_a_figure_bounded_above_is_worse_and_a_fall_is_not(tmp_path):
    write(tmp_path, "lane", "ss", wire_loads.SINGLE, "ui_mismatch_ps = 0.4\n")
    write(tmp_path, "lane", "ss", wire_loads.DOUBLE, "ui_mismatch_ps = 0.9\n")
    write(tmp_path, "rl", "ss", wire_loads.SINGLE, "return_loss_db = 9.0\n")
    write(tmp_path, "rl", "ss", wire_loads.DOUBLE, "return_loss_db = 9.5\n")
    rows = wire_loads.table(tmp_path, ["ss"])
    assert row(rows, "UI mismatch after correction, worse sign", "ss")[5] == "+0.5 (worse)"
    assert row(rows, "return loss, lowest", "ss")[5] == "+0.5"


@pytest.mark.parametrize("first, second", [(21.0, 19.5), (19.5, 21.0)])
def test_the_least_select_margin_is_taken_in_either_order(tmp_path, first, second):
    text = f"select_margin_pre_h_ps = {first}\nselect_margin_post_l_ps = {second}\n"
    write(tmp_path, "lane", "ff", wire_loads.SINGLE, text)
    write(tmp_path, "lane", "ff", wire_loads.DOUBLE, text)
    assert row(wire_loads.table(tmp_path, ["ff"]), "select margin, least of six streams", "ff")[3] == "19.5"


def test_a_missing_run_or_an_unparsed_figure_is_written_as_missing(tmp_path):
    write(tmp_path, "ffe", "tt", wire_loads.SINGLE, "deemph_range_db = 13.4\n")
    write(tmp_path, "ffe", "tt", wire_loads.DOUBLE, "deemph_range_db = thirteen\n")
    rows = wire_loads.table(tmp_path, ["tt"])
    entry = row(rows, "de-emphasis at post 63", "tt")
    assert entry[3:] == ("13.4", "missing", "run gave no figure")
    assert row(rows, "energy per bit", "tt")[5] == "run gave no figure"
    assert "run gave no figure" in wire_loads.rst(rows, "test")


def test_the_single_load_can_come_from_a_whole_signoff_run(tmp_path):
    whole, doubled = tmp_path / "whole", tmp_path / "doubled"
    folder = wire_loads.run_folder(whole, "rl", "ff")
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("return_loss_db = 12.2\n")
    write(doubled, "rl", "ff", wire_loads.DOUBLE, "return_loss_db = 11.9\n")
    entry = row(wire_loads.table(doubled, ["ff"], single=whole), "return loss, lowest", "ff")
    assert entry[3:] == ("12.2", "11.9", "-0.3 (worse)")


def test_a_run_with_two_logs_is_not_read(tmp_path):
    write(tmp_path, "rl", "tt", wire_loads.SINGLE, "return_loss_db = 11.5\n")
    (wire_loads.run_folder(tmp_path, "rl", "tt", wire_loads.SINGLE) / "command.log").write_text("return_loss_db = 3\n")
    write(tmp_path, "rl", "tt", wire_loads.DOUBLE, "return_loss_db = 11.4\n", log="command.log")
    assert row(wire_loads.table(tmp_path, ["tt"]), "return loss, lowest", "tt")[3] == "missing"


@pytest.mark.parametrize("printed", ["inf", "nan", "-", "1e"])
def test_a_select_margin_that_is_not_a_finite_number_makes_the_row_missing(tmp_path, printed):
    text = f"select_margin_pre_h_ps = 21.0\nselect_margin_main_l_ps = {printed}\n"
    write(tmp_path, "lane", "ss", wire_loads.SINGLE, text)
    write(tmp_path, "lane", "ss", wire_loads.DOUBLE, "select_margin_pre_h_ps = 18.0\nselect_margin_main_l_ps = 17.5\n")
    entry = row(wire_loads.table(tmp_path, ["ss"]), "select margin, least of six streams", "ss")
    assert entry[3:] == ("missing", "17.5", "run gave no figure")


@pytest.mark.parametrize("first, second", [(0.9, 0.4), (0.4, 0.9)])
def test_a_figure_printed_twice_gives_its_worse_value(tmp_path, first, second):
    text = f"ui_mismatch_ps = {first}\nui_mismatch_ps = {second}\n"
    write(tmp_path, "lane", "ff", wire_loads.SINGLE, text)
    write(tmp_path, "lane", "ff", wire_loads.DOUBLE, text)
    assert row(wire_loads.table(tmp_path, ["ff"]), "UI mismatch after correction, worse sign", "ff")[3] == "0.9"


def test_the_corners_given_are_the_only_rows(tmp_path):
    write(tmp_path, "rl", "ss", wire_loads.SINGLE, "return_loss_db = 10.7\n")
    write(tmp_path, "rl", "ss", wire_loads.DOUBLE, "return_loss_db = 10.6\n")
    rows = wire_loads.table(tmp_path, ["ss"], benches=["rl"])
    assert [(entry[0], entry[2]) for entry in rows] == [("return loss, lowest", "ss")]


@pytest.mark.parametrize("corners", ["", "tt nokit", "ss ss"])
def test_unknown_or_repeated_corners_are_refused(tmp_path, corners):
    with pytest.raises(SystemExit):
        wire_loads.main(["--table-only", "--out", str(tmp_path), "--rst", str(tmp_path / "t.rst"),
                         "--corners", corners])


def test_a_table_with_its_single_load_from_a_signoff_run_says_so(tmp_path):
    whole, doubled = tmp_path / "whole", tmp_path / "doubled"
    folder = wire_loads.run_folder(whole, "rl", "ff")
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("return_loss_db = 12.2\n")
    write(doubled, "rl", "ff", wire_loads.DOUBLE, "return_loss_db = 11.9\n")
    table = tmp_path / "t.rst"
    wire_loads.main(["--table-only", "--out", str(doubled), "--rst", str(table), "--single", str(whole),
                     "--benches", "rl", "--corners", "ff"])
    assert "the 1x figures read from a whole signoff run (--single)" in table.read_text().splitlines()[0]


def dcc_log(out, corner, cwire, low, high, steps=(0.3, 0.2, 0.2, 0.2, 0.2, 0.3), middle=0.4):
    """A unit testbench log with trims 0 and 127 at low and high about trim 64, and the steps given
    between 31-32, 62 to 66 (four) and 95-96."""
    codes = {0: middle + low, 127: middle + high, 31: -8.0, 32: -8.0 + steps[0], 62: middle - steps[1] - steps[2],
             63: middle - steps[2], 64: middle, 65: middle + steps[3], 66: middle + steps[3] + steps[4],
             95: 8.0, 96: 8.0 + steps[5]}
    folder = wire_loads.dcc_folder(out, cwire) / corner / "dcc"
    folder.mkdir(parents=True)
    text = "".join(f"mismatch_65_trim_{code}_ps = {value}\n" for code, value in codes.items())
    (folder / "run.log").write_text(text + "mismatch_60_trim_64_ps = 0.1\n")


def test_dcc_range_and_step_come_from_the_unit_testbench_at_each_load(tmp_path):
    dcc_log(tmp_path, "ss", wire_loads.SINGLE, -20.5, 21.0)
    dcc_log(tmp_path, "ss", wire_loads.DOUBLE, -14.0, 15.0, steps=(0.3, 0.2, 0.2, 0.2, 0.2, 0.61))
    rows = wire_loads.table(tmp_path, ["ss"], benches=["dcc"])
    assert [entry[2] for entry in rows] == ["ss"] * 3
    below, above, step = rows
    assert below[0].startswith("DCC range below trim 64") and below[3:] == ("-20.5", "-14 (miss)", "+6.5 (worse)")
    assert above[3:] == ("21", "15 (miss)", "-6 (worse)")
    assert step[3:] == ("0.3", "0.61 (miss)", "+0.31 (worse)")


@pytest.mark.parametrize("steps, largest", [((0.45, 0.1, -0.2, 0.1, 0.1, 0.05), 0.45),
                                            ((0.05, 0.1, -0.2, 0.1, 0.1, 0.45), 0.45),
                                            ((0.1, 0.1, -0.52, 0.1, 0.1, 0.05), 0.52)])
def test_the_dcc_step_is_the_largest_of_either_sign_anywhere(tmp_path, steps, largest):
    dcc_log(tmp_path, "tt", wire_loads.SINGLE, -18.0, 18.0, steps=steps)
    dcc_log(tmp_path, "tt", wire_loads.DOUBLE, -18.0, 18.0)
    step = row(wire_loads.table(tmp_path, ["tt"], benches=["dcc"]), "DCC largest step, at most 0.5 (unit testbench)",
               "tt")
    assert float(step[3].split()[0]) == pytest.approx(largest)


def test_a_dcc_range_on_the_wrong_side_of_trim_64_is_a_miss(tmp_path):
    dcc_log(tmp_path, "ff", wire_loads.SINGLE, 17.0, -17.0)
    dcc_log(tmp_path, "ff", wire_loads.DOUBLE, -16.5, 16.5)
    rows = wire_loads.table(tmp_path, ["ff"], benches=["dcc"])
    assert row(rows, "DCC range below trim 64, at most -16 (unit testbench)", "ff")[3:5] == ("17 (miss)", "-16.5")
    assert row(rows, "DCC range above trim 64, at least 16 (unit testbench)", "ff")[3:5] == ("-17 (miss)", "16.5")


def test_a_missing_or_garbled_dcc_run_is_written_as_missing(tmp_path):
    dcc_log(tmp_path, "tt", wire_loads.SINGLE, -18.0, 18.0)
    log = wire_loads.dcc_folder(tmp_path, wire_loads.SINGLE) / "tt" / "dcc" / "run.log"
    log.write_text(log.read_text().replace("mismatch_65_trim_0_ps = -17.6", "mismatch_65_trim_0_ps = garbled"))
    rows = wire_loads.table(tmp_path, ["tt", "ss"], benches=["dcc"])
    assert row(rows, "DCC range below trim 64, at most -16 (unit testbench)", "tt")[3:] == (
        "missing", "missing", "run gave no figure")
    assert row(rows, "DCC range above trim 64, at least 16 (unit testbench)", "tt")[3:] == (
        "18", "missing", "run gave no figure")
    assert all(entry[5] == "run gave no figure" for entry in rows if entry[2] == "ss")


def test_the_dcc_rows_stand_only_when_the_dcc_is_chosen(tmp_path):
    dcc_log(tmp_path, "tt", wire_loads.SINGLE, -18.0, 18.0)
    dcc_log(tmp_path, "tt", wire_loads.DOUBLE, -15.0, 15.5)
    assert not [entry for entry in wire_loads.table(tmp_path, ["tt"], benches=["rl"]) if entry[0].startswith("DCC")]
    assert len([entry for entry in wire_loads.table(tmp_path, ["tt"]) if entry[0].startswith("DCC")]) == 3


def test_the_dcc_alone_runs_its_unit_testbench_at_both_loads_and_no_signoff_sim(tmp_path, monkeypatch):
    runs = []

    def run_one(corner, deck, folder, cwire=None):
        runs.append((corner, deck, folder, cwire))
        dcc_log(tmp_path / "out", corner, cwire, -18.0, 18.0)
        return True, 1.0

    def refuse(*args, **kwargs):
        raise AssertionError("signoff sim was called")

    monkeypatch.setattr(wire_loads.blocks, "run_one", run_one)
    monkeypatch.setattr(wire_loads.subprocess, "run", refuse)
    table = tmp_path / "t.rst"
    status = wire_loads.main(["--out", str(tmp_path / "out"), "--rst", str(table), "--benches", "dcc",
                              "--corners", "tt ss", "--jobs", "2"])
    assert status == 0
    assert sorted((corner, cwire) for corner, _, _, cwire in runs) == [
        ("ss", wire_loads.SINGLE), ("ss", wire_loads.DOUBLE), ("tt", wire_loads.SINGLE), ("tt", wire_loads.DOUBLE)]
    assert all(folder == wire_loads.dcc_folder(tmp_path / "out", cwire) for _, _, folder, cwire in runs)
    assert table.read_text().count("DCC range below trim 64") == 2
