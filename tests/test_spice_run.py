"""run_spice: every call simulates its own deck in its own folder, a failed run raises, and runs at
once in one folder all load the kit."""

import concurrent.futures
import os
import re

import pytest

from lieedgetx import spice
from lieedgetx.spice import SpiceError, read_table, run_spice

DIVIDER = """{title}
* {comment}
v1 in 0 1
r1 in mid 1k
r2 mid 0 {r2}
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 10n
wrdata div.dat v(mid)
.endc
.end
"""


def divider(r2="3k", title="divider", comment="a comment"):
    return DIVIDER.format(title=title, comment=comment, r2=r2)


def level(folder):
    _, columns = read_table(folder / "div.dat", ["mid"])
    return float(columns["mid"][-1])


def test_every_run_simulates_its_own_deck(tmp_path):
    assert not hasattr(spice, "CACHE_VARIABLE")
    for name, r2, expected in (("a", "3k", 0.75), ("b", "3k", 0.75), ("c", "1k", 0.5)):
        cpu = run_spice(tmp_path / name, "div", divider(r2=r2))
        assert cpu >= 0.0
        assert level(tmp_path / name) == pytest.approx(expected, abs=1e-6)
        assert sorted(path.name for path in (tmp_path / name).iterdir()) == [".spiceinit", "div.dat", "div.log", "div.sp"]


def test_a_failed_run_raises(tmp_path):
    with pytest.raises(SpiceError):
        run_spice(tmp_path, "div", divider(r2="3k").replace("r2 mid 0 3k", "r2 mid 0 nothere"))


def test_many_runs_at_once_in_one_folder_all_load_the_kit(tmp_path, monkeypatch):
    # each run writes .spiceinit; a run that read it half written would miss the OSDI models
    names = [f"div{index}" for index in range(8)]
    models = f"{os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_TT.pm"
    deck = divider().replace("r1 in mid 1k", f".include {models}\nr1 in mid 1k\nNprobe mid mid 0 0 nmos_lvt nfin=1")
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        list(pool.map(lambda name: run_spice(tmp_path, name, deck.replace("div.dat", f"{name}.dat")), names))
    assert all((tmp_path / f"{name}.dat").exists() for name in names)
    assert not list(tmp_path.glob(".spiceinit.*"))


def test_init_is_replaced_only_when_it_changes(tmp_path):
    spice.write_init(tmp_path, "set num_threads=1\n")
    stamp = (tmp_path / ".spiceinit").stat().st_mtime_ns
    spice.write_init(tmp_path, "set num_threads=1\n")
    assert (tmp_path / ".spiceinit").stat().st_mtime_ns == stamp
    spice.write_init(tmp_path, "set num_threads=2\n")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=2\n"


def test_an_operating_point_that_fails_is_run_again_at_the_next_rshunt(tmp_path, monkeypatch):
    tried = []

    def simulate(folder, name, critical=False):
        value = re.search(r"rshunt=(\S+)", (folder / f"{name}.sp").read_text()).group(1)
        tried.append(value)
        (folder / f"{name}.log").write_text(f"rshunt {value}\n")
        if value in ("1e10", "1e11"):
            raise spice.OperatingPointError("Error: The operating point could not be simulated successfully.", 5.0)
        return 7.0

    monkeypatch.setattr(spice, "simulate", simulate)
    cpu = spice.run_transient(tmp_path, "lane", "lane\n.options klu rshunt=1e10\n.tran 4p 1n\n.end\n")
    assert tried == ["1e10", "1e11", "1e12"] and cpu == 17.0
    assert (tmp_path / "lane.op0.log").read_text() == "rshunt 1e10\n"
    assert (tmp_path / "lane.op1.log").read_text() == "rshunt 1e11\n"
    assert "rshunt=1e12" in (tmp_path / "lane.sp").read_text()


def test_other_failures_and_a_deck_without_rshunt_are_not_stepped(tmp_path, monkeypatch):
    def simulate(folder, name, critical=False):
        raise SpiceError("ngspice failed on lane (Error: no such vector farp)")

    monkeypatch.setattr(spice, "simulate", simulate)
    with pytest.raises(SpiceError, match="no such vector"):
        spice.run_transient(tmp_path, "lane", "lane\n.options klu rshunt=1e10\n.end\n")
    with pytest.raises(SpiceError, match="no rshunt"):
        spice.run_transient(tmp_path, "lane", "lane\n.options klu\n.end\n")


def test_an_operating_point_failing_at_every_rshunt_fails(tmp_path, monkeypatch):
    def simulate(folder, name, critical=False):
        (folder / f"{name}.log").write_text("failed\n")
        raise spice.OperatingPointError("Transient op failed", 1.0)

    monkeypatch.setattr(spice, "simulate", simulate)
    with pytest.raises(SpiceError, match="every rshunt"):
        spice.run_transient(tmp_path, "pad", "pad\n.options rshunt=1e10\n.end\n")
    assert len(list(tmp_path.glob("pad.op*.log"))) == len(spice.RSHUNTS)


@pytest.mark.parametrize("line, operating_point", [
    ("Error: The operating point could not be simulated successfully.", True),
    ("Error: Transient op failed, timestep too small", True),
    ("Error: no such vector farp", False),
])
def test_a_failed_operating_point_is_told_apart_from_other_failures(tmp_path, line, operating_point):
    deck = f"told apart\nr1 a 0 1k\n.control\necho {line}\n.endc\n.end\n"
    with pytest.raises(SpiceError) as error:
        run_spice(tmp_path, "told", deck)
    assert isinstance(error.value, spice.OperatingPointError) == operating_point


def test_each_run_counts_its_own_cpu_while_others_run_at_once(tmp_path):
    # a run that ends while a longer one runs must not be counted in the longer one's CPU, as the
    # children's total would count it
    short = divider().replace("tran 0.1n 10n", "tran 1p 300n")
    long = divider().replace("tran 0.1n 10n", "tran 1p 600n")
    alone = run_spice(tmp_path / "alone", "div", long)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(run_spice, tmp_path / "short", "div", short)
        together = run_spice(tmp_path / "long", "div", long)
        short_cpu = other.result()
    assert short_cpu > 0.2 * alone
    assert together == pytest.approx(alone, rel=0.25)


# ngspice's own lines around the transient op that follows failed gmin and source stepping
STEPPED = """Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 70000
"""
NEVER_FINISHED = """Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""
CONVERGED = "Note: Dynamic gmin stepping completed\n\nNo. of Data Rows : 70000\n"
BOUNDS = {"v(xtx.vbn)": (0.0, 0.7), "v(xtx.xdiv4.state)": (0.35, 0.75)}
LANE = "lane\n.options klu rshunt=1e10\n.tran 4p 1n\n.control\nrun\nwrdata lane.dat v(farp)\n.endc\n.end\n"


def printed(vbn, state=0.7):
    return f"v(xtx.vbn)[0] = {vbn}\nv(xtx.xdiv4.state)[0] = {state}\n"


def recorded(monkeypatch, logs):
    """ngspice replaced by the logs given for each rshunt in turn, each with its exit code, 3 CPU s a try."""
    tried = []

    def run_child(command, stdout, stderr, cwd=None):
        deck = (cwd / command[-1]).read_text()
        tried.append(re.search(r"rshunt=(\S+)", deck).group(1))
        text, code = logs[len(tried) - 1]
        stdout.write(text)
        return code, 3.0

    monkeypatch.setattr(spice, "run_child", run_child)
    return tried


def test_a_finished_run_after_failed_stepping_is_accepted_when_its_operating_point_holds(tmp_path, monkeypatch):
    tried = recorded(monkeypatch, [(STEPPED + printed("3.912e-01"), 0)])
    assert spice.run_transient(tmp_path, "lane", LANE, bounds=BOUNDS) == 3.0
    assert tried == ["1e10"] and not list(tmp_path.glob("lane.op*.log"))
    assert "run\nprint v(xtx.vbn)[0]\nprint v(xtx.xdiv4.state)[0]\nwrdata" in (tmp_path / "lane.sp").read_text()


@pytest.mark.parametrize("vbn, state", [("-1.204e+03", "0.7"), ("7.310e-01", "0.7"), ("nan", "0.7"),
                                        ("3.912e-01", "2.1e-02")])
def test_a_finished_run_after_failed_stepping_with_a_false_operating_point_moves_on(tmp_path, monkeypatch, vbn, state):
    tried = recorded(monkeypatch, [(STEPPED + printed(vbn, state), 0), (CONVERGED + printed("3.907e-01"), 0)])
    assert spice.run_transient(tmp_path, "lane", LANE, bounds=BOUNDS) == 6.0
    assert tried == ["1e10", "1e11"]
    assert "Transient op finished" in (tmp_path / "lane.op0.log").read_text()


def test_a_converged_run_with_a_false_operating_point_moves_on(tmp_path, monkeypatch):
    tried = recorded(monkeypatch, [(CONVERGED + printed("-5.850e+02"), 0), (CONVERGED + printed("3.907e-01"), 0)])
    assert spice.run_transient(tmp_path, "lane", LANE, bounds=BOUNDS) == 6.0
    assert tried == ["1e10", "1e11"]


def test_a_transient_op_that_never_finished_moves_on(tmp_path, monkeypatch):
    tried = recorded(monkeypatch, [(NEVER_FINISHED, 1), (STEPPED + printed("3.912e-01"), 0)])
    assert spice.run_transient(tmp_path, "lane", LANE, bounds=BOUNDS) == 6.0
    assert tried == ["1e10", "1e11"]
    assert "Transient op failed" in (tmp_path / "lane.op0.log").read_text()


def test_failed_stepping_without_bounds_moves_on_and_fails_at_every_rshunt(tmp_path, monkeypatch):
    tried = recorded(monkeypatch, [(STEPPED, 0)] * len(spice.RSHUNTS))
    with pytest.raises(SpiceError, match="every rshunt.*no bounds judge"):
        spice.run_transient(tmp_path, "lane", LANE)
    assert tried == list(spice.RSHUNTS)


def test_a_run_that_fails_after_its_transient_op_is_not_stepped(tmp_path, monkeypatch):
    # the operating point held, and the transient itself failed
    tried = recorded(monkeypatch, [(STEPPED + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-9\n" + printed("0.39"), 0)])
    with pytest.raises(SpiceError, match="Timestep too small") as error:
        spice.run_transient(tmp_path, "lane", LANE, bounds=BOUNDS)
    assert not isinstance(error.value, spice.OperatingPointError) and tried == ["1e10"]


def test_a_stepping_failure_with_its_exit_code_or_without_a_finished_op_is_not_accepted(tmp_path, monkeypatch):
    recorded(monkeypatch, [(STEPPED + printed("0.39"), 1)])
    with pytest.raises(SpiceError) as error:
        spice.run_transient(tmp_path / "exit", "lane", LANE, bounds=BOUNDS)
    assert not isinstance(error.value, spice.OperatingPointError)
    tried = recorded(monkeypatch, [(STEPPED.replace("Note: Transient op finished successfully\n", ""), 1),
                                   (CONVERGED + printed("0.39"), 0)])
    assert spice.run_transient(tmp_path / "cut", "lane", LANE, bounds=BOUNDS) == 6.0 and tried == ["1e10", "1e11"]


@pytest.mark.parametrize("log", [CONVERGED + "v(xtx.vbn)[0] = 0.39\n", CONVERGED + printed("0.39") + printed("0.39"),
                                 CONVERGED + printed("farp")])
def test_an_operating_point_that_cannot_be_read_fails(tmp_path, monkeypatch, log):
    recorded(monkeypatch, [(log, 0)])
    with pytest.raises(SpiceError, match="v\\(xtx"):
        spice.run_transient(tmp_path, "lane", LANE, bounds=BOUNDS)


def test_bounds_that_cannot_be_judged_are_refused_before_ngspice_runs(tmp_path, monkeypatch):
    tried = recorded(monkeypatch, [])
    with pytest.raises(SpiceError, match="no run line"):
        spice.run_transient(tmp_path, "lane", LANE.replace("\nrun\n", "\n"), bounds=BOUNDS)
    with pytest.raises(SpiceError, match="empty"):
        spice.run_transient(tmp_path, "lane", LANE, bounds={"v(xtx.vbn)": (0.7, 0.0)})
    assert tried == []


def test_a_bench_prints_the_cpu_since_its_start(monkeypatch, capsys):
    monkeypatch.setattr(spice, "cpu_seconds", lambda: 12.5)
    spice.print_cpu(10.0)
    assert capsys.readouterr().out == "cpu_s = 2.5\n"


def test_a_bench_whose_children_spent_no_cpu_fails(monkeypatch):
    monkeypatch.setattr(spice, "cpu_seconds", lambda: 10.0)
    with pytest.raises(SpiceError, match="no ngspice CPU time"):
        spice.print_cpu(10.0)
