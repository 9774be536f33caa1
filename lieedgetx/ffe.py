"""Fixed FFE codes from the channel's pulse response, by peak distortion."""

import pathlib
import tempfile

import numpy as np

from . import channel

UI = 62.5e-12
TOTAL = 8e-3
PRE_LSB, POST_LSB = 75e-6, 50e-6
PRE_CODES, POST_CODES = 16, 64
PAD = 150e-15
DRIVER = 60e-15
TERMINATION = 52.0


def codes_allowed(pre, post):
    """Pre plus post at most 3.5 mA, so the low-frequency level stays at least 1 mA."""
    return 3 * pre + 2 * post <= 140


def transimpedance(folder, subckt=channel.DECK, stop=50e9, points=2001):
    """Far-end differential volts per ampere steered from txp to txn, pads and terminations in place."""
    deck = "\n".join([
        "pad to far end",
        f".include {pathlib.Path(subckt).resolve()}",
        "Ip txp 0 dc 0 ac 0.5",
        "In txn 0 dc 0 ac 0.5 180",
        f"Rp txp 0 {TERMINATION}",
        f"Rn txn 0 {TERMINATION}",
        f"Cp txp 0 {PAD + DRIVER}",
        f"Cn txn 0 {PAD + DRIVER}",
        "Xchannel txp txn farp farn channel",
        f"Cfp farp 0 {PAD}",
        f"Cfn farn 0 {PAD}",
        "Rterm farp farn 100",
        ".options noinit",
        ".control",
        f"ac lin {points} 0 {stop:g}",
        "let h = v(farp) - v(farn)",
        "set wr_singlescale",
        "wrdata ac.txt real(h) imag(h)",
        ".endc",
        ".end",
        "",
    ])
    channel.run_ngspice(deck, folder, ["ac.txt"])
    data = np.loadtxt(pathlib.Path(folder) / "ac.txt", ndmin=2)
    if data.shape != (points, 3):
        raise channel.SimulationError(f"unexpected ac.txt shape {data.shape}")
    # a current pulled from txn drives txp - txn positive, so the sign is flipped here
    return data[:, 0], -(data[:, 1] + 1j * data[:, 2])


def cursors(time, pulse, ui=UI, before=2, after=40):
    """Samples of a pulse response one UI apart around its peak, main cursor at index before."""
    peak = time[int(np.argmax(pulse))]
    return np.interp(peak + np.arange(-before, after + 1) * ui, time, pulse)


def equalised(samples, pre, post, before=2):
    """Cursors of one bit at the far end with the FFE's currents (the driver's sign convention)."""
    pre_current, post_current = pre * PRE_LSB, post * POST_LSB
    main_current = TOTAL - pre_current - post_current
    padded = np.concatenate([[0.0], samples, [0.0]])
    shifted_pre, shifted_post = padded[2:], padded[:-2]
    return (main_current * samples - pre_current * shifted_pre - post_current * shifted_post) / 2


def eye_height(samples, pre, post, before=2):
    """Peak-distortion eye height (volts, peak to peak differential) of the equalised cursors."""
    taps = equalised(samples, pre, post, before)
    return 2 * (taps[before] - np.sum(np.abs(np.delete(taps, before))))


def best_codes(samples, before=2):
    best = None
    for pre in range(PRE_CODES):
        for post in range(POST_CODES):
            if not codes_allowed(pre, post):
                continue
            height = eye_height(samples, pre, post, before)
            if best is None or height > best[0]:
                best = (height, pre, post)
    return best


def main():
    with tempfile.TemporaryDirectory() as folder:
        freq, response = transimpedance(folder)
    time, pulse = channel.pulse_from_ac(freq, response, width=UI, rise=10e-12)
    samples = cursors(time, pulse)
    height, pre, post = best_codes(samples)
    unequalised = eye_height(samples, 0, 0)
    print(f"cursors per ampere (ohm): pre {samples[1]:.2f}, main {samples[2]:.2f}, "
          f"post {samples[3]:.2f} {samples[4]:.2f} {samples[5]:.2f}")
    print(f"peak-distortion eye without FFE: {1e3 * unequalised:.1f} mVppd")
    print(f"best codes: pre {pre}, post {post}, peak-distortion eye {1e3 * height:.1f} mVppd "
          "(linear estimate, ideal driver, no jitter or noise)")


if __name__ == "__main__":
    main()
