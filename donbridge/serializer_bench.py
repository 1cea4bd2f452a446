import argparse
import sys

import numpy as np

from donbridge import spice, timing
from donbridge.measure import MeasureError
from donbridge.spice import ROOT, SimulationError
from donbridge.stimulus import (CLOCK_PERIOD, CLOCK_START, EDGE, SERIALIZER_OUTPUTS as OUTPUTS, UI, WORD_PERIOD,
                                data_sources, launch_timing, pattern, serializer_deck, simulate)

# Data launch window after the rising clk2g edge at the pin, in ps
WINDOW_EARLY_PS = 0.0
WINDOW_LATE_PS = 200.0
LAUNCH_TOLERANCE = 2e-12

# The bench starts from zero and releases the reset at 1 ns, not at the lane's 2 ns, which gave
# the same margins within 0.01 ps. Four clock periods keep clk2g's phase. The launch run toggles
# the data pins under that reset.
RESET_END = 1e-9
LAUNCH_RISE = 0.3e-9
LAUNCH_FALL = 0.6e-9

# Nine words of PRBS7 launch every data pin at the same window ends, rising and falling, as
# twelve do, and the twelve-word runs of every corner found their worst margins in the first eight.
WORDS = 9
LATENCY_LIMIT_UI = 24
MIN_BITS = 64

# Retiming clock of each mux41 lane; must follow xschem/mux41.sch
RETIME_CLOCK = {0: "k3", 1: "k0", 2: "kb2", 3: "k1"}
POST_INPUTS = {0: "q3d", 1: "q0", 2: "q1", 3: "q2"}
WRAP_CLOCK = "kb2"

CLOCK_NETS = [f"k{j}" for j in range(4)] + [f"kb{j}" for j in range(4)]


def vector(data, name):
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"vector {name} is missing from the raw file") from None


def clock_edges(data, name, level, start, stop, edge="rise"):
    return timing.crossings(vector(data, "time"), vector(data, name), level, edge, start=start, stop=stop)


def margins(data, half, start, stop):
    """Setup and hold of every mux41 lane (main and post) and of the wrap-around flop."""
    time = vector(data, "time")
    result = {}
    for lane in range(4):
        clock = clock_edges(data, f"xser.{RETIME_CLOCK[lane]}", half, start, stop)
        setups, holds = [], []
        for source in (f"xser.q{lane}", f"xser.{POST_INPUTS[lane]}"):
            changes = timing.crossings(time, vector(data, source), half, "both", start=start - CLOCK_PERIOD)
            setup, hold = timing.setup_hold(changes, clock)
            setups.append(timing.worst(setup))
            holds.append(timing.worst(hold))
        result[f"lane{lane}"] = (min(setups), min(holds))
    clock = clock_edges(data, f"xser.{WRAP_CLOCK}", half, start, stop)
    changes = timing.crossings(time, vector(data, "xser.q3"), half, "both", start=start - CLOCK_PERIOD)
    setup, hold = timing.setup_hold(changes, clock)
    result["wrap"] = (timing.worst(setup), timing.worst(hold))
    return result


def clock_skew(data, half, start, stop):
    """Spread of the eight clkbuf outputs about their ideal phases, rising and falling edges apart."""
    origin = CLOCK_START + EDGE / 2
    spreads = []
    for edge in ("rise", "fall"):
        offsets = []
        for net in CLOCK_NETS:
            phase = int(net[-1]) + (2 if net.startswith("kb") else 0) + (2 if edge == "fall" else 0)
            times = clock_edges(data, f"xser.{net}", half, start, stop, edge)
            offsets.append(timing.grid_offset(times, origin + phase * UI, CLOCK_PERIOD))
        spreads.append(timing.spread(offsets))
    return max(spreads)


def bit_grid(data, half, start, stop):
    """Boundaries of the UIs on main, from the phase of its transitions."""
    changes = clock_edges(data, "main", half, start, stop, "both")
    angle = 2 * np.pi * (changes - CLOCK_START) / UI
    phase = np.angle(np.mean(np.exp(1j * angle)))
    first = CLOCK_START + (phase / (2 * np.pi)) * UI
    count = int(np.floor((stop - first) / UI)) - 1
    boundaries = first + UI * np.arange(count)
    return boundaries[boundaries >= start]


def main_run(header, netlist, folder, vdd, words, early, late):
    half = vdd / 2
    first_edge, delays = launch_timing(header, netlist, folder, half, RESET_END, LAUNCH_RISE, LAUNCH_FALL)
    sent_words = pattern(words)
    launches = [early if index % 2 == 0 else late for index in range(words)]
    tstop = np.ceil((first_edge + (words + 2) * WORD_PERIOD + 4 * UI) * 1e12) * 1e-12
    vectors = (OUTPUTS + ["clk2g"] + [f"d{bit}" for bit in range(8)]
               + [f"xser.q{lane}" for lane in range(4)] + ["xser.q3d"] + [f"xser.{net}" for net in CLOCK_NETS])
    data_lines = data_sources(sent_words, first_edge, launches, delays)
    title, body = serializer_deck("serializer order and handover", data_lines, tstop, vectors, "serializer.raw",
                                  RESET_END)
    text = spice.deck(title, body, header, netlist, [ROOT / "spice/serializer.spice"])
    data = simulate("serializer", text, folder, tstop)
    return measure(data, first_edge, sent_words, early, late, vdd)


def measure(data, first_edge, sent_words, early, late, vdd):
    half = vdd / 2
    time = vector(data, "time")
    settled = first_edge + WORD_PERIOD / 2
    figures = {}

    # LAUNCH TIMES AT THE PINS
    edges = clock_edges(data, "clk2g", half, first_edge - UI, None)
    if abs(edges[0] - first_edge) > LAUNCH_TOLERANCE:
        raise MeasureError(f"clk2g moved between the launch run and this run ({edges[0]:.4g} s against {first_edge:.4g} s)")
    measured = {"early": [], "late": []}
    for bit in range(8):
        try:
            changes = timing.crossings(time, vector(data, f"d{bit}"), half, "both", start=first_edge)
        except MeasureError:
            raise MeasureError(f"d{bit} never changes after the first clk2g edge, so its launch is not measured") from None
        for change in changes:
            # Count a change up to one UI before an edge as launched by it.
            launch = edges[np.searchsorted(edges, change + UI) - 1]
            word = int(round((launch - first_edge) / WORD_PERIOD))
            measured["early" if word % 2 == 0 else "late"].append(change - launch)
    for kind, target in (("early", early), ("late", late)):
        if not measured[kind]:
            raise MeasureError(f"no data change was launched at the {kind} end")
        miss = max(abs(np.array(measured[kind]) - target))
        if miss > LAUNCH_TOLERANCE:
            raise MeasureError(f"{kind} launches missed their target by {miss * 1e12:.2f} ps")
    # Report the window as stated; the launches met it within LAUNCH_TOLERANCE.
    figures["window_early_ps"] = early * 1e12
    figures["window_late_ps"] = late * 1e12

    # HANDOVER MARGINS
    found = margins(data, half, settled, time[-1])
    for lane in range(4):
        figures[f"margin_setup_lane{lane}_ps"] = found[f"lane{lane}"][0] * 1e12
        figures[f"margin_hold_lane{lane}_ps"] = found[f"lane{lane}"][1] * 1e12
    figures["margin_setup_wrap_ps"] = found["wrap"][0] * 1e12
    figures["margin_hold_wrap_ps"] = found["wrap"][1] * 1e12
    figures["margin_min_ps"] = min(value for name, value in figures.items() if name.startswith("margin_"))

    # SERIAL ORDER
    boundaries = bit_grid(data, half, settled, time[-1])
    middles = boundaries + UI / 2
    received = timing.slice_bits(time, vector(data, "main"), middles, half)
    sent = sent_words.reshape(-1)
    earliest = int(np.searchsorted(boundaries, first_edge))
    lags = range(earliest, earliest + LATENCY_LIMIT_UI + 1)
    lag, errors, compared = timing.align(received, sent, lags)
    if compared < MIN_BITS:
        raise MeasureError(f"only {compared} bits compared")
    # With a quarter of the bits wrong at the best lag, the latency itself means nothing.
    if errors > compared // 4:
        raise MeasureError(f"main does not carry the sent words at any lag ({errors} of {compared} bits wrong)")
    figures["order_errors"] = errors
    figures["bits_checked"] = compared
    figures["latency_ui"] = (boundaries[lag] - first_edge) / UI

    post = timing.slice_bits(time, vector(data, "post"), middles, half)
    span = slice(lag + 1, lag + compared)
    figures["post_errors"] = int(np.count_nonzero(post[span] != received[lag:lag + compared - 1]))
    complement = 0
    for reference, partner in ((received, "mainb"), (post, "postb")):
        values = timing.slice_bits(time, vector(data, partner), middles, half)
        complement += int(np.count_nonzero(values[lag:lag + compared] == reference[lag:lag + compared]))
    figures["complement_errors"] = complement

    # EDGES AND CLOCKS
    slowest = []
    for net in OUTPUTS:
        for edge in ("rise", "fall"):
            durations = timing.edge_times(time, vector(data, net), 0.2 * vdd, 0.8 * vdd, edge, start=settled)
            slowest.append(timing.worst(durations, highest=True))
    figures["edge_2080_ps"] = timing.worst(slowest, highest=True) * 1e12
    figures["clk_skew_ps"] = clock_skew(data, half, settled, time[-1]) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="serializer_bench")
    parser.add_argument("--early", type=float, default=WINDOW_EARLY_PS, help="early launch, ps after clk2g")
    parser.add_argument("--late", type=float, default=WINDOW_LATE_PS, help="late launch, ps after clk2g")
    parser.add_argument("--words", type=int, default=WORDS)
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = spice.signoff_env()
        vdd = spice.corner_param("vdd")
        figures = main_run(header, netlist, folder, vdd, options.words,
                           options.early * 1e-12, options.late * 1e-12)
        figures["solver_retries"] = len(spice.retries)
        figures["serializer_cpu_s"] = spice.usage["cpu_s"]
    except (SimulationError, MeasureError) as error:
        print(f"serializer bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
