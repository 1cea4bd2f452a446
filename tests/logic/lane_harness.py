import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer

from donbridge import plant as plant_model

CLK2G_PS = 500
CLK500_PS = 4 * CLK2G_PS
FE_LATENCY_PS = 40_000
FE_DROP_PS = 10_000
FE_IDLE_METRIC = 0xA5    # driven while fe_valid is low, so a read outside the handshake shows
CM_RECOVER_STATE = 4     # tx_seq's state_t value of CM_RECOVER
STALE_HOLD_PS = 18_000_000   # a stale fe_valid clears this long after calibration ends
SOURCE_SHIFT = 3         # CONTROL[4:3] selects the word's source
SOURCES = {"prbs": 0, "pattern": 1, "data": 2}
IDLE_PORTS = ("cal_en", "cal_swap", "cal_strobe", "fe_req")

ADDRESS = {
    "CONTROL": 0x0, "STATUS": 0x1, "TRIM": 0x2, "TAP": 0x3, "BIAS": 0x4, "TRIM_DEFAULT": 0x5,
    "TAP_DEFAULT": 0x6, "SETTLE": 0x7, "DECIDE": 0x8, "TAP_SETTLE": 0x9, "CAL_LIMIT": 0xA,
    "FE_LIMIT": 0xB, "ERRORS": 0xC, "CODE_A": 0xD, "CODE_B": 0xE, "PATTERN": 0xF, "CM_WAIT": 0x10,
}
RESET_VALUES = {
    "CONTROL": 0x00, "STATUS": 0x00, "TRIM": 32, "TAP": 9, "BIAS": 8, "TRIM_DEFAULT": 32,
    "TAP_DEFAULT": 9, "SETTLE": 8, "DECIDE": 1, "TAP_SETTLE": 16, "CAL_LIMIT": 32,
    "FE_LIMIT": 64, "ERRORS": 0, "CODE_A": 0, "CODE_B": 0, "PATTERN": 0x55, "CM_WAIT": 32,
}

STATUS_BITS = {"cal_done": 0, "cal_timeout": 1, "seq_done": 2, "seq_timeout": 3, "busy": 4, "chk_locked": 5}


def now_ps():
    return get_sim_time("ps")


def record(entry):
    """Append one case's outcome for the logic bench."""
    path = os.environ.get("DONBRIDGE_RECORDS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")


async def delay_ps(value):
    value = round(value)
    if value > 0:
        await Timer(value, unit="ps")


class Lane:
    """The DUT with its clock, reset and register port."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = None

    def idle_inputs(self):
        dut = self.dut
        dut.rstb.value = 0
        dut.clk2g.value = 0
        dut.chk_valid.value = 0
        dut.chk_word.value = 0
        dut.data.value = 0
        dut.cmp_out.value = 0
        dut.fe_valid.value = 0
        dut.fe_metric.value = FE_IDLE_METRIC
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.wen.value = 0

    async def reset(self):
        self.idle_inputs()
        await Timer(2, unit="ns")
        # The clock toggles in the GPI layer, not in a Python task, which halves the CPU time of a
        # training case. Every input is written either half a clk500 cycle before the flops
        # take it or through a synchroniser, so the order of writes within a time step does not matter.
        self.clock = Clock(self.dut.clk2g, CLK2G_PS, unit="ps", impl="gpi")
        self.clock.start(start_high=False)
        for _ in range(8):
            await RisingEdge(self.dut.clk2g)
        self.dut.rstb.value = 1
        for _ in range(4):
            await RisingEdge(self.dut.clk500)

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk500)
        dut.addr.value = ADDRESS[name]
        dut.wdata.value = value
        dut.wen.value = 1
        await FallingEdge(dut.clk500)
        dut.wen.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk500)
        dut.addr.value = ADDRESS[name]
        await FallingEdge(dut.clk500)
        return int(dut.rdata.value)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk500)


# COMPARATOR

class Comparator:
    """zq_comp and the calibration replica on the plant: decides on the rising cal_strobe after
    the delay, holds the decision, starts at 0. The replica follows tc replica_settle_ps late."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.changes = [(-1.0, int(dut.tc.value))]
        self.strobes = []
        self.reads = []
        dut.cmp_out.value = 0
        self.trim_before = int(dut.trim.value)

    def start(self):
        cocotb.start_soon(self._follow_code())
        cocotb.start_soon(self._strobes())
        cocotb.start_soon(self._reads())

    def replica_code(self, time):
        code = self.changes[0][1]
        for changed, value in self.changes:
            if changed + self.plant.replica_settle_ps <= time:
                code = value
        return code

    async def _follow_code(self):
        while True:
            await Edge(self.dut.tc)
            self.changes.append((now_ps(), int(self.dut.tc.value)))

    async def _strobes(self):
        while True:
            await RisingEdge(self.dut.cal_strobe)
            time = now_ps()
            code = self.replica_code(time)
            swap = int(self.dut.cal_swap.value)
            decision = self.plant.decide(code, swap)
            self.strobes.append({"time": time, "swap": swap, "code": code, "decision": int(decision),
                                 "tc": int(self.dut.tc.value), "trim": int(self.dut.trim.value),
                                 "cal_en": int(self.dut.cal_en.value)})
            cocotb.start_soon(self._decide(decision))

    async def _decide(self, decision):
        await delay_ps(self.plant.decision_delay_ps)
        self.dut.cmp_out.value = int(decision)

    async def _reads(self):
        # cmp_read is the sequencer's own read enable, high in the cycle before the edge that uses cmp_sync
        while True:
            await RisingEdge(self.dut.u_seq.cmp_read)
            await FallingEdge(self.dut.clk500)
            if int(self.dut.u_seq.cmp_read.value):
                self.reads.append({"time": now_ps() + CLK500_PS // 2, "value": int(self.dut.u_seq.cmp_sync.value)})

    def check_protocol(self):
        """R3 and T4: a strobe before every read, read late enough to see that strobe's own
        decision, cal_en high at each strobe, and cal_swap low in sweep A and high in sweep B."""
        problems = []
        strobes = self.strobes
        # the first flop takes the decision on the first edge after it, the second one edge later
        earliest = (math.floor(self.plant.decision_delay_ps / CLK500_PS) + 3) * CLK500_PS
        previous_read = -1.0
        for number, read in enumerate(self.reads):
            before = [strobe for strobe in strobes if previous_read < strobe["time"] < read["time"]]
            if len(before) != 1:
                problems.append(f"read {number} at {read['time']} ps follows {len(before)} strobes since the last read")
                previous_read = read["time"]
                continue
            strobe = before[0]
            if read["time"] - strobe["time"] < earliest:
                problems.append(f"read {number} came {read['time'] - strobe['time']:.0f} ps after its strobe, "
                                f"before the decision could pass the two flops ({earliest:.0f} ps)")
            if read["value"] != strobe["decision"]:
                problems.append(f"read {number} saw {read['value']} where the strobe decided {strobe['decision']}")
            if strobe["code"] != strobe["tc"]:
                problems.append(f"strobe at {strobe['time']} ps found the replica still settling "
                                f"(tc {strobe['tc']}, replica at {strobe['code']})")
            if strobe["trim"] != self.trim_before:
                problems.append(f"trim moved to {strobe['trim']} within calibration, from {self.trim_before}")
            previous_read = read["time"]
        if any(not strobe["cal_en"] for strobe in strobes):
            problems.append("a strobe came with cal_en low")
        swaps = [strobe["swap"] for strobe in strobes]
        if swaps != sorted(swaps):
            problems.append(f"cal_swap went back low within calibration: {swaps}")
        return problems

    def sweep_swaps(self):
        return sorted({strobe["swap"] for strobe in self.strobes})


# FAR END

class FarEnd:
    """The far end's eye metric behind a four-phase handshake.

    The eye stays closed (metric 0) until cm_recovery_ps after cal_en falls, as the driver's
    common-mode loop settles after the new trim code steps the term.

    Other modes:
      silent       never answers
      early_pulse  a false fe_valid while each new code settles, early_held a longer one
      stale        fe_valid high from before training until STALE_HOLD_PS after calibration
      stuck_high   fe_valid high from before training on
      never_falls  answers the first request and never drops fe_valid"""

    def __init__(self, dut, plant, mode="normal"):
        self.dut = dut
        self.plant = plant
        self.mode = mode
        self.requests = []
        self.errors = []
        self.closed = []
        self.answers = []
        self.calibration_end = None
        dut.fe_valid.value = 0
        dut.fe_metric.value = FE_IDLE_METRIC

    def start(self):
        cocotb.start_soon(self._serve())
        cocotb.start_soon(self._calibration_end())
        if self.mode in ("early_pulse", "early_held"):
            cocotb.start_soon(self._early())
        if self.mode in ("stale", "stuck_high"):
            self.dut.fe_metric.value = 255
            self.dut.fe_valid.value = 1

    async def _serve(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.fe_req)
            if int(dut.fe_valid.value):
                self.errors.append(f"fe_req rose at {now_ps()} ps while fe_valid was still high")
            code = plant_model.tap_code(int(dut.tap.value))
            self.requests.append(code)
            if code is None:
                self.errors.append(f"tap {int(dut.tap.value):012b} is no thermometer code")
                continue
            if self.mode in ("silent", "stuck_high"):
                continue
            await delay_ps(FE_LATENCY_PS)
            if not int(dut.fe_req.value):
                self.errors.append(f"fe_req fell before fe_valid at tap code {code}")
                continue
            if plant_model.tap_code(int(dut.tap.value)) != code:
                self.errors.append(f"tap code moved from {code} during the handshake")
            recovered = (self.calibration_end is not None
                         and now_ps() >= self.calibration_end + self.plant.cm_recovery_ps)
            if not recovered:
                self.closed.append(code)
            metric = self.plant.metric(code) if recovered else 0
            self.answers.append((code, metric))
            dut.fe_metric.value = metric
            dut.fe_valid.value = 1
            if self.mode == "never_falls":
                continue
            await FallingEdge(dut.fe_req)
            await delay_ps(FE_DROP_PS)
            dut.fe_valid.value = 0
            dut.fe_metric.value = FE_IDLE_METRIC

    async def _calibration_end(self):
        while True:
            await FallingEdge(self.dut.cal_en)
            self.calibration_end = now_ps()
            if self.mode == "stale":
                cocotb.start_soon(self._clear_stale())

    async def _clear_stale(self):
        await delay_ps(STALE_HOLD_PS)
        self.dut.fe_valid.value = 0
        self.dut.fe_metric.value = FE_IDLE_METRIC

    async def _early(self):
        # A false answer with the best possible metric while the new code settles.
        dut = self.dut
        hold_ps = 10_000 if self.mode == "early_pulse" else 60_000
        while True:
            await Edge(dut.tap)
            if int(dut.fe_req.value) or int(dut.fe_valid.value):
                continue
            await delay_ps(4_000)
            dut.fe_metric.value = 255
            dut.fe_valid.value = 1
            await delay_ps(hold_ps)
            if int(dut.fe_req.value):
                self.errors.append("fe_req rose while the early fe_valid was high")
            dut.fe_valid.value = 0
            dut.fe_metric.value = FE_IDLE_METRIC


# TRAINING

class Flags:
    """Clock times of every cal_en edge and of the rise of cal_done or cal_timeout."""

    def __init__(self, dut):
        self.dut = dut
        self.cal_en_rises = []
        self.cal_en_falls = []
        self.ends = []

    def start(self):
        cocotb.start_soon(self._cal_en())
        for name in ("cal_done", "cal_timeout"):
            cocotb.start_soon(self._end(name))

    async def _cal_en(self):
        while True:
            await Edge(self.dut.cal_en)
            (self.cal_en_rises if int(self.dut.cal_en.value) else self.cal_en_falls).append(now_ps())

    async def _end(self, name):
        while True:
            await RisingEdge(getattr(self.dut, name))
            self.ends.append((now_ps(), name))


class SearchWords:
    """The gearbox's word over the three clk500 cycles after each rising fe_req."""

    def __init__(self, dut):
        self.dut = dut
        self.groups = []

    def start(self):
        cocotb.start_soon(self._watch())

    async def _watch(self):
        while True:
            await RisingEdge(self.dut.fe_req)
            group = []
            for _ in range(3):
                await FallingEdge(self.dut.clk500)
                group.append(int(self.dut.word.value))
            self.groups.append(group)


def idle_ports(lane, status):
    """Training ports that are still high, named."""
    dut = lane.dut
    high = [name for name in IDLE_PORTS if int(getattr(dut, name).value)]
    if int(dut.u_seq.busy.value) or (status >> STATUS_BITS["busy"]) & 1:
        high.append("busy")
    return high


async def train(lane, plant, far_end_mode="normal", writes=(), cycle_limit=40_000, source="prbs", data=0):
    """Reset, start both loops on the plant, start training and wait for its end.

    The start is written with the source select, because every CONTROL write sets it."""
    await lane.reset()
    lane.dut.data.value = data
    comparator = Comparator(lane.dut, plant)
    far_end = FarEnd(lane.dut, plant, far_end_mode)
    flags = Flags(lane.dut)
    search_words = SearchWords(lane.dut)
    comparator.start()
    far_end.start()
    flags.start()
    search_words.start()
    for name, value in writes:
        await lane.write(name, value)
    start = now_ps()
    await lane.write("CONTROL", 0x01 | SOURCES[source] << SOURCE_SHIFT)

    trace = []
    phase = None
    finished = False
    cycle = 0
    while cycle < cycle_limit:
        dut = lane.dut
        # The common-mode wait holds every output still for thousands of cycles, so the loop
        # sleeps until the state moves on.
        if int(dut.u_seq.state.value) == CM_RECOVER_STATE:
            await Edge(dut.u_seq.state)
        else:
            await RisingEdge(dut.clk500)
        cycle = round((now_ps() - start) / CLK500_PS)
        if int(dut.cal_en.value):
            phase = "cal_b" if int(dut.cal_swap.value) else "cal_a"
            code = int(dut.tc.value)
        elif int(dut.u_seq.busy.value) and (int(dut.cal_done.value) or int(dut.cal_timeout.value)):
            phase = "search"
            code = plant_model.tap_code(int(dut.tap.value))
        else:
            phase, code = None, None
        if phase and (not trace or trace[-1][1:] != (phase, code)):
            trace.append((cycle, phase, code))
        if int(dut.seq_done.value) or int(dut.seq_timeout.value):
            finished = True
            break
    await lane.cycles(4)

    status = await lane.read("STATUS")
    outcome = {name: (status >> bit) & 1 for name, bit in STATUS_BITS.items()}

    def cycle_of(time):
        return round((time - start) / CLK500_PS)

    outcome.update({
        "ports_high": idle_ports(lane, status),
        "tc_port": int(lane.dut.tc.value),
        "cal_en_rises": [cycle_of(time) for time in flags.cal_en_rises],
        "cal_en_falls": [cycle_of(time) for time in flags.cal_en_falls],
        "cal_ends": [(cycle_of(time), name) for time, name in flags.ends],
        "search_words": search_words.groups,
        "word_after": int(lane.dut.word.value),
        "finished": finished,
        "trim_code": await lane.read("TRIM"),
        "tap_code": await lane.read("TAP"),
        "code_a": await lane.read("CODE_A"),
        "code_b": await lane.read("CODE_B"),
        "trim_port": int(lane.dut.trim.value),
        "tap_port": plant_model.tap_code(int(lane.dut.tap.value)),
        "cycles": round((now_ps() - start) / CLK500_PS),
        "trace": trace,
        "requests": far_end.requests,
        "answers": far_end.answers,
        "far_end_errors": far_end.errors,
        "closed_eyes": far_end.closed,
        "protocol": comparator.check_protocol(),
        "swaps": comparator.sweep_swaps(),
        "strobes": len(comparator.strobes),
    })
    return outcome
