"""Unit testbenches of the blocks over corners, their figures against each block's budget, as an rst table.

Every deck under benches/blocks takes its corner from header.spice, which scripts/spicerun copies from
build/kit/CORNER.spice into the run's folder.
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from typing import Callable, NamedTuple, Optional, Union

from .spice import run_child

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ("bias", "cml_mux", "dcc", "duty_det", "ffe_driver", "ser8to2", "ser8to2_capture", "strongarm", "tspc_div2")
# decks whose figures a Python measurement reads from the waveforms that they write, its output in measure.log
MEASURED = {"ser8to2_capture": "lieedgetx.capture"}
LOCKED = ("tt", "ss", "ff")
CROSSED = ("ss_cold", "ff_hot_low", "ss_passives", "ff_passives")

# print names a vector with its plot (const.sum_min_ma) when one command prints vectors of two plots
PRINTED = re.compile(r"^\s*(?:[A-Za-z]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


class BlockError(RuntimeError):
    pass


def printed(text):
    """Every "name = value" line of a log, in order; a value that is not a finite number is kept as None."""
    values = {}
    for name, token in PRINTED.findall(text):
        try:
            value = float(token)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        values.setdefault(name, []).append(value)
    return values


def read(values, name):
    """Every value printed under name; a missing or garbled one is an error."""
    if name not in values:
        raise BlockError(f"the log prints no {name}")
    if any(value is None for value in values[name]):
        raise BlockError(f"the log prints {name} without a number")
    return values[name]


def first(name):
    return lambda values: read(values, name)[0]


def lowest(*names):
    return lambda values: min(value for name in names for value in read(values, name))


def highest(*names):
    return lambda values: max(value for name in names for value in read(values, name))


def scaled(reader, factor):
    return lambda values: reader(values) * factor


def largest_step(names):
    """Largest change between neighbouring codes, names in code order."""
    return lambda values: max(abs(read(values, after)[0] - read(values, before)[0])
                              for before, after in zip(names, names[1:]))


def largest_steps(groups):
    """Largest change between neighbouring codes over several runs of codes, each in code order."""
    return lambda values: max(largest_step(names)(values) for names in groups)


def offset(name, reference):
    """name less reference, each its first printed value."""
    return lambda values: read(values, name)[0] - read(values, reference)[0]


def period_error(nominals):
    """Largest distance of a printed period from its nominal, over every name given."""
    return lambda values: max(abs(value - nominal) for name, nominal in nominals.items()
                              for value in read(values, name))


def average(*names):
    return lambda values: sum(read(values, name)[0] for name in names) / len(names)


Limit = Union[None, float, str]


class Figure(NamedTuple):
    block: str
    label: str
    deck: str
    value: Callable
    low: Limit = None
    high: Limit = None
    digits: int = 1
    budget: str = ""


def bound(limit, values):
    """A limit is a number, or the name of a figure printed in the same log (the supply, say)."""
    if limit is None or isinstance(limit, (int, float)):
        return limit
    return read(values, limit)[0]


def judge(figure, values):
    """(value, met), with met None where the figure has no budget."""
    value = figure.value(values)
    low, high = bound(figure.low, values), bound(figure.high, values)
    if low is None and high is None:
        return value, None
    return value, (low is None or value >= low) and (high is None or value <= high)


# the steps about the mid code and at the carries of the trim's top bit on each side
DCC_STEPS = [[f"mismatch_65_trim_{code}_ps" for code in codes] for codes in ((31, 32), (62, 63, 64, 65, 66), (95, 96))]
STRONGARM_STEP = [f"trip_code_{code}_mv" for code in (31, 32, 33)]
TSPC_PERIODS = {f"period_ck{ratio}_{chain}_ps": 1000.0 / ratio for ratio in (4, 2) for chain in "abcd"}
DCC_PERIODS = {f"chain_{chain}_ck{ratio}_period_ps": 1000.0 / ratio for ratio in (4, 2) for chain in "ab"}
ROUT = [f"rout_post_{code}_{side}_ohm" for code in (0, 63) for side in "pn"]
MUX_TAILS = {kind: [f"{mux}_tail_{kind}_v" for mux in ("main", "pre", "post")]
             for kind in ("vds", "vdsat", "margin", "dip")}

FIGURES = (
    Figure("dcc", "range below trim 64 (ps)", "dcc", offset("mismatch_65_trim_0_ps", "mismatch_65_trim_64_ps"),
           high=-16, budget="at most -16"),
    Figure("dcc", "range above trim 64 (ps)", "dcc", offset("mismatch_65_trim_127_ps", "mismatch_65_trim_64_ps"),
           low=16, budget="at least 16"),
    Figure("dcc", "largest step, trims 31 to 32, 62 to 66 and 95 to 96 (ps)", "dcc", largest_steps(DCC_STEPS),
           high=0.5, digits=2, budget="at most 0.5"),
    Figure("dcc", "own mismatch at trim 64 (ps)", "dcc",
           average("mismatch_65_trim_64_ps", "mismatch_60_trim_64_ps"), digits=2),
    Figure("dcc", "ckin to ck8 (ps)", "dcc", first("ckin_to_ck8_delay_ps")),
    Figure("dcc", "dividers' largest period error (ps)", "dcc", period_error(DCC_PERIODS), high=5, digits=2,
           budget="at most 5"),
    Figure("dcc", "supply current (uA)", "dcc", first("current_vdd_dcc_ua"), digits=0),
    Figure("tspc_div2", "clock to output, shortest (ps)", "tspc_div2",
           lowest(*(f"delay_{out}_{edge}_ps" for out in ("ck4_a", "ck4b_a", "ck2_a", "ck2b_a")
                    for edge in ("rise", "fall")))),
    Figure("tspc_div2", "clock to output, longest (ps)", "tspc_div2",
           highest(*(f"delay_{out}_{edge}_ps" for out in ("ck4_a", "ck4b_a", "ck2_a", "ck2b_a")
                     for edge in ("rise", "fall")))),
    Figure("tspc_div2", "largest period error, four start states (ps)", "tspc_div2", period_error(TSPC_PERIODS),
           high=5, digits=2, budget="at most 5"),
    Figure("tspc_div2", "first divider current (uA)", "tspc_div2", first("current_first_divider_ua"), digits=0),
    Figure("ser8to2", "select margin, smallest (ps)", "ser8to2", lowest("select_margin_ps"), low=15,
           budget="at least 15"),
    Figure("ser8to2", "ck8 to stream, earliest (ps)", "ser8to2", lowest("stream_delay_min_ps")),
    Figure("ser8to2", "ck8 to stream, latest (ps)", "ser8to2", highest("stream_delay_max_ps")),
    Figure("ser8to2", "supply current, largest (uA)", "ser8to2", highest("supply_ua"), digits=0),
    Figure("ser8to2", "capture setup (ps)", "ser8to2_capture", first("capture_setup_ps"), high="budget_setup_ps",
           digits=2, budget="at most capture_setup_ps"),
    Figure("ser8to2", "capture hold (ps)", "ser8to2_capture", first("capture_hold_ps"), high="budget_hold_ps",
           digits=2, budget="at most capture_hold_ps"),
    Figure("ser8to2", "capture clock to output, shortest (ps)", "ser8to2_capture", first("clock_to_output_min_ps"),
           digits=2),
    Figure("ser8to2", "capture clock to output, longest (ps)", "ser8to2_capture", first("clock_to_output_max_ps"),
           digits=2),
    Figure("cml_clkbuf", "swing (V)", "cml_mux", first("clock_swing"), low=0.3, digits=3, budget="at least 0.3"),
    Figure("cml_clkbuf", "ck8 to select, rising (ps)", "cml_mux", scaled(first("clock_delay_rise"), 1e12)),
    Figure("cml_clkbuf", "current (mA)", "cml_mux", scaled(first("i_clock"), -1e3), digits=2),
    Figure("cml_clkbuf", "tail VDS (V)", "cml_mux", first("clock_tail_vds_v"), digits=3),
    Figure("cml_clkbuf", "tail VDSAT (V)", "cml_mux", first("clock_tail_vdsat_v"), digits=3),
    Figure("cml_clkbuf", "tail VDS over VDSAT, least at the half-period centres (V)", "cml_mux",
           first("clock_tail_margin_v"), low=0, digits=3, budget="at least 0"),
    Figure("cml_clkbuf", "tail VDS over VDSAT, least at any instant (V)", "cml_mux", first("clock_tail_dip_v"),
           digits=3),
    Figure("cml_mux", "main swing (V)", "cml_mux", first("main_swing"), low=0.3, digits=3, budget="at least 0.3"),
    Figure("cml_mux", "pre swing (V)", "cml_mux", first("pre_swing"), low=0.3, digits=3, budget="at least 0.3"),
    Figure("cml_mux", "post swing (V)", "cml_mux", first("post_swing"), low=0.3, digits=3, budget="at least 0.3"),
    Figure("cml_mux", "main common mode (V)", "cml_mux", first("main_cm"), digits=3),
    Figure("cml_mux", "bit errors, three muxes", "cml_mux", first("bit_errors"), high=0, digits=0, budget="0"),
    Figure("cml_mux", "main mux current (mA)", "cml_mux", scaled(first("i_main"), -1e3), digits=2),
    Figure("cml_mux", "tail VDS, lowest of three (V)", "cml_mux", lowest(*MUX_TAILS["vds"]), digits=3),
    Figure("cml_mux", "tail VDSAT, highest of three (V)", "cml_mux", highest(*MUX_TAILS["vdsat"]), digits=3),
    Figure("cml_mux", "tail VDS over VDSAT, least of three at the half-period centres (V)", "cml_mux",
           lowest(*MUX_TAILS["margin"]), low=0, digits=3, budget="at least 0"),
    Figure("cml_mux", "tail VDS over VDSAT, least of three at any instant (V)", "cml_mux",
           lowest(*MUX_TAILS["dip"]), digits=3),
    Figure("ffe_driver", "tail sum, lowest (mA)", "ffe_driver", lowest("sum_min_ma"), low=7.6, digits=3,
           budget="7.6 to 8.4"),
    Figure("ffe_driver", "tail sum, highest (mA)", "ffe_driver", highest("sum_max_ma"), high=8.4, digits=3,
           budget="7.6 to 8.4"),
    Figure("ffe_driver", "ibias pin (V)", "ffe_driver", highest("ibias_v"), high="supply_v", digits=3,
           budget="below vdd"),
    Figure("ffe_driver", "output resistance, lowest (ohm)", "ffe_driver", lowest(*ROUT), low=45, digits=2,
           budget="45 to 55"),
    Figure("ffe_driver", "output resistance, highest (ohm)", "ffe_driver", highest(*ROUT), high=55, digits=2,
           budget="45 to 55"),
    Figure("ffe_driver", "stack resistance, lowest (ohm)", "ffe_driver",
           lowest("stack_post_0_ohm", "stack_post_63_ohm"), low=1000, digits=0, budget="at least 1000"),
    Figure("ffe_driver", "main pair VDS over VDSAT, lowest (V)", "ffe_driver", lowest("pair_margin_min_v"), low=0,
           digits=3, budget="at least 0"),
    Figure("ffe_driver", "tail VDS, lowest (V)", "ffe_driver", lowest("tail_vds_min_v"), digits=3),
    Figure("ffe_driver", "mux high and low at the driver, high (V)", "ffe_driver", first("main_high_v"), digits=3),
    Figure("ffe_driver", "mux high and low at the driver, low (V)", "ffe_driver", first("main_low_v"), digits=3),
    Figure("ffe_driver", "de-emphasis at post 63 (dB)", "ffe_driver", first("deemph_db"), low=9, digits=2,
           budget="at least 9"),
    Figure("ffe_driver", "conducting side capacitance at 8 GHz (fF)", "ffe_driver",
           highest("c_driver_post_0_n_ff", "c_driver_post_63_n_ff"), high=120, digits=0, budget="at most 120"),
    Figure("bias", "tail sum, lowest (mA)", "bias", first("sum_min_ma"), low=7.6, digits=3, budget="7.6 to 8.4"),
    Figure("bias", "tail sum, highest (mA)", "bias", first("sum_max_ma"), high=8.4, digits=3, budget="7.6 to 8.4"),
    Figure("bias", "ibias pin (V)", "bias", first("ibias_v"), high="supply_v", digits=3, budget="below vdd"),
    Figure("bias", "driver current when disabled (uA)", "bias", first("disabled_driver_ua"), digits=2),
    Figure("bias", "tail sum moved by 12 mV on one device, largest (%)", "bias", first("device_shift_pct_max"),
           high=3, digits=2, budget="at most 3"),
    Figure("duty_det", "ripple, differential (uVpp)", "duty_det", first("ripple_diff_uv"), high=200,
           budget="at most 200"),
    Figure("duty_det", "slow pole (ns)", "duty_det", first("tau_slow_ns"), low=2, digits=2, budget="at least 2"),
    Figure("duty_det", "fast pole (ns)", "duty_det", first("tau_fast_ns"), low=2, digits=2, budget="at least 2"),
    Figure("duty_det", "pad load at 8 GHz (fF)", "duty_det", first("pad_load_ff"), high=2, digits=3,
           budget="at most 2"),
    Figure("duty_det", "gain (mV a ps of UI mismatch)", "duty_det", first("gain_mv_per_ps_mismatch"), digits=3),
    Figure("strongarm", "trip point at code 0 (mV)", "strongarm", first("trip_code_0_mv"), high=-80,
           budget="at most -80"),
    Figure("strongarm", "trip point at code 63 (mV)", "strongarm", first("trip_code_63_mv"), low=80,
           budget="at least 80"),
    Figure("strongarm", "largest step about code 32 (mV)", "strongarm", largest_step(STRONGARM_STEP), high=3,
           digits=2, budget="at most 3"),
    Figure("strongarm", "trip point at code 32 (mV)", "strongarm", first("trip_code_32_mv"), digits=2),
    Figure("strongarm", "decision time for 0.4 mV (ps)", "strongarm", first("delay_ps"), high=2000, digits=0,
           budget="at most 2000"),
)


def run_logs(folder, corner, deck):
    place = folder / corner / deck
    return [place / "run.log"] + ([place / "measure.log"] if deck in MEASURED else [])


def cell(figure, corner, folder, failed):
    """(text, miss) of one figure at one corner; a failed run or an unreadable figure is a miss."""
    if (corner, figure.deck) in failed:
        return "run failed", True
    logs = run_logs(folder, corner, figure.deck)
    if not all(log.exists() for log in logs):
        return "no log", True
    try:
        value, met = judge(figure, printed("".join(log.read_text(errors="replace") for log in logs)))
    except BlockError as error:
        return f"unread: {error}", True
    text = f"{value:.{figure.digits}f}"
    if met is False:
        return f"{text} (miss)", True
    return text, False


def table(corners, decks, folder, failed=frozenset()):
    """The rst table and its count of misses."""
    rows = [figure for figure in FIGURES if figure.deck in decks]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Block", "Figure", "Budget", *corners]
    lines.append("   * - " + header[0])
    lines += [f"     - {name}" for name in header[1:]]
    misses = 0
    for figure in rows:
        lines.append(f"   * - {figure.block}")
        lines.append(f"     - {figure.label}")
        lines.append(f"     - {figure.budget}")
        for corner in corners:
            text, miss = cell(figure, corner, folder, failed)
            misses += miss
            lines.append(f"     - {text}")
    return "\n".join(lines) + "\n", misses


def known_corners():
    kit = ROOT / "build" / "kit"
    if not all((kit / f"{corner}.spice").exists() for corner in LOCKED + CROSSED):
        subprocess.run(["bash", str(ROOT / "scripts" / "kit.sh")], check=True)
    return sorted(path.stem for path in kit.glob("*.spice"))


def run_one(corner, deck, folder, cwire=None):
    """Runs one deck at one corner through scripts/spicerun, and its measurement if it has one; (ok, CPU seconds).
    With cwire, that wire load stands on every local net in place of the corner's."""
    place = folder / corner / deck
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.log").unlink(missing_ok=True)
    (place / "measure.log").unlink(missing_ok=True)
    load = [] if cwire is None else ["--cwire", f"{cwire:g}"]
    with open(place / "spicerun.txt", "w") as out:
        status, seconds = run_child([str(ROOT / "scripts" / "spicerun"), *load,
                                     str(ROOT / "benches" / "blocks" / f"{deck}.sp"), corner, str(place)],
                                    subprocess.DEVNULL, out, ROOT)
        if status == 0 and deck in MEASURED:
            with open(place / "measure.log", "w") as log:
                status, more = run_child([sys.executable, "-m", MEASURED[deck], str(place)], log, out, ROOT)
            seconds += more
    return status == 0, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt ss ff", help="corners, with spaces or commas between them")
    parser.add_argument("--decks", default=" ".join(DECKS), help="decks of benches/blocks, by name")
    parser.add_argument("--folder", default="build/blocks", help="run folders go in FOLDER/CORNER/DECK")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table", help="also write the rst table to this file")
    parser.add_argument("--no-run", action="store_true", help="the table from the logs already in the folder")
    parser.add_argument("--cwire", type=float, help="wire load on every local net in farads, in place of the corner's "
                                                    "(0.15 fF); give it its own --folder")
    options = parser.parse_args(argv)

    corners = [name for name in re.split(r"[\s,]+", options.corners) if name]
    decks = [name for name in re.split(r"[\s,]+", options.decks) if name]
    if not corners:
        parser.error("no corner given")
    if not decks:
        parser.error("no deck given")
    unknown = [deck for deck in decks if deck not in DECKS]
    if unknown:
        parser.error(f"no deck {unknown[0]} in benches/blocks (decks: {' '.join(DECKS)})")
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    if options.cwire is not None and not (math.isfinite(options.cwire) and options.cwire >= 0):
        parser.error("--cwire must be a capacitance of zero or more, in farads")
    available = known_corners()
    unknown = [corner for corner in corners if corner not in available]
    if unknown:
        parser.error(f"no corner {unknown[0]} (scripts/kit.sh writes {' '.join(available)})")
    folder = pathlib.Path(options.folder)
    if not folder.is_absolute():
        folder = ROOT / folder

    failed = set()
    if not options.no_run:
        lock = threading.Lock()

        def job(pair):
            ok, seconds = run_one(*pair, folder, options.cwire)
            with lock:
                print(f"{pair[1]} at {pair[0]}: {'ok' if ok else 'failed'}, {seconds:.0f} CPU s", flush=True)
                if not ok:
                    failed.add(pair)

        with ThreadPoolExecutor(options.jobs) as pool:
            list(pool.map(job, [(corner, deck) for corner in corners for deck in decks]))

    text, misses = table(corners, decks, folder, failed)
    print(text)
    if options.table:
        pathlib.Path(options.table).write_text(text)
    print(f"{misses} figures missed or unread, {len(failed)} runs failed")
    return 1 if misses or failed else 0


if __name__ == "__main__":
    sys.exit(main())
