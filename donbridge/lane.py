from pathlib import Path

import numpy as np

from donbridge import measure, segments, spice, stimulus, timing
from donbridge.prbs import prbs7
from donbridge.stimulus import BIAS_CODE, CLOCK_PERIOD, IREF, UI, bits, tap_levels

SETTLE_BITS = 32
PRBS_BITS = 127
TAIL_BITS = 49
WORD_BITS = 8

# Words leave the gearbox pins 100 ps after the rising clk2g, the middle of the serializer's
# launch window (0 to 200 ps).
LAUNCH = 100e-12
MAX_STEP = 2e-12

LEVELS = [spice.ROOT / path for path in ("spice/serializer.spice", "spice/driver.spice", "spice/lane.spice",
                                          "bench/package.spice", "bench/channel.spice", "bench/farend.spice")]
# The operating point runs the serializer's stand-in in its place.
AT_REST = spice.ROOT / "bench/serializer_at_rest.spice"
PINS = (["ck0", "ck90", "ck180", "ck270", "rstb"] + [f"d{i}" for i in range(8)]
        + [f"tap{i}" for i in range(stimulus.TAP_CELLS)] + [f"t{i}" for i in range(6)] + [f"tc{i}" for i in range(6)]
        + [f"b{i}" for i in range(4)]
        + ["cal_en", "cal_swap", "cal_strobe", "iref", "rext", "clk2g", "cmp_out", "txp", "txn", "vdd_pin",
           "vddb_pin", "0"])

# START FROM RESET
# The serializer's dynamic nodes float at DC in one clock phase or the other, so no operating
# point of the whole lane is well posed. A short serializer run under reset gives their state at
# a moment whose clock levels are those of the lane at t = 0. The driver, channel and supply find
# their operating point with the serializer's stand-in in its place, whose outputs sit at the
# levels that the reset run shows (main and post low, clk2g low), and the transient starts
# from both.
# The same run gives the launch timing. Its data pins stay low until RESET_STOP, the end of the
# span that the starting moment is taken from, and toggle after it, still under reset.
RESET_STOP = 5 * CLOCK_PERIOD
START_RISE = RESET_STOP + 0.1e-9
START_FALL = RESET_STOP + 0.45e-9
CLOCK_NETS = [f"k{j}" for j in range(4)] + [f"kb{j}" for j in range(4)]
AT_REST_LEVELS = {"main": False, "mainb": True, "post": False, "postb": True, "clk2g": False}
SETTLED = 0.02
QUIET_GRID = 0.5e-12
QUIET_SPAN = 10e-12

# KLU refuses a .nodeset on a net with no diagonal matrix entry, such as quiet, which only a
# source and an inductor reach, so the transient holds the lane's own nets and these pins alone.
HELD_PINS = ("txp", "txn", "clk2g", "iref", "rext", "vdd_pin", "vddb_pin")
FAR_SIDE = ("xchannel txp txn farp farn 0 channel", "xfarend farp farn 0 farend")
LANE_VECTORS = "v(farp) v(farn) v(txp) v(txn) v(die) v(clk2g) i(vmeas_vdd) i(vmeas_vddb)"
USAGE = "time trantime totiter traniter tranpoints accept rejected"

# OPERATING POINT ATTEMPTS
# With the serializer's devices in the deck, held at their reset state, gmin stepping converged
# from one start and not from another, corner by corner, and a failed start cost 80 CPU seconds.
# With the stand-in, the first start converged at tt, ss and ff, in 14 to 24 CPU seconds with
# all 32 driver segments and in 4 to 8 with them merged; the second stays as a fallback. When gmin and source stepping fail, ngspice goes on to a transient
# operating point, so each attempt cuts that fallback to 2 ps (optran) and counts as failed if
# it started. The first three optran flags replace noopiter, gmin and source stepping.
OP_ATTEMPTS = (
    ".option abstol=1e-10\n.control\noptran 0 1 1 1p 2p 0",
    ".option abstol=1e-10 rshunt=1e12\n.control\noptran 1 1 1 1p 2p 0",
)
FALLBACK = "Transient op started"


def surroundings(trim, tap, far_side=FAR_SIDE, driven=()):
    """Supplies, static codes, the lane's far side and its loads, as deck lines.

    Pins named in driven get no rail, as the caller drives them."""
    static = {}
    static.update(tap_levels(tap))
    static.update({f"t{i}": level for i, level in enumerate(bits(trim, 6))})
    static.update({f"b{i}": level for i, level in enumerate(bits(BIAS_CODE, 4))})
    static.update({f"tc{i}": 0 for i in range(6)})
    static.update({"cal_en": 0, "cal_swap": 0, "cal_strobe": 0})
    lines = ["* SUPPLIES",
             "vquiet quiet 0 {vdd}",
             "xpackage quiet die 0 package",
             "vmeas_vdd die vdd_pin 0",
             "vmeas_vddb die vddb_pin 0",
             "vbench vbench 0 {vdd}",
             "",
             "* STATIC CODES",
             "* Register outputs hold still for the whole run, so they sit on the bench rails."]
    lines += [f"v_{name} {name} 0 {'{vdd}' if level else 0}" for name, level in static.items() if name not in driven]
    lines += [f"iref vbench iref {IREF:g}",
              "rext rext 0 1k",
              "",
              "* LANE AND FAR SIDE",
              "xlane " + " ".join(PINS) + " lane",
              "xclk2g_load 0 vbench clk2g clk2g_tree BUFx4_ASAP7_75t_L",
              "xcmp_load 0 vbench cmp_out cmp_sync BUFx4_ASAP7_75t_L"]
    return lines + list(far_side)


def start_levels():
    """Level of every clkbuf output at t = 0 (True for high), from the phases' sources."""
    high = []
    for j in range(4):
        rise = stimulus.CLOCK_START + j * UI
        high.append((-rise) % CLOCK_PERIOD < CLOCK_PERIOD / 2)
    levels = {f"k{j}": high[j] for j in range(4)}
    levels.update({f"kb{j}": high[(j + 2) % 4] for j in range(4)})
    return levels


def quietest(time, nodes, clocks, levels, vdd, start):
    """Time after start at which every clock net sits at its t = 0 rail and the nodes move least.

    Each moment is scored by the fastest slope of any node within QUIET_SPAN either side, so
    that the choice keeps clear of the next clock edge."""
    grid = np.arange(start, time[-1], QUIET_GRID)
    if len(grid) < 4 * QUIET_SPAN / QUIET_GRID:
        raise spice.SimulationError("the reset run is too short to choose a starting moment")
    inside = np.ones(len(grid), dtype=bool)
    for net, high in levels.items():
        inside &= np.abs(np.interp(grid, time, clocks[net]) - (vdd if high else 0.0)) < SETTLED * vdd
    rate = np.zeros(len(grid) - 1)
    for values in nodes:
        rate = np.maximum(rate, np.abs(np.diff(np.interp(grid, time, values))) / QUIET_GRID)
    reach = int(round(QUIET_SPAN / QUIET_GRID))
    padded = np.concatenate([np.full(reach, np.inf), rate, np.full(reach + 1, np.inf)])
    score = np.lib.stride_tricks.sliding_window_view(padded, 2 * reach + 1).max(axis=1)
    score[~inside] = np.inf
    if not np.isfinite(score).any():
        raise spice.SimulationError("no moment of the reset run has every clock at its starting level")
    return grid[int(np.argmin(score))]


def serializer_start(header, netlist, folder, vdd):
    """clk2g's first rising edge after reset, the data buffers' delays, and the serializer's state under reset.

    The state holds every serializer node with the data low, under the lane's net names."""
    text, tstop = stimulus.launch_deck(header, netlist, START_RISE, START_FALL, "start.raw", every_net=True)
    _, data = spice.run("start", text, folder, tstop=tstop, raw="start.raw")
    pins = {name[2:-1] if name.startswith("v(") else name: values for name, values in data.items()}
    first_edge, delays = stimulus.launch_delays(pins, vdd / 2, START_RISE, START_FALL)
    return first_edge, delays, reset_state(data, vdd)


def reset_state(data, vdd):
    """Serializer node voltages at the quietest moment of the last clock period before RESET_STOP."""
    time = np.real(data["time"])
    inside = time <= RESET_STOP
    if time[0] > RESET_STOP - CLOCK_PERIOD or time[-1] < RESET_STOP:
        raise spice.SimulationError(f"the serializer run does not cover {(RESET_STOP - CLOCK_PERIOD) * 1e9:.2f} to "
                                    f"{RESET_STOP * 1e9:.2f} ns")
    time = time[inside]
    data = {name: np.real(values)[inside] for name, values in data.items() if name != "time"}
    nets = {name[len("v(xser."):-1]: values for name, values in data.items()
            if name.startswith("v(xser.") and "#" not in name}
    missing = [net for net in CLOCK_NETS if net not in nets]
    if missing:
        raise spice.SimulationError(f"the reset run gave no voltage for {', '.join(missing)}")
    moment = quietest(time, list(nets.values()), nets, start_levels(), vdd, RESET_STOP - CLOCK_PERIOD)
    check_at_rest(time, data, moment, vdd)
    return {f"xlane.xserializer.{net}": float(np.interp(moment, time, values)) for net, values in nets.items()}


def check_at_rest(time, data, moment, vdd, levels=AT_REST_LEVELS):
    """The serializer's outputs at the starting moment sit where its stand-in holds them."""
    for net, high in levels.items():
        name = f"v({net})"
        if name not in data:
            raise spice.SimulationError(f"the reset run gave no voltage for {net}")
        value = float(np.interp(moment, time, np.real(data[name])))
        if abs(value - (vdd if high else 0.0)) > SETTLED * vdd:
            raise spice.SimulationError(f"{net} sits at {value * 1e3:.0f} mV at the starting moment, "
                                        f"not {'high' if high else 'low'} as the serializer's stand-in holds it")


def fell_back(output, data):
    if FALLBACK in output:
        raise spice.SimulationError("gmin and source stepping failed, and the transient operating point started")


def operating_point(header, netlist, folder, lane_lines, levels, name="lane"):
    """Node voltages of the lane at t = 0, solved with the default solver and the serializer's stand-in."""
    levels = [AT_REST if path.name == "serializer.spice" else path for path in levels]
    body = "\n".join(lane_lines + ["OPTIONS", "op", f"write {name}_op.raw all", f"rusage {USAGE}", ".endc"])
    output, data = spice.run_with_options(f"{name}_op", body, OP_ATTEMPTS, header, netlist, folder,
                                          title=f"{name} operating point", includes=levels, marker="OPTIONS",
                                          raw=f"{name}_op.raw", check=fell_back)
    initial = {}
    for name, values in data.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name and "%" not in name:
            initial[name[2:-1]] = float(np.real(values[0]))
    if len([net for net in initial if net.startswith("xlane.xdriver.")]) < 100:
        raise spice.SimulationError(f"the operating point gave only {len(initial)} nets")
    return initial, analysis_times(output, transient=False)


def analysis_times(output, transient=True):
    """Analysis time and Newton iterations of a run, from ngspice's rusage report, op and transient apart."""
    wanted = {"Total analysis time (seconds)": "total_s", "Transient analysis time": "tran_s",
              "Total iterations": "total_iterations", "Transient iterations": "tran_iterations"}
    found = {}
    for line in output.splitlines():
        key, _, value = line.partition("=")
        key = key.strip()
        if key in wanted:
            try:
                found[wanted[key]] = float(value)
            except ValueError:
                raise spice.SimulationError(f"unreadable rusage line: {line.strip()}") from None
    missing = [key for key, name in wanted.items() if name not in found]
    if missing:
        raise spice.SimulationError(f"rusage gave no {', '.join(missing)}")
    if found["total_s"] <= 0 or found["total_iterations"] <= 0:
        raise spice.SimulationError("rusage gave no analysis time or no iterations")
    if found["tran_s"] > found["total_s"] or found["tran_iterations"] > found["total_iterations"]:
        raise spice.SimulationError("rusage gave a transient larger than the whole analysis")
    if transient != (found["tran_iterations"] > 0):
        raise spice.SimulationError("rusage " + ("shows no transient" if transient else "shows a transient in an operating point"))
    return {"op_s": found["total_s"] - found["tran_s"], "tran_s": found["tran_s"],
            "op_iterations": found["total_iterations"] - found["tran_iterations"],
            "tran_iterations": found["tran_iterations"]}


def transient_body(lane_lines, initial, state, tstop, raw="lane.raw", vectors=LANE_VECTORS):
    # Every lane net is held at the operating point above and the serializer at its reset
    # state, so the transient's own operating point under KLU only settles the devices'
    # internal nodes, the bench buffers and the channel.
    held = {net: value for net, value in initial.items() if net.startswith("xlane.") or net in HELD_PINS}
    held.update(state)
    return "\n".join(lane_lines + [
        "* START",
        *[f".ic v({net})={value:.9g}" for net, value in sorted(held.items())],
        "* KLU took an eighth of SPARSE's Newton iterations, and the kit cells' parasitic",
        "* nets need an abstol of 0.1 nA to converge.",
        ".option klu abstol=1e-10 noopiter",
        f".tran 1p {tstop * 1e12:.0f}p 0 {MAX_STEP:g}",
        ".control",
        "run",
        f"write {raw} {vectors}",
        f"rusage {USAGE}",
        ".endc"])


def run(header, netlist, folder, vdd, trim, tap, start=None):
    """The whole transistor lane at the corner, PRBS7 at the given trim and tap codes.

    start is the serializer_start of the same corner, when the bench has it already."""
    for path in LEVELS + [AT_REST]:
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")

    total_bits = SETTLE_BITS + PRBS_BITS + TAIL_BITS
    total_bits += -total_bits % WORD_BITS
    sent = prbs7(total_bits)
    words = sent.reshape(-1, WORD_BITS)

    # CLK2G PHASE AND RESET STATE
    first_edge, delays, state = start or serializer_start(header, netlist, folder, vdd)
    first_launch = first_edge + LAUNCH
    tstop = stop_time(first_launch, total_bits)
    data_lines = stimulus.data_sources(words, first_edge, [LAUNCH] * len(words), delays)
    lane_lines = stimulus.clock_sources() + ["", "* DATA"] + data_lines + [""] + surroundings(trim, tap) + [
        "* An unloaded kit-cell output has only its extracted femtofarads.",
        "cclk2g_tree clk2g_tree 0 2f",
        ""]

    # The driver's segments at one tap level run as one, each device multiplied (donbridge/segments.py).
    levels, groups = segments.includes(folder, netlist, tap, LEVELS)

    # OPERATING POINT
    before = spice.usage["cpu_s"]
    initial, op_times = operating_point(header, netlist, folder, lane_lines, levels)
    op_cpu = spice.usage["cpu_s"] - before

    # LANE
    text = spice.deck("lane", transient_body(lane_lines, initial, state, tstop), header, netlist, levels)
    before = spice.usage["cpu_s"]
    output, data = spice.run("lane", text, folder, tstop=tstop, raw="lane.raw")
    times = analysis_times(output)
    # ngspice times its operating point and transient apart, so the lane run's CPU seconds
    # are split between them in that ratio.
    op_cpu += (spice.usage["cpu_s"] - before) * times["op_s"] / (times["op_s"] + times["tran_s"])

    time = data["time"]
    edges = measure_edges(time, data["v(clk2g)"], vdd / 2, first_edge)
    diff = data["v(farp)"] - data["v(farn)"]
    result = measure.check_prbs(time, diff, sent, UI, first_launch, SETTLE_BITS)
    eye = measure.eye(time, diff, sent, UI, first_launch, result["latency_ui_whole"],
                      result["first_bit"], result["last_bit"])

    # SUPPLY FIGURES
    # The window opens at the launch of bit SETTLE_BITS + 1 at the lane's data pins, which is ahead
    # of that bit at the driver by the serializer's latency, and spans PRBS_BITS UI.
    start = first_launch + SETTLE_BITS * UI
    stop = start + PRBS_BITS * UI
    die = data["v(die)"]
    energy_vdd = measure.energy_per_bit(time, die, data["i(vmeas_vdd)"], start, stop, PRBS_BITS)
    energy_vddb = measure.energy_per_bit(time, die, data["i(vmeas_vddb)"], start, stop, PRBS_BITS)
    ripple = measure.ripple_pp(time, die, start, stop)
    # The UI boundaries at the bridge lag the launch by the serializer and predriver delays, so the
    # bridge current's windows are slid over one UI and the worst phase is kept.
    variations = measure.ui_average_variation_by_phase(time, data["i(vmeas_vddb)"], UI, start, PRBS_BITS)

    figures = {
        "bit_errors": result["bit_errors"],
        "bits_checked": result["bits_checked"],
        "latency_ui": result["latency_ui"],
        "eye_height_mv": eye["height"] * 1e3,
        "eye_width_ui": eye["width_ui"],
        "ripple_mvpp": ripple * 1e3,
        "bridge_current_var_pct": max(variations),
        "bridge_current_best_phase_pct": min(variations),
        "energy_pj": (energy_vdd + energy_vddb) * 1e12,
        "energy_vdd_pj": energy_vdd * 1e12,
        "energy_vddb_pj": energy_vddb * 1e12,
        "tap_code": tap,
        "trim_code": trim,
        "bits_simulated": total_bits,
        "segment_groups": len(groups),
        "clk2g_shift_ps": edges * 1e12,
        "cpu_s_per_bit": spice.usage["cpu_s"] / total_bits,
        "op_cpu_s": op_cpu,
        "op_iterations": op_times["op_iterations"] + times["op_iterations"],
        "tran_iterations": times["tran_iterations"],
        "peak_mem_mb": spice.usage["peak_mb"],
    }
    np.savez_compressed(Path(folder) / "lane_waves.npz", time=time, diff=diff, bits=sent,
                        first_launch=first_launch, latency=result["latency_ui_whole"], phase=result["phase_ui"])
    return figures


def stop_time(first_launch, bits):
    """End of the last bit, rounded up to a whole picosecond.

    A stop time written with fewer digits can round down, and the run then ends short of the
    time that spice.run checks."""
    return np.ceil((first_launch + bits * UI) * 1e12 - 1e-6) * 1e-12


def measure_edges(time, clk2g, half, first_edge):
    """How far the lane's first clk2g edge after reset lies from the serializer-only run's."""
    found = timing.crossings(time, clk2g, half, "rise", start=first_edge - UI)[0]
    shift = found - first_edge
    if abs(shift) > 5e-12:
        raise spice.SimulationError(f"clk2g moved {shift * 1e12:.1f} ps against the launch run, so the data missed its window")
    return shift


# PAD RUN
# The lane top with 100 ohm across its pads in place of the channel and far end, for the link
# model's pad fit (donbridge/padfit.py). Its tap code steps once, from the first of PAD_CODES to
# the second, so that one operating point serves a fit at each. The tap pins that step sit on
# bench rails switched once with a 10 ps edge, as the register outputs that they stand for
# change once. With kit buffers on these pins gmin stepping failed from both starts at tt,
# and converged with the rails. Their segments run as a merged group of their own.
PAD_CODES = (8, 12)
PAD_LOAD = 100.0
PAD_SETTLE_BITS = 8
PAD_GAP_BITS = 16
PAD_TAIL_BITS = 8
# The second window sets the model at the top code, where training has ended at every corner
# and the lane is compared, and its slow part at ss needs the longer window: with 40 bits
# there the ss model eye came out 5.6% above the lane's, against 1.6% with 56.
PAD_WINDOW_BITS = (40, 48)
# PRBS7 from this state is the lane's sequence from its bit 16. It starts with three zeros, the
# pads' level at rest, and puts at least four edges of every moving pattern in each window.
PAD_STATE = 0x0C
PAD_VECTORS = "v(txp) v(txn) v(clk2g) v(die)"
# The run starts, as the lane does, with the serializer in its reset state and the driver at its
# operating point, so it holds the reset for 1 ns in place of the lane's 2 ns, and the data start
# 1 ns earlier. The difference is four clock periods, so clk2g keeps its phase and its first edge
# comes exactly that much earlier, which the run checks.
PAD_RESET_END = 1e-9
# A bit reaches the pads about 6 UI after its launch at the gearbox pins (385 ps at tt), and a
# tap pin within a few ps, so the tap pins step 14 UI after the gap's first launch, which puts
# the step at the pads in the middle of the gap. The bench checks the fitted latency against it.
PAD_SWITCH_UI = 14


def pad_layout(codes=PAD_CODES):
    """Bits sent in the pad run, and each fit window as (first bit, last bit, tap code)."""
    low, high = codes
    if not 0 <= low < high <= stimulus.TAP_CELLS:
        raise spice.SimulationError(f"the pad run steps from tap code {low} to {high}, not upward within 0 to "
                                    f"{stimulus.TAP_CELLS}")
    first = PAD_SETTLE_BITS
    second = first + PAD_WINDOW_BITS[0] + PAD_GAP_BITS
    total = second + PAD_WINDOW_BITS[1] + PAD_TAIL_BITS
    total += -total % WORD_BITS
    windows = [(first, first + PAD_WINDOW_BITS[0] - 1, low), (second, second + PAD_WINDOW_BITS[1] - 1, high)]
    return prbs7(total, PAD_STATE), windows


def reset_shift(reset_end=PAD_RESET_END):
    """How much earlier than the lane's the pad run releases its reset, a whole number of clk2g periods."""
    shift = stimulus.RESET_END - reset_end
    periods = shift / (2 * CLOCK_PERIOD)
    if not 0 <= shift < stimulus.RESET_END or abs(periods - round(periods)) > 1e-6:
        raise spice.SimulationError(f"a reset that ends at {reset_end * 1e9:g} ns moves clk2g's phase")
    return shift


def pad_switch(windows):
    """Launch-referred time, in UI after the first launch, at which the pad run's tap pins step."""
    return windows[0][1] + 1 + PAD_SWITCH_UI


def pad_run(header, netlist, folder, vdd, trim, codes=PAD_CODES, start=None):
    """Serializer-fed driver into 100 ohm, PRBS7 with the tap code stepped once.

    Returns the pads' difference, the die supply, the bits, the first launch, the fit windows, the
    run's CPU seconds and the serializer_start that it ran from, for the lane to reuse."""
    levels_needed = [path for path in LEVELS if path.name not in ("channel.spice", "farend.spice")]
    for path in levels_needed + [AT_REST]:
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")
    before = spice.usage["cpu_s"]
    sent, windows = pad_layout(codes)
    words = sent.reshape(-1, WORD_BITS)

    # CLOCKS, DATA AND THE TAP STEP
    start = start or serializer_start(header, netlist, folder, vdd)
    first_edge, delays, state = start
    first_edge -= reset_shift()
    first_launch = first_edge + LAUNCH
    tstop = stop_time(first_launch, len(sent))
    data_lines = stimulus.data_sources(words, first_edge, [LAUNCH] * len(words), delays)
    switched = [f"tap{cell}" for cell in range(codes[0], codes[1])]
    step = first_launch + pad_switch(windows) * UI
    tap_lines = ["* TAP STEP"]
    for pin in switched:
        tap_lines.append(f"v_{pin} {pin} 0 {stimulus.pwl([(0.0, '0'), (step, '0'), (step + stimulus.EDGE, '{vdd}')])}")
    load = [f"rload txp txn {PAD_LOAD:g}"]
    lines = (stimulus.clock_sources(PAD_RESET_END) + ["", "* DATA"] + data_lines + [""] + tap_lines + [""]
             + surroundings(trim, codes[0], load, switched)
             + ["* An unloaded kit-cell output has only its extracted femtofarads.", "cclk2g_tree clk2g_tree 0 2f", ""])
    levels, groups = segments.includes(folder, netlist, codes[0], levels_needed, switched)

    # OPERATING POINT AND TRANSIENT
    initial, _ = operating_point(header, netlist, folder, lines, levels, name="pad")
    body = transient_body(lines, initial, state, tstop, raw="pad.raw", vectors=PAD_VECTORS)
    output, data = spice.run("pad", spice.deck("pad run", body, header, netlist, levels), folder, tstop=tstop,
                             raw="pad.raw")
    for vector in PAD_VECTORS.split():
        if vector not in data:
            raise spice.SimulationError(f"the pad run wrote no {vector}")
    analysis_times(output)
    measure_edges(data["time"], data["v(clk2g)"], vdd / 2, first_edge)
    return dict(time=data["time"], diff=np.real(data["v(txp)"] - data["v(txn)"]), die=np.real(data["v(die)"]),
                bits=sent, first_launch=first_launch, windows=windows, groups=len(groups),
                cpu_s=spice.usage["cpu_s"] - before, start=start)
