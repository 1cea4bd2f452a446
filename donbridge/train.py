import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from donbridge import comparator, measure, model, segments, spice, stimulus
from donbridge.prbs import prbs7
from donbridge.spice import ROOT, SimulationError
from donbridge.stimulus import CELLS, EDGE, UI

# CALIBRATION
# The sweep runs the 1 kohm calibration replica (cal_replica) at ical, as zq_comp sees it. A
# termination half is a twentieth of it, and the ratio of the two over the codes shows how
# well calibration carries over to the termination.
REXT = comparator.REXT
ICAL = comparator.ICAL
HALF_SCALE = 20.0
ICAL_MISMATCH = 0.0

# The replica settle time is stated as ten time constants of 1 kohm with a 200 fF pad on rext.
# The common-mode recovery after cal_done is the cmfb bench's figure at ss, the slowest corner,
# stated here because no bench reads another's results.
REPLICA_SETTLE_PS = 2000.0
CM_RECOVERY_PS = 7.9e6
VCM = stimulus.VCM_TARGET
TERM_SWING = stimulus.CAL_SWING

# STATIC RUN
FAR_LOAD = 100.0
AC_POINTS = "dec 20 1meg 40g"
SUPPLY_FREQUENCY = 1e3

# STEP RUN
# Eight zeros between the edges leave room for the predriver delay at ss with doubled wire
# loads, where four left the falling edge too late for its fitting window.
STEP_FALL = 150e-12
STEP_BITS = 8
STEP_RISE = STEP_FALL + STEP_BITS * UI
STEP_STOP = STEP_RISE + 250e-12
LEVEL_WINDOW = 50e-12
EDGE_WINDOW = (-40e-12, 80e-12)
EDGES = np.arange(0.5e-12, 40.01e-12, 0.5e-12)
CAPACITANCE_SCALES = np.arange(0.4, 1.201, 0.05)

# PRBS RUN
PRBS_BITS = 48
PRBS_SETTLE = 8
PRBS_START = 100e-12
PRBS_TAPS = (0, 11)

# SOLVER ATTEMPTS
# The driver's transients take half the CPU time under KLU, but its operating point can fail
# under KLU at some corners, so a transient that fails under KLU runs again with SPARSE. With
# the segments merged, the static run's gmin and source stepping failed at ss with the 1 Tohm
# shunt on every node, after about 100 CPU seconds, and converged without it at tt, ss and ff.
# The static run therefore starts without the shunt, and every run has a second set of options.
OPTIONS = stimulus.DRIVER_OPTIONS
KLU_OPTIONS = OPTIONS.replace(".option", ".option klu", 1)
UNSHUNTED_OPTIONS = OPTIONS.replace(" rshunt=1e12", "")
LEVELS = stimulus.DRIVER_LEVELS
solver_retries = []


class TrainError(RuntimeError):
    pass


# MEASUREMENTS

def replica_ohms(output, current=ICAL):
    """Calibration replica resistance by code from the sweep's 'replica CODE VOLTS' lines."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "replica":
            continue
        if len(fields) != 3:
            raise TrainError(f"replica sweep: unreadable line {line!r}")
        try:
            code, volts = int(fields[1]), float(fields[2])
        except ValueError:
            raise TrainError(f"replica sweep: unreadable line {line!r}") from None
        if code in found or not 0 <= code < 64:
            raise TrainError(f"replica sweep: code {code} is repeated or out of range")
        if not math.isfinite(volts) or volts <= 0:
            raise TrainError(f"replica sweep: code {code} gave {volts!r} V")
        found[code] = volts / current
    if sorted(found) != list(range(64)):
        raise TrainError(f"replica sweep returned {len(found)} of 64 codes")
    return [found[code] for code in range(64)]


def term_ratios(output, replica):
    """A term half against the calibration replica over 20, for each of the 64 codes, both at the common mode.

    The term legs are a fixed fraction of the replica legs, so calibration carries over to
    the termination only while this ratio stays the same on every code.
    """
    halves = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "term":
            try:
                code, amps = int(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise TrainError(f"term sweep: unreadable line {line!r}") from None
            if len(fields) != 3 or code in halves or not math.isfinite(amps) or amps == 0:
                raise TrainError(f"term sweep: unreadable line {line!r}")
            halves[code] = abs(TERM_SWING / amps)
    if sorted(halves) != list(range(64)):
        raise TrainError(f"term sweep returned {len(halves)} of 64 codes")
    return np.array([halves[code] * HALF_SCALE / replica[code] for code in range(64)])


def term_ratio_spread_pct(output, replica):
    """Spread of term_ratios over the 64 codes, largest over smallest, in %."""
    ratios = term_ratios(output, replica)
    return float((ratios.max() / ratios.min() - 1) * 100)


def calibration_code(replica, rext=REXT, offset_ohm=0.0):
    """Code that the sequencer's sweep reaches with no offset: the first below rext after one above."""
    replica = np.asarray(replica, dtype=float)
    if replica.shape != (64,) or not np.all(np.isfinite(replica)):
        raise TrainError("the replica needs 64 finite resistances")
    above = replica + offset_ohm > rext
    if not above[0]:
        raise TrainError(f"code 0 already reads below rext ({replica[0]:.1f} ohm)")
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if len(crossings) == 0:
        raise TrainError(f"the replica never falls below rext (code 63 is {replica[-1]:.1f} ohm)")
    return int(crossings[0] + 1)


def output_network(frequency, z_measured, load=FAR_LOAD):
    """Driver's differential output admittance, and its return loss bands, from an impedance sweep.

    The measured impedance holds the driver and the ideal load in parallel; the load is taken
    out, and the admittance left is kept as G(f) and C(f) = B(f) / 2 pi f.
    """
    frequency = np.asarray(frequency, dtype=float)
    z_measured = np.asarray(z_measured, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != z_measured.shape or len(frequency) < 8:
        raise TrainError("output impedance needs matching frequency and impedance arrays of 8 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_measured)) and np.all(np.diff(frequency) > 0)):
        raise TrainError("output impedance holds a value that is not finite, or frequency does not rise")
    if frequency[0] > 10e6 or frequency[-1] < 16e9:
        raise TrainError("output impedance must cover 10 MHz down and 16 GHz up")
    admittance = 1 / z_measured - 1 / load
    conductance = admittance.real
    if np.any(conductance <= 0):
        raise TrainError(f"the driver shows a conductance of {conductance.min():.3g} S once the load is taken out")
    z_driver = 1 / admittance

    return_loss = -20 * np.log10(np.abs((z_driver - load) / (z_driver + load)))
    low = frequency <= 4e9
    high = (frequency >= 4e9) & (frequency <= 8e9)
    at_8g = np.log(8e9)
    capacitance = admittance.imag / (2 * np.pi * frequency)
    return dict(frequency=frequency, conductance=conductance, capacitance=capacitance,
                load_impedance=complex(z_measured[0]), zdiff=float(abs(z_driver[0])),
                resistance_8g=float(1 / np.interp(at_8g, np.log(frequency), conductance)),
                capacitance_8g=float(np.interp(at_8g, np.log(frequency), capacitance)),
                rl_4g=float(return_loss[low].min()), rl_8g=float(return_loss[high].min()))


def supply_sensitivity(response, static):
    """Relative change of the static differential output per volt of die supply.

    response is the differential output for 1 V of AC on the quiet supply at low frequency.
    """
    response, static = complex(response), float(static)
    if not (math.isfinite(abs(response)) and math.isfinite(static)):
        raise TrainError("the supply response or the static output is not finite")
    if static <= 0:
        raise TrainError(f"the static output is {static * 1e3:.1f} mV; data 1 must drive txp above txn")
    if abs(response.imag) > 0.1 * abs(response) + 1e-9:
        raise TrainError(f"the supply response {response:.3g} is not quasi-static")
    return response.real / static


def step_levels(time, diff, ends, window=LEVEL_WINDOW):
    """Mean of diff over the window before each end time."""
    time, diff = measure._series(time, diff)
    levels = []
    for end in ends:
        inside = (time > end - window) & (time <= end)
        if inside.sum() < 5:
            raise TrainError(f"the step run has too few points before {end * 1e12:.0f} ps")
        levels.append(float(np.mean(diff[inside])))
    return levels


def cell_current(static, load_impedance):
    """Unit-cell current from the static differential output and the impedance that it drives."""
    static, load_impedance = float(static), complex(load_impedance)
    if not (math.isfinite(static) and static > 0 and load_impedance.real > 0):
        raise TrainError(f"no unit-cell current from {static!r} V across {load_impedance!r} ohm")
    return static / load_impedance.real / CELLS


def edge_step(edge, impedance, step=0.25e-12, count=8192):
    """Response (V per A) to a raised-cosine current step of 0-100% duration edge through impedance(f).

    The current is a square wave of period count * step, rising with its half height at
    t = 0 of the returned time axis, which runs over the middle half of the period.
    """
    f = np.fft.rfftfreq(count, step)
    f[0] = 1.0
    period = count * step
    square = period / 2 * np.sinc(f * period / 2) * np.exp(-1j * np.pi * f * period / 2)
    spectrum = square * model.edge_spectrum(f, edge) * impedance(f)
    spectrum[0] = period / 2 * impedance(np.array([1.0]))[0]
    volts = np.fft.irfft(spectrum, count) / step
    # half height of the rise at 0, the fall half a period later
    time = (np.arange(count) - count // 4) * step
    keep = slice(count // 8, count // 2)
    return time[keep], np.roll(volts, count // 4)[keep]


def fit_edge(time, diff, low, high, impedance, settle, window=EDGE_WINDOW, level_window=LEVEL_WINDOW):
    """Raised-cosine current edge (0-100%, s) and capacitance scale that best fit one measured edge.

    impedance(f, scale) is the near end with its capacitance scaled. diff goes from low to
    high with one half-height crossing inside the data; low and high are the measured levels
    just before the edge and over level_window before settle after it, and the model step is
    scaled the same way. The fit aligns the half-height crossings and compares the
    normalised steps over window. Returns (edge, scale, rms error).
    """
    time, diff = measure._series(time, diff)
    if not (math.isfinite(low) and math.isfinite(high)) or abs(high - low) <= 0:
        raise TrainError("the step has no swing")
    normal = (diff - low) / (high - low)
    side = normal >= 0.5
    crossings = np.flatnonzero(side[:-1] != side[1:])
    if len(crossings) != 1 or side[0]:
        raise TrainError(f"the measured edge crosses half height {len(crossings)} times, not once")
    k = crossings[0]
    measured_half = time[k] + (0.5 - normal[k]) / (normal[k + 1] - normal[k]) * (time[k + 1] - time[k])
    if measured_half + window[0] < time[0] or measured_half + window[1] > time[-1]:
        raise TrainError("the fitting window runs outside the step record")

    offsets = np.arange(window[0], window[1], 0.5e-12)
    target = np.interp(measured_half + offsets, time, normal)
    best, best_error = None, np.inf
    for scale in CAPACITANCE_SCALES:
        for edge in EDGES:
            grid, volts = edge_step(edge, lambda f: impedance(f, scale))
            before = np.mean(volts[(grid > -edge / 2 - level_window) & (grid <= -edge / 2)])
            after = np.mean(volts[(grid > settle - level_window) & (grid <= settle)])
            shape = (volts - before) / (after - before)
            rising = np.flatnonzero((shape[:-1] < 0.5) & (shape[1:] >= 0.5))
            if len(rising) == 0:
                continue
            j = rising[0]
            half = grid[j] + (0.5 - shape[j]) / (shape[j + 1] - shape[j]) * (grid[j + 1] - grid[j])
            error = float(np.sqrt(np.mean((np.interp(half + offsets, grid, shape) - target) ** 2)))
            if error < best_error:
                best, best_error = (float(edge), float(scale)), error
    if best is None or best_error > 0.05:
        raise TrainError(f"no raised-cosine edge fits the measured step (rms error {best_error:.3f})")
    return best[0], best[1], best_error


def worst_variation(first, second):
    return max(float(first), float(second))


# BLOCK RUNS

def attempts(name, title, lines, header, netlist, folder, tap_code, options, stop=None, raw=None):
    """Run a driver deck with each options line in turn in place of OPTIONS, until one runs through."""
    includes, _ = segments.includes(folder, netlist, tap_code, LEVELS)
    for index, option in enumerate(options):
        body = "\n".join(line if line != OPTIONS else option for line in lines)
        text = spice.deck(title, body, header, netlist, includes)
        try:
            return spice.run(name, text, folder, tstop=stop, raw=raw)
        except SimulationError:
            if index == len(options) - 1:
                raise
            solver_retries.append(name)


def transient(name, title, lines, header, netlist, folder, stop, tap_code):
    """A driver transient under KLU, then SPARSE, then SPARSE without the shunt."""
    return attempts(name, title, lines, header, netlist, folder, tap_code,
                    (KLU_OPTIONS, OPTIONS, UNSHUNTED_OPTIONS), stop, f"{name}.raw")[1]


def replica_run(header, netlist, folder, vdd):
    """Calibration replica by code, and the term half to replica ratio by code."""
    lines = ["* CALIBRATION REPLICA AT ICAL, TERM HALF AT THE COMMON MODE", "vsupply vdd 0 {vdd}"]
    lines += [f"v_t{bit} t{bit} 0 0" for bit in range(6)]
    lines += [f"ical 0 rep {ICAL:g}", "xreplica t0 t1 t2 t3 t4 t5 rep vdd 0 cal_replica",
              f"vhigh txp 0 {VCM + TERM_SWING:.4f}", f"vlow txn 0 {VCM - TERM_SWING:.4f}", f"vctap ctap 0 {VCM:.4f}",
              "xterm t0 t1 t2 t3 t4 t5 txp txn ctap vdd 0 term", ".control"]
    for code in range(64):
        lines += [f"alter v_t{bit} dc = {vdd * level:.4f}" for bit, level in enumerate(stimulus.bits(code, 6))]
        lines += ["op", f"echo replica {code} $&v(rep)", f"echo term {code} $&i(vhigh)"]
    lines.append(".endc")
    output, _ = spice.run("replica", spice.deck("replica sweep", "\n".join(lines), header, netlist), folder)
    replica = replica_ohms(output)
    return replica, term_ratios(output, replica)


def static_run(header, netlist, folder, trim):
    lines = (stimulus.supply_lines() + stimulus.tapped_driver_lines(trim, 0)
             + stimulus.serial_data_lines([1], 0.0, spice.corner_param("vdd")))
    lines += [f"rfar txp txn {FAR_LOAD:g}", "iac txn txp dc 0 ac 1", OPTIONS, ".control",
              "op", "echo static $&v(txp) $&v(txn)",
              f"ac {AC_POINTS}", "write static.raw v(txp) v(txn)",
              "alter @iac[acmag] = 0", "alter @vquiet[acmag] = 1",
              f"ac lin 1 {SUPPLY_FREQUENCY:g} {SUPPLY_FREQUENCY:g}", "let supply_re = real(v(txp) - v(txn))",
              "let supply_im = imag(v(txp) - v(txn))", "echo supply $&supply_re $&supply_im", ".endc"]
    output, ac = attempts("static", f"driver static, trim {trim}", lines, header, netlist, folder, 0,
                          (UNSHUNTED_OPTIONS, OPTIONS), raw="static.raw")
    static = echoed(output, "static", 2)
    supply = echoed(output, "supply", 2)
    network = output_network(ac["frequency"], ac["v(txp)"] - ac["v(txn)"])
    response = complex(supply[0], supply[1])
    network["sensitivity"] = supply_sensitivity(response, static[0] - static[1])
    return network, static[0] - static[1]


def echoed(output, label, count):
    """Numbers of the one echo line that starts with label."""
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [label]]
    if len(found) != 1:
        raise TrainError(f"the run echoed {len(found)} '{label}' lines, not one")
    fields = found[0]
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise TrainError(f"unreadable '{label}' line: {' '.join(found[0])!r}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise TrainError(f"the '{label}' line holds {values}, not {count} finite numbers")
    return values


def step_run(header, netlist, folder, trim):
    bits = [1] + [0] * STEP_BITS + [1] * 8
    lines = (stimulus.supply_lines() + stimulus.tapped_driver_lines(trim, 0)
             + stimulus.serial_data_lines(bits, STEP_FALL - UI - EDGE / 2, spice.corner_param("vdd")))
    lines += [f"rfar txp txn {FAR_LOAD:g}", OPTIONS, ".control", "save v(txp) v(txn)",
              f"tran 1p {STEP_STOP * 1e12:.0f}p 0 2p", "write step.raw v(txp) v(txn)", ".endc"]
    data = transient("step", f"driver step, trim {trim}", lines, header, netlist, folder, STEP_STOP, 0)
    return data["time"], data["v(txp)"] - data["v(txn)"]


def prbs_run(header, netlist, folder, trim, tap_code):
    bits = prbs7(PRBS_BITS)
    stop = PRBS_START + PRBS_BITS * UI
    lines = (stimulus.supply_lines() + stimulus.tapped_driver_lines(trim, tap_code)
             + stimulus.serial_data_lines(bits, PRBS_START, spice.corner_param("vdd")))
    lines += [f"rfar txp txn {FAR_LOAD:g}", OPTIONS, ".control", "save v(die) i(vmeas_vddb)",
              f"tran 1p {stop * 1e12:.0f}p 0 2p", f"write prbs{tap_code}.raw v(die) i(vmeas_vddb)", ".endc"]
    data = transient(f"prbs{tap_code}", f"driver PRBS7, tap code {tap_code}", lines, header, netlist, folder, stop,
                     tap_code)
    start = PRBS_START + PRBS_SETTLE * UI
    time = data["time"]
    ripple = measure.ripple_pp(time, data["v(die)"], start, stop)
    variation = measure.ui_average_variation_pct(time, data["i(vmeas_vddb)"], UI, start, stop)
    return ripple, variation


# MODEL AND PLANT
# A plant names its commit, and says so when a file that its figures depend on had local changes.
SOURCES = ["donbridge", "spice", "bench", "xschem", "signoff/tx.toml", "Makefile", "requirements.txt"]


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER", "")
    if not name:
        raise TrainError("SIGNOFF_CORNER is unset")
    return name


def source(command):
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TrainError(f"no commit to name in the plant's source: {error}") from None
    return f"{command} at {commit}{' with local changes' if dirty else ''}"


def lane_bits():
    from donbridge import lane
    total = lane.SETTLE_BITS + lane.PRBS_BITS + lane.TAIL_BITS
    total += -total % lane.WORD_BITS
    return prbs7(total)


def model_eyes(parameters, bits):
    return [model.model_eye(parameters, bits, code)["height"] for code in model.TAP_CODES]


def plant(corner, command, replica, parameters, bits, offset_v, decision_delay_ps):
    return {
        "corner": corner,
        "source": source(command),
        "replica_ohm": [float(value) for value in replica],
        "rext_ohm": REXT,
        "ical_a": ICAL,
        "ical_mismatch": ICAL_MISMATCH,
        "comparator_offset_v": offset_v,
        "decision_delay_ps": decision_delay_ps,
        "replica_settle_ps": REPLICA_SETTLE_PS,
        "cm_recovery_ps": CM_RECOVERY_PS,
        "eye_mv": [height * 1e3 for height in model_eyes(parameters, bits)],
    }


def driver_model(header, netlist, folder, trim):
    """Output network, unit-cell current and current edges of the driver on one trim code.

    The small-signal capacitance at the operating point is more than a full swing sees, so
    the step fit also scales it.
    """
    network, static = static_run(header, netlist, folder, trim)
    current = cell_current(static, network["load_impedance"])
    measured = network_parameters(network)

    def near(f, scale):
        return 1 / (model.output_admittance(f, replace(measured, capacitance_scale=scale)) + 1 / FAR_LOAD)

    time, diff = step_run(header, netlist, folder, trim)
    one, zero, again = step_levels(time, diff, (STEP_FALL, STEP_RISE, STEP_STOP))
    fall_part = (time > STEP_FALL - LEVEL_WINDOW) & (time < STEP_RISE - LEVEL_WINDOW)
    rise_part = time > STEP_RISE - LEVEL_WINDOW
    fall = fit_edge(time[fall_part], -diff[fall_part], -one, -zero, near, STEP_RISE - STEP_FALL)
    rise = fit_edge(time[rise_part], diff[rise_part], zero, again, near, STEP_STOP - STEP_RISE)
    return dict(network, current=current, fall=fall[0], rise=rise[0], scale=(fall[1] + rise[1]) / 2,
                fit_error=max(fall[2], rise[2]))


def network_parameters(network):
    """A stand-in parameter set that carries only the measured output network."""
    return model.Parameters(corner="network", cell_current=1e-4, edge=1e-12,
                            frequency=tuple(network["frequency"]), conductance=tuple(network["conductance"]),
                            capacitance=tuple(network["capacitance"]), capacitance_scale=1.0, ripple=0.0,
                            supply_sensitivity=0.0)


def parameters_of(corner, driver, ripple, sensitivity):
    return model.Parameters(corner=corner, cell_current=driver["current"], edge=(driver["fall"] + driver["rise"]) / 2,
                            frequency=tuple(driver["frequency"]), conductance=tuple(driver["conductance"]),
                            capacitance=tuple(driver["capacitance"]), capacitance_scale=driver["scale"],
                            ripple=ripple, supply_sensitivity=sensitivity)


def driver_figures(driver):
    return {
        "cell_current_ua": driver["current"] * 1e6,
        "edge_rise_ps": driver["rise"] * 1e12,
        "edge_fall_ps": driver["fall"] * 1e12,
        "rout_8g_ohm": driver["resistance_8g"],
        "cout_8g_ff": driver["capacitance_8g"] * 1e15,
        "cout_step_scale": driver["scale"],
        "edge_fit_error_pct": driver["fit_error"] * 100,
        "supply_sensitivity_pct_per_mv": driver["sensitivity"] * 0.1,
        "zdiff_ohm": driver["zdiff"],
        "rl_4g_db": driver["rl_4g"],
        "rl_8g_db": driver["rl_8g"],
    }


FLAGS = ("cal_done", "cal_timeout", "seq_timeout")


def trained_codes(plant_path, folder):
    """Trim and tap codes that the RTL finds on the plant, and the sequencer's flags."""
    from donbridge import rtl
    try:
        trained = rtl.train(plant_path, folder)
    except (rtl.RtlError, ValueError) as error:
        raise TrainError(f"the RTL training failed: {error}") from None
    for key in ("trim_code", "tap_code") + FLAGS:
        if key not in trained:
            raise TrainError(f"the RTL training returned no {key}")
    flags = {}
    for key in FLAGS:
        if trained[key] not in (0, 1):
            raise TrainError(f"the RTL training returned {key} = {trained[key]!r}")
        flags[key] = int(trained[key])
    return int(trained["trim_code"]), int(trained["tap_code"]), flags


def check_flags(flags):
    """A locked corner must calibrate and search to the end: a time-out stops the bench."""
    if flags["cal_timeout"] or flags["seq_timeout"] or not flags["cal_done"]:
        raise TrainError(f"the RTL training timed out (cal_done {flags['cal_done']}, cal_timeout "
                         f"{flags['cal_timeout']}, seq_timeout {flags['seq_timeout']})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m donbridge.train")
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane at the trained codes")
    options = parser.parse_args(argv)

    header, netlist, folder = spice.signoff_env()
    corner = corner_name()
    vdd = spice.corner_param("vdd")
    for path in LEVELS:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")

    # BLOCK RUNS
    # The lane bench leaves out the driver's PRBS runs: it measures the ripple and the bridge
    # current on the lane itself, and the ripple enters only the 1e-12 estimate, after the lane.
    figures = {}
    replica, ratios = replica_run(header, netlist, folder, vdd)
    figures["term_ratio_spread_pct"] = float((ratios.max() / ratios.min() - 1) * 100)
    predicted = calibration_code(replica)
    found = comparator.measure(header, netlist, folder, vdd, spice.corner_param("rspread"))
    if found["wrong_decisions"] or found["start_state"]:
        raise TrainError(f"zq_comp made {found['wrong_decisions']} wrong decisions at half a trim step and "
                         f"started at {found['start_state']}")
    driver = driver_model(header, netlist, folder, predicted)
    if not options.lane:
        ripples, variations = {}, {}
        for tap in PRBS_TAPS:
            ripples[tap], variations[tap] = prbs_run(header, netlist, folder, predicted, tap)
        ripple = max(ripples.values())
        figures.update({"ripple_mvpp": ripple * 1e3,
                        "bridge_var_tap0_pct": variations[0],
                        "bridge_var_tap11_pct": variations[11],
                        "bridge_var_pct": worst_variation(variations[0], variations[11])})
    figures.update({"comparator_offset_mv": found["offset"] * 1e3,
                    "comparator_residual_mv": found["residual"] * 1e3,
                    "decision_delay_ps": found["decision_delay"] * 1e12,
                    "predicted_trim_code": predicted})

    # MODEL AND PLANT
    # The plant's eyes hold no ripple, so training needs none.
    parameters = parameters_of(corner, driver, 0.0, driver["sensitivity"])
    bits = lane_bits()
    bench = "lane" if options.lane else "train"
    command = (f"signoff sim signoff/tx.toml {bench} --corner {corner} "
               f"(python -m donbridge.train{' --lane' if options.lane else ''})")
    plant_path = Path(folder) / "plant.json"
    plant_path.write_text(json.dumps(plant(corner, command, replica, parameters, bits, found["offset"],
                                           found["decision_delay"] * 1e12), indent=1) + "\n")

    # TRAINING ON THE MODEL
    trim, tap, flags = trained_codes(plant_path, Path(folder) / "rtl")
    for name, value in flags.items():
        print(f"{name} = {value}")
    check_flags(flags)
    figures["term_ratio"] = float(ratios[trim])
    if trim != predicted:
        driver = driver_model(header, netlist, folder, trim)
        parameters = parameters_of(corner, driver, 0.0, driver["sensitivity"])
    eye = model.model_eye(parameters, bits, tap)
    figures.update(driver_figures(driver))
    figures.update({
        "trim_code": trim,
        "tap_code": tap,
        "model_eye_mv": eye["height"] * 1e3,
        "model_eye_width_ui": eye["width_ui"],
        "solver_retries": len(solver_retries) + len(comparator.retries),
        "train_cpu_s": spice.usage["cpu_s"],
    })

    # LANE AT THE TRAINED CODES
    if options.lane:
        from donbridge import lane
        lane_figures = lane.run(header, netlist, folder, vdd, trim, tap)
        ripple = lane_figures["ripple_mvpp"] / 1e3
        waves = np.load(Path(folder) / "lane_waves.npz")
        if not np.array_equal(waves["bits"], bits):
            raise TrainError("the lane sent other bits than the model was given")
        window = (lane.SETTLE_BITS, lane.SETTLE_BITS + int(lane_figures["bits_checked"]) - 1)
        model_side = model.model_eye(parameters, bits, tap, window)
        lane_figures["model_eye_lane_bits_mv"] = model_side["height"] * 1e3
        lane_figures["model_error_pct"] = model.model_error_pct(model_side["height"],
                                                                lane_figures["eye_height_mv"] / 1e3)
        # the lane's own figures (ripple, codes) win over the block runs' figures of the same name
        figures = {name: value for name, value in figures.items() if name not in lane_figures}
        figures.update(lane_figures)

    # 1e-12 ESTIMATE WITH THE RIPPLE
    parameters = replace(parameters, ripple=ripple)
    parameters.save(Path(folder) / "model.json")
    figures["eye_1e12_mv"] = model.eye_at_ber(parameters, bits, tap)["height"] * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, TrainError, model.ModelError, measure.MeasureError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
