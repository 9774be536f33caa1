import math

import numpy as np
from scipy.special import log_ndtr, logsumexp

from .parameters import TAPS, ModelError
from .response import OFFSETS, SIGNS, mismatch, responses, slot_starts, tap_currents

RANDOM_JITTER = 0.3e-12
TARGET = 1e-12
FLOOR = -40.0
CENTRAL = 2
BIN = 20e-6
RESOLUTION = 16
PHASES = 48
EDGE_STEPS = 8
LOG10 = math.log(10)


def central_patterns():
    """Every pattern of the central block's bits and the neighbour on each side that fixes its edges."""
    width = 2 * CENTRAL + 3
    return (np.arange(2 ** width)[:, None] >> np.arange(width)) & 1


class Cursors:
    """Far-end contributions to the sample of a bit n of one parity, for the bits n + j around it.

    Bit n + j adds s pulses[j] (s = +-1), the pulse response built from rising steps at the nominal
    edges. Earlier bits (j < 0) give the post-cursors and later bits (j > 0) the pre-cursors. An edge
    into bit n + j adds rise[j] or fall[j] to that, for its own step shape and the pulse-width
    distortion, and has the slope slope_rise[j] or slope_fall[j] on each tap.
    """

    def __init__(self, model, currents, even_odd, pulse_width, parity, phase):
        sample = parity * model.ui + phase
        # every earlier bit that the far-end step still reaches and every later bit whose edge can come
        # before the sample, but never fewer than the central block and a neighbour on each side
        earlier = int(math.ceil(model.length * model.sample / model.ui)) + 3
        later = max(int(math.ceil(sample / model.ui)) + 2, CENTRAL + 2)
        self.lags = np.arange(-earlier, later + 1)
        self.pulses = np.zeros(self.lags.size)
        self.rise = np.zeros(self.lags.size)
        self.fall = np.zeros(self.lags.size)
        self.slope_rise = np.zeros((self.lags.size, 3))
        self.slope_fall = np.zeros((self.lags.size, 3))
        for column, tap in enumerate(TAPS):
            scale = SIGNS[tap] * currents[tap]
            # bit n + j rides on this tap in slot n + j - offset, whose start is the edge into it
            slot = parity + self.lags - OFFSETS[tap]
            start, stop = slot_starts(slot, model.ui, even_odd), slot_starts(slot + 1, model.ui, even_odd)
            age = sample - start
            rising, falling = model.steps[tap, "rise"], model.steps[tap, "fall"]
            self.pulses += scale * (model.at(rising, age) - model.at(rising, sample - stop))
            # the pulses are built from rising steps, so each edge adds its difference from them
            self.rise += 2 * scale * (model.at(rising, age + pulse_width / 2) - model.at(rising, age))
            self.fall += -2 * scale * (model.at(falling, age - pulse_width / 2) - model.at(rising, age))
            self.slope_rise[:, column] = 2 * scale * model.at(model.slopes[tap, "rise"], age + pulse_width / 2)
            self.slope_fall[:, column] = -2 * scale * model.at(model.slopes[tap, "fall"], age - pulse_width / 2)
        self.slots = parity + self.lags[:, None] - np.array([OFFSETS[tap] for tap in TAPS])


def block_levels(cursors, jitter):
    """Value and noise variance from jitter of every central pattern, and the outer cursors.

    Edges that touch an outer bit on one side count at half weight, and edges between outer bits
    at a quarter, since each has that chance of being there.
    """
    patterns = central_patterns()
    lags = cursors.lags
    first = np.searchsorted(lags, -CENTRAL - 1)
    width = patterns.shape[1]
    signs = 2.0 * patterns - 1
    values = signs @ cursors.pulses[first: first + width]

    # edges inside the pattern
    rises = (patterns[:, 1:] > patterns[:, :-1]).astype(float)
    falls = (patterns[:, 1:] < patterns[:, :-1]).astype(float)
    edges = slice(first + 1, first + width)
    values += rises @ cursors.rise[edges] + falls @ cursors.fall[edges]

    # edges between an outer bit and the pattern's end bits
    before, after = first, first + width
    values += 0.5 * np.where(patterns[:, 0] == 1, cursors.rise[before], cursors.fall[before])
    values += 0.5 * np.where(patterns[:, -1] == 1, cursors.fall[after], cursors.rise[after])
    outer_edges = np.ones(lags.size, dtype=bool)
    outer_edges[before: after + 1] = False
    values += 0.25 * (cursors.rise[outer_edges].sum() + cursors.fall[outer_edges].sum())

    # random jitter of each clock edge, shared by the taps whose edges fall in that slot
    slots = cursors.slots[edges]
    slopes = rises[:, :, None] * cursors.slope_rise[edges] + falls[:, :, None] * cursors.slope_fall[edges]
    variance = np.zeros(len(patterns))
    for slot in np.unique(slots):
        variance += (slopes * (slots == slot)).sum(axis=(1, 2)) ** 2
    variance *= jitter ** 2

    outer = np.ones(lags.size, dtype=bool)
    outer[first: first + width] = False
    return patterns, values, variance, cursors.pulses[outer]


def halved(pdf):
    """A pdf centred on its middle bin, moved to bins twice as wide, odd bins shared between neighbours."""
    if pdf.size // 2 % 2:
        pdf = np.pad(pdf, 1)
    coarse = pdf[0::2].copy()
    coarse[:-1] += 0.5 * pdf[1::2]
    coarse[1:] += 0.5 * pdf[1::2]
    return coarse


def isi_pdf(outer):
    """pdf of the sum of +-c over the outer cursors, on a grid of at most BIN, with linear sharing.

    The cursors are added smallest first, each on a grid at least RESOLUTION times finer than itself,
    and the grid is coarsened by halves up to BIN as they grow. Sharing a cursor between two bins
    widens the sum, so on a grid of BIN the many sub-bin cursors of a long tail would reach several
    bins past their true sum at 1e-12.
    """
    magnitudes = np.sort(np.abs(outer[np.abs(outer) > 1e-3 * BIN]))
    step = BIN
    if magnitudes.size:
        step *= 2.0 ** min(0, math.floor(math.log2(magnitudes[0] / (RESOLUTION * BIN))))
    pdf = np.ones(1)
    for value in magnitudes:
        while 2 * step <= BIN and value >= 2 * RESOLUTION * step:
            pdf = halved(pdf)
            step *= 2
        whole = int(value / step)
        part = value / step - whole
        moved = np.zeros(pdf.size + 2 * whole + 2)
        for shift, weight in ((whole, 1 - part), (whole + 1, part)):
            for sign in (1, -1):
                first = whole + 1 + sign * shift
                moved[first: first + pdf.size] += 0.5 * weight * pdf
        pdf = moved
    grid = (np.arange(pdf.size) - pdf.size // 2) * step
    keep = pdf > 1e-300
    return grid[keep], pdf[keep]


class Decisions:
    """Log probabilities of a wrong decision at one sampling instant, against the threshold."""

    def __init__(self, params, currents, even_odd, pulse_width, phase, jitter, noise):
        model = responses(params)
        self.parts = []
        for parity in (0, 1):
            cursors = Cursors(model, currents, even_odd, pulse_width, parity, phase)
            patterns, values, variance, outer = block_levels(cursors, jitter)
            grid, pdf = isi_pdf(outer)
            sigma = np.sqrt(variance + noise ** 2)
            main = patterns[:, CENTRAL + 1] == 1
            self.parts.append((values, sigma, main, grid, np.log(pdf)))

    def log_error(self, threshold, ones):
        """ln of the chance that a one falls under (or a zero over) threshold, over both parities."""
        terms = []
        for values, sigma, main, grid, log_pdf in self.parts:
            chosen = main if ones else ~main
            level = values[chosen][:, None] + grid[None, :]
            margin = (level - threshold) if ones else (threshold - level)
            sigma_chosen = np.maximum(sigma[chosen], 1e-9)[:, None]
            terms.append(log_ndtr(-margin / sigma_chosen) + log_pdf[None, :] - math.log(chosen.sum()))
        return float(logsumexp(np.concatenate([term.ravel() for term in terms]))) - math.log(2)

    def log_ber(self, threshold=0.0):
        return float(np.logaddexp(self.log_error(threshold, True), self.log_error(threshold, False))) - math.log(2)


def contour(decisions, ones, target, span):
    """Threshold at which the ones' (or zeros') share of the error rate reaches target, by bisection."""
    goal = math.log(target)
    low, high = -span, span
    for _ in range(40):
        middle = (low + high) / 2
        # errors of ones grow as the threshold rises, errors of zeros as it falls
        above = decisions.log_error(middle, ones) - math.log(2) > goal
        if above == ones:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def statistical_eye(params, pre, post, trim, jitter_rms=RANDOM_JITTER, noise_rms=None, pulse_width_ps=0.0,
                    extra_mismatch_ps=0.0, target=TARGET, phases=PHASES):
    """Statistical far-end eye of the hybrid method, estimated at the codes and trim.

    The central block (the main bit and CENTRAL bits on each side) is summed from the taps' separate
    rising and falling step responses at their even or odd edge times, so duty-cycle distortion and
    pulse-width jitter appear. Every other cursor is folded in as a pulse-response pdf: the
    post-cursors of all earlier bits that the far-end step reaches (at least 128 UI) and the
    pre-cursors of the later bits whose edges come before the sample. The estimate assumes jitter_rms
    of Gaussian random jitter on every transmitter edge, applied through the slope of its step, and
    Gaussian noise of noise_rms at the far end (the driver's .noise figure unless given). The sampling
    clock runs at one UI and the threshold is 0 V.

    Returns eye_height (V, peak to peak differential) and eye_width_ui at target, ber_log10 at the
    eye centre (log10, never under FLOOR), and the bathtub (phase in UI from the eye centre, log10 BER).
    """
    if not 0 < target < 0.5:
        raise ModelError("the target error rate lies outside 0 to 0.5")
    if jitter_rms < 0 or (noise_rms is not None and noise_rms < 0):
        raise ModelError("jitter and noise must not be negative")
    if phases < 8:
        raise ModelError("a bathtub needs at least 8 phases")
    noise = params.noise_rms_volts if noise_rms is None else noise_rms
    model = responses(params)
    currents = tap_currents(params, pre, post)
    even_odd = mismatch(params, trim, extra_mismatch_ps)
    pulse_width = pulse_width_ps * 1e-12
    ui = params.ui

    def log_ber(offset):
        decisions = Decisions(params, currents, even_odd, pulse_width, model.peak + offset * ui, jitter_rms, noise)
        return decisions.log_ber() / LOG10

    offsets = np.linspace(-1.0, 1.0, phases + 1)
    log_bers = np.array([log_ber(offset) for offset in offsets])
    goal = math.log10(target)
    best = int(np.argmin(log_bers))
    width, centre = 0.0, offsets[best]
    if log_bers[best] <= goal:
        # each edge of the open region, refined by bisection between its last open and first closed phase
        edges = []
        for direction in (-1, 1):
            inside = best
            while 0 <= inside + direction < offsets.size and log_bers[inside + direction] <= goal:
                inside += direction
            if not 0 <= inside + direction < offsets.size:
                edges.append(offsets[inside])
                continue
            low, high = offsets[inside], offsets[inside + direction]
            for _ in range(EDGE_STEPS):
                middle = (low + high) / 2
                if log_ber(middle) <= goal:
                    low = middle
                else:
                    high = middle
            edges.append((low + high) / 2)
        width = min(edges[1] - edges[0], 1.0)
        centre = (edges[0] + edges[1]) / 2

    decisions = Decisions(params, currents, even_odd, pulse_width, model.peak + centre * ui, jitter_rms, noise)
    centre_log = decisions.log_ber() / LOG10
    span = 2 * (abs(currents["main"]) + abs(currents["pre"]) + abs(currents["post"])) * abs(model.final) + 0.01
    if centre_log <= math.log10(target):
        height = contour(decisions, True, target, span) - contour(decisions, False, target, span)
    else:
        height = 0.0
    return {
        "eye_height": float(max(height, 0.0)),
        "eye_width_ui": float(width),
        "ber_log10": float(max(centre_log, FLOOR)),
        "centre_ui": float(centre),
        "bathtub": {"phase_ui": [float(value) for value in offsets - centre],
                    "ber_log10": [float(value) for value in np.maximum(log_bers, FLOOR)]},
        "target": target, "jitter_rms": jitter_rms, "noise_rms": noise,
    }


def plot_bathtub(estimate, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=72)
    axes.plot(estimate["bathtub"]["phase_ui"], estimate["bathtub"]["ber_log10"], color="tab:blue")
    axes.axhline(math.log10(estimate["target"]), color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("sampling phase (UI from eye centre)")
    axes.set_ylabel("log10 BER (estimate)")
    axes.set_ylim(FLOOR, 0)
    axes.set_title(f"{title}: {1e3 * estimate['eye_height']:.1f} mV, {estimate['eye_width_ui']:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
