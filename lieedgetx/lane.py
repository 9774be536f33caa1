"""The lane bench: PRBS7 from d[7:0] through every block, the pads and the channel, at one corner."""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

from . import measure
from .prbs import prbs7
from .spice import LEAVES, ROOT, SpiceError, check_corner, check_transistors, kit_files, pwl, read_table, run_spice
UI = 62.5e-12
WORD = 8
SETTLE_WORDS = 2
PERIOD = 127
CHANNEL_DELAY = 2.0e-9
OPTIONS = "method=gear reltol=3e-3 chgtol=1e-16 abstol=1e-10 klu"
LATENCY_ALLOWANCE = 3.5e-9
# 2 ps moves the eye by 1% or less against 1 ps at every corner and saves a third of the CPU time
STEP = "2p"
# peak-distortion optimum of the channel with pads and terminations (python -m lieedgetx.ffe)
PRE_CODE, POST_CODE = 7, 45


def start_state(state, vdd, prefix="xtx."):
    """.ic lines for the dividers' start state: 0 has both q outputs low, 1 both high.

    ck8 starts low, so the first divider starts with its clock low and the second with its clock
    at the first's q. A TSPC stage left to the operating point fights itself, so every node of
    the loop is set.
    """
    high, low = f"{vdd:g}", "0"
    levels = {}
    for divider, q, qb, clock_high in (("xdiv4", "ck4", "ck4b", False), ("xdiv2", "ck2", "ck2b", bool(state))):
        node = f"{prefix}{divider}."
        one, zero = (high, low) if state else (low, high)
        levels |= {node + "state": one, node + "sample": low if state or clock_high else high,
                   node + "precharge": low if clock_high else high, node + "buffer": zero,
                   node + "drive_q": zero, node + "drive_qb": one, prefix + q: one, prefix + qb: zero}
    return ".ic " + " ".join(f"v({node})={level}" for node, level in levels.items())


def bench(vdd, codes, state):
    pre, post = codes
    level = {0: "0", 1: "{vdd}"}
    code_sources = "\n".join(
        [f"vpre{bit} pre{bit} 0 {level[(pre >> bit) & 1]}" for bit in range(4)]
        + [f"vpost{bit} post{bit} 0 {level[(post >> bit) & 1]}" for bit in range(6)])
    return f"""
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vck ckraw 0 pulse(0 {{vdd}} 20p 10p 10p 55p 125p)
rck ckraw ckin 50
ib 0 ibias 100u
rb ibias 0 200k
vhigh high 0 {{vdd}}
vlow low 0 0
{code_sources}
xtx ckin low low low low low high d0 d1 d2 d3 d4 d5 d6 d7 ibias high
+ pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 low low low
+ low low low low low high txp txn decision ck2 vdd 0 tx_analog
cck2 ck2 0 8f
xch txp txn farp farn channel
cfarp farp 0 150f
cfarn farn 0 150f
rterm farp farn 100
{start_state(state, vdd)}
"""


def data_sources(bits, captures):
    """d[7:0] behind bench inverters: word w changes half a ck2 period before capture edge w."""
    lines = []
    half = 250e-12
    changes = [0.0] + [edge - half for edge in captures[: len(bits) // WORD]]
    for index in range(WORD):
        levels = ["{vdd}"] + ["0" if bits[WORD * word + index] else "{vdd}" for word in range(len(changes) - 1)]
        lines.append(f"vdn{index} dn{index} 0 pwl({pwl(changes, levels)})")
        lines.append(f"Ndp{index} d{index} dn{index} vbench vbench pmos_lvt nfin=4")
        lines.append(f"Ndn{index} d{index} dn{index} 0 0 nmos_lvt nfin=4")
    return "\n".join(lines)


def find_captures(folder, header, netlist, state, vdd, stop):
    """Rising edges of ck2 from a short run of the clock path alone."""
    deck = f"""lane clock path
{header}
{netlist}
vdd vdd 0 {{vdd}}
vck ckraw 0 pulse(0 {{vdd}} 20p 10p 10p 55p 125p)
rck ckraw ckin 50
vlow low 0 0
vhigh high 0 {{vdd}}
xdcc ckin low low low low low high ck8 ck8b vdd 0 dcc
xdiv4 ck8 ck4 ck4b vdd 0 tspc_div2
xdiv2 ck4 ck2 ck2b vdd 0 tspc_div2
cl8 ck8 0 30f
cl8b ck8b 0 30f
cl4 ck4 0 6f
cl4b ck4b 0 6f
cl2 ck2 0 8f
cl2b ck2b 0 8f
{start_state(state, vdd, prefix='')}
.tran 1p 1.6n
.control
set wr_singlescale
set wr_vecnames
run
wrdata clock.dat v(ck2)
.endc
.end
"""
    cpu = run_spice(folder, "clock", deck)
    time, columns = read_table(folder / "clock.dat", ["ck2"], 1.6e-9)
    rises = measure.crossings(time, columns["ck2"], vdd / 2, "rise")
    rises = rises[rises > 0.3e-9]
    if rises.size == 0:
        raise SpiceError("ck2 does not toggle in the clock-path run")
    first = rises[0]
    return first + np.arange(int((stop - first) / 500e-12) + 1) * 500e-12, cpu


STREAMS = ("pre_h", "pre_l", "main_h", "main_l", "post_h", "post_l")


def select_margins(time, columns, vdd):
    """Margin of each mux input's transitions to the half in which its mux passes it."""
    select = columns["clkp"] - columns["clkn"]
    rise, fall = measure.crossings(time, select, 0, "rise"), measure.crossings(time, select, 0, "fall")
    margins = {}
    for stream in STREAMS:
        # an h stream may move while the select is low, an l stream while it is high
        opens, closes = (fall, rise) if stream.endswith("_h") else (rise, fall)
        worst = np.inf
        for moment in measure.crossings(time, columns[stream], vdd / 2):
            before, after = opens[opens <= moment], closes[closes >= moment]
            if before.size == 0 or after.size == 0:
                continue
            if closes[(closes > before[-1]) & (closes < moment)].size:
                worst = min(worst, -1.0)
                continue
            worst = min(worst, moment - before[-1], after[0] - moment)
        margins[stream] = worst
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--state", type=int, choices=(0, 1), default=0, help="dividers' start state")
    parser.add_argument("--standins", default="", help="comma-separated blocks to replace by stand-ins")
    parser.add_argument("--codes", default=f"{PRE_CODE},{POST_CODE}", help="pre,post")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="PNG of the far-end eye")
    parser.add_argument("--channel", default=str(ROOT / "benches" / "channel.sp"))
    parser.add_argument("--options", default=OPTIONS, help="ngspice .options of the lane deck")
    parser.add_argument("--step", default=STEP, help="transient step, which is also the largest step")
    args = parser.parse_args(argv)

    standins = {name for name in args.standins.split(",") if name}
    if standins - set(LEAVES):
        raise SpiceError(f"no such block: {sorted(standins - set(LEAVES))}")
    codes = tuple(int(value) for value in args.codes.split(","))
    folder = pathlib.Path(args.folder or ROOT / "build" / "lane" / args.corner).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 0.7, "ss": 0.665, "ff": 0.735}[args.corner]))
    header, netlist = kit_files(args.corner, standins)
    check_corner(header, args.corner)
    check_transistors(netlist, [leaf for leaf in LEAVES if leaf not in standins])
    netlist += "\n" + (ROOT / "spice" / "tx_analog.sp").read_text()
    netlist += "\n" + pathlib.Path(args.channel).read_text()

    words = SETTLE_WORDS + -(-2 * PERIOD // WORD)
    bits = prbs7(words * WORD)
    compare = np.arange(SETTLE_WORDS * WORD + PERIOD, SETTLE_WORDS * WORD + 2 * PERIOD)
    captures, clock_cpu = find_captures(folder, header, netlist, args.state, vdd, 2e-9 + words * 500e-12)
    stop = captures[words - 1] + LATENCY_ALLOWANCE + WORD * UI
    probes = ["v(farp)-v(farn)", "i(vdd)", "v(ibias)", "v(xtx.clkp)", "v(xtx.clkn)"] + [f"v(xtx.{s})" for s in STREAMS]
    names = ["far", "ivdd", "vbias", "clkp", "clkn", *STREAMS]
    deck = f"""lane {args.corner}
{header}
{netlist}
{bench(vdd, codes, args.state)}
{data_sources(bits, captures)}
.options {args.options}
.tran {args.step} {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane.dat {' '.join(probes)}
.endc
.end
"""
    cpu = run_spice(folder, "lane", deck) + clock_cpu
    time, columns = read_table(folder / "lane.dat", names, stop)

    result = measure.eye(time, columns["far"], bits, UI, compare)
    last = time[0] + compare[-1] * UI + (result["centre"] - time[0]) + UI / 2
    window = (last - CHANNEL_DELAY - PERIOD * UI, last - CHANNEL_DELAY)
    supply = measure.delivered_energy(time, np.full(time.size, vdd), columns["ivdd"], *window)
    bias = measure.delivered_energy(time, columns["vbias"], np.full(time.size, -100e-6), *window)
    margins = select_margins(time, columns, vdd)
    simulated = stop / UI

    print(f"bits_simulated = {simulated:.0f}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"eye_height_mv = {1e3 * result['eye_height']:.2f}")
    print(f"eye_width_ui = {result['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {1e12 * (supply + bias) / PERIOD:.3f}")
    print(f"cpu_s_per_bit = {cpu / simulated:.3f}")
    for stream, margin in margins.items():
        print(f"select_margin_{stream}_ps = {1e12 * margin:.1f}")
    if args.plot:
        source = f"stand-ins for {', '.join(sorted(standins))}" if standins else "schematic"
        plot_eye(time, columns["far"], result, args.plot, f"far-end eye, {args.corner}, {source}, {len(compare)} bits")
    return 0


def plot_eye(time, wave, result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start = result["centre"] - UI
    keep = time > start + 130 * UI
    phase = ((time[keep] - start) % (2 * UI)) / UI
    trace = wave[keep]
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=72)
    for piece_phase, piece in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(piece_phase - 1, 1e3 * piece, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("time (UI from eye centre)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(f"{title}: {result['eye_height'] * 1e3:.1f} mV, {result['eye_width_ui']:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
