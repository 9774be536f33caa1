"""Bench strongarm_mc: the comparator's trip point over fixed mismatch seeds, at offset code 32 and at
both ends of its trim, behind the duty detector with its pads held at the common mode."""

import concurrent.futures
import math
import os
import pathlib
import re

import numpy as np

from . import transmitter
from .mismatch import apply, offset
from .model.characterise import common_mode
from .spice import (ROOT, SpiceError, check_corner, check_transistors, cpu_seconds, kit_files, print_cpu,
                    run_spice)
from .transmitter import OptionError, Parser, parse_seeds

LEAVES_USED = ("duty_det", "strongarm")
SEEDS = tuple(range(1, 65))
MIDDLE, LOW_END, HIGH_END = 32, 0, 63
CODES = (MIDDLE, LOW_END, HIGH_END)
DECISION_LOAD = 2e-15
# 1 ps: at 2 ps the trip points of drawn comparators moved by up to 2 mV, at 1 ps by 0.3 mV against 0.5 ps
STEP = 1e-12
STROBE_FALL = (0.0, 10e-12)
# every node 1 G to ground, as in the model's comparator deck, where the earlier comparator's trim
# gates floated in some operating-point iterations
OPTIONS = "rshunt=1e9"

# Searches, as differentials at the pads. The nominal comparator is bisected on its decision, and
# each draw at code 32 on the sign of its latch, to 2 mV. Each end then takes a step at the draw's
# code-32 trip point moved by the nominal reach and one of END_STEP towards its trip point: the
# trim holds no mismatched device in its path, so a draw's reach lies within 0.1 mV of the nominal
# and the 2 mV of the code-32 bracket keep the trip point inside the step. Where a trip point falls
# outside its window a wide bisection follows.
NOMINAL_WINDOW, NOMINAL_ITERATIONS, NOMINAL_STOP = 0.16, 10, 200e-12
MIDDLE_WINDOW, MIDDLE_ITERATIONS = 0.064, 6
END_STEP = 0.0015
WIDE_WINDOW, WIDE_ITERATIONS = 0.32, 10
SENSITIVITY_WINDOW, SENSITIVITY_ITERATIONS = 0.032, 10
# The draws read the latch this long after the slowest nominal step's latch swung half the supply.
# The decision follows 20 to 40 ps later, and not waiting for it saves a quarter of each run.
READ_MARGIN = 5e-12
JOBS = 2


class Slot:
    """The comparator behind its detector at an offset code: its devices drawn from a mismatch
    seed, or one device (a path such as xcmp.ninput_p) shifted by its own sigma, or none."""

    def __init__(self, code, seed=None, device=None):
        if not 0 <= code < 64:
            raise OptionError(f"offset code {code} lies outside 0 to 63")
        self.code, self.seed, self.device = code, seed, device

    def offset(self, path, spread):
        if self.device is not None:
            return spread if path == self.device else 0.0
        return 0.0 if self.seed is None else offset(self.seed, path, spread)


def code_levels(code):
    return [(code >> bit) & 1 for bit in range(6)]


def deck(title, header, netlist, slot, common, control, nodesets=None):
    """Detector and comparator with the pads held at the common mode, instances named as in
    tx_analog so that a seed draws as it does in the lane."""
    ost = " ".join(f"ost{bit}" for bit in range(6))
    lines = [title, header, netlist, "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vlow low 0 0",
             f"vp txp 0 {common:.6f}", f"vn txn 0 {common:.6f}"]
    lines += [f"vost{bit} ost{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(code_levels(slot.code))]
    lines += [f"vstrobe_n strobe_n 0 pwl({STROBE_FALL[0]:g} {{vdd}} {STROBE_FALL[1]:g} 0)",
              "Nstrobe_p strobe strobe_n vbench vbench pmos_lvt nfin=4",
              "Nstrobe_n strobe strobe_n 0 0 nmos_lvt nfin=4",
              "xdet txp txn low low inp inn vdd 0 duty_det",
              f"xcmp inp inn strobe {ost} decision vdd 0 strongarm",
              f"cdecision decision 0 {DECISION_LOAD:g}",
              ".ic v(xcmp.hold_b)={vdd}"]
    if nodesets:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodesets.items()))
    lines += [f".options {OPTIONS}", ".control", control, ".endc", ".end", ""]
    return apply("\n".join(lines), None, draw=lambda seed, path, spread: slot.offset(path, spread))


def step(code, common, stop, reading, waves=False):
    """ngspice lines of one step at the pad differential $level, echoed as
    result_step code level input reading; reading is an expression of the run's vectors, positive
    for a high decision. waves writes the decision and the latch (latch_n - latch_p) to
    wave_CODE_STEP."""
    lines = [f"let pad = {common:.6f} + $level/2", "alter vp dc = pad",
             f"let pad = {common:.6f} - $level/2", "alter vn dc = pad",
             f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"let reading = {reading}",
             "let input = v(inp)[0] - v(inn)[0]", f"echo result_step {code} $level $&input $&reading"]
    if waves:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"wrdata wave_{code}_$&wave_index v(decision) v(xcmp.latch_n)-v(xcmp.latch_p)",
                  "let wave_index = wave_index + 1"]
    return lines


def bisection(code, centre, window, iterations, common, stop, reading, waves=False):
    """ngspice lines of a bisection of the trip point at a code about centre.

    The bounds are ngspice variables, since vectors go with the plot of the run that made them.
    """
    return [f"let bound = {centre - window:.7f}", "set low = $&bound", f"let bound = {centre + window:.7f}",
            "set high = $&bound", "let wave_index = 0", f"repeat {iterations}",
            "let middle = ($low + $high)/2", "set level = $&middle", *step(code, common, stop, reading, waves),
            "if reading > 0", "set high = $level", "else", "set low = $level", "end", "destroy all", "end"]


def step_out(code, start, distance, common, stop, reading):
    """ngspice lines of a step at start and one more distance towards the trip point."""
    return [f"let start = {start:.7f}", "set level = $&start", *step(code, common, stop, reading),
            "if reading > 0", f"let next = $level - {distance}", "else", f"let next = $level + {distance}", "end",
            "set level = $&next", "destroy all", *step(code, common, stop, reading), "destroy all"]


# what a step reads at the end of its run, positive for a high decision
DECISION = "v(decision)[length(v(decision)) - 1] - {half}"
LATCH = "v(xcmp.latch_n)[length(v(xcmp.latch_n)) - 1] - v(xcmp.latch_p)[length(v(xcmp.latch_p)) - 1]"


class Step:
    def __init__(self, code, level, input, reading):
        self.code, self.level, self.input, self.reading = code, level, input, reading

    @property
    def high(self):
        return self.reading > 0


STEP_LINE = re.compile(r"^result_step (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def read_steps(text, code, expected):
    """The echoed steps of one search; a garbled, missing or extra one is an error."""
    steps = []
    for fields in STEP_LINE.findall(text):
        try:
            step = Step(int(fields[0]), *(float(field) for field in fields[1:]))
        except ValueError:
            raise SpiceError(f"unreadable search step: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in (step.level, step.input, step.reading)):
            raise SpiceError(f"search step without a number: {' '.join(fields)}")
        if step.code != code:
            raise SpiceError(f"a step at code {step.code} in the search at code {code}")
        steps.append(step)
    if len(steps) != expected:
        raise SpiceError(f"the search at code {code} ran {len(steps)} steps, not {expected}")
    return steps


class Trip:
    """A trip point as a pad level and as the comparator's input."""

    def __init__(self, level, input):
        self.level, self.input = level, input


def bracket(steps):
    """Trip from a bisection: midway between the highest step that read low and the lowest that
    read high. None when the steps lie on one side; decisions out of order are an error."""
    lows = [step for step in steps if not step.high]
    highs = [step for step in steps if step.high]
    if not lows or not highs:
        return None
    low = max(lows, key=lambda step: step.level)
    high = min(highs, key=lambda step: step.level)
    if low.level >= high.level:
        raise SpiceError(f"decisions out of order at code {steps[0].code}: low at {1e3 * low.level:.3f} mV, "
                         f"high at {1e3 * high.level:.3f} mV")
    return Trip((low.level + high.level) / 2, (low.input + high.input) / 2)


# the transient's own operating point, which takes the .ic of the hold latch
OPERATING_POINT = f"tran {STEP:g} {STEP:g}\nset wr_singlescale\nset wr_vecnames\nwrdata operating.dat all"
DEVICE_NODE = re.compile(r"^(n\.)?(xcmp\.|xdet\.|(inp|inn|strobe|decision)$)")


def read_operating_point(path):
    """Node voltages {name: volts} at the first point of a wrdata file, branch currents left out."""
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    rows = [row for row in path.read_text().split("\n") if row.strip()]
    if len(rows) < 2:
        raise SpiceError(f"{path.name} holds no operating point")
    names, values = rows[0].split(), rows[1].split()
    if len(names) != len(values) or len(names) < 2:
        raise SpiceError(f"{path.name} has {len(names)} names for {len(values)} values")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise SpiceError(f"{path.name} holds a value that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise SpiceError(f"{path.name} holds a value that is not finite")
    # the first column is the plot's scale
    return {name.lower(): value for name, value in zip(names[1:], numbers[1:]) if "branch" not in name}


def nominal_nodes(folder, header, netlist, common, code):
    """Node voltages of the detector and a comparator with no mismatch at a code.

    Every operating point of the search starts from these as nodesets, the devices' own internal
    nodes too. From no start at all, Newton on the kit's models runs to NaN and ngspice falls back
    on gmin stepping, about 300 iterations where a start near the answer takes five; the internal
    nodes otherwise start where the previous transient left them. A code's nodesets at another code
    send every operating point back to gmin stepping.
    """
    text = deck(f"strongarm operating point, code {code}", header, netlist, Slot(code), common, OPERATING_POINT)
    run_spice(folder, "operating", text)
    nodes = read_operating_point(folder / "operating.dat")
    (folder / "operating.dat").unlink()
    return {name: value for name, value in nodes.items() if DEVICE_NODE.match(name)}


def read_wave(path):
    """Time, decision and latch swing (latch_n - latch_p) of one step of the nominal search."""
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} is not a decision and latch waveform")
    return data[:, 0], data[:, 1], data[:, 2]


def read_time(waves, vdd):
    """Time from which the latch alone tells the decision: when the slowest nominal step's latch
    first swings half the supply. A latch whose sign there is not the step's decision is an error."""
    latest = 0.0
    for path in waves:
        time, decision, swing = read_wave(path)
        held = np.nonzero(np.abs(swing) >= vdd / 2)[0]
        if held.size == 0:
            raise SpiceError(f"{path.name}: the latch never swings half the supply")
        if (swing[held[0]] > 0) != (decision[-1] > vdd / 2):
            raise SpiceError(f"{path.name}: the latch and the decision disagree")
        latest = max(latest, float(time[held[0]]))
    return latest


class Corner:
    """What every search at a corner shares: the kit, the supply, the common mode and the nodesets."""

    def __init__(self, corner, folder, header, netlist, vdd):
        self.corner, self.folder, self.header, self.netlist, self.vdd = corner, folder, header, netlist, vdd
        self.common = common_mode(header, vdd)
        self.nodesets = {code: nominal_nodes(folder / f"operating_{code}", header, netlist, self.common, code)
                         for code in CODES}
        self.stop = None

    def run(self, name, slot, lines, expected):
        text = deck(f"strongarm_mc {self.corner}, {name}", self.header, self.netlist, slot, self.common,
                    "\n".join(lines), self.nodesets[slot.code])
        where = self.folder / name
        run_spice(where, "search", text)
        return read_steps((where / "search.log").read_text(errors="replace"), slot.code, expected)

    def nominal(self):
        """Trip points {code: Trip} with no mismatch by bisection on the decision, and the time at
        which the draws read the latch."""
        found, waves = {}, []
        reading = DECISION.format(half=f"{self.vdd / 2:.6f}")
        for code in CODES:
            name = f"nominal_ost{code}"
            steps = self.run(name, Slot(code), bisection(code, 0.0, NOMINAL_WINDOW, NOMINAL_ITERATIONS, self.common,
                                                         NOMINAL_STOP, reading, waves=True), NOMINAL_ITERATIONS)
            found[code] = bracket(steps)
            if found[code] is None:
                raise SpiceError(f"the nominal trip point at code {code} lies outside ±{1e3 * NOMINAL_WINDOW:.0f} mV")
            waves += [self.folder / name / f"wave_{code}_{index}" for index in range(NOMINAL_ITERATIONS)]
        self.stop = math.ceil((read_time(waves, self.vdd) + READ_MARGIN) / STEP) * STEP
        return found

    def search(self, name, slot, centre, window, iterations):
        """Trip at the slot's code by bisection on the latch's sign about centre, None when it lies
        outside the window."""
        steps = self.run(name, slot, bisection(slot.code, centre, window, iterations, self.common, self.stop, LATCH),
                         iterations)
        return bracket(steps)

    def draw(self, seed, nominal):
        """Trip points {code: Trip} of one draw."""
        found = {}
        for code in CODES:
            if code == MIDDLE:
                centre = nominal[MIDDLE].level
                found[code] = self.search(f"seed{seed}_ost{code}", Slot(code, seed), centre, MIDDLE_WINDOW,
                                          MIDDLE_ITERATIONS)
            else:
                centre = found[MIDDLE].level + nominal[code].level - nominal[MIDDLE].level
                slot = Slot(code, seed)
                found[code] = bracket(self.run(f"seed{seed}_ost{code}", slot, step_out(code, centre, END_STEP,
                                                                                      self.common, self.stop, LATCH), 2))
            if found[code] is None:
                found[code] = self.search(f"seed{seed}_ost{code}_wide", Slot(code, seed), centre, WIDE_WINDOW,
                                          WIDE_ITERATIONS)
            if found[code] is None:
                raise SpiceError(f"seed {seed}: the trip point at code {code} lies more than "
                                 f"{1e3 * WIDE_WINDOW:.0f} mV from {1e3 * centre:.1f} mV")
        return found

    def shifted(self, path, nominal):
        """Trip point at code 32 with one device moved by its own sigma."""
        found = self.search(f"shift_{path}", Slot(MIDDLE, device=path), nominal[MIDDLE].level, SENSITIVITY_WINDOW,
                            SENSITIVITY_ITERATIONS)
        if found is None:
            raise SpiceError(f"{path}: one sigma moves the trip point more than {1e3 * SENSITIVITY_WINDOW:.0f} mV")
        return found


def device_paths(netlist):
    """(path, own sigma) of every transistor of the detector and the comparator."""
    found = []

    def record(seed, path, spread):
        found.append((path, spread))
        return 0.0

    apply("\n".join(["devices", netlist, "xdet txp txn low low inp inn vdd 0 duty_det",
                     "xcmp inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd 0 strongarm", ".end", ""]),
          None, draw=record)
    return found


# figures

def summary(trips):
    """Figures of the trip points {seed: {code: volts}} at the comparator's input.

    A draw is nulled when the trim's two ends put its trip point on either side of zero, the tied
    inputs of the offset null; a reversed trim counts as not nulled.
    """
    if len(trips) < 2:
        raise SpiceError("a spread needs two draws or more")
    for seed, trip in trips.items():
        if sorted(trip) != sorted(CODES):
            raise SpiceError(f"seed {seed} has trip points at codes {sorted(trip)}, not {sorted(CODES)}")
        if not all(math.isfinite(value) for value in trip.values()):
            raise SpiceError(f"seed {seed} has a trip point that is not a number")
    middle = np.array([trip[MIDDLE] for trip in trips.values()])
    low = np.array([trip[LOW_END] - trip[MIDDLE] for trip in trips.values()])
    high = np.array([trip[HIGH_END] - trip[MIDDLE] for trip in trips.values()])
    margin = np.array([min(-trip[LOW_END], trip[HIGH_END]) for trip in trips.values()])
    return {
        "unnulled_draws": int(np.sum(margin <= 0)),
        "trip_sigma_mv": 1e3 * float(np.std(middle, ddof=1)),
        "trip_mean_mv": 1e3 * float(np.mean(middle)),
        "reach_low_worst_mv": 1e3 * float(np.max(low)),
        "reach_high_worst_mv": 1e3 * float(np.min(high)),
        "null_margin_worst_mv": 1e3 * float(np.min(margin)),
        "draws": len(trips),
    }


# command

def parse(argv):
    parser = Parser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", help="comma-separated mismatch seeds, each a draw of 12 mV sigma a device "
                                        "(default 1 to 64)")
    parser.add_argument("--sensitivity", action="store_true",
                        help="the trip point's shift for one sigma of each device alone, in place of the draws")
    args = parser.parse_args(argv)
    transmitter.check_locked_corner(args)
    if args.sensitivity and args.seeds is not None:
        raise OptionError("--sensitivity moves one device at a time and takes no seeds")
    args.seeds = SEEDS if args.seeds is None else parse_seeds(args.seeds)
    if not args.sensitivity and len(args.seeds) < 2:
        raise OptionError("--seeds needs two seeds or more for a spread")
    return args


def main(argv=None):
    args = parse(argv)
    bench = "strongarm_sensitivity" if args.sensitivity else "strongarm_mc"
    folder = pathlib.Path(args.folder or ROOT / "build" / bench / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, LEAVES_USED)
    before = cpu_seconds()

    corner = Corner(args.corner, folder, header, netlist, args.vdd)
    nominal = corner.nominal()
    for code in CODES:
        print(f"trip_nominal_ost{code}_mv = {1e3 * nominal[code].input:.2f}")
    print(f"latch_read_ps = {1e12 * corner.stop:.0f}")

    if args.sensitivity:
        paths = device_paths(netlist)
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            shifts = list(pool.map(lambda item: corner.shifted(item[0], nominal), paths))
        total = 0.0
        for (path, spread), trip in zip(paths, shifts):
            shift = trip.input - nominal[MIDDLE].input
            total += shift ** 2
            print(f"shift_{path}_mv = {1e3 * shift:.2f}")
        print(f"shift_rss_mv = {1e3 * math.sqrt(total):.2f}")
        print(f"devices = {len(paths)}")
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            draws = dict(zip(args.seeds, pool.map(lambda seed: corner.draw(seed, nominal), args.seeds)))
        trips = {seed: {code: found[code].input for code in CODES} for seed, found in draws.items()}
        for seed, trip in trips.items():
            for code in CODES:
                print(f"trip_seed_{seed}_ost{code}_mv = {1e3 * trip[code]:.2f}")
        for name, value in summary(trips).items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")

    print_cpu(before)
    return 0


if __name__ == "__main__":
    transmitter.run_bench(main, "strongarm_mc")
