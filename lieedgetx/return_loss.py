"""Bench rl: differential return loss at the pad from 100 MHz to 8 GHz, driver biased and far end
attached, at the extreme codes of the taps.

ngspice has no periodic small-signal analysis, so the .ac is taken about the operating point of
each static data state of the three taps (eight states). The far end sets the operating point
through a bench bias tee (1 H) and is isolated from the pad in the .ac, so the figure is the
transmitter port's own. A floating 1 A test current from txn into txp gives
Zdiff = v(txp) - v(txn), and Sdd11 = (Zdiff - 100) / (Zdiff + 100). With the common mode left open
this differs from the mixed-mode Sdd11 of the two single-ended ports only through the imbalance of
the two sides, by about 0.02 dB for 40 fF of difference at 8 GHz.
"""

import concurrent.futures
import itertools
import os
import pathlib

import numpy as np

from . import deemphasis, transmitter
from .lane import parse_codes
from .spice import ROOT, SpiceError, check_corner, check_transistors, cpu_seconds, kit_files, run_spice
from .transmitter import Parser

BAND = (100e6, 8e9)
POINTS = 80
REFERENCE = 100.0
STATES = list(itertools.product((0, 1), repeat=3))
OPTIONS = deemphasis.OPTIONS
JOBS = 2
# codes 0, each tap at its largest code, and both taps as high as 3 pre + 2 post <= 140 allows with pre at 15
EXTREME_CODES = ((0, 0), (15, 0), (0, 63), (15, 47))


class MeasureError(ValueError):
    pass


# measurement

def sdd11(zdiff, reference=REFERENCE):
    zdiff = np.asarray(zdiff, dtype=complex)
    if zdiff.size == 0 or not np.all(np.isfinite(zdiff)):
        raise MeasureError("the differential impedance is empty or not finite")
    if np.any(zdiff.real < 0):
        raise MeasureError("the differential impedance has a negative real part, which a passive port cannot")
    return (zdiff - reference) / (zdiff + reference)


def return_loss_db(zdiff, reference=REFERENCE):
    """-20 log10 |Sdd11|; infinite where the port is matched exactly."""
    magnitude = np.abs(sdd11(zdiff, reference))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(magnitude)


def checked_band(freq, band=BAND):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies are not a rising sweep")
    if freq[0] > band[0] * (1 + 1e-6) or freq[-1] < band[1] * (1 - 1e-6):
        raise MeasureError(f"the sweep covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {band[0]:.4g} to {band[1]:.4g} Hz")
    return freq


def lowest(traces, band=BAND):
    """(return loss in dB, label, frequency) of the lowest point over the band of every trace.

    traces maps a label to (frequencies, Zdiff).
    """
    if not traces:
        raise MeasureError("no return loss trace")
    worst = None
    for label, (freq, zdiff) in traces.items():
        freq = checked_band(freq, band)
        zdiff = np.asarray(zdiff, dtype=complex)
        if zdiff.shape != freq.shape:
            raise MeasureError(f"{label}: {zdiff.size} impedances for {freq.size} frequencies")
        inside = (freq >= band[0] * (1 - 1e-6)) & (freq <= band[1] * (1 + 1e-6))
        loss = return_loss_db(zdiff[inside])
        index = int(np.argmin(loss))
        if worst is None or loss[index] < worst[0]:
            worst = (float(loss[index]), label, float(freq[inside][index]))
    return worst


def read_ac(path, points=POINTS):
    """(frequencies, Zdiff) from a wrdata file of frequency, real and imaginary part."""
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise SpiceError(f"{path.name} holds a line that is not numbers") from None
    if data.shape != (points, 3):
        raise SpiceError(f"{path.name} holds {data.shape} values, not {points} rows of three")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# bench

def ac_deck(title, library, pre, post, data):
    stop = BAND[1]
    return "\n".join([
        title, f".include {library}", *deemphasis.sources(pre, post, data),
        "itest txn txp dc 0 ac 1",
        f".options {OPTIONS}",
        ".control",
        f"ac lin {POINTS} {BAND[0]:g} {stop:g}",
        "let zdiff = v(txp) - v(txn)",
        "set wr_singlescale",
        "wrdata zdiff.dat real(zdiff) imag(zdiff)",
        ".endc",
        ".end",
        "",
    ])


def state_name(state):
    return "".join(f"{tap}{value}" for tap, value in zip(("pre", "main", "post"), state))


def traces(folder, library, pre, post, jobs=JOBS):
    """{state name: (frequencies, Zdiff)} at the codes, one run a static data state."""
    def one(state):
        name = state_name(state)
        where = folder / f"pre{pre}_post{post}" / name
        data = dict(zip(("pre", "main", "post"), state))
        run_spice(where, "ac", ac_deck(f"return loss, pre {pre}, post {post}, {name}", library, pre, post, data))
        return name, read_ac(where / "zdiff.dat")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, STATES))


def capacitance_ff(freq, zdiff):
    """Single-ended shunt capacitance that the differential admittance shows at the top of the band."""
    admittance = 1 / zdiff[-1]
    return 1e15 * 2 * admittance.imag / (2 * np.pi * freq[-1])


LEAVES_USED = deemphasis.LEAVES_USED


def parse(argv):
    parser = Parser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", help="one pre,post in place of the extreme codes")
    args = parser.parse_args(argv)
    transmitter.check_locked_corner(args)
    args.codes = EXTREME_CODES if args.codes is None else (parse_codes(args.codes),)
    return args


def main(argv=None):
    args = parse(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "rl" / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, LEAVES_USED)
    before = cpu_seconds()

    folder.mkdir(parents=True, exist_ok=True)
    library = (folder / "library.sp").resolve()
    library.write_text(deemphasis.library(header, netlist, tee=True))
    results = {f"pre{pre}_post{post}": traces(folder, library, pre, post) for pre, post in args.codes}

    worst = {}
    for name, runs in results.items():
        worst[name] = lowest(runs)
        print(f"return_loss_{name}_db = {worst[name][0]:.2f}")
    name = min(worst, key=lambda key: worst[key][0])
    loss, _, frequency = worst[name]
    print(f"return_loss_db = {loss:.2f}")
    print(f"worst_frequency_ghz = {frequency / 1e9:.2f}")
    capacitance = max(capacitance_ff(*run) for runs in results.values() for run in runs.values())
    print(f"pad_capacitance_ff = {capacitance:.1f}")
    print(f"cpu_s = {cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    transmitter.run_bench(main, "rl")
