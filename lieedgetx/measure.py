"""Waveform measurements of the lane: crossings, bit alignment, eye and energy."""

import numpy as np


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("a waveform needs two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time runs backwards")
    return time, value


def crossings(time, value, level=0.0, edge="both"):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def longest_run(flags):
    """(start, length) of the longest run of true flags, the first of equal runs; (None, 0) if none."""
    flags = np.asarray(flags, dtype=bool)
    best_start, best_length, start = None, 0, None
    for index, flag in enumerate(np.append(flags, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


def align(time, wave, bits, ui, phases=32):
    """Delay from the first bit's launch slot to its sampling point, by correlation with the bits sent.

    Bit n is taken to lie at time[0] + n * ui + delay. The best match must agree in sign with at least
    half of the waveform's swing over the bits, so an inverted or unrelated lane does not align.
    Samples past the end of the waveform count as zero.
    """
    time, wave = _checked(time, wave)
    signs = 2.0 * np.asarray(bits, dtype=float) - 1.0
    best_score, best_delay = -np.inf, None
    for phase in np.arange(phases) * ui / phases:
        samples = np.interp(np.arange(time[0] + phase, time[-1], ui), time, wave)
        samples = np.pad(samples, (0, signs.size))
        score = np.correlate(samples, signs, mode="valid")
        swing = np.convolve(np.abs(samples), np.ones(signs.size), mode="valid")
        quality = np.divide(score, swing, out=np.zeros_like(score), where=swing > 0)
        shift = int(np.argmax(score))
        if quality[shift] >= 0.5 and score[shift] > best_score:
            best_score, best_delay = score[shift], shift * ui + phase
    if best_delay is None:
        raise ValueError("the waveform does not correlate with the bits sent")
    return best_delay


def eye(time, wave, bits, ui, compare, steps=200):
    """Eye of the compared bits, and the bit errors at its centre.

    compare holds the indices of the bits that are judged. A compared bit whose sample falls outside
    the waveform counts as an error and is not checked.
    """
    time, wave = _checked(time, wave)
    bits = np.asarray(bits, dtype=np.int8)
    compare = np.asarray(compare, dtype=int)
    if compare.size == 0:
        raise ValueError("no bits to compare")
    delay = align(time, wave, bits, ui)

    ones, zeros = bits[compare] == 1, bits[compare] == 0

    def sample(offset):
        """Samples of the compared bits at offset, which of them lie on the waveform, and the height."""
        at = time[0] + compare * ui + offset
        inside = (at >= time[0]) & (at <= time[-1])
        samples = np.interp(at, time, wave)
        height = samples[ones & inside].min(initial=np.inf) - samples[zeros & inside].max(initial=-np.inf)
        return samples, inside, height

    offsets = delay + np.linspace(-ui, ui, 2 * steps + 1)
    heights = np.array([sample(offset)[2] for offset in offsets])
    start, length = longest_run(heights > 0)
    if length:
        centre = offsets[start] + (length - 1) / 2 * (offsets[1] - offsets[0])
        width = min(length * (offsets[1] - offsets[0]) / ui, 1.0)
    else:
        centre, width = delay, 0.0

    samples, inside, height = sample(centre)
    decided = (samples > 0).astype(np.int8)
    errors = int(np.count_nonzero((decided != bits[compare]) & inside) + np.count_nonzero(~inside))
    return {
        "bit_errors": errors,
        "bits_checked": int(np.count_nonzero(inside)),
        "eye_height": float(height),
        "eye_width_ui": float(width),
        "centre": float(time[0] + centre),
        "delay": float(delay),
    }


def delivered_energy(time, volts, branch_current, start, stop):
    """Energy that a source delivers between start and stop.

    branch_current follows ngspice: positive into the source's positive terminal, so a source that
    delivers power shows a negative current.
    """
    time, volts = _checked(time, volts)
    _, current = _checked(time, branch_current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the energy window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = -np.interp(grid, time, volts) * np.interp(grid, time, current)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)


def ui_mismatch(time, wave, bits, ui, first, count=254, level=0.0, period=127):
    """Even UI minus odd UI (s) from the crossings of level at the boundaries that begin bits first to
    first + count - 1, rising and falling edges together. Bit n is even when n is.

    The crossings set the UI grid and the data sets the latency and parity: every bit sent from
    first - 1 on must read as sent at its centre, a boundary between unequal bits must hold
    exactly one crossing of the right direction and one between equal bits none. count is a whole
    number of double periods of the pattern, so that every boundary occurs at both parities. The
    pulse width is the mean falling offset minus the mean rising offset (ones wider than zeros).
    """
    if count <= 0 or count % (2 * period):
        raise ValueError(f"{count} boundaries are not a whole number of double periods of {period} bits")
    offsets, edges, start = _boundary_offsets(time, wave, bits, ui, first, count, level)
    even, odd = np.mean(offsets[0]), np.mean(offsets[1])
    return {"mismatch": float(2 * (odd - even)), "pulse_width": float(np.mean(edges[0]) - np.mean(edges[1])),
            "start": start, "crossings": len(offsets[0]) + len(offsets[1]), "bits_read": count + 1}


def _boundaries(time, wave, bits, ui, first, count, level):
    """Bit index and crossing offset of each boundary between unequal bits among those that begin
    bits first to first + count - 1, against one UI grid fitted to the crossings (see ui_mismatch)."""
    time, wave = _checked(time, wave)
    bits = np.asarray(bits, dtype=np.int8)
    if count <= 0:
        raise ValueError("no boundaries to read")
    if first < 1 or first + count > bits.size:
        raise ValueError(f"bits {first - 1} to {first + count - 1} are not all among the {bits.size} bits sent")
    rising = crossings(time, wave, level, "rise")
    falling = crossings(time, wave, level, "fall")
    moments = np.concatenate([rising, falling])
    if moments.size < count // 4:
        raise ValueError(f"the waveform crosses {level:g} {moments.size} times, too few for {count} boundaries")

    def grid(moments):
        angle = np.exp(2j * np.pi * moments / ui).mean()
        if abs(angle) < 0.5:
            raise ValueError("the crossings do not lie on a grid of one UI")
        return ui * np.angle(angle) / (2 * np.pi)

    phase = grid(moments)
    for _ in range(2):
        slots = np.arange(np.ceil((time[0] - phase) / ui), np.floor((time[-1] - phase) / ui)).astype(int)
        decided = (np.interp(phase + (slots + 0.5) * ui, time, wave) > level).astype(np.int8)
        # every bit sent from first - 1 on, so that a pattern sent for more than one period still
        # matches the pad at one latency alone
        sent = bits[first - 1:]
        if decided.size < sent.size:
            raise ValueError(f"the waveform holds {decided.size} bits, fewer than the {sent.size} read")
        windows = np.lib.stride_tricks.sliding_window_view(decided, sent.size)
        matches = np.nonzero(np.all(windows == sent, axis=1))[0]
        if matches.size != 1:
            raise ValueError("the bits at the pad do not match the bits sent" if matches.size == 0
                             else "the bits sent match the pad at more than one latency")
        # slot of the boundary that begins bit 0
        start = slots[matches[0]] - (first - 1)
        boundaries = phase + (start + np.arange(first, first + count)) * ui
        inside = (moments > boundaries[0] - ui / 2) & (moments < boundaries[-1] + ui / 2)
        phase = grid(moments[inside])

    index = np.arange(first, first + count)
    slot = np.rint((moments - phase) / ui).astype(int) - start
    direction = np.concatenate([np.ones(rising.size, dtype=np.int8), np.zeros(falling.size, dtype=np.int8)])
    read = []
    for n in index:
        found = np.nonzero(slot == n)[0]
        if bits[n] == bits[n - 1]:
            if found.size:
                raise ValueError(f"the pad crosses {level:g} between equal bits {n - 1} and {n}")
            continue
        if found.size != 1 or direction[found[0]] != bits[n]:
            raise ValueError(f"the boundary before bit {n} holds no single crossing of the right direction")
        read.append((n, moments[found[0]] - phase - (start + n) * ui))
    numbers = np.array([n for n, _ in read], dtype=int)
    offsets = np.array([offset for _, offset in read])
    if numbers.size == 0 or len(set(numbers % 2)) < 2 or len(set(bits[numbers])) < 2:
        raise ValueError("the boundaries read hold no crossing of one parity or one direction")
    return numbers, offsets, float(phase + start * ui)


def _boundary_offsets(time, wave, bits, ui, first, count, level):
    """Crossing offsets of the boundaries read (see _boundaries), by parity and by the bit that the
    edge begins."""
    numbers, values, start = _boundaries(time, wave, bits, ui, first, count, level)
    bits = np.asarray(bits, dtype=np.int8)
    offsets = {parity: list(values[numbers % 2 == parity]) for parity in (0, 1)}
    edges = {bit: list(values[bits[numbers] == bit]) for bit in (0, 1)}
    return offsets, edges, start


# the bits around a boundary before bit n whose equality moves its crossing: the pre tap's next bit,
# then the post tap's and the settling driver's earlier bits
HISTORY = ((1, 0), (-2, -1), (-3, -2), (-4, -3))


def ui_mismatch_fit(time, wave, bits, ui, first, count=127, level=0.0):
    """Even UI minus odd UI (s) from one period of boundaries, fitted jointly with the pulse width and
    the intersymbol terms.

    Over one period of an odd-length pattern every boundary occurs at one parity only, so the plain
    means of ui_mismatch would take the pattern's intersymbol interference for mismatch. Each
    crossing offset is fitted by least squares as c + s m/4 + d p/2 + sum of a_k e_k, with s = -1 for
    a boundary into an even bit and +1 into an odd one, d = -1 rising and +1 falling, and e_k = 1
    where the pair of bits HISTORY[k] around the boundary are equal. m is the mismatch (even UI minus
    odd UI, as ui_mismatch) and p the pulse width (ones wider than zeros).
    """
    if count <= 0:
        raise ValueError("no boundaries to read")
    bits = np.asarray(bits, dtype=np.int8)
    earliest = min(min(pair) for pair in HISTORY)
    latest = max(max(pair) for pair in HISTORY)
    if first + earliest < 0 or first + count - 1 + latest >= bits.size:
        raise ValueError(f"bits {first + earliest} to {first + count - 1 + latest} are not all among the "
                         f"{bits.size} bits sent, which the history of the boundaries read needs")
    numbers, offsets, start = _boundaries(time, wave, bits, ui, first, count, level)
    columns = [np.ones(numbers.size), np.where(numbers % 2, 1.0, -1.0) / 4, np.where(bits[numbers], -1.0, 1.0) / 2]
    columns += [(bits[numbers + a] == bits[numbers + b]).astype(float) for a, b in HISTORY]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the boundaries read do not separate mismatch, pulse width and history")
    solution, *_ = np.linalg.lstsq(matrix, offsets, rcond=None)
    residual = offsets - matrix @ solution
    return {"mismatch": float(solution[1]), "pulse_width": float(solution[2]), "start": start,
            "crossings": int(numbers.size), "bits_read": count + 1,
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def worst(values):
    """The value of largest magnitude, the first of equal ones."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no worst of an empty list or of a value that is not finite")
    return max(values, key=abs)
