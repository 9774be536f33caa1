import json
import pathlib
import shutil

import numpy as np
import pytest

from lieedgetx import ami, transmitter
from lieedgetx.model import Parameters

CASE = pathlib.Path(__file__).parent / "cases" / "model_tt.json"
SAMPLES = 2048


@pytest.fixture(scope="module")
def params():
    return Parameters.load(CASE)


@pytest.fixture(scope="module")
def case_model(tmp_path_factory, params):
    """The AMI model written from the tt case file in every column, and built."""
    folder = tmp_path_factory.mktemp("ami")
    source = folder / "source"
    source.mkdir()
    for name in ami.SOURCES[:1] + ("parameters.h", "lieedgetx_tx.cpp.em"):
        shutil.copyfile(ami.SOURCE / name, source / name)
    files = {}
    for corner in ("tt", "ss", "ff"):
        data = json.loads(CASE.read_text())
        data["corner"] = corner
        files[corner] = folder / f"{corner}.json"
        files[corner].write_text(json.dumps(data))
    from ami.lieedgetx_tx import main

    main([f"--{corner}={path}" for corner, path in files.items()] + [f"--out={source}"])
    return ami.build(folder / "built", source)


def copy_model(ibis, folder):
    for path in ibis.parent.iterdir():
        shutil.copyfile(path, folder / path.name)
    return folder / ibis.name


def triangle(peak=1.0, width=64, size=SAMPLES):
    pulse = np.zeros(size)
    pulse[100:100 + width] = np.linspace(0, peak, width)
    pulse[100 + width:100 + 2 * width] = np.linspace(peak, 0, width)
    return pulse


def test_error_of_a_known_difference():
    model = triangle()
    other = model.copy()
    other[130] += 0.1
    assert ami.pulse_error_pct(other, model) == pytest.approx(10.0)
    assert ami.pulse_error_pct(model, model) == 0.0


def test_factor_of_two_is_caught():
    model = triangle(peak=0.13)
    assert ami.pulse_error_pct(2 * model, model) == pytest.approx(100.0)
    assert ami.pulse_error_pct(model / 2, model) == pytest.approx(50.0)


def test_shifted_pulse_is_caught(params):
    model = ami.model_pulse(params, 9, 44, 47, SAMPLES)
    assert ami.pulse_error_pct(np.roll(model, ami.SAMPLES_PER_UI // 4), model) > 20
    assert ami.pulse_error_pct(np.roll(model, -ami.SAMPLES_PER_UI // 4), model) > 20


@pytest.mark.parametrize("ami_pulse, model", [
    (triangle(), np.zeros(SAMPLES)), (triangle(), np.full(SAMPLES, np.nan)), (np.full(SAMPLES, np.nan), triangle()),
    (triangle(), np.ones(10)), (np.ones(10), triangle())])
def test_a_garbled_pulse_fails(ami_pulse, model):
    with pytest.raises(ami.AmiError):
        ami.pulse_error_pct(ami_pulse, model)


@pytest.mark.parametrize("init, getwave", [(3.0, 5.0), (5.0, 3.0)])
def test_the_worse_error_is_taken_in_either_order(init, getwave):
    assert ami.worst_error({"init": init, "getwave": getwave}) == 5.0


def test_pulses_match_the_model_they_were_written_from(case_model, params):
    errors = ami.compare(case_model, "ss", params, 9, 44, 47)
    assert errors["init"] < 5
    assert errors["getwave"] < 2


def test_doubled_currents_are_caught(case_model, params, tmp_path):
    ibis = copy_model(case_model, tmp_path)
    text = (tmp_path / "lieedgetx_tx.ami").read_text()
    start = text.index("(main_zero")
    end = text.index(")", text.index("(Corner", start))
    corner = text[start:end].split("(Corner")[1].split()
    doubled = " ".join(f"{2 * float(value):.6e}" for value in corner)
    (tmp_path / "lieedgetx_tx.ami").write_text(text[:start] + text[start:end].split("(Corner")[0]
                                               + f"(Corner {doubled} " + text[end:])
    errors = ami.compare(ibis, "tt", params, 0, 0, 47)
    assert errors["init"] > 80 and errors["getwave"] > 80


def test_missing_library_fails(case_model, tmp_path):
    ibis = copy_model(case_model, tmp_path)
    (tmp_path / ami.library_name(ibis)).unlink()
    with pytest.raises(ami.AmiError, match="no AMI library"):
        ami.load(ibis, "tt", 0, 0)


def test_garbled_library_fails(case_model, tmp_path):
    ibis = copy_model(case_model, tmp_path)
    (tmp_path / ami.library_name(ibis)).write_bytes(b"\x7fELF not a library")
    with pytest.raises(ami.AmiError, match="not an AMI library"):
        ami.load(ibis, "tt", 0, 0)


def test_missing_and_garbled_files_fail(case_model, tmp_path):
    with pytest.raises(ami.AmiError, match="no IBIS file"):
        ami.load(tmp_path / "lieedgetx_tx.ibs", "tt", 0, 0)
    ibis = copy_model(case_model, tmp_path)
    (tmp_path / "lieedgetx_tx.ami").unlink()
    with pytest.raises(ami.AmiError, match="no AMI parameter file"):
        ami.load(ibis, "tt", 0, 0)
    shutil.copyfile(case_model.parent / "lieedgetx_tx.ami", tmp_path / "lieedgetx_tx.ami")
    text = (tmp_path / "lieedgetx_tx.ami").read_text()
    (tmp_path / "lieedgetx_tx.ami").write_text(text[: len(text) // 2])
    with pytest.raises(ami.AmiError, match="not a readable AMI file"):
        ami.load(ibis, "tt", 0, 0)
    ibis.write_text(ibis.read_text().replace("[Model]", "[Modle]"))
    with pytest.raises(ami.AmiError, match="IBIS"):
        ami.load(ibis, "tt", 0, 0)


def test_missing_source_fails_the_build(tmp_path):
    with pytest.raises(ami.AmiError, match="no AMI model file"):
        ami.build(tmp_path / "built", tmp_path)


def garbled_step(text):
    """The main tap's rising step with a letter in its first sample at every corner."""
    start = text.index("(main_rise")
    end = text.index("(main_fall")
    return text[:start] + text[start:end].replace(' "', ' "x') + text[end:]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("(post_rise", "(post_rose"), "no parameter post_rise"),
    (garbled_step, "not a number"),
])
def test_missing_or_garbled_parameter_fails(case_model, params, tmp_path, change, message):
    ibis = copy_model(case_model, tmp_path)
    path = tmp_path / "lieedgetx_tx.ami"
    changed = change(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    with pytest.raises(ami.AmiError, match=message):
        ami.ami_pulses(ibis, "tt", params, 0, 0)


def test_a_code_out_of_range_fails(case_model):
    with pytest.raises(ami.AmiError, match="refuses pre 16"):
        ami.load(case_model, "tt", 16, 0)


def test_a_failed_model_fails_the_bench_with_one_line(capsys):
    def failing():
        raise ami.AmiError("lieedgetx_tx.ami is not a readable AMI file:\n\tparse error")

    with pytest.raises(SystemExit) as stop:
        transmitter.run_bench(failing, "lane")
    assert stop.value.code == 1
    assert capsys.readouterr().err.count("\n") == 1


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return ami.build(tmp_path_factory.mktemp("committed"))


def test_committed_files_say_how_they_were_made(committed):
    command = "generated by python -m ami.lieedgetx_tx"
    assert command in committed.with_suffix(".ami").read_text()
    assert command in committed.read_text()
    assert (ami.SOURCE / "lieedgetx_tx.cpp").read_text().startswith("// generated by python -m ami.lieedgetx_tx")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_model_takes_each_corner_column(committed, params, corner):
    model, configurator = ami.load(committed, corner, 9, 44)
    sample = ami.UI / ami.SAMPLES_PER_UI
    message = ami.initialise(model, configurator, ami.channel_impulse(params, sample), sample)
    assert message.endswith(f"at corner {corner}")
    assert np.all(np.isfinite(model.initOut)) and max(model.initOut) > 0


def test_committed_data_were_made_from_the_netlists_under_spice():
    from lieedgetx.model.characterise import netlist_digest

    text = (ami.SOURCE / "lieedgetx_tx.ami").read_text()
    assert f"netlist digest {netlist_digest()[:12]}" in text
