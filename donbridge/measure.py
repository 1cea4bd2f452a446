import math

import numpy as np

SEARCH_BITS = 32  # fewest bits that every latency in the search is scored on

# The transition events in the bridge current last about 20 ps, and with 8 window phases the
# worst phase fell between two steps (11.35% at 8 phases, 12.41% at 16 and 32 on one run), so
# the windows move in steps of about 2 ps, the benches' largest time step.
WINDOW_PHASES = 32


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _series(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError(f"time needs at least two points in one dimension, got shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or inf")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not strictly increasing")

    arrays = []
    for value in values:
        array = np.asarray(value, dtype=float)
        if array.shape != time.shape:
            raise MeasureError(f"a signal has shape {array.shape}, time has {time.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError("a signal holds NaN or inf")
        arrays.append(array)
    return (time, *arrays)


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be above 0, got {value:g}")
    return value


def _count(name, value, least):
    try:
        whole = not isinstance(value, bool) and int(value) == value and value >= least
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise MeasureError(f"{name} must be a whole number >= {least}, got {value!r}")
    return int(value)


def _bits(sent):
    sent = np.asarray(sent)
    if sent.ndim != 1 or len(sent) == 0:
        raise MeasureError(f"sent needs at least one bit in one dimension, got shape {sent.shape}")
    try:
        ones = sent.astype(float) == 1
        zeros = sent.astype(float) == 0
    except (TypeError, ValueError):
        raise MeasureError("sent is not numeric") from None
    if not np.all(ones | zeros):
        raise MeasureError("sent holds values other than 0 and 1")
    return ones.astype(int)


def _window(time, t_start, t_stop):
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_start >= t_stop:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the data "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return t_start, t_stop


def _clip(time, values, t_start, t_stop):
    inside = (time > t_start) & (time < t_stop)
    clipped_time = np.concatenate(([t_start], time[inside], [t_stop]))
    clipped = [np.concatenate(([np.interp(t_start, time, v)], v[inside], [np.interp(t_stop, time, v)]))
               for v in values]
    return clipped_time, clipped


def _integral(time, values, points):
    # Exact running integral of the piecewise-linear signal, read at any point.
    steps = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[index]
    slope = (values[index + 1] - values[index]) / steps[index]
    return running[index] + values[index] * offset + 0.5 * slope * offset ** 2


def _centre_of_best(score, allowed, tolerance):
    # Flat eyes tie over a range of phases, so the middle of the longest tied run is taken.
    best = np.max(np.where(allowed, score, -np.inf))
    tied = allowed & (score >= best - tolerance)
    edges = np.diff(np.concatenate(([0], tied.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1)
    longest = np.argmax(stops - starts)
    return int((starts[longest] + stops[longest] - 1) // 2)


# SLICER

def check_prbs(time, diff, sent, ui, t_first, settle_bits, need_bits=127, max_latency_ui=80, steps=64):
    """Slice diff(time) at 0 V and compare it with the bits sent.

    Bit k of sent is launched in the slot starting at t_first + k*ui and is read from
    diff(t_first + (k + L + p)*ui), where L is a whole number of UI and p a phase on a
    grid of `steps`. L is the shift with the fewest errors on the bits that every shift
    can reach, and p is the phase where the correctly sliced bits leave the highest eye.
    Polarity is never flipped. Bits from settle_bits on are compared while their sample
    lies inside the data, and fewer than need_bits is an error.
    Returns dict(bit_errors, bits_checked, latency_ui, phase_ui, samples, bits,
    latency_ui_whole, first_bit, last_bit).
    """
    time, diff = _series(time, diff)
    sent = _bits(sent)
    ui = _number("ui", ui, positive=True)
    t_first = _number("t_first", t_first)
    settle_bits = _count("settle_bits", settle_bits, 0)
    need_bits = _count("need_bits", need_bits, 1)
    max_latency_ui = _count("max_latency_ui", max_latency_ui, 0)
    steps = _count("steps", steps, 2)
    if not time[0] <= t_first < time[-1]:
        raise MeasureError(f"t_first {t_first:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    if settle_bits >= len(sent):
        raise MeasureError(f"settle_bits {settle_bits} leaves none of the {len(sent)} bits sent")

    # sample grid, one row per phase
    span_ui = (time[-1] - t_first) / ui
    slots = int(math.floor(span_ui)) + 1
    phases = np.arange(steps) / steps
    offsets = np.arange(slots)[None, :] + phases[:, None]
    samples = np.interp(t_first + offsets * ui, time, diff)
    samples[offsets > span_ui * (1 + 1e-12)] = np.nan

    # bits that every latency reaches
    last_common = min(len(sent) - 1, int(math.floor(span_ui - max_latency_ui - phases[-1])))
    common = last_common - settle_bits + 1
    if common < SEARCH_BITS:
        raise MeasureError(f"only {max(common, 0)} bits after {settle_bits} settling bits fit every latency "
                           f"up to {max_latency_ui} UI in the {span_ui:.1f} UI of data; the search needs {SEARCH_BITS}")

    # score every latency and phase
    shifts = max_latency_ui + 1
    search_errors = np.zeros((shifts, steps), dtype=int)
    errors = np.zeros((shifts, steps), dtype=int)
    checked = np.zeros((shifts, steps), dtype=int)
    height = np.full((shifts, steps), -np.inf)
    for shift in range(shifts):
        count = min(len(sent) - settle_bits, slots - settle_bits - shift)
        block = samples[:, settle_bits + shift:settle_bits + shift + count]
        ones = sent[settle_bits:settle_bits + count] == 1
        valid = ~np.isnan(block)
        right = valid & np.where(ones, block > 0, block < 0)
        wrong = valid & ~right
        search_errors[shift] = wrong[:, :common].sum(axis=1)
        errors[shift] = wrong.sum(axis=1)
        checked[shift] = valid.sum(axis=1)
        lowest_one = np.where(right & ones, block, np.inf).min(axis=1)
        highest_zero = np.where(right & ~ones, block, -np.inf).max(axis=1)
        both = np.isfinite(lowest_one) & np.isfinite(highest_zero)
        height[shift] = np.where(both, lowest_one - highest_zero, -np.inf)

    # latency, then phase
    fewest = search_errors == search_errors.min()
    tolerance = 1e-9 * np.max(np.abs(diff))
    best = _centre_of_best(height.ravel(), fewest.ravel(), tolerance)
    shift, step = divmod(best, steps)
    latency_ui = shift + phases[step]
    if checked[shift, step] < need_bits:
        last = settle_bits + checked[shift, step] - 1
        raise MeasureError(f"latency {latency_ui:.3f} UI leaves {checked[shift, step]} bits to compare "
                           f"(bits {settle_bits} to {last}) in {span_ui:.1f} UI of data; {need_bits} are needed")

    count = checked[shift, step]
    return dict(
        bit_errors=int(errors[shift, step]),
        bits_checked=int(count),
        latency_ui=float(latency_ui),
        phase_ui=float(phases[step]),
        samples=samples[step, settle_bits + shift:settle_bits + shift + count].copy(),
        bits=sent[settle_bits:settle_bits + count].copy(),
        latency_ui_whole=int(shift),
        first_bit=settle_bits,
        last_bit=settle_bits + int(count) - 1,
    )


# EYE

def eye(time, diff, sent, ui, t_first, latency_ui_whole, first_bit, last_bit, steps=128):
    """Eye of bits first_bit to last_bit (both included) at the 0 V threshold.

    Phases from -0.5 to 1.5 UI after the whole latency are scanned. Height (V) is the
    lowest one minus the highest zero at the best phase, negative when closed. Width
    (UI) is the run of phases around the best one where every one is above 0 V and
    every zero below it. A bit whose sample falls outside the data at some phase is
    left out there. Returns dict(height, width_ui, phase_ui).
    """
    time, diff = _series(time, diff)
    sent = _bits(sent)
    ui = _number("ui", ui, positive=True)
    t_first = _number("t_first", t_first)
    latency = _count("latency_ui_whole", latency_ui_whole, 0)
    first_bit = _count("first_bit", first_bit, 0)
    last_bit = _count("last_bit", last_bit, 0)
    steps = _count("steps", steps, 2)
    if not first_bit <= last_bit < len(sent):
        raise MeasureError(f"bits {first_bit} to {last_bit} are not an ascending range within the {len(sent)} bits sent")
    for bit in (first_bit, last_bit):
        start = t_first + (bit + latency) * ui
        if not time[0] <= start <= time[-1]:
            raise MeasureError(f"bit {bit} at latency {latency} UI starts at {start:.4g} s, outside the data "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    bits = sent[first_bit:last_bit + 1]
    ones = bits == 1
    if ones.all() or not ones.any():
        raise MeasureError(f"bits {first_bit} to {last_bit} need both ones and zeros for an eye")

    # samples over two UI of phase
    phases = np.arange(-(steps // 2), steps + steps // 2) / steps
    slots = np.arange(first_bit, last_bit + 1) + latency
    moments = t_first + (slots[None, :] + phases[:, None]) * ui
    valid = (moments >= time[0]) & (moments <= time[-1])
    samples = np.interp(moments, time, diff)

    # height and opening per phase
    lowest_one = np.where(valid & ones, samples, np.inf).min(axis=1)
    highest_zero = np.where(valid & ~ones, samples, -np.inf).max(axis=1)
    height = lowest_one - highest_zero
    height[~np.isfinite(height)] = -np.inf
    opened = (lowest_one > 0) & (highest_zero < 0) & np.isfinite(height)

    # best phase and the open run around it
    tolerance = 1e-9 * np.max(np.abs(diff))
    best = _centre_of_best(height, np.ones(len(phases), dtype=bool), tolerance)
    width = 0
    if opened[best]:
        left, right = best, best
        while left > 0 and opened[left - 1]:
            left -= 1
        while right < len(phases) - 1 and opened[right + 1]:
            right += 1
        if left == 0 or right == len(phases) - 1:
            raise MeasureError(f"the eye is still open at the end of the scan ({phases[0]:.2f} to "
                               f"{phases[-1]:.2f} UI); latency_ui_whole {latency} is likely off")
        width = right - left + 1

    return dict(height=float(height[best]), width_ui=width / steps, phase_ui=float(phases[best]))


# SUPPLY

def ripple_pp(time, volts, t_start, t_stop):
    """Peak-to-peak of volts (V) from t_start to t_stop."""
    time, volts = _series(time, volts)
    t_start, t_stop = _window(time, t_start, t_stop)
    _, (window,) = _clip(time, [volts], t_start, t_stop)
    return float(window.max() - window.min())


def energy_per_bit(time, volts, amps, t_start, t_stop, bits):
    """Energy (J per bit) drawn from one supply pin over the window.

    amps is positive into the circuit and volts is an array or a constant. The power
    is integrated by trapezoids on the simulator's own time points.
    """
    if np.ndim(volts) == 0:
        volts = np.full(np.shape(amps), _number("volts", volts))
    time, volts, amps = _series(time, volts, amps)
    t_start, t_stop = _window(time, t_start, t_stop)
    bits = _number("bits", bits, positive=True)

    window_time, (window_volts, window_amps) = _clip(time, [volts, amps], t_start, t_stop)
    energy = np.trapezoid(window_volts * window_amps, window_time)

    # A supply never returns net energy here, so a negative total means the current's sign was reversed.
    if energy <= 0:
        raise MeasureError(f"supply energy over the window is {energy:.4g} J; is amps drawn (positive) "
                           f"or returned?")
    return float(energy / bits)


def ui_average_variation_pct(time, amps, ui, t_start, t_stop):
    """Peak-to-peak of amps averaged over each whole UI of the window, in % of the mean."""
    time, amps = _series(time, amps)
    ui = _number("ui", ui, positive=True)
    t_start, t_stop = _window(time, t_start, t_stop)
    count = int(math.floor((t_stop - t_start) / ui + 1e-9))
    if count < 2:
        raise MeasureError(f"the window holds {count} whole UI; at least 2 are needed")

    edges = t_start + np.arange(count + 1) * ui
    averages = np.diff(_integral(time, amps, edges)) / ui
    mean = averages.mean()
    if mean <= 0:
        raise MeasureError(f"mean current {mean:.4g} A is not above 0; is amps drawn (positive) or returned?")
    return float((averages.max() - averages.min()) / mean * 100)


def ui_average_variation_by_phase(time, amps, ui, t_start, bits, phases=WINDOW_PHASES):
    """ui_average_variation_pct over bits whole UI from t_start + k * ui / phases, for k = 0 to phases - 1."""
    ui = _number("ui", ui, positive=True)
    t_start = _number("t_start", t_start)
    bits = _count("bits", bits, 2)
    phases = _count("phases", phases, 1)
    variations = []
    for step in range(phases):
        begin = t_start + step * ui / phases
        variations.append(ui_average_variation_pct(time, amps, ui, begin, begin + bits * ui))
    return variations


# SETTLING

def settling_time(time, signals, t_step, final_window):
    """Time after t_step from which every signal stays within its tolerance of its final value.

    signals is a list of (values, tolerance); a signal's final value is its mean over the last
    final_window of the run, and that window must itself lie within the tolerance, or the
    run ended before the signal settled. The slowest signal sets the time."""
    time = np.asarray(time, dtype=float)
    t_step = _number("t_step", t_step)
    final_window = _number("final_window", final_window, positive=True)
    if not signals:
        raise MeasureError("no signal to settle")
    if not time[0] <= t_step < time[-1] - final_window:
        raise MeasureError(f"the step at {t_step:.4g} s leaves no final window before the end ({time[-1]:.4g} s)")
    worst = 0.0
    for values, tolerance in signals:
        series_time, values = _series(time, values)
        tolerance = _number("tolerance", tolerance, positive=True)
        final_part = series_time >= series_time[-1] - final_window
        final = float(np.mean(values[final_part]))
        if np.max(np.abs(values[final_part] - final)) > tolerance:
            raise MeasureError(f"a signal still moves by more than {tolerance:.4g} over the last "
                               f"{final_window:.4g} s, so the run ended before it settled")
        outside = np.flatnonzero((series_time > t_step) & (np.abs(values - final) > tolerance))
        if len(outside):
            index = outside[-1]
            # the crossing back inside lies between this point and the next
            after = index + 1
            span = abs(values[after] - values[index])
            fraction = 0.0 if span == 0 else (abs(values[index] - final) - tolerance) / span
            worst = max(worst, series_time[index] + min(max(fraction, 0.0), 1.0)
                        * (series_time[after] - series_time[index]) - t_step)
    return float(worst)
