import numpy as np

from donbridge.measure import MeasureError

EDGES = ("rise", "fall", "both")


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.real(np.asarray(values)).astype(float)
    if time.ndim != 1 or values.ndim != 1 or len(time) != len(values):
        raise MeasureError("time and values must be one-dimensional and of equal length")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, values


def crossings(time, values, level, edge="rise", start=None, stop=None):
    """Times at which values cross level in the given direction, linearly interpolated."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError("level is not finite")
    time, values = _waveform(time, values)
    above = values >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    picked = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.nonzero(picked)[0]
    left, right = values[index], values[index + 1]
    found = time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    if len(found) == 0:
        raise MeasureError(f"level {level:.4g} is never crossed ({edge})")
    return found


def edge_times(time, values, low, high, edge="rise", start=None, stop=None):
    """Duration of each complete edge between low and high (20-80% when given those levels)."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not low < high:
        raise MeasureError("low must be below high")
    time, values = _waveform(time, values)
    first, last = (low, high) if edge == "rise" else (high, low)
    try:
        begins = crossings(time, values, first, edge)
        ends = crossings(time, values, last, edge)
    except MeasureError:
        raise MeasureError(f"no complete {edge} edge between {low:.4g} and {high:.4g}") from None
    durations = []
    for end in ends:
        if (start is not None and end < start) or (stop is not None and end > stop):
            continue
        before = begins[begins <= end]
        if len(before) == 0:
            continue
        previous_end = ends[ends < end]
        begin = before[-1]
        # An end with no start crossing since the previous end is a glitch near the far level.
        if len(previous_end) and begin < previous_end[-1]:
            continue
        durations.append(end - begin)
    if not durations:
        raise MeasureError(f"no complete {edge} edge between {low:.4g} and {high:.4g}")
    return np.array(durations)


def slice_bits(time, values, at, level):
    """Logic value (0 or 1) of the waveform at each time in at."""
    time, values = _waveform(time, values)
    at = np.asarray(at, dtype=float)
    if at.size == 0 or not np.all(np.isfinite(at)):
        raise MeasureError("slice times are empty or not finite")
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("a slice time lies outside the waveform")
    return (np.interp(at, time, values) > level).astype(int)


def setup_hold(changes, edges):
    """Setup (edge minus the last change before it) and hold (next change minus the edge) at each edge.

    Only edges with a change on both sides count.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if changes.size == 0 or edges.size == 0:
        raise MeasureError("no data changes or no clock edges")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise MeasureError("change or edge times are not finite")
    after = np.searchsorted(changes, edges, side="right")
    inside = (after > 0) & (after < len(changes))
    if not np.any(inside):
        raise MeasureError("no clock edge has a data change on both sides")
    setup = edges[inside] - changes[after[inside] - 1]
    hold = changes[after[inside]] - edges[inside]
    return setup, hold


def worst(values, highest=False):
    """Worst of a set of figures: the smallest margin, or the largest when highest is set (edge times)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    return float(values.max() if highest else values.min())


def spread(offsets):
    """Largest minus smallest of a set of timing offsets (skew)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasureError("skew needs at least two finite offsets")
    return float(offsets.max() - offsets.min())


def grid_offset(times, origin, period):
    """Mean offset of edge times from the nearest points of the grid origin + n * period."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or period <= 0:
        raise MeasureError("no edge times or a period that is not positive")
    shift = (times - origin) / period
    offsets = (shift - np.round(shift)) * period
    return float(offsets.mean())


def align(received, sent, lags):
    """Bit errors of received against sent for each lag (received[lag + n] against sent[n]).

    Returns the lag with the fewest errors, its error count and the number of bits compared.
    A tie between lags is an error.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0 or sent.size == 0:
        raise MeasureError("no bits to align")
    results = []
    for lag in lags:
        if lag < 0 or lag + len(sent) > len(received):
            continue
        errors = int(np.count_nonzero(received[lag:lag + len(sent)] != sent))
        results.append((errors, lag))
    if not results:
        raise MeasureError("no lag fits the received bits")
    results.sort()
    if len(results) > 1 and results[0][0] == results[1][0]:
        raise MeasureError(f"lags {results[0][1]} and {results[1][1]} fit equally well")
    errors, lag = results[0]
    return lag, errors, len(sent)
