"""UI mismatch at the pad after the logic's DCC calibration: the pad check of one bench clock, run beside
the lane by bench lane, and bench dcc_mc, the same over fixed mismatch seeds at the lane's clock."""

import concurrent.futures
import os
import pathlib
import resource
import sys

from . import measure, model
from .model.response import mismatch as model_mismatch
from .spice import LEAVES, ROOT, check_corner, check_transistors, kit_files
from .model.parameters import MID_TRIM
from .transmitter import (CLOCKS, LANE_CLOCK_HIGH, PAD_STEP, OptionError, Parser, characterisation,
                          check_locked_corner, mission_bits, pad_check, pad_term, pad_words, parse_seeds, parse_step,
                          run_bench, train_signs, with_term)

SEEDS = (1, 2, 3, 4, 5)
# the seed whose 60 ps clock runs beside the lane's clock: the one whose pad term lay furthest from the
# lumped deck's before the whole transmitter gave it
OTHER_SIGN_SEED = 1
# decks of a sample that carry its device offsets: those of the duty path, whose blocks are instanced
# as in tx_analog
SEEDED = ("dcc_low", "dcc_high", "pad_mismatch", "pad_mismatch_inverted", "detector", "comparator", "pad",
          "pad_term")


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

    check_locked_corner(args)
    args.seeds = parse_seeds(args.seeds)
    if not 1 <= args.jobs <= len(runs_of(args.seeds)):
        raise OptionError(f"--jobs {args.jobs} lies outside 1 to {len(runs_of(args.seeds))}, the count of samples")
    parse_step(args.step)
    return args


def sample(folder, header, netlist, args, nominal, seed, sign="high"):
    """One seed at one bench clock: the duty path characterised with its offsets, its pad term from the
    whole transmitter, the logic's bring-up on that model, and the pad check with the codes and trim found."""
    deck_filter = seeded(seed)
    high_ps = CLOCKS[sign]
    transmitter_netlist = netlist + "\n" + (ROOT / "spice" / "tx_analog.sp").read_text()
    lumped = model.characterise(header, netlist, folder / "model", args.vdd, args.corner, high_ps,
                                deck_filter, 2, driver=nominal)
    term = pad_term(folder / "term", header, transmitter_netlist, args.vdd, high_ps,
                    lumped.trim_mismatch_ps[MID_TRIM], args.state, args.step, deck_filter)
    params = with_term(lumped, term)
    trained = train_signs(folder, {sign: params})[sign]
    codes = (trained["pre"], trained["post"], trained["trim"], trained["ost"])
    check = pad_check(folder / "pad", header, transmitter_netlist, args.vdd, high_ps, codes,
                      mission_bits(trained, pad_words(args.periods)), args.state, args.step,
                      deck_filter=deck_filter, periods=args.periods, corner=args.corner)
    return {"check": check, "trained": trained, "model_ps": 1e12 * model_mismatch(params, trained["trim"]),
            "term": term, "lumped_term_ps": lumped.pad_mismatch_ps,
            "trip_32_mv": 1e3 * params.comparator_trip_volts[params.comparator_codes.index(32)]}


def runs_of(seeds):
    """(seed, sign) of every sample: each seed at the lane's clock, and OTHER_SIGN_SEED at the other."""
    lane_sign = next(sign for sign, high in CLOCKS.items() if high == LANE_CLOCK_HIGH)
    pairs = [(seed, lane_sign) for seed in seeds]
    if OTHER_SIGN_SEED in seeds:
        pairs += [(OTHER_SIGN_SEED, sign) for sign in CLOCKS if sign != lane_sign]
    return pairs


def main(argv=None):
    args = parse(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "dcc_mc" / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, LEAVES)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    nominal = characterisation.characterise_driver(header, netlist, folder / "driver", args.vdd, 2 * args.jobs)
    pairs = runs_of(args.seeds)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {(seed, sign): pool.submit(sample, folder / f"seed_{seed}" / sign, header, netlist, args, nominal,
                                          seed, sign)
                for seed, sign in pairs}
        samples = {}
        for count, (pair, run) in enumerate(runs.items(), 1):
            samples[pair] = run.result()
            print(f"dcc_mc: {count} of {len(runs)} samples done", file=sys.stderr)

    worst = measure.worst([result["check"].mismatch_ps for result in samples.values()])
    print(f"ui_mismatch_ps = {abs(worst):.3f}")
    failed = 0
    for (seed, sign), result in samples.items():
        check, trained, term = result["check"], result["trained"], result["term"]
        label = f"seed_{seed}" if CLOCKS[sign] == LANE_CLOCK_HIGH else f"{sign}_seed_{seed}"
        if trained["state"] != "mission":
            failed += 1
            print(f"dcc_mc: seed {seed}, clock high {CLOCKS[sign]:g} ps: bring-up on the model ended in state "
                  f"{trained['state']}", file=sys.stderr)
        print(f"ui_mismatch_{label}_ps = {check.mismatch_ps:.3f}")
        if check.two_periods_ps is not None:
            print(f"ui_mismatch_two_periods_{label}_ps = {check.two_periods_ps:.3f}")
        print(f"model_ui_mismatch_{label}_ps = {result['model_ps']:.3f}")
        print(f"pad_term_{label}_ps = {term.term_ps:.3f}")
        print(f"lumped_pad_term_{label}_ps = {result['lumped_term_ps']:.3f}")
        print(f"pad_term_cpu_s_{label} = {term.cpu_s:.1f}")
        print(f"pulse_width_{label}_ps = {check.pulse_width_ps:.3f}")
        print(f"ck8_ui_mismatch_{label}_ps = {check.clock_ps:.3f}")
        print(f"trim_{label} = {trained['trim']}")
        print(f"ost_{label} = {trained['ost']}")
        print(f"comparator_trip_32_{label}_mv = {result['trip_32_mv']:.2f}")
    print(f"training_failed = {failed}")
    print(f"bits_simulated = {sum(result['check'].bits_simulated for result in samples.values()):.0f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    run_bench(main, "dcc_mc")
