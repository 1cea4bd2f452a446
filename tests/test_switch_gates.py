import numpy as np
import pytest

from donbridge import switch_gates
from donbridge.measure import MeasureError

PS = 1e-12
TIME = np.linspace(0, 200 * PS, 2001)


def ramp(begin, length, low, high):
    """low before begin, high after begin + length, a straight edge between."""
    return low + (high - low) * np.clip((TIME - begin) / length, 0, 1)


# CROSSINGS

def test_crossing_of_two_ramps_known_answer():
    # 0.07 V/ps up from 50 ps meets 0.07 V/ps down from 53 ps at 56.5 ps, 0.455 V.
    rising = ramp(50 * PS, 10 * PS, 0.0, 0.7)
    falling = ramp(53 * PS, 10 * PS, 0.7, 0.0)
    levels = switch_gates.crossing_levels(TIME, rising, falling, 0, 200 * PS)
    assert levels == pytest.approx([0.455], abs=1e-3)


def test_crossing_does_not_depend_on_the_order_of_the_nets():
    rising = ramp(50 * PS, 10 * PS, 0.0, 0.7)
    falling = ramp(56 * PS, 10 * PS, 0.7, 0.0)
    forward = switch_gates.crossing_levels(TIME, rising, falling, 0, 200 * PS)
    backward = switch_gates.crossing_levels(TIME, falling, rising, 0, 200 * PS)
    assert forward == pytest.approx([0.56], abs=1e-3)
    assert backward == pytest.approx(forward, abs=1e-9)


def test_crossings_of_both_edges_are_each_read():
    # The late net goes up at 50 ps and down at 150 ps; the early one mirrors it 2 ps and 8 ps
    # ahead, so the two crossings lie at different levels.
    late = ramp(50 * PS, 10 * PS, 0.0, 0.7) - ramp(150 * PS, 10 * PS, 0.0, 0.7)
    early = ramp(48 * PS, 10 * PS, 0.7, 0.0) + ramp(142 * PS, 10 * PS, 0.0, 0.7)
    levels = switch_gates.crossing_levels(TIME, late, early, 0, 200 * PS)
    assert sorted(levels) == pytest.approx([0.28, 0.63], abs=1e-3)


def test_crossings_outside_the_window_are_left_out():
    rising = ramp(50 * PS, 10 * PS, 0.0, 0.7)
    falling = ramp(53 * PS, 10 * PS, 0.7, 0.0)
    with pytest.raises(MeasureError):
        switch_gates.crossing_levels(TIME, rising, falling, 80 * PS, 200 * PS)


def test_nets_that_never_cross_fail():
    with pytest.raises(MeasureError):
        switch_gates.crossing_levels(TIME, TIME * 0 + 0.7, TIME * 0, 0, 200 * PS)


# EXCURSIONS

def bumped(first, second):
    """0.48 V with a 20 mV rise at one moment and a 10 mV dip at the other."""
    node = np.full(TIME.shape, 0.48)
    node[np.argmin(abs(TIME - first))] += 0.020
    node[np.argmin(abs(TIME - second))] -= 0.010
    return node


@pytest.mark.parametrize("first, second", [(60 * PS, 120 * PS), (120 * PS, 60 * PS)])
def test_excursions_known_answer_in_either_order(first, second):
    rise, fall = switch_gates.excursions(TIME, bumped(first, second), 0, 200 * PS)
    assert rise == pytest.approx(0.020, abs=1e-9)
    assert fall == pytest.approx(0.010, abs=1e-9)


def test_settled_level_is_not_pulled_by_dense_points_at_an_edge():
    # 200 points crowd a 2 ps pulse of +30 mV; a median of the raw points would sit on it.
    time = np.sort(np.concatenate((np.linspace(0, 200 * PS, 101), np.linspace(99.01 * PS, 100.99 * PS, 200))))
    node = np.where(abs(time - 100 * PS) < 1 * PS, 0.51, 0.48)
    assert switch_gates.settled_level(time, node, 0, 200 * PS) == pytest.approx(0.48, abs=1e-9)
    rise, fall = switch_gates.excursions(time, node, 0, 200 * PS)
    assert rise == pytest.approx(0.030, abs=1e-9)
    assert fall == pytest.approx(0.0, abs=1e-9)


def test_excursions_outside_the_window_are_left_out():
    rise, fall = switch_gates.excursions(TIME, bumped(60 * PS, 120 * PS), 100 * PS, 200 * PS)
    assert rise == pytest.approx(0.0, abs=1e-9)
    assert fall == pytest.approx(0.010, abs=1e-9)


# EDGES

@pytest.mark.parametrize("rise_ps, fall_ps", [(10, 20), (20, 10)])
def test_worst_edge_takes_the_slower_direction(rise_ps, fall_ps):
    net = ramp(40 * PS, rise_ps * PS, 0.0, 0.7) - ramp(120 * PS, fall_ps * PS, 0.0, 0.7)
    worst = switch_gates.worst_edge(TIME, net, 0.14, 0.56, 0, 200 * PS)
    assert worst == pytest.approx(0.6 * 20 * PS, rel=1e-3)


def test_worst_edge_without_a_fall_fails():
    with pytest.raises(MeasureError):
        switch_gates.worst_edge(TIME, ramp(40 * PS, 10 * PS, 0.0, 0.7), 0.14, 0.56, 0, 200 * PS)


# GARBLED INPUT

@pytest.mark.parametrize("garble", ["nan", "short", "empty", "window"])
def test_garbled_input_fails(garble):
    time, first, second = TIME, ramp(50 * PS, 10 * PS, 0.0, 0.7), ramp(53 * PS, 10 * PS, 0.7, 0.0)
    start, stop = 0, 200 * PS
    if garble == "nan":
        first, second = first.copy(), second.copy()
        first[10] = second[10] = np.nan
    elif garble == "short":
        first, second = first[:-1], second[:-1]
    elif garble == "empty":
        time, first, second = np.array([]), np.array([]), np.array([])
    else:
        start, stop = 150 * PS, 400 * PS
    with pytest.raises(MeasureError):
        switch_gates.crossing_levels(time, first, second, start, stop)
    with pytest.raises(MeasureError):
        switch_gates.excursions(time, second, start, stop)
    with pytest.raises(MeasureError):
        switch_gates.worst_edge(time, second, 0.14, 0.56, start, stop)
