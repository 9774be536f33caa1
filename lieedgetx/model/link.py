import math
from dataclasses import dataclass

import numpy as np

from .parameters import STEP_PERIOD, TAPS, ModelError
from .response import OFFSETS, SIGNS, checked_code, mismatch, responses, slot_starts, tap_currents

BITS = 8
PRE_CURSORS = 3
POST_CURSORS = 128
HISTORY = POST_CURSORS + 2 * BITS
NOISE_BLOCK = 4096

# sign-sign LMS at the far end
BLOCK_STEPS = 32
HOLD_FRACTION = 1 / 16
LEVEL_STEP = 1 / 64
SETTLED_BLOCKS = 8
SETTLED_SPAN = 2


@dataclass(slots=True)
class StepResult:
    decision: int
    request_valid: bool
    pre_request: int
    post_request: int
    done: bool


def window_bits():
    """Bits b[-2], b[-1], b[0..7], b[8] of every 11-bit index, one row an index."""
    return (np.arange(2048)[:, None] >> np.arange(11)) & 1


class Link:
    """The transmitter's duty path and a far-end receiver, one ck2 cycle (8 UI) a step.

    Duty path: the pad's mean differential over each byte follows from its bits, the even and odd
    slot lengths (DCC trim table, ck8 to pad mismatch, extra_mismatch_ps) and the pulse-width
    distortion, through the detector's two poles to the comparator. On each rising edge of strobe
    the comparator decides whether the detector's output exceeds its trip point at ost plus
    comparator_offset_mv. The swap gate sits between the two poles and negates the second pole's
    input, and tie sets that input to zero.

    Far end: each bit's sample at the main pulse's peak, from the cursors at the codes and trim in
    use plus the driver's noise, feeds a data-aided sign-sign LMS. The error against an adaptive data level is
    correlated with the next bit (pre) and the previous bit (post) over a block of 256 bits, and a
    vote under a sixteenth of the block holds. Training is done once each tap's code has stayed
    within two codes over the last eight blocks.

    The detector and the far end take a byte one step after it is given, once the bits after it
    are known.
    """

    def __init__(self, params, seed=1, comparator_offset_mv=0.0, pulse_width_ps=0.0, extra_mismatch_ps=0.0):
        for name, value in (("comparator_offset_mv", comparator_offset_mv), ("pulse_width_ps", pulse_width_ps),
                            ("extra_mismatch_ps", extra_mismatch_ps)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number")
        self.params = params
        self.model = responses(params)
        self.random = np.random.default_rng(seed)
        self.offset = comparator_offset_mv * 1e-3
        self.pulse_width = pulse_width_ps * 1e-12
        self.extra_ps = extra_mismatch_ps
        self.trips = np.interp(np.arange(64), params.comparator_codes, params.comparator_trip_volts)
        self.decay = [math.exp(-STEP_PERIOD / tau) for tau in (params.detector_tau_slow, params.detector_tau_fast)]
        self.window_bits = window_bits()
        self.byte_signs = 2.0 * ((np.arange(256)[:, None] >> np.arange(BITS)) & 1) - 1
        self.units = {}
        self.first_pole = 0.0
        self.second_pole = 0.0
        self.decision = 0
        self.strobe = False
        self.settings = None
        self.bytes = (0, 0)
        self.history = -np.ones(HISTORY)
        self.noise = np.empty((0, BITS))
        self.noise_index = 0
        # the judged byte sits after POST_CURSORS older bits; rows give its next, previous and own bits
        judged = POST_CURSORS + np.arange(BITS)
        self.neighbours = np.array([judged + 1, judged - 1, judged])
        self.restart_training()

    def restart_training(self):
        self.votes = np.zeros(3)
        self.block_steps = 0
        self.level = None
        self.level_sum = 0.0
        self.code_history = []
        self.done = False

    def _unit_tables(self, trim):
        """Per tap and per ampere at this trim: each byte's pad area (V s / ohm) and far-end cursor rows."""
        if trim in self.units:
            return self.units[trim]
        model, ui = self.model, self.params.ui
        even_odd = mismatch(self.params, trim, self.extra_ps)
        lengths = ui + np.where(np.arange(BITS) % 2 == 0, even_odd / 2, -even_odd / 2)
        areas, matrices = [], []
        lags = np.arange(-PRE_CURSORS, POST_CURSORS + 1)
        for tap in TAPS:
            offset = OFFSETS[tap]

            # byte's area under the tap's current, its edges moved by their own delays and the pulse width
            levels = self.window_bits[:, 2 + offset: 2 + offset + BITS]
            before = self.window_bits[:, 1 + offset: 1 + offset + BITS]
            rising = (levels > before).sum(axis=1)
            falling = (levels < before).sum(axis=1)
            shift_rise = -self.pulse_width / 2 + model.delays[tap, "rise"]
            shift_fall = self.pulse_width / 2 + model.delays[tap, "fall"]
            areas.append(SIGNS[tap] * ((2 * levels - 1) @ lengths - 2 * rising * shift_rise + 2 * falling * shift_fall))

            # cursor j of bit n weighs bit n - j, carried by this tap in slot n - j - offset
            matrix = np.zeros((BITS, HISTORY))
            for parity in (0, 1):
                slot = parity - lags - offset
                start, stop = slot_starts(slot, ui, even_odd), slot_starts(slot + 1, ui, even_odd)
                cursors = SIGNS[tap] * model.pulse(tap, parity * ui + model.peak, start, stop)
                for bit in range(parity, BITS, 2):
                    matrix[bit, bit: bit + lags.size] = cursors[::-1]
            matrices.append(matrix)
        self.units[trim] = (np.array(areas), np.array(matrices))
        return self.units[trim]

    def _tables(self, pre, post, trim, bias_en):
        currents = tap_currents(self.params, pre, post, bias_en)
        weights = np.array([currents[tap] for tap in TAPS])
        areas, matrices = self._unit_tables(trim)
        pad = self.params.pad_resistance * (weights @ areas) / (BITS * self.params.ui)
        return pad, np.tensordot(weights, matrices, axes=1)

    def step(self, d, pre, post, trim, ost, swap, tie, strobe, bias_en):
        d = checked_code("d", d)
        pre, post = checked_code("pre", pre), checked_code("post", post)
        trim, ost = checked_code("trim", trim), checked_code("ost", ost)
        settings = (pre, post, trim, bool(bias_en))
        if settings != self.settings:
            self.pad, self.matrix = self._tables(*settings)
            if self.settings is not None and settings[:2] != self.settings[:2]:
                self.votes[:] = 0
                self.block_steps = 0
            self.settings = settings

        previous, older = self.bytes
        self.bytes = (d, previous)
        pad = self.pad[(older >> 6) | (previous << 2) | ((d & 1) << 10)]

        # detector poles, with the swap and tie gates between them
        first = self.decay[0] * self.first_pole + (1 - self.decay[0]) * pad
        between = 0.0 if tie else (-0.5 if swap else 0.5) * (first + self.first_pole)
        self.first_pole = first
        self.second_pole = self.decay[1] * self.second_pole + (1 - self.decay[1]) * between
        if strobe and not self.strobe:
            detected = self.params.detector_gain * self.second_pole
            self.decision = int(detected > self.trips[ost] + self.offset)
        self.strobe = bool(strobe)

        return self._far_end(d, pre, post)

    def _far_end(self, following, pre, post):
        history = self.history
        history[:-BITS] = history[BITS:]
        history[-BITS:] = self.byte_signs[following]
        if self.noise_index == len(self.noise):
            self.noise = self.params.noise_rms_volts * self.random.standard_normal((NOISE_BLOCK, BITS))
            self.noise_index = 0
        samples = self.matrix @ history + self.noise[self.noise_index]
        self.noise_index += 1

        sent = history[self.neighbours]
        if self.level is None:
            self.level_sum += np.abs(samples).mean()
        else:
            self.votes += sent @ np.sign(samples - self.level * sent[2])
        self.block_steps += 1
        if self.block_steps < BLOCK_STEPS:
            return StepResult(self.decision, False, 0, 0, self.done)

        self.block_steps = 0
        if self.level is None:
            self.level = self.level_sum / BLOCK_STEPS
            return StepResult(self.decision, False, 0, 0, self.done)
        hold = HOLD_FRACTION * BLOCK_STEPS * BITS
        requests = [int(np.sign(vote)) if abs(vote) >= hold else 0 for vote in self.votes]
        self.level *= 1 + LEVEL_STEP * requests[2]
        self.votes[:] = 0
        self.code_history = (self.code_history + [(pre, post)])[-SETTLED_BLOCKS:]
        if len(self.code_history) == SETTLED_BLOCKS:
            spans = np.ptp(np.array(self.code_history), axis=0)
            self.done = self.done or bool(np.all(spans <= SETTLED_SPAN))
        return StepResult(self.decision, True, requests[0], requests[1], self.done)
