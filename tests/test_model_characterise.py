import importlib
import json
import pathlib

import numpy as np
import pytest

from lieedgetx.model import ModelError, Parameters
from lieedgetx.spice import SpiceError, kit_files, run_spice

characterise = importlib.import_module("lieedgetx.model.characterise")
CASE = pathlib.Path(__file__).resolve().parent / "cases" / "model_tt.json"


def test_two_poles_are_fitted_in_either_order():
    time = np.linspace(0, 60e-9, 3001)
    slow, fast = 5e-9, 2e-9
    response = 0.9 * (1 - (slow * np.exp(-time / slow) - fast * np.exp(-time / fast)) / (slow - fast))
    gain, fitted_slow, fitted_fast, misfit = characterise.fit_two_poles(time, response)
    assert gain == pytest.approx(0.9, rel=1e-3)
    assert fitted_slow == pytest.approx(slow, rel=1e-2)
    assert fitted_fast == pytest.approx(fast, rel=1e-2)
    assert misfit < 1e-3


def test_one_pole_is_not_two():
    time = np.linspace(0, 60e-9, 3001)
    response = 1 - np.exp(-time / 5e-9) + 0.05 * np.sin(time / 3e-9)
    assert characterise.fit_two_poles(time, response)[3] > 0.02


def test_far_end_step_of_an_rc_transimpedance():
    resistance, capacitance = 25.0, 2e-12
    freq = np.linspace(0, characterise.AC_STOP, characterise.AC_POINTS)
    step = characterise.far_end_step(freq, resistance / (1 + 2j * np.pi * freq * resistance * capacitance))
    time = np.arange(step.size) * characterise.SAMPLE
    expected = resistance * (1 - np.exp(-time / (resistance * capacitance)))
    assert step.size * characterise.SAMPLE >= 128 * 62.5e-12
    assert np.abs(step[20:] - expected[20:]).max() < 0.01 * resistance
    assert step[-1] == pytest.approx(resistance, rel=1e-3)


def test_far_end_step_needs_a_sweep_from_zero():
    freq = np.linspace(1e6, 50e9, 2001)
    with pytest.raises(SpiceError):
        characterise.far_end_step(freq, np.ones(freq.size))


def test_normalised_step_of_a_falling_current():
    time = np.arange(0, 1.4e-9, 1e-12)
    current = np.where(time < 120e-12, 3e-3, -5e-3)
    step, swing = characterise.normalised_step(time, current, 100e-12)
    assert swing == pytest.approx(-8e-3)
    assert step[:19].max() == pytest.approx(0.0)
    assert step[21:].min() == pytest.approx(1.0)


def test_a_flat_current_is_no_step():
    time = np.arange(0, 1.4e-9, 1e-12)
    with pytest.raises(SpiceError):
        characterise.normalised_step(time, np.full(time.size, 3e-3), 100e-12)


def test_corner_values_come_from_the_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RFAC", raising=False)
    assert characterise.corner_value(".param rfac=1.05\n.param cfac=1.1", "rfac") == 1.05
    with pytest.raises(SpiceError):
        characterise.corner_value(".param cfac=1.1", "rfac")
    monkeypatch.setenv("SIGNOFF_RFAC", "0.95")
    assert characterise.corner_value(".param rfac=1.05", "rfac") == 0.95


def test_echoed_results_and_a_garbled_line(tmp_path):
    (tmp_path / "deck.log").write_text("noise\nresult_trip 3 -0.01\nresult_trip 5 0.02\n")
    assert characterise.echoed(tmp_path, "deck") == {"trip": [[3.0, -0.01], [5.0, 0.02]]}
    (tmp_path / "deck.log").write_text("result_trip 3 nan-ish\n")
    with pytest.raises(SpiceError):
        characterise.echoed(tmp_path, "deck")


def test_sweep_table_of_the_wrong_shape(tmp_path):
    path = tmp_path / "operating.dat"
    path.write_text("v-sweep a b\n0 1 2\n0.7 1 2\n0 1 2\n")
    with pytest.raises(SpiceError):
        characterise.read_sweep(path, 2)
    path.write_text("v-sweep a b\n0 1 2\n0.7 1 2\n0 1 2\n0.7 3 4\n")
    assert characterise.read_sweep(path, 2)[3].tolist() == [3.0, 4.0]
    with pytest.raises(SpiceError):
        characterise.read_sweep(tmp_path / "absent.dat", 2)


def test_unknown_corner_is_refused_before_any_run(capsys):
    with pytest.raises(SystemExit):
        characterise.main(["--corner", "nokit", "--out", "unused.json"])
    assert "invalid choice" in capsys.readouterr().err


def test_case_file_loads_and_says_how_it_was_made():
    params = Parameters.load(CASE)
    assert params.source == "schematic" and params.corner == "tt"
    assert "python -m lieedgetx.model.characterise --corner tt" in json.loads(CASE.read_text())["generated_by"]
    assert sum(params.pre_bit_currents) == pytest.approx(1.125e-3, rel=0.1)
    assert sum(params.post_bit_currents) == pytest.approx(3.15e-3, rel=0.1)
    assert params.trim_mismatch_ps[127] - params.trim_mismatch_ps[0] > 20


def test_case_file_was_made_from_the_netlists_under_spice():
    # regenerate with the command in its generated_by when this fails after a design change
    notes = Parameters.load(CASE).notes
    assert notes["netlists"] == list(characterise.LEAVES_USED)
    assert notes["netlist_digest"] == characterise.netlist_digest(notes["netlists"])


def test_the_netlist_digest_follows_every_leaf(tmp_path, monkeypatch):
    for leaf in characterise.LEAVES_USED:
        (tmp_path / "spice").mkdir(exist_ok=True)
        (tmp_path / "spice" / f"{leaf}.sp").write_text(f"* {leaf}\n")
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    before = characterise.netlist_digest()
    (tmp_path / "spice" / "strongarm.sp").write_text("* strongarm, one fin more\n")
    assert characterise.netlist_digest() != before
    assert len(before) == 64


def test_detector_poles_from_ngspice(tmp_path):
    header, netlist = kit_files("tt", set())
    run_spice(tmp_path, "detector", characterise.detector_deck(header, netlist, 0.492))
    gain = characterise.echoed(tmp_path, "detector")["gain"][0][0]
    from lieedgetx.spice import read_table
    time, columns = read_table(tmp_path / "detector.dat", ["diff"])
    after = time > 1.005e-9
    rise = (columns["diff"][after] - columns["diff"][0]) / 0.01
    step_gain, slow, fast, misfit = characterise.fit_two_poles(time[after] - 1.005e-9, rise)
    # 10k into 450 fF and 35k into 100 fF with the gates between them
    assert gain == pytest.approx(1.0, abs=0.01)
    assert step_gain == pytest.approx(1.0, abs=0.02)
    assert 4e-9 < slow < 8e-9 and 2e-9 < fast < slow
    assert misfit < 0.02


def test_a_garbled_case_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(CASE.read_text().replace('"far_end_step"', '"far_end"'))
    with pytest.raises(ModelError):
        Parameters.load(path)


def test_trim_rows_give_mismatch_in_ps():
    rows = [[0, -9e-12, 58e-12, 67e-12], [1, 2.5e-12, 63.75e-12, 61.25e-12], [2, -50.9e-12, 88e-12, 37e-12]]
    assert characterise.checked_trims(rows) == pytest.approx({0: -9.0, 1: 2.5, 2: -50.9})


@pytest.mark.parametrize("row", [
    [54, -0.0, 0.0, 0.0],
    [54, 0.0, 125e-12, 0.0],
    [54, 1e-12, 62e-12],
    [54, -100e-12, 112.5e-12, 12.5e-12],
])
def test_a_trim_without_a_whole_period_fails(row):
    with pytest.raises(characterise.SpiceError, match="trim 54"):
        characterise.checked_trims([[0, 0.0, 62.5e-12, 62.5e-12], row])


def test_bench_clock_of_either_sign():
    assert characterise.clock_bench() == "vck ckraw 0 pulse(0 {vdd} 20p 10p 10p 55p 125p)\nrck ckraw ckin 50"
    assert "10p 10p 50p 125p)" in characterise.clock_bench(60.0)
    for high in (10.0, 115.0):
        with pytest.raises(ModelError):
            characterise.clock_bench(high)


def test_duty_decks_differ_in_the_clock_alone():
    lane = characterise.duty_decks("* header", "* cells", 0.7)
    assert lane == characterise.duty_decks("* header", "* cells", 0.7, 65.0)
    other = characterise.duty_decks("* header", "* cells", 0.7, 60.0)
    assert sorted(lane) == ["dcc_high", "dcc_low", "pad_mismatch", "pad_mismatch_inverted"]
    for name, deck in lane.items():
        assert "55p 125p" in deck and "55p 125p" not in other[name]
        assert deck.replace("55p 125p", "50p 125p") == other[name]


def test_inverted_pad_deck_swaps_every_mux_input():
    straight = characterise.pad_mismatch_deck("* header", "* cells", 0.7)
    inverted = characterise.pad_mismatch_deck("* header", "* cells", 0.7, pattern="0101")
    assert "xmux_main high low low high " in straight and "xmux_main low high high low " in inverted
    assert "xmux_pre low high high low " in straight and "xmux_pre high low low high " in inverted
    assert straight.splitlines()[0].endswith("1010") and inverted.splitlines()[0].endswith("0101")
    with pytest.raises(ModelError):
        characterise.pad_mismatch_deck("* header", "* cells", 0.7, pattern="1100")


def fake_duty_logs(folder, name, deck, table, pad, pulse_width=0.0):
    """Logs of the duty decks as ngspice would echo them, from a trim table, a pad mismatch and a pulse width."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    if name.startswith("dcc_"):
        half = characterise.TRIMS // 2
        codes = range(half) if name == "dcc_low" else range(half, 2 * half)
        for code in codes:
            mismatch = table(code) * 1e-12
            lines.append(f"result_trim {code} {mismatch:.6e} {62.5e-12 + mismatch / 2:.6e} {62.5e-12 - mismatch / 2:.6e}")
    else:
        # the pad's high time minus its low time: mismatch plus pulse width on 1010, their difference on 0101
        clock = 5e-12
        high_minus_low = (clock + pad * 1e-12) * (-1 if name.endswith("inverted") else 1) + pulse_width * 1e-12
        lines.append(f"result_pad {clock:.6e} {high_minus_low:.6e}")
    (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    return 1.0


def test_duty_tables_run_every_deck_through_the_filter(monkeypatch, tmp_path):
    seen = {}

    def run(folder, name, deck):
        seen[name] = deck
        return fake_duty_logs(folder, name, deck, lambda code: 0.5 * (code - 40), -2.5, 1.5)

    monkeypatch.setattr(characterise, "run_spice", run)
    table, pad, pulse_width = characterise.duty_tables("* header", "* cells", tmp_path, 0.7, 60.0,
                                                       deck_filter=lambda name, deck: deck + f"* {name}\n")
    assert sorted(seen) == ["dcc_high", "dcc_low", "pad_mismatch", "pad_mismatch_inverted"]
    assert all(deck.endswith(f"* {name}\n") and "50p 125p" in deck for name, deck in seen.items())
    assert table[0] == pytest.approx(-20.0) and table[63] == pytest.approx(11.5)
    assert pad == pytest.approx(-2.5) and pulse_width == pytest.approx(1.5)


@pytest.mark.parametrize("pad, pulse_width", [(-2.0, 3.0), (3.0, -2.0)])
def test_pulse_width_is_not_taken_for_mismatch(monkeypatch, tmp_path, pad, pulse_width):
    monkeypatch.setattr(characterise, "run_spice",
                        lambda folder, name, deck: fake_duty_logs(folder, name, deck, lambda code: 0.0, pad, pulse_width))
    _, found_pad, found_width = characterise.duty_tables("* header", "* cells", tmp_path, 0.7, 65.0)
    assert found_pad == pytest.approx(pad) and found_width == pytest.approx(pulse_width)


def test_duty_tables_fail_without_the_pad_figures(monkeypatch, tmp_path):
    def run(folder, name, deck):
        fake_duty_logs(folder, name, deck, lambda code: 0.5 * (code - 32), 1.0)
        if name == "pad_mismatch_inverted":
            (folder / f"{name}.log").write_text("no result\n")
        return 1.0

    monkeypatch.setattr(characterise, "run_spice", run)
    with pytest.raises(SpiceError, match="pad"):
        characterise.duty_tables("* header", "* cells", tmp_path, 0.7, 65.0)


def test_clock_of_the_table_is_kept_and_checked(tmp_path):
    params = Parameters.load(CASE)
    assert params.clock_high_ps == 65.0
    params.clock_high_ps = 60.0
    params.save(tmp_path / "low.json")
    assert Parameters.load(tmp_path / "low.json").clock_high_ps == 60.0
    data = json.loads((tmp_path / "low.json").read_text())
    data["clock_high_ps"] = 120.0
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(ModelError, match="clock_high_ps"):
        Parameters.load(tmp_path / "bad.json")


def test_a_sample_on_a_nominal_driver_runs_the_duty_path_alone(monkeypatch, tmp_path):
    ran = []

    class Stop(Exception):
        pass

    def run(folder, decks, deck_filter=None, workers=4):
        ran.extend(decks)
        raise Stop

    monkeypatch.setattr(characterise, "run_decks", run)
    header, netlist = kit_files("tt", set())
    with pytest.raises(Stop):
        characterise.characterise(header, netlist, tmp_path, 0.7, "tt", driver={"pad_steps": {}})
    assert sorted(ran) == ["comparator", "dcc_high", "dcc_low", "detector", "pad_mismatch", "pad_mismatch_inverted"]
    ran.clear()
    with pytest.raises(Stop):
        characterise.characterise(header, netlist, tmp_path, 0.7, "tt")
    assert {"steps", "operating", "output", "noise", "dcc_low", "comparator"} <= set(ran)
    ran.clear()
    with pytest.raises(Stop):
        characterise.characterise_driver(header, netlist, tmp_path, 0.7)
    assert sorted(ran) == ["noise", "operating", "output", "steps"]
