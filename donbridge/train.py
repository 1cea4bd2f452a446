import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from donbridge import comparator, lane, measure, model, padfit, segments, spice, stimulus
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
FAR_LOAD = model.PAD_LOAD
AC_POINTS = "dec 20 1meg 40g"
SUPPLY_FREQUENCY = 1e3

# BRIDGE-TO-PAD TRANSFER
# A second AC current goes in at the bridge's own nets of the static run's driver instance,
# the centre taps of the output coils, and the pads' difference per ampere is the transfer that
# the pad fit and the far end share. It runs to 200 GHz, since the fit sees the pads' fastest
# edges.
BRIDGE_NETS = ("xdrv.xcore.ctrp", "xdrv.xcore.ctrn")
BRIDGE_POINTS = "dec 40 1meg 200g"

# PAD RUN
# The tap step's own settling must stay out of both fit windows.
PAD_STEP_CLEARANCE = 3

# STEP RUN
# Eight zeros between the edges leave room for the predriver delay at ss with doubled wire
# loads. The levels give the model's code-0 levels.
STEP_FALL = 150e-12
STEP_BITS = 8
STEP_RISE = STEP_FALL + STEP_BITS * UI
STEP_STOP = STEP_RISE + 250e-12
LEVEL_WINDOW = 50e-12

# RETURN LOSS
# The static run reads the output network at tap code 0. At the top code with main equal to post
# (a run of equal bits) the tap capacitance is lower and the coils are detuned the other way, so
# the return-loss rows read the worse of the two states. The model keeps the first state's network.
RETURN_LOSS_TAPS = (0, stimulus.TAP_CELLS)

# SOLVER ATTEMPTS
# Every driver deck holds OPTIONS, and stimulus.DRIVER_ATTEMPTS take its place in turn.
OPTIONS = stimulus.DRIVER_OPTIONS
LEVELS = stimulus.DRIVER_LEVELS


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


def return_loss_figures(states):
    """Return loss in each band by tap code, and the worse state of each band.

    states maps a tap code to its (up to 4 GHz, 4 to 8 GHz) return loss in dB."""
    if sorted(states) != sorted(RETURN_LOSS_TAPS):
        raise TrainError(f"return loss needs tap codes {RETURN_LOSS_TAPS}, got {sorted(states)}")
    figures = {}
    for band, label in enumerate(("4g", "8g")):
        values = {code: float(states[code][band]) for code in RETURN_LOSS_TAPS}
        if not all(math.isfinite(value) for value in values.values()):
            raise TrainError(f"a return loss to {label} is not finite: {values}")
        figures.update({f"rl_{label}_tap{code}_db": value for code, value in values.items()})
        figures[f"rl_{label}_db"] = min(values.values())
    return figures


def pad_ripple(time, die, first_launch, window, delay):
    """Peak-to-peak of the die supply over one fit window of the pad run, as the pads see its bits.

    window is (first bit, last bit, tap code) and delay the time from a bit's launch to the pads."""
    first, last, _ = window
    start = first_launch + delay + first * UI
    return measure.ripple_pp(time, die, start, start + (last - first + 1) * UI)


# BLOCK RUNS

def attempts(name, title, lines, header, netlist, folder, tap_code, options, stop=None, raw=None):
    """Run a driver deck with each options line in turn in place of OPTIONS, until one runs through."""
    includes, _ = segments.includes(folder, netlist, tap_code, LEVELS)
    return spice.run_with_options(name, "\n".join(lines), options, header, netlist, folder, title=title,
                                  includes=includes, marker=OPTIONS, tstop=stop, raw=raw)


def transient(name, title, lines, header, netlist, folder, stop, tap_code):
    return attempts(name, title, lines, header, netlist, folder, tap_code, stimulus.DRIVER_ATTEMPTS, stop,
                    f"{name}.raw")[1]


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
    # Every analysis solves the operating point again, about 3000 Newton iterations of gmin
    # stepping each, so the static levels are read from the one that the first sweep keeps
    # (keepopinfo) and not from an op analysis of their own.
    lines += [f"rfar txp txn {FAR_LOAD:g}", "iac txn txp dc 0 ac 1",
              f"ibridge {BRIDGE_NETS[1]} {BRIDGE_NETS[0]} dc 0 ac 0", OPTIONS, ".option keepopinfo", ".control",
              f"ac {AC_POINTS}", "write static.raw v(txp) v(txn)", "echo static $&op1.v(txp) $&op1.v(txn)",
              "alter @iac[acmag] = 0", "alter @vquiet[acmag] = 1",
              f"ac lin 1 {SUPPLY_FREQUENCY:g} {SUPPLY_FREQUENCY:g}", "let supply_re = real(v(txp) - v(txn))",
              "let supply_im = imag(v(txp) - v(txn))", "echo supply $&supply_re $&supply_im",
              "alter @vquiet[acmag] = 0", "alter @ibridge[acmag] = 1",
              f"ac {BRIDGE_POINTS}", f"write bridge.raw {' '.join(bridge_vectors())}", ".endc"]
    (Path(folder) / "bridge.raw").unlink(missing_ok=True)
    output, ac = attempts("static", f"driver static, trim {trim}", lines, header, netlist, folder, 0,
                          stimulus.DRIVER_ATTEMPTS, raw="static.raw")
    static = echoed(output, "static", 2)
    supply = echoed(output, "supply", 2)
    network = output_network(ac["frequency"], ac["v(txp)"] - ac["v(txn)"])
    response = complex(supply[0], supply[1])
    network["sensitivity"] = supply_sensitivity(response, static[0] - static[1])
    network.update(bridge_network(Path(folder) / "bridge.raw"))
    return network, static[0] - static[1]


def return_loss_run(header, netlist, folder, trim, tap_code):
    """Return loss bands of the driver at a tap code with main and post at 1, from an impedance sweep alone."""
    lines = (stimulus.supply_lines() + stimulus.tapped_driver_lines(trim, tap_code)
             + stimulus.serial_data_lines([1], 0.0, spice.corner_param("vdd")))
    lines += [f"rfar txp txn {FAR_LOAD:g}", "iac txn txp dc 0 ac 1", OPTIONS, ".control", f"ac {AC_POINTS}",
              f"write rl_tap{tap_code}.raw v(txp) v(txn)", ".endc"]
    _, ac = attempts(f"rl_tap{tap_code}", f"driver impedance, trim {trim}, tap code {tap_code}", lines, header,
                     netlist, folder, tap_code, stimulus.DRIVER_ATTEMPTS, raw=f"rl_tap{tap_code}.raw")
    network = output_network(ac["frequency"], ac["v(txp)"] - ac["v(txn)"])
    return network["rl_4g"], network["rl_8g"]


def bridge_vectors():
    return list(dict.fromkeys(["v(txp)", "v(txn)"] + [f"v({net})" for net in BRIDGE_NETS]))


def bridge_network(path):
    """Bridge-to-pad transfer and the bridge nets' own impedance, per ampere into those nets.

    Both come from the static run's second AC sweep, with the pad load across the pads."""
    if not Path(path).is_file():
        raise TrainError(f"{path} was not written")
    data = spice.read_raw(path)
    for vector in ["frequency"] + bridge_vectors():
        if vector not in data:
            raise TrainError(f"{Path(path).name} holds no {vector}")
    frequency = np.asarray(data["frequency"], dtype=float)
    found = {}
    for label, (plus, minus) in (("transfer", ("txp", "txn")), ("impedance", BRIDGE_NETS)):
        found[label] = np.asarray(data[f"v({plus})"] - data[f"v({minus})"], dtype=complex)
        if not np.all(np.isfinite(found[label])):
            raise TrainError(f"the bridge {label} holds a value that is not finite")
        first = found[label][0]
        if first.real <= 0 or abs(first.imag) > 0.01 * abs(first):
            raise TrainError(f"the bridge {label} at {frequency[0]:.3g} Hz is {first:.4g} ohm, not a positive "
                             f"resistance")
    if len(frequency) < 8 or not np.all(np.diff(frequency) > 0):
        raise TrainError(f"{Path(path).name} holds no rising sweep")
    if frequency[0] > 10e6 or frequency[-1] < 100e9:
        raise TrainError("the bridge sweep must cover 10 MHz down and 100 GHz up")
    return dict(bridge_frequency=frequency, bridge_transfer=found["transfer"], bridge_impedance=found["impedance"])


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
    """Output network, bridge-to-pad transfer, unit-cell current and code-0 levels on one trim code.

    The step run's settled levels, over the bridge transfer at its lowest frequency, are the
    bridge current's levels at tap code 0, where a level depends on the present bit alone."""
    network, static = static_run(header, netlist, folder, trim)
    low, high = RETURN_LOSS_TAPS
    network["return_loss"] = {low: (network["rl_4g"], network["rl_8g"]),
                              high: return_loss_run(header, netlist, folder, trim, high)}
    current = cell_current(static, network["load_impedance"])
    time, diff = step_run(header, netlist, folder, trim)
    one, zero, _ = step_levels(time, diff, (STEP_FALL, STEP_RISE, STEP_STOP))
    if not zero < 0 < one:
        raise TrainError(f"the step run's levels are {one * 1e3:.1f} and {zero * 1e3:.1f} mV, and data 1 must drive "
                         f"txp above txn")
    resistance = network["bridge_transfer"][0].real
    high, low = one / resistance, zero / resistance
    return dict(network, current=current, code0_levels=(low, high, low, high))


def bridge_parts(driver):
    """Magnitude and unwrapped phase of the bridge transfer and of the bridge nets' impedance."""
    return {label: (np.abs(driver[f"bridge_{label}"]), np.unwrap(np.angle(driver[f"bridge_{label}"])))
            for label in ("transfer", "impedance")}


def pad_network(driver):
    """The bridge-to-pad transfer and the bridge nets' impedance, interpolated as the model does."""
    frequency = driver["bridge_frequency"]
    parts = bridge_parts(driver)
    return [lambda f, part=parts[label]: model.interpolated(f, frequency, *part) for label in ("transfer", "impedance")]


def pad_model(header, netlist, folder, vdd, trim, driver, start=None):
    """Bridge current terms at each code of the pad run, fitted through the bridge-to-pad transfer.

    Returns {code: (terms, rms volts)}, the pad run's CPU seconds, the serializer start that it
    ran from and the die supply's ripple over the second fit window."""
    run = lane.pad_run(header, netlist, folder, vdd, trim, start=start)
    transfer, impedance = pad_network(driver)
    fits = {}
    for first, last, code in run["windows"]:
        try:
            fits[code] = padfit.fit(run["time"], run["diff"], run["bits"], run["first_launch"], first, last, transfer,
                                    impedance)
        except measure.MeasureError as error:
            raise TrainError(f"pad fit at tap code {code}: {error}") from None
    np.savez_compressed(Path(folder) / "pad_waves.npz", time=run["time"], diff=run["diff"], die=run["die"],
                        bits=run["bits"], first_launch=run["first_launch"], windows=np.array(run["windows"]))
    check_tap_step(run["windows"], {code: terms for code, (terms, _) in fits.items()})
    # The die ripple is read over the second window alone. The first holds the die's ring as the
    # data start from rest (8.3 mV at tt, against 6.0 mV over its bits from 16 on).
    window = run["windows"][-1]
    ripple = pad_ripple(run["time"], run["die"], run["first_launch"], window, np.mean(fits[window[2]][0].delays))
    return fits, run["cpu_s"], run["start"], ripple


def check_tap_step(windows, terms, clearance=PAD_STEP_CLEARANCE):
    """The tap step must reach the pads at least clearance UI from either window's edges."""
    step = lane.pad_switch(windows)
    (_, last, low), (first, _, high) = windows
    ends = (last + 1 + max(terms[low].delays) / UI, first + min(terms[high].delays) / UI)
    if step - ends[0] < clearance or ends[1] - step < clearance:
        raise TrainError(f"the tap step at {step} UI falls within {clearance} UI of a fit window, which reaches the "
                         f"pads from {ends[0]:.1f} to {ends[1]:.1f} UI")


def relative_delays(terms):
    """Edge delays less their mean over the patterns that move the main tap at every code."""
    reference = np.mean([terms.delays[model.MOVING.index(pattern)] for pattern in model.MAIN_TAP])
    return tuple(delay - reference for delay in terms.delays)


def parameters_of(corner, driver, fits, ripple, sensitivity):
    codes = sorted(fits)
    terms = [fits[code][0] for code in codes]
    parts = bridge_parts(driver)
    return model.Parameters(
        corner=corner, level_codes=(0, *codes), levels=(driver["code0_levels"], *[t.levels for t in terms]),
        fit_codes=tuple(codes), delays=tuple(relative_delays(t) for t in terms),
        slow_shares=tuple(t.slow_shares for t in terms), edges=tuple(t.edge for t in terms),
        slow_times=tuple(t.slow_time for t in terms), excess_capacitances=tuple(t.excess_capacitance for t in terms),
        frequency=tuple(driver["frequency"]), conductance=tuple(driver["conductance"]),
        capacitance=tuple(driver["capacitance"]), bridge_frequency=tuple(driver["bridge_frequency"]),
        bridge_magnitude=tuple(parts["transfer"][0]), bridge_phase=tuple(parts["transfer"][1]),
        bridge_impedance_magnitude=tuple(parts["impedance"][0]), bridge_impedance_phase=tuple(parts["impedance"][1]),
        ripple=ripple, supply_sensitivity=sensitivity)


def driver_figures(driver):
    return {
        "cell_current_ua": driver["current"] * 1e6,
        "rout_8g_ohm": driver["resistance_8g"],
        "cout_8g_ff": driver["capacitance_8g"] * 1e15,
        "supply_sensitivity_pct_per_mv": driver["sensitivity"] * 0.1,
        "zdiff_ohm": driver["zdiff"],
        "bridge_transfer_ohm": driver["bridge_transfer"][0].real,
    } | return_loss_figures(driver["return_loss"])


def fit_figures(parameters, fits):
    """The fitted terms, delays relative as the model holds them, and each fit's rms error."""
    figures = {f"tap0_level_{key[0]}{key[1]}_ua": level * 1e6
               for key, level in zip(model.LEVEL_KEYS, parameters.levels[0])}
    for row, code in enumerate(parameters.fit_codes):
        prefix = f"tap{code}_"
        figures.update({f"{prefix}level_{key[0]}{key[1]}_ua": level * 1e6
                        for key, level in zip(model.LEVEL_KEYS, parameters.levels[row + 1])})
        figures.update({f"{prefix}delay_{model.name(pattern)}_ps": delay * 1e12
                        for pattern, delay in zip(model.MOVING, parameters.delays[row])})
        figures.update({f"{prefix}slow_{model.name(pattern)}_pct": share * 100
                        for pattern, share in zip(model.MOVING, parameters.slow_shares[row])})
        figures[f"{prefix}edge_ps"] = parameters.edges[row] * 1e12
        figures[f"{prefix}slow_time_ps"] = parameters.slow_times[row] * 1e12
        figures[f"{prefix}excess_capacitance_ff"] = parameters.excess_capacitances[row] * 1e15
        figures[f"{prefix}fit_rms_mv"] = fits[code][1] * 1e3
    return figures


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


TAP_OFFSET = "DONBRIDGE_TAP_OFFSET"


def tap_offset(text, trained):
    """Codes from the trained tap code to the one the lane runs, from the study's variable."""
    if text is None or text == "":
        return 0
    try:
        offset = int(text)
    except ValueError:
        raise TrainError(f"{TAP_OFFSET} must be a whole number of codes, got {text!r}") from None
    if trained + offset not in model.TAP_CODES:
        raise TrainError(f"{TAP_OFFSET}={offset} moves the trained code {trained} out of the tap range")
    return offset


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
    figures = {}
    replica, ratios = replica_run(header, netlist, folder, vdd)
    figures["term_ratio_spread_pct"] = float((ratios.max() / ratios.min() - 1) * 100)
    predicted = calibration_code(replica)
    # A wrong decision at half a trim step stops the bench, so the trip points lie within half a
    # step, and the bisection searches only there, to the same resolution (10 or 11 runs a swap
    # state in place of 13).
    rspread = spice.corner_param("rspread")
    found = comparator.measure(header, netlist, folder, vdd, rspread, comparator.half_step(rspread))
    if found["wrong_decisions"] or found["start_state"]:
        raise TrainError(f"zq_comp made {found['wrong_decisions']} wrong decisions at half a trim step and "
                         f"started at {found['start_state']}")
    driver = driver_model(header, netlist, folder, predicted)
    fits, pad_cpu, start, ripple = pad_model(header, netlist, folder, vdd, predicted, driver)
    figures.update({"comparator_offset_mv": found["offset"] * 1e3,
                    "comparator_residual_mv": found["residual"] * 1e3,
                    "decision_delay_ps": found["decision_delay"] * 1e12,
                    "predicted_trim_code": predicted})

    # MODEL AND PLANT
    # The plant's eyes hold no ripple, so training needs none.
    parameters = parameters_of(corner, driver, fits, 0.0, driver["sensitivity"])
    bits = lane_bits()
    bench = "lane" if options.lane else "train"
    command = (f"signoff sim signoff/tx.toml {bench} --corner {corner} "
               f"(python -m donbridge.train{' --lane' if options.lane else ''})")
    plant_path = Path(folder) / "plant.json"
    plant_path.write_text(json.dumps(plant(corner, command, replica, parameters, bits, found["offset"],
                                           found["decision_delay"] * 1e12), indent=1) + "\n")

    # TRAINING ON THE MODEL
    spice.progress("training: the RTL in Icarus against the link model")
    trim, tap, flags = trained_codes(plant_path, Path(folder) / "rtl")
    spice.progress(f"training: trim code {trim}, tap code {tap}")
    for name, value in flags.items():
        print(f"{name} = {value}")
    check_flags(flags)
    figures["term_ratio"] = float(ratios[trim])

    # A study of the tap code (make tapscan) runs the lane away from the trained code; CI never sets it.
    offset = tap_offset(os.environ.get(TAP_OFFSET), tap)
    if offset:
        if not options.lane:
            raise TrainError(f"{TAP_OFFSET} moves the lane's code and the train bench runs no lane")
        figures.update({"trained_tap_code": tap, "tap_offset": offset})
        tap += offset
    if trim != predicted:
        driver = driver_model(header, netlist, folder, trim)
        fits, pad_cpu, _, ripple = pad_model(header, netlist, folder, vdd, trim, driver, start)
        parameters = parameters_of(corner, driver, fits, 0.0, driver["sensitivity"])
    eye = model.model_eye(parameters, bits, tap)
    figures.update(driver_figures(driver))
    figures.update(fit_figures(parameters, fits))
    # The 1e-12 estimate takes the die ripple of the pad run (serializer-fed PRBS7 through the
    # package onto the decap) at tap code 12, or the lane's own ripple in the lane bench.
    figures.update({
        "ripple_mvpp": ripple * 1e3,
        "pad_run_cpu_s": pad_cpu,
        "trim_code": trim,
        "tap_code": tap,
        "model_eye_mv": eye["height"] * 1e3,
        "model_eye_width_ui": eye["width_ui"],
        "train_cpu_s": spice.usage["cpu_s"],
    })

    # LANE AT THE TRAINED CODES
    if options.lane:
        spice.progress("lane: PRBS7 through the channel at the trained codes")
        # The serializer's start does not depend on the codes, so the pad run's serves the lane.
        lane_figures = lane.run(header, netlist, folder, vdd, trim, tap, start)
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
    figures["solver_retries"] = len(spice.retries)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, TrainError, model.ModelError, measure.MeasureError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
