"""tx_core in Icarus with its loops closed around lieedgetx.model.Link."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, RisingEdge, Timer

from lieedgetx.model import Link, Parameters

STATES = {
    0: "idle",
    1: "bias",
    2: "offset",
    3: "dcc",
    4: "training",
    5: "recal",
    6: "mission",
    10: "offset_fail",
    11: "dcc_fail",
    12: "training_fail",
    13: "recal_fail",
}
FINAL = {"mission", "offset_fail", "dcc_fail", "training_fail", "recal_fail"}
# lowest bit of the state field in bench_top's loop_out
STATE_SHIFT = 35

REGISTERS = {
    "control": 0,
    "pattern": 1,
    "settle": 2,
    "pre_limit": 3,
    "post_limit": 4,
    "calibration_timeout": 5,
    "training_timeout": 6,
    "pre": 7,
    "post": 8,
    "trim": 9,
    "ost": 10,
    "state": 11,
    "failure": 12,
    "tap_status": 13,
}
PATTERNS = {"word": 0, "prbs7": 1, "prbs31": 2, "1010": 3}
TIMEOUT_UNIT = 4096
SUM_LIMIT = 140

# failure register bits
TIMED_OUT = 0b01
OUT_OF_RANGE = 0b10

# tap_status bits
PRE_AT_MAXIMUM = 0b000100
POST_AT_MAXIMUM = 0b100000

# request encoding at tx_core: bit 0 increment, bit 1 decrement
REQUEST_BITS = {1: 0b01, -1: 0b10, 0: 0b00}

CK2_PS = 500
CK8_PS = 125

# the bench clock's 5 ps of duty distortion
CK8_HIGH_PS = 65


def settle_setting(params):
    """Settle register value (units of 4 ck2 cycles) covering the detector."""
    cycles = int(params.detector_settle_cycles)
    value = -(-cycles // 4)
    if not 1 <= value <= 255:
        raise ValueError(f"detector_settle_cycles {cycles} is outside the settle register's 4 to 1020 cycles")
    return value


_parameters = {}


def parameters(path=None):
    """The model's parameters, from LOGIC_PARAMS unless a path is given."""
    path = path or os.environ["LOGIC_PARAMS"]
    if path not in _parameters:
        _parameters[path] = Parameters.load(path)
    return _parameters[path]


class Bench:
    """Clocks, reset, register port and the closed loop of one case."""

    def __init__(self, dut):
        self.dut = dut
        self.link = None
        self.far_end = None
        self.comparator = None
        self.status = 0
        self.cycle = 0
        self.release_cycle = None
        self.state = "idle"
        self.entered = {}
        self.codes = []
        self.final = Event()
        self.limit = None

    async def start(self, divider_state=None):
        """Start ck2 directly, or ck8 through the divider from (ck4, ck2)."""
        dut = self.dut
        dut.rst_n.value = 1
        dut.word.value = 0
        dut.loop_in.value = 0
        dut.register_address.value = 0
        dut.register_write.value = 0
        dut.register_write_data.value = 0
        if divider_state is None:
            dut.use_divider.value = 0
            dut.ck8.value = 0
            Clock(dut.ck2_direct, CK2_PS, unit="ps").start()
        else:
            dut.use_divider.value = 1
            dut.ck2_direct.value = 0
            dut.divider.ck4.value = divider_state[0]
            dut.divider.ck2.value = divider_state[1]
            await Timer(10, unit="ps")
            Clock(dut.ck8, CK8_PS, unit="ps", period_high=CK8_HIGH_PS).start()
        await Timer(3 * CK2_PS, unit="ps")

    async def reset(self, params=None, far_end=None, comparator=None, **model):
        """Chip reset, released away from any ck2 edge and through the synchroniser.

        With params, the model is stepped from the first cycle in reset on.
        """
        self.dut.rst_n.value = 0
        await Timer(CK2_PS + 37, unit="ps")
        if params is not None:
            self.close(params, far_end, comparator, **model)
        await Timer(10 * CK2_PS, unit="ps")
        self.dut.rst_n.value = 1
        self.release_cycle = self.cycle
        await self.cycles(4)

    async def write(self, name, value):
        await FallingEdge(self.dut.ck2)
        self.dut.register_address.value = REGISTERS[name]
        self.dut.register_write_data.value = value
        self.dut.register_write.value = 1
        await FallingEdge(self.dut.ck2)
        self.dut.register_write.value = 0

    async def read(self, name):
        await FallingEdge(self.dut.ck2)
        self.dut.register_address.value = REGISTERS[name]
        await RisingEdge(self.dut.ck2)
        await FallingEdge(self.dut.ck2)
        return self.dut.dut.register_read_data.value.to_unsigned()

    def close(self, params, far_end=None, comparator=None, **model):
        """Step the model on every ck2 cycle from now on.

        far_end(bench, state, request) may replace the far end's requests and comparator(bench,
        decision) the model's decision.
        """
        self.link = Link(params, **{"seed": 1, **model})
        self.far_end = far_end
        self.comparator = comparator
        cocotb.start_soon(self._loop())

    async def _loop(self):
        # One step a ck2 cycle, taken at the falling edge: the outputs launched at the rising
        # edge have settled there, and the answers reach tx_core before the next rising edge.
        dut = self.dut
        edge = FallingEdge(dut.ck2)
        outputs = dut.loop_out
        inputs = dut.loop_in
        step = self.link.step
        last_codes = None
        while True:
            await edge
            self.cycle += 1
            value = outputs.value.to_unsigned()
            state = STATES.get((value >> STATE_SHIFT) & 15, "unknown")
            previous = self.state
            if state != previous:
                self.state = state
                self.entered.setdefault(state, self.cycle)
                # the far end is told when training starts, as a link-layer message would
                if state == "training":
                    self.link.restart_training()
                if state in FINAL:
                    self.final.set()
            pre = (value >> 21) & 15
            post = (value >> 25) & 63
            self.status = (value >> 40) & 63
            # a change seen now was decided in the state of the cycle before
            if (pre, post) != last_codes:
                last_codes = (pre, post)
                self.codes.append((self.cycle, previous, pre, post, self.status))
            result = step(
                d=value & 255,
                pre=pre,
                post=post,
                trim=(value >> 8) & 127,
                ost=(value >> 15) & 63,
                swap=bool((value >> 32) & 1),
                tie=bool((value >> 33) & 1),
                strobe=bool((value >> 34) & 1),
                bias_en=bool((value >> 31) & 1),
            )
            request = (result.request_valid, result.pre_request, result.post_request, result.done)
            if self.far_end is not None:
                request = self.far_end(self, state, request)
            valid, pre_request, post_request, done = request
            decision = result.decision
            if self.comparator is not None:
                decision = self.comparator(self, decision)
            inputs.value = (
                decision
                | int(bool(valid)) << 1
                | REQUEST_BITS[pre_request] << 2
                | REQUEST_BITS[post_request] << 4
                | int(bool(done)) << 6
            )
            if self.limit is not None and self.cycle >= self.limit:
                self.final.set()

    async def finish(self, cycles):
        """Wait for mission or a failure state, at most cycles from now."""
        self.limit = self.cycle + cycles
        if self.state not in FINAL:
            self.final.clear()
            await self.final.wait()
        self.limit = None
        return self.state

    async def cycles(self, count):
        await ClockCycles(self.dut.ck2, count, rising=False)

    async def bring_up(self, params, cycles, divider_state=None, far_end=None, comparator=None, registers=None,
                       **model):
        """Clocks, reset, settle register, any other registers and start, then run to a final state."""
        await self.start(divider_state)
        await self.reset(params, far_end, comparator, **model)
        await self.write("settle", settle_setting(params))
        for name, value in (registers or {}).items():
            await self.write(name, value)
        await self.write("control", 1)
        return await self.finish(cycles)

    def spent(self, first, last):
        """Cycles from entering state first to entering state last."""
        return self.entered[last] - self.entered[first]

    def mission_cycles(self):
        return self.entered["mission"] - self.release_cycle

    def trace(self):
        """[update, pre, post] for each code change applied in training."""
        rows = [(pre, post) for _, state, pre, post, _ in self.codes if state == "training"]
        return [[index + 1, pre, post] for index, (pre, post) in enumerate(rows)]
