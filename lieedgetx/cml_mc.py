"""Bench cml_mc: swing and tail headroom of the CML clock buffer and muxes over fixed mismatch seeds,
with the bias block and the driver as in tx_analog, read at the centres of the clock's half periods."""

import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

from . import measure, transmitter
from .mismatch import apply
from .spice import (ROOT, SpiceError, check_corner, check_transistors, cpu_seconds, kit_files, print_cpu,
                    read_table, run_transient)
from .transmitter import OptionError, Parser, parse_seeds

LEAVES_USED = ("bias", "cml_clkbuf", "cml_mux", "ffe_driver", "pad")
SEEDS = tuple(range(1, 17))
JOBS = 2

# stages by instance, as in tx_analog, with their outputs
OUTPUTS = {"xclkbuf": ("clkp", "clkn"), "xmux_pre": ("prep", "pren"), "xmux_main": ("mainp", "mainn"),
           "xmux_post": ("postp", "postn")}
KINDS = {"clkbuf": ("xclkbuf",), "mux": ("xmux_pre", "xmux_main", "xmux_post")}

# 8 GHz clock as in the unit testbench, rising mid-edge at 100 ps + 125 ps k; a 1 ps step moved no
# reading by 0.01 mV or more against 0.5 ps
PERIOD = 125e-12
STEP = 1e-12
# Every mux has the same data on both halves, high and then low, so each half period reads one select
# device and one data device of each stage at settled levels, and the two data levels read the other
# data device of each half. The flip lies in a high half of ck8, and the second window opens 200 ps
# after it, where the mux swings lie within 3 mV of their last values at ss.
DATA_FLIP = 625e-12
STOP = 1250e-12
WINDOWS = ((200e-12, 600e-12), (825e-12, 1225e-12))
LEAST_CENTRES = 5

VECTORS = [f"v({node})" for nodes in OUTPUTS.values() for node in nodes]
VECTORS += [f"v({stage}.tail)" for stage in OUTPUTS]
# ids is the current of one unit of the tail line, which scales with the whole line
VECTORS += [f"@n.{stage}.ntail[{quantity}]" for stage in OUTPUTS for quantity in ("vdssat", "ids")]


def deck(title, header, netlist, seed=None):
    """The CML stages with their neighbours, instances named as in tx_analog so that a seed draws as
    it does in the lane; no seed draws no mismatch."""
    codes = " ".join(["low"] * 10)
    lines = [title, header, netlist,
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0",
             "ib 0 ibias 100u", "rb ibias 0 200k",
             "vck8 ck8 0 pulse(0 {vdd} 95p 10p 10p 52.5p 125p)",
             "vck8b ck8b 0 pulse({vdd} 0 95p 10p 10p 52.5p 125p)",
             f"vdata data 0 pwl(0 {{vdd}} {DATA_FLIP * 1e12 - 5:g}p {{vdd}} {DATA_FLIP * 1e12 + 5:g}p 0)",
             f"vdata_b data_b 0 pwl(0 0 {DATA_FLIP * 1e12 - 5:g}p 0 {DATA_FLIP * 1e12 + 5:g}p {{vdd}})",
             "xbias ibias high vbn vdd 0 bias",
             "xclkbuf ck8 ck8b vbn clkp clkn vdd 0 cml_clkbuf",
             *(f"xmux_{tap} data data_b data data_b clkp clkn vbn {tap}p {tap}n vdd 0 cml_mux"
               for tap in ("pre", "main", "post")),
             f"xdrv mainp mainn prep pren postp postn {codes} vbn txp txn vdd 0 ffe_driver",
             "xpad txp txn vdd 0 pad",
             "rterm txp txn 100",
             f".tran {STEP:g} {STOP:g} 0 {STEP:g}",
             ".options rshunt=1e10",
             ".control",
             "save v(vbn) " + " ".join(VECTORS),
             "run",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata cml.dat " + " ".join(VECTORS),
             ".endc",
             ".end", ""]
    text = "\n".join(lines)
    return apply(text, seed) if seed is not None else text


def centres(time, clkp, clkn):
    """Centres of the clock buffer's half periods that lie inside the windows, midway between
    neighbouring crossings of clkp and clkn. Too few of them in a window is an error."""
    edges = measure.crossings(time, clkp - clkn)
    middles = (edges[1:] + edges[:-1]) / 2
    found = []
    for start, stop in WINDOWS:
        inside = middles[(middles >= start) & (middles <= stop)]
        if inside.size < LEAST_CENTRES:
            raise SpiceError(f"{inside.size} half-period centres of the clock buffer between "
                             f"{start * 1e12:g} and {stop * 1e12:g} ps, not {LEAST_CENTRES} or more")
        found.append(inside)
    return np.concatenate(found)


class Reading:
    """A stage's least swing (V) and least tail VDS - VDSAT (V) over the centres, and its mean tail
    current (A) there."""

    def __init__(self, swing, margin, current):
        self.swing, self.margin, self.current = swing, margin, current


def read_run(path):
    """Readings {stage: Reading} of one run's table."""
    time, columns = read_table(path, VECTORS, stop=STOP)
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"{path.name}: {name} is not a number throughout")
    at = centres(time, columns["v(clkp)"], columns["v(clkn)"])
    readings = {}
    for stage, (positive, negative) in OUTPUTS.items():
        swing = np.abs(np.interp(at, time, columns[f"v({positive})"] - columns[f"v({negative})"]))
        vds = np.interp(at, time, columns[f"v({stage}.tail)"])
        vdsat = np.interp(at, time, columns[f"@n.{stage}.ntail[vdssat]"])
        current = np.interp(at, time, columns[f"@n.{stage}.ntail[ids]"])
        if np.any(current <= 0):
            raise SpiceError(f"{path.name}: the tail of {stage} carries no current")
        readings[stage] = Reading(float(swing.min()), float((vds - vdsat).min()), float(current.mean()))
    return readings


def summary(draws, nominal):
    """Figures of the readings {seed: {stage: Reading}} against the nominal {stage: Reading}: the least
    swing and tail margin of each stage kind and of all, and each kind's tail current sigma over the
    draws as a percentage of its nominal."""
    if len(draws) < 2:
        raise SpiceError("a spread needs two seeds or more")
    for seed, readings in [("nominal", nominal), *draws.items()]:
        if sorted(readings) != sorted(OUTPUTS):
            raise SpiceError(f"seed {seed} reads stages {sorted(readings)}, not {sorted(OUTPUTS)}")
        for stage, reading in readings.items():
            if not all(math.isfinite(value) for value in (reading.swing, reading.margin, reading.current)):
                raise SpiceError(f"seed {seed} has a reading of {stage} that is not a number")
    figures = {}
    for kind, stages in KINDS.items():
        swings = [readings[stage].swing for readings in draws.values() for stage in stages]
        margins = [readings[stage].margin for readings in draws.values() for stage in stages]
        ratios = [readings[stage].current / nominal[stage].current - 1 for readings in draws.values()
                  for stage in stages]
        figures[f"{kind}_swing_least_v"] = min(swings)
        figures[f"{kind}_tail_margin_least_mv"] = 1e3 * min(margins)
        figures[f"{kind}_current_sigma_pct"] = 100 * float(np.std(ratios, ddof=1))
        figures[f"{kind}_nominal_swing_v"] = min(nominal[stage].swing for stage in stages)
        figures[f"{kind}_nominal_tail_margin_mv"] = 1e3 * min(nominal[stage].margin for stage in stages)
    figures["swing_least_v"] = min(figures[f"{kind}_swing_least_v"] for kind in KINDS)
    figures["tail_margin_least_mv"] = min(figures[f"{kind}_tail_margin_least_mv"] for kind in KINDS)
    figures["seeds_swing_under_300mv"] = sum(min(reading.swing for reading in readings.values()) < 0.3
                                             for readings in draws.values())
    figures["seeds_tail_margin_negative"] = sum(min(reading.margin for reading in readings.values()) < 0
                                                for readings in draws.values())
    figures["seeds"] = len(draws)
    return figures


# command

def parse(argv):
    parser = Parser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", help="comma-separated mismatch seeds, each a draw of 12 mV sigma a device "
                                        "(default 1 to 16)")
    args = parser.parse_args(argv)
    transmitter.check_locked_corner(args)
    args.seeds = SEEDS if args.seeds is None else parse_seeds(args.seeds)
    if len(args.seeds) < 2:
        raise OptionError("--seeds needs two seeds or more for a spread")
    return args


def main(argv=None):
    args = parse(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "cml_mc" / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, LEAVES_USED)
    before = cpu_seconds()
    names = ["nominal", *(f"seed{seed}" for seed in args.seeds)]
    done = []

    def run(name):
        seed = None if name == "nominal" else int(name.removeprefix("seed"))
        where = folder / name
        table = where / "cml.dat"
        if table.exists():
            table.unlink()
        where.mkdir(parents=True, exist_ok=True)
        text = deck(f"cml_mc {args.corner}, {name}", header, netlist, seed)
        run_transient(where, "cml", text, bounds={"v(vbn)": (0.05, args.vdd - 0.05)})
        readings = read_run(table)
        done.append(name)
        print(f"cml_mc: {name} read ({len(done)} of {len(names)})", file=sys.stderr, flush=True)
        return readings

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(names, pool.map(run, names)))
    nominal = results.pop("nominal")
    for name, readings in results.items():
        for stage, reading in readings.items():
            print(f"{name}_{stage}_swing_v = {reading.swing:.4f}")
            print(f"{name}_{stage}_tail_margin_mv = {1e3 * reading.margin:.2f}")
    draws = {int(name.removeprefix("seed")): readings for name, readings in results.items()}
    for name, value in summary(draws, nominal).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_v"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.2f}")

    print_cpu(before)
    return 0


if __name__ == "__main__":
    transmitter.run_bench(main, "cml_mc")
