import math

import numpy as np
from scipy.optimize import least_squares

from donbridge import measure, model
from donbridge.model import MOVING, STEP, STEPS_PER_UI, UI

HISTORY_BITS = 6               # bits before a window whose edges enter its model
FUTURE_BITS = 2                # bits after a window whose leading edges reach into it
LEAST_BITS = 32
LEAST_EDGES = 3                # edges of every moving pattern inside a window
MAX_LATENCY = 16 * UI          # from a bit's launch to its edge at the pads
FIT_SPAN = 8e-9
MAX_RMS_SHARE = 0.05           # rms error of an accepted fit, share of the full swing

# STARTING POINT AND BOUNDS
# A negative slow share with a time constant of a few ps speeds the edge as a smaller
# capacitance does, and fits the pads about as well, so the shares stay positive and the slow
# time above the fast edge's scale, which leaves the speed-up to the excess capacitance.
START_EDGE = 10e-12
START_SLOW_TIME = 50e-12
START_SHARE = 0.1
START_EXCESS = 100e-15
EDGE_RANGE = (0.2e-12, 60e-12)
SLOW_TIME_RANGE = (20e-12, 500e-12)
SHARE_RANGE = (0.0, 0.9)
EXCESS_RANGE = (-1e-12, 1e-12)
DELAY_RANGE = UI / 2           # either side of the common latency


class PadFitError(measure.MeasureError):
    pass


def latency(time, diff, bits, t_first, first, last, steps=16):
    """Common delay (s) from each bit's launch to the middle of its pad edge.

    The pads' difference is sliced at 0 V on a grid of phases. The delay whose samples match
    the most bits, and then lie furthest from 0 V, is taken, with the edge half a UI before
    that sample."""
    shifts = np.arange(0, int(MAX_LATENCY / UI * steps)) / steps
    index = np.arange(first, last + 1)
    moments = t_first + (index[None, :] + shifts[:, None] + 0.5) * UI
    inside = (moments >= time[0]) & (moments <= time[-1])
    samples = np.interp(moments, time, diff)
    sign = 2 * bits[index] - 1
    score = np.where(inside, samples * sign, -np.inf)
    matched = (score > 0).sum(axis=1)
    margin = score.min(axis=1)
    best = np.lexsort((margin, matched))[-1]
    if matched[best] < len(index):
        raise PadFitError(f"no delay up to {MAX_LATENCY / UI:.0f} UI gives the pads every bit sent "
                          f"({matched[best]} of {len(index)})")
    return float(shifts[best] * UI)


def fit(time, diff, bits, t_first, first, last, transfer, impedance):
    """Bridge current terms that reproduce the pads' difference over bits first to last.

    Bit k is launched at t_first + kT. transfer(f) is the pad voltage per ampere of bridge
    current with the run's own load, and impedance(f) the driving-point impedance at the
    bridge nets, so that the fitted current passes through the same network that made the
    waveform. The four levels are solved linearly for each trial of the delays, slow shares,
    edge, slow time constant and excess capacitance. Returns the terms, with delays from the
    launch, and the rms error in volts."""
    time, diff = measure._series(time, diff)
    bits = measure._bits(bits)
    t_first = measure._number("t_first", t_first)
    first = measure._count("first", first, 0)
    last = measure._count("last", last, 0)
    if last - first + 1 < LEAST_BITS:
        raise PadFitError(f"bits {first} to {last} are fewer than the {LEAST_BITS} that a fit needs")
    base = first - HISTORY_BITS - 2
    stop = last + FUTURE_BITS + 1
    if base < 0 or stop > len(bits):
        raise PadFitError(f"bits {first} to {last} leave no room for {HISTORY_BITS} bits before and {FUTURE_BITS} "
                          f"after within the {len(bits)} sent")
    local = bits[base:stop]
    keys = local[:-2] * 4 + local[1:-1] * 2 + local[2:]
    window_keys = keys[first - base - 2:last - base - 1]
    for pattern in MOVING:
        count = int(np.sum(window_keys == pattern[0] * 4 + pattern[1] * 2 + pattern[2]))
        if count < LEAST_EDGES:
            raise PadFitError(f"bits {first} to {last} hold {count} edges of pattern {model.name(pattern)}, "
                              f"fewer than {LEAST_EDGES}")

    # WINDOW ON THE RESPONSE GRID
    common = latency(time, diff, bits, t_first, first, last)
    begin = int(round((first - base) * STEPS_PER_UI + common / STEP))
    end = int(round((last + 1 - base) * STEPS_PER_UI + common / STEP))
    grid = t_first + base * UI + np.arange(end + 1) * STEP
    if grid[begin] < time[0] or grid[end] > time[-1]:
        raise PadFitError("the fitting window runs outside the pad record")
    target = np.interp(grid[begin:end], time, diff)
    swing = float(np.percentile(target, 99) - np.percentile(target, 1))
    if swing <= 0:
        raise PadFitError("the pads do not move")

    def terms_of(x, levels=(0.0,) * 4):
        return model.Terms(levels=tuple(levels), delays=tuple(common + x[:6] * 1e-12),
                           slow_shares=tuple(x[6:12]), edge=x[12] * 1e-12, slow_time=x[13] * 1e-12,
                           excess_capacitance=x[14] * 1e-15)

    def through(excess):
        return lambda f: transfer(f) * model.swing_current(f, excess, impedance(f))

    def solve(x):
        terms = terms_of(x)
        responses, dc = model.edge_responses(terms, local, through(terms.excess_capacitance), FIT_SPAN, end + 1)
        columns = np.zeros((len(model.LEVEL_KEYS), end - begin))
        start = model.LEVEL_KEYS.index(tuple(local[:2]))
        for index, pattern in enumerate(MOVING):
            columns[model.LEVEL_KEYS.index(pattern[1:])] += responses[index, begin:end]
            columns[model.LEVEL_KEYS.index(pattern[:2])] -= responses[index, begin:end]
        columns[start] += dc
        levels, *_ = np.linalg.lstsq(columns.T, target, rcond=None)
        return levels, columns.T @ levels - target

    lower = ([-DELAY_RANGE * 1e12] * 6 + [SHARE_RANGE[0]] * 6
             + [EDGE_RANGE[0] * 1e12, SLOW_TIME_RANGE[0] * 1e12, EXCESS_RANGE[0] * 1e15])
    upper = ([DELAY_RANGE * 1e12] * 6 + [SHARE_RANGE[1]] * 6
             + [EDGE_RANGE[1] * 1e12, SLOW_TIME_RANGE[1] * 1e12, EXCESS_RANGE[1] * 1e15])
    start = np.array([0.0] * 6 + [START_SHARE] * 6 + [START_EDGE * 1e12, START_SLOW_TIME * 1e12, START_EXCESS * 1e15])
    result = least_squares(lambda x: solve(x)[1] / swing, start, bounds=(lower, upper), x_scale="jac",
                           diff_step=1e-3)
    if not result.success:
        raise PadFitError(f"the pad fit did not converge: {result.message}")
    levels, error = solve(result.x)
    rms = float(np.sqrt(np.mean(error ** 2)))
    if not math.isfinite(rms) or rms > MAX_RMS_SHARE * swing:
        raise PadFitError(f"the pad fit leaves {rms * 1e3:.2f} mV rms of a {swing * 1e3:.0f} mV swing")
    return terms_of(result.x, levels), rms
