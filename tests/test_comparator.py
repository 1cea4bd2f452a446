import math

import numpy as np
import pytest

from donbridge import comparator
from donbridge.comparator import ComparatorError

VDD = 0.7


def waveform(strobes, moves, stop, step=1e-12):
    """Strobe pulses at the given times, and cmp_out steps at (time, level)."""
    time = np.arange(0.0, stop, step)
    strobe = np.zeros_like(time)
    for start in strobes:
        strobe[(time >= start) & (time < start + comparator.STROBE_HIGH)] = VDD
    out = np.zeros_like(time)
    for when, level in moves:
        out[time >= when] = VDD * level
    return time, strobe, out


# DECISIONS AND DELAY

def test_decisions_and_delays_known_answer():
    times = [2e-9, 18e-9, 34e-9]
    time, strobe, out = waveform(times, [(2.1e-9, 1), (18.25e-9, 0)], 40e-9)
    results = comparator.strobe_results(time, strobe, out, VDD, times)
    assert [decision for decision, _ in results] == [1, 0, 0]
    assert results[0][1] == pytest.approx(0.1e-9, abs=2e-12)
    assert results[1][1] == pytest.approx(0.25e-9, abs=2e-12)
    assert results[2][1] is None


def test_delay_runs_from_the_rising_strobe_edge():
    # a delay taken from the falling edge would be 2 ns shorter and negative here
    times = [2e-9]
    time, strobe, out = waveform(times, [(2.5e-9, 1)], 8e-9)
    (decision, delay), = comparator.strobe_results(time, strobe, out, VDD, times)
    assert decision == 1 and delay == pytest.approx(0.5e-9, abs=2e-12)


def test_missing_strobe_fails():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 30e-9)
    with pytest.raises(ComparatorError, match="strobe edges"):
        comparator.strobe_results(time, strobe, out, VDD, [2e-9, 18e-9])


def test_run_that_ends_before_the_read_fails():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 4e-9)
    with pytest.raises(ComparatorError, match="ends before"):
        comparator.strobe_results(time, strobe, out, VDD, [2e-9])


def test_garbled_waveform_fails():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 8e-9)
    out[100] = np.nan
    with pytest.raises(Exception):
        comparator.strobe_results(time, strobe, out, VDD, [2e-9])
    with pytest.raises(ComparatorError):
        comparator.strobe_results(time, strobe, out, -VDD, [2e-9])


@pytest.mark.parametrize("order", [(90e-12, 130e-12), (130e-12, 90e-12)])
def test_worst_delay_takes_the_longest_in_either_order(order):
    results = [(1, order[0]), (0, None), (0, order[1])]
    assert comparator.worst_delay(results) == pytest.approx(130e-12)


def test_worst_delay_without_a_move_fails():
    with pytest.raises(ComparatorError):
        comparator.worst_delay([(0, None), (1, None)])


def test_wrong_decisions_follow_the_sign_of_rep_minus_rext():
    checks = [(0, 2e-3), (0, -2e-3), (1, -2e-3), (1, 2e-3)]
    assert comparator.wrong_decisions(checks, [(1, 1e-10), (0, 1e-10), (0, 1e-10), (1, 1e-10)]) == 0
    # a decision that ignores the un-swap reads inverted in the swapped half
    assert comparator.wrong_decisions(checks, [(1, 1e-10), (0, 1e-10), (1, 1e-10), (0, 1e-10)]) == 2
    with pytest.raises(ComparatorError):
        comparator.wrong_decisions(checks, [(1, 1e-10)])


def test_start_state():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 8e-9)
    assert comparator.start_state(time, out, VDD, 2e-9) == 0
    time, strobe, out = waveform([2e-9], [(0.5e-9, 1)], 8e-9)
    assert comparator.start_state(time, out, VDD, 2e-9) == 1
    with pytest.raises(ComparatorError):
        comparator.start_state(time, out, VDD, 0.0)


# OFFSET

@pytest.mark.parametrize("trip", [1.234e-3, -0.4e-3, 7.5e-3])
def test_bisect_finds_the_trip_point(trip):
    found = comparator.bisect(lambda volts: volts > trip, -20e-3, 20e-3, 11)
    assert found == pytest.approx(trip, abs=40e-3 / 2 ** 11)


def test_bisect_counts_its_steps():
    calls = []
    comparator.bisect(lambda volts: calls.append(volts) or volts > 0.0, -1.0, 1.0, 5)
    assert len(calls) == 7


@pytest.mark.parametrize("decide", [lambda volts: True, lambda volts: False, lambda volts: volts < 0])
def test_bisect_outside_the_range_fails(decide):
    with pytest.raises(ComparatorError, match="outside"):
        comparator.bisect(decide, -20e-3, 20e-3, 4)


@pytest.mark.parametrize("low, high, steps", [(1.0, -1.0, 4), (-1.0, 1.0, 0), (-1.0, math.nan, 4), (-1.0, 1.0, 2.5)])
def test_bisect_garbled_arguments_fail(low, high, steps):
    with pytest.raises(ComparatorError):
        comparator.bisect(lambda volts: volts > 0, low, high, steps)


def test_offsets_known_answer():
    # swap low reads above at rep - rext > -offset, swap high at rep - rext > offset
    offset, residual = comparator.offsets(-3e-3 + 0.2e-3, 3e-3 + 0.2e-3)
    assert offset == pytest.approx(3e-3)
    assert residual == pytest.approx(0.2e-3)
    offset, residual = comparator.offsets(1e-3, -1e-3)
    assert offset == pytest.approx(-1e-3) and residual == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ComparatorError):
        comparator.offsets(math.inf, 0.0)


def test_offset_matches_the_plant_convention():
    from donbridge import plant as plant_model
    base = plant_model.reference()
    offset = 4e-3
    plant = plant_model.reference(comparator_offset_v=offset)
    step = base.ical_a * 1e-3

    def trip(swap):
        # rep - rext at which the plant's comparator turns, found on a fine current scale
        volts = np.arange(-20e-3, 20e-3, step)
        for value in volts:
            current = plant.ical_a
            if swap:
                above = current * (base.rext_ohm + value / current) - current * base.rext_ohm - offset > 0
            else:
                above = current * (base.rext_ohm + value / current) - current * base.rext_ohm + offset > 0
            if above:
                return value
    found, _ = comparator.offsets(trip(0), trip(1))
    assert found == pytest.approx(offset, abs=2 * step)


def test_half_step():
    assert comparator.half_step(1.0) == pytest.approx(2.1875e-3)
    assert comparator.half_step(1.2) == pytest.approx(2.1875e-3 / 1.2)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(ComparatorError):
            comparator.half_step(bad)


# DECK

def test_deck_strobes_once_for_each_check_and_exchanges_with_swap():
    checks = [(0, 2e-3), (1, -2e-3)]
    body, stop = comparator.deck_body(checks, "deck")
    times = comparator.schedule(checks)
    assert stop > times[-1] + comparator.READ
    strobe = next(line for line in body.splitlines() if line.startswith("v_strobe"))
    assert strobe.count("{vdd}") == 2 * len(checks)
    swap = next(line for line in body.splitlines() if line.startswith("v_swap"))
    assert swap.split("pwl(")[1].split()[1] == "0" and swap.rstrip(")").split()[-1] == "{vdd}"
    rep = next(line for line in body.splitlines() if line.startswith("irep"))
    assert f"{comparator.ICAL + 2e-3 / comparator.REXT:.9g}" in rep
    assert f"{comparator.ICAL - 2e-3 / comparator.REXT:.9g}" in rep
    assert "xcomp rep rext cal_swap cal_strobe cmp_out vdd 0 zq_comp" in body


def test_empty_or_garbled_schedule_fails():
    with pytest.raises(ComparatorError):
        comparator.schedule([])
    with pytest.raises(ComparatorError):
        comparator.schedule([(2, 1e-3)])


# BISECTION STEPS

def test_halvings_keep_the_resolution():
    assert comparator.halvings(comparator.OFFSET_RANGE) == comparator.OFFSET_STEPS
    for rspread in (0.8, 1.0, 1.2):
        search = comparator.half_step(rspread)
        steps = comparator.halvings(search)
        assert 2 * search / 2 ** steps <= comparator.RESOLUTION < 2 * search / 2 ** (steps - 1)
    assert comparator.halvings(comparator.half_step(1.0)) == 8
    assert comparator.halvings(comparator.half_step(0.8)) == 9


@pytest.mark.parametrize("search", [0.0, -1e-3, float("nan")])
def test_halvings_of_an_empty_search_fail(search):
    with pytest.raises(comparator.ComparatorError):
        comparator.halvings(search)
