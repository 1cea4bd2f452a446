import argparse
import math
import re
import sys

import numpy as np

from donbridge import segments, spice
from donbridge.measure import MeasureError
from donbridge.spice import ROOT, SimulationError
from donbridge.stimulus import (DRIVER_ATTEMPTS, DRIVER_LEVELS as LEVELS, DRIVER_OPTIONS as OPTIONS, EDGE,
                                calibrated_trim, static_driver_lines, static_pins, supply_lines)

CORE = ROOT / "spice/driver.spice"
CORE_CELL = "driver_core"

# STATES
# (main, post) at each tap code, post being the previous bit. Odd codes visit the states in
# reverse, so that every change of state moves one data line or one tap pin.
STATES = ((1, 0), (1, 1), (0, 1), (0, 0))
TRANSITION = ((1, 0), (0, 1))
DEEMPHASIZED = ((1, 1), (0, 0))

# SETTLED LEVELS
# The levels come from one transient after a single operating point, each state held for HOLD
# and read over the last WINDOW. An operating point of this driver needs gmin stepping (about
# 20 CPU s at tt) even from the previous state's solution, so one a state would cost about 16
# CPU minutes a corner. Where the step could grow to 20 ps while the predrivers switched, it
# collapsed at the package (timestep too small) about 70 ps after a change, so every change
# carries breakpoints at MARKS that restart the step small through the switching.
HOLD = 0.6e-9
WINDOW = 0.25e-9
MAX_STEP = 25e-12
MARKS = (20e-12, 40e-12, 60e-12, 80e-12, 100e-12, 130e-12, 160e-12, 200e-12)
SETTLED_SHARE = 1e-3
WINDOW_POINTS = 8


def subckt_pins(text, name):
    """Pins of a .subckt in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise SimulationError(f"no .subckt {name}")


def tap_count(text, name=CORE_CELL):
    """Number of tap pins of the cell; they must run tap0 to tapN-1 with none missing."""
    numbers = sorted(int(pin[3:]) for pin in subckt_pins(text, name) if re.fullmatch(r"tap\d+", pin))
    if not numbers or numbers != list(range(len(numbers))):
        raise SimulationError(f"{name} has tap pins {numbers}, not tap0 to tapN-1")
    return len(numbers)


def schedule(taps):
    """(code, main, post) of each state in the order the run holds them, codes 0 to taps."""
    order = []
    for code in range(taps + 1):
        order += [(code, main, post) for main, post in (STATES if code % 2 == 0 else STATES[::-1])]
    return order


def pwl_levels(levels, vdd):
    """PWL text for a line that holds levels[k] from k * HOLD, with an EDGE ramp and the MARKS at each change."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * HOLD
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
            points += [(start + mark, levels[index]) for mark in MARKS if mark > EDGE]
    return "pwl(" + " ".join(f"{time:.12g} {level * vdd:.6g}" for time, level in points) + ")"


def bench_body(trim, vdd, taps):
    """The driver into 100 ohm, its tap pins and data lines stepped through every code and state."""
    order = schedule(taps)
    levels = static_pins(trim)
    lines = supply_lines()
    lines += static_driver_lines(levels, " ".join(f"tap{cell}" for cell in range(taps)), "driver")
    lines.append("rfar txp txn 100")

    lines.append("* TAP CODES")
    for cell in range(taps):
        lines.append(f"v_tap{cell} tap{cell} 0 {pwl_levels([int(cell < code) for code, _, _ in order], vdd)}")

    lines.append("* DATA")
    streams = {"main": [main for _, main, _ in order], "post": [post for _, _, post in order]}
    streams["mainb"] = [1 - level for level in streams["main"]]
    streams["postb"] = [1 - level for level in streams["post"]]
    for name in ("main", "mainb", "post", "postb"):
        lines.append(f"v_{name}_src {name}_src 0 {pwl_levels(streams[name], vdd)}")
        lines.append(f"x_{name}_buf 0 bench {name}_src {name} BUFx4_ASAP7_75t_L")

    lines.append(OPTIONS)
    lines.append(".control")
    lines.append("save v(txp) v(txn)")
    lines.append(f"tran 1p {len(order) * HOLD:.6g} 0 {MAX_STEP:.4g}")
    lines.append("write deemph.raw v(txp) v(txn)")
    lines.append(".endc")
    return "\n".join(lines)


# MEASUREMENT

def settled_states(data, order, hold=HOLD, window=WINDOW):
    """Differential pad voltage of each state, the mean over the last window of its hold."""
    for name in ("time", "v(txp)", "v(txn)"):
        if name not in data:
            raise SimulationError(f"{name} is missing from the run")
    time = np.asarray(data["time"], dtype=float)
    difference = np.asarray(data["v(txp)"], dtype=float) - np.asarray(data["v(txn)"], dtype=float)
    if time.ndim != 1 or time.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise SimulationError("the pad voltages are not finite vectors on the run's time axis")
    if len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise SimulationError("the run's time does not rise")
    if time[-1] < len(order) * hold * (1 - 1e-6):
        raise SimulationError(f"the run stopped at {time[-1] * 1e9:.3f} ns of {len(order) * hold * 1e9:.3f} ns")
    if len(set(order)) != len(order):
        raise MeasureError("a state is held twice")
    states = {}
    for index, key in enumerate(order):
        end = (index + 1) * hold
        mask = (time > end - window) & (time <= end)
        if mask.sum() < WINDOW_POINTS:
            raise MeasureError(f"state {key}: too few points in its window")
        level, spread = float(np.mean(difference[mask])), float(np.ptp(difference[mask]))
        if spread > SETTLED_SHARE * abs(level):
            raise MeasureError(f"state {key}: the pads still move by {spread * 1e3:.3f} mV at {level * 1e3:.2f} mV")
        states[key] = level
    return states


def levels(states, code):
    """Transition and de-emphasized differential levels at a code.

    Each is half the difference of the two polarities' differential pad voltages, so an
    offset common to both polarities drops out."""
    try:
        transition = (states[(code,) + TRANSITION[0]] - states[(code,) + TRANSITION[1]]) / 2
        deemphasized = (states[(code,) + DEEMPHASIZED[0]] - states[(code,) + DEEMPHASIZED[1]]) / 2
    except KeyError as missing:
        raise MeasureError(f"state {missing} was not measured") from None
    return transition, deemphasized


def decibels(transition, deemphasized):
    for name, value in (("transition", transition), ("de-emphasized", deemphasized)):
        if not math.isfinite(value):
            raise MeasureError(f"the {name} level is {value}")
        if value <= 0:
            raise MeasureError(f"the {name} level is {value * 1e3:.2f} mV; main at 1 must drive txp above txn")
    return 20 * math.log10(transition / deemphasized)


def summary(ladder):
    """Range figures of the de-emphasis by code, code 0 first.

    min_db is the value at code 0, the bottom of the range, which must sit at 0 dB. A
    reversal shows in reversals and max_step_db, not here."""
    ladder = [float(value) for value in ladder]
    if len(ladder) < 2:
        raise MeasureError(f"a de-emphasis range needs at least two codes, got {len(ladder)}")
    if not all(math.isfinite(value) for value in ladder):
        raise MeasureError("a de-emphasis value is not finite")
    steps = [after - before for before, after in zip(ladder, ladder[1:])]
    return {
        "min_db": ladder[0],
        "max_db": max(ladder),
        "max_step_db": max(abs(step) for step in steps),
        "reversals": sum(1 for step in steps if step <= 0),
    }


def figures(states, taps):
    ladder = [decibels(*levels(states, code)) for code in range(taps + 1)]
    found = {f"db_code{code}": value for code, value in enumerate(ladder)}
    found.update(summary(ladder))
    found["swing_mvppd_code0"] = 2 * levels(states, 0)[0] * 1e3
    return found


def main(argv=None):
    argparse.ArgumentParser(prog="donbridge.deemph_bench").parse_args(argv)
    header, netlist, folder = spice.signoff_env()
    vdd = spice.corner_param("vdd")
    for path in LEVELS:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    taps = tap_count(CORE.read_text())

    trim, _, _ = calibrated_trim(header, netlist, folder, vdd)

    # Equal segments merge as in the lane. Each tap segment stays a group of its own because
    # its tap pin moves alone, and the segments tied to vss become one.
    merged, _ = segments.merged_driver(netlist.read_text(), {})
    driver = folder / "driver_deemph.spice"
    driver.write_text(merged)
    includes = [driver if path == CORE else path for path in LEVELS]

    order = schedule(taps)
    _, data = spice.run_with_options("deemph", bench_body(trim, vdd, taps), DRIVER_ATTEMPTS, header, netlist, folder,
                                     title="de-emphasis over the tap codes", includes=includes, marker=OPTIONS,
                                     tstop=len(order) * HOLD, raw="deemph.raw")

    found = figures(settled_states(data, order), taps)
    found["trim_code"] = trim
    found["solver_retries"] = len(spice.retries)
    found["deemph_cpu_s"] = spice.usage["cpu_s"]
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"deemph: {error}", file=sys.stderr)
        sys.exit(1)
