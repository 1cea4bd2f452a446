import hashlib
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from donbridge import comparator, driver_bench, spice, stimulus
from donbridge.measure import MeasureError
from donbridge.segments import joined
from donbridge.spice import ROOT, SimulationError

SEEDS = ROOT / "tests/cases/mismatch_seeds.toml"
SEED_COUNT = 20
MODELS = ("nmos_lvt", "pmos_lvt")
PASSIVES = "RCLK"
TOP = ("xdrv", "driver")


class MismatchError(SimulationError):
    pass


@dataclass(frozen=True)
class Device:
    path: str  # ngspice instance path, lower case
    model: str
    fins: int


# SEEDS

def read_seeds(path=SEEDS, count=SEED_COUNT):
    """(name, seed) pairs from the [seeds] table, in the file's order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{path}: {error}") from None
    seeds = table.get("seeds")
    if not isinstance(seeds, dict):
        raise MismatchError(f"{path} holds no [seeds] table")
    for name, value in seeds.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MismatchError(f"{path}: seed {name} is {value!r}, not a whole number of 0 or more")
    for name in seeds:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MismatchError(f"{path}: {name!r} cannot name a figure")
    if len(set(seeds.values())) != len(seeds):
        raise MismatchError(f"{path}: two names share one seed")
    if len(seeds) != count:
        raise MismatchError(f"{path} holds {len(seeds)} seeds, not {count}")
    return list(seeds.items())


# DEVICES

def subcircuits(text):
    """Pins and element lines of every .subckt in a netlist, by lower-case name."""
    found, name = {}, None
    for line in joined(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MismatchError(f"{fields[1]} starts inside {name}")
            name = fields[1].lower()
            if name in found:
                raise MismatchError(f"the netlist defines {name} twice")
            found[name] = []
        elif keyword == ".ends":
            if name is None:
                raise MismatchError(".ends without .subckt")
            name = None
        elif name is not None and not keyword.startswith("."):
            found[name].append(fields)
    if name is not None:
        raise MismatchError(f"{name} has no .ends")
    return found


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    return values


def whole(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MismatchError(f"{what} is {value!r}, not a number") from None
    if number != int(number) or number < 1:
        raise MismatchError(f"{what} is {value!r}, not a whole number of 1 or more")
    return int(number)


def device_list(text, top=TOP):
    """Every transistor below the top instance, depth first in netlist order.

    Each device line must give nfin and at most m=1, since one delvtrand stands for one device."""
    cells = subcircuits(text)
    devices = []

    def walk(cell, prefix, trail):
        if cell not in cells:
            raise MismatchError(f"{prefix} is a {cell}, which the netlist does not define")
        if cell in trail:
            raise MismatchError(f"{cell} contains itself")
        for fields in cells[cell]:
            name = fields[0].lower()
            path = f"{prefix}.{name}"
            kind = name[0]
            if kind == "x":
                if whole(parameters(fields[1:]).get("m", "1"), f"m of {path}") != 1:
                    raise MismatchError(f"{path} is a multiple instance, and one offset would stand for several devices")
                walk([field for field in fields if "=" not in field][-1].lower(), path, trail + (cell,))
            elif kind == "n":
                model = fields[5].lower() if len(fields) > 5 else ""
                if model not in MODELS:
                    raise MismatchError(f"{path} is a {model or 'device'} without a known model")
                values = parameters(fields[6:])
                if whole(values.get("m", "1"), f"m of {path}") != 1:
                    raise MismatchError(f"{path} has m={values['m']}, and one offset would stand for several devices")
                devices.append(Device(path, model, whole(values.get("nfin"), f"nfin of {path}")))
            elif kind not in PASSIVES.lower():
                raise MismatchError(f"{path}: no rule for the element {fields[0]}")

    walk(top[1].lower(), top[0].lower(), ())
    if not devices:
        raise MismatchError(f"{top[1]} holds no transistor")
    return devices


# OFFSETS
# Each device draws from its own stream, keyed by the seed and its path, so a device keeps
# its offset when others are added, removed or resized.

def device_key(path):
    return int.from_bytes(hashlib.sha256(path.encode()).digest()[:8], "little")


def offsets(devices, seed, vt_sigma):
    """delvtrand of every device in volts: a normal draw of vt_sigma over the square root of its fins."""
    vt_sigma = float(vt_sigma)
    if not math.isfinite(vt_sigma) or vt_sigma < 0:
        raise MismatchError(f"vt_sigma must be 0 or more volts, got {vt_sigma!r}")
    drawn = {}
    for device in devices:
        normal = np.random.default_rng([seed, device_key(device.path)]).standard_normal()
        drawn[device.path] = float(normal * vt_sigma / math.sqrt(device.fins))
    return drawn


def alter_lines(drawn, below, instance):
    """alter lines for the devices below one instance path, for a deck that holds that block as instance."""
    prefix = below.lower() + "."
    lines = [f"alter @n.{instance}.{path[len(prefix):]}[delvtrand] = {value:.6e}"
             for path, value in drawn.items() if path.startswith(prefix)]
    if not lines:
        raise MismatchError(f"no device lies below {below}")
    return lines


# CALIBRATION SWEEP
# bias_dac and cal_replica, with the bench's iref and rext, calibrating.
# tc comes from a code source through one behavioural bit source a pin, so that a DC sweep steps
# the code and each point starts from the last; an operating point for every code took gmin
# stepping each time. zq_comp's inputs are gates and transmission gates, which draw no DC
# current, so the comparator is left out of this deck.
CAL_BLOCKS = ("xbias", "xcalrep")
CORE = "xdrv.xcore"
CODES = 64
TRIM_RESET = 32


def calibration_body(runs, vdd):
    """DC sweeps of every tc code in both cal_swap states, one pair for each (name, offsets) run."""
    lines = ["* SUPPLIES AND BENCH PARTS", "vsupply vdd 0 {vdd}", "vbench bench 0 {vdd}",
             f"iref bench iref {stimulus.IREF:g}", "rext rext 0 1k", "vcode code 0 0"]
    lines += [f"b_tc{bit} tc{bit} 0 v = {{vdd}} * (floor(v(code) / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)}))"
              for bit in range(6)]
    levels = stimulus.static_pins(TRIM_RESET)
    lines += [f"v_{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in levels.items()]
    lines += ["v_cal_en cal_en 0 {vdd}", "v_cal_swap cal_swap 0 0"]
    lines += ["* CALIBRATION",
              "xbias iref b0 b1 b2 b3 cal_en cal_swap vbp rep rext ibias vdd vdd 0 bias_dac",
              "xcalrep tc0 tc1 tc2 tc3 tc4 tc5 rep vdd 0 cal_replica",
              "n_ota_bias ibias ibias 0 0 nmos_lvt l=20n nfin=4"]
    lines += [".option method=gear abstol=1e-11", ".control"]
    for name, drawn in runs:
        for block in CAL_BLOCKS:
            lines += alter_lines(drawn, f"{CORE}.{block}", block)
        for swap in (0, 1):
            lines += [f"alter v_cal_swap dc = {swap * vdd:.6g}", f"dc vcode 0.5 {CODES - 0.5} 1",
                      f"echo sweep {name} {swap} rep $&v(rep)", f"echo sweep {name} {swap} rext $&v(rext)",
                      "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def read_sweeps(output, names):
    """Levels of rep and rext by code for each run name and swap state, from the sweep's echo lines."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["sweep"]:
            continue
        if len(fields) < 4 or fields[2] not in ("0", "1") or fields[3] not in ("rep", "rext"):
            raise MismatchError(f"unreadable sweep line {line[:80]!r}")
        key = (fields[1], int(fields[2]), fields[3])
        if key in found:
            raise MismatchError(f"the sweep printed {' '.join(fields[1:4])} twice")
        try:
            values = np.array([float(field) for field in fields[4:]])
        except ValueError:
            raise MismatchError(f"unreadable sweep line {line[:80]!r}") from None
        if len(values) != CODES or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MismatchError(f"{' '.join(fields[1:4])}: {len(values)} levels, not {CODES} positive ones")
        found[key] = values
    sweeps = {}
    for name in names:
        for swap in (0, 1):
            missing = [node for node in ("rep", "rext") if (name, swap, node) not in found]
            if missing:
                raise MismatchError(f"the sweep gave no {' or '.join(missing)} for {name} with cal_swap {swap}")
            rep, rext = found[(name, swap, "rep")], found[(name, swap, "rext")]
            if not rep[0] > rep[-1]:
                raise MismatchError(f"{name}: rep does not fall over the codes with cal_swap {swap}")
            sweeps[(name, swap)] = (rep, rext)
    return sweeps


def calibration_sweeps(runs, header, netlist, folder, vdd, label):
    text = spice.deck("calibration sweep", calibration_body(runs, vdd), header, netlist)
    output, _ = spice.run(f"sweep_{label}", text, folder)
    return read_sweeps(output, [name for name, _ in runs])


def first_below(rep, rext, trip=0.0):
    """Code at which rep - rext first falls to trip or below; 1 or 63 when no code of the range does."""
    difference = np.asarray(rep) - np.asarray(rext)
    if len(difference) != CODES or not np.all(np.isfinite(difference)):
        raise MismatchError(f"the sweep needs {CODES} finite levels")
    below = np.flatnonzero(difference <= trip)
    return int(min(max(below[0], 1), CODES - 1)) if len(below) else CODES - 1


# SEQUENCER
# tx_seq sweeps tc up from 0 in each cal_swap state and keeps the first code that reads below,
# after at least one that read above; the trim is the floor of the mean of the two codes.

def sequencer_code(decisions):
    """Code the sweep stops at, from the decisions (code, above) that the walk saw."""
    if not decisions:
        raise MismatchError("the walk made no decision")
    seen = {}
    for code, above in decisions:
        if code in seen and seen[code] != above:
            raise MismatchError(f"code {code} read both above and below")
        seen[code] = bool(above)
    above = [code for code, state in seen.items() if state]
    below = [code for code, state in seen.items() if not state]
    if not above:
        raise MismatchError(f"no code read above down to code {min(below)}, so the sweep would time out")
    if not below:
        raise MismatchError(f"no code read below up to code {max(above)}, so the sweep would find no crossing")
    if max(above) > min(below):
        raise MismatchError(f"the decisions do not fall with the code: code {max(above)} read above and "
                            f"{min(below)} below")
    if min(below) != max(above) + 1:
        raise MismatchError(f"the walk left codes {max(above) + 1} to {min(below) - 1} untried")
    return min(below)


def check_below(rep, rext, code):
    """Every code below the last one that read above must lie at least as far above rext, or the sweep
    from 0 could stop there first. Only the codes next to the crossing are strobed."""
    difference = np.asarray(rep) - np.asarray(rext)
    if not 0 < code < len(difference):
        raise MismatchError(f"code {code} is outside the sweep")
    lower = np.flatnonzero(difference[:code - 1] < difference[code - 1])
    if len(lower):
        raise MismatchError(f"rep - rext at code {lower[0]} lies below its level at code {code - 1}, which read above, "
                            f"so the sweep could stop there, and the walk did not strobe it")


def trim_code(code_a, code_b):
    return (int(code_a) + int(code_b)) // 2


def trip_estimate(rep, rext, code):
    """Mid-point of the rep - rext bracket in which the comparator turned, at the code that read below."""
    if not 0 < code < len(rep):
        raise MismatchError(f"code {code} has no code above it to bracket the trip point")
    return float((rep[code] - rext[code] + rep[code - 1] - rext[code - 1]) / 2)


# COMPARATOR WALK
# zq_comp with the seed's offsets runs in the zqcomp bench's deck and timing, with its rep and
# rext driven to the seed's own levels from the sweep, code by code, in one run for each
# cal_swap state. The deck steers itself: after each strobe it reads cmp_out and moves one code
# up or down, starting from the code at which rep first falls below rext, until two
# neighbouring codes read differently. With no decision other than the one at its code, this
# is the code that the sequencer's sweep from 0 reaches.
# Each new rep level is written into the source's PWL while the run is stopped, with its edge
# LEAD before the next strobe as in the zqcomp bench, because a DC source altered there stepped
# at once and stopped the run on "timestep too small". A cal_swap edge in the same run, among
# rep and rext levels 12 mV apart, stopped it the same way with every option but chgtol=1e-16,
# which took four times as long, so each state has its own run.
# Between strobes the nodes only settle, so the step may grow to 300 ps; the strobe edges are
# source breakpoints.
# The walk tries the zqcomp bench's settings in turn. Its first setting's charge tolerance
# triples the walks' CPU time (36 to 108 CPU seconds at tt), but without it the two walks of
# seed07 stopped where the latch regenerated (doc/notes/operating_point.md).
WALK_LIMIT = 16
WALK_MAX_STEP = "300p"
WALK_OPTIONS = comparator.OPTIONS
UNSOLVED = ("solution failed", "could not be simulated")
WALK_VECTORS = ("v(cal_strobe)", "v(cmp_out)")


def walk_stop():
    return comparator.FIRST + WALK_LIMIT * comparator.PERIOD + comparator.READ + 1e-9


def walk_script(rep, start, swap, vdd, name, alters):
    """ngspice control lines for the walk in one cal_swap state, strobe after strobe.

    The offsets are set 1 ps into the run, while cal_en holds the hold latch in reset until 1 ns,
    so the latch leaves reset in the state that the reset gives under the seed's offsets. The
    operating point with the offsets failed every solver setting of the zqcomp bench for seed05
    at cal_swap 1, at about 28 CPU seconds an attempt. Nodesets made the run stop at its first
    resume."""
    currents = np.asarray(rep) / comparator.REXT
    step = (f"alter @irep[pwl] = [ 0 $&old $&change $&old $&settled $&amps {walk_stop():.6e} $&amps ]")
    return [
        "compose currents values " + " ".join(f"{value:.9e}" for value in currents),
        f"let code = {start}", f"let amps = currents[{start}]", "let direction = 0", "let found = -1",
        "let strobe = 0", "stop when time > 1p", f"tran 10p {walk_stop():.6e} 0 {WALK_MAX_STEP}"] + alters + [
        "while found lt 0",
        "  let old = amps", "  let amps = currents[code]",
        f"  let change = {comparator.FIRST - comparator.LEAD:.6e} + strobe * {comparator.PERIOD:.6e}",
        f"  let settled = change + {comparator.EDGE:.6e}", "  " + step,
        f"  let tread = {comparator.FIRST:.6e} + strobe * {comparator.PERIOD:.6e} + {comparator.READ:.6e}",
        "  delete all", "  stop when time > $&tread", "  resume",
        "  let level = v(cmp_out)[length(v(cmp_out)) - 1]",
        f"  let above = level gt {vdd / 2:.6g}",
        f"  echo strobe $&strobe {swap} $&code $&above",
        "  let strobe = strobe + 1",
        "  if above", "    if direction lt 0", "      let found = code + 1", "    else",
        "      let direction = 1", "      let code = code + 1", "    end",
        "  else", "    if direction gt 0", "      let found = code", "    else",
        "      let direction = -1", "      let code = code - 1", "    end", "  end",
        f"  if strobe ge {WALK_LIMIT}", "    break", "  end",
        "  if code lt 0", "    break", "  end",
        f"  if code gt {CODES - 1}", "    break", "  end",
        "end",
        "delete all", f"write {name}.raw {' '.join(WALK_VECTORS)}"]


def comparator_lines(rep, rext, swap):
    """zq_comp with rep and rext fed as in the zqcomp bench, cal_swap held, and the strobe running."""
    strobe = (f"pulse(0 {{vdd}} {comparator.FIRST * 1e12:.3f}p {comparator.EDGE * 1e12:.3f}p "
              f"{comparator.EDGE * 1e12:.3f}p {(comparator.STROBE_HIGH - comparator.EDGE) * 1e12:.3f}p "
              f"{comparator.PERIOD * 1e12:.3f}p)")
    return [
        "* SUPPLIES", "vsupply vdd 0 {vdd}", "vbench bench 0 {vdd}",
        "* REP AND REXT", f"irep 0 rep pwl(0 {rep / comparator.REXT:.9e})", f"rrep rep 0 {comparator.REXT:g}",
        f"crep rep 0 {comparator.REP_CAP:g}", f"irext 0 rext {rext / comparator.REXT:.9e}",
        f"rrext rext 0 {comparator.REXT:g}", f"crext rext 0 {comparator.PIN_CAP:g}",
        "* SWAP AND STROBE THROUGH KIT BUFFERS, ENABLE THROUGH 1 KOHM", f"v_swap swap_src 0 {'{vdd}' if swap else 0}",
        "x_swap_buf 0 bench swap_src cal_swap BUFx4_ASAP7_75t_L", f"v_strobe strobe_src 0 {strobe}",
        "x_strobe_buf 0 bench strobe_src cal_strobe BUFx4_ASAP7_75t_L"] + comparator.enable_lines() + [
        "* COMPARATOR AND ITS LOAD", "xcomp rep rext cal_en cal_swap cal_strobe cmp_out vdd 0 zq_comp",
        "x_load 0 bench cmp_out cmp_load BUFx4_ASAP7_75t_L"]


def walk_body(levels, start, swap, drawn, vdd, name, options):
    """zq_comp at one cal_swap state, its rep set for the start code and rext at the seed's level."""
    rep, rext = levels
    lines = comparator_lines(rep[start], rext[start], swap) + [options, ".control"]
    lines += walk_script(rep, start, swap, vdd, name, alter_lines(drawn, f"{CORE}.xcomp", "xcomp")) + [".endc"]
    return "\n".join(lines)


def walk_decisions(output, swap):
    """(strobe, code, above) of every 'strobe' line of a walk in one cal_swap state, in order."""
    found = []
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["strobe"]:
            continue
        try:
            strobe, state, code, above = (int(float(field)) for field in fields[1:])
        except ValueError:
            raise MismatchError(f"unreadable walk line {line!r}") from None
        if state != swap or above not in (0, 1) or strobe != len(found):
            raise MismatchError(f"walk line out of order: {line!r}")
        found.append((strobe, code, above))
    if not found:
        raise MismatchError("the walk printed no decision")
    return found


def check_walk(found, data, vdd):
    """The decisions that the deck read must be those that cmp_out shows READ after each strobe."""
    missing = [vector for vector in ("time",) + WALK_VECTORS if vector not in data]
    if missing:
        raise MismatchError(f"the walk's raw file holds no {', '.join(missing)}")
    times = [comparator.FIRST + strobe * comparator.PERIOD for strobe, _, _ in found]
    results = comparator.strobe_results(data["time"], data["v(cal_strobe)"], data["v(cmp_out)"], vdd, times)
    for (strobe, code, above), (decision, _) in zip(found, results):
        if decision != above:
            raise MismatchError(f"strobe {strobe} at code {code}: the deck read {above}, cmp_out shows {decision}")


def unsolved(output, data):
    lines = [line for line in output.splitlines() if any(words in line.lower() for words in UNSOLVED)]
    if lines:
        raise SimulationError(lines[0].strip())


def comparator_walk(name, drawn, levels, header, netlist, folder, vdd):
    """Codes A and B that the sequencer reaches with this seed's comparator and levels, and the strobes used."""
    codes, strobes, trip = [], 0, 0.0
    for swap in (0, 1):
        # cal_swap reverses the offset, so the second walk starts where the first one's trip,
        # reversed, falls.
        start = first_below(*levels[swap], -trip)
        run = f"walk_{name}_{swap}"
        body = walk_body(levels[swap], start, swap, drawn, vdd, run, WALK_OPTIONS[0])
        output, data = spice.run_with_options(run, body, WALK_OPTIONS, header, netlist, folder,
                                              title=f"zq_comp walk, {name}, cal_swap {swap}", raw=f"{run}.raw",
                                              check=unsolved)
        found = walk_decisions(output, swap)
        check_walk(found, data, vdd)
        codes.append(sequencer_code([(code, above) for _, code, above in found]))
        check_below(*levels[swap], codes[-1])
        trip = trip_estimate(*levels[swap], codes[-1])
        strobes += len(found)
    return codes, strobes


# DRIVER
# Both data states run as separate decks, each with the nodesets of its own operating point
# without mismatch. From them every seed's operating point converged without gmin stepping
# when its AC run came first; an AC run after an operating point fell back to gmin stepping.
LOAD = 100.0
ZDIFF_TARGET = 100.0
AC_FREQUENCY = 1e6
UNSHUNTED = stimulus.DRIVER_OPTIONS.replace(" rshunt=1e12", "")


def data_levels(state):
    return {"main": state, "mainb": 1 - state, "post": state, "postb": 1 - state}


def driver_lines(state, vdd):
    """Driver into 100 ohm with a differential AC current at the pads, data held in one state."""
    lines = stimulus.supply_lines() + stimulus.driver_lines(TRIM_RESET)
    lines += [f"rfar txp txn {LOAD:g}", "iac txn txp dc 0 ac 1", "* DATA"]
    for net, level in data_levels(state).items():
        lines += [f"v_{net}_src {net}_src 0 dc {level * vdd:.6g}",
                  f"x_{net}_buf 0 bench {net}_src {net} BUFx4_ASAP7_75t_L"]
    return lines


def trim_alters(trim, vdd):
    return [f"alter v_t{bit} dc = {level * vdd:.6g}" for bit, level in enumerate(stimulus.bits(trim, 6))]


def attempts(name, title, body, header, netlist, folder, options, raw=None):
    """Run a driver deck with each options line in turn in place of OPTIONS, until one runs through."""
    return spice.run_with_options(name, body, options, header, netlist, folder, title=title,
                                  includes=stimulus.DRIVER_LEVELS, marker="OPTIONS", raw=raw)


def operating_point(state, header, netlist, folder, vdd, label, drawn=None, trim=TRIM_RESET,
                    options=stimulus.DRIVER_ATTEMPTS):
    """Operating point from scratch in one data state: every node voltage, and the source margins' vectors."""
    lines = driver_lines(state, vdd) + ["OPTIONS", ".control"]
    if drawn is not None:
        lines += alter_lines(drawn, "xdrv", "xdrv")
    lines += trim_alters(trim, vdd)
    name = f"point_{label}_{state}"
    lines += ["op", f"write {name}.raw", f"write {name}_margins.raw {' '.join(driver_bench.probes())}", ".endc"]
    attempts(name, f"driver operating point, data {state}", "\n".join(lines), header, netlist, folder, options,
             raw=f"{name}.raw")
    nodes = spice.read_raw(Path(folder) / f"{name}.raw")
    margins = spice.read_raw(Path(folder) / f"{name}_margins.raw")
    return nodes, margins


def nodesets(nodes, held, inside):
    """.nodeset lines for every net of an operating point but those in held, which sources hold.

    A net whose name starts with inside must be among them."""
    lines = []
    for vector, values in nodes.items():
        if not (vector.startswith("v(") and vector.endswith(")")):
            continue
        net = vector[2:-1]
        if "#" in net or net in held or net.startswith("xpackage."):
            continue
        value = float(np.real(values[0]))
        if not math.isfinite(value):
            raise MismatchError(f"the operating point gives {net} = {value}")
        lines.append(f".nodeset v({net})={value:.9g}")
    if not any(line.startswith(f".nodeset v({inside}") for line in lines):
        raise MismatchError(f"the operating point holds no net of {inside.rstrip('.')}")
    return lines


def seed_body(state, runs, vdd, held):
    lines = driver_lines(state, vdd) + ["OPTIONS"] + held + [".control"]
    for name, drawn, trim in runs:
        lines += alter_lines(drawn, "xdrv", "xdrv") + trim_alters(trim, vdd)
        lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "let diff = v(txp) - v(txn)",
                  "let real_part = real(diff)", "let imaginary_part = imag(diff)",
                  f"echo impedance {name} $&real_part $&imaginary_part",
                  "op", f"echo pads {name} $&v(txp) $&v(txn)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def read_driver(output, names):
    """(txp, txn, measured impedance) of every run name, from the echo lines."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] not in (["impedance"], ["pads"]):
            continue
        if len(fields) != 4:
            raise MismatchError(f"unreadable driver line {line!r}")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MismatchError(f"unreadable driver line {line!r}") from None
        if not all(math.isfinite(value) for value in values) or (fields[0], fields[1]) in found:
            raise MismatchError(f"driver line repeated or not finite: {line!r}")
        found[(fields[0], fields[1])] = values
    results = {}
    for name in names:
        if ("pads", name) not in found or ("impedance", name) not in found:
            raise MismatchError(f"the driver run gave no pads or impedance line for {name}")
        txp, txn = found[("pads", name)]
        results[name] = (txp, txn, complex(*found[("impedance", name)]))
    return results


def driver_runs(runs, header, netlist, folder, vdd):
    """Pads and measured impedance of every (name, offsets, trim) run by data state, and the top-source
    margin and common mode without mismatch at the reset trim code."""
    results, margins, common = {}, [], []
    for state in (1, 0):
        nodes, probes = operating_point(state, header, netlist, folder, vdd, "nominal")
        margins.append(top_margin(probes))
        common.append(float(np.real(nodes["v(txp)"][0] + nodes["v(txn)"][0])) / 2)
        # Without the nets inside the kit buffers every seed's operating point fell back to gmin stepping.
        held = nodesets(nodes, {"quiet", "die", "bench"} | set(stimulus.static_pins(TRIM_RESET)), "xdrv.")
        body = seed_body(state, runs, vdd, held)
        output, _ = attempts(f"seeds_{state}", f"driver with mismatch, data {state}", body, header, netlist, folder,
                             stimulus.DRIVER_ATTEMPTS)
        results[state] = read_driver(output, [name for name, _, _ in runs])
    return results, {"top_margin": lowest(margins), "vcm": farthest(common, stimulus.VCM_TARGET)}


# FIGURES

def driver_impedance(measured, load=LOAD):
    """Differential impedance of the driver alone, with the load across the pads taken out."""
    measured = complex(measured)
    if not math.isfinite(abs(measured)) or measured == 0:
        raise MismatchError(f"the pads show {measured!r} ohm")
    admittance = 1 / measured - 1 / load
    if admittance.real <= 0:
        raise MismatchError(f"the driver shows a conductance of {admittance.real:.3g} S once the load is taken out")
    return abs(1 / admittance)


def farthest(values, target):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MismatchError(f"no worst of {values}")
    return max(values, key=lambda value: abs(value - target))


def lowest(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MismatchError(f"no worst of {values}")
    return min(values)


def seed_figures(one, zero):
    """Swing, worst common mode and worst impedance of one seed from its (txp, txn, impedance) in both states."""
    high, low = one[0] - one[1], zero[0] - zero[1]
    if not high > 0 > low:
        raise MismatchError(f"data 1 must drive txp above txn: {high * 1e3:.1f} mV in state 1, {low * 1e3:.1f} mV in 0")
    common = [(one[0] + one[1]) / 2, (zero[0] + zero[1]) / 2]
    impedance = [driver_impedance(one[2]), driver_impedance(zero[2])]
    return {"swing": high - low, "vcm": farthest(common, stimulus.VCM_TARGET),
            "zdiff": farthest(impedance, ZDIFF_TARGET)}


def top_margin(margins):
    """Worst |Vds| - |Vdsat| of the drain-side PMOS source in every cell, at one operating point."""
    worst = math.inf
    for cell in range(stimulus.CELLS):
        path = f"xdrv.xcore.xcell{cell}"
        source, drain = (float(np.real(driver_bench.opvar(margins, f"v({path}.{net})")[0])) for net in ("ps", "top"))
        vds = source - drain
        vdsat = abs(float(np.real(driver_bench.opvar(margins, f"@n.{path}.nmsrcpb[vdssat]")[0])))
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MismatchError(f"cell {cell} has no finite source voltages")
        worst = min(worst, vds - vdsat)
    return worst


# SLOW CORNER
# The bench runs at tt. The slow corner's deck takes the tt header with the model file, the
# temperature, the supply and the parameters of the ss corner in the project's corner table.
LIMITS = ROOT / "signoff/tx.limits.toml"
MODEL_FILE = re.compile(r"7nm_([A-Za-z]+)\.pm")
PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


def corner_table(name, path=LIMITS):
    """One [[corner]] of the limits file, with process, vdd, temp and params checked."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{path}: {error}") from None
    found = [corner for corner in table.get("corner", []) if corner.get("name") == name]
    if len(found) != 1:
        raise MismatchError(f"{path} holds {len(found)} corners named {name}, not one")
    corner = found[0]
    if not isinstance(corner.get("process"), str) or not isinstance(corner.get("params"), dict):
        raise MismatchError(f"corner {name} gives no process or no params")
    for key in ("vdd", "temp"):
        value = corner.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MismatchError(f"corner {name} gives {key} = {value!r}")
    return corner


def corner_header(text, corner):
    """A header for another corner: its model file, .temp, vdd and parameters in place of the given ones."""
    values = {"vdd": corner["vdd"], **corner["params"]}
    lines, models = [f"* {corner['name']}, from the corner table"], 0
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".include" and MODEL_FILE.search(line):
            line = MODEL_FILE.sub(f"7nm_{corner['process'].upper()}.pm", line)
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            if not path.is_file():
                raise MismatchError(f"{path} is missing")
            models += 1
        elif keyword == ".temp" or (fields and fields[0].startswith("*")):
            continue
        elif keyword == ".param":
            kept = [f"{key}={value}" for key, value in PARAM.findall(line.split(None, 1)[1] if len(fields) > 1 else "")
                    if key.lower() not in values]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        lines.append(line)
    if models != 1:
        raise MismatchError(f"the header includes {models} model files of the 7nm_*.pm kind, not one")
    lines.append(f".temp {corner['temp']:g}")
    lines += [f".param {key}={value:g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def slow_corner(name, drawn, header, netlist, folder):
    """Trim, worst common mode and worst top-source margin of one seed at the ss corner."""
    corner = corner_table("ss")
    path = Path(folder) / "header_ss.spice"
    path.write_text(corner_header(Path(header).read_text(), corner))
    vdd = float(corner["vdd"])
    sweeps = calibration_sweeps([(name, drawn)], path, netlist, folder, vdd, "ss")
    codes, _ = comparator_walk(f"{name}_ss", drawn, (sweeps[(name, 0)], sweeps[(name, 1)]), path, netlist, folder,
                               vdd)
    trim = trim_code(*codes)
    common, margins = [], []
    for state in (1, 0):
        # Under KLU the seed's operating point at ss failed every solver step, after about as long
        # as the SPARSE run that converged.
        nodes, probes = operating_point(state, path, netlist, folder, vdd, f"ss_{name}", drawn, trim,
                                        (stimulus.DRIVER_OPTIONS, UNSHUNTED))
        common.append(float(np.real(nodes["v(txp)"][0] + nodes["v(txn)"][0])) / 2)
        margins.append(top_margin(probes))
    return {"trim": trim, "vcm": farthest(common, stimulus.VCM_TARGET), "top_margin": lowest(margins)}


# BENCH

def main():
    header, netlist, folder = spice.signoff_env()
    vdd = spice.corner_param("vdd")
    vt_sigma = spice.corner_param("vt_sigma")
    for path in stimulus.DRIVER_LEVELS:
        if not path.is_file():
            raise MismatchError(f"{path} is missing")
    devices = device_list(Path(netlist).read_text() + "\n" + stimulus.DRIVER_LEVELS[0].read_text())
    seeds = read_seeds()
    drawn = {name: offsets(devices, seed, vt_sigma) for name, seed in seeds}
    names = [name for name, _ in seeds]
    cpu = {}

    # CALIBRATION
    sweeps = calibration_sweeps([(name, drawn[name]) for name in names], header, netlist, folder, vdd, "tt")
    cpu["sweep"] = spice.usage["cpu_s"]
    calibration, strobes = {}, 0
    for name in names:
        levels = (sweeps[(name, 0)], sweeps[(name, 1)])
        codes, count = comparator_walk(name, drawn[name], levels, header, netlist, folder, vdd)
        trips = [trip_estimate(*levels[swap], codes[swap]) for swap in (0, 1)]
        offset, _ = comparator.offsets(*trips)
        calibration[name] = {"codes": codes, "trim": trim_code(*codes), "offset": offset}
        strobes += count
    cpu["walk"] = spice.usage["cpu_s"] - sum(cpu.values())

    # DRIVER
    states, nominal = driver_runs([(name, drawn[name], calibration[name]["trim"]) for name in names],
                                  header, netlist, folder, vdd)
    found = {name: seed_figures(states[1][name], states[0][name]) for name in names}
    cpu["driver"] = spice.usage["cpu_s"] - sum(cpu.values())

    # SLOW CORNER
    # The seed with the highest common mode leaves the top stack the least headroom.
    highest = max(names, key=lambda name: found[name]["vcm"])
    slow = slow_corner(highest, drawn[highest], header, netlist, folder)
    cpu["ss"] = spice.usage["cpu_s"] - sum(cpu.values())

    figures = {
        "vcm_mv": farthest([found[name]["vcm"] for name in names], stimulus.VCM_TARGET) * 1e3,
        "zdiff_ohm": farthest([found[name]["zdiff"] for name in names], ZDIFF_TARGET),
        "swing_mvppd": lowest([found[name]["swing"] for name in names]) * 1e3,
        "top_sat_margin_ss_mv": slow["top_margin"] * 1e3,
        "vcm_ss_mv": slow["vcm"] * 1e3,
        "trim_ss": slow["trim"],
        "ss_seed": names.index(highest) + 1,
        "vcm_nominal_mv": nominal["vcm"] * 1e3,
        "top_sat_margin_nominal_mv": nominal["top_margin"] * 1e3,
    }
    for name in names:
        figures.update({
            f"{name}_code_a": calibration[name]["codes"][0], f"{name}_code_b": calibration[name]["codes"][1],
            f"{name}_trim": calibration[name]["trim"], f"{name}_offset_mv": calibration[name]["offset"] * 1e3,
            f"{name}_vcm_mv": found[name]["vcm"] * 1e3, f"{name}_zdiff_ohm": found[name]["zdiff"],
            f"{name}_swing_mvppd": found[name]["swing"] * 1e3,
        })
    figures.update({"devices": len(devices), "seeds": len(names), "walk_strobes": strobes,
                    "solver_retries": len(spice.retries)})
    figures.update({f"{stage}_cpu_s": seconds for stage, seconds in cpu.items()})
    figures["mismatch_cpu_s"] = spice.usage["cpu_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
