import numpy as np
import pytest

from donbridge import serializer_bench as bench
from donbridge import stimulus
from donbridge.measure import MeasureError
from donbridge.stimulus import CLOCK_PERIOD, CLOCK_START, EDGE, UI, WORD_PERIOD, pattern

PS = 1e-12
VDD = 0.7
HALF = VDD / 2
STEP = 0.25 * PS
WORDS = 12

# SYNTHETIC SERIALIZER
# Every clock net crosses mid-rail 20 ps after its ideal phase, plus the skews given per test.
# The q lanes change together once a 4-UI cycle, a fixed delay after the rising k1, except
# in cycle LATE_CYCLE (4 ps later) and EARLY_CYCLE (3 ps earlier), both after settling.
FIRST_EDGE = 2227.5 * PS
LATENCY_UI = 6.8
CLOCK_DELAY = 20 * PS
LATE_CYCLE, EARLY_CYCLE = 20, 25
CLOCK_NETS = [f"k{j}" for j in range(4)] + [f"kb{j}" for j in range(4)]

LANE_DELAYS = {"q0": 58 * PS, "q1": 60 * PS, "q2": 57 * PS, "q3": 55 * PS}
WRAP_DELAY = 30 * PS  # q3d after the rising kb2

# Skews that leave the retiming nets (k0, k1, k3, kb2) on their ideal rising phase
RISE_SKEWS = {"k2": 0.6 * PS, "kb0": -0.3 * PS, "kb1": 0.2 * PS, "kb3": -0.1 * PS}
FALL_SKEWS = {"k0": 0.5 * PS, "k3": -0.8 * PS, "kb1": 0.4 * PS}

# Full 0-100% ramp of each output edge; the 20-80% time is 0.6 of it
RAMPS = {("main", "rise"): 15 * PS, ("main", "fall"): 16 * PS, ("mainb", "rise"): 17 * PS,
         ("mainb", "fall"): 14 * PS, ("post", "rise"): 15 * PS, ("post", "fall"): 15 * PS,
         ("postb", "rise"): 16 * PS, ("postb", "fall"): 20 * PS}


def stop_time(words):
    return np.ceil((FIRST_EDGE + (words + 2) * WORD_PERIOD + 4 * UI) / STEP) * STEP


def waveform(time, toggles, rise, fall, start=0):
    """Logic levels that cross mid-rail at each toggle time, with linear ramps."""
    toggles = np.sort(np.asarray(toggles, dtype=float))
    corners, levels, level = [time[0]], [start * VDD], start
    for toggle in toggles:
        width = fall if level else rise
        if toggle - width / 2 <= corners[-1]:
            raise ValueError("toggles closer than their ramps")
        corners += [toggle - width / 2, toggle + width / 2]
        levels += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    return np.interp(time, corners, levels)


def bit_stream(time, slots, first, rise, fall, idle=0):
    """A serial line that carries slots[k] in the UI starting at first + k UI, idle elsewhere."""
    values = np.concatenate(([idle], slots, [idle]))
    changes = np.flatnonzero(np.diff(values))
    return waveform(time, first + changes * UI, rise, fall, start=idle)


def rising_edges(net, count, rise_skews=RISE_SKEWS):
    phase = int(net[-1]) + (2 if net.startswith("kb") else 0)
    ideal = CLOCK_START + EDGE / 2 + phase * UI + CLOCK_DELAY
    return ideal + rise_skews.get(net, 0.0) + np.arange(count) * CLOCK_PERIOD


def clocks(time, rise_skews=RISE_SKEWS, fall_skews=FALL_SKEWS):
    count = int(time[-1] / CLOCK_PERIOD) + 1
    vectors = {}
    for net in CLOCK_NETS:
        rises = rising_edges(net, count, rise_skews)
        falls = rises - rise_skews.get(net, 0.0) + fall_skews.get(net, 0.0) + 2 * UI
        toggles = np.sort(np.concatenate((rises, falls)))
        vectors[f"xser.{net}"] = waveform(time, toggles[toggles < time[-1] - EDGE], EDGE, EDGE)
    return vectors


def lanes(time, delays=LANE_DELAYS, wrap_delay=WRAP_DELAY):
    """q0..q3 toggle every cycle after the rising k1, q3d every cycle after the rising kb2."""
    count = int(time[-1] / CLOCK_PERIOD) + 1
    shift = np.zeros(count)
    shift[LATE_CYCLE], shift[EARLY_CYCLE] = 4 * PS, -3 * PS
    vectors = {}
    for name, delay in delays.items():
        toggles = rising_edges("k1", count) + delay + shift
        vectors[f"xser.{name}"] = waveform(time, toggles[toggles < time[-1] - EDGE], 8 * PS, 8 * PS)
    toggles = rising_edges("kb2", count) + wrap_delay
    vectors["xser.q3d"] = waveform(time, toggles[toggles < time[-1] - EDGE], 8 * PS, 8 * PS)
    return vectors


def pins(time, words, early, late, stuck=()):
    """clk2g from FIRST_EDGE on, and d0..d7 crossing mid-rail at their launch times."""
    edges = FIRST_EDGE + np.arange(len(words) + 2) * WORD_PERIOD
    toggles = np.sort(np.concatenate((edges, edges + WORD_PERIOD / 2)))
    vectors = {"clk2g": waveform(time, toggles, EDGE, EDGE)}
    for bit in range(8):
        changes, level = [], 0
        for index, word in enumerate(words):
            if word[bit] != level and bit not in stuck:
                changes.append(edges[index] + (early if index % 2 == 0 else late))
                level = word[bit]
        vectors[f"d{bit}"] = waveform(time, changes, EDGE, EDGE)
    return vectors


def serializer_run(words=WORDS, early=0.0, late=200 * PS, order=range(8), latency_ui=LATENCY_UI, post_delay=1,
                   mainb_flips=(), postb_flips=(), ramps=RAMPS, stuck=()):
    """Vectors of one serializer run with known figures, by the names that measure() reads.

    The line carries the sent words with their bits in the given order, from latency_ui after
    FIRST_EDGE; post carries main delayed by post_delay UI. Flipped slots of mainb and postb
    equal their partners.
    """
    sent = pattern(words)
    time = np.arange(0, stop_time(words) + STEP / 2, STEP)
    data = {"time": time}
    data.update(pins(time, sent, early, late, stuck))
    data.update(clocks(time))
    data.update(lanes(time))

    line = sent[:, list(order)].reshape(-1)
    first = FIRST_EDGE + latency_ui * UI
    post = np.concatenate((np.zeros(post_delay, dtype=int), line))
    mainb, postb = 1 - line, 1 - post
    mainb[list(mainb_flips)] ^= 1
    postb[list(postb_flips)] ^= 1
    data["main"] = bit_stream(time, line, first, ramps["main", "rise"], ramps["main", "fall"])
    data["mainb"] = bit_stream(time, mainb, first, ramps["mainb", "rise"], ramps["mainb", "fall"], idle=1)
    data["post"] = bit_stream(time, post, first, ramps["post", "rise"], ramps["post", "fall"])
    data["postb"] = bit_stream(time, postb, first, ramps["postb", "rise"], ramps["postb", "fall"], idle=1)
    return data, sent


def run_measure(data, sent, early=0.0, late=200 * PS, first_edge=FIRST_EDGE):
    return bench.measure(data, first_edge, sent, early, late, VDD)


# WHOLE RUN

def test_known_run():
    data, sent = serializer_run()
    figures = run_measure(data, sent)

    assert figures["window_early_ps"] == 0.0
    assert figures["window_late_ps"] == 200.0
    assert figures["order_errors"] == 0
    assert figures["post_errors"] == 0
    assert figures["complement_errors"] == 0
    assert figures["bits_checked"] == 8 * WORDS
    assert figures["latency_ui"] == pytest.approx(LATENCY_UI, abs=0.01)
    assert figures["edge_2080_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["clk_skew_ps"] == pytest.approx(1.3, abs=0.02)
    expected = {"lane0": (63.0, 92.5), "lane1": (123.5, 117.5), "lane2": (123.5, 116.5),
                "lane3": (189.0, 52.0), "wrap": (128.5, 114.5)}
    for name, (setup, hold) in expected.items():
        assert figures[f"margin_setup_{name}_ps"] == pytest.approx(setup, abs=0.05)
        assert figures[f"margin_hold_{name}_ps"] == pytest.approx(hold, abs=0.05)
    assert figures["margin_min_ps"] == pytest.approx(52.0, abs=0.05)


# HANDOVER MARGINS

def margin_data(delays, wrap_delay):
    time = np.arange(0, stop_time(WORDS) + STEP / 2, STEP)
    data = {"time": time}
    data.update(clocks(time))
    data.update(lanes(time, delays, wrap_delay))
    return data


@pytest.mark.parametrize("delays, wrap_delay, expected", [
    # worst setup from the main input of lanes 0 and 1, worst hold from their post input
    (LANE_DELAYS, WRAP_DELAY,
     {"lane0": (63.0, 92.5), "lane1": (123.5, 117.5), "lane2": (123.5, 116.5), "lane3": (189.0, 52.0),
      "wrap": (128.5, 114.5)}),
    # the same lanes with main and post inputs in the other order
    ({"q0": 58 * PS, "q1": 53 * PS, "q2": 56 * PS, "q3": 59 * PS}, 130 * PS,
     {"lane0": (57.5, 180.0), "lane1": (125.5, 112.5), "lane2": (127.5, 112.5), "lane3": (187.0, 53.0),
      "wrap": (124.5, 118.5)}),
])
def test_margins_of_each_lane(delays, wrap_delay, expected):
    found = bench.margins(margin_data(delays, wrap_delay), HALF, FIRST_EDGE + WORD_PERIOD / 2, stop_time(WORDS))
    assert set(found) == set(expected)
    for name, (setup, hold) in expected.items():
        assert found[name][0] == pytest.approx(setup * PS, abs=0.05 * PS), f"{name} setup"
        assert found[name][1] == pytest.approx(hold * PS, abs=0.05 * PS), f"{name} hold"


def test_margins_leave_out_edges_before_the_window():
    data = margin_data(LANE_DELAYS, WRAP_DELAY)
    found = bench.margins(data, HALF, rising_edges("k1", 40)[LATE_CYCLE + 2], stop_time(WORDS))
    # the late cycle falls before the window and the early one inside it
    assert found["lane3"][0] == pytest.approx(250 * PS - 57 * PS, abs=0.05 * PS)
    assert found["lane3"][1] == pytest.approx(52 * PS, abs=0.05 * PS)
    assert found["lane0"][0] == pytest.approx(125 * PS - 58 * PS, abs=0.05 * PS)


def test_least_margin_from_a_setup():
    # q0 late enough that lane 0's setup (125 - 90 - 4 ps) falls below lane 3's hold
    data, sent = serializer_run()
    data.update(lanes(data["time"], {**LANE_DELAYS, "q0": 90 * PS}))
    figures = run_measure(data, sent)
    assert figures["margin_setup_lane0_ps"] == pytest.approx(31.0, abs=0.05)
    assert figures["margin_hold_lane3_ps"] == pytest.approx(52.0, abs=0.05)
    assert figures["margin_min_ps"] == pytest.approx(31.0, abs=0.05)


@pytest.mark.parametrize("name", ["xser.q0", "xser.q3d", "xser.q3", "xser.k3", "xser.kb2", "time"])
def test_margins_without_a_vector_fail(name):
    data = margin_data(LANE_DELAYS, WRAP_DELAY)
    del data[name]
    with pytest.raises(MeasureError):
        bench.margins(data, HALF, FIRST_EDGE + WORD_PERIOD / 2, stop_time(WORDS))


def test_margins_of_a_stuck_lane_fail():
    data = margin_data(LANE_DELAYS, WRAP_DELAY)
    data["xser.q2"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        bench.margins(data, HALF, FIRST_EDGE + WORD_PERIOD / 2, stop_time(WORDS))


# CLOCK SKEW

@pytest.mark.parametrize("rise_skews, fall_skews, expected", [
    (RISE_SKEWS, FALL_SKEWS, 1.3),
    (FALL_SKEWS, RISE_SKEWS, 1.3),
    ({"kb3": 2.0 * PS}, {"k1": -0.4 * PS}, 2.0),
    ({"k0": -0.7 * PS, "kb0": 0.2 * PS}, {"kb2": 1.5 * PS, "k2": -0.6 * PS}, 2.1),
    ({}, {}, 0.0),
])
def test_clock_skew_of_known_offsets(rise_skews, fall_skews, expected):
    time = np.arange(0, 4e-9, STEP)
    data = {"time": time, **clocks(time, rise_skews, fall_skews)}
    assert bench.clock_skew(data, HALF, 1e-9, time[-1]) == pytest.approx(expected * PS, abs=0.01 * PS)


def test_clock_skew_sees_an_inverted_clock():
    # kb1 carrying k1 is two UI off its phase
    time = np.arange(0, 4e-9, STEP)
    data = {"time": time, **clocks(time, {}, {})}
    data["xser.kb1"] = data["xser.k1"]
    assert bench.clock_skew(data, HALF, 1e-9, time[-1]) == pytest.approx(2 * UI, abs=0.01 * PS)


def test_clock_skew_without_a_clock_fails():
    time = np.arange(0, 4e-9, STEP)
    data = {"time": time, **clocks(time)}
    del data["xser.kb3"]
    with pytest.raises(MeasureError):
        bench.clock_skew(data, HALF, 1e-9, time[-1])
    data = {"time": time, **clocks(time)}
    data["xser.k2"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        bench.clock_skew(data, HALF, 1e-9, time[-1])


# BIT GRID

@pytest.mark.parametrize("offset", [0.0, 17.0, 31.0, 33.0, 61.0])
def test_bit_grid_phase_and_spacing(offset):
    time = np.arange(0, 6e-9, STEP)
    slots = pattern(8).reshape(-1)
    first = CLOCK_START + 20 * UI + offset * PS
    data = {"time": time, "main": bit_stream(time, slots, first, 12 * PS, 12 * PS)}
    start, stop = 1.5e-9, time[-1]
    grid = bench.bit_grid(data, HALF, start, stop)
    assert np.allclose(np.diff(grid), UI, atol=1e-6 * PS)
    phase = (grid[0] - first) / UI
    assert abs(phase - np.round(phase)) * UI < 0.01 * PS
    assert grid[0] >= start and grid[0] - UI < start
    assert grid[-1] + UI <= stop


def test_bit_grid_takes_the_circular_mean():
    # edges 1.5 ps either side of the grid; a plain mean of the phases would land half a UI away
    time = np.arange(0, 6e-9, STEP)
    slots = pattern(8).reshape(-1)
    changes = np.flatnonzero(np.diff(np.concatenate(([0], slots, [0]))))
    first = CLOCK_START + 20 * UI
    toggles = first + changes * UI + np.where(np.arange(len(changes)) % 2, 1.5, -1.5) * PS
    data = {"time": time, "main": waveform(time, toggles, 10 * PS, 10 * PS)}
    grid = bench.bit_grid(data, HALF, 1.5e-9, time[-1])
    phase = (grid[0] - first) / UI
    assert abs(phase - np.round(phase)) * UI < 0.2 * PS


def test_bit_grid_of_a_dead_line_fails():
    time = np.arange(0, 6e-9, STEP)
    with pytest.raises(MeasureError):
        bench.bit_grid({"time": time, "main": np.zeros_like(time)}, HALF, 1.5e-9, time[-1])
    with pytest.raises(MeasureError):
        bench.bit_grid({"time": time}, HALF, 1.5e-9, time[-1])


# SERIAL ORDER, POST AND COMPLEMENT

def test_latency_moves_by_one_ui():
    for latency in (LATENCY_UI, LATENCY_UI + 1, LATENCY_UI + 3.25):
        data, sent = serializer_run(latency_ui=latency)
        figures = run_measure(data, sent)
        assert figures["latency_ui"] == pytest.approx(latency, abs=0.01)
        assert figures["order_errors"] == 0


def test_swapped_lanes_count_order_errors():
    # d0 d1 d2 d7 d4 d5 d6 d3 on the line, the order of a lane 3 that takes the next half-word
    data, sent = serializer_run(order=[0, 1, 2, 7, 4, 5, 6, 3])
    figures = run_measure(data, sent)
    expected = 2 * int(np.count_nonzero(sent[:, 3] != sent[:, 7]))
    assert expected > 0
    assert figures["order_errors"] == expected
    assert figures["post_errors"] == 0


@pytest.mark.parametrize("line", ["inverted", "clk2g"])
def test_line_without_the_words_fails(line):
    data, sent = serializer_run()
    if line == "inverted":
        data["main"] = bit_stream(data["time"], 1 - sent.reshape(-1), FIRST_EDGE + LATENCY_UI * UI, 15 * PS, 15 * PS)
    else:
        data["main"] = data["clk2g"]
    with pytest.raises(MeasureError):
        run_measure(data, sent)


def test_too_few_words_fail():
    data, sent = serializer_run(words=7)
    with pytest.raises(MeasureError):
        run_measure(data, sent)


@pytest.mark.parametrize("post_delay", [0, 2])
def test_post_one_ui_off_counts_errors(post_delay):
    data, sent = serializer_run(post_delay=post_delay)
    figures = run_measure(data, sent)
    bits = sent.reshape(-1)
    # post is compared with main one UI earlier for bits 1 to 95
    if post_delay == 0:
        expected = np.count_nonzero(bits[1:] != bits[:-1])
    else:
        expected = np.count_nonzero(np.concatenate(([0], bits[:-2])) != bits[:-1])
    assert expected > 20
    assert figures["post_errors"] == expected
    assert figures["order_errors"] == 0


def test_single_post_bit_is_counted():
    data, sent = serializer_run()
    line = sent.reshape(-1)
    post = np.concatenate(([0], line))
    post[40] ^= 1
    data["post"] = bit_stream(data["time"], post, FIRST_EDGE + LATENCY_UI * UI, 15 * PS, 15 * PS)
    data["postb"] = bit_stream(data["time"], 1 - post, FIRST_EDGE + LATENCY_UI * UI, 15 * PS, 15 * PS, idle=1)
    assert run_measure(data, sent)["post_errors"] == 1


@pytest.mark.parametrize("mainb_flips, postb_flips, expected", [
    ((10, 11, 40), (), 3),
    ((), (5, 70), 2),
    # slot 96 of postb lies after the 96 slots compared
    ((0, 95), (1, 50, 51, 96), 5),
])
def test_complement_errors(mainb_flips, postb_flips, expected):
    data, sent = serializer_run(mainb_flips=mainb_flips, postb_flips=postb_flips)
    figures = run_measure(data, sent)
    assert figures["complement_errors"] == expected
    assert figures["order_errors"] == 0 and figures["post_errors"] == 0


# EDGES

@pytest.mark.parametrize("slowest", [("main", "rise"), ("postb", "fall"), ("mainb", "fall"), ("post", "rise")])
def test_slowest_edge_is_reported(slowest):
    ramps = {key: 14 * PS for key in RAMPS}
    ramps[("mainb", "rise")] = 17 * PS
    ramps[slowest] = 21 * PS
    data, sent = serializer_run(ramps=ramps)
    assert run_measure(data, sent)["edge_2080_ps"] == pytest.approx(0.6 * 21, abs=0.05)


# LAUNCH WINDOW

@pytest.mark.parametrize("early, late", [(0.0, 200 * PS), (-5 * PS, 180 * PS), (10 * PS, 150 * PS)])
def test_window_is_the_one_run(early, late):
    data, sent = serializer_run(early=early, late=late)
    figures = run_measure(data, sent, early, late)
    assert figures["window_early_ps"] == pytest.approx(early / PS)
    assert figures["window_late_ps"] == pytest.approx(late / PS)


@pytest.mark.parametrize("early, late", [
    (5 * PS, 200 * PS),
    (0.0, 205 * PS),
    (0.0, 100 * PS),
    (200 * PS, 0.0),
])
def test_launches_off_target_fail(early, late):
    data, sent = serializer_run(early=early, late=late)
    with pytest.raises(MeasureError):
        run_measure(data, sent, 0.0, 200 * PS)


def test_moved_clk2g_fails():
    data, sent = serializer_run()
    with pytest.raises(MeasureError):
        run_measure(data, sent, first_edge=FIRST_EDGE - 5 * PS)


@pytest.mark.parametrize("bit", [0, 5, 7])
def test_pin_that_never_changes_fails(bit):
    data, sent = serializer_run(stuck=[bit])
    with pytest.raises(MeasureError, match=f"d{bit} never changes"):
        run_measure(data, sent)


def test_pin_that_changes_only_before_the_first_edge_fails():
    data, sent = serializer_run()
    data["d3"] = waveform(data["time"], [600 * PS, 1200 * PS], EDGE, EDGE)
    with pytest.raises(MeasureError, match="d3 never changes"):
        run_measure(data, sent)


# MISSING AND GARBLED VECTORS

READ = (["time", "clk2g", "main", "mainb", "post", "postb", "xser.q3d"] + [f"d{bit}" for bit in range(8)]
        + [f"xser.q{lane}" for lane in range(4)] + [f"xser.{net}" for net in CLOCK_NETS])


@pytest.mark.parametrize("name", READ)
def test_missing_vector_fails(name):
    data, sent = serializer_run()
    del data[name]
    with pytest.raises(MeasureError):
        run_measure(data, sent)


@pytest.mark.parametrize("name", ["time", "main", "postb", "xser.k1", "xser.q3d", "d2"])
@pytest.mark.parametrize("damage", ["nan", "inf", "short"])
def test_garbled_vector_fails(name, damage):
    data, sent = serializer_run()
    values = data[name].copy()
    if damage == "short":
        values = values[:-10]
    else:
        values[len(values) // 2] = np.nan if damage == "nan" else np.inf
    data[name] = values
    with pytest.raises(MeasureError):
        run_measure(data, sent)


@pytest.mark.parametrize("damage", ["reversed", "repeated"])
def test_time_out_of_order_fails(damage):
    data, sent = serializer_run()
    time = data["time"].copy()
    if damage == "reversed":
        time = time[::-1]
    else:
        time[5000] = time[4999]
    data["time"] = time
    with pytest.raises(MeasureError):
        run_measure(data, sent)


# RESET AND LAUNCH RUN

def launch_waves(reset_end, delay=12 * PS):
    """clk2g rising once under reset and once after reset_end, and pins that follow the launch toggles."""
    time = np.arange(0, reset_end + 700 * PS, STEP)
    clk2g = np.where((time > 0.2e-9) & (time < 0.3e-9), VDD, 0.0)
    clk2g = np.where(time > reset_end + 180 * PS, VDD, clk2g)
    data = {"time": time, "clk2g": clk2g}
    for bit in range(8):
        rise = bench.LAUNCH_RISE + EDGE / 2 + delay + bit * PS
        fall = bench.LAUNCH_FALL + EDGE / 2 + delay + bit * PS
        data[f"d{bit}"] = np.where((time > rise) & (time < fall), VDD, 0.0)
    return data


@pytest.mark.parametrize("reset_end", [1e-9, 2e-9])
def test_first_edge_comes_after_the_given_reset(reset_end):
    data = launch_waves(reset_end)
    first_edge, delays = stimulus.launch_delays(data, HALF, bench.LAUNCH_RISE, bench.LAUNCH_FALL, reset_end)
    assert first_edge == pytest.approx(reset_end + 180 * PS, abs=STEP)
    assert delays["rise"][3] == pytest.approx(15 * PS, abs=STEP)
    assert delays["fall"][0] == pytest.approx(12 * PS, abs=STEP)


def test_bench_reset_keeps_the_phase_and_the_toggles_lie_under_it():
    shift = stimulus.RESET_END - bench.RESET_END
    assert shift > 0
    assert shift / (2 * CLOCK_PERIOD) == pytest.approx(round(shift / (2 * CLOCK_PERIOD)), abs=1e-9)
    assert 0 < bench.LAUNCH_RISE < bench.LAUNCH_FALL and bench.LAUNCH_FALL + EDGE < bench.RESET_END


def test_launch_deck_releases_the_reset_it_is_given():
    text, tstop = stimulus.launch_deck("header.spice", "cells.spice", bench.LAUNCH_RISE, bench.LAUNCH_FALL,
                                       reset_end=bench.RESET_END)
    assert tstop == pytest.approx(bench.RESET_END + 0.7e-9)
    rstb = next(line for line in text.splitlines() if line.startswith("vrstb"))
    assert f" {bench.RESET_END * 1e12:.0f}p 0 " in rstb
    assert f"{stimulus.RESET_END * 1e12:.0f}p" not in rstb
