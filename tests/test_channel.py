import numpy as np
import pytest

from lieedgetx import channel

UI = 62.5e-12


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    return channel.simulate_ac(tmp_path_factory.mktemp("ac"))


def at(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    assert freq[index] == pytest.approx(target)
    return values[index]


def test_deck_matches_generator():
    assert channel.DECK.read_text() == channel.subcircuit()


def test_loss_at_8ghz(ac):
    freq, response = ac
    assert channel.loss_db(at(freq, 2 * response, 8e9)) == pytest.approx(14.0, abs=0.5)


def test_ac_matches_ladder(ac):
    freq, response = ac
    points = np.array([1e9, 4e9, 8e9, 16e9, 24e9])
    spice = np.array([at(freq, 2 * response, f) for f in points])
    assert np.abs(spice - channel.differential_s21(points)) == pytest.approx(0, abs=1e-4)


def distributed_line_s21(freq, line=channel.Line()):
    """Sdd21 of the same RLGC as scikit-rf's distributed line, odd mode against 50 ohm."""
    import skrf
    from skrf.media import DistributedCircuit

    w = 2 * np.pi * freq
    media = DistributedCircuit(
        frequency=skrf.Frequency.from_f(freq, unit="hz"), z0_port=50,
        C=line.capacitance, G=w * line.capacitance * line.loss_tangent,
        R=line.resistance + line.skin * np.sqrt(freq), L=line.inductance + line.skin * np.sqrt(freq) / w)
    return media.line(line.length, unit="m").s[:, 1, 0]


def test_ladder_follows_distributed_line(ac):
    freq, response = ac
    points = np.array([0.1e9, 1e9, 4e9, 8e9, 12e9, 16e9])
    spice = channel.loss_db(np.array([at(freq, 2 * response, f) for f in points]))
    reference = channel.loss_db(distributed_line_s21(points))
    assert reference[3] == pytest.approx(14.0, abs=0.2)
    assert np.abs(spice - reference).max() < 0.2


def test_distributed_line_sees_the_loss_tangent():
    points = np.array([8e9])
    lossless_dielectric = channel.loss_db(distributed_line_s21(points, channel.Line(loss_tangent=0)))
    assert lossless_dielectric[0] < 0.75 * channel.loss_db(distributed_line_s21(points))[0]


def test_delay(ac):
    freq, response = ac
    phase = np.unwrap(np.angle(response[1:]))
    delay = -at(freq[1:], phase, 8e9) / (2 * np.pi * 8e9)
    assert 6.5 <= delay * 1e12 / (channel.Line().length * 1e3) <= 7.0


def test_pulse_matches_ac(ac, tmp_path):
    freq, response = ac
    time, wave, _ = channel.simulate_pulse(tmp_path)
    reference_time, reference = channel.pulse_from_ac(freq, response)
    peak = int(np.argmax(reference))

    assert wave.max() == pytest.approx(reference[peak], rel=0.02)
    assert time[np.argmax(wave)] == pytest.approx(reference_time[peak], abs=2e-12)

    window = (reference_time >= reference_time[peak] - 10 * UI) & (reference_time < reference_time[peak] + 90 * UI)
    assert reference_time[window][-1] < time[-1]
    error = np.interp(reference_time[window], time, wave) - reference[window]
    assert np.sqrt(np.mean(error**2)) < 0.01 * reference[peak]


def test_pulse_from_flat_response():
    freq = np.arange(16001) * 25e6
    time, wave = channel.pulse_from_ac(freq, np.ones(len(freq)), start=20e-12)
    corners = channel.pulse_points(62.5e-12, 5e-12, 20e-12, 1.0)
    expected = np.interp(time, *zip(*corners), right=0)
    assert np.abs(wave - expected).max() < 0.03

    delayed = channel.pulse_from_ac(freq, np.exp(-2j * np.pi * freq * 1e-9), start=20e-12)[1]
    assert np.abs(delayed - np.interp(time - 1e-9, *zip(*corners), left=0, right=0)).max() < 0.03


def test_pulse_from_ac_needs_uniform_sweep():
    with pytest.raises(ValueError):
        channel.pulse_from_ac(np.geomspace(1e8, 5e10, 100), np.ones(100))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.simulate_ac(tmp_path, subckt=tmp_path / "missing.sp")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends channel", ""),
    lambda text: text.replace(" z0=", " zz=", 1),
    lambda text: text.replace("Rdca1p a1p a1p0", "Rdca1p a1p"),
    lambda text: text[: len(text) // 2],
])
def test_garbled_deck_fails(tmp_path, garble):
    deck = tmp_path / "garbled.sp"
    deck.write_text(garble(channel.DECK.read_text()))
    with pytest.raises(channel.SimulationError):
        channel.simulate_ac(tmp_path / "run", subckt=deck)
