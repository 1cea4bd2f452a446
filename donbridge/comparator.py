import itertools
import math
from pathlib import Path

import numpy as np

from donbridge import spice, timing
from donbridge.measure import MeasureError
from donbridge.spice import SimulationError

# BENCH PARTS
# rep is the calibration replica's 1 kohm fed by a current source, with the replica's switch
# drains and the icala leg on it; rext is the bench's 1 kohm with the pin's pad and ESD.
ICAL = 350e-6
REXT = 1000.0
TRIM_STEP = 0.0125
REP_CAP = 15e-15
PIN_CAP = 200e-15

# STROBES
# One clk500 cycle high, as the sequencer sends it. Inputs and cal_swap change LEAD before
# each strobe, less than the sequencer's own settle time of nine cycles.
STROBE_HIGH = 2e-9
PERIOD = 16e-9
LEAD = 12e-9
FIRST = 2e-9
EDGE = 10e-12
READ = 3.5e-9

# cal_en starts low, so the operating point finds the hold latch in reset as the sequencer
# leaves it, and rises a nanosecond before the first strobe. It comes through 1 kohm and not a
# kit buffer: with a fourth kit buffer on the deck the operating point failed in 14 of 22
# scratch runs at ff (rep - rext from -20 to +20 mV, both swap states), and in 1 with the resistor.
ENABLE = 1e-9
ENABLE_OHMS = 1e3

# Each check decides the other way from the decision that zq_comp holds, so cmp_out moves at
# every strobe and every strobe gives a delay. The start state (0) precedes the first.
CHECKS = ((0, 1), (0, -1), (1, -1), (1, 1))

OFFSET_RANGE = 20e-3
OFFSET_STEPS = 11
RESOLUTION = 2 * OFFSET_RANGE / 2 ** OFFSET_STEPS

# A decision takes about 20 ps after the strobe's edge. With ngspice's default truncation
# tolerance the steps across it were long enough to turn a 2 mV input into a wrong decision
# (a trip point 0.48 mV off on a bare latch); trtol=1 brings that to about 10 uV.
# The latch's nodes hold well under 1 fC, and ngspice's default charge tolerance (chgtol) is
# 10 fC, so the step control did not act on them while the latch regenerated. Near the trip
# point a run could then take a step that Newton could not follow, and stop on "timestep too
# small" (about one bisection run in 22 at a corner). chgtol=1e-16 puts those nodes under step
# control. The other settings stay as retries, and each counts.
# Each setting is followed by a twin with plain Newton skipped (noopiter) and a 10 Gohm shunt
# on every node, which a run tries only when its operating point failed. The shunt moves rep by
# less than 0.1 uV.
TRANSIENT_OPTIONS = (
    ".option method=gear reltol=1e-4 abstol=1e-10 trtol=1 chgtol=1e-16",
    ".option method=gear reltol=1e-4 abstol=1e-10 trtol=1",
    ".option method=trap reltol=1e-4 abstol=1e-10 trtol=1",
)
OPTIONS = tuple(variant for option in TRANSIENT_OPTIONS
                for variant in (option, option.replace(".option", ".option noopiter rshunt=1e10", 1)))
MAX_STEP = "20p"

# START UNDER MISMATCH
# The hold latch is bistable once cal_en is high, so the start state is checked again from
# power-up, with every latch device offset by START_SIGMAS sigma, once towards q high and once
# towards q low. sigma is VT_SIGMA over the square root of the device's fins. A positive
# delvtrand makes a device stronger, so +1 below marks a device that pulls q up or qb down.
# These runs ramp both supplies from 0 with every node at 0 (uic), not from an operating point:
# with a bistable latch the operating point was whichever state the solver met first, and with
# offsets it often failed to converge at all.
VT_SIGMA = 0.025
START_SIGMAS = 4
RAMP = 0.5e-9
TOWARDS_HIGH = {"mqp1": 1, "mqp2": 1, "mqbn1": 1, "mqbn2": 1,
                "mqn1": -1, "mqn2": -1, "mstart": -1, "mqbp1": -1, "mqbp2": -1, "mreset": -1}


class ComparatorError(MeasureError):
    pass


def half_step(rspread):
    """Half a trim step at the 1 kohm crossing, in volts at ical: the step shrinks as the resistors grow."""
    rspread = float(rspread)
    if not math.isfinite(rspread) or rspread <= 0:
        raise ComparatorError(f"rspread must be a positive number, got {rspread!r}")
    return 0.5 * TRIM_STEP * ICAL * REXT / rspread


# DECK

def pwl(points, scale="{vdd}"):
    """PWL text of (time, level) pairs; levels are 0 or 1 times scale, or volts/amps when scale is None."""
    fields = []
    for time, level in points:
        value = f"{level:.9g}" if scale is None else (scale if level else "0")
        fields.append(f"{time * 1e12:.3f}p {value}")
    return "pwl(" + " ".join(fields) + ")"


def schedule(checks, first=FIRST, period=PERIOD):
    """Strobe times for a list of (swap, rep minus rext in volts)."""
    if not checks:
        raise ComparatorError("the schedule holds no strobe")
    for swap, delta in checks:
        if swap not in (0, 1) or not math.isfinite(delta):
            raise ComparatorError(f"unreadable check ({swap!r}, {delta!r})")
    return [first + index * period for index in range(len(checks))]


def enable_lines():
    return [f"v_enable enable_src 0 {pwl([(0.0, 0), (ENABLE, 0), (ENABLE + EDGE, 1)])}",
            f"r_enable enable_src cal_en {ENABLE_OHMS:g}"]


def deck_body(checks, name, alters=(), power_up=False):
    """zq_comp between the two 1 kohm nodes, strobed once for each (swap, volts) check.

    alters are control lines that run before the transient. With power_up the supplies ramp
    from 0 over RAMP and the run starts with every node at 0."""
    times = schedule(checks)
    rep, swap, strobe = [(0.0, ICAL + checks[0][1] / REXT)], [(0.0, checks[0][0])], [(0.0, 0)]
    for index, (time, (state, delta)) in enumerate(zip(times, checks)):
        if index:
            change = time - LEAD
            rep += [(change, rep[-1][1]), (change + EDGE, ICAL + delta / REXT)]
            swap += [(change, swap[-1][1]), (change + EDGE, state)]
        strobe += [(time, 0), (time + EDGE, 1), (time + STROBE_HIGH, 1), (time + STROBE_HIGH + EDGE, 0)]
    stop = times[-1] + READ + 0.5e-9
    supply = f"pwl(0 0 {RAMP * 1e12:.3f}p {{vdd}})" if power_up else "{vdd}"
    lines = [
        "* SUPPLIES",
        f"vsupply vdd 0 {supply}",
        f"vbench bench 0 {supply}",
        "* REP AND REXT",
        f"irep 0 rep {pwl(rep, None)}",
        f"rrep rep 0 {REXT:g}",
        f"crep rep 0 {REP_CAP:g}",
        f"irext 0 rext {ICAL:g}",
        f"rrext rext 0 {REXT:g}",
        f"crext rext 0 {PIN_CAP:g}",
        "* SWAP AND STROBE THROUGH KIT BUFFERS, ENABLE THROUGH 1 KOHM",
        f"v_swap swap_src 0 {pwl(swap)}",
        "x_swap_buf 0 bench swap_src cal_swap BUFx4_ASAP7_75t_L",
        f"v_strobe strobe_src 0 {pwl(strobe)}",
        "x_strobe_buf 0 bench strobe_src cal_strobe BUFx4_ASAP7_75t_L",
        *enable_lines(),
        "* COMPARATOR AND ITS LOAD",
        "xcomp rep rext cal_en cal_swap cal_strobe cmp_out vdd 0 zq_comp",
        "x_load 0 bench cmp_out cmp_load BUFx4_ASAP7_75t_L",
        OPTIONS[0],
        ".control",
        *alters,
        f"tran 10p {stop * 1e12:.0f}p 0 {MAX_STEP}{' uic' if power_up else ''}",
        f"write {name}.raw v(cal_strobe) v(cmp_out) v(rep) v(rext)",
        ".endc",
    ]
    return "\n".join(lines), stop


# MEASUREMENTS

def strobe_results(time, strobe, out, vdd, times):
    """Decision (1 when cmp_out is high) READ after each strobe time, and its delay.

    The delay runs from the strobe's rising mid-rail crossing to cmp_out's last mid-rail
    crossing before the read, and is None when cmp_out did not move."""
    vdd = float(vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        raise ComparatorError(f"vdd must be positive, got {vdd!r}")
    half = vdd / 2
    results = []
    for start in times:
        try:
            edges = timing.crossings(time, strobe, half, "rise", start - 0.5e-9, start + 0.5e-9)
        except MeasureError:
            edges = []
        if len(edges) != 1:
            raise ComparatorError(f"{len(edges)} strobe edges near {start * 1e9:.1f} ns, not one")
        edge, read = edges[0], start + READ
        if read > time[-1]:
            raise ComparatorError(f"the run ends before the read at {read * 1e9:.1f} ns")
        before = np.interp(edge, time, out) > half
        after = np.interp(read, time, out) > half
        delay = None
        if after != before:
            moves = timing.crossings(time, out, half, "both", edge, read)
            delay = float(moves[-1] - edge)
        results.append((int(after), delay))
    return results


def latch_offsets(netlist_text, direction, sigmas=START_SIGMAS, sigma=VT_SIGMA):
    """delvtrand of each hold-latch device, sigmas sigma towards q high (direction 1) or low (-1).

    The fins come from the zq_comp subcircuit of the converted netlist."""
    if direction not in (1, -1):
        raise ComparatorError(f"direction must be 1 or -1, got {direction!r}")
    fins, inside = {}, False
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "zq_comp"]:
            inside = True
        elif inside and fields[:1] and fields[0].lower().startswith(".ends"):
            break
        elif inside and fields and fields[0].lower().startswith("nm"):
            found = [field.split("=", 1)[1] for field in fields if field.lower().startswith("nfin=")]
            if len(found) == 1:
                fins[fields[0].lower()[1:]] = found[0]
    offsets = {}
    for device, sign in TOWARDS_HIGH.items():
        if device not in fins:
            raise ComparatorError(f"zq_comp in the netlist has no device {device} with one nfin")
        try:
            count = float(fins[device])
        except ValueError:
            raise ComparatorError(f"{device} has nfin={fins[device]}, not a number") from None
        if not math.isfinite(count) or count < 1:
            raise ComparatorError(f"{device} has nfin={fins[device]}")
        offsets[device] = direction * sign * sigmas * sigma / math.sqrt(count)
    return offsets


def start_state(time, out, vdd, first, begin=0.0):
    """cmp_out before the first strobe (1 when high anywhere from begin), to be 0."""
    time, out = timing._waveform(time, out)
    early = (time >= begin) & (time < first)
    if not np.any(early):
        raise ComparatorError("the run holds no point between its start and the first strobe")
    return int(np.any(out[early] > vdd / 2))


def wrong_decisions(checks, results):
    """Decisions that differ from the sign of rep minus rext."""
    if len(checks) != len(results):
        raise ComparatorError(f"{len(results)} results for {len(checks)} checks")
    return sum(int(decision != (delta > 0)) for (_, delta), (decision, _) in zip(checks, results))


def worst_delay(results):
    delays = [delay for _, delay in results if delay is not None]
    if not delays:
        raise ComparatorError("no strobe moved cmp_out, so no decision delay")
    return timing.worst(delays, highest=True)


def bisect(decide, low, high, steps):
    """Input at which decide(volts) turns from False to True, by a fixed count of halvings.

    Both ends are tried first, and a trip point outside them fails."""
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ComparatorError(f"bisection range {low!r} to {high!r} is empty")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ComparatorError(f"steps must be a whole number above 0, got {steps!r}")
    if decide(low) or not decide(high):
        raise ComparatorError(f"the trip point lies outside {low * 1e3:.1f} to {high * 1e3:.1f} mV")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def offsets(trip_low, trip_high):
    """Offset and residual from the trip points (rep minus rext) with cal_swap low and high.

    With swap low the comparator reads above when rep - rext + offset > 0, with swap high
    when rep - rext - offset > 0, so the trips sit at -offset and +offset. What both share
    is the residual, which the sequencer's mean does not cancel."""
    trip_low, trip_high = float(trip_low), float(trip_high)
    if not (math.isfinite(trip_low) and math.isfinite(trip_high)):
        raise ComparatorError("a trip point is not finite")
    return (trip_high - trip_low) / 2, (trip_low + trip_high) / 2


# RUNS

def stopped(error, options):
    """Whether a run that failed goes on to these options: only a run that stopped does, and a twin
    without plain Newton only after a failed operating point."""
    text = str(error).lower()
    return "timestep too small" in text and ("noopiter" not in options or "operating point" in text)


def run_checks(name, checks, header, netlist, folder, vdd, alters=(), power_up=False):
    body, stop = deck_body(checks, name, alters, power_up)
    _, data = spice.run_with_options(name, body, OPTIONS, header, netlist, folder,
                                     title=f"zq_comp, {len(checks)} strobes", tstop=stop, raw=f"{name}.raw",
                                     retry=stopped)
    for vector in ("v(cal_strobe)", "v(cmp_out)"):
        if vector not in data:
            raise SimulationError(f"{name}: {vector} is missing from the raw file")
    times = schedule(checks)
    time, strobe, out = data["time"], data["v(cal_strobe)"], data["v(cmp_out)"]
    # While the supplies ramp, cmp_out is no logic level yet and can follow them part of the way.
    begin = RAMP if power_up else 0.0
    return strobe_results(time, strobe, out, vdd, times), start_state(time, out, vdd, times[0], begin)


def halvings(search, resolution=RESOLUTION):
    """Bisection steps that bring a search of +-search volts down to the resolution or finer."""
    search = float(search)
    if not math.isfinite(search) or search <= 0:
        raise ComparatorError(f"the search must be a positive number of volts, got {search!r}")
    return max(1, math.ceil(math.log2(2 * search / resolution) - 1e-9))


def measure(header, netlist, folder, vdd, rspread, search=OFFSET_RANGE):
    """Decisions at half a trim step either side in both swap states, delay, offset and residual.

    The trip points are sought within +-search volts, to the same resolution at any search."""
    half = half_step(rspread)
    checks = [(swap, sign * half) for swap, sign in CHECKS]
    results, start = run_checks("zq_checks", checks, header, netlist, folder, vdd)
    starts = {}
    for direction, label in ((1, "high"), (-1, "low")):
        latch = latch_offsets(Path(netlist).read_text(), direction)
        alters = [f"alter @n.xcomp.n{device}[delvtrand] = {value:.6g}" for device, value in latch.items()]
        _, starts[label] = run_checks(f"zq_start_{label}", checks[:1], header, netlist, folder, vdd, alters,
                                      power_up=True)
    counter = itertools.count()

    def reads_above(swap):
        def decide(delta):
            found, _ = run_checks(f"zq_trip{swap}_{next(counter)}", [(swap, delta)], header, netlist, folder, vdd)
            return bool(found[0][0])
        return decide

    trips = [bisect(reads_above(swap), -search, search, halvings(search)) for swap in (0, 1)]
    offset, residual = offsets(*trips)
    return {
        "wrong_decisions": wrong_decisions(checks, results),
        "start_state": max(start, *starts.values()),
        "start_state_nominal": start,
        "start_state_towards_high": starts["high"],
        "start_state_towards_low": starts["low"],
        "decision_delay": worst_delay(results),
        "offset": offset,
        "residual": residual,
        "half_step": half,
        "trip_swap_low": trips[0],
        "trip_swap_high": trips[1],
    }
