"""run_spice: every call simulates its own deck in its own folder, a failed run raises, and runs at
once in one folder all load the kit."""

import concurrent.futures
import os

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
