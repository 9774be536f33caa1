"""Cases of the logic bench, each with its own pass criterion."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from lieedgetx.prbs import prbs7, prbs31
from tb.bench import CK2_PS, FINAL, PATTERNS, SUM_LIMIT, TIMEOUT_UNIT, Bench, parameters
from tb.prbs import locate, pack

# cycles a case may run before it counts as hung
CASE_CYCLES = 400_000

# cycles from a time-out's count to the failure state
TIMEOUT_LATENCY = 4

# trims within this many steps count as the same calibration
TRIM_STEPS = 3

# comparator offset of the DR3 cases, planted pulse-width distortion of DR4,
# and an even/odd mismatch well beyond the DCC's 16 ps
OFFSET_MV = 70.0
PULSE_WIDTH_PS = 4.0
BEYOND_RANGE_PS = 40.0

# trim of the plain bring-up, which the DR3 and DR4 cases compare with
reference = {}


def check(condition, message):
    if not condition:
        raise AssertionError(message)


def check_codes(bench):
    """Codes within the limits and moved in the training step only."""
    for cycle, state, pre, post, _ in bench.codes:
        check(pre <= 15 and post <= 63, f"codes pre {pre} post {post} out of range at cycle {cycle}")
        check(3 * pre + 2 * post <= SUM_LIMIT, f"3*pre+2*post = {3 * pre + 2 * post} at cycle {cycle}")
        if cycle > bench.codes[0][0]:
            check(state == "training", f"codes moved to pre {pre} post {post} in state {state} at cycle {cycle}")


def best_trim(params):
    """Trim whose even/odd mismatch at the pad is nearest zero in the model's tables."""
    mismatch = [value + params.pad_mismatch_ps for value in params.trim_mismatch_ps]
    return min(range(len(mismatch)), key=lambda code: abs(mismatch[code]))


def unknown_bits(signal):
    return sum(1 for bit in str(signal.value) if bit not in "01")


@cocotb.test()
async def reset_test(dut):
    """Unknown output bits in reset with unknown inputs, and after release."""
    dut.use_divider.value = 0
    dut.rst_n.value = 0
    Clock(dut.ck2_direct, CK2_PS, unit="ps").start()
    unknowns = 0
    for _ in range(8):
        await FallingEdge(dut.ck2)
        unknowns += unknown_bits(dut.outputs)
    dut.word.value = 0
    dut.loop_in.value = 0
    dut.register_address.value = 0
    dut.register_write.value = 0
    dut.register_write_data.value = 0
    await Timer(CK2_PS // 3, unit="ps")
    dut.rst_n.value = 1
    for _ in range(200):
        await FallingEdge(dut.ck2)
        unknowns += unknown_bits(dut.outputs)
    Path(os.environ["LOGIC_FOLDER"], "reset.json").write_text(json.dumps({"unknowns": unknowns}))


def ended(state):
    return f"ended in {state}" if state in FINAL else f"still in {state} after {CASE_CYCLES} cycles"


async def mission(bench, name, **model):
    params = parameters()
    state = await bench.bring_up(params, CASE_CYCLES, **model)
    check(state == "mission", f"{name} {ended(state)}")
    check_codes(bench)
    return await bench.read("trim")


@cocotb.test()
async def bring_up(dut):
    """Normal bring-up: mission, codes inside the limits, trim near the model's best."""
    bench = Bench(dut)
    trim = await mission(bench, "bring-up")
    reference["trim"] = trim
    pre, post = await bench.read("pre"), await bench.read("post")
    best = best_trim(parameters())
    check(abs(trim - best) <= TRIM_STEPS, f"trim {trim} against the model's best {best}")
    check(bench.trace(), "no coefficient update in training")
    dut._log.info("mission after %d cycles: pre %d post %d trim %d (best %d)",
                  bench.mission_cycles(), pre, post, trim, best)


async def divider_case(dut, divider_state):
    """DR2: ck2 from ck8 through a divider started in a given state."""
    bench = Bench(dut)
    await mission(bench, f"divider start state {divider_state}", divider_state=divider_state)


@cocotb.test()
async def divider_state_00(dut):
    await divider_case(dut, (0, 0))


@cocotb.test()
async def divider_state_01(dut):
    await divider_case(dut, (0, 1))


@cocotb.test()
async def divider_state_10(dut):
    await divider_case(dut, (1, 0))


@cocotb.test()
async def divider_state_11(dut):
    await divider_case(dut, (1, 1))


async def offset_case(dut, offset_mv):
    """DR3: a comparator offset is nulled and the trim matches the zero-offset case."""
    check("trim" in reference, "the zero-offset bring-up gave no trim")
    bench = Bench(dut)
    trim = await mission(bench, f"offset {offset_mv} mV", comparator_offset_mv=offset_mv)
    dut._log.info("offset %+.0f mV: ost %d, trim %d against %d", offset_mv, await bench.read("ost"), trim, reference["trim"])
    check(abs(trim - reference["trim"]) <= TRIM_STEPS,
          f"trim {trim} at {offset_mv} mV against {reference['trim']} at zero offset")


@cocotb.test()
async def offset_plus(dut):
    await offset_case(dut, OFFSET_MV)


@cocotb.test()
async def offset_minus(dut):
    await offset_case(dut, -OFFSET_MV)


@cocotb.test()
async def pulse_width(dut):
    """DR4: planted pulse-width distortion leaves the even/odd trim where it was."""
    check("trim" in reference, "the bring-up without distortion gave no trim")
    bench = Bench(dut)
    trim = await mission(bench, "pulse-width distortion", pulse_width_ps=PULSE_WIDTH_PS)
    dut._log.info("pulse width %.1f ps: trim %d against %d", PULSE_WIDTH_PS, trim, reference["trim"])
    check(abs(trim - reference["trim"]) <= TRIM_STEPS,
          f"trim {trim} with {PULSE_WIDTH_PS} ps of pulse-width distortion against {reference['trim']} without")


TRAINING_INCREMENTS = 400


def increments(bench, state, request):
    """A far end that asks for increments on both taps in every cycle."""
    done = state == "training" and bench.cycle - bench.entered["training"] > TRAINING_INCREMENTS
    return True, 1, 1, done


@cocotb.test()
async def increments_at_limit(dut):
    """DR6: codes stop where no increment fits, with at maximum answered for both taps."""
    bench = Bench(dut)
    await mission(bench, "increments", far_end=increments)
    pre, post = await bench.read("pre"), await bench.read("post")
    status = await bench.read("tap_status")
    total = 3 * pre + 2 * post
    check(pre == 15 or total + 3 > SUM_LIMIT, f"pre stopped at {pre} with 3*pre+2*post = {total}")
    check(post == 63 or total + 2 > SUM_LIMIT, f"post stopped at {post} with 3*pre+2*post = {total}")
    check(status & 0b100100 == 0b100100, f"tap status {status:06b} lacks at maximum on both taps")
    dut._log.info("increments stopped at pre %d post %d, 3*pre+2*post = %d", pre, post, total)


def requests_after_training(bench, state, request):
    """The model's far end in training, and requests that would move the codes after it."""
    if state in ("recal", "mission"):
        pre, post = bench.codes[-1][2:4]
        return True, 1 if pre == 0 else -1, 1 if post == 0 else -1, False
    return request


@cocotb.test()
async def requests_in_recal(dut):
    """R2: requests kept active in recalibration and mission move no code."""
    bench = Bench(dut)
    await mission(bench, "requests in recalibration", far_end=requests_after_training)
    await bench.cycles(2000)
    check_codes(bench)


@cocotb.test()
async def calibration_failure(dut):
    """An even/odd mismatch beyond the DCC range ends in dcc_fail within its time-out."""
    bench = Bench(dut)
    state = await bench.bring_up(parameters(), CASE_CYCLES, extra_mismatch_ps=BEYOND_RANGE_PS)
    check(state == "dcc_fail", f"calibration beyond range {ended(state)}")
    limit = await bench.read("calibration_timeout") * TIMEOUT_UNIT
    spent = bench.entered["dcc_fail"] - bench.entered["dcc"]
    check(spent <= limit + TIMEOUT_LATENCY, f"dcc_fail after {spent} cycles, time-out {limit}")
    check(await bench.read("state") == 11, "state register does not report dcc_fail")
    failure = await bench.read("failure")
    check(failure != 0, "failure register reports no cause")
    dut._log.info("dcc_fail after %d cycles in dcc, failure register %s", spent, f"{failure:02b}")


def never_done(bench, state, request):
    valid, pre_request, post_request, _ = request
    return valid, pre_request, post_request, False


@cocotb.test()
async def training_timeout(dut):
    """A far end that never declares done ends in training_fail by the time-out."""
    bench = Bench(dut)
    params = parameters()
    await bench.start()
    await bench.reset(params, never_done)
    await bench.write("training_timeout", 1)
    await bench.write("control", 1)
    state = await bench.finish(CASE_CYCLES)
    check(state == "training_fail", f"training without done {ended(state)}")
    spent = bench.entered["training_fail"] - bench.entered["training"]
    check(TIMEOUT_UNIT <= spent <= TIMEOUT_UNIT + TIMEOUT_LATENCY,
          f"training_fail after {spent} cycles, time-out {TIMEOUT_UNIT}")
    check(await bench.read("failure") == 0b01, "failure register does not report a time-out")


async def capture_words(bench, count):
    """count words of d, each from the first byte after word_clk falls."""
    dut = bench.dut
    edge = FallingEdge(dut.ck2)
    last_word_clk = 1
    collected = []
    while len(collected) < 4 * count:
        await edge
        value = dut.loop_out.value.to_unsigned()
        word_clk = (value >> 38) & 1
        if collected or (last_word_clk and not word_clk):
            collected.append(value & 255)
        last_word_clk = word_clk
    return [sum(collected[4 * k + i] << (8 * i) for i in range(4)) for k in range(count)]


@cocotb.test()
async def patterns(dut):
    """PRBS31, PRBS7 and core words on d against their references."""
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    count = 64

    reference31 = pack(prbs31(32 * 4096), 32)
    await bench.write("pattern", PATTERNS["prbs31"])
    await bench.cycles(8)
    words = await capture_words(bench, count)
    check(locate(words, reference31) is not None, "PRBS31 words not found in the reference")

    reference7 = pack(prbs7(32 * 127 * 2), 32)
    await bench.write("pattern", PATTERNS["prbs7"])
    await bench.cycles(8)
    words = await capture_words(bench, count)
    check(locate(words, reference7) is not None, "PRBS7 words not found in the reference")

    sent = [(0x9E3779B9 * (k + 1)) & 0xFFFFFFFF for k in range(count + 8)]
    cocotb.start_soon(drive_words(dut, sent))
    await bench.write("pattern", PATTERNS["word"])
    await bench.cycles(16)
    words = await capture_words(bench, count)
    check(locate(words, sent) is not None, "core words not carried to d in order")


async def drive_words(dut, words):
    """A new core word on each rising edge of word_clk."""
    for word in words:
        await RisingEdge(dut.dut.word_clk)
        dut.word.value = word


@cocotb.test()
async def registers(dut):
    """Reset values, writable registers and read-only registers."""
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    expected = {"control": 0, "pattern": 1, "settle": 64, "pre_limit": 15, "post_limit": 63,
                "calibration_timeout": 32, "training_timeout": 255, "pre": 0, "post": 0,
                "trim": 32, "ost": 32, "state": 0, "failure": 0, "tap_status": 0}
    for name, value in expected.items():
        got = await bench.read(name)
        check(got == value, f"register {name} reads {got} after reset, not {value}")
    written = {"pattern": 2, "settle": 0xA5, "pre_limit": 9, "post_limit": 42,
               "calibration_timeout": 0x5A, "training_timeout": 7}
    for name, value in written.items():
        await bench.write(name, value)
        got = await bench.read(name)
        check(got == value, f"register {name} reads {got} after writing {value}")
    for name in ("pre", "post", "trim", "ost", "state", "failure", "tap_status"):
        await bench.write(name, 0x3C)
        got = await bench.read(name)
        check(got == expected[name], f"read-only register {name} took a write")
