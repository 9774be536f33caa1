"""The deck cache of run_spice: a deck run once is copied, a changed deck runs again, a failed run
is never kept, and two runs of one deck at once simulate it once."""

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


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    return tmp_path / "cache"


def test_without_the_cache_every_run_simulates(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.CACHE_VARIABLE, raising=False)
    for name in ("a", "b"):
        run_spice(tmp_path / name, "div", divider())
        assert level(tmp_path / name) == pytest.approx(0.75, abs=1e-6)
        assert not (tmp_path / name / "div.cached").exists()


def test_a_deck_run_once_is_copied(tmp_path, cache):
    run_spice(tmp_path / "a", "div", divider())
    assert not (tmp_path / "a" / "div.cached").exists()
    # another title and comment do not change the run
    cpu = run_spice(tmp_path / "b", "div", divider(title="the same divider", comment="another"))
    assert cpu == 0.0 and (tmp_path / "b" / "div.cached").exists()
    assert str((tmp_path / "a").resolve()) in (tmp_path / "b" / "div.cached").read_text()
    assert level(tmp_path / "b") == pytest.approx(0.75, abs=1e-6)
    assert (tmp_path / "b" / "div.log").exists()


def test_a_changed_element_runs_again(tmp_path, cache):
    run_spice(tmp_path / "a", "div", divider("3k"))
    run_spice(tmp_path / "b", "div", divider("1k"))
    assert not (tmp_path / "b" / "div.cached").exists()
    assert level(tmp_path / "a") == pytest.approx(0.75, abs=1e-6)
    assert level(tmp_path / "b") == pytest.approx(0.5, abs=1e-6)


def test_another_name_runs_again(tmp_path, cache):
    run_spice(tmp_path / "a", "div", divider())
    run_spice(tmp_path / "b", "other", divider())
    assert not (tmp_path / "b" / "other.cached").exists()


def test_a_failed_run_is_not_kept(tmp_path, cache):
    garbled = divider().replace("r2 mid 0 3k", "r2 mid 0 nothing_here")
    for name in ("a", "b"):
        with pytest.raises(SpiceError):
            run_spice(tmp_path / name, "div", garbled)
        assert not (tmp_path / name / "div.cached").exists()
    assert not list(cache.glob("*/done"))


def test_an_entry_without_its_output_fails(tmp_path, cache):
    run_spice(tmp_path / "a", "div", divider())
    for data in cache.glob("*/div.dat"):
        os.remove(data)
    with pytest.raises(SpiceError, match="lacks div.dat"):
        run_spice(tmp_path / "b", "div", divider())


def test_two_runs_at_once_simulate_once(tmp_path, cache):
    folders = [tmp_path / "c", tmp_path / "d"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda folder: run_spice(folder, "div", divider()), folders))
    assert sorted((folder / "div.cached").exists() for folder in folders) == [False, True]
    assert all(level(folder) == pytest.approx(0.75, abs=1e-6) for folder in folders)


def test_an_included_file_is_in_the_key(tmp_path):
    included = tmp_path / "models.inc"
    included.write_text("* models\n")
    deck = divider().replace("v1 in 0 1", f".include {included}\nv1 in 0 1")
    first = spice.deck_key("div", deck, "", tmp_path)
    included.write_text("* models, changed\n")
    assert spice.deck_key("div", deck, "", tmp_path) != first
    assert spice.deck_key("div", deck, "", tmp_path) == spice.deck_key("div", deck, "", tmp_path)


def test_outputs_named_by_the_deck():
    assert spice.deck_outputs("div", divider()) == ["div.log", "div.dat"]


def test_many_runs_at_once_in_one_folder_all_load_the_kit(tmp_path, monkeypatch):
    # each run writes .spiceinit; a run that read it half written would miss the OSDI models
    monkeypatch.delenv(spice.CACHE_VARIABLE, raising=False)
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
