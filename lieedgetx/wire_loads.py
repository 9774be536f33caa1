"""Every bench at every corner with the wire load on each local net at 1x and 2x, and the table of each margin's move."""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

from . import blocks
from .spice import ROOT

SINGLE, DOUBLE = 1.5e-16, 3.0e-16
CORNERS = ("tt", "ss", "ff")

# bench, figure printed, label, unit, which way is worse
MARGINS = [
    ("lane", "eye_height_mv", "far-end eye height", "mVppd", "low"),
    ("lane", "eye_width_ui", "far-end eye width", "UI", "low"),
    ("lane", "select_margin_*_ps", "select margin, least of six streams", "ps", "low"),
    ("lane", "energy_pj_per_bit", "energy per bit", "pJ/bit", "high"),
    ("lane", "bit_errors", "PRBS7 bit errors of 127", "bits", "high"),
    ("rout", "mux_swing_v", "cml_mux swing, least of three", "V", "low"),
    ("rout", "clkbuf_swing_v", "cml_clkbuf swing", "V", "low"),
    ("rout", "rout_min_ohm", "output resistance, lowest", "ohm", "low"),
    ("rout", "rout_max_ohm", "output resistance, highest", "ohm", "high"),
    ("rl", "return_loss_db", "return loss, lowest", "dB", "low"),
    ("ffe", "deemph_range_db", "de-emphasis at post 63", "dB", "low"),
    ("ffe", "deemph_step_db", "largest de-emphasis step", "dB", "high"),
    ("lane", "ui_mismatch_ps", "UI mismatch after correction, worse sign", "ps", "high"),
    ("model", "eye_height_mv", "model eye height at 1e-12 (estimate)", "mVppd", "low"),
    ("model", "eye_width_ui", "model eye width at 1e-12 (estimate)", "UI", "low"),
    ("ffe_mc", "deemph_step_db", "largest de-emphasis step, worst of five seeds", "dB", "high"),
    ("dcc_mc", "ui_mismatch_ps", "UI mismatch after correction, worst of five seeds", "ps", "high"),
]
# the DCC's trim from its unit testbench's own runs at each load: blocks figure, label, unit, which way is worse
DCC_MARGINS = [
    ("range below trim 64 (ps)", "DCC range below trim 64, at most -16 (unit testbench)", "ps", "high"),
    ("range above trim 64 (ps)", "DCC range above trim 64, at least 16 (unit testbench)", "ps", "low"),
    ("largest step, trims 31 to 32, 62 to 66 and 95 to 96 (ps)",
     "DCC largest step, at most 0.5 (unit testbench)", "ps", "high"),
]
DCC = "dcc"
# the mismatch benches run at tt alone
TT_ONLY = {"ffe_mc", "dcc_mc"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(RuntimeError):
    pass


def figures(folder):
    """Every value of each 'name = value' line of a run's log (run.log of a deck, command.log of a command
    bench), a value that is not a finite number kept as nan."""
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
    if len(logs) != 1:
        raise TableError(f"{folder} holds {len(logs)} logs, not one")
    found = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            found.setdefault(match.group(1), []).append(value if math.isfinite(value) else math.nan)
    return found


def pick(found, pattern, worse):
    """The worst value printed under a name, or under every name that matches a pattern with *.

    A stream that never moved reads as an infinite select margin, so a value that is not a finite
    number makes the figure missing rather than best.
    """
    expression = re.compile("^" + re.escape(pattern).replace(r"\*", ".+") + "$")
    matched = [value for name, values in found.items() if expression.match(name) for value in values]
    if not matched:
        raise KeyError(pattern)
    if any(math.isnan(value) for value in matched):
        raise TableError(f"{pattern} is printed without a finite number")
    return min(matched) if worse == "low" else max(matched)


def run_folder(out, bench, corner, cwire=None):
    """A run of signoff sim at one wire load, or with cwire None a run at the corner's own load."""
    name = corner if cwire is None else f"{corner}_cwire_{cwire:g}"
    return pathlib.Path(out) / "spec" / bench / name


def dcc_folder(out, cwire):
    """Folder of the dcc unit testbench's runs at one wire load, a CORNER/dcc folder for each corner."""
    return pathlib.Path(out) / "blocks" / f"cwire_{cwire:g}"


def dcc_cell(out, corner, cwire, label):
    """(value, met) of one DCC figure from the unit testbench's run, or None where the run printed none."""
    figure = next(figure for figure in blocks.FIGURES if figure.deck == DCC and figure.label == label)
    log = dcc_folder(out, cwire) / corner / DCC / "run.log"
    if not log.exists():
        return None
    try:
        return blocks.judge(figure, blocks.printed(log.read_text(errors="replace")))
    except blocks.BlockError:
        return None


def run_dcc(out, corners, jobs):
    """The dcc unit testbench at each corner at 1x and 2x; the pairs whose run failed."""
    failed, lock = [], threading.Lock()

    def job(pair):
        corner, cwire = pair
        ok, _ = blocks.run_one(corner, DCC, dcc_folder(out, cwire), cwire)
        if not ok:
            with lock:
                failed.append(pair)

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(job, [(corner, cwire) for corner in corners for cwire in (SINGLE, DOUBLE)]))
    return failed


def move(once, twice, worse):
    if once is None or twice is None:
        return "run gave no figure"
    change = twice - once
    worse_by = change if worse == "high" else -change
    return f"{change:+.3g}" + (" (worse)" if worse_by > 0 else "")


def table(out, corners=CORNERS, single=None, benches=None):
    """rst rows of each margin at 1x and 2x wire load and its move; a figure that a run did not
    print is written as missing, never left out. With single, the 1x figures come from that whole
    signoff run at the locked corners, whose wire load is 1x."""
    rows = []
    for bench, name, label, unit, worse in MARGINS:
        if benches is not None and bench not in benches:
            continue
        for corner in corners:
            if bench in TT_ONLY and corner != "tt":
                continue
            cells = []
            for folder in (run_folder(out, bench, corner, SINGLE) if single is None else run_folder(single, bench, corner),
                           run_folder(out, bench, corner, DOUBLE)):
                try:
                    cells.append(pick(figures(folder), name, worse))
                except (KeyError, TableError):
                    cells.append(None)
            once, twice = cells
            rows.append((label, unit, corner, fmt(once), fmt(twice), move(once, twice, worse)))
    if benches is None or DCC in benches:
        # the 1x runs are the unit testbench's own even with single, since signoff runs no unit testbench
        for name, label, unit, worse in DCC_MARGINS:
            for corner in corners:
                judged = [dcc_cell(out, corner, cwire, name) for cwire in (SINGLE, DOUBLE)]
                once, twice = (None if entry is None else entry[0] for entry in judged)
                texts = [fmt(entry[0]) + ("" if entry[1] else " (miss)") if entry else fmt(None) for entry in judged]
                rows.append((label, unit, corner, *texts, move(once, twice, worse)))
    return rows


def fmt(value):
    return "missing" if value is None else f"{value:.4g}"


def rst(rows, command):
    lines = [f".. generated by {command}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Margin", "     - Unit", "     - Corner", "     - cwire 0.15 fF", "     - cwire 0.30 fF", "     - Move"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "wire_loads"))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--table-only", action="store_true", help="write the table from runs already made")
    parser.add_argument("--single", help="a whole signoff run's folder (build/signoff/lane) for the 1x figures; "
                                         "only the 2x runs are made")
    parser.add_argument("--rst", default=str(ROOT / "doc" / "wire_loads.rst"))
    parser.add_argument("--benches", help="comma-separated benches to run and table (default: every bench)")
    parser.add_argument("--corners", default=" ".join(CORNERS),
                        help="corners to run and table, separated by spaces (default: tt ss ff)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    benches = sorted({bench for bench, *_ in MARGINS} | {DCC})
    if args.benches:
        chosen = [name for name in args.benches.split(",") if name]
        unknown = set(chosen) - set(benches)
        if unknown or not chosen:
            parser.error(f"--benches takes some of {', '.join(benches)}")
        benches = chosen
    corners = args.corners.split()
    if not corners or set(corners) - set(CORNERS) or len(set(corners)) != len(corners):
        parser.error(f"--corners takes some of {' '.join(CORNERS)}, each once")
    if not args.table_only:
        signed = [bench for bench in benches if bench != DCC]
        if signed:
            loads = f"{DOUBLE:g}" if args.single else f"{SINGLE:g},{DOUBLE:g}"
            # without --corner each bench keeps its rows' corners, so the mismatch benches stay at tt
            chosen_corners = [] if corners == list(CORNERS) else ["--corner", ",".join(corners)]
            command = ["signoff", "sim", "signoff/lane.toml", *signed, "--at", f"cwire={loads}", *chosen_corners,
                       "-j", str(args.jobs), "--out", args.out]
            result = subprocess.run(command, cwd=ROOT)
            if result.returncode != 0:
                print("wire_loads: signoff sim failed; the table shows what the runs printed", file=sys.stderr)
        if DCC in benches:
            for corner, cwire in run_dcc(args.out, corners, args.jobs):
                print(f"wire_loads: the dcc unit testbench failed at {corner} with cwire {cwire:g}", file=sys.stderr)
    rows = table(args.out, corners=corners, single=args.single, benches=benches)
    command = "python -m lieedgetx.wire_loads (make wire-loads)"
    if args.benches or corners != list(CORNERS):
        command = f"python -m lieedgetx.wire_loads --benches {','.join(benches)} --corners '{' '.join(corners)}'"
    if args.single:
        command += ", the 1x figures read from a whole signoff run (--single)"
    pathlib.Path(args.rst).write_text(rst(rows, command))
    missing = sum(row[-1] == "run gave no figure" for row in rows)
    misses = sum(cell.endswith("(miss)") for row in rows for cell in row[3:5])
    print(f"wire_loads: {len(rows)} rows, {missing} without a figure, {misses} figures over their budget, "
          f"written to {args.rst}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
