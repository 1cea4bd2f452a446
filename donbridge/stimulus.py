import numpy as np

from donbridge import spice, timing
from donbridge.prbs import prbs7
from donbridge.spice import ROOT, SimulationError

UI = 62.5e-12
CLOCK_PERIOD = 4 * UI
WORD_PERIOD = 8 * UI
EDGE = 10e-12
CLOCK_START = 100e-12
RESET_END = 2e-9
LAUNCH_RISE = 0.6e-9
LAUNCH_FALL = 1.2e-9
PHASES = ["ck0", "ck90", "ck180", "ck270"]

IREF = 25e-6
BIAS_CODE = 8
CELLS = 32
TAP_CELLS = 12
VCM_TARGET = 0.350
REPLICA_OHMS = 10e3
CAL_SWING = 0.1

# SERIALIZER LOADS
# One device line with m=32 stands for the 32 predriver inputs on each output, and the wire
# load is the driver's own on that net (spice/driver.spice): two devices in each predriver.
SERIALIZER_OUTPUTS = ["main", "mainb", "post", "postb"]
SERIALIZER_LOADS = 32
SERIALIZER_MAX_STEP = 2e-12

# DRIVER OPTIONS
# Gear with an absolute current tolerance of 10 pA: at the default 1 pA the big switches
# and the nanoampere OTA branches take four to five times as many Newton iterations.
# The 1 Tohm shunt on every node lets the operating point converge with the lines of the
# lane load attached, where gmin and source stepping both fail at tt. A deck holds this line,
# and DRIVER_ATTEMPTS are put in its place in turn. KLU without the shunt comes first: with the
# changes of doc/notes/operating_point.md it found the operating point at every corner and
# supply point of the driver, deemph, train and mismatch benches, where SPARSE still failed at
# some points at ff. With the quiet well and the predriver's quiet crossings in the same netlist,
# both sets failed at some ff and 0.665 V points (singular matrices at the devices' internal
# nodes during gmin stepping), where SPARSE without the shunt and KLU with a 10 Gohm shunt each
# converged, so those two follow. Every set after the first counts as a solver retry.
DRIVER_OPTIONS = ".option method=gear abstol=1e-11 rshunt=1e12"
DRIVER_KLU = ".option klu method=gear abstol=1e-11"
DRIVER_ATTEMPTS = (DRIVER_KLU, DRIVER_OPTIONS, ".option method=gear abstol=1e-11",
                   ".option klu method=gear abstol=1e-11 rshunt=1e10")
DRIVER_LEVELS = [ROOT / "spice/driver.spice", ROOT / "bench/package.spice"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def thermometer(tap_code):
    if not 0 <= tap_code <= TAP_CELLS:
        raise SimulationError(f"tap code {tap_code} is outside 0 to {TAP_CELLS}")
    return [1 if cell < tap_code else 0 for cell in range(TAP_CELLS)]


def tap_levels(tap_code):
    """Level of each tap pin at a tap code."""
    return {f"tap{cell}": level for cell, level in enumerate(thermometer(tap_code))}


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points) + ")"


def pattern(words):
    """Words of eight bits each, bit 0 sent first."""
    return prbs7(8 * words).reshape(words, 8)


# CLOCKS AND DATA

def clock_sources(reset_end=RESET_END):
    """The four 4 GHz phases and rstb from PWL and pulse sources, each through a kit buffer."""
    lines = []
    for j, phase in enumerate(PHASES):
        # Each phase starts at its steady level, so that complementary clocks are
        # complementary at the operating point too.
        rise = CLOCK_START + j * UI
        position = (-rise) % CLOCK_PERIOD
        high = position < CLOCK_PERIOD / 2
        first = (CLOCK_PERIOD / 2 if high else CLOCK_PERIOD) - position
        levels = "{vdd} 0" if high else "0 {vdd}"
        lines.append(f"vck{j} src_{phase} 0 pulse({levels} {first * 1e12:.3f}p {EDGE * 1e12:.0f}p "
                     f"{EDGE * 1e12:.0f}p {(CLOCK_PERIOD / 2 - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.0f}p)")
        lines.append(f"xbuf{phase} 0 vbench src_{phase} {phase} BUFx4_ASAP7_75t_L")
    lines.append(f"vrstb src_rstb 0 pwl(0 0 {reset_end * 1e12:.0f}p 0 {(reset_end + EDGE) * 1e12:.0f}p {{vdd}})")
    lines.append("xbufrstb 0 vbench src_rstb rstb BUFx4_ASAP7_75t_L")
    return lines


def data_sources(words, first_edge, launches, delays):
    """PWL source for every data line, timed so that each pin crosses mid-rail at its launch time."""
    lines = []
    for bit in range(8):
        level, points = 0, [(0.0, "0")]
        for index, word in enumerate(words):
            value = int(word[bit])
            if value == level:
                continue
            delay = delays["rise" if value else "fall"][bit]
            start = first_edge + index * WORD_PERIOD + launches[index] - delay - EDGE / 2
            points.append((start, "{vdd}" if level else "0"))
            points.append((start + EDGE, "{vdd}" if value else "0"))
            level = value
        lines.append(f"vd{bit} src_d{bit} 0 {pwl(points)}")
        lines.append(f"xbufd{bit} 0 vbench src_d{bit} d{bit} BUFx4_ASAP7_75t_L")
    return lines


def serializer_deck(title, data_lines, tstop, vectors, raw, reset_end=RESET_END):
    """The serializer with its 32 predriver loads on each output, clocks, data and clk2g's tree."""
    loads = []
    for net in SERIALIZER_OUTPUTS:
        loads.append(f"Nload_{net}n sink_{net} {net} 0 0 nmos_lvt l=20n nfin=2 m={SERIALIZER_LOADS}")
        loads.append(f"Nload_{net}p sink_{net} {net} vdd vdd pmos_lvt l=20n nfin=2 m={SERIALIZER_LOADS}")
        loads.append(f"Cload_{net} {net} 0 '{2 * SERIALIZER_LOADS}*cwire*cspread*wire_scale'")
    body = f"""
* SUPPLIES
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCKS AND RESET
{chr(10).join(clock_sources(reset_end))}

* DATA
{chr(10).join(data_lines)}

* SERIALIZER
xser ck0 ck90 ck180 ck270 rstb d0 d1 d2 d3 d4 d5 d6 d7 main mainb post postb clk2g vdd 0 serializer

* LOADS
{chr(10).join(loads)}
xclktree 0 vbench clk2g clk2g_tree BUFx4_ASAP7_75t_L

* The dynamic nodes float at DC and the operating point fails at some corners, so the
* run starts from zero and settles during the reset. Newton stalls on the parasitic nets
* of the kit buffers at the default abstol of 1 pA. At ff the step collapsed ("timestep too
* small") on the gate node of a bench clock buffer with trapezoidal and gear steps, with and
* without KLU, and it ran through with a reltol of 1e-4 in each case tried.
.option method=gear abstol=1e-10 reltol=1e-4
.tran 1p {tstop * 1e12:.0f}p 0 {SERIALIZER_MAX_STEP * 1e12:g}p uic
.control
run
write {raw} {' '.join(f'v({name})' for name in vectors)}
.endc
"""
    return title, body


def simulate(name, text, folder, tstop):
    """Run a deck and return its vectors by net name (v(main) as main)."""
    _, data = spice.run(name, text, folder, tstop=tstop, raw=f"{name}.raw")
    return {key[2:-1] if key.startswith("v(") else key: values for key, values in data.items()}


def launch_deck(header, netlist, rise=LAUNCH_RISE, fall=LAUNCH_FALL, raw="launch.raw", every_net=False,
                reset_end=RESET_END):
    """Serializer under reset to the first clk2g edge after it, every data pin toggled once up and once down.

    Returns the deck and its stop time. The raw file holds clk2g and the data pins, or every
    net with every_net."""
    tstop = reset_end + 0.7e-9
    toggle = [(0.0, "0"), (rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    data_lines = []
    for bit in range(8):
        data_lines.append(f"vd{bit} src_d{bit} 0 {pwl(toggle)}")
        data_lines.append(f"xbufd{bit} 0 vbench src_d{bit} d{bit} BUFx4_ASAP7_75t_L")
    vectors = [] if every_net else ["clk2g"] + [f"d{bit}" for bit in range(8)]
    title, body = serializer_deck("serializer launch timing", data_lines, tstop, vectors, raw, reset_end)
    return spice.deck(title, body, header, netlist, [ROOT / "spice/serializer.spice"]), tstop


def launch_timing(header, netlist, folder, half, reset_end=RESET_END, rise=LAUNCH_RISE, fall=LAUNCH_FALL):
    """Short serializer run: clk2g's first rising edge after reset and the delay of each data buffer.

    Every data pin toggles once up and once down, and each must cross mid-rail on both edges."""
    text, tstop = launch_deck(header, netlist, rise, fall, reset_end=reset_end)
    data = simulate("launch", text, folder, tstop)
    return launch_delays(data, half, rise, fall, reset_end)


def launch_delays(data, half, rise, fall, reset_end=RESET_END):
    time = data["time"]
    for name in ["clk2g"] + [f"d{bit}" for bit in range(8)]:
        if name not in data:
            raise SimulationError(f"vector {name} is missing from the launch run")
    first_edge = timing.crossings(time, data["clk2g"], half, "rise", start=reset_end)[0]
    delays = {"rise": [], "fall": []}
    for bit in range(8):
        pin = data[f"d{bit}"]
        delays["rise"].append(timing.crossings(time, pin, half, "rise", start=rise)[0] - rise - EDGE / 2)
        delays["fall"].append(timing.crossings(time, pin, half, "fall", start=fall)[0] - fall - EDGE / 2)
    return first_edge, delays


# DRIVER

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


def driver_lines(trim, instance="driver", vbn_pins="", bias=BIAS_CODE):
    """Static codes on bench rails, iref, rext and the driver; tap pins low, calibration off."""
    return static_driver_lines(static_pins(trim, bias), " ".join(["0"] * TAP_CELLS), instance, vbn_pins)


def static_driver_lines(levels, taps, instance, vbn_pins="", calibration_nets=False):
    """Sources for the static pins at their levels, iref, rext, the driver with these tap nets, and its pads.

    With calibration_nets the calibration pins are the nets tc0..tc5, cal_en, cal_swap and
    cal_strobe, which the caller drives; otherwise they idle low as after reset."""
    lines = ["* STATIC CODES"]
    for name, level in levels.items():
        lines.append(f"v_{name} {name} 0 {'{vdd}' if level else 0}")
    lines.append(f"iref bench iref {IREF:g}")
    lines.append("rext rext 0 1k")
    trims = " ".join(f"t{bit}" for bit in range(6))
    biases = " ".join(f"b{bit}" for bit in range(4))
    if calibration_nets:
        codes, controls = " ".join(f"tc{bit}" for bit in range(6)), "cal_en cal_swap cal_strobe"
    else:
        codes, controls = " ".join(["0"] * 6), "0 0 0"
    lines.append("* DRIVER AND PADS")
    lines.append(f"xdrv main mainb post postb {taps} {trims} {codes} {biases} {controls} iref rext cmp_out "
                 f"txp txn {vbn_pins}vdd_pin vddb_pin 0 {instance}")
    lines += ["xpadp txp 0 pad", "xpadn txn 0 pad"]
    return lines


def trim_sweep_body(vdd, cm=VCM_TARGET, swing=CAL_SWING):
    """DC sweep of every trim code over zq_replica and one term cell, both at the common mode."""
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
    zq_replica leg comes nearest 10 kohm with the common mode across it.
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


# DRIVER WITH DATA AND TAPS

def split_supply_lines(split):
    """Supplies with vddb held split volts above the die rail that feeds vdd (below for a negative split)."""
    lines = supply_lines()
    index = lines.index("vmeas_vddb die vddb_pin 0")
    lines[index] = f"vmeas_vddb die vddb_pin dc {-split:.6g}"
    return lines


def tapped_driver_lines(trim, tap_code, instance="driver"):
    """Static codes with the tap pins set by the thermometer code, iref, rext, the driver and its pads."""
    levels = static_pins(trim)
    levels.update(tap_levels(tap_code))
    return static_driver_lines(levels, " ".join(f"tap{cell}" for cell in range(TAP_CELLS)), instance)


def bit_stream_points(sent, start, vdd):
    """PWL points of one data line that holds bit k from start + k * UI on, and bit 0 from time zero."""
    points = [(0.0, sent[0] * vdd)]
    for index in range(1, len(sent)):
        if sent[index] != sent[index - 1]:
            edge = start + index * UI
            points += [(edge, sent[index - 1] * vdd), (edge + EDGE, sent[index] * vdd)]
    return points


def serial_data_lines(sent, start, vdd):
    """main, mainb, post and postb for a bit stream, each from a PWL source through a kit buffer.

    post carries the bit before main's, the one-UI delay that the second mux41 makes."""
    sent = [int(bit) for bit in sent]
    if not sent or any(bit not in (0, 1) for bit in sent):
        raise SimulationError("the bit stream must hold at least one bit, every bit 0 or 1")
    delayed = [sent[0]] + sent[:-1]
    streams = {"main": sent, "mainb": [1 - bit for bit in sent],
               "post": delayed, "postb": [1 - bit for bit in delayed]}
    lines = []
    for name, stream in streams.items():
        points = bit_stream_points(stream, start, vdd)
        pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        lines.append(f"v_{name}_src {name}_src 0 pwl({pairs})")
        lines.append(f"x_{name}_buf 0 bench {name}_src {name} BUFx4_ASAP7_75t_L")
    return lines
