import pathlib

import numpy as np
import pytest

from lieedgetx import duty, transmitter
from lieedgetx.model import Parameters
from lieedgetx.prbs import prbs7
from lieedgetx.spice import SpiceError
from lieedgetx.transmitter import OptionError

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "model_tt.json"
UI = transmitter.UI


@pytest.mark.parametrize("seeds", ["1,x", "0,1", "1,1", "", "1,,2", "-3", "1.5"])
def test_bad_seeds_are_refused_before_any_run(monkeypatch, seeds):
    monkeypatch.setattr(duty, "kit_files", lambda *args: pytest.fail("a run started"))
    with pytest.raises(OptionError, match="--seeds"):
        duty.main(["--seeds", seeds])


@pytest.mark.parametrize("options, message", [
    (["--corner", "nokit"], "not one of the locked corners"),
    (["--jobs", "7"], "--jobs"),
    (["--jobs", "4", "--seeds", "1,2"], "--jobs"),
    (["--jobs", "3", "--seeds", "2,3"], "--jobs"),
    (["--jobs", "0"], "--jobs"),
    (["--step", "10p"], "--step"),
    (["--step", "two"], "--step"),
    (["--step", "9p"], "--step"),
    (["--state", "2"], "state"),
    (["--periods", "3"], "invalid choice"),
])
def test_options_out_of_range_are_refused(monkeypatch, options, message):
    monkeypatch.setattr(duty, "kit_files", lambda *args: pytest.fail("a run started"))
    with pytest.raises(OptionError, match=message):
        duty.main(options)


def test_good_seeds_and_defaults():
    args = duty.parse(["--corner", "tt"])
    assert args.seeds == [1, 2, 3, 4, 5] and args.jobs == 2 and args.step == transmitter.PAD_STEP
    assert duty.parse(["--seeds", "7,3", "--jobs", "2"]).seeds == [7, 3]
    assert duty.parse(["--jobs", "6"]).jobs == 6 and duty.parse(["--seeds", "2,1", "--jobs", "3"]).jobs == 3


def test_the_other_clock_runs_at_one_seed_beside_every_seed_at_the_lanes():
    assert transmitter.CLOCKS["high"] == transmitter.LANE_CLOCK_HIGH
    assert duty.runs_of([1, 2, 3]) == [(1, "high"), (2, "high"), (3, "high"), (1, "low")]
    assert duty.runs_of([3, 1]) == [(3, "high"), (1, "high"), (1, "low")]
    assert duty.runs_of([2, 3]) == [(2, "high"), (3, "high")]
    assert "pad_term" in duty.SEEDED


def test_a_pad_run_sends_one_period_after_two_words_and_its_history():
    assert transmitter.FIRST == 16 and transmitter.LAST_SENT == 16 + 127 - 1 + 1
    assert transmitter.WORDS == 18 and transmitter.WORDS * 8 > transmitter.LAST_SENT


@pytest.mark.parametrize("sign, width", [("high", "55p"), ("low", "50p")])
def test_bench_clock_codes_and_load(sign, width):
    deck = transmitter.pad_bench(0.7, 8, 43, 23, 33, 0, transmitter.CLOCKS[sign])
    assert f"pulse(0 {{vdd}} 20p 10p 10p {width} 125p)" in deck
    assert "rline txp txn 100" in deck and "xch" not in deck
    levels = {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("v")}
    # 23 = 0010111, 43 = 101011, 8 = 1000, 33 = 100001
    assert [levels[f"t{bit}"] for bit in range(7)] == ["{vdd}", "{vdd}", "{vdd}", "0", "{vdd}", "0", "0"]
    assert [levels[f"post{bit}"] for bit in range(6)] == ["{vdd}", "{vdd}", "0", "{vdd}", "0", "{vdd}"]
    assert [levels[f"pre{bit}"] for bit in range(4)] == ["0", "0", "0", "{vdd}"]
    assert [levels[f"ost{bit}"] for bit in range(6)] == ["{vdd}", "0", "0", "0", "0", "{vdd}"]
    instance = " ".join(line.lstrip("+") for line in deck.splitlines() if line.startswith(("xtx", "+")))
    assert len(instance.split()) == 1 + 43 + 1


def test_mission_bits_are_checked_or_replaced():
    words = [int(sum(int(bit) << index for index, bit in enumerate(prbs7(48 * 8)[8 * word: 8 * word + 8])))
             for word in range(48)]
    bits = transmitter.mission_bits({"words": words}, transmitter.WORDS)
    assert bits.size == transmitter.WORDS * 8 and np.array_equal(bits, prbs7(transmitter.WORDS * 8))
    assert np.array_equal(transmitter.mission_bits({"words": []}, 26), prbs7(26 * 8))
    with pytest.raises(SpiceError):
        transmitter.mission_bits({"words": [0x55] * 48}, transmitter.WORDS)


def test_sign_parameters_replace_the_duty_tables_alone():
    params = Parameters.load(CASE)
    low = transmitter.sign_parameters(params, ([1.0] * 128, -2.0, 0.5), 60.0)
    assert low.trim_mismatch_ps == [1.0] * 128 and low.pad_mismatch_ps == -2.0 and low.clock_high_ps == 60.0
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


@pytest.mark.parametrize("mismatch", [1.2e-12, -2.0e-12])
def test_pad_check_reads_a_known_wave(monkeypatch, tmp_path, mismatch):
    bits = prbs7(40 * 8)
    captures = 0.7e-9 + np.arange(transmitter.WORDS + 40) * 500e-12
    decks = {}

    def run(folder, name, deck, bounds=None):
        folder.mkdir(parents=True, exist_ok=True)
        decks[name] = deck
        # the sources hold the last word's last bit after it
        held = np.concatenate([bits[:transmitter.WORDS * 8], np.full(40, bits[transmitter.WORDS * 8 - 1])]).astype(np.int8)
        time, wave, clock = odd_late(held, mismatch, captures[0] + 0.68e-9)
        np.savetxt(folder / "pad.dat", np.column_stack([time, wave, clock]), header="time pad ck8", comments="")
        return 7.0

    monkeypatch.setattr(transmitter, "find_captures", lambda *args: (captures, 2.0))
    monkeypatch.setattr(transmitter, "run_transient", run)
    check = transmitter.pad_check(tmp_path, "* header", "* cells", 0.7, 60.0, (8, 43, 23, 33), bits,
                           deck_filter=lambda name, deck: deck + f"* {name}\n", corner="tt")
    assert check.mismatch_ps == pytest.approx(1e12 * mismatch, abs=0.01)
    assert check.clock_ps == pytest.approx(3.0, abs=0.05)
    assert check.pulse_width_ps == pytest.approx(0.0, abs=0.01)
    assert check.crossings == 64 and check.bits_read == 128 and check.cpu_s == 9.0
    assert list(decks) == ["pad"] and decks["pad"].endswith("* pad\n") and "50p 125p" in decks["pad"]
    assert "18 words" in decks["pad"].splitlines()[0]


def test_pad_check_fails_on_a_wave_that_ends_early(monkeypatch, tmp_path):
    bits = prbs7(transmitter.WORDS * 8)
    captures = 0.7e-9 + np.arange(transmitter.WORDS + 40) * 500e-12

    def run(folder, name, deck, bounds=None):
        folder.mkdir(parents=True, exist_ok=True)
        time, wave, clock = odd_late(bits, 0.0, captures[0] + 0.68e-9)
        keep = time < 100 * UI
        np.savetxt(folder / "pad.dat", np.column_stack([time, wave, clock])[keep], header="time pad ck8", comments="")
        return 1.0

    monkeypatch.setattr(transmitter, "find_captures", lambda *args: (captures, 0.0))
    monkeypatch.setattr(transmitter, "run_transient", run)
    with pytest.raises(SpiceError, match="ends at"):
        transmitter.pad_check(tmp_path, "* header", "* cells", 0.7, 65.0, (8, 43, 23, 33), bits, corner="ff")


def test_pad_check_refuses_too_few_bits(tmp_path):
    with pytest.raises(SpiceError, match="fewer than"):
        transmitter.pad_check(tmp_path, "* header", "* cells", 0.7, 65.0, (8, 43, 23, 33), prbs7(100), corner="ss")


def test_a_wave_that_is_not_the_bits_sent_fails_the_check():
    bits = prbs7(transmitter.WORDS * 8)
    time, wave, clock = odd_late(bits, 0.0, 1e-9)
    with pytest.raises(SpiceError, match="could not be read"):
        transmitter.read_check(time, -wave, clock, bits, transmitter.FIRST, 0.7, 200.0, 1.0)


def test_clock_mismatch_of_a_known_clock_and_a_stuck_one():
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = clock_wave(time, 64e-12)
    assert transmitter.clock_mismatch(time, clock, 0.35, 0.1e-9) == pytest.approx(3e-12, abs=0.05e-12)
    assert transmitter.clock_mismatch(time, 0.7 - clock, 0.35, 0.1e-9) == pytest.approx(-3e-12, abs=0.05e-12)
    with pytest.raises(SpiceError):
        transmitter.clock_mismatch(time, np.zeros(time.size), 0.35, 0.1e-9)


def test_seeded_filter_leaves_the_tap_current_decks_nominal():
    deck = "title\n.subckt cell a b\nN1 a b 0 0 nmos_lvt nfin=2\n.ends cell\nxdcc a b cell\n.end\n"
    apply = duty.seeded(3)
    assert "delvtrand" in apply("dcc_low", deck) and "delvtrand" in apply("pad", deck)
    assert apply("lane", deck) == deck
    assert "delvtrand" in apply("comparator", deck) and "delvtrand" in apply("pad_mismatch_inverted", deck)
    for name in ("steps", "operating", "output", "noise", "transimpedance"):
        assert apply(name, deck) == deck
    assert apply("dcc_low", deck) == duty.seeded(3)("dcc_low", deck) != duty.seeded(4)("dcc_low", deck)


def test_the_lanes_clock_is_one_of_the_bench_clocks():
    assert transmitter.LANE_CLOCK_HIGH in transmitter.CLOCKS.values()
    assert "10p 55p 125p" in transmitter.lane_bench(0.7, (8, 43), 23, 0)
    assert "pad" in duty.SEEDED and "lane" not in duty.SEEDED


def test_two_periods_give_the_plain_reading_beside_the_fit():
    bits = prbs7(40 * 8)
    held = np.concatenate([bits[:34 * 8], np.full(40, bits[34 * 8 - 1])]).astype(np.int8)
    time, wave, clock = odd_late(held, -1.5e-12, 1e-9)
    check = transmitter.read_check(time, wave, clock, bits[:34 * 8], transmitter.FIRST, 0.7, 300.0, 1.0, periods=2)
    assert check.mismatch_ps == pytest.approx(-1.5, abs=0.01)
    assert check.two_periods_ps == pytest.approx(-1.5, abs=0.05)
    assert transmitter.read_check(time, wave, clock, bits[:34 * 8], transmitter.FIRST, 0.7, 300.0, 1.0).two_periods_ps is None
    assert transmitter.last_sent(2) // 8 + 1 == 34
