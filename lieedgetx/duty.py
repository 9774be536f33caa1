"""UI mismatch at the pad after the logic's DCC calibration: the pad check of one bench clock, run beside
the lane by bench lane, and bench dcc_mc, the same over fixed mismatch seeds at the lane's clock."""

import concurrent.futures
import dataclasses
import importlib
import os
import pathlib
import resource
import sys

import numpy as np

from . import lane, measure, model
from .lane import OptionError, Parser, parse_seeds
from .model.parameters import TRIM_BITS
from .model.response import mismatch as model_mismatch
from .prbs import prbs7
from .spice import LEAVES, ROOT, SpiceError, check_corner, check_transistors, kit_files, read_table, run_transient

# the package exports characterise() under the module's own name
characterisation = importlib.import_module(".model.characterise", __package__)

UI = lane.UI
WORD = lane.WORD
PERIOD = lane.PERIOD
# the bench clock's high time at half supply, each sign of the 5 ps of distortion
CLOCKS = {"high": 65.0, "low": 60.0}
# the lane bench's clock (lane.bench), whose sign reads UI mismatch from the lane's own run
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
LATENCY_ALLOWANCE = 1.0e-9
LIMIT_PS = 1.5
# the pad run's largest step: at tt 4 ps read -1.150 and -0.161 ps, 3 ps -1.160 and -0.043, 2 ps -1.163
# and -0.370, so the step moves the figure less than the runs scatter, and 4 ps costs a fifth less
PAD_STEP = "4p"
SEEDS = (1, 2, 3, 4, 5)
# decks of a sample that carry its device offsets: those of the duty path, whose blocks are instanced
# as in tx_analog
SEEDED = ("dcc_low", "dcc_high", "pad_mismatch", "pad_mismatch_inverted", "detector", "comparator", "pad")


def bench(vdd, pre, post, trim, ost, state, high_ps):
    """tx_analog whole with the line's odd-mode impedance at the pad in place of the channel."""
    sources = "\n".join([lane.code_sources("pre", pre, 4), lane.code_sources("post", post, 6),
                         lane.code_sources("t", trim, TRIM_BITS), lane.code_sources("ost", ost, 6)])
    return f"""{lane.transmitter(vdd, characterisation.clock_bench(high_ps), sources, "ost0 ost1 ost2 ost3 ost4 ost5")}
* the line's odd-mode impedance for the first round trip
rline txp txn 100
{lane.start_state(state, vdd)}
"""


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
              options=lane.OPTIONS, deck_filter=None, periods=1, *, corner, budget=None):
    """UI mismatch at the pad (ps) over one PRBS7 period of bits after two settling words, fitted with
    the pulse width and the intersymbol terms (measure.ui_mismatch_fit). With periods 2 the run sends
    a second period, and the plain two-period reading is given beside the fit."""
    pre, post, trim, ost = codes
    folder.mkdir(parents=True, exist_ok=True)
    last = last_sent(periods)
    words = pad_words(periods)
    if len(bits) < words * WORD:
        raise SpiceError(f"{len(bits)} bits are fewer than the {words * WORD} that the pad run sends")
    sent = bits[:words * WORD]
    # the ck2 edges of the run's own clock path time the data sources
    captures, clock_cpu = lane.find_captures(folder, header, netlist, trim, state, vdd, 2e-9 + words * 500e-12)
    stop = captures[last // WORD] + LATENCY_ALLOWANCE + (last % WORD + 1) * UI
    body = f"{bench(vdd, pre, post, trim, ost, state, high_ps)}\n{lane.data_sources(sent, captures, corner, budget)}"
    deck = lane.transient_deck(f"pad ui mismatch, clock high {high_ps:g} ps, {words} words", header, netlist, body,
                               options, step, stop, "pad.dat", ["v(txp)-v(txn)", "v(xtx.ck8)"])
    if deck_filter is not None:
        deck = deck_filter("pad", deck)
    cpu = run_transient(folder, "pad", deck)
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
        bits = lane.bits_of(trained["words"][:words])
        lane.check_prbs7(bits)
        return bits
    return prbs7(words * WORD)


def seeded(seed):
    """A deck filter that gives the devices of the duty path the offsets of seed.

    The driver chains of the tap current decks are instanced under names of their own, one a code
    bit, so each would draw its own offsets and the code currents would come out as differences of
    unrelated samples. Those decks stay nominal.
    """
    from . import mismatch

    def apply(name, deck):
        return mismatch.apply(deck, seed) if name in SEEDED else deck
    return apply


def parse(argv):
    parser = Parser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)),
                        help="comma-separated mismatch seeds, each its own sample of 12 mV sigma")
    parser.add_argument("--jobs", type=int, default=2, help="samples at once")
    parser.add_argument("--state", type=int, choices=(0, 1), default=0, help="dividers' start state")
    parser.add_argument("--step", default=PAD_STEP, help="transient step of the pad runs, also the largest step")
    parser.add_argument("--periods", type=int, choices=(1, 2), default=1,
                        help="2 sends a second PRBS7 period and prints the plain two-period reading beside the fit")
    args = parser.parse_args(argv)

    lane.check_locked_corner(args)
    args.seeds = parse_seeds(args.seeds)
    if not 1 <= args.jobs <= len(args.seeds):
        raise OptionError(f"--jobs {args.jobs} lies outside 1 to {len(args.seeds)}, the count of seeds")
    lane.parse_step(args.step)
    return args


def sample(folder, header, netlist, args, nominal, seed):
    """One seed: the duty path characterised with its offsets, the logic's bring-up on that model, and
    the pad check at the lane's clock with the codes and trim found."""
    deck_filter = seeded(seed)
    params = model.characterise(header, netlist, folder / "model", args.vdd, args.corner, LANE_CLOCK_HIGH,
                                deck_filter, 2, driver=nominal)
    trained = train_signs(folder, {"high": params})["high"]
    codes = (trained["pre"], trained["post"], trained["trim"], trained["ost"])
    check = pad_check(folder / "pad", header, netlist + "\n" + (ROOT / "spice" / "tx_analog.sp").read_text(),
                      args.vdd, LANE_CLOCK_HIGH, codes, mission_bits(trained, pad_words(args.periods)),
                      args.state, args.step, deck_filter=deck_filter, periods=args.periods, corner=args.corner)
    return {"check": check, "trained": trained, "model_ps": 1e12 * model_mismatch(params, trained["trim"]),
            "trip_32_mv": 1e3 * params.comparator_trip_volts[params.comparator_codes.index(32)]}


def main(argv=None):
    args = parse(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "dcc_mc" / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, LEAVES)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    nominal = characterisation.characterise_driver(header, netlist, folder / "driver", args.vdd, 2 * args.jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {seed: pool.submit(sample, folder / f"seed_{seed}", header, netlist, args, nominal, seed)
                for seed in args.seeds}
        samples = {seed: run.result() for seed, run in runs.items()}

    worst = measure.worst([result["check"].mismatch_ps for result in samples.values()])
    print(f"ui_mismatch_ps = {abs(worst):.3f}")
    failed = 0
    for seed, result in samples.items():
        check, trained = result["check"], result["trained"]
        if trained["state"] != "mission":
            failed += 1
            print(f"dcc_mc: seed {seed}: bring-up on the model ended in state {trained['state']}", file=sys.stderr)
        print(f"ui_mismatch_seed_{seed}_ps = {check.mismatch_ps:.3f}")
        if check.two_periods_ps is not None:
            print(f"ui_mismatch_two_periods_seed_{seed}_ps = {check.two_periods_ps:.3f}")
        print(f"model_ui_mismatch_seed_{seed}_ps = {result['model_ps']:.3f}")
        print(f"pulse_width_seed_{seed}_ps = {check.pulse_width_ps:.3f}")
        print(f"ck8_ui_mismatch_seed_{seed}_ps = {check.clock_ps:.3f}")
        print(f"trim_seed_{seed} = {trained['trim']}")
        print(f"ost_seed_{seed} = {trained['ost']}")
        print(f"comparator_trip_32_seed_{seed}_mv = {result['trip_32_mv']:.2f}")
    print(f"training_failed = {failed}")
    print(f"bits_simulated = {sum(result['check'].bits_simulated for result in samples.values()):.0f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    lane.run_bench(main, "dcc_mc")
