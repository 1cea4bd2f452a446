import re
import sys

import numpy as np

from donbridge import segments, spice
from donbridge.loopgain import double_injection, margins
from donbridge.measure import MeasureError, _series, settling_time
from donbridge.spice import ROOT, SimulationError
from donbridge.stimulus import (BIAS_CODE, DRIVER_LEVELS as LEVELS, DRIVER_OPTIONS as OPTIONS, EDGE, TAP_CELLS, bits,
                                calibrated_trim, driver_lines, static_driver_lines, static_pins, supply_lines)

LANE_PARTS = [ROOT / "bench/channel.spice", ROOT / "bench/farend.spice"]
START_HZ = 1.0
STOP_HZ = 20e9
POINTS_PER_DECADE = 20

# COMMON-MODE LOADS
# The driver bench has ctap's 20 pF and the pads; in the lane the far end floats, so the
# common mode also sees both open lines.
LOADS = {
    "driver": ["rfar txp txn 100"],
    "lane": ["xchannel txp txn farp farn 0 channel", "xfarend farp farn 0 farend"],
}


def bench_body(trim, load):
    """The driver held in data state 1, with the CMFB loop broken at vbn by a probe.

    vprobe sits in series between the OTA output (vbn_ota) and the bridge gates (vbn), and
    iprobe injects into vbn_ota. The first run drives vprobe, the second iprobe; the DC
    operating point is untouched because both carry no DC.
    """
    lines = supply_lines()
    lines.append("* DATA STATE 1")
    lines += ["v_main main 0 {vdd}", "v_mainb mainb 0 0", "v_post post 0 0", "v_postb postb 0 {vdd}"]
    lines += driver_lines(trim, instance="driver_core", vbn_pins="vbn_ota vbn ")
    lines.append("* LOOP BREAK")
    lines.append("vprobe vbn vbn_ota dc 0 ac 1")
    lines.append("iprobe 0 vbn_ota dc 0 ac 0")
    lines.append(f"* LOAD: {load}")
    lines += LOADS[load]
    lines.append(OPTIONS)
    lines.append(".control")
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    lines.append(sweep)
    lines.append(f"write voltage_{load}.raw v(vbn) v(vbn_ota)")
    lines.append("alter @vprobe[acmag] = 0")
    lines.append("alter @iprobe[acmag] = 1")
    lines.append(sweep)
    lines.append(f"write current_{load}.raw i(vprobe)")
    lines.append(".endc")
    return "\n".join(lines)


def loop_gain(voltage, current):
    """Loop gain at the vbn break from the two injection runs."""
    frequency = voltage["frequency"]
    if current["frequency"].shape != frequency.shape or not np.allclose(current["frequency"], frequency):
        raise SimulationError("the two injection sweeps have different frequencies")
    voltage_ratio = -voltage["v(vbn_ota)"] / voltage["v(vbn)"]
    probe = -current["i(vprobe)"]
    current_ratio = (1 - probe) / probe
    return frequency, double_injection(voltage_ratio, current_ratio)


def run_load(header, netlist, folder, trim, load, levels=LEVELS):
    includes = levels + (LANE_PARTS if load == "lane" else [])
    for path in includes:
        if not path.is_file():
            raise SimulationError(f"{path.relative_to(ROOT)} is missing")
    text = spice.deck(f"cmfb loop gain, {load} load", bench_body(trim, load), header, netlist, includes)

    # Raw files left by an earlier run in this folder must not pass for this run's.
    raws = [folder / f"voltage_{load}.raw", folder / f"current_{load}.raw"]
    for path in raws:
        path.unlink(missing_ok=True)
    spice.run(f"loop_{load}", text, folder)

    for path in raws:
        if not path.is_file():
            raise SimulationError(f"{path.name} was not written; see loop_{load}.log")
    voltage, current = (spice.read_raw(path) for path in raws)
    frequency, loop = loop_gain(voltage, current)
    np.savez_compressed(folder / f"loop_{load}.npz", frequency=frequency, loop=loop)
    return margins(frequency, loop)


# COMMON-MODE RECOVERY
# At cal_done the trim code steps from the reset code to the calibrated one, which moves the term
# under the loop, while cal_en, cal_swap and tc fall. vcmref comes from a divider, and
# vcmref_step_mv shows that it stays put.
# Data stays in state 1, which lets the run take long steps, and the 32 segments, all at tap
# code 0, run merged. Recovery ends when ctap stays within CM_TOLERANCE and the bridge current
# within CURRENT_SHARE of their final values.
RESET_TRIM = 32
STEP_AT = 0.2e-6
# The run ends 24 us in, so that a recovery beyond the sequencer's 16.4 us still ends before
# the final window and reads as a figure. Runs to 40 us were flat from 10 us on at every corner.
RECOVERY_STOP = 24e-6
RECOVERY_MAX_STEP = 5e-9
FINAL_WINDOW = 4e-6
CM_TOLERANCE = 2e-3
CURRENT_SHARE = 0.01

# With 5 ns steps the run stopped at tt and ff on "timestep too small" 49 ps after the code edge,
# blamed on the package, and a tighter truncation tolerance ran it through. With the changes of
# doc/notes/operating_point.md the first set ran it at tt, ss and ff, and the tighter one stays
# as a retry.
RECOVERY_OPTIONS = (OPTIONS, OPTIONS + " trtol=1")


def stopped(error, options):
    return "timestep too small" in str(error).lower()


def stepped_pin(name, before, after):
    """A register output that changes at STEP_AT, from a PWL source through a kit buffer."""
    start = STEP_AT * 1e12
    levels = ["{vdd}" if level else "0" for level in (before, after)]
    return [f"v_{name}_src {name}_src 0 pwl(0 {levels[0]} {start:.0f}p {levels[0]} "
            f"{start + EDGE * 1e12:.0f}p {levels[1]})",
            f"x_{name}_buf 0 bench {name}_src {name} BUFx4_ASAP7_75t_L"]


def recovery_body(trim):
    lines = supply_lines()
    lines.append("* DATA STATE 1")
    lines += ["v_main main 0 {vdd}", "v_mainb mainb 0 0", "v_post post 0 0", "v_postb postb 0 {vdd}"]
    lines += static_driver_lines({f"b{bit}": level for bit, level in enumerate(bits(BIAS_CODE, 4))},
                                 " ".join(["0"] * TAP_CELLS), "driver", calibration_nets=True)
    lines.append("* CAL_DONE: TRIM FROM THE RESET CODE, CALIBRATION OFF")
    for bit, (before, after) in enumerate(zip(bits(RESET_TRIM, 6), bits(trim, 6))):
        lines += stepped_pin(f"t{bit}", before, after)
    for bit, level in enumerate(bits(trim, 6)):
        lines += stepped_pin(f"tc{bit}", level, 0)
    lines += stepped_pin("cal_en", 1, 0) + stepped_pin("cal_swap", 1, 0)
    lines.append("v_cal_strobe cal_strobe 0 0")
    lines += ["rfar txp txn 100", OPTIONS, ".control",
              f"tran 10p {RECOVERY_STOP * 1e12:.0f}p 0 {RECOVERY_MAX_STEP * 1e12:.0f}p",
              "write recovery.raw v(xdrv.xcore.ctap) v(xdrv.xcore.vcmref) i(vmeas_vddb)", ".endc"]
    return "\n".join(lines)


def recovery(header, netlist, folder, trim):
    """Time from cal_done until ctap and the bridge current have settled, and the vcmref step."""
    includes, _ = segments.includes(folder, netlist, 0, LEVELS)
    _, data = spice.run_with_options("recovery", recovery_body(trim), RECOVERY_OPTIONS, header, netlist, folder,
                                     title=f"cmfb recovery, trim {RESET_TRIM} to {trim}", includes=includes,
                                     tstop=RECOVERY_STOP, raw="recovery.raw", retry=stopped)
    time, ctap, vcmref = data["time"], data["v(xdrv.xcore.ctap)"], data["v(xdrv.xcore.vcmref)"]
    current = data["i(vmeas_vddb)"]
    final_current = float(np.mean(current[time >= time[-1] - FINAL_WINDOW]))
    if final_current <= 0:
        raise SimulationError(f"the bridge draws {final_current:.4g} A at the end of the recovery run")
    settle = settling_time(time, [(ctap, CM_TOLERANCE), (current, CURRENT_SHARE * final_current)], STEP_AT,
                           FINAL_WINDOW)
    before = float(np.interp(STEP_AT, time, vcmref))
    return settle, before - float(vcmref[-1])


# POWER-UP
# The loop also starts from rest, with the supply up: .ic holds vbn at 0 for the operating point
# and lets it go at the start of the run. The driver sits at the calibrated trim with calibration
# off and the data still, and power_up_us uses the recovery's bands from time 0.
# Nothing switches, so the steps may be long: 50 ns steps gave the time of 5 ns steps within
# 0.01 us at ss, for a tenth of the CPU.
POWER_UP_STOP = 90e-6
POWER_UP_MAX_STEP = 50e-9
REST_LIMIT = 1e-3

# QUIET WELL AT POWER-UP
# Every cell's well starts at 0 V as well, which is what a supply that rises much faster than the
# well's 0.1 us leaves. well_settle_us is the time until every well stays within WELL_TOLERANCE of
# vddb, and well_forward_mv the largest forward bias over the run of a junction in the well: ps and
# top, and the switch drains on ctrp and ctrn.
WELL_TOLERANCE = 1e-3
VDDB = "vddb_pin"


def well_nets(cell):
    """The well of a segment's bridge cell and the nets of the junctions in it."""
    path = f"xdrv.xcore.xcell{cell}"
    return f"{path}.well", [f"{path}.ps", f"{path}.top", "xdrv.xcore.ctrp", "xdrv.xcore.ctrn"]


def power_up_vectors(cells):
    vectors = ["v(xdrv.xcore.ctap)", "v(xdrv.vbn)", "i(vmeas_vddb)", f"v({VDDB})"]
    for cell in cells:
        well, junctions = well_nets(cell)
        vectors += [f"v({net})" for net in [well] + junctions]
    return list(dict.fromkeys(vectors))


def data_state_one(trim):
    lines = supply_lines()
    lines.append("* DATA STATE 1")
    lines += ["v_main main 0 {vdd}", "v_mainb mainb 0 0", "v_post post 0 0", "v_postb postb 0 {vdd}"]
    return lines + static_driver_lines(static_pins(trim), " ".join(["0"] * TAP_CELLS), "driver")


def power_up_body(trim, cells):
    if not cells:
        raise SimulationError("the power-up run needs at least one bridge cell")
    lines = data_state_one(trim)
    lines += ["rfar txp txn 100", ".ic v(xdrv.vbn)=0",
              ".ic " + " ".join(f"v({well_nets(cell)[0]})=0" for cell in cells), OPTIONS, ".control",
              f"tran 10p {POWER_UP_STOP * 1e12:.0f}p 0 {POWER_UP_MAX_STEP * 1e12:.0f}p",
              "write power_up.raw " + " ".join(power_up_vectors(cells)), ".endc"]
    return "\n".join(lines)


def well_settling(time, supply, wells, tolerance=WELL_TOLERANCE):
    """Time from the start after which every well stays within tolerance of the supply."""
    time, supply = measure_series(time, supply)
    if not wells:
        raise SimulationError("no well to settle")
    worst = 0.0
    for well in wells:
        gap = np.abs(supply - measure_series(time, well)[1]) - tolerance
        if gap[-1] > 0:
            raise SimulationError(f"a well is still {(gap[-1] + tolerance) * 1e3:.3g} mV from vddb when the run ends")
        outside = np.flatnonzero(gap > 0)
        if len(outside):
            index = outside[-1]
            share = gap[index] / (gap[index] - gap[index + 1])
            worst = max(worst, time[index] + share * (time[index + 1] - time[index]) - time[0])
    return float(worst)


def forward_bias(time, junctions):
    """Largest excess of a junction net over its well; junctions holds (well, [net, ...]) pairs."""
    if not junctions or any(not nets for _, nets in junctions):
        raise SimulationError("no junction to read")
    worst = -np.inf
    for well, nets in junctions:
        well = measure_series(time, well)[1]
        for net in nets:
            worst = max(worst, float(np.max(measure_series(time, net)[1] - well)))
    return worst


def measure_series(time, values):
    try:
        return _series(time, values)
    except MeasureError as error:
        raise SimulationError(f"a well run's vector: {error}") from None


def well_forward_bias(time, data, cells):
    """forward_bias over the wells of the named cells, read from a run's vectors."""
    pairs = []
    for cell in cells:
        well, nets = well_nets(cell)
        pairs.append((data[f"v({well})"], [data[f"v({net})"] for net in nets]))
    return forward_bias(time, pairs)


def power_up(header, netlist, folder, trim):
    """Time from vbn = 0 until ctap and the bridge current stay in their bands, its CPU seconds, the time
    until every well stays within WELL_TOLERANCE of vddb, and the largest forward bias in a well."""
    includes, groups = segments.includes(folder, netlist, 0, LEVELS)
    cells = [members[0] for members in groups]
    before = spice.usage["cpu_s"]
    _, data = spice.run_with_options("power_up", power_up_body(trim, cells), RECOVERY_OPTIONS, header, netlist, folder,
                                     title=f"cmfb power-up from vbn = 0, trim {trim}", includes=includes,
                                     tstop=POWER_UP_STOP, raw="power_up.raw", retry=stopped)
    time, ctap, vbn = data["time"], data["v(xdrv.xcore.ctap)"], data["v(xdrv.vbn)"]
    if abs(vbn[0]) > REST_LIMIT:
        raise SimulationError(f"vbn starts at {vbn[0] * 1e3:.3g} mV, not at rest")
    current = data["i(vmeas_vddb)"]
    final_current = float(np.mean(current[time >= time[-1] - FINAL_WINDOW]))
    if final_current <= 0:
        raise SimulationError(f"the bridge draws {final_current:.4g} A at the end of the power-up run")
    settle = settling_time(time, [(ctap, CM_TOLERANCE), (current, CURRENT_SHARE * final_current)], 0.0,
                           FINAL_WINDOW)

    missing = [name for name in power_up_vectors(cells) if name not in data]
    if missing:
        raise SimulationError(f"the power-up run gave no {', '.join(missing)}")
    wells = [data[f"v({well_nets(cell)[0]})"] for cell in cells]
    well_settle = well_settling(time, data[f"v({VDDB})"], wells)
    forward = well_forward_bias(time, data, cells)
    return settle, spice.usage["cpu_s"] - before, well_settle, forward


# SUPPLY RAMP
# From rest, with every node at 0 V, the supply and every pin tied to it rise together from 0 to
# vdd in SUPPLY_RAMP, the fastest ramp that the datasheet allows. The wells lag vddb by the slope
# times their 0.1 us while the sources, whose gates start at 0 V, hold ps and top at vddb, so
# ramp_forward_mv is the largest forward bias of a junction in a well on the way up.
# iref comes from a reference on the rising bench rail, whose current scales with the rail and
# falls off within a thermal voltage of it. An ideal 25 uA into the unpowered bias DAC drove iref
# to 3.1 V and vbp 0.7 V above vddb at 1.6 us, which no reference on a rising supply can do.
SUPPLY_RAMP = 10e-6
RAMP_STOP = SUPPLY_RAMP + 2e-6
RAMP_MAX_STEP = 20e-9
TIED_TO_SUPPLY = re.compile(r"^(v\S+ \S+ \S+) \{vdd\}$")


def ramped(lines, ramp=SUPPLY_RAMP):
    """Deck lines with every source at {vdd} rising from 0 over ramp, and iref following the bench rail.

    At least the supply source must be there."""
    out, count = [], 0
    for line in lines:
        found = TIED_TO_SUPPLY.match(line)
        if found:
            line = f"{found.group(1)} pwl(0 0 {ramp * 1e6:g}u {{vdd}})"
            count += 1
        elif line.split()[:3] == ["iref", "bench", "iref"] and len(line.split()) == 4:
            line = (f"biref bench iref i = {line.split()[3]} * v(bench) / {{vdd}} "
                    f"* (1 - exp(-max(v(bench) - v(iref), 0) / 0.026))")
            count += 1
        out.append(line)
    if not any(line.startswith("vquiet ") and "pwl(" in line for line in out):
        raise SimulationError("the ramp found no supply source at {vdd}")
    return out, count


def ramp_body(trim, cells):
    if not cells:
        raise SimulationError("the ramp run needs at least one bridge cell")
    lines, _ = ramped(data_state_one(trim))
    lines += ["rfar txp txn 100", OPTIONS, ".control",
              f"tran 10p {RAMP_STOP * 1e12:.0f}p 0 {RAMP_MAX_STEP * 1e12:.0f}p uic",
              "write ramp.raw " + " ".join(power_up_vectors(cells)), ".endc"]
    return "\n".join(lines)


def supply_ramp(header, netlist, folder, trim):
    """Largest forward bias of a junction in a well, and the largest lag of a well behind vddb, over a ramp from rest."""
    includes, groups = segments.includes(folder, netlist, 0, LEVELS)
    cells = [members[0] for members in groups]
    text = spice.deck(f"supply ramp from rest in {SUPPLY_RAMP * 1e6:g} us, trim {trim}", ramp_body(trim, cells), header,
                      netlist, includes)
    _, data = spice.run("ramp", text, folder, tstop=RAMP_STOP, raw="ramp.raw")
    missing = [name for name in power_up_vectors(cells) if name not in data]
    if missing:
        raise SimulationError(f"the ramp run gave no {', '.join(missing)}")
    time, supply = measure_series(data["time"], data[f"v({VDDB})"])
    if supply[0] > REST_LIMIT or abs(supply[-1] - np.max(supply)) > REST_LIMIT:
        raise SimulationError(f"vddb runs from {supply[0] * 1e3:.3g} to {supply[-1] * 1e3:.4g} mV, not from rest to "
                              f"its top")
    forward = well_forward_bias(time, data, cells)
    lag = max(float(np.max(supply - measure_series(time, data[f"v({well_nets(cell)[0]})"])[1])) for cell in cells)
    return forward, lag


def main():
    header, netlist, folder = spice.signoff_env()
    vdd = spice.corner_param("vdd")
    trim, _, _ = calibrated_trim(header, netlist, folder, vdd)

    # Without mismatch the 32 segments at tap code 0 merge into one.
    levels, _ = segments.includes(folder, netlist, 0, LEVELS)
    figures = {}
    for load in LOADS:
        crossover, phase_margin, gain_margin = run_load(header, netlist, folder, trim, load, levels)
        figures[f"crossover_mhz_{load}"] = crossover / 1e6
        figures[f"pm_deg_{load}"] = phase_margin
        figures[f"gm_db_{load}"] = gain_margin
    settle, vcmref_step = recovery(header, netlist, folder, trim)
    figures["recovery_us"] = settle * 1e6
    figures["vcmref_step_mv"] = vcmref_step * 1e3
    settle, cpu, well_settle, forward = power_up(header, netlist, folder, trim)
    figures["power_up_us"] = settle * 1e6
    figures["well_settle_us"] = well_settle * 1e6
    figures["well_forward_mv"] = forward * 1e3
    figures["power_up_cpu_s"] = cpu
    before = spice.usage["cpu_s"]
    forward, lag = supply_ramp(header, netlist, folder, trim)
    figures["ramp_forward_mv"] = forward * 1e3
    figures["ramp_well_lag_mv"] = lag * 1e3
    figures["ramp_cpu_s"] = spice.usage["cpu_s"] - before
    figures["solver_retries"] = len(spice.retries)
    figures["trim_code"] = trim
    figures["cmfb_cpu_s"] = spice.usage["cpu_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        sys.exit(1)
