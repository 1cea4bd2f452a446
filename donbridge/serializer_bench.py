import argparse
import sys

import numpy as np

from donbridge import spice, timing
from donbridge.prbs import prbs7
from donbridge.spice import ROOT, SimulationError
from donbridge.timing import MeasurementError

UI = 62.5e-12
CLOCK_PERIOD = 4 * UI
WORD_PERIOD = 8 * UI
EDGE = 10e-12
CLOCK_START = 100e-12
RESET_END = 2e-9
LOADS = 32
MAX_STEP = 2e-12

# Data launch window after the rising clk2g edge at the pin, in ps
WINDOW_EARLY_PS = 0.0
WINDOW_LATE_PS = 200.0
LAUNCH_TOLERANCE = 2e-12

WORDS = 12
LATENCY_LIMIT_UI = 24
MIN_BITS = 64

# Retiming clock of each mux41 lane; must follow xschem/mux41.sch
RETIME_CLOCK = {0: "k3", 1: "k0", 2: "kb2", 3: "k1"}
POST_INPUTS = {0: "q3d", 1: "q0", 2: "q1", 3: "q2"}
WRAP_CLOCK = "kb2"

PHASES = ["ck0", "ck90", "ck180", "ck270"]
OUTPUTS = ["main", "mainb", "post", "postb"]
CLOCK_NETS = [f"k{j}" for j in range(4)] + [f"kb{j}" for j in range(4)]


class BenchError(RuntimeError):
    pass


def pattern(words):
    """Words of eight bits each, bit 0 sent first."""
    return prbs7(8 * words).reshape(words, 8)


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points) + ")"


def data_sources(words, first_edge, launches, delays):
    """PWL source for every data line, timed so that each pin crosses mid-rail at its launch time."""
    lines = []
    for bit in range(8):
        level, points = 0, [(0.0, "0")]
        for index, word in enumerate(words):
            value = int(word[bit])
            if value == level:
                continue
            delay = delays["rise" if value else "fall"][bit]
            start = first_edge + index * WORD_PERIOD + launches[index] - delay - EDGE / 2
            points.append((start, "{vdd}" if level else "0"))
            points.append((start + EDGE, "{vdd}" if value else "0"))
            level = value
        lines.append(f"vd{bit} src_d{bit} 0 {pwl(points)}")
        lines.append(f"xbufd{bit} 0 vbench src_d{bit} d{bit} BUFx4_ASAP7_75t_L")
    return lines


def clock_sources():
    """The four 4 GHz phases and rstb from PWL and pulse sources, each through a kit buffer."""
    lines = []
    for j, phase in enumerate(PHASES):
        # Each phase starts at its steady level, so that complementary clocks are
        # complementary at the operating point too.
        rise = CLOCK_START + j * UI
        position = (-rise) % CLOCK_PERIOD
        high = position < CLOCK_PERIOD / 2
        first = (CLOCK_PERIOD / 2 if high else CLOCK_PERIOD) - position
        levels = "{vdd} 0" if high else "0 {vdd}"
        lines.append(f"vck{j} src_{phase} 0 pulse({levels} {first * 1e12:.3f}p {EDGE * 1e12:.0f}p "
                     f"{EDGE * 1e12:.0f}p {(CLOCK_PERIOD / 2 - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.0f}p)")
        lines.append(f"xbuf{phase} 0 vbench src_{phase} {phase} BUFx4_ASAP7_75t_L")
    lines.append(f"vrstb src_rstb 0 pwl(0 0 {RESET_END * 1e12:.0f}p 0 {(RESET_END + EDGE) * 1e12:.0f}p {{vdd}})")
    lines.append("xbufrstb 0 vbench src_rstb rstb BUFx4_ASAP7_75t_L")
    return lines


def bench_deck(title, data_lines, tstop, vectors, raw):
    loads = []
    for net in OUTPUTS:
        loads.append(f"Nload_{net}n sink_{net} {net} 0 0 nmos_lvt l=20n nfin=2 m={LOADS}")
        loads.append(f"Nload_{net}p sink_{net} {net} vdd vdd pmos_lvt l=20n nfin=2 m={LOADS}")
        loads.append(f"Cload_{net} {net} 0 '{LOADS}*cwire*cspread'")
    body = f"""
* SUPPLIES
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCKS AND RESET
{chr(10).join(clock_sources())}

* DATA
{chr(10).join(data_lines)}

* SERIALIZER
xser ck0 ck90 ck180 ck270 rstb d0 d1 d2 d3 d4 d5 d6 d7 main mainb post postb clk2g vdd 0 serializer

* LOADS
* One device line with m=32 stands for the 32 predriver inputs on each output.
{chr(10).join(loads)}
xclktree 0 vbench clk2g clk2g_tree BUFx4_ASAP7_75t_L

* The dynamic nodes float at DC and the operating point fails at some corners, so the
* run starts from zero and settles during the reset. Newton stalls on the parasitic nets
* of the kit buffers at the default abstol of 1 pA. Trapezoidal steps ring on the gate node
* of a bench clock buffer at ff with slow passives and stop the run, so the run uses gear.
.option klu method=gear abstol=1e-10
.tran 1p {tstop * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p uic
.control
run
write {raw} {' '.join(f'v({name})' for name in vectors)}
.endc
"""
    return title, body


def simulate(name, text, folder, tstop):
    """Run a deck and return its vectors by net name (v(main) as main)."""
    _, data = spice.run(name, text, folder, tstop=tstop, raw=f"{name}.raw")
    return {key[2:-1] if key.startswith("v(") else key: values for key, values in data.items()}


def clock_edges(data, name, level, start, stop, edge="rise"):
    try:
        return timing.crossings(data["time"], data[name], level, edge, start=start, stop=stop)
    except KeyError:
        raise BenchError(f"vector {name} is missing from the raw file") from None


def launch_timing(header, netlist, folder, half):
    """Short run without data: clk2g's first rising edge after reset and the data buffer delays."""
    tstop = RESET_END + 0.7e-9
    rise, fall = 0.6e-9, 1.2e-9
    toggle = [(0.0, "0"), (rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    data_lines = []
    for bit in range(8):
        data_lines.append(f"vd{bit} src_d{bit} 0 {pwl(toggle)}")
        data_lines.append(f"xbufd{bit} 0 vbench src_d{bit} d{bit} BUFx4_ASAP7_75t_L")
    vectors = ["clk2g"] + [f"d{bit}" for bit in range(8)]
    title, body = bench_deck("serializer launch timing", data_lines, tstop, vectors, "launch.raw")
    text = spice.deck(title, body, header, netlist, [ROOT / "spice/serializer.spice"])
    data = simulate("launch", text, folder, tstop)
    time = data["time"]
    first_edge = clock_edges(data, "clk2g", half, RESET_END, None)[0]
    delays = {"rise": [], "fall": []}
    for bit in range(8):
        pin = data[f"d{bit}"]
        delays["rise"].append(timing.crossings(time, pin, half, "rise", start=rise)[0] - rise - EDGE / 2)
        delays["fall"].append(timing.crossings(time, pin, half, "fall", start=fall)[0] - fall - EDGE / 2)
    return first_edge, delays


def margins(data, half, start, stop):
    """Setup and hold of every mux41 lane (main and post) and of the wrap-around flop."""
    time = data["time"]
    result = {}
    for lane in range(4):
        clock = clock_edges(data, f"xser.{RETIME_CLOCK[lane]}", half, start, stop)
        setups, holds = [], []
        for source in (f"xser.q{lane}", f"xser.{POST_INPUTS[lane]}"):
            changes = timing.crossings(time, data[source], half, "both", start=start - CLOCK_PERIOD)
            setup, hold = timing.setup_hold(changes, clock)
            setups.append(timing.worst(setup))
            holds.append(timing.worst(hold))
        result[f"lane{lane}"] = (min(setups), min(holds))
    clock = clock_edges(data, f"xser.{WRAP_CLOCK}", half, start, stop)
    changes = timing.crossings(time, data["xser.q3"], half, "both", start=start - CLOCK_PERIOD)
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
    first_edge, delays = launch_timing(header, netlist, folder, half)
    sent_words = pattern(words)
    launches = [early if index % 2 == 0 else late for index in range(words)]
    tstop = np.ceil((first_edge + (words + 2) * WORD_PERIOD + 4 * UI) * 1e12) * 1e-12
    vectors = (OUTPUTS + ["clk2g"] + [f"d{bit}" for bit in range(8)]
               + [f"xser.q{lane}" for lane in range(4)] + ["xser.q3d"] + [f"xser.{net}" for net in CLOCK_NETS])
    data_lines = data_sources(sent_words, first_edge, launches, delays)
    title, body = bench_deck("serializer order and handover", data_lines, tstop, vectors, "serializer.raw")
    text = spice.deck(title, body, header, netlist, [ROOT / "spice/serializer.spice"])
    data = simulate("serializer", text, folder, tstop)
    return measure(data, first_edge, sent_words, early, late, vdd)


def measure(data, first_edge, sent_words, early, late, vdd):
    half = vdd / 2
    time = data["time"]
    settled = first_edge + WORD_PERIOD / 2
    figures = {}

    # LAUNCH TIMES AT THE PINS
    edges = clock_edges(data, "clk2g", half, first_edge - UI, None)
    if abs(edges[0] - first_edge) > LAUNCH_TOLERANCE:
        raise BenchError(f"clk2g moved between the launch run and this run ({edges[0]:.4g} s against {first_edge:.4g} s)")
    measured = {"early": [], "late": []}
    for bit in range(8):
        try:
            changes = timing.crossings(time, data[f"d{bit}"], half, "both", start=first_edge)
        except MeasurementError:
            continue
        for change in changes:
            # Count a change up to one UI before an edge as launched by it.
            launch = edges[np.searchsorted(edges, change + UI) - 1]
            word = int(round((launch - first_edge) / WORD_PERIOD))
            measured["early" if word % 2 == 0 else "late"].append(change - launch)
    for kind, target in (("early", early), ("late", late)):
        if not measured[kind]:
            raise BenchError(f"no data change was launched at the {kind} end")
        miss = max(abs(np.array(measured[kind]) - target))
        if miss > LAUNCH_TOLERANCE:
            raise BenchError(f"{kind} launches missed their target by {miss * 1e12:.2f} ps")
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
    received = timing.slice_bits(time, data["main"], middles, half)
    sent = sent_words.reshape(-1)
    earliest = int(np.searchsorted(boundaries, first_edge))
    lags = range(earliest, earliest + LATENCY_LIMIT_UI + 1)
    lag, errors, compared = timing.align(received, sent, lags)
    if compared < MIN_BITS:
        raise BenchError(f"only {compared} bits compared")
    # With a quarter of the bits wrong at the best lag, the latency itself means nothing.
    if errors > compared // 4:
        raise BenchError(f"main does not carry the sent words at any lag ({errors} of {compared} bits wrong)")
    figures["order_errors"] = errors
    figures["bits_checked"] = compared
    figures["latency_ui"] = (boundaries[lag] - first_edge) / UI

    post = timing.slice_bits(time, data["post"], middles, half)
    span = slice(lag + 1, lag + compared)
    figures["post_errors"] = int(np.count_nonzero(post[span] != received[lag:lag + compared - 1]))
    complement = 0
    for reference, partner in ((received, "mainb"), (post, "postb")):
        values = timing.slice_bits(time, data[partner], middles, half)
        complement += int(np.count_nonzero(values[lag:lag + compared] == reference[lag:lag + compared]))
    figures["complement_errors"] = complement

    # EDGES AND CLOCKS
    slowest = []
    for net in OUTPUTS:
        for edge in ("rise", "fall"):
            durations = timing.edge_times(time, data[net], 0.2 * vdd, 0.8 * vdd, edge, start=settled)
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
    except (SimulationError, MeasurementError, BenchError) as error:
        print(f"serializer bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
