import operator

import numpy as np

from .parameters import EDGES, TAPS, ModelError

# a tap's sign at the pad and the bit that it carries in slot n, relative to n
SIGNS = {"pre": -1.0, "main": 1.0, "post": -1.0}
OFFSETS = {"pre": 1, "main": 0, "post": -1}
LIMITS = {"d": 255, "pre": 15, "post": 63, "trim": 127, "ost": 63}


def checked_code(name, value):
    try:
        value = operator.index(value)
    except TypeError:
        raise ModelError(f"{name} must be an integer, not {value!r}") from None
    if not 0 <= value <= LIMITS[name]:
        raise ModelError(f"{name} {value} lies outside 0 to {LIMITS[name]}")
    return value


def tap_currents(params, pre, post, enabled=True):
    """Current of each tap (A) at the codes, from the characterised current of every code bit."""
    pre, post = checked_code("pre", pre), checked_code("post", post)
    if not enabled:
        return {tap: 0.0 for tap in TAPS}
    pre_bits = [(pre >> bit) & 1 for bit in range(4)]
    post_bits = [(post >> bit) & 1 for bit in range(6)]
    main = params.main_zero_current - np.dot(pre_bits, params.main_pre_bit_currents) \
        - np.dot(post_bits, params.main_post_bit_currents)
    return {"pre": float(np.dot(pre_bits, params.pre_bit_currents)), "main": float(main),
            "post": float(np.dot(post_bits, params.post_bit_currents))}


def mismatch(params, trim, extra_ps=0.0):
    """Even UI minus odd UI at the pad (s): DCC trim table, ck8 to pad, and any planted extra."""
    trim = checked_code("trim", trim)
    return (params.trim_mismatch_ps[trim] + params.pad_mismatch_ps + extra_ps) * 1e-12


def slot_starts(slots, ui, even_odd):
    """Start of each slot: an even slot lasts ui + even_odd / 2 and an odd one ui - even_odd / 2."""
    slots = np.asarray(slots)
    return slots * ui + np.where(slots % 2 == 1, even_odd / 2, 0.0)


class Responses:
    """Far-end step responses of each tap's rising and falling current step, on the sample grid.

    Step response S(t) is the far-end voltage after the tap's normalised pad current step of 1 A at
    t = 0, so a tap of current I whose data rises adds 2 I S(t - t_edge) to the far end.
    """

    def __init__(self, params):
        self.sample = params.sample_period
        self.ui = params.ui
        far = np.asarray(params.far_end_step, dtype=float)
        self.final = float(far[-1])
        self.length = far.size
        self.steps = {}
        self.slopes = {}
        self.delays = {}
        for tap in TAPS:
            for edge in EDGES:
                current = np.asarray(params.pad_steps[tap][edge], dtype=float)
                self.steps[tap, edge] = np.convolve(np.diff(current, prepend=0.0), far)[: far.size] \
                    + (1.0 - current[-1]) * far
                # area above the step: its delay as the duty path sees it
                self.delays[tap, edge] = float(np.sum(1.0 - current) * self.sample)
            self.steps[tap, "mean"] = (self.steps[tap, "rise"] + self.steps[tap, "fall"]) / 2
            for edge in EDGES:
                self.slopes[tap, edge] = np.gradient(self.steps[tap, edge], self.sample)
        self.time = np.arange(far.size) * self.sample
        # the main pulse's peak, taken as the middle of its top 1% so that a flat top counts as a whole
        main = self.steps["main", "mean"]
        pulse = main - self.at(main, self.time - self.ui)
        top = np.nonzero(pulse >= 0.99 * pulse.max())[0]
        self.peak = float(self.time[top[0]] + self.time[top[-1]]) / 2

    def at(self, step, time):
        """A step response at arbitrary times, 0 before its edge and settled after its end."""
        return np.interp(time, self.time, step, left=0.0, right=step[-1])

    def pulse(self, tap, time, start, stop):
        """Mean-edge pulse response of a tap for a bit from start to stop, sampled at time."""
        step = self.steps[tap, "mean"]
        return self.at(step, time - start) - self.at(step, time - stop)


def responses(params):
    """Responses of params, built once and kept with them."""
    cached = params.__dict__.get("_responses")
    if cached is None:
        cached = Responses(params)
        params.__dict__["_responses"] = cached
    return cached


def tap_edges(bits, offset, count):
    """(slot, rising) of every edge of a tap that carries bit n + offset in slot n, up to slot count - 1,
    with zeros before bit 0 and the last bit held after the end."""
    bits = np.asarray(bits, dtype=np.int8)
    slots = np.arange(-2, count)
    index = slots + offset
    levels = np.where(index < 0, 0, bits[np.clip(index, 0, bits.size - 1)])
    change = np.nonzero(np.diff(levels))[0] + 1
    return slots[change], levels[change] == 1


def far_end_wave(params, bits, pre, post, trim, start=0.0, step=1e-12, pulse_width_ps=0.0, extra_mismatch_ps=0.0):
    """Far-end differential waveform of exactly these bits, bit 0 first and even, with no jitter or noise.

    Each tap adds its own rising or falling step at each edge of the data it carries, placed at the
    even or odd edge time that the trim gives, with ones wider than zeros by pulse_width_ps. The line
    rests at the level of zeros before bit 0 and holds the last bit after the end. Time 0 is the data
    edge of bit 0 at the driver's mux input.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ModelError("bits must be a non-empty sequence of 0 and 1")
    if step <= 0:
        raise ModelError("the time step must be positive")
    model = responses(params)
    currents = tap_currents(params, pre, post)
    even_odd = mismatch(params, trim, extra_mismatch_ps)
    count = bits.size
    time = start + np.arange(0.0, (count + 1) * params.ui + model.length * model.sample, step)
    wave = np.zeros(time.size)
    settled = np.zeros(time.size + 1)
    for tap in TAPS:
        scale = SIGNS[tap] * currents[tap]
        wave -= scale * model.final
        slots, rising = tap_edges(bits, OFFSETS[tap], count)
        moments = slot_starts(slots, params.ui, even_odd) + np.where(rising, -0.5, 0.5) * pulse_width_ps * 1e-12
        for moment, up in zip(moments, rising):
            edge = "rise" if up else "fall"
            weight = 2 * scale if up else -2 * scale
            first = int(np.searchsorted(time, moment))
            last = int(np.searchsorted(time, moment + model.time[-1]))
            wave[first:last] += weight * model.at(model.steps[tap, edge], time[first:last] - moment)
            settled[last] += weight * model.steps[tap, edge][-1]
    return time, wave + np.cumsum(settled)[:-1]
