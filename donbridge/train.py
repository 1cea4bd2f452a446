import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from donbridge import measure, model, spice
from donbridge.prbs import prbs7
from donbridge.spice import ROOT, SimulationError

UI = model.UI
CELLS = model.CELLS
EDGE = 10e-12
IREF = 25e-6
BIAS_CODE = 8

# CALIBRATION
# The drawn zq_replica is the 10 kohm vcmref replica. The 1 kohm calibration replica is the
# same leg set scaled twenty times, so the sweep runs the 10 kohm replica at ical / 10 and
# divides its resistance by ten for the comparison with rext.
REXT = 1000.0
ICAL = 350e-6
REPLICA_SCALE = 10.0
ICAL_MISMATCH = 0.0

# COMPARATOR
# zq_comp is not built, so its offset is 0 and its decision delay a stated 400 ps. The replica
# settle time is stated as ten time constants of 1 kohm with a 200 fF pad on rext.
COMPARATOR_OFFSET = 0.0
DECISION_DELAY_PS = 400.0
REPLICA_SETTLE_PS = 2000.0
VCM = 0.350
TERM_SWING = 0.1

# STATIC RUN
FAR_LOAD = 100.0
AC_POINTS = "dec 20 1meg 20g"
FIT_LIMIT = 0.15
SUPPLY_STEP = 0.0175

# STEP RUN
STEP_FALL = 150e-12
STEP_RISE = 400e-12
STEP_STOP = 650e-12
LEVEL_WINDOW = 50e-12
EDGE_WINDOW = (-40e-12, 80e-12)

# PRBS RUN
PRBS_BITS = 48
PRBS_SETTLE = 8
PRBS_START = 100e-12
PRBS_TAPS = (0, 11)

# The driver's transients take half the CPU time under KLU, but its operating point can fail
# under KLU at some corners, so a transient that fails under KLU is run again with SPARSE.
OPTIONS = ".option method=gear abstol=1e-11 rshunt=1e12"
KLU_OPTIONS = ".option klu method=gear abstol=1e-11 rshunt=1e12"
solver_retries = []
LEVELS = [ROOT / "spice/driver.spice", ROOT / "bench/package.spice"]


class TrainError(RuntimeError):
    pass


# MEASUREMENTS

def replica_ohms(output, current=ICAL / REPLICA_SCALE, scale=REPLICA_SCALE):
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
        found[code] = volts / current / scale
    if sorted(found) != list(range(64)):
        raise TrainError(f"replica sweep returned {len(found)} of 64 codes")
    return [found[code] for code in range(64)]


def term_ratio_spread_pct(output, replica):
    """Spread of the term half to replica ratio over the 64 codes, both at the common mode, in %.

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
    ratios = np.array([halves[code] / replica[code] for code in range(64)])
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
    """Driver's differential output network, and its return loss bands, from an impedance sweep.

    The ideal load is taken out of the measured impedance. The admittance left is fitted as
    1/R + (1/R_hf - 1/R) jwt / (1 + jwt) + jwC: linear least squares for each t on a grid,
    with every point weighted by its own magnitude.
    """
    frequency = np.asarray(frequency, dtype=float)
    z_measured = np.asarray(z_measured, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != z_measured.shape or len(frequency) < 8:
        raise TrainError("output impedance needs matching frequency and impedance arrays of 8 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_measured)) and np.all(np.diff(frequency) > 0)):
        raise TrainError("output impedance holds a value that is not finite, or frequency does not rise")
    if frequency[0] > 200e6 or frequency[-1] < 16e9:
        raise TrainError("output impedance must cover 200 MHz down and 16 GHz up")
    admittance = 1 / z_measured - 1 / load
    z_driver = 1 / admittance
    w = 2 * np.pi * frequency
    weight = 1 / np.abs(admittance)

    best = None
    for tau in np.logspace(-11, -7, 161):
        pole = 1j * w * tau / (1 + 1j * w * tau)
        basis = np.stack([np.ones_like(w), pole, 1j * w], axis=1) * weight[:, None]
        target = admittance * weight
        stacked = np.vstack([basis.real, basis.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        error = float(np.max(np.abs(basis @ solution - target)))
        if best is None or error < best[0]:
            best = (error, tau, solution)
    error, tau, (conductance, step, capacitance) = best
    if error > FIT_LIMIT:
        raise TrainError(f"the output network fits the measured admittance only within {error * 100:.1f}%")
    if conductance <= 0 or conductance + step <= 0 or capacitance <= 0:
        raise TrainError(f"output admittance fit gave G = {conductance:.3g} S, G_hf = {conductance + step:.3g} S "
                         f"and C = {capacitance:.3g} F")

    return_loss = -20 * np.log10(np.abs((z_driver - load) / (z_driver + load)))
    low = frequency <= 4e9
    high = (frequency >= 4e9) & (frequency <= 8e9)
    return dict(resistance=float(1 / conductance), resistance_hf=float(1 / (conductance + step)),
                time_constant=float(tau), capacitance=float(capacitance), fit_error_pct=error * 100,
                zdiff=float(abs(z_driver[0])), rl_4g=float(return_loss[low].min()),
                rl_8g=float(return_loss[high].min()))


def supply_sensitivity(supply, diff):
    """Relative change of the static differential output per volt of die supply (slope over the sweep)."""
    supply, diff = np.asarray(supply, dtype=float), np.asarray(diff, dtype=float)
    if supply.ndim != 1 or supply.shape != diff.shape or len(supply) < 2:
        raise TrainError("the supply sweep needs matching arrays of two points or more")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(diff))) or np.ptp(supply) <= 0:
        raise TrainError("the supply sweep holds a value that is not finite, or the supply does not move")
    middle = np.mean(diff)
    if middle <= 0:
        raise TrainError(f"the static output is {middle * 1e3:.1f} mV; data 1 must drive txp above txn")
    return float(np.polyfit(supply, diff, 1)[0] / middle)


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


def cell_current(swing, resistance, load=FAR_LOAD):
    """Unit-cell current from the settled peak-to-peak swing into the load and the output resistance."""
    if not (math.isfinite(swing) and swing > 0 and resistance > 0):
        raise TrainError(f"no unit-cell current from a swing of {swing!r} V")
    return swing / 2 / (resistance * load / (resistance + load)) / CELLS


def edge_step(time, edge, tau):
    """Normalised step of a raised-cosine current edge (half height at 0) through one pole tau."""
    phase = np.clip(time / edge + 0.5, 0, 1)
    current = 0.5 - 0.5 * np.cos(np.pi * phase)
    step = time[1] - time[0]
    decay = np.exp(-step / tau)
    out = np.empty_like(current)
    level = 0.0
    for k, value in enumerate(current):
        level = value + (level - value) * decay
        out[k] = level
    return out


def fit_edge(time, diff, low, high, tau, window=EDGE_WINDOW):
    """Raised-cosine current edge (0-100%, s) whose step through tau best fits one measured edge.

    diff goes from low to high (or high to low) through one crossing inside the data; the
    fit aligns the half-height crossings and compares the normalised steps over window.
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

    grid = np.arange(-200e-12, 200e-12, 0.1e-12)
    target_time = measured_half + np.arange(window[0], window[1], 0.5e-12)
    target = np.interp(target_time, time, normal)
    best, best_error = None, np.inf
    for edge in np.arange(1e-12, 80.01e-12, 0.5e-12):
        shape = edge_step(grid, edge, tau)
        half = np.interp(0.5, shape, grid)
        trial = np.interp(target_time - measured_half + half, grid, shape)
        error = float(np.sqrt(np.mean((trial - target) ** 2)))
        if error < best_error:
            best, best_error = edge, error
    if best_error > 0.05:
        raise TrainError(f"no raised-cosine edge fits the measured step (rms error {best_error:.3f})")
    return float(best), best_error


def worst_variation(first, second):
    return max(float(first), float(second))


# DECK PIECES

def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def thermometer(tap_code):
    return [1 if cell < tap_code else 0 for cell in range(11)]


def supply_lines():
    return ["* SUPPLIES", "vquiet quiet 0 {vdd}", "xpackage quiet die 0 package", "xdecap die 0 decap",
            "vmeas_vdd die vdd_pin 0", "vmeas_vddb die vddb_pin 0", "vbench bench 0 {vdd}"]


def driver_lines(trim, tap_code):
    static = {f"tap{i}": level for i, level in enumerate(thermometer(tap_code))}
    static.update({f"t{i}": level for i, level in enumerate(bits_of(trim, 6))})
    static.update({f"b{i}": level for i, level in enumerate(bits_of(BIAS_CODE, 4))})
    lines = ["* STATIC CODES"]
    lines += [f"v_{name} {name} 0 {'{vdd}' if level else 0}" for name, level in static.items()]
    lines += [f"iref bench iref {IREF:g}", "rext rext 0 1k", "* DRIVER AND PADS",
              "xdrv main mainb post postb " + " ".join(static) + " 0 0 iref rext txp txn vdd_pin vddb_pin 0 driver",
              "xpadp txp 0 pad", "xpadn txn 0 pad"]
    return lines


def pattern_lines(bits, start):
    """main, mainb, post and postb from PWL sources through kit buffers; post is main one UI later."""
    lines = ["* DATA"]
    for name, delay, invert in (("main", 0, 0), ("mainb", 0, 1), ("post", UI, 0), ("postb", UI, 1)):
        levels = [int(bit) ^ invert for bit in bits]
        first = 1 ^ invert if name.startswith("main") else levels[0]
        points = [(0.0, first)]
        level = first
        for k, value in enumerate(levels):
            if value != level:
                edge = start + delay + k * UI
                points += [(edge - EDGE / 2, level), (edge + EDGE / 2, value)]
                level = value
        pairs = " ".join(f"{t * 1e12:.3f}p {'{vdd}' if v else 0}" for t, v in points)
        lines.append(f"v_{name}_src {name}_src 0 pwl({pairs})")
        lines.append(f"x_{name}_buf 0 bench {name}_src {name} BUFx4_ASAP7_75t_L")
    return lines


# BLOCK RUNS

def transient(name, title, lines, header, netlist, folder, stop):
    """Run a driver transient under KLU, and under SPARSE if KLU fails."""
    def attempt(options):
        body = "\n".join(line if line != OPTIONS else options for line in lines)
        text = spice.deck(title, body, header, netlist, LEVELS)
        return spice.run(name, text, folder, tstop=stop, raw=f"{name}.raw")[1]

    try:
        return attempt(KLU_OPTIONS)
    except SimulationError:
        solver_retries.append(name)
        return attempt(OPTIONS)


def replica_run(header, netlist, folder, vdd):
    current = ICAL / REPLICA_SCALE
    lines = ["* REPLICA AT ICAL / 10, TERM HALF AT THE COMMON MODE", "vsupply vdd 0 {vdd}"]
    lines += [f"v_t{bit} t{bit} 0 0" for bit in range(6)]
    lines += [f"ical 0 rep {current:g}", "xreplica t0 t1 t2 t3 t4 t5 rep vdd 0 zq_replica",
              f"vhigh txp 0 {VCM + TERM_SWING:.4f}", f"vlow txn 0 {VCM - TERM_SWING:.4f}", f"vctap ctap 0 {VCM:.4f}",
              "xterm t0 t1 t2 t3 t4 t5 txp txn ctap vdd 0 term", ".control"]
    for code in range(64):
        lines += [f"alter v_t{bit} dc = {vdd * level:.4f}" for bit, level in enumerate(bits_of(code, 6))]
        lines += ["op", f"echo replica {code} $&v(rep)", f"echo term {code} $&i(vhigh)"]
    lines.append(".endc")
    output, _ = spice.run("replica", spice.deck("replica sweep", "\n".join(lines), header, netlist), folder)
    replica = replica_ohms(output)
    return replica, term_ratio_spread_pct(output, replica)


def static_run(header, netlist, folder, vdd, trim):
    lines = supply_lines() + driver_lines(trim, 0) + pattern_lines([1], 0.0)
    lines += [f"rfar txp txn {FAR_LOAD:g}", "iac txn txp dc 0 ac 1", OPTIONS, ".control",
              "op", "echo static $&v(txp) $&v(txn)",
              f"ac {AC_POINTS}", "write static_ac.raw v(txp) v(txn)",
              f"dc vquiet {vdd - SUPPLY_STEP:.4f} {vdd + SUPPLY_STEP:.4f} {SUPPLY_STEP:.4f}",
              "write static_dc.raw v(txp) v(txn) v(quiet)", ".endc"]
    text = spice.deck(f"driver static, trim {trim}", "\n".join(lines), header, netlist, LEVELS)
    spice.run("static", text, folder)
    ac = spice.read_raw(Path(folder) / "static_ac.raw")
    dc = spice.read_raw(Path(folder) / "static_dc.raw")
    network = output_network(ac["frequency"], ac["v(txp)"] - ac["v(txn)"])
    sweep = dc.get("v(quiet)", dc.get("v-sweep"))
    if sweep is None:
        raise TrainError("the supply sweep wrote no supply vector")
    network["sensitivity"] = supply_sensitivity(np.real(sweep), np.real(dc["v(txp)"] - dc["v(txn)"]))
    return network


def step_run(header, netlist, folder, vdd, trim):
    lines = supply_lines() + driver_lines(trim, 0) + edge_lines(vdd)
    lines += [f"rfar txp txn {FAR_LOAD:g}", OPTIONS, ".control", "save v(txp) v(txn)",
              f"tran 1p {STEP_STOP * 1e12:.0f}p 0 2p", "write step.raw v(txp) v(txn)", ".endc"]
    data = transient("step", f"driver step, trim {trim}", lines, header, netlist, folder, STEP_STOP)
    return data["time"], data["v(txp)"] - data["v(txn)"]


def edge_lines(vdd):
    """main high, low from STEP_FALL, high again from STEP_RISE; post follows one UI later."""
    lines = ["* DATA"]
    for name, delay, start in (("main", 0, 1), ("mainb", 0, 0), ("post", UI, 1), ("postb", UI, 0)):
        points, level = [(0.0, start)], start
        for edge in (STEP_FALL + delay, STEP_RISE + delay):
            points += [(edge - EDGE / 2, level), (edge + EDGE / 2, 1 - level)]
            level = 1 - level
        pairs = " ".join(f"{t * 1e12:.3f}p {'{vdd}' if v else 0}" for t, v in points)
        lines.append(f"v_{name}_src {name}_src 0 pwl({pairs})")
        lines.append(f"x_{name}_buf 0 bench {name}_src {name} BUFx4_ASAP7_75t_L")
    return lines


def prbs_run(header, netlist, folder, trim, tap_code):
    bits = prbs7(PRBS_BITS)
    stop = PRBS_START + PRBS_BITS * UI
    lines = supply_lines() + driver_lines(trim, tap_code) + pattern_lines(bits, PRBS_START)
    lines += [f"rfar txp txn {FAR_LOAD:g}", OPTIONS, ".control", "save v(die) i(vmeas_vddb)",
              f"tran 1p {stop * 1e12:.0f}p 0 2p", f"write prbs{tap_code}.raw v(die) i(vmeas_vddb)", ".endc"]
    data = transient(f"prbs{tap_code}", f"driver PRBS7, tap code {tap_code}", lines, header, netlist, folder, stop)
    start = PRBS_START + PRBS_SETTLE * UI
    time = data["time"]
    ripple = measure.ripple_pp(time, data["v(die)"], start, stop)
    variation = measure.ui_average_variation_pct(time, data["i(vmeas_vddb)"], UI, start, stop)
    return ripple, variation


# MODEL AND PLANT

def corner_name():
    name = os.environ.get("SIGNOFF_CORNER", "")
    if not name:
        raise TrainError("SIGNOFF_CORNER is unset")
    return name


def source(command):
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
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


def plant(corner, command, replica, parameters, bits, decision_delay_ps=DECISION_DELAY_PS):
    return {
        "corner": corner,
        "source": source(command),
        "replica_ohm": [float(value) for value in replica],
        "rext_ohm": REXT,
        "ical_a": ICAL,
        "ical_mismatch": ICAL_MISMATCH,
        "comparator_offset_v": COMPARATOR_OFFSET,
        "decision_delay_ps": decision_delay_ps,
        "replica_settle_ps": REPLICA_SETTLE_PS,
        "eye_mv": [height * 1e3 for height in model_eyes(parameters, bits)],
    }


def blocks(header, netlist, folder, corner, vdd):
    """Every block run of the train bench, and the model built on them."""
    figures = {}
    replica, figures["term_ratio_spread_pct"] = replica_run(header, netlist, folder, vdd)
    trim = calibration_code(replica)
    network = static_run(header, netlist, folder, vdd, trim)
    time, diff = step_run(header, netlist, folder, vdd, trim)

    one, zero, again = step_levels(time, diff, (STEP_FALL, STEP_RISE, STEP_STOP))
    swing = (one + again) / 2 - zero
    current = cell_current(swing, network["resistance"])
    tau = network["capacitance"] / (1 / network["resistance_hf"] + 1 / FAR_LOAD)
    fall_part = (time > STEP_FALL - LEVEL_WINDOW) & (time < STEP_RISE - LEVEL_WINDOW)
    rise_part = time > STEP_RISE - LEVEL_WINDOW
    fall, _ = fit_edge(time[fall_part], -diff[fall_part], -one, -zero, tau)
    rise, _ = fit_edge(time[rise_part], diff[rise_part], zero, again, tau)

    ripples, variations = {}, {}
    for tap in PRBS_TAPS:
        ripples[tap], variations[tap] = prbs_run(header, netlist, folder, trim, tap)

    parameters = model.Parameters(corner=corner, cell_current=current, edge=(fall + rise) / 2,
                                  output_resistance=network["resistance"],
                                  output_resistance_hf=network["resistance_hf"],
                                  output_time_constant=network["time_constant"],
                                  output_capacitance=network["capacitance"],
                                  ripple=max(ripples.values()), supply_sensitivity=network["sensitivity"])
    figures.update({
        "cell_current_ua": current * 1e6,
        "edge_rise_ps": rise * 1e12,
        "edge_fall_ps": fall * 1e12,
        "rout_ohm": network["resistance"],
        "rout_hf_ohm": network["resistance_hf"],
        "rout_pole_mhz": 1e-6 / (2 * np.pi * network["time_constant"]),
        "cout_ff": network["capacitance"] * 1e15,
        "cout_fit_error_pct": network["fit_error_pct"],
        "supply_sensitivity_pct_per_mv": network["sensitivity"] * 0.1,
        "ripple_mvpp": parameters.ripple * 1e3,
        "bridge_var_tap0_pct": variations[0],
        "bridge_var_tap11_pct": variations[11],
        "bridge_var_pct": worst_variation(variations[0], variations[11]),
        "predicted_trim_code": trim,
    })
    return replica, parameters, figures, network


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

    # BLOCKS AND MODEL
    replica, parameters, figures, network = blocks(header, netlist, folder, corner, vdd)
    parameters.save(Path(folder) / "model.json")
    bits = lane_bits()
    bench = "lane" if options.lane else "train"
    command = (f"signoff sim signoff/tx.toml {bench} --corner {corner} "
               f"(python -m donbridge.train{' --lane' if options.lane else ''})")
    values = plant(corner, command, replica, parameters, bits)
    plant_path = Path(folder) / "plant.json"
    plant_path.write_text(json.dumps(values, indent=1) + "\n")

    # TRAINING ON THE MODEL
    from donbridge import rtl
    try:
        trained = rtl.train(plant_path, Path(folder) / "rtl")
    except (rtl.RtlError, ValueError) as error:
        raise TrainError(f"the RTL training failed: {error}") from None
    for key in ("trim_code", "tap_code", "cal_timeout", "seq_timeout"):
        if key not in trained:
            raise TrainError(f"the RTL training returned no {key}")
    if trained["cal_timeout"] or trained["seq_timeout"]:
        raise TrainError(f"the RTL training timed out (cal_timeout {trained['cal_timeout']}, "
                         f"seq_timeout {trained['seq_timeout']})")
    trim, tap = int(trained["trim_code"]), int(trained["tap_code"])
    if trim != figures["predicted_trim_code"]:
        network = static_run(header, netlist, folder, vdd, trim)
        parameters = replace(parameters, output_resistance=network["resistance"],
                             output_resistance_hf=network["resistance_hf"],
                             output_time_constant=network["time_constant"],
                             output_capacitance=network["capacitance"])
    eye = model.model_eye(parameters, bits, tap)
    estimate = model.eye_at_ber(parameters, bits, tap)

    figures.update({
        "trim_code": trim,
        "tap_code": tap,
        "model_eye_mv": eye["height"] * 1e3,
        "model_eye_width_ui": eye["width_ui"],
        "eye_1e12_mv": estimate["height"] * 1e3,
        "zdiff_ohm": network["zdiff"],
        "rl_4g_db": network["rl_4g"],
        "rl_8g_db": network["rl_8g"],
        "klu_retries": len(solver_retries),
        "cpu_s": spice.usage["cpu_s"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, TrainError, model.ModelError, measure.MeasureError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
