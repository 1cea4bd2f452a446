import numpy as np
import pytest

from donbridge import measure
from donbridge.measure import (MeasureError, check_prbs, energy_per_bit, eye, ripple_pp,
                               ui_average_variation_pct)
from donbridge.prbs import prbs7

UI = 62.5e-12
AMPLITUDE = 0.05
T_FIRST = 0.2e-9
EDGE_2080 = 12e-12
SETTLE = 32
DELAY = 35.3  # bit centre after its launch slot starts, UI
LONG = SETTLE + 127 + 48
SHORT = SETTLE + 127 + 16


# SYNTHETIC FAR END

def far_end(bits, delay_ui, length_ui, amplitude=AMPLITUDE, rise_shift=0.0, fall_shift=0.0, scale=None):
    """Bit k centred at T_FIRST + (k + delay_ui) UI, linear edges centred on the bit boundaries."""
    levels = amplitude * (2 * np.asarray(bits, dtype=float) - 1)
    if scale is not None:
        levels = levels * scale
    ramp = EDGE_2080 / 0.6
    stop = T_FIRST + length_ui * UI

    corners = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        crossing = T_FIRST + (k + delay_ui - 0.5) * UI
        if levels[k - 1] < 0 < levels[k]:
            crossing += rise_shift
        elif levels[k] < 0 < levels[k - 1]:
            crossing += fall_shift
        if crossing - ramp / 2 >= stop:
            break
        corners += [(crossing - ramp / 2, levels[k - 1]), (crossing + ramp / 2, levels[k])]
    time, volts = np.array(corners).T

    # uneven grid as a simulator would leave it
    extra = np.random.default_rng(7).uniform(0, stop, 4 * int(length_ui))
    grid = np.union1d(np.append(time[time < stop], [0.0, stop]), extra)
    return grid, np.interp(grid, time, volts)


def uneven_grid(t_stop, count, seed=3):
    inner = np.random.default_rng(seed).uniform(0, t_stop, count)
    return np.union1d(inner, [0.0, t_stop])


SENT = prbs7(LONG)
TIME, DIFF = far_end(SENT, DELAY, LONG)


# SLICER

def test_clean_lane_known_answer():
    result = check_prbs(TIME, DIFF, SENT, UI, T_FIRST, SETTLE)
    assert result["bit_errors"] == 0
    assert result["latency_ui"] == pytest.approx(DELAY, abs=1 / 64)
    assert result["latency_ui_whole"] == 35
    assert result["bits_checked"] == 140  # bits 32 to 171, the last sampled at 206.8 UI
    assert (result["first_bit"], result["last_bit"]) == (32, 171)
    assert np.array_equal(result["bits"], SENT[32:172])
    assert np.allclose(result["samples"], AMPLITUDE * (2 * result["bits"] - 1), rtol=1e-9)


def test_inverted_lane_is_never_passed():
    # With a free latency the slicer settles on a wrong shift, so about half the bits fail.
    result = check_prbs(TIME, -DIFF, SENT, UI, T_FIRST, SETTLE)
    assert 0.4 * result["bits_checked"] <= result["bit_errors"] <= 0.6 * result["bits_checked"]


def test_dead_lane_fails_every_bit():
    result = check_prbs(TIME, np.zeros(len(TIME)), SENT, UI, T_FIRST, SETTLE)
    assert result["bit_errors"] == result["bits_checked"] >= 127


def test_planted_errors_are_counted():
    copy = SENT.copy()
    copy[[50, 100, 150]] ^= 1
    result = check_prbs(TIME, DIFF, copy, UI, T_FIRST, SETTLE)
    assert result["bit_errors"] == 3
    assert result["latency_ui"] == pytest.approx(DELAY, abs=1 / 64)


@pytest.mark.parametrize("delay, length", [(0.75, LONG), (12.98, LONG), (47.6, LONG), (79.4, 241)])
def test_latency_is_found_anywhere(delay, length):
    sent = prbs7(length)
    time, diff = far_end(sent, delay, length)
    result = check_prbs(time, diff, sent, UI, T_FIRST, SETTLE)
    assert result["bit_errors"] == 0
    assert result["latency_ui"] == pytest.approx(delay, abs=1 / 64)


def test_window_shorter_than_latency_fails():
    time, diff = far_end(SENT[:SHORT], 35.0, SHORT)
    with pytest.raises(MeasureError, match=r"latency 35\.0\d* UI leaves 109 bits"):
        check_prbs(time, diff, SENT[:SHORT], UI, T_FIRST, SETTLE)

    time, diff = far_end(SENT, 35.0, LONG)
    result = check_prbs(time, diff, SENT, UI, T_FIRST, SETTLE)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] >= 127


# EYE

def test_eye_of_clean_lane():
    result = eye(TIME, DIFF, SENT, UI, T_FIRST, 35, SETTLE, 171)
    assert result["height"] == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert result["width_ui"] == pytest.approx(1.0, abs=1 / 64)
    assert result["phase_ui"] == pytest.approx(DELAY - 35, abs=1 / 128)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("shift", [6e-12, 10e-12])
def test_eye_width_with_late_edges(edge, shift):
    time, diff = far_end(SENT, DELAY, LONG, **{f"{edge}_shift": shift})
    result = eye(time, diff, SENT, UI, T_FIRST, 35, SETTLE, 171)
    assert result["width_ui"] == pytest.approx(1 - shift / UI, abs=1 / 64)
    assert result["phase_ui"] == pytest.approx(DELAY - 35 + shift / UI / 2, abs=1 / 128)
    assert result["height"] == pytest.approx(2 * AMPLITUDE, rel=0.01)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_eye_height_takes_worst_one_and_zero(worst):
    # Only bits between two of the other kind are scaled, so that no ramp lifts a weak bit.
    first, last = SETTLE, 171
    middle = np.arange(first, last + 1)
    lonely = (SENT[middle - 1] != SENT[middle]) & (SENT[middle + 1] != SENT[middle])
    ones = middle[lonely & (SENT[middle] == 1)]
    zeros = middle[lonely & (SENT[middle] == 0)]
    scale = np.ones(LONG)
    if worst == "first":
        scale[[ones[0], ones[-1], zeros[0], zeros[-1]]] = [0.8, 0.9, 0.85, 0.95]
    else:
        scale[[ones[0], ones[-1], zeros[0], zeros[-1]]] = [0.9, 0.8, 0.95, 0.85]
    time, diff = far_end(SENT, DELAY, LONG, scale=scale)
    result = eye(time, diff, SENT, UI, T_FIRST, 35, first, last)
    assert result["height"] == pytest.approx((0.8 + 0.85) * AMPLITUDE, rel=1e-6)


def test_eye_with_offset_levels():
    # Ones at +60 mV and zeros at -20 mV must give 80 mV, not twice either level.
    time, diff = far_end(SENT, DELAY, LONG, amplitude=0.04)
    result = eye(time, diff + 0.02, SENT, UI, T_FIRST, 35, SETTLE, 171)
    assert result["height"] == pytest.approx(0.08, rel=1e-6)


def test_eye_of_inverted_lane_is_closed():
    result = eye(TIME, -DIFF, SENT, UI, T_FIRST, 35, SETTLE, 171)
    assert result["height"] == pytest.approx(-2 * AMPLITUDE, rel=0.01)
    assert result["width_ui"] == 0


def test_eye_a_bit_late_is_closed():
    result = eye(TIME, DIFF, SENT, UI, T_FIRST, 37, SETTLE, 160)
    assert result["height"] < -AMPLITUDE
    assert result["width_ui"] == 0


# SUPPLY

@pytest.mark.parametrize("order", ["peak first", "dip first"])
def test_ripple_takes_both_extremes(order):
    # +12 mV and -8 mV inside the window, and a +30 mV spike after it.
    peak, dip = (3e-9, 7e-9) if order == "peak first" else (7e-9, 3e-9)
    corners = sorted([(0.0, 0.7), (10e-9, 0.7),
                      (peak - 1e-10, 0.7), (peak, 0.712), (peak + 1e-10, 0.7),
                      (dip - 1e-10, 0.7), (dip, 0.692), (dip + 1e-10, 0.7),
                      (9.4e-9, 0.7), (9.5e-9, 0.73), (9.6e-9, 0.7)])
    corner_time, corner_volts = np.array(corners).T
    time = np.union1d(uneven_grid(10e-9, 400), corner_time)
    volts = np.interp(time, corner_time, corner_volts)
    assert ripple_pp(time, volts, 1e-9, 9e-9) == pytest.approx(0.020, abs=1e-12)
    assert ripple_pp(time, volts, 4e-9, 6e-9) == pytest.approx(0.0, abs=1e-12)


def test_ripple_window_ends_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.70, 0.74, 0.70])
    assert ripple_pp(time, volts, 0.5e-9, 1.5e-9) == pytest.approx(0.02, abs=1e-12)


def test_energy_per_bit_known_answer():
    time = uneven_grid(8e-9, 900)
    t_start = 1.03e-9
    t_stop = t_start + 100 * UI
    amps = np.full(len(time), 1e-3)
    picojoules = 1e12 * energy_per_bit(time, 0.7, amps, t_start, t_stop, 100)
    assert picojoules == pytest.approx(0.04375, rel=1e-6, abs=0)
    picojoules = 1e12 * energy_per_bit(time, np.full(len(time), 0.7), amps, t_start, t_stop, 100)
    assert picojoules == pytest.approx(0.04375, rel=1e-6, abs=0)


def test_energy_of_a_ramp_on_an_uneven_grid():
    # 0.5 mA rising to 1.5 mA over the window averages 1 mA; trapezoids are exact on a line.
    time = uneven_grid(8e-9, 900)
    t_start = 1.03e-9
    t_stop = t_start + 100 * UI
    amps = 0.5e-3 + 1e-3 * (time - t_start) / (t_stop - t_start)
    picojoules = 1e12 * energy_per_bit(time, 0.7, amps, t_start, t_stop, 100)
    assert picojoules == pytest.approx(0.04375, rel=1e-6, abs=0)


def test_energy_sign_slip_shows():
    time = uneven_grid(8e-9, 900)
    with pytest.raises(MeasureError, match="sign|returned"):
        energy_per_bit(time, 0.7, np.full(len(time), -1e-3), 1e-9, 7e-9, 96)


def step_current(time, t_start, raised, ramp=1e-15):
    """4 mA with each (UI index, change in A) of raised held inside that UI, ramps included."""
    amps = np.full(len(time), 4e-3)
    expected = np.full(100, 4e-3)
    for index, change in raised:
        begin = t_start + index * UI
        shape = [0, change, change, 0]
        corners = [begin, begin + ramp, begin + UI - ramp, begin + UI]
        amps = amps + np.interp(time, corners, shape)
        expected[index] += change * (UI - ramp) / UI
    return amps, (expected.max() - expected.min()) / expected.mean() * 100


def corner_grid(t_start, raised, ramp=1e-15):
    edges = []
    for index, _ in raised:
        begin = t_start + index * UI
        edges += [begin, begin + ramp, begin + UI - ramp, begin + UI]
    return np.union1d(uneven_grid(10e-9, 2000), edges)


@pytest.mark.parametrize("index", [0, 99])
def test_ui_variation_of_one_step(index):
    t_start = 1.1e-9
    time = corner_grid(t_start, [(index, 1e-4)])
    amps, expected = step_current(time, t_start, [(index, 1e-4)])
    result = ui_average_variation_pct(time, amps, UI, t_start, t_start + 100 * UI)
    assert result == pytest.approx(expected, rel=1e-9)
    assert result == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("raised", [[(3, 1e-4), (90, -6e-5)], [(3, -6e-5), (90, 1e-4)]])
def test_ui_variation_takes_both_extremes(raised):
    t_start = 1.1e-9
    time = corner_grid(t_start, raised)
    amps, expected = step_current(time, t_start, raised)
    result = ui_average_variation_pct(time, amps, UI, t_start, t_start + 100 * UI)
    assert result == pytest.approx(expected, rel=1e-9)
    assert result == pytest.approx(1.6e-4 / 4e-3 * 100, rel=1e-3)


def test_ui_variation_ignores_a_glitch_inside_each_ui():
    # Each UI carries +1 mA and then -1 mA triangles of equal area on a 4 mA floor.
    t_start = 1.1e-9
    corners, shape = [], []
    for index in range(100):
        begin = t_start + index * UI
        corners += [begin + x * 1e-12 for x in (2, 6, 10, 14, 18)]
        shape += [0, 1e-3, 0, -1e-3, 0]
    time = np.union1d(uneven_grid(10e-9, 2000), corners)
    amps = 4e-3 + np.interp(time, corners, shape, left=0, right=0)
    assert ui_average_variation_pct(time, amps, UI, t_start, t_start + 100 * UI) == pytest.approx(0, abs=1e-9)


# UI AVERAGES OVER THE WINDOW PHASES

PHASE_START = 0.2e-9
PHASE_TIME = np.linspace(0, PHASE_START + 50 * UI, 50 * 400 + 1)


def pulsed(*pulses, base=4e-3):
    """base plus (first UI, length in UI, amps) pulses, counted from PHASE_START."""
    amps = np.full(PHASE_TIME.shape, base)
    for first, length, height in pulses:
        begin = PHASE_START + first * UI
        amps[(PHASE_TIME >= begin) & (PHASE_TIME < begin + length * UI)] += height
    return amps


def worst(amps):
    return max(measure.ui_average_variation_by_phase(PHASE_TIME, amps, UI, PHASE_START, 48))


def test_aligned_pulse_gives_its_share_of_the_mean():
    amps = pulsed((5, 1, 0.4e-3))
    expected = 0.4e-3 / (4e-3 + 0.4e-3 / 48) * 100
    assert worst(amps) == pytest.approx(
        expected, rel=2e-3)


def test_pulse_across_a_window_edge_is_found_by_sliding():
    # At phase 0 the pulse is split over two UI averages, half way through the sweep it fills one.
    amps = pulsed((5.5, 1, 0.4e-3))
    variations = measure.ui_average_variation_by_phase(PHASE_TIME, amps, UI, PHASE_START, 48)
    assert len(variations) == measure.WINDOW_PHASES
    assert variations[0] == pytest.approx(5.0, rel=0.01)
    assert variations[measure.WINDOW_PHASES // 2] == pytest.approx(10.0, rel=0.01)
    assert measure.ui_average_variation_by_phase(PHASE_TIME, amps, UI, PHASE_START, 48, 2) == pytest.approx(
        [variations[0], variations[measure.WINDOW_PHASES // 2]])
    assert worst(amps) == pytest.approx(
        10.0, rel=0.01)


@pytest.mark.parametrize("rise, dip", [(3, 10), (10, 3)])
def test_rise_and_dip_add_in_either_order(rise, dip):
    amps = pulsed((rise, 1, 0.2e-3), (dip, 1, -0.2e-3))
    assert worst(amps) == pytest.approx(
        10.0, rel=2e-3)


@pytest.mark.parametrize("early, late", [(0.2e-3, 0.4e-3), (0.4e-3, 0.2e-3)])
def test_worst_phase_is_kept_in_either_order(early, late):
    # The early pulse fills a UI at phase 0 and the late one at phase 4; each phase splits the other.
    amps = pulsed((5, 1, early), (20.5, 1, late))
    variations = measure.ui_average_variation_by_phase(PHASE_TIME, amps, UI, PHASE_START, 48)
    expected = max(early, late) / 4e-3 * 100
    assert max(variations) == pytest.approx(expected, rel=0.01)
    assert min(variations) < 0.8 * expected


def test_constant_current_varies_at_no_phase():
    variations = measure.ui_average_variation_by_phase(PHASE_TIME, pulsed(), UI, PHASE_START, 48)
    assert variations == pytest.approx([0.0] * measure.WINDOW_PHASES, abs=1e-9)


def test_a_short_event_is_caught_between_coarse_phases():
    # A dip and a peak of 10 ps each, as at a data edge: only a window edge close to where they
    # meet puts each lobe whole into its own UI average.
    amps = np.full(PHASE_TIME.shape, 4e-3)
    meet = PHASE_START + 10.4 * UI
    amps[(PHASE_TIME >= meet - 10e-12) & (PHASE_TIME < meet)] -= 2e-3
    amps[(PHASE_TIME >= meet) & (PHASE_TIME < meet + 10e-12)] += 2e-3
    whole = 2 * 2e-3 * 10e-12 / UI / 4e-3 * 100
    assert max(measure.ui_average_variation_by_phase(PHASE_TIME, amps, UI, PHASE_START, 48, 4)) < 0.5 * whole
    assert worst(amps) == pytest.approx(
        whole, rel=0.05)


@pytest.mark.parametrize("garble", ["nan", "past the data", "phases zero", "phases half", "one bit", "ui zero"])
def test_garbled_phase_sweep_fails(garble):
    amps = pulsed((5, 1, 0.4e-3))
    arguments = dict(time=PHASE_TIME, amps=amps, ui=UI, t_start=PHASE_START, bits=48, phases=8)
    if garble == "nan":
        amps[300] = np.nan
    elif garble == "past the data":
        arguments["bits"] = 50
    elif garble == "phases zero":
        arguments["phases"] = 0
    elif garble == "phases half":
        arguments["phases"] = 4.5
    elif garble == "one bit":
        arguments["bits"] = 1
    else:
        arguments["ui"] = 0.0
    with pytest.raises(MeasureError):
        max(measure.ui_average_variation_by_phase(**arguments))


# GARBLED INPUTS

def lane(**changes):
    base = dict(time=TIME, diff=DIFF, sent=SENT, ui=UI, t_first=T_FIRST, settle_bits=SETTLE)
    return base | changes


def eye_inputs(**changes):
    base = dict(time=TIME, diff=DIFF, sent=SENT, ui=UI, t_first=T_FIRST, latency_ui_whole=35,
                first_bit=SETTLE, last_bit=171)
    return base | changes


SUPPLY_TIME = uneven_grid(10e-9, 500)
FLAT = np.full(len(SUPPLY_TIME), 1e-3)


def supply(**changes):
    base = dict(time=SUPPLY_TIME, t_start=1e-9, t_stop=9e-9)
    return base | changes


def repeated(array):
    array = np.array(array, dtype=float)
    array[5] = array[4]
    return array


def poisoned(array, value=np.nan):
    array = np.array(array, dtype=float)
    array[10] = value
    return array


GARBLED = [
    ("empty", check_prbs, lane(time=[], diff=[])),
    ("lengths differ", check_prbs, lane(diff=DIFF[:-1])),
    ("nan", check_prbs, lane(diff=poisoned(DIFF))),
    ("inf time", check_prbs, lane(time=poisoned(TIME, np.inf))),
    ("repeated time", check_prbs, lane(time=repeated(TIME))),
    ("reversed time", check_prbs, lane(time=TIME[::-1].copy())),
    ("ui zero", check_prbs, lane(ui=0.0)),
    ("ui negative", check_prbs, lane(ui=-UI)),
    ("ui nan", check_prbs, lane(ui=np.nan)),
    ("sent has 2", check_prbs, lane(sent=np.where(SENT == 1, 2, 0))),
    ("sent has 0.5", check_prbs, lane(sent=SENT * 0.5)),
    ("sent empty", check_prbs, lane(sent=[])),
    ("t_first before data", check_prbs, lane(t_first=-1e-9)),
    ("t_first after data", check_prbs, lane(t_first=1e-6)),
    ("settling takes every bit", check_prbs, lane(settle_bits=LONG)),
    ("settling negative", check_prbs, lane(settle_bits=-1)),
    ("one step", check_prbs, lane(steps=1)),
    ("too short to search", check_prbs, lane(time=TIME[:200], diff=DIFF[:200])),
    ("empty", eye, eye_inputs(time=[], diff=[])),
    ("lengths differ", eye, eye_inputs(diff=DIFF[1:])),
    ("inf", eye, eye_inputs(diff=poisoned(DIFF, -np.inf))),
    ("repeated time", eye, eye_inputs(time=repeated(TIME))),
    ("ui zero", eye, eye_inputs(ui=0.0)),
    ("sent has -1", eye, eye_inputs(sent=np.where(SENT == 1, 1, -1))),
    ("bits reversed", eye, eye_inputs(first_bit=171, last_bit=SETTLE)),
    ("bit past sent", eye, eye_inputs(last_bit=LONG)),
    ("bits past data", eye, eye_inputs(latency_ui_whole=200)),
    ("only ones", eye, eye_inputs(first_bit=0, last_bit=6)),
    ("eye cut by scan", eye, eye_inputs(latency_ui_whole=34)),
    ("empty", ripple_pp, supply(volts=[], time=[])),
    ("lengths differ", ripple_pp, supply(volts=FLAT[:-1])),
    ("nan", ripple_pp, supply(volts=poisoned(FLAT))),
    ("repeated time", ripple_pp, supply(volts=FLAT, time=repeated(SUPPLY_TIME))),
    ("window before data", ripple_pp, supply(volts=FLAT, t_start=-1e-9)),
    ("window after data", ripple_pp, supply(volts=FLAT, t_stop=11e-9)),
    ("window empty", ripple_pp, supply(volts=FLAT, t_start=5e-9, t_stop=5e-9)),
    ("bits zero", energy_per_bit, supply(volts=0.7, amps=FLAT, bits=0)),
    ("bits negative", energy_per_bit, supply(volts=0.7, amps=FLAT, bits=-128)),
    ("volts nan", energy_per_bit, supply(volts=np.nan, amps=FLAT, bits=128)),
    ("lengths differ", energy_per_bit, supply(volts=FLAT[:-1], amps=FLAT, bits=128)),
    ("nan", energy_per_bit, supply(volts=0.7, amps=poisoned(FLAT), bits=128)),
    ("window after data", energy_per_bit, supply(volts=0.7, amps=FLAT, bits=128, t_stop=12e-9)),
    ("empty", energy_per_bit, supply(volts=0.7, amps=[], time=[], bits=128)),
    ("ui zero", ui_average_variation_pct, supply(amps=FLAT, ui=0.0)),
    ("ui negative", ui_average_variation_pct, supply(amps=FLAT, ui=-UI)),
    ("one whole ui", ui_average_variation_pct, supply(amps=FLAT, ui=UI, t_stop=1e-9 + 1.5 * UI)),
    ("mean zero", ui_average_variation_pct, supply(amps=FLAT * 0, ui=UI)),
    ("mean negative", ui_average_variation_pct, supply(amps=-FLAT, ui=UI)),
    ("inf", ui_average_variation_pct, supply(amps=poisoned(FLAT, np.inf), ui=UI)),
    ("reversed time", ui_average_variation_pct, supply(amps=FLAT, ui=UI, time=SUPPLY_TIME[::-1].copy())),
    ("window before data", ui_average_variation_pct, supply(amps=FLAT, ui=UI, t_start=-2e-9)),
]


@pytest.mark.parametrize("case, function, inputs", GARBLED,
                         ids=[f"{function.__name__}: {case}" for case, function, _ in GARBLED])
def test_garbled_input_fails(case, function, inputs):
    with pytest.raises(MeasureError):
        function(**inputs)


# SETTLING

def exponential(tau, amplitude, final, step_at=1e-6, stop=30e-6):
    time = np.linspace(0, stop, 30001)
    values = np.where(time < step_at, final + amplitude, final + amplitude * np.exp(-(time - step_at) / tau))
    return time, values


def test_settling_time_known_answer():
    # 80 mV decaying with 2 us reaches 2 mV after 2 us x ln(40)
    time, values = exponential(2e-6, 80e-3, 0.35)
    found = measure.settling_time(time, [(values, 2e-3)], 1e-6, 4e-6)
    assert found == pytest.approx(2e-6 * np.log(40), rel=2e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_settling_time_takes_the_slowest_signal_in_either_order(order):
    time, fast = exponential(1e-6, 80e-3, 0.35)
    _, slow = exponential(3e-6, -0.4e-3, 4e-3)
    signals = [(fast, 2e-3), (slow, 0.04e-3)]
    if order:
        signals.reverse()
    assert measure.settling_time(time, signals, 1e-6, 4e-6) == pytest.approx(3e-6 * np.log(10), rel=2e-3)


def test_settling_time_ignores_the_level_before_the_step():
    time, values = exponential(2e-6, 80e-3, 0.35)
    values[time < 1e-6] = 0.0
    assert measure.settling_time(time, [(values, 2e-3)], 1e-6, 4e-6) == pytest.approx(2e-6 * np.log(40), rel=2e-3)


def test_settling_time_of_a_run_that_ended_too_soon_fails():
    time, values = exponential(20e-6, 80e-3, 0.35)
    with pytest.raises(MeasureError, match="before it settled"):
        measure.settling_time(time, [(values, 2e-3)], 1e-6, 4e-6)


def test_settling_time_garbled_inputs_fail():
    time, values = exponential(2e-6, 80e-3, 0.35)
    with pytest.raises(MeasureError):
        measure.settling_time(time, [], 1e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, [(values[:-1], 2e-3)], 1e-6, 4e-6)
    broken = values.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        measure.settling_time(time, [(broken, 2e-3)], 1e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, [(values, 0.0)], 1e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, [(values, 2e-3)], 28e-6, 4e-6)
