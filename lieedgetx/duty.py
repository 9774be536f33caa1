"""Benches dcc and dcc_mc: UI mismatch at the pad after the logic's DCC calibration, with the bench
clock's 5 ps of duty distortion of either sign."""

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
from .model.parameters import TRIMS
from .model.response import mismatch as model_mismatch
from .prbs import prbs7
from .spice import LEAVES, ROOT, SpiceError, check_corner, check_transistors, kit_files, read_table, run_spice

# the package exports characterise() under the module's own name
characterisation = importlib.import_module(".model.characterise", __package__)

UI = lane.UI
WORD = lane.WORD
PERIOD = lane.PERIOD
# the bench clock's high time at half supply, each sign of the 5 ps of distortion
CLOCKS = {"high": 65.0, "low": 60.0}
# the lane bench's clock (lane.bench), whose sign reads UI mismatch from the lane's own run
LANE_CLOCK_HIGH = 65.0
SETTLE_WORDS = lane.SETTLE_WORDS
FIRST = SETTLE_WORDS * WORD
WORDS = SETTLE_WORDS + -(-(2 * PERIOD + 1) // WORD)
# the two pad runs, each (first word sent, words sent, first bit read in the run): the first reads the
# boundaries of stream bits 16 to 142, the second those of 143 to 269, the next period, so that every
# boundary occurs at both parities; each has at least SETTLE_WORDS words before its first bit read
SECOND = PERIOD // WORD
RUNS = ((0, -(-(FIRST + PERIOD) // WORD), FIRST),
        (SECOND, -(-(FIRST + 2 * PERIOD - SECOND * WORD) // WORD), FIRST + PERIOD - SECOND * WORD))
# from a capture edge of ck2 to its word's first bit at the pad, 0.68 ns at tt
LATENCY_ALLOWANCE = 1.0e-9
LIMIT_PS = 1.5
# the pad runs' largest step: at tt 4 ps read -1.150 and -0.161 ps, 3 ps -1.160 and -0.043, 2 ps -1.163
# and -0.370, so the step moves the figure less than the runs scatter, and 4 ps costs a fifth less
PAD_STEP = "4p"
SEEDS_MAX = 5
# decks of a sample that carry its device offsets: those whose blocks are instanced as in tx_analog
SEEDED = ("dcc_low", "dcc_high", "pad_mismatch", "pad_mismatch_inverted", "detector", "comparator", "pad", "lane")


def bench(vdd, pre, post, trim, ost, state, high_ps):
    """tx_analog whole with the line's odd-mode impedance at the pad in place of the channel."""
    sources = "\n".join([lane.code_sources("pre", pre, 4), lane.code_sources("post", post, 6),
                         lane.code_sources("t", trim, 6), lane.code_sources("ost", ost, 6)])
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
    # bits of runs that another bench of the signoff run had already made (run_spice's cache)
    bits_shared: float = 0.0


def pad_check(folder, header, netlist, vdd, high_ps, codes, bits, state=0, step=PAD_STEP,
              options=lane.OPTIONS, deck_filter=None):
    """UI mismatch at the pad (ps) over two PRBS7 periods of bits, read in two runs at once, one period
    each (RUNS), each after SETTLE_WORDS words of its own."""
    pre, post, trim, ost = codes
    folder.mkdir(parents=True, exist_ok=True)
    if len(bits) < max((start + words) * WORD for start, words, _ in RUNS):
        raise SpiceError(f"{len(bits)} bits are fewer than the two pad runs send")
    # the ck2 edges of the lane's clock time the data sources, which change 250 ps from any capture
    longest = max(words for _, words, _ in RUNS)
    captures, _ = lane.find_captures(folder, header, netlist, trim, state, vdd, 2e-9 + longest * 500e-12)

    def run(index):
        start, words, first = RUNS[index]
        sent = bits[start * WORD:(start + words) * WORD]
        last = first + PERIOD - (words - 1) * WORD
        stop = captures[words - 1] + LATENCY_ALLOWANCE + last * UI
        deck = lane.transient_deck(f"pad ui mismatch, clock high {high_ps:g} ps, words {start} to {start + words - 1}",
                                   header, netlist,
                                   f"{bench(vdd, pre, post, trim, ost, state, high_ps)}\n{lane.data_sources(sent, captures)}",
                                   options, step, stop, "pad.dat", ["v(txp)-v(txn)", "v(xtx.ck8)"])
        if deck_filter is not None:
            deck = deck_filter("pad", deck)
        place = folder / f"words_{start}"
        run_spice(place, "pad", deck)
        time, columns = read_table(place / "pad.dat", ["pad", "ck8"], stop)
        return time, columns, sent, first, start * WORD + first, stop

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        runs = list(pool.map(run, range(len(RUNS))))
    result = measure.ui_mismatch_two_runs([(time, columns["pad"], sent, first, at)
                                           for time, columns, sent, first, at, _ in runs], UI)
    clock = np.mean([clock_mismatch(time, columns["ck8"], vdd / 2, begin + (first - 1) * UI)
                     for (time, columns, _, first, _, _), begin in zip(runs, result["starts"])])
    simulated = sum(stop for *_, stop in runs) / UI
    return Check(1e12 * result["mismatch"], 1e12 * result["pulse_width"], 1e12 * clock, simulated,
                 result["crossings"], result["bits_read"])


def lane_check(folder, header, netlist, vdd, codes, bits, state=0, step=lane.STEP, options=lane.OPTIONS,
               deck_filter=None):
    """UI mismatch at the pad (ps) over two PRBS7 periods of the lane's own run, for the lane's clock.

    netlist holds the cells, tx_analog and the channel, as in the lane bench, so that at the same codes,
    bits, step and options the deck is the lane's, and run_spice's cache serves it to both benches."""
    pre, post, trim, ost = codes
    folder.mkdir(parents=True, exist_ok=True)
    words = len(bits) // WORD
    captures, _ = lane.find_captures(folder, header, netlist, trim, state, vdd, 2e-9 + words * 500e-12)
    deck, stop, names = lane.lane_deck("lane, UI mismatch at the pad", header, netlist, vdd, (pre, post), trim, ost,
                                       state, bits, captures, step, options)
    if deck_filter is not None:
        deck = deck_filter("lane", deck)
    run_spice(folder, "lane", deck, critical=True)
    shared = (folder / "lane.cached").exists()
    time, columns = read_table(folder / "lane.dat", names, stop)
    result = measure.ui_mismatch(time, columns["pad"], bits, UI, FIRST, 2 * PERIOD)
    clock = clock_mismatch(time, columns["ck8"], vdd / 2, result["start"] + (FIRST - 1) * UI)
    return Check(1e12 * result["mismatch"], 1e12 * result["pulse_width"], 1e12 * clock, stop / UI,
                 result["crossings"], result["bits_read"], stop / UI if shared else 0.0)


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


def parse(argv):
    parser = Parser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", help="comma-separated mismatch seeds, each its own sample of 12 mV sigma")
    parser.add_argument("--jobs", type=int, default=SEEDS_MAX, help="samples at once, one ngspice run each")
    parser.add_argument("--state", type=int, choices=(0, 1), default=0, help="dividers' start state")
    parser.add_argument("--step", default=PAD_STEP, help="transient step of the pad runs of the clock that is not the lane's, also the largest step")
    parser.add_argument("--plot-scan", help="PNG of UI mismatch against trim, model and schematic")
    args = parser.parse_args(argv)

    lane.check_locked_corner(args)
    if args.seeds is not None:
        args.seeds = parse_seeds(args.seeds)
        if args.plot_scan:
            raise OptionError("--plot-scan draws the nominal bench, so it does not go with --seeds")
    if not 1 <= args.jobs <= SEEDS_MAX:
        raise OptionError(f"--jobs {args.jobs} lies outside 1 to {SEEDS_MAX}")
    try:
        step = float(args.step.lower().removesuffix("p")) * 1e-12 if args.step.lower().endswith("p") else float(args.step)
    except ValueError:
        raise OptionError(f"--step takes a time such as 2p, not {args.step!r}") from None
    if not 0.5e-12 <= step <= 5e-12:
        raise OptionError(f"--step {args.step} lies outside 0.5 to 5 ps")
    return args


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


def mission_bits(trained):
    """The logic's mission bits, or PRBS7 from its seed when it never reached mission mode."""
    if trained.get("words"):
        bits = lane.bits_of(trained["words"][:WORDS])
        lane.check_prbs7(bits)
        return bits
    return prbs7(WORDS * WORD)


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


def sample(folder, header, netlist, args, seed=None, workers=4):
    """Characterisation, training and the pad runs at both clocks for one sample of the devices."""
    deck_filter = None if seed is None else seeded(seed)
    params = {"high": model.characterise(header, netlist, folder / "model_high", args.vdd, args.corner,
                                         CLOCKS["high"], deck_filter, workers)}
    tables = characterisation.duty_tables(header, netlist, folder / "model_low", args.vdd, CLOCKS["low"],
                                          deck_filter, workers)
    params["low"] = sign_parameters(params["high"], tables, CLOCKS["low"])
    trained = train_signs(folder, params)

    netlist = netlist + "\n" + (ROOT / "spice" / "tx_analog.sp").read_text()
    with_channel = netlist + "\n" + (ROOT / "benches" / "channel.sp").read_text()

    def check(sign):
        run = trained[sign]
        codes = (run["pre"], run["post"], run["trim"], run["ost"])
        if CLOCKS[sign] == LANE_CLOCK_HIGH:
            # the lane's own clock: the lane's run, channel and far end attached
            return lane_check(folder / f"lane_{sign}", header, with_channel, args.vdd, codes, mission_bits(run),
                              args.state, deck_filter=deck_filter)
        return pad_check(folder / f"pad_{sign}", header, netlist, args.vdd, CLOCKS[sign], codes, mission_bits(run),
                         args.state, args.step, deck_filter=deck_filter)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {sign: pool.submit(check, sign) for sign in CLOCKS}
        checks = {sign: run.result() for sign, run in runs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    for sign in CLOCKS:
        run = trained[sign]
        results[sign] = {
            "mismatch_ps": checks[sign].mismatch_ps, "clock_ps": checks[sign].clock_ps,
            "pulse_width_ps": checks[sign].pulse_width_ps,
            "model_ps": 1e12 * model_mismatch(params[sign], run["trim"]),
            "trim": run["trim"], "pre": run["pre"], "post": run["post"], "ost": run["ost"],
            "failed": int(run["state"] != "mission"), "state": run["state"],
            "bits_simulated": checks[sign].bits_simulated, "bits_shared": checks[sign].bits_shared,
            "params": params[sign],
        }
    results["pad_cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return results


def report(results, prefix=""):
    for sign in CLOCKS:
        result = results[sign]
        if result["failed"]:
            print(f"duty: training on the model of the clock high {CLOCKS[sign]:g} ps ended in state "
                  f"{result['state']}", file=sys.stderr)
        print(f"ui_mismatch_{prefix}{sign}_ps = {result['mismatch_ps']:.3f}")
        print(f"model_ui_mismatch_{prefix}{sign}_ps = {result['model_ps']:.3f}")
        print(f"pulse_width_{prefix}{sign}_ps = {result['pulse_width_ps']:.3f}")
        print(f"ck8_ui_mismatch_{prefix}{sign}_ps = {result['clock_ps']:.3f}")
        print(f"model_ck8_ui_mismatch_{prefix}{sign}_ps = {result['params'].trim_mismatch_ps[result['trim']]:.3f}")
        print(f"trim_{prefix}{sign} = {result['trim']}")
        print(f"pre_code_{prefix}{sign} = {result['pre']}")
        print(f"post_code_{prefix}{sign} = {result['post']}")


def worst_of(results):
    return measure.worst([results[sign]["mismatch_ps"] for sign in CLOCKS])


def main(argv=None):
    args = parse(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "duty" / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, LEAVES)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    if args.seeds is None:
        results = sample(folder, header, netlist, args)
        print(f"ui_mismatch_ps = {abs(worst_of(results)):.3f}")
        report(results)
        print(f"training_failed = {int(any(results[sign]['failed'] for sign in CLOCKS))}")
        bits = sum(results[sign]["bits_simulated"] for sign in CLOCKS)
        shared = sum(results[sign]["bits_shared"] for sign in CLOCKS)
        print(f"bits_simulated = {bits:.0f}")
        # the bits of the lane's own run, when bench lane of the same signoff run made it
        print(f"bits_shared_with_lane = {shared:.0f}")
        if bits > shared:
            print(f"cpu_s_per_bit = {results['pad_cpu_s'] / (bits - shared):.3f}")
        if args.plot_scan:
            plot_scan(results, args.plot_scan, f"UI mismatch at the pad, {args.corner} (python -m lieedgetx.duty)")
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {seed: pool.submit(sample, folder / f"seed_{seed}", header, netlist, args, seed, 1)
                    for seed in args.seeds}
            samples = {seed: run.result() for seed, run in runs.items()}
        worst = measure.worst([worst_of(results) for results in samples.values()])
        print(f"ui_mismatch_ps = {abs(worst):.3f}")
        for seed, results in samples.items():
            print(f"ui_mismatch_seed_{seed}_ps = {abs(worst_of(results)):.3f}")
            report(results, f"seed_{seed}_")
        print(f"training_failed = {sum(results[sign]['failed'] for results in samples.values() for sign in CLOCKS)}")
        bits = sum(results[sign]["bits_simulated"] for results in samples.values() for sign in CLOCKS)
        print(f"bits_simulated = {bits:.0f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


def plot_scan(results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=72)
    trims = np.arange(TRIMS)
    for sign, colour in zip(CLOCKS, ("tab:blue", "tab:orange")):
        result = results[sign]
        params = result["params"]
        curve = np.asarray(params.trim_mismatch_ps) + params.pad_mismatch_ps
        axes.plot(trims, curve, color=colour, linewidth=1, label=f"model, clock high {CLOCKS[sign]:g} ps")
        axes.plot([result["trim"]], [result["mismatch_ps"]], "o", color=colour, markersize=5,
                  label=f"schematic at trim {result['trim']}")
    for limit, label in ((LIMIT_PS, f"limit, \u00b1{LIMIT_PS:g} ps"), (-LIMIT_PS, None)):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--", label=label)
    axes.set_xlabel("DCC trim")
    axes.set_ylabel("even UI minus odd UI (ps)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    lane.run_bench(main, "duty")
