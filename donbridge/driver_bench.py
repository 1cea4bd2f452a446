import os
import sys
import tomllib

import numpy as np

from donbridge import measure, segments, spice, switch_gates
from donbridge.prbs import prbs7
from donbridge.spice import SimulationError
from donbridge.stimulus import (BIAS_CODE, CELLS, DRIVER_ATTEMPTS, DRIVER_LEVELS as LEVELS, DRIVER_OPTIONS as OPTIONS,
                                EDGE, UI, VCM_TARGET, calibrated_trim, driver_lines, serial_data_lines,
                                split_supply_lines, supply_lines, tapped_driver_lines)

# SLOW PATTERN
# main is 1 from the operating point, 0 from FALL to RISE, then 1 again. Each state is read
# over the last WINDOW of its span, long after the pad has settled.
FALL = 0.3e-9
RISE = 0.65e-9
TSTOP = 1.0e-9
WINDOW = 0.15e-9
SETTLED_SHARE = 0.01

# The states are flat and only their levels are read, so the step may grow to 4 ps
# between edges; the edges themselves are still cut by the truncation-error control.
MAX_STEP = 4e-12

# TAP ADMITTANCE
# A differential AC current into the coils' centre taps at the operating point (data state 1).
# The coils' branch currents are taken out of the injected current, so what is left is the
# admittance of what sits at the taps alone.
# No row reads the tap capacitance, so it runs only at the corner's own supply and temperature
# as the limits file gives them, at the default bias code with no supply split, and not at the
# other points of the corner. The common-mode study runs it at each of its points for the taps'
# differential resistance.
LIMITS = spice.ROOT / "signoff/tx.limits.toml"

TRANSIENT_OPTIONS = DRIVER_ATTEMPTS
TAP = "xdrv.xcore"
TAP_OPTIONS = DRIVER_ATTEMPTS
TAP_AC = "ac dec 20 100meg 20g"
TAP_FREQUENCIES = (4e9, 8e9)
RESOLVED_SHARE = 1e-6  # conductance below this share of |Y| is rounding
TAP_VECTORS = [f"v({TAP}.ctrp)", f"v({TAP}.ctrn)"] + [f"i(l.{TAP}.xcoil{side}.l{half})" for side in "pn"
                                                      for half in (1, 2)]

# PRBS RUN
# The operating point holds main at 1, which is also the state of the run of seven ones that
# PRBS7 starts with, so two bits settle the pattern, and one whole period is measured so that
# every run length of the pattern is in it. The bit boundary at the bridge lags the source by
# the buffer and predriver delays, so the UI averages are read at every window phase over one
# UI and the worst is kept. The runs are made at the corner's own supply and temperature and the
# default bias code, with and without the supply split, and not at the other points.
PRBS_TAPS = (0, 12)
PRBS_SETTLE_BITS = 2
PRBS_BITS = 127
PRBS_START = 50e-12
PRBS_MAX_STEP = 2e-12

# SWITCH GATES
# At tap code 0 the 32 segments form one group, named after its first cell, so the tap-0 run
# also gives the crossings of both switch pairs and the excursions of the inner bridge nodes
# at the data edges.
GATE_TAP = 0
CORE = "xdrv.xcore"
GATE_NETS = ("gp", "gpb", "gn", "gnb")
INNER_NODES = ("top", "bot")

# COMMON-MODE STUDY
# DONBRIDGE_VCMREF_MV moves vcmref by the ratio of vcm_divider itself: both resistors are
# altered in the deck, their sum held at 200 kohm times rspread, so the reference keeps its
# source resistance and its current. At tt with vcmref at 400 mV the tap deck without the shunt
# fell back to a transient operating point that ran for over 8 minutes, where the deck with it
# converged at once, so the study tries the shunt first.
VCMREF_KNOB = "DONBRIDGE_VCMREF_MV"
DIVIDER = "r.xdrv.xcore.xvcmref"
DIVIDER_OHMS = 200e3


def divider_resistors(vcmref, vdd, rspread):
    """Top and bottom resistors of vcm_divider that put vcmref volts on its tap at vdd."""
    values = [vcmref, vdd, rspread]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise SimulationError(f"the divider needs finite numbers, got {values!r}")
    if rspread <= 0 or not 0 < vcmref < vdd:
        raise SimulationError(f"vcmref {vcmref * 1e3:g} mV cannot be tapped from {vdd:g} V")
    total = DIVIDER_OHMS * rspread
    share = vcmref / vdd
    return total * (1 - share), total * share


def vcmref_target(text):
    """The study's vcmref in volts from DONBRIDGE_VCMREF_MV, or None when it is unset."""
    if text is None or text.strip() == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{VCMREF_KNOB} must be a number of millivolts, got {text!r}") from None
    if not np.isfinite(value):
        raise SimulationError(f"{VCMREF_KNOB} must be finite, got {text!r}")
    return value * 1e-3


def divider_lines(vcmref, vdd, rspread):
    """alter lines for the control block that retap vcm_divider, or none for the drawn divider."""
    if vcmref is None:
        return []
    top, bottom = divider_resistors(vcmref, vdd, rspread)
    return [f"alter @{DIVIDER}.rtop[resistance] = {top:.6g}", f"alter @{DIVIDER}.rbottom[resistance] = {bottom:.6g}"]


def probes(cells=range(CELLS)):
    """Vectors for the margins: the drain-side device of both source stacks in every cell."""
    names = []
    for cell in cells:
        path = f"xdrv.xcore.xcell{cell}"
        names += [f"v({path}.ps)", f"v({path}.top)", f"@n.{path}.nmsrcpb[vdssat]",
                  f"v({path}.bot)", f"v({path}.ns)", f"@n.{path}.nmsrcnb[vdssat]"]
    return names


def data_lines(vdd):
    """Slow pattern on main and post (one UI later), each from a PWL source through a kit buffer."""
    lines = []
    for name, delay, start in (("main", 0, 1), ("mainb", 0, 0), ("post", UI, 1), ("postb", UI, 0)):
        points = [(0.0, start)]
        level = start
        for edge in (FALL + delay, RISE + delay):
            points += [(edge, level), (edge + EDGE, 1 - level)]
            level = 1 - level
        pairs = " ".join(f"{time:.6g} {value * vdd:.6g}" for time, value in points)
        lines.append(f"v_{name}_src {name}_src 0 pwl({pairs})")
        lines.append(f"x_{name}_buf 0 bench {name}_src {name} BUFx4_ASAP7_75t_L")
    return lines


def driven_lines(trim, vdd, split=0.0, bias=BIAS_CODE):
    """Supplies, the driver into 100 ohm and its slow data pattern, shared by the transient and tap decks."""
    lines = split_supply_lines(split) if split else supply_lines()
    lines += driver_lines(trim, bias=bias)
    lines.append("rfar txp txn 100")
    lines.append("* DATA")
    return lines + data_lines(vdd)


def bench_body(trim, vdd, split=0.0, divider=(), cells=range(CELLS), bias=BIAS_CODE):
    lines = driven_lines(trim, vdd, split, bias)
    lines.append(OPTIONS)
    lines.append(".control")
    vectors = ["v(txp)", "v(txn)", f"v({TAP}.ctrp)", f"v({TAP}.ctrn)", "v(die)", "v(xdrv.xcore.vcmref)",
               "v(xdrv.vbn)", "i(vmeas_vdd)", "i(vmeas_vddb)"] + probes(cells)
    lines += list(divider)
    lines.append("save " + " ".join(vectors))
    lines.append(f"tran 1p {TSTOP:.4g} 0 {MAX_STEP:.4g}")
    lines.append("write driver.raw " + " ".join(vectors))
    lines.append(".endc")
    return "\n".join(lines)


def tap_body(trim, vdd, split=0.0, options=TAP_OPTIONS[0], divider=()):
    """The bench's driver at its operating point (data state 1) with the tap injection, for AC alone.

    An AC run after the transient in one deck lost its operating point (gmin and source
    stepping failed where the transient's had converged), so the tap has a deck of its own."""
    lines = driven_lines(trim, vdd, split)
    lines.append(options)
    lines.append(f"iac_tap {TAP}.ctrn {TAP}.ctrp dc 0 ac 1")
    lines += [".control"] + list(divider)
    lines += ["save " + " ".join(TAP_VECTORS), TAP_AC, "write tap.raw " + " ".join(TAP_VECTORS), ".endc"]
    return "\n".join(lines)


def window_mean(time, values, end, name):
    """Mean and peak-to-peak over the WINDOW before end."""
    mask = (time > end - WINDOW) & (time <= end)
    if mask.sum() < 10:
        raise SimulationError(f"{name}: too few points before {end * 1e9:.2f} ns")
    return float(np.mean(values[mask])), float(np.ptp(values[mask]))


def settled_states(time, data):
    """Differential and common-mode voltage at the pad in the settled 0 and 1 states."""
    diff = data["v(txp)"] - data["v(txn)"]
    common = (data["v(txp)"] + data["v(txn)"]) / 2
    ends = {"one": TSTOP, "zero": RISE, "first one": FALL}
    states = {}
    for state, end in ends.items():
        level, spread = window_mean(time, diff, end, f"differential ({state})")
        states[state] = dict(diff=level, common=window_mean(time, common, end, "common mode")[0], spread=spread, end=end)
    return states


def swing_and_common_mode(states):
    one, zero = states["one"]["diff"], states["zero"]["diff"]
    if not (one > 0 > zero):
        raise SimulationError(f"data 1 must drive txp above txn: {one * 1e3:.1f} mV in state 1, {zero * 1e3:.1f} mV in state 0")
    swing = one - zero
    for state, values in states.items():
        if values["spread"] > SETTLED_SHARE * swing:
            raise SimulationError(f"pad is still moving in state {state}: {values['spread'] * 1e3:.2f} mV over the window")
    common = [states["one"]["common"], states["zero"]["common"]]
    worst = max(common, key=lambda value: abs(value - VCM_TARGET))
    return swing, worst


def opvar(data, name):
    """A device operating-point vector; ngspice writes it wrapped as v(...)."""
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise SimulationError(f"{name} is missing from the raw file")


def saturation_margins(time, data, ends, cells=range(CELLS)):
    """Worst |Vds| - |Vdsat| of the drain-side device of every PMOS and NMOS source stack."""
    top, bottom = np.inf, np.inf
    for cell in cells:
        path = f"xdrv.xcore.xcell{cell}"
        for end in ends:
            mask = (time > end - WINDOW) & (time <= end)
            vds_p = np.mean(data[f"v({path}.ps)"][mask] - data[f"v({path}.top)"][mask])
            vdsat_p = np.mean(np.abs(opvar(data, f"@n.{path}.nmsrcpb[vdssat]")[mask]))
            vds_n = np.mean(data[f"v({path}.bot)"][mask] - data[f"v({path}.ns)"][mask])
            vdsat_n = np.mean(np.abs(opvar(data, f"@n.{path}.nmsrcnb[vdssat]")[mask]))
            top = min(top, vds_p - vdsat_p)
            bottom = min(bottom, vds_n - vdsat_n)
    return top, bottom


def stack_headroom(die, taps, split=0.0):
    """Top and bottom stack voltages, worst over the states: die + split above the higher tap, and the lower tap.

    die holds the die supply in each state and taps the (ctrp, ctrn) levels in the same states."""
    if len(die) == 0 or len(die) != len(taps) or any(len(pair) != 2 for pair in taps):
        raise SimulationError("the stack headroom needs the die supply and both tap levels in every state")
    values = [float(value) for value in die] + [float(level) for pair in taps for level in pair]
    if not all(np.isfinite(values)):
        raise SimulationError("a die or tap level is not finite")
    top = min(supply + split - max(pair) for supply, pair in zip(die, taps))
    bottom = min(min(pair) for pair in taps)
    return top, bottom


def tap_admittance(data):
    """Frequencies and the differential admittance of what sits at the coils' centre taps.

    The run injects 1 A into ctrp and out of ctrn. At each tap the coil brings in L1's current
    (pad half, pad to tap) and takes out L2's (term half, tap to term); the rest flows into what
    sits at the tap. Half the difference of the two taps' currents over their voltage difference
    is the differential admittance."""
    missing = [name for name in ["frequency"] + TAP_VECTORS if name not in data]
    if missing:
        raise SimulationError(f"the tap run gave no {', '.join(missing)}")
    frequency = np.real(np.asarray(data["frequency"]))
    if frequency.ndim != 1 or len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise SimulationError("the tap run's frequencies do not rise")
    volts = {side: np.asarray(data[f"v({TAP}.ctr{side})"], dtype=complex) for side in "pn"}
    injected = {"p": 1.0, "n": -1.0}
    load = {}
    for side in "pn":
        pad_half = np.asarray(data[f"i(l.{TAP}.xcoil{side}.l1)"], dtype=complex)
        term_half = np.asarray(data[f"i(l.{TAP}.xcoil{side}.l2)"], dtype=complex)
        load[side] = injected[side] + pad_half - term_half
    arrays = [frequency] + list(volts.values()) + list(load.values())
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise SimulationError("the tap run holds a value that is not finite")
    difference = volts["p"] - volts["n"]
    if np.any(np.abs(difference) == 0):
        raise SimulationError("the taps show no differential voltage")
    return frequency, (load["p"] - load["n"]) / 2 / difference


def at_points(frequency, values, frequencies):
    found = {}
    for point in frequencies:
        if not frequency[0] <= point <= frequency[-1]:
            raise SimulationError(f"the tap run does not reach {point / 1e9:g} GHz")
        found[point] = float(np.interp(np.log(point), np.log(frequency), values))
    return found


def tap_capacitance(data, frequencies=TAP_FREQUENCIES):
    """Capacitance of each centre tap to ground, for the differential mode, at each frequency.

    One tap carries twice the differential susceptance over omega."""
    frequency, admittance = tap_admittance(data)
    return at_points(frequency, 2 * admittance.imag / (2 * np.pi * frequency), frequencies)


def tap_resistance(data, frequencies=TAP_FREQUENCIES):
    """Differential resistance of the bridge and ESD between the two taps, from the real part of the admittance."""
    frequency, admittance = tap_admittance(data)
    found = at_points(frequency, admittance.real, frequencies)
    size = at_points(frequency, np.abs(admittance), frequencies)
    if any(found[point] <= RESOLVED_SHARE * size[point] for point in frequencies):
        raise SimulationError("the taps show no positive differential conductance that the run resolves")
    return {point: 1 / value for point, value in found.items()}


def corner_value(corner, key, limits=LIMITS):
    """The corner's own supply (vdd) or temperature (temp), from the [[corner]] tables of the limits file."""
    try:
        tables = tomllib.loads(limits.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"no corner {key} from {limits}: {error}") from None
    found = [table.get(key) for table in tables if table.get("name") == corner]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise SimulationError(f"{limits} gives no single {key} for corner {corner!r}")
    return float(found[0])


def bias_code(value):
    """The BIAS register code of a point, 0 to 15."""
    if value != int(value) or not 0 <= value <= 15:
        raise SimulationError(f"bias code {value:g} is not a whole code from 0 to 15")
    return int(value)


def at_home(temp, bias, own_temp):
    """Whether a point sits at the corner's own temperature and the default bias code."""
    return abs(temp - own_temp) < 1e-6 and bias == BIAS_CODE


def runs_tap(vdd, split, own_supply):
    """Whether this point runs the tap's AC: the corner's own supply with no split."""
    return split == 0 and abs(vdd - own_supply) < 1e-6


def tap_run(header, netlist, folder, trim, vdd, split, divider=(), attempts=TAP_OPTIONS, levels=LEVELS):
    body = tap_body(trim, vdd, split, attempts[0], divider)
    return spice.run_with_options("tap", body, attempts, header, netlist, folder, title="driver tap admittance",
                                  includes=levels, raw="tap.raw")[1]


# PRBS

def runs_prbs(vdd, own_supply):
    """Whether this point runs the PRBS transients: the corner's own supply, with or without a split."""
    return abs(vdd - own_supply) < 1e-6


def prbs_window():
    """Start of the measured bits, and the stop time that leaves room for the last window phase."""
    start = PRBS_START + PRBS_SETTLE_BITS * UI
    return start, start + (PRBS_BITS + 1) * UI


def prbs_body(trim, tap_code, vdd, split=0.0, saved=()):
    _, tstop = prbs_window()
    sent = prbs7(PRBS_SETTLE_BITS + PRBS_BITS + 2)
    lines = split_supply_lines(split) if split else supply_lines()
    lines += tapped_driver_lines(trim, tap_code)
    lines.append("rfar txp txn 100")
    lines.append("* DATA")
    lines += serial_data_lines(sent, PRBS_START, vdd)
    lines.append(OPTIONS)
    lines.append(".control")
    vectors = ["v(txp)", "v(txn)", "v(die)", "v(xdrv.xcore.vbp)", "i(vmeas_vddb)"] + list(saved)
    lines.append("save " + " ".join(vectors))
    lines.append(f"tran 1p {tstop:.6g} 0 {PRBS_MAX_STEP:.4g}")
    lines.append(f"write prbs_tap{tap_code}.raw " + " ".join(vectors))
    lines.append(".endc")
    return "\n".join(lines)


def gate_vectors(cell):
    """Gate nets of a segment's switches and the inner nodes of its bridge cell."""
    return ([f"v({CORE}.{net}{cell})" for net in GATE_NETS]
            + [f"v({CORE}.xcell{cell}.{node})" for node in INNER_NODES])


def gate_figures(data, cell, start, stop):
    """Crossings of both switch pairs, the slowest gate edge, and how far top, bot and their mean leave their levels."""
    names = ["time", "v(die)"] + gate_vectors(cell)
    missing = [name for name in names if name not in data]
    if missing:
        raise SimulationError(f"{', '.join(missing)} missing from the PRBS run")
    time = data["time"]
    gp, gpb, gn, gnb, top, bot = (data[name] for name in gate_vectors(cell))
    supply = switch_gates.settled_level(time, data["v(die)"], start, stop)
    pmos = switch_gates.crossing_levels(time, gp, gpb, start, stop)
    nmos = switch_gates.crossing_levels(time, gn, gnb, start, stop)
    edge = max(switch_gates.worst_edge(time, net, 0.2 * supply, 0.8 * supply, start, stop)
               for net in (gp, gpb, gn, gnb))
    figures = {
        "pmos_crossing_low_v": float(np.min(pmos)),
        "pmos_crossing_high_v": float(np.max(pmos)),
        "nmos_crossing_low_v": float(np.min(nmos)),
        "nmos_crossing_high_v": float(np.max(nmos)),
        "gate_edge_2080_ps": edge * 1e12,
    }
    for name, node in (("top", top), ("bot", bot), ("inner_cm", (top + bot) / 2)):
        rise, fall = switch_gates.excursions(time, node, start, stop)
        figures[f"{name}_rise_mv"] = rise * 1e3
        figures[f"{name}_fall_mv"] = fall * 1e3
    return figures


def prbs_figures(results):
    """Figures of the PRBS runs by tap code, and the worst of them."""
    if not results:
        raise SimulationError("no PRBS run gave figures")
    figures = {}
    for tap_code, result in sorted(results.items()):
        figures[f"bridge_var_tap{tap_code}_pct"] = result["variation"]
        figures[f"bridge_var_tap{tap_code}_best_phase_pct"] = result["best_phase"]
        figures[f"ripple_tap{tap_code}_mvpp"] = result["ripple"] * 1e3
        figures[f"vsg_tap{tap_code}_mvpp"] = result["gate"] * 1e3
        figures[f"bridge_prbs_tap{tap_code}_ma"] = result["current"] * 1e3
    figures["bridge_var_pct"] = max(result["variation"] for result in results.values())
    figures["ripple_mvpp"] = max(result["ripple"] for result in results.values()) * 1e3
    for result in results.values():
        figures.update(result.get("switch_gates", {}))
    return figures


def prbs_run(header, netlist, folder, trim, tap_code, vdd, split=0.0):
    """One PRBS7 transient at a tap code, its segments merged, and its figures."""
    start, tstop = prbs_window()
    levels, groups = segments.includes(folder, netlist, tap_code, LEVELS)
    saved = gate_vectors(groups[0][0]) if tap_code == GATE_TAP else []
    _, data = spice.run_with_options(f"prbs_tap{tap_code}", prbs_body(trim, tap_code, vdd, split, saved),
                                     TRANSIENT_OPTIONS, header, netlist, folder,
                                     title=f"driver prbs at tap code {tap_code}", includes=levels, marker=OPTIONS,
                                     tstop=tstop, raw=f"prbs_tap{tap_code}.raw")
    for name in ("time", "i(vmeas_vddb)", "v(die)", "v(xdrv.xcore.vbp)"):
        if name not in data:
            raise SimulationError(f"{name} is missing from the PRBS run at tap code {tap_code}")
    time = data["time"]
    stop = start + PRBS_BITS * UI
    amps = data["i(vmeas_vddb)"]
    mask = (time >= start) & (time <= stop)
    mean = np.trapezoid(amps[mask], time[mask]) / (time[mask][-1] - time[mask][0])
    variations = measure.ui_average_variation_by_phase(time, amps, UI, start, PRBS_BITS)
    result = {
        "variation": max(variations),
        "best_phase": min(variations),
        "ripple": measure.ripple_pp(time, data["v(die)"], start, stop),
        "gate": measure.ripple_pp(time, data["v(die)"] - data["v(xdrv.xcore.vbp)"], start, stop),
        "current": float(mean),
    }
    if tap_code == GATE_TAP:
        result["switch_gates"] = gate_figures(data, groups[0][0], start, stop)
    return result


def main():
    header, netlist, folder = spice.signoff_env()
    vdd = spice.corner_param("vdd")
    split = spice.corner_param("vddb_split", 0.0)
    code = bias_code(spice.corner_param("bias_code", BIAS_CODE))
    temp = spice.corner_param("temp")
    study = vcmref_target(os.environ.get(VCMREF_KNOB))
    divider = divider_lines(study, vdd, spice.corner_param("rspread")) if study is not None else []
    for path in LEVELS:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")

    trim, replica, half = calibrated_trim(header, netlist, folder, vdd)

    # With de-emphasis off every segment sits at the same tap level, so the 32 merge into one.
    levels, groups = segments.includes(folder, netlist, 0, LEVELS)
    cells = [members[0] for members in groups]
    body = bench_body(trim, vdd, split, divider, cells, code)
    _, data = spice.run_with_options("driver", body, TRANSIENT_OPTIONS, header, netlist, folder, title="driver bench",
                                     includes=levels, marker=OPTIONS, tstop=TSTOP, raw="driver.raw")
    time = data["time"]

    states = settled_states(time, data)
    swing, vcm = swing_and_common_mode(states)
    ends = [states["one"]["end"], states["zero"]["end"]]
    top_margin, bottom_margin = saturation_margins(time, data, ends, cells)

    die = [window_mean(time, data["v(die)"], end, "die supply")[0] for end in ends]
    taps = [[window_mean(time, data[f"v({TAP}.ctr{side})"], end, f"tap {side}")[0] for side in "pn"] for end in ends]
    top_stack, bottom_stack = stack_headroom(die, taps, split)
    bridge = [window_mean(time, data["i(vmeas_vddb)"], end, "bridge current")[0] for end in ends]
    bias = [window_mean(time, data["i(vmeas_vdd)"], end, "vdd current")[0] for end in ends]
    vcmref = window_mean(time, data["v(xdrv.xcore.vcmref)"], ends[0], "vcmref")[0]
    vbn = [window_mean(time, data["v(xdrv.vbn)"], end, "vbn")[0] for end in ends]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    own_supply = corner_value(corner, "vdd")
    home = at_home(temp, code, corner_value(corner, "temp"))
    tap, resistance = {}, {}
    if study is not None or (home and runs_tap(vdd, split, own_supply)):
        tap_data = tap_run(header, netlist, folder, trim, vdd, split, divider,
                           TAP_OPTIONS[::-1] if study is not None else TAP_OPTIONS, levels)
        tap, resistance = tap_capacitance(tap_data), tap_resistance(tap_data)

    figures = {
        "swing_mvppd": swing * 1e3,
        "vcm_mv": vcm * 1e3,
        "top_sat_margin_mv": top_margin * 1e3,
        "bottom_sat_margin_mv": bottom_margin * 1e3,
        "bridge_current_ma": np.mean(bridge) * 1e3,
        "bridge_current_step_pct": abs(bridge[0] - bridge[1]) / np.mean(bridge) * 100,
        "vdd_current_ua": np.mean(bias) * 1e6,
        "top_stack_mv": top_stack * 1e3,
        "bottom_stack_mv": bottom_stack * 1e3,
        "vcmref_mv": vcmref * 1e3,
        "vbn_mv": max(vbn) * 1e3,
        "trim_code": trim,
        "replica_kohm": replica / 1e3,
        "term_half_ohm": half,
        "vddb_split_mv": split * 1e3,
        "bias_code": code,
    }
    figures.update({f"tap_cap_{point / 1e9:g}g_ff": value * 1e15 for point, value in tap.items()})
    figures.update({f"tap_rdiff_{point / 1e9:g}g_ohm": value for point, value in resistance.items()})
    if study is not None:
        figures["vcmref_target_mv"] = study * 1e3

    if study is None and home and runs_prbs(vdd, own_supply):
        before = spice.usage["cpu_s"]
        results = {}
        for tap_code in PRBS_TAPS:
            results[tap_code] = prbs_run(header, netlist, folder, trim, tap_code, vdd, split)
        figures.update(prbs_figures(results))
        figures["prbs_cpu_s"] = spice.usage["cpu_s"] - before

    figures["solver_retries"] = len(spice.retries)
    figures["driver_cpu_s"] = spice.usage["cpu_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"driver: {error}", file=sys.stderr)
        sys.exit(1)
