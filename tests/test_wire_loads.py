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
