"""Driver output resistance over FFE codes and data states, from a quasi-static transient with probe phases."""

import argparse
import os
import pathlib
import sys

import numpy as np

from .spice import ROOT, SpiceError, check_corner, check_transistors, kit_files, pwl, read_table, run_spice

CELLS = ("bias", "cml_clkbuf", "cml_mux", "ffe_driver")
PRE_BITS = 4
POST_BITS = 6
STATES = 8
PROBE = 200e-6
# vbn settles through the bias block's one-fin pass gate into every tail gate, about 1.6 ns at tt,
# so each phase lasts several of those for the resistance to settle within SETTLED_OHM
PHASE = 10e-9
EDGE = 20e-12
SAMPLES = 4
SETTLED_OHM = 0.01
STEP = 100e-12
EXTREME = ((0, 0), (15, 0), (15, 63), (0, 63))
# trapezoidal steps of 200 ps ring about the settled value, and longer gear steps diverged
OPTIONS = "reltol=1e-4 method=gear"
TAPS = ("pre", "main", "post")
VECTORS = ("v(txp)", "v(txn)", "i(vfar_p)", "i(vdriver)", "i(vdd_pre)", "i(vdd_main)", "i(vdd_post)",
           "v(ibias)", "v(prep)", "v(pren)", "v(mainp)", "v(mainn)", "v(postp)", "v(postn)", "v(clkp)", "v(clkn)")


class OptionError(ValueError):
    pass


def gray(count):
    return [index ^ (index >> 1) for index in range(count)]


def all_codes():
    """Every (pre, post) code in Gray order of the ten code bits, so one tail pair moves at a time."""
    return [(word & ((1 << PRE_BITS) - 1), word >> PRE_BITS) for word in gray(1 << (PRE_BITS + POST_BITS))]


def schedule(codes):
    """(pre, post, state) of each group of three phases.

    The states run in Gray order and turn back at every other code, so between groups exactly one
    input moves, either a code bit or a data bit.
    """
    forward = gray(STATES)
    groups = []
    for index, (pre, post) in enumerate(codes):
        for state in forward if index % 2 == 0 else forward[::-1]:
            groups.append((pre, post, state))
    return groups


def source(name, plus, minus, levels, phase, edge):
    """A PWL source that takes levels[k] during phase k, its edges ramped over the phase's first edge."""
    times = [index * phase + edge / 2 for index in range(len(levels))]
    tokens = pwl(times, list(levels), edge).split()
    lines = [" ".join(tokens[start:start + 16]) for start in range(0, len(tokens), 16)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(lines) + ")"


def stimulus(groups, vdd, phase, edge):
    """Code bits, data of each tap with its complement, and the two probe currents, three phases a group."""
    def per_phase(values):
        return [value for value in values for _ in range(3)]

    lines = []
    for bit in range(PRE_BITS):
        lines.append(source(f"vpre{bit}", f"pre{bit}", "0", per_phase(vdd * ((pre >> bit) & 1) for pre, _, _ in groups),
                            phase, edge))
    for bit in range(POST_BITS):
        lines.append(source(f"vpost{bit}", f"post{bit}", "0",
                            per_phase(vdd * ((post >> bit) & 1) for _, post, _ in groups), phase, edge))
    for bit, tap in enumerate(("main", "pre", "post")):
        data = per_phase((state >> bit) & 1 for _, _, state in groups)
        lines.append(source(f"v{tap}_data", f"{tap}_data", "0", [vdd * value for value in data], phase, edge))
        lines.append(source(f"v{tap}_b", f"{tap}_b", "0", [vdd * (1 - value) for value in data], phase, edge))
    lines.append(source("iprobe_p", "0", "txp", [0, PROBE, 0] * len(groups), phase, edge))
    lines.append(source("iprobe_n", "0", "txn", [0, 0, PROBE] * len(groups), phase, edge))
    return "\n".join(lines)


def deck(header, netlist, groups, vdd, phase, edge, options, step=STEP):
    stop = 3 * len(groups) * phase
    return f"""rout: driver output resistance over FFE codes and data states, far end attached
{header}
{netlist}

vdd vdd 0 {{vdd}}
vdd_pre vdd_pre 0 {{vdd}}
vdd_main vdd_main 0 {{vdd}}
vdd_post vdd_post 0 {{vdd}}
vdriver vdd_driver 0 {{vdd}}

ibias vdd ibias 100u
rbias vdd ibias 200k
ven en 0 {{vdd}}
xbias ibias en vbn vdd 0 bias

vck8 ck8 0 {{vdd}}
vck8b ck8b 0 0
xclock ck8 ck8b vbn clkp clkn vdd 0 cml_clkbuf

* the clock is held high, so every mux passes its h input
xmux_pre pre_data pre_b pre_data pre_b clkp clkn vbn prep pren vdd_pre 0 cml_mux
xmux_main main_data main_b main_data main_b clkp clkn vbn mainp mainn vdd_main 0 cml_mux
xmux_post post_data post_b post_data post_b clkp clkn vbn postp postn vdd_post 0 cml_mux

xdriver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5
+ vbn txp txn vdd_driver 0 ffe_driver

* channel dc path of 1.2 ohm a side and the floating far end
vfar_p txp line_p 0
rline_p line_p farp 1.2
rline_n txn farn 1.2
rterm farp farn 100

{stimulus(groups, vdd, phase, edge)}

.options {options} interp
.save {' '.join(VECTORS)}
.tran {phase / SAMPLES:.6e} {stop:.6e} 0 {step:.6e}

.control
set noaskquit
run
set wr_singlescale
set wr_vecnames
wrdata rout.dat {' '.join(VECTORS)}
.endc
.end
"""


def sample(time, columns, groups, phase, before=0.0):
    """Each vector at the end of each phase (less before), shaped (group, phase)."""
    ends = phase * np.arange(1, 3 * groups + 1) - before
    if time[0] > 0 or time[-1] < ends[-1] * (1 - 1e-9):
        raise SpiceError(f"the table covers {time[0]:.3e} to {time[-1]:.3e} s, not every phase")
    return {name: np.interp(ends, time, column).reshape(groups, 3) for name, column in columns.items()}


def output_resistance(txp, txn, far, probe=PROBE):
    """Single-ended resistance of each side, 1/Y11 and 1/Y22 of the driver, for each group.

    Phase 0 holds no probe, phase 1 drives the probe into txp and phase 2 into txn. The share of each
    probe that leaves through the line is far, the current from txp into the line, which returns
    into txn through the floating far end.
    """
    voltage = np.stack([np.stack([txp[:, 1] - txp[:, 0], txp[:, 2] - txp[:, 0]], axis=-1),
                        np.stack([txn[:, 1] - txn[:, 0], txn[:, 2] - txn[:, 0]], axis=-1)], axis=1)
    line_p, line_n = far[:, 1] - far[:, 0], far[:, 2] - far[:, 0]
    current = np.stack([np.stack([probe - line_p, -line_n], axis=-1),
                        np.stack([line_p, probe + line_n], axis=-1)], axis=1)
    admittance = current @ np.linalg.inv(voltage)
    resistance = 1 / np.stack([admittance[:, 0, 0], admittance[:, 1, 1]], axis=-1)
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise SpiceError("a probe phase gave no finite positive resistance")
    return resistance


def worst(values, groups):
    """Lowest and highest value of a (group, side) array, each with its group and side."""
    low, high = np.unravel_index(np.argmin(values), values.shape), np.unravel_index(np.argmax(values), values.shape)
    return {"min": (values[low], groups[low[0]], ("txp", "txn")[low[1]]),
            "max": (values[high], groups[high[0]], ("txp", "txn")[high[1]])}


def figures(time, columns, groups, phase):
    """The bench's figures from the written table, after checking that every phase has settled."""
    late = sample(time, columns, len(groups), phase)
    early = sample(time, columns, len(groups), phase, phase / SAMPLES)
    resistance = output_resistance(late["v(txp)"], late["v(txn)"], late["i(vfar_p)"])
    moved = np.max(np.abs(resistance - output_resistance(early["v(txp)"], early["v(txn)"], early["i(vfar_p)"])))
    if moved > SETTLED_OHM:
        raise SpiceError(f"a phase has not settled: the resistance moves {moved:.4f} ohm over its last "
                         f"{phase / SAMPLES:.3e} s, more than {SETTLED_OHM} ohm")
    base = {name: values[:, 0] for name, values in late.items()}
    tail_sum = -1e3 * base["i(vdriver)"]
    return {
        "resistance": worst(resistance, groups),
        "tail_sum_ma_min": tail_sum.min(),
        "tail_sum_ma_max": tail_sum.max(),
        "ibias_pin_v": base["v(ibias)"].max(),
        "mux_tail_ma": [(-1e3 * base[f"i(vdd_{tap})"]).min() for tap in TAPS],
        "mux_swing_v": min(np.abs(base[f"v({tap}p)"] - base[f"v({tap}n)"]).min() for tap in TAPS),
        "clkbuf_swing_v": np.abs(base["v(clkp)"] - base["v(clkn)"]).min(),
        "settled_ohm": moved,
    }


def describe(place):
    value, (pre, post, state), side = place
    return (f"{value:.3f} ohm on {side} at pre {pre}, post {post}, "
            f"data main {state & 1} pre {(state >> 1) & 1} post {(state >> 2) & 1}")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise OptionError(message)


def parse(argv):
    parser = Parser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--codes", choices=("all", "extreme"), default="extreme",
                        help="the four extreme codes of the taps, or every FFE code (days of CPU at 10 ns a phase)")
    parser.add_argument("--phase", type=float, default=PHASE * 1e12, help="length of each probe phase in ps")
    parser.add_argument("--options", default=OPTIONS, help="ngspice .options of the deck")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    from .lane import locked_corners
    corners = locked_corners()
    if args.corner not in corners:
        raise OptionError(f"corner {args.corner} is not one of the locked corners ({', '.join(corners)})")
    args.vdd = float(os.environ.get("SIGNOFF_VDD", corners[args.corner]["vdd"]))
    if not 4 * EDGE * 1e12 <= args.phase <= 10000:
        raise OptionError(f"--phase {args.phase:g} ps lies outside {4 * EDGE * 1e12:g} to 10000 ps")
    return args


def measure(header, netlist, codes, vdd, phase, folder, options=OPTIONS, step=STEP):
    """Run the sweep over the codes given and return its figures and the CPU seconds of ngspice."""
    groups = schedule(codes)
    cpu = run_spice(folder, "rout", deck(header, netlist, groups, vdd, phase, EDGE, options, step))
    time, columns = read_table(folder / "rout.dat", VECTORS, stop=3 * len(groups) * phase)
    return figures(time, columns, groups, phase), cpu


def main(argv=None):
    args = parse(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "rout" / args.corner).resolve()
    header, netlist = kit_files(args.corner, set())
    check_corner(header, args.corner)
    check_transistors(netlist, CELLS)

    codes = all_codes() if args.codes == "all" else EXTREME
    result, cpu = measure(header, netlist, codes, args.vdd, args.phase * 1e-12, folder, args.options)

    low, high = result["resistance"]["min"], result["resistance"]["max"]
    print(f"rout lowest {describe(low)}")
    print(f"rout highest {describe(high)}")
    print(f"rout_min_ohm = {low[0]:.4f}")
    print(f"rout_max_ohm = {high[0]:.4f}")
    print(f"tail_sum_ma_min = {result['tail_sum_ma_min']:.4f}")
    print(f"tail_sum_ma_max = {result['tail_sum_ma_max']:.4f}")
    print(f"ibias_pin_v = {result['ibias_pin_v']:.4f}")
    for tail in result["mux_tail_ma"]:
        print(f"mux_tail_ma = {tail:.4f}")
    print(f"mux_swing_v = {result['mux_swing_v']:.4f}")
    print(f"clkbuf_swing_v = {result['clkbuf_swing_v']:.4f}")
    print(f"settle_ohm = {result['settled_ohm']:.5f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError) as error:
        print(f"rout: {error}", file=sys.stderr)
        sys.exit(1)
