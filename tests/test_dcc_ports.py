import importlib
import re

import pytest

from lieedgetx import transmitter
from lieedgetx.spice import ROOT, SpiceError, dcc_nodesets

# the package exports a function of the same name
characterise = importlib.import_module("lieedgetx.model.characterise")


def ports(name):
    text = (ROOT / "spice" / f"{name}.sp").read_text()
    return re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE).group(1).split()


def dcc_instances(deck):
    """Node lists of the deck's dcc instances, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", deck).splitlines()
    return [line.split()[1:-1] for line in lines if line[:1] in ("x", "X") and line.split()[-1] == "dcc"]


def bias_node(deck, nodes):
    """The dcc's ibias node, and whether a bench source and a bias block sit on it."""
    node = nodes[ports("dcc").index("ibias")]
    current = re.search(rf"^i\w*\s+0\s+{node}\s+100u", deck, re.IGNORECASE | re.MULTILINE)
    block = re.search(rf"^x\w*\s+{node}\s+\S+\s+\S+\s+\S+\s+\S+\s+bias$", deck, re.IGNORECASE | re.MULTILINE)
    return node, current is not None and block is not None


def test_the_trim_bias_port_follows_t6():
    names = ports("dcc")
    assert names[names.index("t6") + 1] == "ibias"
    assert ports("dcc") == (ROOT / "benches" / "standins" / "dcc.sp").read_text().splitlines()[1].split()[2:]


@pytest.mark.parametrize("deck", [
    characterise.dcc_deck("* header", "* cells", 0.7, range(4)),
    characterise.pad_mismatch_deck("* header", "* cells", 0.7),
    (ROOT / "benches" / "blocks" / "dcc.sp").read_text(),
    (ROOT / "benches" / "dcc_sizing.sp").read_text(),
], ids=["dcc_deck", "pad_mismatch_deck", "unit_testbench", "sizing_bench"])
def test_every_dcc_sees_the_bench_current_and_a_bias_block(deck):
    instances = dcc_instances(deck)
    assert len(instances) == 1 and len(instances[0]) == len(ports("dcc"))
    node, fed = bias_node(deck, instances[0])
    assert fed, f"nothing feeds the dcc's ibias node {node}"


def test_the_clock_path_run_feeds_the_dcc(monkeypatch, tmp_path):
    decks = []

    def run(folder, name, deck):
        decks.append(deck)
        raise SpiceError("no simulation in this test")

    monkeypatch.setattr(transmitter, "run_spice", run)
    with pytest.raises(SpiceError, match="no simulation"):
        transmitter.find_captures(tmp_path, "* header", "* cells", 32, 0, 0.7, 2e-9)
    instances = dcc_instances(decks[0])
    assert len(instances) == 1 and len(instances[0]) == len(ports("dcc"))
    assert bias_node(decks[0], instances[0])[1]


def test_tx_analog_passes_its_own_ibias():
    instances = dcc_instances((ROOT / "spice" / "tx_analog.sp").read_text())
    assert len(instances) == 1
    assert dict(zip(ports("dcc"), instances[0]))["ibias"] == "ibias"


def test_a_deck_without_the_bias_fails_the_check():
    deck = characterise.pad_mismatch_deck("* header", "* cells", 0.7).replace("ib 0 ibias 100u", "")
    assert not bias_node(deck, dcc_instances(deck)[0])[1]


def test_nodesets_name_the_dcc_bias_diodes_at_half_supply():
    line = dcc_nodesets("xtx.xdcc", 0.735)
    assert line == ".nodeset v(xtx.xdcc.bias_p)=0.3675 v(xtx.xdcc.bias_n)=0.3675"
    body = (ROOT / "spice" / "dcc.sp").read_text()
    for node in re.findall(r"v\(xtx\.xdcc\.(\w+)\)", line):
        assert re.search(rf"^N\w+\s+{node}\s+{node}\s", body, re.MULTILINE), f"{node} is no diode of the dcc"


@pytest.mark.parametrize("deck", [
    characterise.dcc_deck("* header", "* cells", 0.7, range(4)),
    characterise.pad_mismatch_deck("* header", "* cells", 0.7),
    transmitter.transmitter(0.7, "* clock", "* sources"),
], ids=["dcc_deck", "pad_mismatch_deck", "transmitter"])
def test_every_deck_of_the_whole_dcc_starts_from_the_nodesets(deck):
    assert re.search(r"^\.nodeset v\((xtx\.)?xdcc\.bias_p\)=0\.35 v\((xtx\.)?xdcc\.bias_n\)=0\.35$", deck, re.MULTILINE)


def sizing_codes(deck):
    """The trim code that the sizing bench's sources hold at each of its segments' readings."""
    waves = {}
    for bit, points in re.findall(r"^Vt(\d) t\d 0 pwl\((.*)\)$", deck, re.MULTILINE):
        tokens = points.split()
        times = [0.0 if token == "0" else float(token.rstrip("p")) for token in tokens[0::2]]
        waves[int(bit)] = list(zip(times, [token != "0" for token in tokens[1::2]]))
    readings = [float(value) for value in re.findall(r"rise=1 td=(\d+)p$", deck, re.MULTILINE)]

    def level(bit, at):
        return [high for time, high in waves[bit] if time <= at][-1]

    return [sum(level(bit, at) << bit for bit in range(7)) for at in dict.fromkeys(readings)]


def test_the_sizing_bench_holds_each_named_code_while_it_reads_it():
    deck = (ROOT / "benches" / "dcc_sizing.sp").read_text()
    named = [int(code) for code in re.findall(r"mismatch_65_trim_(\d+)_ps", deck)]
    assert named == [0, 31, 32, 64, 95, 96, 127]
    assert sizing_codes(deck)[:len(named)] == named
    swapped = deck.replace("Vt0 t0", "Vt9 t0").replace("Vt5 t5", "Vt0 t0").replace("Vt9 t0", "Vt5 t5")
    assert sizing_codes(swapped)[:len(named)] != named


def test_the_sizing_bench_loads_the_dcc_as_the_unit_testbench_does():
    def loads(deck):
        return sorted(re.findall(r"^C\w+ \w+ 0 \d+f$", deck, re.MULTILINE))

    unit = (ROOT / "benches" / "blocks" / "dcc.sp").read_text()
    assert loads((ROOT / "benches" / "dcc_sizing.sp").read_text()) == loads(unit) and len(loads(unit)) == 10
