"""Setup, hold and clock to output of ser8to2's capture flops, from the sweeps of its capture testbench,
and the budget of d[7:0] against them that the SDC and the lane read."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

from .measure import crossings

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUDGET = ROOT / "flow" / "capture.tcl"
NAMES = ("capture_setup_ps", "capture_hold_ps")
SETTING = re.compile(r"set\s+(\S+)\s+(\S+)")
NUMBER = re.compile(r"-?\d+(\.\d+)?")

FLOPS = 8
SWEEPS = ("setup", "hold")
# a trial passes when the flop takes the right value with its clock to output at most 10% over that of
# a relaxed input, one with its change at least RELAXED from the edge
PUSH_OUT = 0.10
RELAXED = 50e-12
# the output is read this long before the next edge, since ck2b falls about 9 ps ahead of ck2 and
# opens the slave early
READ_BEFORE = 100e-12
# an output crossing is counted from this long before the edge
EARLY = 50e-12


class CaptureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Budget:
    setup_ps: float
    hold_ps: float


def read_budget(path=BUDGET):
    """capture_setup_ps and capture_hold_ps from a file of comment lines and `set NAME NUMBER` lines."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CaptureError(f"no budget of d[7:0]: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SETTING.fullmatch(line)
        if not match or match[1] not in NAMES or match[1] in values or not NUMBER.fullmatch(match[2]):
            raise CaptureError(f"{path.name} line {number} is not one `set NAME NUMBER` of {', '.join(NAMES)}: {line}")
        values[match[1]] = float(match[2])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise CaptureError(f"{path.name} sets no {' or '.join(missing)}")
    return Budget(values["capture_setup_ps"], values["capture_hold_ps"])


@dataclasses.dataclass(frozen=True)
class Trial:
    """One flop at one ck2 edge against the data change nearest that edge.

    margin is how far the change lies on the safe side of the edge: before it in a setup sweep, after it
    in a hold sweep. delay is the clock to output when the output crossed half supply exactly once.
    """

    flop: int
    edge: float
    margin: float
    expected: bool
    captured: bool
    delay: float

    @property
    def toggled(self):
        return not math.isnan(self.delay)


def sweep_trials(time, clock, data, outputs, vdd, sweep):
    """Every trial of a sweep. In a setup sweep the flop must take the value after the change, in a hold
    sweep the value before it. The first edge has no known state before it and is not a trial."""
    if sweep not in SWEEPS:
        raise CaptureError(f"a sweep is setup or hold, not {sweep!r}")
    if len(data) != len(outputs) or not data:
        raise CaptureError("every flop needs its d and its output")
    half = vdd / 2
    edges = crossings(time, clock, half, "rise")
    if edges.size < 3:
        raise CaptureError("ck2 rises fewer than three times")
    trials = []
    for flop, (wave, output) in enumerate(zip(data, outputs)):
        rises, falls = crossings(time, wave, half, "rise"), crossings(time, wave, half, "fall")
        changes = np.concatenate([rises, falls])
        after = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
        moves = crossings(time, output, half)
        for previous, edge, following in zip(edges[:-2], edges[1:-1], edges[2:]):
            near = (changes > (previous + edge) / 2) & (changes <= (edge + following) / 2)
            if not near.any():
                continue
            if near.sum() > 1:
                raise CaptureError(f"d{flop} changes {near.sum()} times about the ck2 edge at {edge * 1e12:.1f} ps")
            change, rising = changes[near][0], bool(after[near][0])
            expected = rising if sweep == "setup" else not rising
            read = following - READ_BEFORE
            captured = bool(np.interp(read, time, output) > half)
            moved = moves[(moves > edge - EARLY) & (moves <= read)]
            delay = moved[0] - edge if moved.size == 1 else math.nan
            margin = edge - change if sweep == "setup" else change - edge
            trials.append(Trial(flop, float(edge), float(margin), expected, captured, float(delay)))
    if not trials:
        raise CaptureError(f"the {sweep} sweep holds no trial")
    return trials


def relaxed_delays(trials):
    """Clock to output of each flop and output sense with a relaxed input, the mean of its relaxed trials."""
    delays = {}
    for trial in trials:
        if trial.margin < RELAXED:
            continue
        if trial.captured != trial.expected or not trial.toggled:
            raise CaptureError(f"flop {trial.flop} fails with a relaxed input, {trial.margin * 1e12:.1f} ps from "
                               f"the edge at {trial.edge * 1e12:.1f} ps")
        delays.setdefault((trial.flop, trial.expected), []).append(trial.delay)
    for flop in sorted({trial.flop for trial in trials}):
        for sense in (False, True):
            if (flop, sense) not in delays:
                direction = "rising" if sense else "falling"
                raise CaptureError(f"flop {flop} has no relaxed trial with its output {direction}")
    return {key: float(np.mean(values)) for key, values in delays.items()}


def passed(trial, relaxed):
    return (trial.captured == trial.expected and trial.toggled
            and trial.delay <= (1 + PUSH_OUT) * relaxed[(trial.flop, trial.expected)])


def boundary(trials, relaxed):
    """The least margin at which this trial and every trial with more margin, on any flop, passed.

    One flop meets the edge every 4 ps of a sweep, the eight together every 0.5 ps, so the window is
    read to 0.5 ps as far as the flops are alike, and to 4 ps of the worst flop at most.
    """
    failed = [trial.margin for trial in trials if not passed(trial, relaxed)]
    if not failed:
        raise CaptureError("no trial failed, so the sweep did not reach the flop's window")
    worst = max(failed)
    safe = [trial.margin for trial in trials if trial.margin > worst]
    if not safe:
        raise CaptureError("the trial with the most margin failed")
    return min(safe)


@dataclasses.dataclass(frozen=True)
class Result:
    setup: float
    hold: float
    delay_min: float
    delay_max: float
    trials: int


def measure(sweeps, vdd):
    """Setup and hold (s) from the waveforms of each sweep, {sweep: (time, clock, data, outputs)}."""
    found, delays, count = {}, [], 0
    for sweep in SWEEPS:
        if sweep not in sweeps:
            raise CaptureError(f"no {sweep} sweep")
        trials = sweep_trials(*sweeps[sweep], vdd, sweep)
        relaxed = relaxed_delays(trials)
        found[sweep] = boundary(trials, relaxed)
        delays += relaxed.values()
        count += len(trials)
    return Result(found["setup"], found["hold"], min(delays), max(delays), count)


def read_sweep(path):
    """(time, clock, data, outputs, vdd) of a sweep's wrdata table."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CaptureError(f"ngspice wrote no {path.name}")
    names = ["time", "v(vdd)", "v(ck2)", *(f"v(d{k})" for k in range(FLOPS)),
             *(f"v(xser.word{k})" for k in range(FLOPS))]
    with path.open() as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CaptureError(f"{path.name} holds a line that is not numbers: {error}") from None
    if header != names or table.shape[1] != len(names) or table.shape[0] < 10:
        raise CaptureError(f"{path.name} is not the table of time, vdd, ck2, d[7:0] and the flop outputs")
    if not np.all(np.isfinite(table)):
        raise CaptureError(f"{path.name} holds a value that is not finite")
    column = dict(zip(names, table.T))
    vdd = float(np.median(column["v(vdd)"]))
    return (column["time"], column["v(ck2)"], [column[f"v(d{k})"] for k in range(FLOPS)],
            [column[f"v(xser.word{k})"] for k in range(FLOPS)], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder of benches/blocks/ser8to2_capture.sp")
    parser.add_argument("--budget", default=str(BUDGET), help="the budget file that the SDC reads")
    options = parser.parse_args(argv)
    try:
        sweeps, supplies = {}, set()
        for sweep in SWEEPS:
            *waves, vdd = read_sweep(pathlib.Path(options.folder) / f"capture_{sweep}.dat")
            sweeps[sweep] = tuple(waves)
            supplies.add(round(vdd, 4))
        if len(supplies) != 1:
            raise CaptureError("the two sweeps ran at different supplies")
        result = measure(sweeps, supplies.pop())
        budget = read_budget(options.budget)
    except (CaptureError, ValueError) as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    print(f"capture_setup_ps = {result.setup * 1e12:.2f}")
    print(f"capture_hold_ps = {result.hold * 1e12:.2f}")
    print(f"clock_to_output_min_ps = {result.delay_min * 1e12:.2f}")
    print(f"clock_to_output_max_ps = {result.delay_max * 1e12:.2f}")
    print(f"capture_trials = {result.trials}")
    print(f"budget_setup_ps = {budget.setup_ps:g}")
    print(f"budget_hold_ps = {budget.hold_ps:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
