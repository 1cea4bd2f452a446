from pathlib import Path

import numpy as np

from donbridge import measure, spice, stimulus, timing
from donbridge.prbs import prbs7
from donbridge.stimulus import BIAS_CODE, IREF, UI, bits, thermometer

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
PINS = (["ck0", "ck90", "ck180", "ck270", "rstb"] + [f"d{i}" for i in range(8)]
        + [f"tap{i}" for i in range(11)] + [f"t{i}" for i in range(6)] + [f"b{i}" for i in range(4)]
        + ["cal_en", "cal_swap", "iref", "rext", "clk2g", "txp", "txn", "vdd_pin", "vddb_pin", "0"])
HELD = ("xlane.xdriver.", "xlane.xpad", "xlane.xdecap.", "xchannel.", "xfarend.", "xpackage.")
HELD_NETS = {"txp", "txn", "farp", "farn", "die", "vdd_pin", "vddb_pin", "iref", "rext",
             "xlane.main", "xlane.mainb", "xlane.post", "xlane.postb"}

# The serializer's dynamic nodes float at DC, and ngspice finds no operating point for the
# whole lane in one step. The driver, channel and supply are first solved with a stand-in in
# the serializer's place, and their voltages are then given as .ic lines, so that the lane's
# own operating point only has to settle the serializer.
SERIALIZER_AT_REST = spice.ROOT / "bench/serializer_at_rest.spice"


def surroundings(trim, tap):
    """Supplies, static codes, the lane's far side and its loads, as deck lines."""
    static = {}
    static.update({f"tap{i}": level for i, level in enumerate(thermometer(tap))})
    static.update({f"t{i}": level for i, level in enumerate(bits(trim, 6))})
    static.update({f"b{i}": level for i, level in enumerate(bits(BIAS_CODE, 4))})
    static.update({"cal_en": 0, "cal_swap": 0})
    lines = ["* SUPPLIES",
             "vquiet quiet 0 {vdd}",
             "xpackage quiet die 0 package",
             "vmeas_vdd die vdd_pin 0",
             "vmeas_vddb die vddb_pin 0",
             "vbench vbench 0 {vdd}",
             "",
             "* STATIC CODES",
             "* Register outputs hold still for the whole run, so they sit on the bench rails."]
    lines += [f"v_{name} {name} 0 {'{vdd}' if level else 0}" for name, level in static.items()]
    lines += [f"iref vbench iref {IREF:g}",
              "rext rext 0 1k",
              "",
              "* LANE AND CHANNEL",
              "xlane " + " ".join(PINS) + " lane",
              "xclk2g_load 0 vbench clk2g clk2g_tree BUFx4_ASAP7_75t_L",
              "xchannel txp txn farp farn 0 channel",
              "xfarend farp farn 0 farend"]
    return lines


def operating_point(header, netlist, folder, trim, tap):
    """Node voltages of the lane at rest, as .ic lines for the driver, channel and supply."""
    body = "\n".join(stimulus.clock_sources() + surroundings(trim, tap)
                     + [".option klu", ".op", ".control", "run", "write op.raw all", ".endc"])
    includes = [SERIALIZER_AT_REST] + [path for path in LEVELS if path.name != "serializer.spice"]
    _, data = spice.run("lane_op", spice.deck("lane at rest", body, header, netlist, includes), folder, raw="op.raw")
    held = []
    for name, values in data.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        net = name[2:-1]
        if net in HELD_NETS or net.startswith(HELD):
            held.append(f".ic v({net})={float(np.real(values[0])):.6g}")
    if len(held) < 20:
        raise spice.SimulationError(f"the operating point gave only {len(held)} driver nets")
    return held


def run(header, netlist, folder, vdd, trim, tap):
    """The whole transistor lane at the corner, PRBS7 at the given trim and tap codes."""
    for path in LEVELS + [SERIALIZER_AT_REST]:
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")

    total_bits = SETTLE_BITS + PRBS_BITS + TAIL_BITS
    total_bits += -total_bits % WORD_BITS
    sent = prbs7(total_bits)
    words = sent.reshape(-1, WORD_BITS)

    # CLK2G PHASE AND OPERATING POINT
    first_edge, delays = stimulus.launch_timing(header, netlist, folder, vdd / 2)
    held = operating_point(header, netlist, folder, trim, tap)

    # LANE
    first_launch = first_edge + LAUNCH
    tstop = stop_time(first_launch, total_bits)
    data_lines = stimulus.data_sources(words, first_edge, [LAUNCH] * len(words), delays)
    body = "\n".join(stimulus.clock_sources() + ["", "* DATA"] + data_lines + [""] + surroundings(trim, tap) + [
        "* An unloaded kit-cell output has only its extracted femtofarads.",
        "cclk2g_tree clk2g_tree 0 2f",
        "",
        "* START",
        *held,
        "* KLU took an eighth of SPARSE's Newton iterations, and the kit cells' parasitic",
        "* nets need an abstol of 0.1 nA to converge.",
        ".option klu abstol=1e-10",
        f".tran 1p {tstop * 1e12:.0f}p 0 {MAX_STEP:g}",
        ".control",
        "run",
        "write lane.raw v(farp) v(farn) v(txp) v(txn) v(die) v(clk2g) i(vmeas_vdd) i(vmeas_vddb)",
        ".endc"])
    text = spice.deck("lane", body, header, netlist, LEVELS)
    _, data = spice.run("lane", text, folder, tstop=tstop, raw="lane.raw")

    time = data["time"]
    edges = measure_edges(time, data["v(clk2g)"], vdd / 2, first_edge)
    diff = data["v(farp)"] - data["v(farn)"]
    result = measure.check_prbs(time, diff, sent, UI, first_launch, SETTLE_BITS)
    eye = measure.eye(time, diff, sent, UI, first_launch, result["latency_ui_whole"],
                      result["first_bit"], result["last_bit"])

    # SUPPLY FIGURES OVER THE PRBS BITS AS THEY LEAVE THE DRIVER
    start = first_launch + SETTLE_BITS * UI
    stop = start + PRBS_BITS * UI
    die = data["v(die)"]
    energy_vdd = measure.energy_per_bit(time, die, data["i(vmeas_vdd)"], start, stop, PRBS_BITS)
    energy_vddb = measure.energy_per_bit(time, die, data["i(vmeas_vddb)"], start, stop, PRBS_BITS)
    ripple = measure.ripple_pp(time, die, start, stop)
    variation = measure.ui_average_variation_pct(time, data["i(vmeas_vddb)"], UI, start, stop)

    figures = {
        "bit_errors": result["bit_errors"],
        "bits_checked": result["bits_checked"],
        "latency_ui": result["latency_ui"],
        "eye_height_mv": eye["height"] * 1e3,
        "eye_width_ui": eye["width_ui"],
        "ripple_mvpp": ripple * 1e3,
        "bridge_current_var_pct": variation,
        "energy_pj": (energy_vdd + energy_vddb) * 1e12,
        "energy_vdd_pj": energy_vdd * 1e12,
        "energy_vddb_pj": energy_vddb * 1e12,
        "tap_code": tap,
        "trim_code": trim,
        "bits_simulated": total_bits,
        "clk2g_shift_ps": edges * 1e12,
        "cpu_s_per_bit": spice.usage["cpu_s"] / total_bits,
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
