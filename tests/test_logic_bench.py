import json
from types import SimpleNamespace

import pytest

from tb.logic import RESET_TEST, BenchError, figures, main, read_results, reset_unknowns

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="tb.cases" name="reset_test"/>
<testcase classname="tb.cases" name="bring_up"><failure message="bring-up ended in dcc_fail"/></testcase>
<testcase classname="tb.cases" name="patterns"/>
</testsuite></testsuites>"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_results_read(tmp_path):
    outcome = read_results(write(tmp_path, RESULTS), [RESET_TEST, "patterns", "bring_up"])
    assert outcome == {RESET_TEST: None, "patterns": None, "bring_up": "bring-up ended in dcc_fail"}
    assert list(outcome) == [RESET_TEST, "patterns", "bring_up"]


def test_results_missing_case(tmp_path):
    with pytest.raises(BenchError, match="offset_plus"):
        read_results(write(tmp_path, RESULTS), [RESET_TEST, "bring_up", "offset_plus"])


def test_results_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "none.xml", ["bring_up"])
    with pytest.raises(BenchError):
        read_results(write(tmp_path, RESULTS[:120]), ["bring_up"])


def test_results_skipped_case(tmp_path):
    text = RESULTS.replace('name="patterns"/>', 'name="patterns"><skipped/></testcase>')
    with pytest.raises(BenchError, match="skipped"):
        read_results(write(tmp_path, text), [RESET_TEST, "bring_up", "patterns"])


def test_figures_count_failures_in_either_order():
    for outcome in ({RESET_TEST: None, "a": "broke", "b": None},
                    {RESET_TEST: None, "b": None, "a": "broke"}):
        lines = figures(outcome, 0, {})
        assert "failures = 1" in lines
        assert "cases = 2" in lines
        assert "fail: a broke" in lines


def test_figures_misses_apart():
    outcome = {RESET_TEST: None, "a": "broke", "b": "also broke", "c": None}
    lines = figures(outcome, 3, {"b": "needs a wider trim"})
    assert "failures = 1" in lines
    assert "reset_unknowns = 3" in lines
    assert "cases = 3" in lines
    assert any(line.startswith("miss: b needs a wider trim") for line in lines)


def test_figures_reset_test_must_finish():
    with pytest.raises(BenchError):
        figures({RESET_TEST: "crashed", "a": None}, 0, {})


def test_reset_count(tmp_path):
    (tmp_path / "reset.json").write_text(json.dumps({"unknowns": 5}))
    assert reset_unknowns(tmp_path) == 5
    (tmp_path / "reset.json").write_text("{unknowns")
    with pytest.raises(BenchError):
        reset_unknowns(tmp_path)
    (tmp_path / "reset.json").unlink()
    with pytest.raises(BenchError):
        reset_unknowns(tmp_path)


def test_missing_parameters_stop_before_simulation(tmp_path, capsys):
    assert main(["--params", str(tmp_path / "nokit.json"), "--folder", str(tmp_path / "run")]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("error:") and "\n" not in error
    assert not (tmp_path / "run").exists()


def test_settle_setting_covers_the_detector():
    from tb.bench import settle_setting
    assert settle_setting(SimpleNamespace(detector_settle_cycles=100)) == 25
    assert settle_setting(SimpleNamespace(detector_settle_cycles=101)) == 26
    assert settle_setting(SimpleNamespace(detector_settle_cycles=1020)) == 255
    for cycles in (0, 1021):
        with pytest.raises(ValueError):
            settle_setting(SimpleNamespace(detector_settle_cycles=cycles))


def test_best_trim_nearest_zero_at_the_pad():
    from tb.cases import best_trim
    falling = [16.0 - 0.5 * code for code in range(64)]
    rising = falling[::-1]
    assert best_trim(SimpleNamespace(trim_mismatch_ps=falling, pad_mismatch_ps=0.0)) == 32
    assert best_trim(SimpleNamespace(trim_mismatch_ps=falling, pad_mismatch_ps=3.0)) == 38
    assert best_trim(SimpleNamespace(trim_mismatch_ps=rising, pad_mismatch_ps=3.0)) == 25


def test_train_refuses_missing_parameters(tmp_path):
    from tb.train import train
    with pytest.raises(RuntimeError, match="training did not run"):
        train(tmp_path / "nokit.json", tmp_path / "run")


def test_decision_cycles():
    from tb.cases import decision_cycles
    assert decision_cycles(39) == 179
    assert decision_cycles(255) == 1043


def test_post_first_raises_post_then_pre_then_ends():
    from tb.bench import POST_AT_MAXIMUM, PRE_AT_MAXIMUM
    from tb.cases import PostFirst
    far_end = PostFirst()
    bench = SimpleNamespace(codes=[(1, "training", 0, 5, 0)], status=0)
    assert far_end(bench, "dcc", (True, 1, 1, True)) == (False, 0, 0, False)
    assert far_end(bench, "training", (False, 0, 0, False)) == (True, 0, 1, False)

    # a refused pre increment is not taken for the end of post
    bench.status = PRE_AT_MAXIMUM
    assert far_end(bench, "training", None) == (True, 0, 1, False)

    bench.codes.append((9, "training", 0, 63, POST_AT_MAXIMUM))
    bench.status = POST_AT_MAXIMUM
    assert far_end(bench, "training", None) == (True, 1, 0, False)
    assert far_end.refused == {"post": (0, 63)}

    bench.codes.append((19, "training", 4, 63, PRE_AT_MAXIMUM))
    bench.status = PRE_AT_MAXIMUM
    assert far_end(bench, "training", None) == (False, 0, 0, True)
    assert far_end.refused == {"post": (0, 63), "pre": (4, 63)}
    assert far_end(bench, "training", None) == (False, 0, 0, True)
