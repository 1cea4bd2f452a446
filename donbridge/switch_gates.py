import numpy as np

from donbridge import timing
from donbridge.measure import MeasureError, _clip, _series, _window

# The run's time step is dense at the edges and sparse between them, so the settled level is
# taken as the median of the node resampled on an even grid, not of the raw points.
GRID_STEP = 0.5e-12


def crossing_levels(time, first, second, t_start, t_stop):
    """Voltages at which two gate nets pass each other between t_start and t_stop."""
    time, first, second = _series(time, first, second)
    t_start, t_stop = _window(time, t_start, t_stop)
    try:
        moments = timing.crossings(time, first - second, 0.0, "both", t_start, t_stop)
    except MeasureError:
        raise MeasureError("the two gate nets never cross in the window") from None
    return (np.interp(moments, time, first) + np.interp(moments, time, second)) / 2


def settled_level(time, values, t_start, t_stop):
    time, values = _series(time, values)
    t_start, t_stop = _window(time, t_start, t_stop)
    grid = np.linspace(t_start, t_stop, max(2, int(np.ceil((t_stop - t_start) / GRID_STEP)) + 1))
    return float(np.median(np.interp(grid, time, values)))


def excursions(time, values, t_start, t_stop):
    """Largest rise above and largest fall below the node's settled level in the window."""
    time, values = _series(time, values)
    t_start, t_stop = _window(time, t_start, t_stop)
    level = settled_level(time, values, t_start, t_stop)
    _, (inside,) = _clip(time, [values], t_start, t_stop)
    return float(inside.max() - level), float(level - inside.min())


def worst_edge(time, values, low, high, t_start, t_stop):
    """Longest rising or falling edge from low to high in the window."""
    time, values = _series(time, values)
    t_start, t_stop = _window(time, t_start, t_stop)
    return max(float(np.max(timing.edge_times(time, values, low, high, edge, t_start, t_stop)))
               for edge in ("rise", "fall"))
