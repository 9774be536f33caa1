"""tx_analog whole in its benches: the transmitter's deck, its clock path, d[7:0] from PWL sources, the pad
run after the logic's calibration and its reading, and the options that every bench shares."""

import argparse
import concurrent.futures
import dataclasses
import importlib
import os
import subprocess
import sys
import tomllib

import numpy as np

from . import capture, measure, model
from .model.parameters import MID_TRIM, TRIM_BITS
from .prbs import prbs7
from .spice import ROOT, SpiceError, dcc_nodesets, pwl, read_table, run_spice, run_transient

# the package exports characterise() under the module's own name
characterisation = importlib.import_module(".model.characterise", __package__)

UI = 62.5e-12
WORD = 8
PERIOD = 127
# rshunt: 10 Gohm from every node to ground, 74 pA at most, stepped by run_transient when the operating
# point fails; without rshunt the pad run's operating point failed at tt and ff
OPTIONS = "method=gear reltol=3e-3 chgtol=1e-16 abstol=1e-10 klu rshunt=1e10"
# the comparator's offset trim when no training gave one: the middle code
OST_DEFAULT = 32
STEP_RANGE = (0.5e-12, 5e-12)
CK2_PERIOD = 500e-12
# d[7:0] ramps over 20 ps straight at the pins, as in ser8to2's capture testbench, so that it crosses half
# supply at the time set
DATA_RAMP = 20e-12
# the SDC's latest arrival of d[7:0] at ss and tt, its earliest at ff; a crossed corner takes the
# latest at ss transistors and the earliest at ff ones
ARRIVAL = {"tt": "setup", "ss": "setup", "ff": "hold",
           "ss_cold": "setup", "ss_passives": "setup", "ff_hot_low": "hold", "ff_passives": "hold"}
# the bench clock's high time at half supply, each sign of the 5 ps of distortion
CLOCKS = {"high": 65.0, "low": 60.0}
# the lane bench's clock (lane_bench), whose sign reads UI mismatch from the lane's own run
LANE_CLOCK_HIGH = 65.0
# a pad run reads the boundaries of bits FIRST to FIRST + PERIOD - 1, after two settling words, and
# sends the bits that their history needs (measure.HISTORY)
FIRST = 2 * WORD


def last_sent(periods=1):
    return FIRST + periods * PERIOD - 1 + max(max(pair) for pair in measure.HISTORY)


def pad_words(periods=1):
    """Words that a pad run sends, through the last bit that its fit reads."""
    return last_sent(periods) // WORD + 1


LAST_SENT = last_sent()
WORDS = pad_words()
# from a capture edge of ck2 to its word's first bit at the pad, 0.68 ns at tt
PAD_LATENCY = 1.0e-9
LIMIT_PS = 1.5
# the pad term's runs: d[7:0] held at each word for TERM_UI unit intervals from the dividers' set state,
# the pad and ck8 read over TERM_PERIODS whole ck8 periods from TERM_START; at tt and ss the pad read
# from 1.0 ns lay within 0.06 ps of its reading from 1.5 and 2.0 ns
TERM_WORDS = (0x55, 0xAA)
TERM_UI = 30
TERM_START = 1.0e-9
TERM_PERIODS = 6
# the pad run's largest step: at tt 4 ps read -1.150 and -0.161 ps, 3 ps -1.160 and -0.043, 2 ps -1.163
# and -0.370, so the step moves the figure less than the runs scatter, and 4 ps costs a fifth less
PAD_STEP = "4p"


class OptionError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise OptionError(message)


def locked_corners():
    """The corners of the locked limits, by name."""
    with (ROOT / "signoff" / "lane.limits.toml").open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def check_locked_corner(args):
    """Refuses a corner outside the locked ones and sets args.vdd, which signoff's --at may override."""
    corners = locked_corners()
    if args.corner not in corners:
        raise OptionError(f"corner {args.corner} is not one of the locked corners ({', '.join(corners)})")
    args.vdd = float(os.environ.get("SIGNOFF_VDD", corners[args.corner]["vdd"]))


def parse_step(text):
    """A transient step such as 4p or 4e-12, in seconds, inside STEP_RANGE."""
    try:
        step = float(text.lower().removesuffix("p")) * 1e-12 if text.lower().endswith("p") else float(text)
    except ValueError:
        raise OptionError(f"--step takes a time such as 2p, not {text!r}") from None
    if not STEP_RANGE[0] <= step <= STEP_RANGE[1]:
        raise OptionError(f"--step {text} lies outside {STEP_RANGE[0] * 1e12:g} to {STEP_RANGE[1] * 1e12:g} ps")
    return step


def parse_seeds(text):
    """Mismatch seeds as positive integers, each once."""
    try:
        seeds = [int(value) for value in text.split(",")]
    except ValueError:
        raise OptionError(f"--seeds takes positive integers separated by commas, not {text!r}") from None
    if min(seeds) < 1 or len(set(seeds)) != len(seeds):
        raise OptionError(f"--seeds takes positive integers, each once, not {text!r}")
    return seeds


def run_bench(main, name):
    """A bench's entry: its figures, or one line on stderr and exit 1 when a run or an input fails."""
    try:
        sys.exit(main())
    except (SpiceError, model.ModelError, ValueError, OSError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def start_levels(state, vdd, prefix="xtx."):
    """Level of every node of the dividers' start state: 0 has both q outputs low, 1 both high.

    ck8 starts low, so the first divider starts with its clock low and the second with its clock
    at the first's q. A TSPC stage left to the operating point fights itself, so every node of
    the loop is set.
    """
    high, low = f"{vdd:g}", "0"
    levels = {}
    for divider, q, qb, clock_high in (("xdiv4", "ck4", "ck4b", False), ("xdiv2", "ck2", "ck2b", bool(state))):
        node = f"{prefix}{divider}."
        one, zero = (high, low) if state else (low, high)
        levels |= {node + "state": one, node + "sample": low if state or clock_high else high,
                   node + "precharge": low if clock_high else high, node + "buffer": zero,
                   node + "drive_q": zero, node + "drive_qb": one, prefix + q: one, prefix + qb: zero}
    return levels


def start_state(state, vdd, prefix="xtx."):
    """.ic lines for the dividers' start state (start_levels)."""
    return ".ic " + " ".join(f"v({node})={level}" for node, level in start_levels(state, vdd, prefix).items())


def operating_point_bounds(state, vdd):
    """Bounds at time 0 (run_transient) of tx_analog's operating point in a bench from start_state: vbn
    inside the supply and every node of the dividers' start state on its own side of half supply.

    ngspice does not apply an .ic to ck2, a pin of tx_analog, so ck2 is left out.
    """
    bounds = {"v(xtx.vbn)": (0.0, vdd)}
    for node, level in start_levels(state, vdd).items():
        if node != "xtx.ck2":
            bounds[f"v({node})"] = (vdd / 2, 1.1 * vdd) if level != "0" else (-0.1 * vdd, vdd / 2)
    return bounds


def code_sources(name, value, width):
    """One static source a bit of a code, named NAME0 upwards."""
    if not 0 <= value < 1 << width:
        raise OptionError(f"{name} code {value} does not fit in {width} bits")
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if (value >> bit) & 1 else '0'}" for bit in range(width))


def transmitter(vdd, clock, sources, ost="low low low low low high"):
    """Supplies, bench clock, bias current and tx_analog with its swap, short and strobe held low."""
    return f"""{dcc_nodesets('xtx.xdcc', vdd)}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{clock}
ib 0 ibias 100u
rb ibias 0 200k
vhigh high 0 {{vdd}}
vlow low 0 0
{sources}
xtx ckin t0 t1 t2 t3 t4 t5 t6 d0 d1 d2 d3 d4 d5 d6 d7 ibias high
+ pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 low low low
+ {ost} txp txn decision ck2 vdd 0 tx_analog
cck2 ck2 0 8f"""


def lane_bench(vdd, codes, trim, state, ost=OST_DEFAULT):
    pre, post = codes
    sources = "\n".join([code_sources("pre", pre, 4), code_sources("post", post, 6), code_sources("t", trim, TRIM_BITS),
                         code_sources("ost", ost, 6)])
    clock = "vck ckraw 0 pulse(0 {vdd} 20p 10p 10p 55p 125p)\nrck ckraw ckin 50"
    return f"""{transmitter(vdd, clock, sources, "ost0 ost1 ost2 ost3 ost4 ost5")}
xch txp txn farp farn channel
cfarp farp 0 150f
cfarn farn 0 150f
rterm farp farn 100
{start_state(state, vdd)}
"""


def pad_bench(vdd, pre, post, trim, ost, state, high_ps):
    """tx_analog whole with the line's odd-mode impedance at the pad in place of the channel."""
    sources = "\n".join([code_sources("pre", pre, 4), code_sources("post", post, 6),
                         code_sources("t", trim, TRIM_BITS), code_sources("ost", ost, 6)])
    return f"""{transmitter(vdd, characterisation.clock_bench(high_ps), sources, "ost0 ost1 ost2 ost3 ost4 ost5")}
* the line's odd-mode impedance for the first round trip
rline txp txn 100
{start_state(state, vdd)}
"""


def change_times(captures, words, corner, budget):
    """Half-supply crossings of the changes to words 1 onwards at the d pins: capture_setup_ps before the
    word's own capture edge at ss and tt, capture_hold_ps after the edge before it at ff. Word w is
    captured at captures[w], and word 0 is on the pins from the start."""
    if corner not in ARRIVAL:
        raise OptionError(f"no arrival of d[7:0] is set for corner {corner}")
    captures = np.asarray(captures, dtype=float)
    if captures.size < words:
        raise SpiceError(f"{captures.size} capture edges are fewer than the {words} words sent")
    if ARRIVAL[corner] == "setup":
        return captures[1:words] - 1e-12 * budget.setup_ps
    return captures[:words - 1] + 1e-12 * budget.hold_ps


def data_sources(bits, captures, corner, budget=None):
    """d[7:0] from PWL sources straight at the pins, each word changing at the edge of its budget."""
    budget = capture.read_budget() if budget is None else budget
    words = len(bits) // WORD
    times = [0.0, *change_times(captures, words, corner, budget)]
    lines = []
    for index in range(WORD):
        levels = ["{vdd}" if bits[WORD * word + index] else "0" for word in range(words)]
        lines.append(f"vd{index} d{index} 0 pwl({pwl(times, levels, DATA_RAMP, digits=7)})")
    return "\n".join(lines)


def transient_deck(title, header, netlist, body, options, step, stop, data, probes):
    """A deck of one transient from time 0 to stop, writing probes to the file data."""
    return f"""{title}
{header}
{netlist}
{body}
.options {options}
.tran {step} {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} {' '.join(probes)}
.endc
.end
"""


def find_captures(folder, header, netlist, trim, state, vdd, stop):
    """Rising edges of ck2 at ser8to2's pin from a short run of the clock path, loaded as in tx_analog.

    The last edge of the run, the most settled, sets the phase. With lumped loads in place of ser8to2
    and cml_clkbuf, ck2 rose 10 to 15 ps later than in tx_analog.
    """
    deck = f"""lane clock path
{header}
{netlist}
vdd vdd 0 {{vdd}}
vck ckraw 0 pulse(0 {{vdd}} 20p 10p 10p 55p 125p)
rck ckraw ckin 50
{code_sources("t", trim, TRIM_BITS)}
ib 0 ibias 100u
rb ibias 0 200k
xbias ibias vdd vbn vdd 0 bias
xdcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd 0 dcc
{dcc_nodesets('xdcc', vdd)}
xdiv4 ck8 ck4 ck4b vdd 0 tspc_div2
xdiv2 ck4 ck2 ck2b vdd 0 tspc_div2
xser 0 0 0 0 0 0 0 0 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb
+ post_h post_hb post_l post_lb vdd 0 ser8to2
xclkbuf ck8 ck8b vbn clkp clkn vdd 0 cml_clkbuf
* tx_core's ck2 pin
cl2 ck2 0 8f
{start_state(state, vdd, prefix='')}
.tran 1p 1.6n
.control
set wr_singlescale
set wr_vecnames
run
wrdata clock.dat v(ck2)
.endc
.end
"""
    cpu = run_spice(folder, "clock", deck)
    time, columns = read_table(folder / "clock.dat", ["ck2"], 1.6e-9)
    rises = measure.crossings(time, columns["ck2"], vdd / 2, "rise")
    rises = rises[rises > 0.3e-9]
    if rises.size == 0:
        raise SpiceError("ck2 does not toggle in the clock-path run")
    first = rises[-1] - (rises.size - 1) * CK2_PERIOD
    return first + np.arange(int((stop - first) / CK2_PERIOD) + 1) * CK2_PERIOD, cpu


def bits_of(words):
    """Bits of the d[7:0] bytes in the order sent, d[0] first."""
    return np.array([(word >> bit) & 1 for word in words for bit in range(WORD)], dtype=np.int8)


def check_prbs7(bits):
    """The logic's mission bits follow x^7 + x^6 + 1 and are not all zero."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size < PERIOD or not bits.any() or np.any(bits[7:] != bits[:-7] ^ bits[1:-6]):
        raise SpiceError("the words that the logic sent in mission mode are not PRBS7")


@dataclasses.dataclass
class Check:
    """One transistor run at the codes and trim that the logic found for one clock."""

    mismatch_ps: float
    pulse_width_ps: float
    clock_ps: float
    bits_simulated: float
    crossings: int
    bits_read: int
    cpu_s: float
    # with a second period sent, the plain two-period reading (measure.ui_mismatch) beside the fit
    two_periods_ps: float | None = None


def pad_check(folder, header, netlist, vdd, high_ps, codes, bits, state=0, step=PAD_STEP,
              options=OPTIONS, deck_filter=None, periods=1, *, corner, budget=None, bounds=None):
    """UI mismatch at the pad (ps) over one PRBS7 period of bits after two settling words, fitted with
    the pulse width and the intersymbol terms (measure.ui_mismatch_fit). With periods 2 the run sends
    a second period, and the plain two-period reading is given beside the fit. bounds go to run_transient."""
    pre, post, trim, ost = codes
    folder.mkdir(parents=True, exist_ok=True)
    last = last_sent(periods)
    words = pad_words(periods)
    if len(bits) < words * WORD:
        raise SpiceError(f"{len(bits)} bits are fewer than the {words * WORD} that the pad run sends")
    sent = bits[:words * WORD]
    # the ck2 edges of the run's own clock path time the data sources
    captures, clock_cpu = find_captures(folder, header, netlist, trim, state, vdd, 2e-9 + words * 500e-12)
    stop = captures[last // WORD] + PAD_LATENCY + (last % WORD + 1) * UI
    body = f"{pad_bench(vdd, pre, post, trim, ost, state, high_ps)}\n{data_sources(sent, captures, corner, budget)}"
    deck = transient_deck(f"pad ui mismatch, clock high {high_ps:g} ps, {words} words", header, netlist, body,
                          options, step, stop, "pad.dat", ["v(txp)-v(txn)", "v(xtx.ck8)"])
    if deck_filter is not None:
        deck = deck_filter("pad", deck)
    cpu = run_transient(folder, "pad", deck, bounds=bounds)
    time, columns = read_table(folder / "pad.dat", ["pad", "ck8"], stop)
    return read_check(time, columns["pad"], columns["ck8"], sent, FIRST, vdd, stop / UI, clock_cpu + cpu, periods)


def read_check(time, pad, ck8, bits, first, vdd, simulated, cpu, periods=1):
    """UI mismatch over the period of boundaries from first, and ck8's own mismatch over the same time;
    with periods 2, also the plain reading over both periods."""
    try:
        result = measure.ui_mismatch_fit(time, pad, bits, UI, first, PERIOD)
        both = measure.ui_mismatch(time, pad, bits, UI, first, 2 * PERIOD)["mismatch"] if periods == 2 else None
    except ValueError as error:
        raise SpiceError(f"the pad's UI mismatch could not be read: {error}") from None
    clock = clock_mismatch(time, ck8, vdd / 2, result["start"] + (first - 1) * UI)
    return Check(1e12 * result["mismatch"], 1e12 * result["pulse_width"], 1e12 * clock, simulated,
                 result["crossings"], result["bits_read"], cpu, None if both is None else 1e12 * both)


def clock_mismatch(time, wave, level, start):
    """Mean high time minus mean low time of a clock over its whole periods after start."""
    rises = measure.crossings(time, wave, level, "rise")
    rises = rises[rises > start]
    falls = measure.crossings(time, wave, level, "fall")
    if rises.size < 3:
        raise SpiceError("ck8 does not toggle in the pad run")
    highs, lows = [], []
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < following)]
        if fall.size != 1:
            raise SpiceError("ck8 does not fall once in every period of the pad run")
        highs.append(fall[0] - rise)
        lows.append(following - fall[0])
    return float(np.mean(highs) - np.mean(lows))


def sign_parameters(params, tables, high_ps):
    """The corner's parameters with the duty tables (trims, pad mismatch, pulse width) of another bench clock."""
    trims, pad, pulse_width = tables
    return dataclasses.replace(
        params, trim_mismatch_ps=trims, pad_mismatch_ps=pad, clock_high_ps=float(high_ps),
        notes={**params.notes, "pad_pulse_width_ps": pulse_width},
        generated_by=f"{params.generated_by}, duty tables for the clock high {high_ps:g} ps")


def train_signs(folder, params):
    """The logic trained on the model of each clock, in parallel."""
    from tb.train import train

    paths = {}
    for sign, sign_params in params.items():
        paths[sign] = folder / f"model_{sign}" / "parameters.json"
        sign_params.save(paths[sign])
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(paths)) as pool:
        runs = {sign: pool.submit(train, path, folder / f"training_{sign}") for sign, path in paths.items()}
        return {sign: run.result() for sign, run in runs.items()}


def mission_bits(trained, words):
    """The logic's mission bits, or PRBS7 from its seed when it never reached mission mode."""
    if trained.get("words"):
        bits = bits_of(trained["words"][:words])
        check_prbs7(bits)
        return bits
    return prbs7(words * WORD)


def term_deck(header, netlist, vdd, high_ps, word, state=0, step=PAD_STEP, options=OPTIONS):
    """tx_analog whole at trim MID_TRIM with d[7:0] held at word, so the pad toggles at the ck8 rate."""
    sources = "\n".join([f"vd{bit} d{bit} 0 {'{vdd}' if (word >> bit) & 1 else '0'}" for bit in range(WORD)])
    body = f"{pad_bench(vdd, 0, 0, MID_TRIM, OST_DEFAULT, state, high_ps)}\n{sources}"
    return transient_deck(f"pad term, d[7:0] held at 0x{word:02x}, clock high {high_ps:g} ps", header, netlist,
                          body, options, step, TERM_UI * UI, f"term_{word:02x}.dat",
                          ["v(txp)-v(txn)", "v(xtx.ck8)"])


@dataclasses.dataclass
class Term:
    """ck8 to pad mismatch of the whole transmitter at trim MID_TRIM, as the pad sensor sees it (ps)."""

    term_ps: float
    pulse_width_ps: float
    pad_ps: float
    ck8_ps: float
    cpu_s: float


def pad_phase(time, pad, ck8, level, start):
    """+1 when the pad rises after a rise of ck8 (it is high in ck8's high half), -1 after a fall.

    The latest ck8 crossing before each rise of the pad decides; the path from ck8 to the pad is far
    shorter than half a ck8 period.
    """
    rises = measure.crossings(time, pad, 0.0, "rise")
    rises = rises[rises > start]
    up = measure.crossings(time, ck8, level, "rise")
    down = measure.crossings(time, ck8, level, "fall")
    phases = set()
    for moment in rises:
        last_up, last_down = up[up < moment], down[down < moment]
        if last_up.size == 0 or last_down.size == 0:
            raise SpiceError("ck8 does not toggle before the pad in the pad term run")
        phases.add(1 if last_up[-1] > last_down[-1] else -1)
    if len(phases) != 1:
        raise SpiceError("the pad does not follow one phase of ck8 in the pad term run" if phases
                         else "the pad does not toggle in the pad term run")
    return phases.pop()


def read_term(waves, vdd, clock_table_ps, start=TERM_START, periods=TERM_PERIODS):
    """The pad term from the runs of both words: waves maps each word to (time, pad, ck8).

    The pad's high time minus its low time is the even/odd mismatch plus the pulse width when the pad is
    high in ck8's high half and the pulse width minus the mismatch in the other phase, so the two words
    give both. The term is the pad's mismatch less clock_table_ps, the trim table's ck8 mismatch at
    MID_TRIM, so the model's trim table plus the term reads what the pad shows.
    """
    if sorted(waves) != sorted(TERM_WORDS):
        raise SpiceError(f"the pad term needs runs of words {', '.join(f'0x{word:02x}' for word in TERM_WORDS)}")
    stop = start + periods * 2 * UI
    by_phase, clocks = {}, []
    for word, (time, pad, ck8) in waves.items():
        time, pad, ck8 = (np.asarray(values, dtype=float) for values in (time, pad, ck8))
        if time.size < 2 or time[-1] < stop:
            raise SpiceError(f"the pad term run of 0x{word:02x} ends before {stop * 1e9:.2f} ns")
        window = time <= stop
        phase = pad_phase(time[window], pad[window], ck8[window], vdd / 2, start)
        if phase in by_phase:
            raise SpiceError("both pad term runs show the pad in the same phase of ck8")
        by_phase[phase] = clock_mismatch(time[window], pad[window], 0.0, start)
        clocks.append(clock_mismatch(time[window], ck8[window], vdd / 2, start))
    pad = (by_phase[1] - by_phase[-1]) / 2
    return Term(term_ps=1e12 * pad - clock_table_ps, pulse_width_ps=1e12 * (by_phase[1] + by_phase[-1]) / 2,
                pad_ps=1e12 * pad, ck8_ps=1e12 * float(np.mean(clocks)), cpu_s=0.0)


def pad_term(folder, header, netlist, vdd, high_ps, clock_table_ps, state=0, step=PAD_STEP, deck_filter=None):
    """Run tx_analog whole with d[7:0] held at each of TERM_WORDS, both at once, and read the pad term."""
    folder.mkdir(parents=True, exist_ok=True)

    def run(word):
        name = f"term_{word:02x}"
        deck = term_deck(header, netlist, vdd, high_ps, word, state, step)
        if deck_filter is not None:
            deck = deck_filter("pad_term", deck)
        cpu = run_transient(folder, name, deck)
        time, columns = read_table(folder / f"{name}.dat", ["pad", "ck8"], TERM_UI * UI)
        return cpu, (time, columns["pad"], columns["ck8"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(TERM_WORDS)) as pool:
        runs = {word: pool.submit(run, word) for word in TERM_WORDS}
        results = {word: run.result() for word, run in runs.items()}
    term = read_term({word: wave for word, (_, wave) in results.items()}, vdd, clock_table_ps)
    return dataclasses.replace(term, cpu_s=sum(cpu for cpu, _ in results.values()))


def with_term(params, term):
    """The parameters with the pad term and the pad's pulse width from the whole transmitter's runs."""
    return dataclasses.replace(
        params, pad_mismatch_ps=round(term.term_ps, 4),
        notes={**params.notes, "pad_pulse_width_ps": round(term.pulse_width_ps, 4), "pad_term_source":
               "tx_analog whole, d[7:0] held at 0x55 and 0xaa"},
        generated_by=f"{params.generated_by}, pad term from the whole transmitter")
