import numpy as np
import pytest

from donbridge import serializer_bench, stimulus, timing
from donbridge.prbs import prbs7
from donbridge.measure import MeasureError

PS = 1e-12


def ramp(start, stop, low=0.0, high=0.7, points=401, end=200 * PS):
    """A single rising ramp from low to high between start and stop, on an uneven time grid."""
    time = np.sort(np.concatenate([np.linspace(0, end, points), np.linspace(0, end, 37)[1:-1] + 0.3 * PS]))
    time = np.unique(time)
    values = np.interp(time, [0, start, stop, end], [low, low, high, high])
    return time, values


def pulse(rise, fall, width=10 * PS, high=0.7, end=400 * PS):
    time = np.linspace(0, end, 2001)
    values = np.interp(time, [0, rise, rise + width, fall, fall + width, end], [0, 0, high, high, 0, 0])
    return time, values


# CROSSINGS

def test_ramp_crossing_is_exact():
    time, values = ramp(40 * PS, 60 * PS)
    found = timing.crossings(time, values, 0.35, "rise")
    assert len(found) == 1
    assert abs(found[0] - 50 * PS) < 0.1 * PS


def test_crossing_at_another_level():
    time, values = ramp(40 * PS, 60 * PS)
    found = timing.crossings(time, values, 0.14, "rise")[0]
    assert abs(found - 44 * PS) < 0.1 * PS


def test_rising_and_falling_edges_are_told_apart():
    time, values = pulse(100 * PS, 300 * PS)
    rise = timing.crossings(time, values, 0.35, "rise")
    fall = timing.crossings(time, values, 0.35, "fall")
    assert len(rise) == 1 and len(fall) == 1
    assert abs(rise[0] - 105 * PS) < 0.1 * PS
    assert abs(fall[0] - 305 * PS) < 0.1 * PS
    both = timing.crossings(time, values, 0.35, "both")
    assert np.allclose(both, [rise[0], fall[0]])


def test_window_limits_crossings():
    time, values = pulse(100 * PS, 300 * PS)
    assert len(timing.crossings(time, values, 0.35, "both", start=200 * PS)) == 1
    with pytest.raises(MeasureError):
        timing.crossings(time, values, 0.35, "rise", start=200 * PS)


# EDGE RATES

def test_edge_time_of_known_ramp():
    time, values = ramp(40 * PS, 60 * PS)
    durations = timing.edge_times(time, values, 0.14, 0.56, "rise")
    assert len(durations) == 1
    assert abs(durations[0] - 12 * PS) < 0.1 * PS


def test_edge_time_shows_a_factor_of_two():
    time, values = ramp(40 * PS, 80 * PS)
    assert abs(timing.edge_times(time, values, 0.14, 0.56, "rise")[0] - 24 * PS) < 0.1 * PS


def test_falling_edge_time():
    time, values = pulse(100 * PS, 300 * PS, width=20 * PS)
    assert abs(timing.edge_times(time, values, 0.14, 0.56, "fall")[0] - 12 * PS) < 0.1 * PS
    with pytest.raises(MeasureError):
        timing.edge_times(time, values, 0.56, 0.14, "fall")


# SLICING

def test_slice_reads_levels():
    time, values = pulse(100 * PS, 300 * PS)
    bits = timing.slice_bits(time, values, [50 * PS, 200 * PS, 350 * PS], 0.35)
    assert list(bits) == [0, 1, 0]


def test_slice_outside_waveform_fails():
    time, values = pulse(100 * PS, 300 * PS)
    with pytest.raises(MeasureError):
        timing.slice_bits(time, values, [500 * PS], 0.35)
    with pytest.raises(MeasureError):
        timing.slice_bits(time, values, [], 0.35)


# MARGINS AND WORST CASES

def test_setup_and_hold_at_each_edge():
    changes = np.array([0, 100, 200, 300]) * PS
    edges = np.array([60, 230]) * PS
    setup, hold = timing.setup_hold(changes, edges)
    assert np.allclose(setup, np.array([60, 30]) * PS)
    assert np.allclose(hold, np.array([40, 70]) * PS)


def test_setup_and_hold_swap_sign_of_offset():
    # an edge late in the interval has little hold, early in it little setup
    changes = np.array([0, 100]) * PS
    late = timing.setup_hold(changes, [90 * PS])
    early = timing.setup_hold(changes, [10 * PS])
    assert late[0][0] > late[1][0]
    assert early[0][0] < early[1][0]


def test_edge_without_change_on_both_sides_is_skipped():
    setup, hold = timing.setup_hold(np.array([100, 200]) * PS, np.array([50, 150, 250]) * PS)
    assert np.allclose(setup, [50 * PS]) and np.allclose(hold, [50 * PS])
    with pytest.raises(MeasureError):
        timing.setup_hold([100 * PS], [150 * PS])


@pytest.mark.parametrize("values", [[40, 25, 60], [60, 25, 40], [25, 40, 60], [60, 40, 25]])
def test_worst_takes_the_smallest_in_any_order(values):
    assert timing.worst(values) == 25


@pytest.mark.parametrize("values", [[9.0, 14.5, 12.0], [14.5, 9.0, 12.0], [12.0, 9.0, 14.5]])
def test_worst_edge_takes_the_largest_in_any_order(values):
    assert timing.worst(values, highest=True) == 14.5


@pytest.mark.parametrize("offsets", [[1.0, 4.0, 2.5], [4.0, 1.0, 2.5]])
def test_spread_in_any_order(offsets):
    assert timing.spread(offsets) == pytest.approx(3.0)


def test_grid_offset_is_signed():
    period = 250 * PS
    early = np.array([98, 348, 598]) * PS
    late = np.array([103, 353]) * PS
    assert timing.grid_offset(early, 100 * PS, period) == pytest.approx(-2 * PS)
    assert timing.grid_offset(late, 100 * PS, period) == pytest.approx(3 * PS)


# ALIGNMENT

def test_align_finds_lag_and_counts_errors():
    sent = prbs7(40)
    received = np.concatenate([np.zeros(7, dtype=int), sent, np.zeros(5, dtype=int)])
    received[7 + 10] ^= 1
    lag, errors, compared = timing.align(received, sent, range(0, 12))
    assert (lag, errors, compared) == (7, 1, 40)


def test_align_prefers_fewer_errors_in_either_order():
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    received = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1])
    assert timing.align(received, sent, [0, 6])[0:2] == (0, 0)
    assert timing.align(received, sent, [6, 0])[0:2] == (0, 0)


def test_align_tie_fails():
    with pytest.raises(MeasureError):
        timing.align([1, 1, 1, 1], [1, 1], [0, 1])


# BAD INPUT

@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0], [0.0, 0.5, 1.0]),
])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(MeasureError):
        timing.crossings(time, values, 0.25, "rise")


def test_level_never_crossed_fails():
    time, values = ramp(40 * PS, 60 * PS)
    with pytest.raises(MeasureError):
        timing.crossings(time, values, 0.9, "rise")
    with pytest.raises(MeasureError):
        timing.crossings(time, values, 0.35, "fall")


def test_unknown_edge_fails():
    time, values = ramp(40 * PS, 60 * PS)
    with pytest.raises(MeasureError):
        timing.crossings(time, values, 0.35, "up")


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        timing.worst([])
    with pytest.raises(MeasureError):
        timing.worst([1.0, np.nan])


# BENCH PATTERN AND SOURCES

def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:126], bits[1:127])


def test_data_edges_land_on_their_launch_times():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 0]])
    delays = {"rise": [20 * PS] * 8, "fall": [30 * PS] * 8}
    lines = stimulus.data_sources(words, 1000 * PS, [10 * PS, 150 * PS], delays)
    source = lines[0]
    # rise launched at 1000 + 10 ps, fall at 1500 + 150 ps, each centred on its 10 ps ramp
    assert "985.000p 0 995.000p {vdd}" in source
    assert "1615.000p {vdd} 1625.000p 0" in source
    assert lines[2].startswith("vd1") and "{vdd}" not in lines[2]


def test_bit_grid_follows_the_transitions():
    ui = stimulus.UI
    offset = 17 * PS
    bits = prbs7(40)
    start = stimulus.CLOCK_START + offset
    corners = [0.0]
    levels = [float(bits[0])]
    for index in range(1, len(bits)):
        edge = start + index * ui
        corners += [edge - 4 * PS, edge + 4 * PS]
        levels += [float(bits[index - 1]), float(bits[index])]
    time = np.arange(0, start + len(bits) * ui, 0.5 * PS)
    data = {"time": time, "main": np.interp(time, corners, levels)}
    grid = serializer_bench.bit_grid(data, 0.5, 1e-9, time[-1])
    phase = (grid - stimulus.CLOCK_START) % ui
    assert np.allclose(phase, offset, atol=0.1 * PS)
    received = timing.slice_bits(time, data["main"], grid + ui / 2, 0.5)
    lag, errors, _ = timing.align(received, bits[20:30], range(0, len(received) - 10))
    assert errors == 0
    assert abs(grid[lag] - (start + 20 * ui)) < 0.1 * PS


def test_glitch_near_the_top_is_not_an_edge():
    time = np.linspace(0, 300 * PS, 3001)
    corners = [0, 40, 52, 100, 105, 110, 200, 300]
    levels = [0.0, 0.0, 0.7, 0.7, 0.5, 0.7, 0.7, 0.7]
    values = np.interp(time, np.array(corners) * PS, levels)
    durations = timing.edge_times(time, values, 0.14, 0.56, "rise")
    assert len(durations) == 1
    assert abs(durations[0] - 7.2 * PS) < 0.1 * PS
