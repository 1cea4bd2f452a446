import argparse
import sys

import numpy as np

from donbridge import channel

UI = 62.5e-12
CELLS = 32
CELL_CURRENT = 125e-6
TERMINATION = 50.0      # ohm, each half of the near and the far 100 ohm
NEAR_CAPACITANCE = 300e-15   # pad 200 fF and driver 100 fF
FAR_CAPACITANCE = 200e-15
EDGE = 15e-12
CODES = range(13)


def far_end_transfer(f):
    """Far-end volts per ampere that the bridge pushes into one line, pads and terminations included."""
    abcd = channel.exact_line(f).a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    w = 2j * np.pi * f
    load = 1 / (1 / TERMINATION + w * FAR_CAPACITANCE)
    source = 1 / TERMINATION + w * NEAR_CAPACITANCE
    return 1 / ((a + b / load) * source + c + d / load)


def pulse_response(step=0.5e-12, span=16e-9):
    """Differential far-end response to one UI of the full bridge current, with linear edges."""
    count = int(round(span / step))
    f = np.fft.rfftfreq(count, step)
    f[0] = 1.0
    spectrum = UI * np.sinc(f * UI) * np.sinc(f * EDGE)
    current = CELLS * CELL_CURRENT
    # each line carries the current one way, so the difference is twice one line's swing
    volts = np.fft.irfft(spectrum * far_end_transfer(f) * 2 * current, count) / step
    return np.arange(count) * step, volts


def tap_response(time, pulse, code):
    """Pulse of the 2-tap bridge: 32 - code cells on the main tap, code cells on the inverted post tap."""
    delayed = np.interp(time - UI, time, pulse, left=0.0)
    return ((CELLS - code) * pulse - code * delayed) / CELLS


def worst_eye(time, response, steps=64):
    """Peak-distortion eye height at the best phase (V, inner opening, differential)."""
    time, response = np.asarray(time, dtype=float), np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or len(time) < 16:
        raise ValueError("a pulse response needs matching 1-D time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response)) and np.all(np.diff(time) > 0)):
        raise ValueError("a pulse response needs finite values on a rising time axis")
    if response.max() <= 0:
        raise ValueError("the pulse response has no positive cursor")
    best, best_phase = -np.inf, 0.0
    peak = int(np.argmax(response))
    for phase in np.linspace(-0.5, 0.5, steps, endpoint=False):
        centre = time[peak] + phase * UI
        cursors = np.interp(centre + UI * np.arange(-8, 120), time, response, left=0.0, right=0.0)
        main = cursors[8]
        isi = np.sum(np.abs(cursors)) - abs(main)
        height = 2 * (main - isi)
        if height > best:
            best, best_phase = height, phase
    return best, best_phase


def choose():
    time, pulse = pulse_response()
    table = []
    for code in CODES:
        height, phase = worst_eye(time, tap_response(time, pulse, code))
        table.append((code, 20 * np.log10(CELLS / (CELLS - 2 * code)), height))
    best = max(table, key=lambda row: row[2])
    return best[0], table


def main(argv=None):
    argparse.ArgumentParser(prog="donbridge.deemph").parse_args(argv)
    code, table = choose()
    print("| tap code | de-emphasis (dB) | worst-case eye (mV) |")
    print("|---|---|---|")
    for row, db, height in table:
        print(f"| {row} | {db:.2f} | {height * 1e3:.1f} |")
    print(f"best code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
