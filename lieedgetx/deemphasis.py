"""Benches ffe and ffe_mc: post-cursor de-emphasis at every post code, pre code 0, from static
levels of the differential pad voltage with the far end attached. Bench ffe_mc also reads the
driver's tail sum under each seed and with one sigma on each bias device and driver tail alone."""

import concurrent.futures
import os
import pathlib
import re

import numpy as np

from . import mismatch, transmitter
from .transmitter import Parser, parse_seeds
from .spice import ROOT, SpiceError, check_corner, check_transistors, cpu_seconds, kit_files, run_spice

POST_CODES = 64
# main data and post data of each static state; a post bit equal to the main bit subtracts
STATES = {"rise": (1, 0), "high": (1, 1), "fall": (0, 1), "low": (0, 0)}
TRANSITION = {"rise": "high", "fall": "low"}
SCRATCH_CODES = (0, POST_CODES - 1)
SOURCE_NODES = {"0", "vdd", "vdd_driver", "high", "low"}
# gmin of 1 nS lets Newton settle the floating sources of the off tails and moves a level by under
# 1 uV. A fresh operating point at reltol 1e-5 did not converge at ff, so it runs at the default and
# the run from the built start, a few iterations, tightens it.
OPTIONS = "gmin=1e-9"
NODESET_OPTIONS = "reltol=1e-4 gmin=1e-9 klu"
AGREEMENT = 10e-6
JOBS = 2
# tail sums are read in one data state, at the codes that turn every main tail or every tap tail on
SUM_STATE = "rise"
MAIN_CODE = (0, 0)
TAP_CODE = (15, POST_CODES - 1)


class MeasureError(ValueError):
    pass


# measurement

def deemphasis_db(transition, steady):
    """20 log10 of transition over steady level, both of one sign; negative if the two are swapped."""
    transition = np.asarray(transition, dtype=float)
    steady = np.asarray(steady, dtype=float)
    if transition.shape != steady.shape or transition.size == 0:
        raise MeasureError("transition and steady levels need equal, non-empty shapes")
    if not (np.all(np.isfinite(transition)) and np.all(np.isfinite(steady))):
        raise MeasureError("a level is not finite")
    if np.any(transition * steady <= 0):
        raise MeasureError("a transition level and its steady level are zero or of opposite sign")
    return 20 * np.log10(transition / steady)


def largest_step(curve):
    """(largest |step| in dB, lower code of that pair, smallest step) over adjacent codes."""
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 1 or curve.size < 2 or not np.all(np.isfinite(curve)):
        raise MeasureError("a de-emphasis curve needs two or more finite codes")
    steps = np.diff(curve)
    code = int(np.argmax(np.abs(steps)))
    return float(abs(steps[code])), code, float(steps.min())


def summary(levels, codes=POST_CODES):
    """Figures of the levels {state: {code: differential volts}} over both signs of main data.

    The range is the smaller of the two signs at the largest code, and the step the larger.
    """
    missing = [f"{state} at post {code}" for state in STATES for code in range(codes)
               if code not in levels.get(state, {})]
    if missing:
        raise MeasureError(f"no level for {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
    curves = {transition: deemphasis_db([levels[transition][code] for code in range(codes)],
                                        [levels[steady][code] for code in range(codes)])
              for transition, steady in TRANSITION.items()}
    steps = {sign: largest_step(curve) for sign, curve in curves.items()}
    worst = max(steps, key=lambda sign: steps[sign][0])
    return {
        "range": min(float(curve[-1]) for curve in curves.values()),
        "step": steps[worst][0],
        "step_code": steps[worst][1],
        "min_step": min(step[2] for step in steps.values()),
        "curves": curves,
    }


def percent_of(sums, reference):
    """Each sum's error against the reference sum at the same code, in percent."""
    if not reference:
        raise MeasureError("no reference tail sum")
    errors = {}
    for key, (code, value) in sums.items():
        if code not in reference:
            raise MeasureError(f"no reference tail sum at pre {code[0]} post {code[1]} for {key}")
        base = reference[code]
        if not (np.isfinite(value) and np.isfinite(base)) or base <= 0:
            raise MeasureError(f"tail sum of {key} is {value} mA against {base} mA")
        errors[key] = 100 * (value - base) / base
    return errors


def worst_error(errors):
    """(key, signed percent) of the largest error in size."""
    if not errors:
        raise MeasureError("no tail sum to judge")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


# decks

def chain(tee=False):
    """One driver chain at the top level, its instances named as in tx_analog so that mismatch
    draws agree with the lane's.

    tee puts a bench bias tee between pad and channel: 1 H passes the far end's dc and isolates
    it from 100 MHz up.
    """
    codes = " ".join([f"pre{bit}" for bit in range(4)] + [f"post{bit}" for bit in range(6)])
    line = ["lteep txp teep 1", "lteen txn teen 1", "xch teep teen farp farn channel"] if tee \
        else ["xch txp txn farp farn channel"]
    return [
        "ib 0 ibias 100u",
        "rb ibias 0 200k",
        "xbias ibias high vbn vdd 0 bias",
        "xclkbuf high low vbn clkp clkn vdd 0 cml_clkbuf",
        *(f"xmux_{tap} {tap}_h {tap}_hb {tap}_h {tap}_hb clkp clkn vbn {tap}p {tap}n vdd 0 cml_mux"
          for tap in ("pre", "main", "post")),
        "vdriver vdd_driver 0 {vdd}",
        f"xdrv mainp mainn prep pren postp postn {codes} vbn txp txn vdd_driver 0 ffe_driver",
        "xpad txp txn vdd 0 pad",
        "xdet txp txn low low detp detn vdd 0 duty_det",
        *line,
        "cfarp farp 0 150f",
        "cfarn farn 0 150f",
        "rterm farp farn 100",
    ]


def chain_deck(header, netlist, tee=False):
    return "\n".join(["driver chain", header, netlist, (ROOT / "benches" / "channel.sp").read_text(), *chain(tee), ""])


def library(header, netlist, seed=None, tee=False, device=None):
    """Models, cells, channel and the chain, its devices given the seed's offsets when there is one,
    or one device line alone its one-sigma offset."""
    deck = chain_deck(header, netlist, tee)
    if seed is not None:
        deck = mismatch.apply(deck, seed)
    elif device is not None:
        deck = mismatch.one_device(deck, device)
    return deck.split("\n", 1)[1]


def sources(pre, post, data):
    """Code bits and static data; data maps each tap to 0 or 1."""
    lines = ["vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0"]
    lines += [f"vpre{bit} pre{bit} 0 {{vdd*{(pre >> bit) & 1}}}" for bit in range(4)]
    lines += [f"vpost{bit} post{bit} 0 {{vdd*{(post >> bit) & 1}}}" for bit in range(6)]
    for tap, value in data.items():
        lines += [f"v{tap}_h {tap}_h 0 {{vdd*{value}}}", f"v{tap}_hb {tap}_hb 0 {{vdd*{1 - value}}}"]
    return lines


def state_data(state):
    main, post = STATES[state]
    return {"pre": main, "main": main, "post": post}


def operating_deck(title, path, post, state, nodesets=None, pre=0):
    """The chain's operating point at a code and state, every node voltage and branch current written out."""
    lines = [title, f".include {path}", *sources(pre, post, state_data(state))]
    if nodesets:
        lines += [f".nodeset v({name})={value:.9g}" for name, value in nodesets.items()]
    lines += [f".options {NODESET_OPTIONS if nodesets else OPTIONS}", ".control", "op", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {state}.dat all", ".endc", ".end", ""]
    return "\n".join(lines)


def read_row(path):
    """Every vector {name: value} of one operating point written by wrdata."""
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    rows = path.read_text().splitlines()
    if len(rows) != 2:
        raise SpiceError(f"{path.name} holds {len(rows)} rows, not a header and one operating point")
    names, values = rows[0].split(), rows[1].split()
    if len(names) != len(values) or len(names) < 3:
        raise SpiceError(f"{path.name} has {len(names)} names for {len(values)} values")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise SpiceError(f"{path.name} holds a value that is not a number") from None
    # the first column is the plot's scale
    return {name.lower(): value for name, value in zip(names[1:], numbers[1:])}


def read_nodes(path):
    """Node voltages {name: volts} of one operating point written by wrdata, device-internal nodes
    and branch currents left out."""
    return node_voltages(read_row(path))


def node_voltages(row):
    return {name: value for name, value in row.items()
            if "#" not in name and not name.startswith("n.") and "branch" not in name}


def tail_sum_ma(row, where):
    """The driver's supply current, which is its tail sum, in mA."""
    if "vdriver#branch" not in row:
        raise SpiceError(f"{where} holds no driver supply current")
    return -1e3 * row["vdriver#branch"]


BIT_NODE = re.compile(r"^(?:post(\d)|xdrv\.post(\d)_(?:main|tap)|xdrv\.xsteer_post(\d)\..*|xdrv\.xpost(\d)\..*)$")


def starting_point(code, low, high):
    """Node voltages at a post code from those at codes 0 (low) and 63 (high).

    Nodes of a post bit's steering and units come from the solution with that bit's value, and the
    rest are interpolated in the code. The channel is linear and is left to Newton.
    """
    weight = code / (POST_CODES - 1)
    guess = {}
    for name, value in low.items():
        if name not in high or name in SOURCE_NODES or name.startswith("xch."):
            continue
        match = BIT_NODE.match(name)
        if match:
            bit = int(next(group for group in match.groups() if group is not None))
            guess[name] = high[name] if (code >> bit) & 1 else value
        else:
            guess[name] = value + weight * (high[name] - value)
    return guess


def pad_level(nodes, where):
    if "txp" not in nodes or "txn" not in nodes:
        raise SpiceError(f"{where} holds no pad voltage")
    return nodes["txp"] - nodes["txn"]


def sweep(folder, header, netlist, seed=None, jobs=JOBS):
    """Differential pad levels {state: {code: volts}} at every post code, pre code 0, the largest
    difference between a level from the built start and from scratch, the count of codes solved from
    scratch, and the tail sums {code: mA} in SUM_STATE.

    A code or data change in a dc sweep sends ngspice into gmin stepping, as does a fresh operating
    point (about 500 iterations), so only codes 0 and 63 are solved from scratch. Every code then
    starts from nodesets built from those two, which converge in about ten iterations and move no
    level. Codes 0 and 63 are solved both ways as a check. ngspice's nodeset load grows with nodes
    times nodesets, so each run holds one chain.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = (folder / "library.sp").resolve()
    path.write_text(library(header, netlist, seed))

    def scratch(code):
        where = folder / f"post{code}"
        solved = {}
        for state in STATES:
            run_spice(where, f"scratch_{state}", operating_deck(f"post {code}, {state}, from scratch", path, code, state))
            solved[state] = read_nodes(where / f"{state}.dat")
        return code, solved

    def built(code):
        where = folder / f"post{code}"
        levels, fallbacks, tail = {}, 0, None
        for state in STATES:
            start = starting_point(code, scratch_nodes[0][state], scratch_nodes[POST_CODES - 1][state])
            try:
                run_spice(where, state, operating_deck(f"post {code}, {state}", path, code, state, start))
            except SpiceError:
                # a driver whose weights do not add up as binary gets a start far from its solution
                run_spice(where, f"scratch_{state}", operating_deck(f"post {code}, {state}, from scratch", path, code, state))
                fallbacks += 1
            row = read_row(where / f"{state}.dat")
            levels[state] = pad_level(row, f"post {code}, {state}")
            if state == SUM_STATE:
                tail = tail_sum_ma(row, f"post {code}, {state}")
        return code, (levels, fallbacks, tail)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        scratch_nodes = dict(pool.map(scratch, SCRATCH_CODES))
        results = dict(pool.map(built, range(POST_CODES)))
    levels = {state: {code: results[code][0][state] for code in results} for state in STATES}
    fallbacks = sum(result[1] for result in results.values())
    sums = {code: results[code][2] for code in results}

    difference = 0.0
    for code in SCRATCH_CODES:
        for state in STATES:
            fresh = pad_level(scratch_nodes[code][state], f"post {code}, {state}, from scratch")
            if not abs(fresh - levels[state][code]) <= AGREEMENT:
                raise SpiceError(f"post {code}, {state}: {levels[state][code]:.7f} V from the built start against "
                                 f"{fresh:.7f} V from scratch")
            difference = max(difference, abs(fresh - levels[state][code]))
    return levels, difference, fallbacks, sums


def tail_lines(spreads):
    """{device: code at which it carries current} for every device line of the bias block and every
    tail of the driver."""
    lines = {}
    for device in spreads:
        name = device.rsplit(".", 1)[-1]
        if device.startswith("xbias."):
            lines[device] = MAIN_CODE
        elif device.startswith("xdrv.") and name.endswith("_tail"):
            lines[device] = TAP_CODE if name.startswith("ntap") else MAIN_CODE
    if not any(device.startswith("xbias.") for device in lines):
        raise MeasureError("the chain holds no device line of the bias block")
    if not any(device.startswith("xdrv.") for device in lines):
        raise MeasureError("the chain holds no tail of the driver")
    return lines


def tail_sums(folder, header, netlist, codes, devices, jobs=JOBS):
    """Tail sums without mismatch {code: mA} at each code, and {device: (code, mA)} with one device
    line alone at its one-sigma offset.

    The reference is solved from scratch and then again from its own nodes at the options of the
    device runs, each of which starts from the reference at its code.
    """
    folder.mkdir(parents=True, exist_ok=True)
    nominal = (folder / "nominal.sp").resolve()
    nominal.write_text(library(header, netlist))

    def solve(where, name, path, code, start=None):
        title = f"pre {code[0]} post {code[1]}, {name}"
        try:
            run_spice(where, name, operating_deck(title, path, code[1], SUM_STATE, start, pre=code[0]))
        except SpiceError:
            if start is None:
                raise
            run_spice(where, name, operating_deck(title + ", from scratch", path, code[1], SUM_STATE, pre=code[0]))
        return read_row(where / f"{SUM_STATE}.dat")

    def reference(code):
        where = folder / f"pre{code[0]}_post{code[1]}"
        nodes = node_voltages(solve(where, "scratch", nominal, code))
        start = starting_point(0, nodes, nodes)
        row = solve(where, "nominal", nominal, code, start)
        return code, (start, tail_sum_ma(row, f"{where.name}, nominal"))

    def single(device):
        where = folder / device.replace(".", "_")
        where.mkdir(parents=True, exist_ok=True)
        path = (where / "library.sp").resolve()
        path.write_text(library(header, netlist, device=device))
        code = devices[device]
        row = solve(where, "device", path, code, starts[code][0])
        return device, (code, tail_sum_ma(row, f"{device} at pre {code[0]} post {code[1]}"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        starts = dict(pool.map(reference, sorted(set(codes) | set(devices.values()))))
        shifted = dict(pool.map(single, devices))
    return {code: starts[code][1] for code in starts}, shifted


def device_figures(folder, header, netlist, codes=(), jobs=JOBS):
    """Reference sums at MAIN_CODE, TAP_CODE and the codes given, and the error of each device line's
    one-sigma offset, printed; the worst in size."""
    devices = tail_lines(mismatch.spreads(chain_deck(header, netlist)))
    reference, shifted = tail_sums(folder, header, netlist, codes, devices, jobs)
    errors = percent_of(shifted, reference)
    for device, error in errors.items():
        print(f"tail_sum_pct_{device.replace('.', '_')} = {error:.3f}")
    return reference, worst_error(errors)


# command

LEAVES_USED = ("bias", "cml_clkbuf", "cml_mux", "ffe_driver", "pad", "duty_det")


def parse(argv):
    parser = Parser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", help="comma-separated mismatch seeds, each a sample of 12 mV sigma")
    parser.add_argument("--devices", action="store_true",
                        help="only the tail sum's error for one sigma on each bias device and driver tail alone")
    args = parser.parse_args(argv)
    transmitter.check_locked_corner(args)
    if args.seeds is not None:
        args.seeds = parse_seeds(args.seeds)
    if args.devices and args.seeds is not None:
        raise transmitter.OptionError("--devices runs no seeds; ffe_mc with --seeds runs the devices as well")
    return args


def main(argv=None):
    args = parse(argv)
    bench = "ffe" if args.seeds is None else "ffe_mc"
    folder = pathlib.Path(args.folder or ROOT / "build" / bench / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, LEAVES_USED)
    before = cpu_seconds()

    if args.devices:
        reference, (_, error) = device_figures(folder / "devices", header, netlist)
        print(f"tail_sum_nominal_ma = {reference[MAIN_CODE]:.4f}")
        print(f"tail_sum_device_pct = {abs(error):.3f}")
        print(f"cpu_s = {cpu_seconds() - before:.1f}")
        return 0

    if args.seeds is None:
        levels, difference, fallbacks, sums = sweep(folder, header, netlist)
        figures = summary(levels)
        print(f"tail_sum_min_ma = {min(sums.values()):.4f}")
        print(f"tail_sum_max_ma = {max(sums.values()):.4f}")
    else:
        def sample(seed):
            levels, difference, fallbacks, sums = sweep(folder / f"seed{seed}", header, netlist, seed, jobs=1)
            return seed, dict(summary(levels), difference=difference, fallbacks=fallbacks, sums=sums)

        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            samples = dict(pool.map(sample, args.seeds))
        difference = max(result["difference"] for result in samples.values())
        fallbacks = sum(result["fallbacks"] for result in samples.values())
        for seed, result in samples.items():
            print(f"deemph_step_seed_{seed}_db = {result['step']:.3f}")
            print(f"deemph_range_seed_{seed}_db = {result['range']:.3f}")
        worst = max(samples, key=lambda seed: samples[seed]["step"])
        print(f"deemph_step_seed = {worst}")

        # tail sum under each seed against the same chain without mismatch, post 0 and 63
        seed_codes = ((0, 0), (0, POST_CODES - 1))
        reference, (_, device_error) = device_figures(folder / "devices", header, netlist, seed_codes)
        errors = percent_of({(seed, code): (code, samples[seed]["sums"][code[1]])
                             for seed in samples for code in seed_codes}, reference)
        for seed in samples:
            seed_worst = worst_error({code: errors[(seed, code)] for code in seed_codes})
            print(f"tail_sum_seed_{seed}_ma = {samples[seed]['sums'][0]:.4f}")
            print(f"tail_sum_seed_{seed}_error_pct = {seed_worst[1]:.3f}")
        (error_seed, _), error = worst_error(errors)
        print(f"tail_sum_nominal_ma = {reference[MAIN_CODE]:.4f}")
        print(f"tail_sum_error_seed = {error_seed}")
        print(f"tail_sum_error_pct = {abs(error):.3f}")
        print(f"tail_sum_device_pct = {abs(device_error):.3f}")
        figures = {"range": min(result["range"] for result in samples.values()),
                   "step": samples[worst]["step"], "step_code": samples[worst]["step_code"],
                   "min_step": min(result["min_step"] for result in samples.values())}

    print(f"deemph_range_db = {figures['range']:.3f}")
    print(f"deemph_step_db = {figures['step']:.3f}")
    print(f"deemph_step_code = {figures['step_code']}")
    print(f"deemph_min_step_db = {figures['min_step']:.3f}")
    print(f"scratch_difference_uv = {1e6 * difference:.2f}")
    print(f"scratch_fallbacks = {fallbacks}")
    print(f"cpu_s = {cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    transmitter.run_bench(main, "ffe")
