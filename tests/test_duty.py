import dataclasses
import pathlib

import re

import numpy as np
import pytest

from lieedgetx import duty, lane
from lieedgetx.lane import OptionError
from lieedgetx.model import Parameters
from lieedgetx.prbs import prbs7
from lieedgetx.spice import SpiceError

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "model_tt.json"
UI = duty.UI


@pytest.mark.parametrize("seeds", ["1,x", "0,1", "1,1", "", "1,,2", "-3", "1.5"])
def test_bad_seeds_are_refused_before_any_run(monkeypatch, seeds):
    monkeypatch.setattr(duty, "kit_files", lambda *args: pytest.fail("a run started"))
    with pytest.raises(OptionError, match="--seeds"):
        duty.main(["--seeds", seeds])


@pytest.mark.parametrize("options, message", [
    (["--corner", "nokit"], "not one of the locked corners"),
    (["--jobs", "6"], "--jobs"),
    (["--jobs", "0"], "--jobs"),
    (["--step", "10p"], "--step"),
    (["--step", "two"], "--step"),
    (["--seeds", "1,2", "--plot-scan", "scan.png"], "--plot-scan"),
    (["--state", "2"], "state"),
])
def test_options_out_of_range_are_refused(monkeypatch, options, message):
    monkeypatch.setattr(duty, "kit_files", lambda *args: pytest.fail("a run started"))
    with pytest.raises(OptionError, match=message):
        duty.main(options)


def test_good_seeds_and_defaults():
    args = duty.parse(["--seeds", "1,2,3,4,5", "--corner", "tt"])
    assert args.seeds == [1, 2, 3, 4, 5] and args.jobs == 5 and args.step == duty.PAD_STEP


@pytest.mark.parametrize("sign, width", [("high", "55p"), ("low", "50p")])
def test_bench_clock_codes_and_load(sign, width):
    deck = duty.bench(0.7, 8, 43, 23, 33, 0, duty.CLOCKS[sign])
    assert f"pulse(0 {{vdd}} 20p 10p 10p {width} 125p)" in deck
    assert "rline txp txn 100" in deck and "xch" not in deck
    levels = {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("v")}
    # 23 = 010111, 43 = 101011, 8 = 1000, 33 = 100001
    assert [levels[f"t{bit}"] for bit in range(6)] == ["{vdd}", "{vdd}", "{vdd}", "0", "{vdd}", "0"]
    assert [levels[f"post{bit}"] for bit in range(6)] == ["{vdd}", "{vdd}", "0", "{vdd}", "0", "{vdd}"]
    assert [levels[f"pre{bit}"] for bit in range(4)] == ["0", "0", "0", "{vdd}"]
    assert [levels[f"ost{bit}"] for bit in range(6)] == ["{vdd}", "0", "0", "0", "0", "{vdd}"]
    instance = " ".join(line.lstrip("+") for line in deck.splitlines() if line.startswith(("xtx", "+")))
    assert len(instance.split()) == 1 + 42 + 1


def test_mission_bits_are_checked_or_replaced():
    words = [int(sum(int(bit) << index for index, bit in enumerate(prbs7(48 * 8)[8 * word: 8 * word + 8])))
             for word in range(48)]
    bits = duty.mission_bits({"words": words})
    assert bits.size == duty.WORDS * 8 and np.array_equal(bits, prbs7(duty.WORDS * 8))
    assert np.array_equal(duty.mission_bits({"words": []}), prbs7(duty.WORDS * 8))
    with pytest.raises(SpiceError):
        duty.mission_bits({"words": [0x55] * 48})


def test_sign_parameters_replace_the_duty_tables_alone():
    params = Parameters.load(CASE)
    low = duty.sign_parameters(params, ([1.0] * 64, -2.0, 0.5), 60.0)
    assert low.trim_mismatch_ps == [1.0] * 64 and low.pad_mismatch_ps == -2.0 and low.clock_high_ps == 60.0
    assert low.notes["pad_pulse_width_ps"] == 0.5 and params.notes.get("pad_pulse_width_ps") != 0.5
    assert params.clock_high_ps == 65.0 and params.trim_mismatch_ps != low.trim_mismatch_ps
    assert low.pad_steps is params.pad_steps and low.comparator_trip_volts == params.comparator_trip_volts
    assert "60 ps" in low.generated_by


def clock_wave(time, high, start=0.0, period=125e-12):
    """A clock with 10 ps edges, high for high at half swing, rising at start and every period after."""
    wave = np.zeros(time.size)
    for rise in np.arange(start - period, time[-1], period):
        wave += 0.7 * (np.clip((time - rise) / 10e-12 + 0.5, 0, 1) - np.clip((time - rise - high) / 10e-12 + 0.5, 0, 1))
    return wave


def odd_late(bits, mismatch, start):
    """Pad differential whose odd boundaries come mismatch / 2 late, and a clock high 3 ps longer than low."""
    time = np.arange(0, start + (len(bits) + 12) * UI, 0.5e-12)
    wave = np.full(time.size, 0.2 if bits[0] else -0.2)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = start + n * UI + (mismatch / 2 if n % 2 else 0.0)
            wave += (0.4 if bits[n] else -0.4) * np.clip((time - boundary) / 15e-12 + 0.5, 0, 1)
    return time, wave, clock_wave(time, UI + 1.5e-12, start)


def sent_by(deck, bits):
    """The bits that a pad run's deck sends, from the words named in its title."""
    first, last = map(int, re.search(r"words (\d+) to (\d+)", deck.splitlines()[0]).groups())
    return bits[first * 8:(last + 1) * 8]


@pytest.mark.parametrize("mismatch", [1.2e-12, -2.0e-12])
def test_pad_check_reads_a_known_wave(monkeypatch, tmp_path, mismatch):
    bits = prbs7(duty.WORDS * 8)
    captures = 0.7e-9 + np.arange(duty.WORDS + 40) * 500e-12
    decks = {}

    def run(folder, name, deck):
        folder.mkdir(parents=True, exist_ok=True)
        decks[folder.name] = deck
        time, wave, clock = odd_late(sent_by(deck, bits), mismatch, captures[0] + 0.68e-9)
        table = np.column_stack([time, wave, clock])
        np.savetxt(folder / "pad.dat", table, header="time pad ck8", comments="")
        return 1.0

    monkeypatch.setattr(lane, "find_captures", lambda *args: (captures, 0.0))
    monkeypatch.setattr(duty, "run_spice", run)
    check = duty.pad_check(tmp_path, "* header", "* cells", 0.7, 60.0, (8, 43, 23, 33), bits,
                           deck_filter=lambda name, deck: deck + f"* {name}\n")
    assert check.mismatch_ps == pytest.approx(1e12 * mismatch, abs=0.05)
    assert check.clock_ps == pytest.approx(3.0, abs=0.05)
    assert check.pulse_width_ps == pytest.approx(0.0, abs=0.05)
    assert check.crossings == 128 and check.bits_read == 256
    assert sorted(decks) == ["words_0", "words_15"]
    assert all(deck.endswith("* pad\n") and "50p 125p" in deck for deck in decks.values())
    assert "words 0 to 17" in decks["words_0"] and "words 15 to 33" in decks["words_15"]


def test_the_second_pad_run_reads_the_next_period_after_its_own_settling():
    (start_a, words_a, first_a), (start_b, words_b, first_b) = duty.RUNS
    assert start_a == 0 and first_a == duty.FIRST
    assert start_b * 8 + first_b == first_a + duty.PERIOD
    assert first_b >= duty.SETTLE_WORDS * 8 and (start_b + words_b) * 8 >= first_a + 2 * duty.PERIOD + 1
    assert words_a * 8 >= first_a + duty.PERIOD and start_b + words_b <= duty.WORDS


def test_pad_check_fails_on_a_wave_that_ends_early(monkeypatch, tmp_path):
    bits = prbs7(duty.WORDS * 8)
    captures = 0.7e-9 + np.arange(duty.WORDS + 40) * 500e-12

    def run(folder, name, deck):
        folder.mkdir(parents=True, exist_ok=True)
        time, wave, clock = odd_late(sent_by(deck, bits), 0.0, captures[0] + 0.68e-9)
        keep = time < 100 * UI
        np.savetxt(folder / "pad.dat", np.column_stack([time, wave, clock])[keep], header="time pad ck8", comments="")
        return 1.0

    monkeypatch.setattr(lane, "find_captures", lambda *args: (captures, 0.0))
    monkeypatch.setattr(duty, "run_spice", run)
    with pytest.raises(SpiceError, match="ends at"):
        duty.pad_check(tmp_path, "* header", "* cells", 0.7, 65.0, (8, 43, 23, 33), bits)


def test_pad_check_refuses_too_few_bits(tmp_path):
    with pytest.raises(SpiceError, match="fewer than"):
        duty.pad_check(tmp_path, "* header", "* cells", 0.7, 65.0, (8, 43, 23, 33), prbs7(200))


def test_clock_mismatch_of_a_known_clock_and_a_stuck_one():
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = clock_wave(time, 64e-12)
    assert duty.clock_mismatch(time, clock, 0.35, 0.1e-9) == pytest.approx(3e-12, abs=0.05e-12)
    assert duty.clock_mismatch(time, 0.7 - clock, 0.35, 0.1e-9) == pytest.approx(-3e-12, abs=0.05e-12)
    with pytest.raises(SpiceError):
        duty.clock_mismatch(time, np.zeros(time.size), 0.35, 0.1e-9)


def results(high, low, trims=(20, 44)):
    params = Parameters.load(CASE)
    entry = {"mismatch_ps": high, "clock_ps": 3.0, "pulse_width_ps": 0.0, "model_ps": 0.1, "trim": trims[0], "pre": 8, "post": 43, "ost": 33,
             "failed": 0, "state": "mission", "bits_simulated": 296.0, "params": params}
    return {"high": entry, "low": dict(entry, mismatch_ps=low, trim=trims[1],
                                       params=dataclasses.replace(params, clock_high_ps=60.0))}


@pytest.mark.parametrize("high, low, expected", [(0.4, -1.1, -1.1), (-1.1, 0.4, -1.1), (1.3, -0.2, 1.3)])
def test_worst_of_the_two_signs_in_either_order(high, low, expected):
    assert duty.worst_of(results(high, low)) == expected


def test_report_names_each_sign(capsys):
    duty.report(results(0.4, -1.1), "seed_3_")
    lines = capsys.readouterr().out.splitlines()
    assert "ui_mismatch_seed_3_high_ps = 0.400" in lines and "ui_mismatch_seed_3_low_ps = -1.100" in lines
    assert "trim_seed_3_high = 20" in lines and "trim_seed_3_low = 44" in lines
    assert "ck8_ui_mismatch_seed_3_low_ps = 3.000" in lines


def test_scan_plot_is_a_small_png(tmp_path):
    path = tmp_path / "scan.png"
    duty.plot_scan(results(0.4, -1.1), path, "UI mismatch at the pad, tt")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    from matplotlib import image
    assert image.imread(path).shape[:2] == (230, 360)


def test_seeded_filter_leaves_the_tap_current_decks_nominal():
    deck = "title\n.subckt cell a b\nN1 a b 0 0 nmos_lvt nfin=2\n.ends cell\nxdcc a b cell\n.end\n"
    apply = duty.seeded(3)
    assert "delvtrand" in apply("dcc_low", deck) and "delvtrand" in apply("pad", deck)
    assert "delvtrand" in apply("comparator", deck) and "delvtrand" in apply("pad_mismatch_inverted", deck)
    for name in ("steps", "operating", "output", "noise", "transimpedance"):
        assert apply(name, deck) == deck
    assert apply("dcc_low", deck) == duty.seeded(3)("dcc_low", deck) != duty.seeded(4)("dcc_low", deck)


def test_lane_check_runs_the_lanes_own_deck_and_reads_its_pad(monkeypatch, tmp_path):
    from lieedgetx import spice

    bits = prbs7(duty.WORDS * 8)
    captures = 0.7e-9 + np.arange(duty.WORDS + 40) * 500e-12
    decks = {}
    _, _, names = lane.lane_deck("t", "* header", "* cells", 0.7, (8, 43), 23, 33, 0, bits, captures,
                                 lane.STEP, lane.OPTIONS)

    def run(folder, name, deck, critical=False):
        decks[name] = deck
        assert critical
        # the lane runs on past the last bit for the channel's delay: the last bit held
        held = np.concatenate([bits, np.full(60, bits[-1])]).astype(np.int8)
        time, wave, clock = odd_late(held, 1.5e-12, captures[0] + 0.68e-9)
        columns = {name: np.zeros(time.size) for name in names}
        columns["pad"], columns["ck8"] = wave, clock
        np.savetxt(folder / "lane.dat", np.column_stack([time] + [columns[name] for name in names]),
                   header="time " + " ".join(names), comments="")
        return 1.0

    monkeypatch.setattr(lane, "find_captures", lambda *args: (captures, 0.0))
    monkeypatch.setattr(duty, "run_spice", run)
    check = duty.lane_check(tmp_path, "* header", "* cells", 0.7, (8, 43, 23, 33), bits)
    assert check.mismatch_ps == pytest.approx(1.5, abs=0.05) and check.clock_ps == pytest.approx(3.0, abs=0.05)
    assert check.crossings == 128 and check.bits_read == 255
    # the lane bench's deck at the same codes differs in its title alone, so both share one run
    own, _, _ = lane.lane_deck("lane tt", "* header", "* cells", 0.7, (8, 43), 23, 33, 0, bits, captures,
                               lane.STEP, lane.OPTIONS)
    assert decks["lane"] != own
    assert spice.deck_key("lane", decks["lane"], "", tmp_path) == spice.deck_key("lane", own, "", tmp_path)
    other, _, _ = lane.lane_deck("lane tt", "* header", "* cells", 0.7, (8, 43), 23, 34, 0, bits, captures,
                                 lane.STEP, lane.OPTIONS)
    assert spice.deck_key("lane", other, "", tmp_path) != spice.deck_key("lane", own, "", tmp_path)


def test_the_lanes_clock_is_one_of_the_bench_clocks():
    assert duty.LANE_CLOCK_HIGH in duty.CLOCKS.values()
    assert "10p 55p 125p" in lane.bench(0.7, (8, 43), 23, 0)
    assert "lane" in duty.SEEDED and "pad" in duty.SEEDED
