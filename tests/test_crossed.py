import pathlib
import re
import tomllib

import pytest

from lieedgetx import crossed
from lieedgetx.capture import Budget
from lieedgetx.crossed import CrossedError

LANE = (pathlib.Path(__file__).resolve().parent / "cases" / "crossed_lane.txt").read_text()
COMMIT = "40f1640" + "0" * 33
BUDGET = Budget(setup_ps=27.0, hold_ps=-1.0)
with crossed.LIMITS.open("rb") as handle:
    LIMITS = tomllib.load(handle)


def recorded(folder, lane=LANE, exit_code=0, error="", commit=COMMIT):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text(f"command = python -m lieedgetx.lane --crossed x\ncommit = {commit}\n"
                                    f"exit = {exit_code}\n")
    (folder / "lane.txt").write_text(lane)
    (folder / "lane.err").write_text(error)
    return folder


def changed(**figures):
    lines = []
    for line in LANE.splitlines():
        name = line.split(" = ")[0]
        if name in figures:
            if figures[name] is not None:
                lines.append(f"{name} = {figures[name]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def column(text, corners, corner):
    """Each row's cell of one corner, by the row's label."""
    cells = [found[1] for found in re.finditer(r"^ +(?:\* )?- ?(.*)$", text, re.MULTILINE)]
    width = 2 + len(corners)
    table = [cells[start:start + width] for start in range(0, len(cells), width)]
    assert all(len(row) == width for row in table)
    return {row[0]: row[2 + corners.index(corner)] for row in table[1:]}


def part(tmp_path, lanes):
    runs = {corner: crossed.read_run(recorded(tmp_path / corner, lane)) for corner, lane in lanes.items()}
    return crossed.lane_part(runs, LIMITS, BUDGET)


def test_a_recorded_run_reads_into_its_own_column(tmp_path):
    # the lane's own output at ss_cold, and a copy with a low eye and a late word at ff_hot_low
    text, misses = part(tmp_path, {"ss_cold": LANE, "ff_hot_low": changed(eye_height_mv="21.40", d_hold_ps="3.50")})
    assert misses == 2
    cold = column(text, ["ss_cold", "ff_hot_low"], "ss_cold")
    hot = column(text, ["ss_cold", "ff_hot_low"], "ff_hot_low")
    assert cold["eye height (mV)"] == "78.21" and hot["eye height (mV)"] == "21.40 (miss)"
    assert cold["eye width (UI)"] == "0.840" and cold["bit errors"] == "0" and cold["bits checked"] == "127"
    assert cold["model height error (%)"] == "4.4" and cold["model width error (%)"] == "2.4"
    assert cold["d[7:0] setup to ck2 (ps)"] == "25.98" and cold["d[7:0] hold from ck2 (ps)"] == "472.21"
    assert hot["d[7:0] setup to ck2 (ps)"] == "25.98" and hot["d[7:0] hold from ck2 (ps)"] == "3.50 (miss)"
    assert cold["UI mismatch, clock high 65 ps (ps)"] == "-1.272" and cold["UI mismatch, clock high 60 ps (ps)"] == "-0.518"
    assert cold["select margin, least of six streams (ps)"] == "26.5"
    assert cold["bits simulated"] == "275" and cold["commit"] == "40f1640" and cold["run"] == "finished"
    assert "at least 30" in text and "at least 15" in text
    assert "at most 27 at ss_cold, ss_passives" in text and "at most -1 at ff_hot_low, ff_passives" in text


@pytest.mark.parametrize("setup, hold, missed", [("28.50", "-1.85", {"ss_cold"}), ("26.50", "-0.50", {"ff_hot_low"}),
                                                 ("27.00", "-1.00", set()), ("28.50", "-0.50", {"ss_cold", "ff_hot_low"})])
def test_a_word_short_of_its_budget_edge_misses_at_its_own_arrival_alone(tmp_path, setup, hold, missed):
    lane = changed(d_setup_ps=setup, d_hold_ps=hold)
    text, misses = part(tmp_path, {"ss_cold": lane, "ff_hot_low": lane})
    corners = ["ss_cold", "ff_hot_low"]
    rows = {corner: column(text, corners, corner) for corner in corners}
    assert rows["ss_cold"]["d[7:0] setup to ck2 (ps)"] == setup + (" (miss)" if "ss_cold" in missed else "")
    assert rows["ff_hot_low"]["d[7:0] hold from ck2 (ps)"] == hold + (" (miss)" if "ff_hot_low" in missed else "")
    assert rows["ss_cold"]["d[7:0] hold from ck2 (ps)"] == hold and rows["ff_hot_low"]["d[7:0] setup to ck2 (ps)"] == setup
    assert misses == len(missed)


def test_every_crossed_corner_has_an_arrival():
    assert {crossed.ARRIVAL[corner] for corner in crossed.CROSSED} == {"setup", "hold"}


@pytest.mark.parametrize("high, low, missed", [("-1.6", "0.3", True), ("1.6", "0.3", True), ("0.3", "-1.6", True),
                                               ("0.3", "1.6", True), ("-1.4", "1.4", False)])
def test_ui_mismatch_of_either_sign_is_judged(tmp_path, high, low, missed):
    text, misses = part(tmp_path, {"ss_cold": changed(ui_mismatch_high_ps=high, ui_mismatch_low_ps=low)})
    assert misses == int(missed)


@pytest.mark.parametrize("margins", [("12.5", "30.0"), ("30.0", "12.5")])
def test_the_least_select_margin_is_taken_in_either_order(tmp_path, margins):
    text, misses = part(tmp_path, {"ss_cold": changed(select_margin_pre_h_ps=margins[0],
                                                      select_margin_post_l_ps=margins[1])})
    assert column(text, ["ss_cold"], "ss_cold")["select margin, least of six streams (ps)"] == "12.5 (miss)"
    assert misses == 1


def test_a_failed_run_is_recorded_with_its_cause(tmp_path):
    cause = "lane: the operating point of lane failed at every rshunt (1e10: operating point failed)"
    runs = {"ss_cold": crossed.read_run(recorded(tmp_path / "ss_cold", "", 1, "Traceback\n" + cause + "\n")),
            "ff_hot_low": crossed.read_run(recorded(tmp_path / "ff_hot_low", changed(d_hold_ps="-1.85")))}
    text, misses = crossed.lane_part(runs, LIMITS, BUDGET)
    cold = column(text, ["ss_cold", "ff_hot_low"], "ss_cold")
    assert cold["eye height (mV)"] == "run failed" and cold["run"] == "failed: " + cause
    assert misses == len(crossed.rows(LIMITS, BUDGET))


def test_a_closed_eye_gives_no_agreement_figure(tmp_path):
    text, _ = part(tmp_path, {"ss_cold": changed(eye_height_mv="-5.00", model_height_error_pct=None)})
    assert column(text, ["ss_cold"], "ss_cold")["model height error (%)"] == "eye closed"


@pytest.mark.parametrize("lane", [
    changed(eye_height_mv="84.3x"), changed(eye_height_mv="nan"), changed(eye_width_ui=None),
    changed(select_margin_main_l_ps=None), LANE + "eye_height_mv = 80.00\n", LANE + "lane: garbled\n", ""])
def test_a_garbled_or_short_output_fails(tmp_path, lane):
    with pytest.raises(CrossedError):
        runs = {"ss_cold": crossed.read_run(recorded(tmp_path / "ss_cold", lane))}
        crossed.lane_part(runs, LIMITS, BUDGET)


@pytest.mark.parametrize("record", ["", "command = x\ncommit = abc\nexit = 0\n", "command = x\nexit = 0\n",
                                    f"command = x\ncommit = {COMMIT}\nexit = yes\n",
                                    f"command = x\ncommit = {COMMIT}\nexit = 0\nexit = 0\n"])
def test_a_garbled_or_missing_record_fails(tmp_path, record):
    folder = recorded(tmp_path / "ss_cold")
    (folder / "run.txt").write_text(record)
    with pytest.raises(CrossedError):
        crossed.read_run(folder)
    with pytest.raises(CrossedError, match="no record"):
        crossed.read_run(tmp_path / "none")


TABLE = ".. list-table::\n   :header-rows: 1\n\n   * - Block\n     - tt\n"


def test_each_part_is_written_and_the_other_kept(tmp_path):
    doc = tmp_path / "crossed_corners.rst"
    crossed.write_doc(doc, blocks=crossed.blocks_part(TABLE))
    lane, _ = part(tmp_path, {"ss_cold": LANE})
    crossed.write_doc(doc, lane=lane)
    text = doc.read_text()
    assert text.startswith(crossed.FIRST_LINE + "\n\n" + crossed.BLOCKS_MARK)
    assert text.index("* - Block") < text.index(crossed.LANE_MARK) < text.index("78.21")
    crossed.write_doc(doc, blocks=crossed.blocks_part(TABLE.replace("tt", "ss")))
    text = doc.read_text()
    assert "- ss\n" in text and "- tt\n" not in text and "78.21" in text
    assert crossed.split_doc(text) == (crossed.blocks_part(TABLE.replace("tt", "ss")), lane)


def test_a_doc_or_table_that_is_not_generated_fails(tmp_path):
    doc = tmp_path / "crossed_corners.rst"
    doc.write_text("hand written\n")
    with pytest.raises(CrossedError):
        crossed.write_doc(doc, blocks=crossed.blocks_part(TABLE))
    with pytest.raises(CrossedError):
        crossed.blocks_part("Block tt\n")
    doc.write_text(crossed.FIRST_LINE + "\n\n" + crossed.blocks_part(TABLE) * 2)
    with pytest.raises(CrossedError, match="more than once"):
        crossed.split_doc(doc.read_text())


@pytest.mark.parametrize("argv", [[], ["--run"], ["--lanes", "x", "--jobs", "3"], ["--lanes", "x", "--jobs", "0"]])
def test_options_out_of_range_fail(argv):
    with pytest.raises(SystemExit):
        crossed.main(argv)


def test_a_missing_run_fails_the_target(tmp_path, capsys):
    doc = tmp_path / "crossed_corners.rst"
    assert crossed.main(["--doc", str(doc), "--lanes", str(tmp_path / "lanes")]) == 1
    assert "no record" in capsys.readouterr().err and not doc.exists()


def test_a_lane_run_is_recorded_with_its_command_commit_and_exit(tmp_path, monkeypatch):
    ran = []

    def run_child(command, stdout, stderr, cwd=None):
        ran.append(command)
        stdout.write(LANE)
        stderr.write("lane: the operating point of lane failed at every rshunt\n")
        return 1, 12.0

    monkeypatch.setattr(crossed, "run_child", run_child)
    assert crossed.run_corner("ss_passives", tmp_path / "ss_passives", COMMIT + "+changes") == (1, 12.0)
    assert ran[0][1:] == ["-m", "lieedgetx.lane", "--crossed", "ss_passives", "--folder", str(tmp_path / "ss_passives")]
    run, figures, cause = crossed.read_run(tmp_path / "ss_passives")
    assert run["commit"] == COMMIT + "+changes" and run["exit"] == "1" and figures == {}
    assert cause == "lane: the operating point of lane failed at every rshunt"
