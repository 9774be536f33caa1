import dataclasses
import pathlib

import numpy as np
import pytest

from lieedgetx import transmitter
from lieedgetx.model import Parameters
from lieedgetx.spice import SpiceError

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "model_tt.json"
PERIOD = 125e-12
DELAY = 15e-12


def square(time, first_rise, high, swing):
    """A wave of the ck8 period from -swing to +swing (0 to swing with offset), 10 ps edges."""
    wave = np.zeros(time.size)
    for rise in np.arange(first_rise - 2 * PERIOD, time[-1] + PERIOD, PERIOD):
        wave += np.clip((time - rise) / 10e-12 + 0.5, 0, 1) - np.clip((time - rise - high) / 10e-12 + 0.5, 0, 1)
    return swing * wave


def runs(clock_mismatch, pad_mismatch, pulse_width, straight=0x55, stop=2.6e-9):
    """ck8 high for PERIOD/2 + clock_mismatch/2; the straight word's pad high in ck8's high half, the other's in
    its low half, their high times minus low times pad_mismatch + pulse_width and pulse_width - pad_mismatch."""
    time = np.arange(0, stop, 0.25e-12)
    high = PERIOD / 2 + clock_mismatch / 2
    ck8 = square(time, 40e-12, high, 0.7)
    inside = square(time, 40e-12 + DELAY, PERIOD / 2 + (pad_mismatch + pulse_width) / 2, 0.4) - 0.2
    outside = square(time, 40e-12 + high + DELAY, PERIOD / 2 + (pulse_width - pad_mismatch) / 2, 0.4) - 0.2
    other = 0xAA if straight == 0x55 else 0x55
    return {straight: (time, inside, ck8), other: (time, outside, ck8)}


@pytest.mark.parametrize("straight", [0x55, 0xAA])
@pytest.mark.parametrize("pad, width, table, term", [(4e-12, 1e-12, 3.0, 1.0), (-2e-12, -0.5e-12, 3.0, -5.0)])
def test_term_of_known_waves_in_either_word(straight, pad, width, table, term):
    result = transmitter.read_term(runs(7e-12, pad, width, straight), 0.7, table)
    assert result.term_ps == pytest.approx(term, abs=0.02)
    assert result.pad_ps == pytest.approx(1e12 * pad, abs=0.02)
    assert result.pulse_width_ps == pytest.approx(1e12 * width, abs=0.02)
    assert result.ck8_ps == pytest.approx(7.0, abs=0.02)


def test_phase_follows_the_latest_edge_of_ck8():
    waves = runs(0.0, 0.0, 0.0)
    time, inside, ck8 = waves[0x55]
    _, outside, _ = waves[0xAA]
    assert transmitter.pad_phase(time, inside, ck8, 0.35, 1e-9) == 1
    assert transmitter.pad_phase(time, outside, ck8, 0.35, 1e-9) == -1


def test_both_words_in_one_phase_fail():
    waves = runs(0.0, 1e-12, 0.0)
    waves[0xAA] = waves[0x55]
    with pytest.raises(SpiceError, match="same phase"):
        transmitter.read_term(waves, 0.7, 0.0)


def test_a_missing_word_a_short_run_and_a_still_pad_fail():
    waves = runs(0.0, 1e-12, 0.0)
    with pytest.raises(SpiceError, match="needs runs"):
        transmitter.read_term({0x55: waves[0x55]}, 0.7, 0.0)
    with pytest.raises(SpiceError, match="ends before"):
        transmitter.read_term(runs(0.0, 1e-12, 0.0, stop=1.6e-9), 0.7, 0.0)
    time, _, ck8 = waves[0xAA]
    waves[0xAA] = (time, np.full(time.size, -0.2), ck8)
    with pytest.raises(SpiceError, match="does not toggle"):
        transmitter.read_term(waves, 0.7, 0.0)


def test_term_deck_holds_the_word_and_the_middle_trim():
    deck = transmitter.term_deck("* header", "* cells", 0.7, 65.0, 0x55)
    lines = deck.splitlines()
    assert "0x55" in lines[0] and "65 ps" in lines[0]
    assert "vd0 d0 0 {vdd}" in lines and "vd1 d1 0 0" in lines and "vd7 d7 0 0" in lines
    assert "vt6 t6 0 {vdd}" in lines and "vt0 t0 0 0" in lines
    assert "vpre0 pre0 0 0" in lines and "vpost5 post5 0 0" in lines
    assert f".tran {transmitter.PAD_STEP} {transmitter.TERM_UI * transmitter.UI:.4e}" in lines
    assert "wrdata term_55.dat v(txp)-v(txn) v(xtx.ck8)" in lines
    assert transmitter.TERM_START + transmitter.TERM_PERIODS * PERIOD < transmitter.TERM_UI * transmitter.UI
    assert transmitter.TERM_UI <= 48


def test_pad_term_runs_both_words_through_the_filter(monkeypatch, tmp_path):
    waves = runs(6e-12, 3e-12, 0.4e-12)
    names = []

    def run(folder, name, deck):
        word = int(name.removeprefix("term_"), 16)
        assert deck.endswith("* pad_term\n")
        names.append(name)
        time, pad, ck8 = waves[word]
        np.savetxt(folder / f"{name}.dat", np.column_stack([time, pad, ck8]), header="time pad ck8", comments="")
        return 5.0

    monkeypatch.setattr(transmitter, "run_transient", run)
    term = transmitter.pad_term(tmp_path, "* header", "* cells", 0.7, 65.0, 2.5,
                                deck_filter=lambda name, deck: deck + f"* {name}\n")
    assert sorted(names) == ["term_55", "term_aa"]
    assert term.term_ps == pytest.approx(0.5, abs=0.02) and term.cpu_s == 10.0


def test_with_term_replaces_the_pad_figures_alone():
    params = Parameters.load(CASE)
    term = transmitter.Term(term_ps=-5.5, pulse_width_ps=0.75, pad_ps=2.0, ck8_ps=7.5, cpu_s=1.0)
    replaced = transmitter.with_term(params, term)
    assert replaced.pad_mismatch_ps == -5.5 and replaced.notes["pad_pulse_width_ps"] == 0.75
    assert replaced.trim_mismatch_ps == params.trim_mismatch_ps and params.pad_mismatch_ps != -5.5
    assert dataclasses.replace(replaced, pad_mismatch_ps=params.pad_mismatch_ps, notes=params.notes,
                               generated_by=params.generated_by) == params
