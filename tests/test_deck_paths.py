"""The model's decks name each block of tx_analog as tx_analog does, so that a mismatch seed draws
every device's offset there as in the transistor lane (lieedgetx.mismatch keys an offset by path)."""

import importlib
import re

import pytest

from lieedgetx.spice import ROOT

# lieedgetx.model exports the function characterise under the module's name
ch = importlib.import_module("lieedgetx.model.characterise")

HEADER = "* corner\n.param vdd=0.7"


def tx_analog_names():
    """subcircuit -> instance names in tx_analog, lower case."""
    text = (ROOT / "spice" / "tx_analog.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        if re.match(r"^X\w+\s", line):
            tokens = line.split()
            found.setdefault(tokens[-1].lower(), set()).add(tokens[0].lower())
    return found


def decks():
    common = 0.5
    yield "steps", ch.steps_deck(HEADER, "", common)
    yield "operating", ch.operating_deck(HEADER, "", common, 0.7)
    yield "output", ch.output_deck(HEADER, "", common)
    yield "transimpedance", ch.transimpedance_deck(HEADER, "", "", 50.0, 1e-13)
    yield "detector", ch.detector_deck(HEADER, "", common)
    yield "comparator", ch.comparator_deck(HEADER, "", common, 0.7, ch.COMPARATOR_CODES)
    yield "noise", ch.noise_deck(HEADER, "", "", common)
    for name, deck in ch.duty_decks(HEADER, "", 0.7, 60).items():
        yield name, deck


def instances(deck):
    joined = re.sub(r"\n\+", " ", deck)
    for line in joined.splitlines():
        if re.match(r"^x\w+\s", line, flags=re.IGNORECASE):
            tokens = line.split()
            yield tokens[0].lower(), tokens[-1].lower()


def test_tx_analog_is_read():
    names = tx_analog_names()
    assert names["bias"] == {"xbias"} and names["dcc"] == {"xdcc"} and names["cml_mux"] == {
        "xmux_pre", "xmux_main", "xmux_post"}


# these hold one driver chain for each tap or code bit, each under its own prefix, so under a seed
# their devices draw offsets of their own paths and not the lane's
CHAIN_DECKS = {"steps", "operating"}


@pytest.mark.parametrize("name, deck", [(name, deck) for name, deck in decks() if name not in CHAIN_DECKS])
def test_block_instances_named_as_in_tx_analog(name, deck):
    names = tx_analog_names()
    seen = list(instances(deck))
    assert seen, f"{name} instances nothing"
    for instance, subcircuit in seen:
        if subcircuit in names:
            assert instance in names[subcircuit], f"{name}: {instance} of {subcircuit}, tx_analog has {names[subcircuit]}"


@pytest.mark.parametrize("name, deck", [(name, deck) for name, deck in decks() if name in CHAIN_DECKS])
def test_chain_instances_are_tx_analog_names_under_a_prefix(name, deck):
    names = tx_analog_names()
    seen = [(instance, subcircuit) for instance, subcircuit in instances(deck) if subcircuit in names]
    assert len(seen) > len(names)
    for instance, subcircuit in seen:
        assert any(instance.startswith("x") and instance.endswith("_" + known[1:]) for known in names[subcircuit]), \
            f"{name}: {instance} of {subcircuit}"


def test_a_stray_name_is_caught():
    deck = "title\nxclock_bias clock_ibias high clock_vbn vdd 0 bias\n"
    names = tx_analog_names()
    stray = [instance for instance, subcircuit in instances(deck) if instance not in names[subcircuit]]
    assert stray == ["xclock_bias"]
