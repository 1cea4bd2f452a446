import random

import cocotb
from cocotb.triggers import FallingEdge

from donbridge import logic_cases
from donbridge import plant as plant_model
from donbridge.prbs import prbs7
from lane_harness import ADDRESS, RESET_VALUES, Lane, record, train

WORD_BITS = 32


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def word_of(bits):
    return sum(int(bit) << position for position, bit in enumerate(bits))


# TRAINING

def judge_training(case, plant, outcome):
    problems = []
    if not outcome["finished"]:
        problems.append("training did not end within its cycle limit")

    # calibration
    if case["expect"] == "timeout":
        if not outcome["cal_timeout"] or outcome["cal_done"]:
            problems.append(f"expected cal_timeout, got cal_done={outcome['cal_done']} "
                            f"cal_timeout={outcome['cal_timeout']}")
        if outcome["trim_code"] != logic_cases.TRIM_DEFAULT or outcome["trim_port"] != logic_cases.TRIM_DEFAULT:
            problems.append(f"trim {outcome['trim_code']} (port {outcome['trim_port']}) is not the default "
                            f"{logic_cases.TRIM_DEFAULT} after a time-out")
    else:
        low, high = plant.bracket()
        code_a, code_b = plant.sweep(0), plant.sweep(1)
        if outcome["cal_timeout"] or not outcome["cal_done"]:
            problems.append(f"calibration ended with cal_done={outcome['cal_done']} "
                            f"cal_timeout={outcome['cal_timeout']}")
        if outcome["trim_code"] not in (low, high) or outcome["trim_port"] != outcome["trim_code"]:
            problems.append(f"trim {outcome['trim_code']} (port {outcome['trim_port']}) is outside the codes "
                            f"{low} and {high} that bracket the crossing at {plant.crossing():.3f}")
        if (outcome["code_a"], outcome["code_b"]) != (code_a, code_b):
            problems.append(f"sweeps crossed at {outcome['code_a']} and {outcome['code_b']}, "
                            f"the plant at {code_a} and {code_b}")
        if outcome["swaps"] != [0, 1]:
            problems.append(f"cal_swap took {outcome['swaps']} over the strobes, not low then high")

    # search
    if case.get("far_end") == "silent":
        if not outcome["seq_timeout"] or outcome["seq_done"]:
            problems.append(f"expected seq_timeout, got seq_done={outcome['seq_done']} "
                            f"seq_timeout={outcome['seq_timeout']}")
        if outcome["tap_code"] != logic_cases.TAP_DEFAULT or outcome["tap_port"] != logic_cases.TAP_DEFAULT:
            problems.append(f"tap {outcome['tap_code']} (port {outcome['tap_port']}) is not the default "
                            f"{logic_cases.TAP_DEFAULT} after a time-out")
    else:
        best = plant.best_tap()
        if outcome["seq_timeout"] or not outcome["seq_done"]:
            problems.append(f"search ended with seq_done={outcome['seq_done']} "
                            f"seq_timeout={outcome['seq_timeout']}")
        if outcome["tap_code"] != best or outcome["tap_port"] != best:
            problems.append(f"tap {outcome['tap_code']} (port {outcome['tap_port']}), the plant's best is {best}")
        if outcome["requests"] != list(range(plant_model.TAP_CODES)):
            problems.append(f"fe_req came at tap codes {outcome['requests']}, not 0 to "
                            f"{plant_model.TAP_CODES - 1} once each")

    if outcome["closed_eyes"]:
        problems.append(f"the search ranked tap codes {outcome['closed_eyes']} before the common mode "
                        f"had recovered ({plant.cm_recovery_ps / 1e3:.1f} us after calibration)")
    problems += outcome["protocol"] + outcome["far_end_errors"]
    return problems


def training_case(case):
    async def run(dut):
        lane = Lane(dut)
        entry = {"case": case["name"], "kind": "training", "passed": False,
                 "out_of_range": case.get("out_of_range", False)}
        try:
            plant = logic_cases.case_plant(case)
        except plant_model.PlantError as error:
            entry["problems"] = [str(error)]
            record(entry)
            raise AssertionError(str(error)) from None
        writes = [("CAL_LIMIT", case["cal_limit"])] if "cal_limit" in case else []
        outcome = await train(lane, plant, case.get("far_end", "normal"), writes)
        problems = judge_training(case, plant, outcome)
        entry.update({"passed": not problems, "problems": problems, "cal_timeout": outcome["cal_timeout"],
                      "seq_timeout": outcome["seq_timeout"], "trim_code": outcome["trim_code"],
                      "tap_code": outcome["tap_code"], "code_a": outcome["code_a"], "code_b": outcome["code_b"],
                      "cycles": outcome["cycles"], "plant_source": plant.source})
        record(entry)
        assert not problems, "; ".join(problems)
    return run


# DATA PATH

PRBS7_WORDS = 127    # 127 words of 32 bits make a whole number of PRBS7 periods


def prbs7_words(count):
    bits = prbs7(count * WORD_BITS)
    return [word_of(bits[index * WORD_BITS:(index + 1) * WORD_BITS]) for index in range(count)]


async def prbs_generator(lane):
    dut = lane.dut
    words = []
    for _ in range(24):
        await FallingEdge(dut.clk500)
        words.append(int(dut.word.value))
    expected = prbs7_words(2 * PRBS7_WORDS)
    if words[0] not in expected[:PRBS7_WORDS]:
        return [f"word {words[0]:08x} is no whole word of PRBS7 from the seed 7f"]
    first = expected.index(words[0])
    wrong = [index for index, word in enumerate(words) if word != expected[first + index]]
    return [f"{len(wrong)} of {len(words)} words break the PRBS7 sequence, first at word {wrong[0]}"] if wrong else []


async def gearbox_order(lane):
    dut = lane.dut
    stream = []
    for _ in range(200):
        await FallingEdge(dut.clk2g)
        stream += bits_of(int(dut.d8.value), 8)
    expected = list(prbs7((2 * PRBS7_WORDS) * WORD_BITS))
    span = 1024
    for cycle in range(8):
        start = 8 * cycle
        for word in range(PRBS7_WORDS):
            if stream[start:start + span] == expected[WORD_BITS * word:WORD_BITS * word + span]:
                return []
    return ["the serial bits from d8[0] to d8[7] are no PRBS7 stream starting at a word's bit 0"]


async def gearbox_pattern(lane):
    dut = lane.dut
    await lane.write("PATTERN", 0x2D)
    await lane.write("CONTROL", 0x02)
    await lane.cycles(3)
    problems = []
    for _ in range(32):
        await FallingEdge(dut.clk2g)
        if int(dut.d8.value) != 0x2D or int(dut.word.value) != 0x2D2D2D2D:
            problems.append(f"d8 {int(dut.d8.value):02x} and word {int(dut.word.value):08x} with pattern 2d")
            break
    return problems


async def drive_checker(lane, words, masks):
    dut = lane.dut
    for word, mask in zip(words, masks):
        await FallingEdge(dut.clk500)
        dut.chk_word.value = word ^ mask
        dut.chk_valid.value = 1
    await FallingEdge(dut.clk500)
    dut.chk_valid.value = 0
    await lane.cycles(2)


def checker_words(count, skip):
    bits = prbs7(count * WORD_BITS + skip)[skip:]
    return [word_of(bits[index * WORD_BITS:(index + 1) * WORD_BITS]) for index in range(count)]


async def prbs_checker_count(lane):
    generator = random.Random(7)
    words = checker_words(40, 37)
    masks = [0] * len(words)
    masks[3] = 1
    masks[5] = 1 << 31
    masks[6] = 0b111
    masks[9] = sum(1 << index for index in generator.sample(range(32), 17))
    masks[12] = (1 << 32) - 1
    for index in range(20, 39, 3):
        masks[index] = 1 << generator.randrange(32)
    expected = sum(bin(mask).count("1") for mask in masks)
    await drive_checker(lane, words, masks)
    problems = []
    count = await lane.read("ERRORS")
    if count != expected:
        problems.append(f"the checker counted {count} of {expected} injected errors")
    status = await lane.read("STATUS")
    if not (status >> 5) & 1:
        problems.append("the checker did not lock")
    return problems


async def prbs_checker_saturate(lane):
    words = checker_words(20, 5)
    masks = [0] + [(1 << 32) - 1] * 10 + [0] * 9
    await drive_checker(lane, words, masks)
    problems = []
    count = await lane.read("ERRORS")
    if count != 255:
        problems.append(f"320 errors read {count}, not the saturated 255")
    await lane.write("CONTROL", 0x04)
    count = await lane.read("ERRORS")
    if count != 0:
        problems.append(f"the count read {count} after a clear")
    await drive_checker(lane, checker_words(10, 90), [0] * 10)
    count = await lane.read("ERRORS")
    if count != 0:
        problems.append(f"a clean stream after the clear counted {count}")
    return problems


# REGISTERS

async def registers_defaults(lane):
    dut = lane.dut
    problems = []
    for name, value in RESET_VALUES.items():
        got = await lane.read(name)
        if got != value:
            problems.append(f"{name} reads {got:#04x} after reset, not {value:#04x}")
    ports = {"bias": 8, "trim": 32, "tc": 0, "tap": 0x1FF, "cal_en": 0, "cal_swap": 0, "cal_strobe": 0, "fe_req": 0,
             "cal_done": 0, "cal_timeout": 0, "seq_done": 0, "seq_timeout": 0}
    for name, value in ports.items():
        got = int(getattr(dut, name).value)
        if got != value:
            problems.append(f"port {name} is {got:#x} after reset, not {value:#x}")
    return problems


async def registers_write_read(lane):
    dut = lane.dut
    problems = []
    writable = {"BIAS": (0xF3, 0x3), "TRIM_DEFAULT": (0xE9, 0x29), "TAP_DEFAULT": (0x07, 0x07),
                "SETTLE": (0xC4, 0xC4), "DECIDE": (0x3B, 0x3B), "TAP_SETTLE": (0x81, 0x81),
                "CAL_LIMIT": (0x5A, 0x5A), "FE_LIMIT": (0xA5, 0xA5), "PATTERN": (0x96, 0x96),
                "CM_WAIT": (0x5C, 0x5C),
                "CONTROL": (0x02, 0x02)}
    for name, (value, expected) in writable.items():
        await lane.write(name, value)
        got = await lane.read(name)
        if got != expected:
            problems.append(f"{name} reads {got:#04x} after writing {value:#04x}, not {expected:#04x}")
    if int(dut.bias.value) != 0x3:
        problems.append(f"port bias is {int(dut.bias.value)} after writing 3")

    for name in ("STATUS", "TRIM", "ERRORS", "CODE_A", "CODE_B"):
        before = await lane.read(name)
        await lane.write(name, before ^ 0x3F)
        got = await lane.read(name)
        if got != before:
            problems.append(f"read-only {name} moved from {before:#04x} to {got:#04x} on a write")
    for name, (value, expected) in writable.items():
        got = await lane.read(name)
        if got != expected:
            problems.append(f"{name} changed to {got:#04x} while other registers were written")
    return problems


async def tap_clamp(lane):
    dut = lane.dut
    problems = []
    for value, expected in ((5, 5), (0, 0), (11, 11), (12, 12), (13, 12), (15, 12), (0xFF, 12), (0x13, 12)):
        await lane.write("TAP", value)
        await lane.cycles(2)
        got = await lane.read("TAP")
        port = plant_model.tap_code(int(dut.tap.value))
        if got != expected or port != expected:
            problems.append(f"TAP write {value:#04x} reads {got}, port code {port}, not {expected}")
    for value, expected in ((3, 3), (12, 12), (13, 12), (0xF0, 12)):
        await lane.write("TAP_DEFAULT", value)
        got = await lane.read("TAP_DEFAULT")
        if got != expected:
            problems.append(f"TAP_DEFAULT write {value:#04x} reads {got}, not {expected}")
    return problems


CHECKS = {
    "prbs_generator": prbs_generator, "gearbox_order": gearbox_order, "gearbox_pattern": gearbox_pattern,
    "prbs_checker_count": prbs_checker_count, "prbs_checker_saturate": prbs_checker_saturate,
    "registers_defaults": registers_defaults, "registers_write_read": registers_write_read,
    "tap_clamp": tap_clamp,
}


def check_case(case):
    async def run(dut):
        lane = Lane(dut)
        await lane.reset()
        problems = await CHECKS[case["kind"]](lane)
        record({"case": case["name"], "kind": case["kind"], "passed": not problems, "problems": problems})
        assert not problems, "; ".join(problems)
    return run


# REGISTRATION

for _case in logic_cases.CASES:
    _run = training_case(_case) if _case["kind"] == "training" else check_case(_case)
    _run.__name__ = _run.__qualname__ = _case["name"]
    globals()[_case["name"]] = cocotb.test(name=_case["name"])(_run)

assert set(ADDRESS) == set(RESET_VALUES)
