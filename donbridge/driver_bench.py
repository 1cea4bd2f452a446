import sys

import numpy as np

from donbridge import spice
from donbridge.spice import SimulationError

UI = 62.5e-12
EDGE = 10e-12
IREF = 25e-6
BIAS_CODE = 8
CELLS = 32
VCM_TARGET = 0.350
REPLICA_OHMS = 10e3
CAL_SWING = 0.1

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

# Gear with an absolute current tolerance of 10 pA: at the default 1 pA the big switches
# and the nanoampere OTA branches take four to five times as many Newton iterations.
# The 1 Tohm shunt on every node lets the operating point converge with the lines of the
# lane load attached, where gmin and source stepping both fail at tt. KLU would halve the run
# time, but with it the operating point fails at ff and at tt with 0.665 V.
OPTIONS = ".option method=gear abstol=1e-11 rshunt=1e12"

LEVELS = [spice.ROOT / "spice/driver.spice", spice.ROOT / "bench/package.spice"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def trim_sweep_body(vdd, cm=VCM_TARGET, swing=CAL_SWING):
    """DC sweep of every trim code over the vcmref replica and one term cell, both at the common mode."""
    lines = ["* REPLICA AND TERM AT THE COMMON MODE"]
    lines += [f"v_t{bit} t{bit} 0 0" for bit in range(6)]
    lines += ["vsupply vdd 0 {vdd}", f"vrep rep 0 {cm:.4f}", "xreplica t0 t1 t2 t3 t4 t5 rep vdd 0 zq_replica"]
    lines += [f"vhigh txp 0 {cm + swing:.4f}", f"vlow txn 0 {cm - swing:.4f}", f"vctap ctap 0 {cm:.4f}"]
    lines += ["xterm t0 t1 t2 t3 t4 t5 txp txn ctap vdd 0 term"]
    lines += [".control"]
    for code in range(64):
        for bit, level in enumerate(bits(code, 6)):
            lines.append(f"alter v_t{bit} dc = {vdd * level:.4f}")
        lines.append("op")
        lines.append(f"echo trim {code} $&i(vrep) $&i(vhigh) $&i(vlow)")
    lines += [".endc"]
    return "\n".join(lines)


def calibrated_trim(header, netlist, folder, vdd):
    """Trim code that calibration would reach, with the replica and term-half resistance there.

    Calibration trims the replicas to the reference resistor, so the code is the one whose
    vcmref replica comes nearest 10 kohm with the common mode across it.
    """
    text = spice.deck("replica trim sweep", trim_sweep_body(vdd), header, netlist)
    output, _ = spice.run("trim", text, folder)
    replica, halves = {}, {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "trim":
            code, rep, high, low = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
            if rep == 0 or high == 0 or low == 0:
                raise SimulationError(f"trim sweep: no current at code {code}")
            replica[code] = VCM_TARGET / abs(rep)
            halves[code] = (CAL_SWING / abs(high) + CAL_SWING / abs(low)) / 2
    code = choose_trim(replica, REPLICA_OHMS)
    return code, replica[code], halves[code]


def choose_trim(ohms_by_code, target):
    """Nearest code to target; the sweep must bracket it and fall with the code."""
    if sorted(ohms_by_code) != list(range(64)):
        raise SimulationError(f"trim sweep returned {len(ohms_by_code)} of 64 codes")
    ohms = np.array([ohms_by_code[code] for code in range(64)])
    if not (ohms[0] > target > ohms[-1]):
        raise SimulationError(f"trim range {ohms[-1]:.4g} to {ohms[0]:.4g} ohm does not bracket {target:.4g} ohm")
    if np.any(np.diff(ohms) >= 0):
        raise SimulationError("replica resistance is not monotonic in the trim code")
    return int(np.argmin(np.abs(ohms - target)))


def static_pins(trim, bias=BIAS_CODE):
    levels = {f"t{bit}": level for bit, level in enumerate(bits(trim, 6))}
    levels.update({f"b{bit}": level for bit, level in enumerate(bits(bias, 4))})
    return levels


def supply_lines():
    return [
        "* SUPPLIES",
        "vquiet quiet 0 {vdd}",
        "xpackage quiet die 0 package",
        "xdecap die 0 decap",
        "vmeas_vdd die vdd_pin 0",
        "vmeas_vddb die vddb_pin 0",
        "vbench bench 0 {vdd}",
    ]


def driver_lines(trim, instance="driver", vbn_pins=""):
    """Static codes on bench rails, iref, rext and the driver; tap pins low, calibration off."""
    lines = ["* STATIC CODES"]
    for name, level in static_pins(trim).items():
        lines.append(f"v_{name} {name} 0 {'{vdd}' if level else 0}")
    lines.append(f"iref bench iref {IREF:g}")
    lines.append("rext rext 0 1k")
    taps = " ".join(["0"] * 11)
    trims = " ".join(f"t{bit}" for bit in range(6))
    biases = " ".join(f"b{bit}" for bit in range(4))
    lines.append("* DRIVER AND PADS")
    lines.append(f"xdrv main mainb post postb {taps} {trims} {biases} 0 0 iref rext txp txn {vbn_pins}"
                 f"vdd_pin vddb_pin 0 {instance}")
    lines += ["xpadp txp 0 pad", "xpadn txn 0 pad"]
    return lines


def probes():
    """Vectors for the margins: the drain-side device of both source stacks in every cell."""
    names = []
    for cell in range(CELLS):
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


def bench_body(trim, vdd):
    lines = supply_lines()
    lines += driver_lines(trim)
    lines.append("rfar txp txn 100")
    lines.append("* DATA")
    lines += data_lines(vdd)
    lines.append(OPTIONS)
    lines.append(".control")
    vectors = ["v(txp)", "v(txn)", "v(die)", "v(xdrv.xcore.vcmref)", "i(vmeas_vdd)", "i(vmeas_vddb)"] + probes()
    lines.append("save " + " ".join(vectors))
    lines.append(f"tran 1p {TSTOP:.4g} 0 {MAX_STEP:.4g}")
    lines.append("write driver.raw " + " ".join(vectors))
    lines.append(".endc")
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


def saturation_margins(time, data, ends):
    """Worst |Vds| - |Vdsat| of the drain-side device of every PMOS and NMOS source stack."""
    top, bottom = np.inf, np.inf
    for cell in range(CELLS):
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


def main():
    header, netlist, folder = spice.signoff_env()
    vdd = spice.corner_param("vdd")
    for path in LEVELS:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")

    trim, replica, half = calibrated_trim(header, netlist, folder, vdd)

    text = spice.deck("driver bench", bench_body(trim, vdd), header, netlist, LEVELS)
    _, data = spice.run("driver", text, folder, tstop=TSTOP, raw="driver.raw")
    time = data["time"]

    states = settled_states(time, data)
    swing, vcm = swing_and_common_mode(states)
    ends = [states["one"]["end"], states["zero"]["end"]]
    top_margin, bottom_margin = saturation_margins(time, data, ends)

    die = [window_mean(time, data["v(die)"], end, "die supply")[0] for end in ends]
    pads = [[window_mean(time, data[name], end, name)[0] for name in ("v(txp)", "v(txn)")] for end in ends]
    high = [max(pair) for pair in pads]
    low = [min(pair) for pair in pads]
    bridge = [window_mean(time, data["i(vmeas_vddb)"], end, "bridge current")[0] for end in ends]
    bias = [window_mean(time, data["i(vmeas_vdd)"], end, "vdd current")[0] for end in ends]
    vcmref = window_mean(time, data["v(xdrv.xcore.vcmref)"], ends[0], "vcmref")[0]

    figures = {
        "swing_mvppd": swing * 1e3,
        "vcm_mv": vcm * 1e3,
        "top_sat_margin_mv": top_margin * 1e3,
        "bottom_sat_margin_mv": bottom_margin * 1e3,
        "bridge_current_ma": np.mean(bridge) * 1e3,
        "bridge_current_step_pct": abs(bridge[0] - bridge[1]) / np.mean(bridge) * 100,
        "vdd_current_ua": np.mean(bias) * 1e6,
        "top_stack_mv": min(d - h for d, h in zip(die, high)) * 1e3,
        "bottom_stack_mv": min(low) * 1e3,
        "vcmref_mv": vcmref * 1e3,
        "trim_code": trim,
        "replica_kohm": replica / 1e3,
        "term_half_ohm": half,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"driver: {error}", file=sys.stderr)
        sys.exit(1)
