import math

import numpy as np
import pytest

from lieedgetx import capture
from lieedgetx.capture import Budget, CaptureError, Trial, boundary, measure, passed, read_budget, read_sweep

VDD = 0.7
PERIOD = 500e-12
FIRST_EDGE = 200e-12
STEP = 0.25e-12


def toggles(time, start, moments, width):
    """A wave from 0 to VDD that starts high or low and toggles at each moment, ramping over width."""
    wave = np.full(time.size, VDD if start else 0.0)
    level = start
    for moment in moments:
        wave += (-VDD if level else VDD) * np.clip((time - moment) / width + 0.5, 0, 1)
        level = not level
    return wave


def flop(time, edges, changes, start, setup, hold, delays, slow=1.5):
    """Output of a model flop that samples d inside [edge - setup, edge + hold]. A change outside the window
    gives the settled value at the nominal delay, one inside it the value at the window's centre, 50% slow."""
    level, moves = start, []
    for edge in edges:
        captured = start ^ bool(np.sum(changes < edge + (hold - setup) / 2) % 2)
        if captured != level:
            inside = np.any((changes >= edge - setup) & (changes <= edge + hold))
            moves.append(edge + delays[captured] * (slow if inside else 1.0))
            level = captured
    return toggles(time, start, moves, 4e-12)


NOMINAL = {False: 3.5e-12, True: 8.0e-12}


def sweep(kind, setups, holds, delays=(NOMINAL,) * 8, cycles=30, start=70e-12, drift=4e-12, stagger=0.5e-12):
    """(time, clock, data, outputs) of a sweep run as ser8to2_capture.sp runs it, over model flops: d[k]
    toggles once a cycle, starting start before the edge (setup) or after it (hold) and sliding towards it."""
    edges = FIRST_EDGE + np.arange(cycles) * PERIOD
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    clock = toggles(time, False, np.sort(np.concatenate([edges, edges + PERIOD / 2])), 15e-12)
    sign = -1 if kind == "setup" else 1
    data, outputs = [], []
    for index in range(8):
        changes = edges + sign * (start - np.arange(cycles) * drift) + index * stagger
        high = bool(index % 2)
        data.append(toggles(time, high, changes, 20e-12))
        outputs.append(flop(time, edges, changes, high, setups[index], holds[index], delays[index]))
    return time, clock, data, outputs


def test_the_sweeps_read_back_the_window_of_a_model_flop():
    result = measure({"setup": sweep("setup", [20e-12] * 8, [-3e-12] * 8),
                      "hold": sweep("hold", [20e-12] * 8, [-3e-12] * 8)}, VDD)
    assert 20e-12 < result.setup < 20.6e-12
    assert -3e-12 < result.hold < -2.4e-12
    assert result.delay_min == pytest.approx(3.5e-12, abs=0.05e-12)
    assert result.delay_max == pytest.approx(8.0e-12, abs=0.05e-12)


def test_a_window_after_the_edge_gives_a_negative_setup_and_a_positive_hold():
    result = measure({"setup": sweep("setup", [-4e-12] * 8, [12e-12] * 8),
                      "hold": sweep("hold", [-4e-12] * 8, [12e-12] * 8, start=80e-12)}, VDD)
    assert -4e-12 < result.setup < -3.4e-12
    assert 12e-12 < result.hold < 12.6e-12


@pytest.mark.parametrize("slow_flop", [1, 6])
def test_the_worst_flop_sets_the_window_whichever_it_is(slow_flop):
    # one flop meets the edge every 4 ps, so a flop far off the others is read to within 4 ps
    setups = [15e-12] * 8
    holds = [-6e-12] * 8
    setups[slow_flop] = 35e-12
    holds[7 - slow_flop] = 10e-12
    result = measure({"setup": sweep("setup", setups, holds), "hold": sweep("hold", setups, holds)}, VDD)
    assert 31e-12 < result.setup < 35.6e-12
    assert 6e-12 < result.hold < 10.6e-12


@pytest.mark.parametrize("order", [(3.0e-12, 9.0e-12), (9.0e-12, 3.0e-12)])
def test_clock_to_output_takes_the_extremes_in_either_order(order):
    delays = [{False: order[0], True: 6e-12}] * 4 + [{False: 5e-12, True: order[1]}] * 4
    result = measure({"setup": sweep("setup", [20e-12] * 8, [-3e-12] * 8, delays),
                      "hold": sweep("hold", [20e-12] * 8, [-3e-12] * 8, delays)}, VDD)
    assert result.delay_min == pytest.approx(3.0e-12, abs=0.05e-12)
    assert result.delay_max == pytest.approx(9.0e-12, abs=0.05e-12)


def test_the_push_out_limit_is_ten_percent_of_the_relaxed_delay():
    relaxed = {(2, True): 8e-12}
    assert passed(Trial(2, 1e-9, 20e-12, True, True, 8.7e-12), relaxed)
    assert not passed(Trial(2, 1e-9, 20e-12, True, True, 8.9e-12), relaxed)
    assert not passed(Trial(2, 1e-9, 20e-12, True, False, 8.0e-12), relaxed)
    assert not passed(Trial(2, 1e-9, 20e-12, True, True, math.nan), relaxed)


def test_the_boundary_ignores_the_order_of_the_tests():
    relaxed = {(0, True): 8e-12, (1, True): 8e-12}
    tests = [Trial(0, 0.0, margin, True, True, 8e-12) for margin in (60e-12, 30e-12, 20e-12)]
    tests += [Trial(1, 0.0, 20e-12, True, False, math.nan), Trial(1, 0.0, 25e-12, True, True, 8e-12)]
    assert boundary(tests, relaxed) == 25e-12
    assert boundary(tests[::-1], relaxed) == 25e-12


def test_a_sweep_that_never_fails_or_fails_at_once_is_an_error():
    relaxed = {(0, True): 8e-12}
    with pytest.raises(CaptureError, match="did not reach"):
        boundary([Trial(0, 0.0, margin, True, True, 8e-12) for margin in (60e-12, 10e-12)], relaxed)
    with pytest.raises(CaptureError, match="most margin"):
        boundary([Trial(0, 0.0, 60e-12, True, False, 8e-12)], relaxed)


def test_a_flop_that_fails_with_a_relaxed_input_is_an_error():
    time, ck2, data, outputs = sweep("setup", [20e-12] * 8, [-3e-12] * 8)
    outputs[4] = np.zeros(time.size)
    with pytest.raises(CaptureError, match="flop 4 fails with a relaxed input"):
        measure({"setup": (time, ck2, data, outputs), "hold": sweep("hold", [20e-12] * 8, [-3e-12] * 8)}, VDD)


def test_a_sweep_that_does_not_reach_the_window_is_an_error():
    with pytest.raises(CaptureError, match="did not reach"):
        measure({"setup": sweep("setup", [20e-12] * 8, [-3e-12] * 8, start=150e-12, cycles=20),
                 "hold": sweep("hold", [20e-12] * 8, [-3e-12] * 8)}, VDD)


def test_a_missing_sweep_or_clock_is_an_error():
    setup = sweep("setup", [20e-12] * 8, [-3e-12] * 8)
    with pytest.raises(CaptureError, match="no hold sweep"):
        measure({"setup": setup}, VDD)
    time, _, data, outputs = setup
    with pytest.raises(CaptureError, match="ck2 rises"):
        capture.sweep_trials(time, np.zeros(time.size), data, outputs, VDD, "setup")


def write_sweep(path, waves):
    time, ck2, data, outputs = waves
    names = ["time", "v(vdd)", "v(ck2)", *(f"v(d{k})" for k in range(8)), *(f"v(xser.word{k})" for k in range(8))]
    table = np.column_stack([time, np.full(time.size, VDD), ck2, *data, *outputs])
    np.savetxt(path, table, header=" ".join(names), comments="")


def test_the_command_prints_the_figures_and_the_budget(tmp_path, capsys):
    for kind in ("setup", "hold"):
        write_sweep(tmp_path / f"capture_{kind}.dat", sweep(kind, [20e-12] * 8, [-3e-12] * 8))
    budget = tmp_path / "capture.tcl"
    budget.write_text("# budget\nset capture_setup_ps 21\nset capture_hold_ps -2\n")
    assert capture.main([str(tmp_path), "--budget", str(budget)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 20.0 < float(lines["capture_setup_ps"]) <= 20.5
    assert -3.0 < float(lines["capture_hold_ps"]) <= -2.5
    assert float(lines["clock_to_output_max_ps"]) == pytest.approx(8.0, abs=0.05)
    assert (lines["budget_setup_ps"], lines["budget_hold_ps"]) == ("21", "-2")


def test_a_missing_or_garbled_sweep_file_fails(tmp_path, capsys):
    assert capture.main([str(tmp_path)]) == 1
    assert "no capture_setup.dat" in capsys.readouterr().err
    write_sweep(tmp_path / "capture_setup.dat", sweep("setup", [20e-12] * 8, [-3e-12] * 8))
    path = tmp_path / "capture_hold.dat"
    path.write_text("time v(vdd) v(ck2)\n" + "0 0.7 0\n" * 20)
    with pytest.raises(CaptureError, match="not the table"):
        read_sweep(path)
    path.write_text((tmp_path / "capture_setup.dat").read_text().replace("e-", "x-", 1))
    with pytest.raises(CaptureError, match="not numbers"):
        read_sweep(path)


def test_the_budget_file_is_read():
    budget = read_budget()
    assert isinstance(budget, Budget)
    assert "provisional" not in capture.BUDGET.read_text().lower()


def test_a_good_budget_file(tmp_path):
    path = tmp_path / "capture.tcl"
    path.write_text("# measured\n\nset capture_setup_ps 27\n  set capture_hold_ps -2  \n")
    assert read_budget(path) == Budget(27.0, -2.0)
    path.write_text("set capture_hold_ps 1.5\nset capture_setup_ps 30\n")
    assert read_budget(path) == Budget(30.0, 1.5)


def test_a_missing_budget_file_fails(tmp_path):
    with pytest.raises(CaptureError, match="no budget"):
        read_budget(tmp_path / "capture.tcl")


@pytest.mark.parametrize("text", [
    "set capture_setup_ps thirty\nset capture_hold_ps 2\n",
    "set capture_setup_ps 30 ps\nset capture_hold_ps 2\n",
    "capture_setup_ps 30\nset capture_hold_ps 2\n",
    "set capture_setup_ps 30\nset capture_hold_ps 2\nset capture_hold_ps 3\n",
    "set capture_setup_ps 30\nset capture_hold_ps 2\nset capture_clock_ps 3\n",
    "set capture_setup_ps 30\nset capture_hold_ps {2}\n",
])
def test_a_garbled_budget_line_fails(tmp_path, text):
    path = tmp_path / "capture.tcl"
    path.write_text(text)
    with pytest.raises(CaptureError, match="line"):
        read_budget(path)


@pytest.mark.parametrize("missing", ["capture_setup_ps", "capture_hold_ps"])
def test_a_budget_without_a_name_fails(tmp_path, missing):
    path = tmp_path / "capture.tcl"
    path.write_text("".join(f"set {name} 5\n" for name in capture.NAMES if name != missing))
    with pytest.raises(CaptureError, match=f"sets no {missing}"):
        read_budget(path)
