import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from donbridge import logic_cases
from donbridge import plant as plant_model
from donbridge.prbs import prbs7
from lane_harness import (ADDRESS, CLK2G_PS, RESET_VALUES, SOURCE_SHIFT, SOURCES, STATUS_BITS, Lane, now_ps, record,
                          train)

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
        # sweep A's crossing stands when sweep B times out, and CODE_B is only set by a pass
        in_b = case["timeout_sweep"] == "b"
        code_a = plant.sweep(0) if in_b else 0
        if "cal_limit" not in case and (plant.sweep(0) is None) == in_b:
            problems.append(f"the case expects a time-out in sweep {case['timeout_sweep']}, but the plant's "
                            f"sweeps cross at {plant.sweep(0)} and {plant.sweep(1)}")
        if (outcome["code_a"], outcome["code_b"]) != (code_a, 0):
            problems.append(f"CODE_A and CODE_B read {outcome['code_a']} and {outcome['code_b']} after a time-out "
                            f"in sweep {case['timeout_sweep']}, not {code_a} and 0")
        if outcome["swaps"] != ([0, 1] if in_b else [0]):
            problems.append(f"cal_swap took {outcome['swaps']} over the strobes for a time-out in sweep "
                            f"{case['timeout_sweep']}")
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

    # cal_en falls on the clock edge that raises cal_done or cal_timeout
    ends = outcome["cal_ends"]
    if len(outcome["cal_en_rises"]) != 1 or len(outcome["cal_en_falls"]) != 1 or len(ends) != 1:
        problems.append(f"cal_en rose at cycles {outcome['cal_en_rises']} and fell at {outcome['cal_en_falls']}, "
                        f"calibration ended at {ends}; each once expected")
    elif outcome["cal_en_falls"][0] != ends[0][0]:
        problems.append(f"cal_en fell at cycle {outcome['cal_en_falls'][0]}, {ends[0][1]} rose at {ends[0][0]}")

    # search, which times out wherever a case lists its requests
    if "requests" in case:
        if not outcome["seq_timeout"] or outcome["seq_done"]:
            problems.append(f"expected seq_timeout, got seq_done={outcome['seq_done']} "
                            f"seq_timeout={outcome['seq_timeout']}")
        if outcome["tap_code"] != logic_cases.TAP_DEFAULT or outcome["tap_port"] != logic_cases.TAP_DEFAULT:
            problems.append(f"tap {outcome['tap_code']} (port {outcome['tap_port']}) is not the default "
                            f"{logic_cases.TAP_DEFAULT} after a time-out")
        if outcome["requests"] != case["requests"]:
            problems.append(f"fe_req came at tap codes {outcome['requests']}, not {case['requests']}")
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

    # ports left idle
    if outcome["ports_high"]:
        problems.append(f"{', '.join(outcome['ports_high'])} still high after training")
    if outcome["tc_port"] != 0:
        problems.append(f"tc is {outcome['tc_port']} after training, not 0")

    # source during the search
    if case.get("source", "prbs") != "prbs":
        if len(outcome["search_words"]) != len(outcome["requests"]) or not outcome["requests"]:
            problems.append(f"{len(outcome['search_words'])} words watched for {len(outcome['requests'])} requests")
        for group in outcome["search_words"]:
            if not prbs7_run(group):
                problems.append(f"words {[f'{word:08x}' for word in group]} at a request are no PRBS7 run")
                break
        if outcome["word_after"] != case.get("data_word", 0):
            problems.append(f"word {outcome['word_after']:08x} after training, not the data input")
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
        outcome = await train(lane, plant, case.get("far_end", "normal"), writes, source=case.get("source", "prbs"),
                              data=case.get("data_word", 0))
        problems = judge_training(case, plant, outcome)
        entry.update({"passed": not problems, "problems": problems, "cal_timeout": outcome["cal_timeout"],
                      "seq_timeout": outcome["seq_timeout"], "trim_code": outcome["trim_code"],
                      "tap_code": outcome["tap_code"], "code_a": outcome["code_a"], "code_b": outcome["code_b"],
                      "cycles": outcome["cycles"], "plant_source": plant.source,
                      "cal_en_falls": outcome["cal_en_falls"], "cal_ends": outcome["cal_ends"],
                      "ports_high": outcome["ports_high"]})
        record(entry)
        assert not problems, "; ".join(problems)
    return run


# DATA PATH

PRBS7_WORDS = 127    # 127 words of 32 bits make a whole number of PRBS7 periods


def prbs7_words(count):
    bits = prbs7(count * WORD_BITS)
    return [word_of(bits[index * WORD_BITS:(index + 1) * WORD_BITS]) for index in range(count)]


def prbs7_run(words):
    """True when the words follow each other in PRBS7, from any whole word."""
    expected = prbs7_words(2 * PRBS7_WORDS)
    if words[0] not in expected[:PRBS7_WORDS]:
        return False
    first = expected.index(words[0])
    return list(words) == expected[first:first + len(words)]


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
    await lane.write("CONTROL", SOURCES["pattern"] << SOURCE_SHIFT)
    await lane.cycles(3)
    problems = []
    for _ in range(32):
        await FallingEdge(dut.clk2g)
        if int(dut.d8.value) != 0x2D or int(dut.word.value) != 0x2D2D2D2D:
            problems.append(f"d8 {int(dut.d8.value):02x} and word {int(dut.word.value):08x} with pattern 2d")
            break

    # the unused source code 3 sends PRBS7
    await lane.write("CONTROL", 3 << SOURCE_SHIFT)
    words = []
    for _ in range(6):
        await FallingEdge(dut.clk500)
        words.append(int(dut.word.value))
    if not prbs7_run(words):
        problems.append(f"source 3 sent {[f'{word:08x}' for word in words]}, no PRBS7 run")
    return problems


# bits 0 and 31 alone, then words whose bytes and nibbles all differ
DATA_WORDS = (0x00000001, 0x80000000, 0x12345678, 0x9ABCDEF0, 0xFFFF0000, 0x0F1E2D3C, 0xC3A5690F, 0x7E81BD42)
DATA_LATENCY = 3    # clk2g cycles from the clk500 edge that samples data to d8 holding its bits 0 to 7


async def data_input_order(lane):
    dut = lane.dut
    await lane.write("CONTROL", SOURCES["data"] << SOURCE_SHIFT)
    serial = {}

    async def watch():
        while True:
            await FallingEdge(dut.clk2g)
            serial[round(now_ps())] = int(dut.d8.value)

    watcher = cocotb.start_soon(watch())
    sampled = []
    for word in DATA_WORDS:
        await FallingEdge(dut.clk500)
        dut.data.value = word
        await RisingEdge(dut.clk500)
        sampled.append(round(now_ps()))
    await FallingEdge(dut.clk500)
    dut.data.value = 0
    await lane.cycles(3)
    watcher.cancel()

    wrong = []
    for word, time in zip(DATA_WORDS, sampled):
        for byte in range(4):
            at = time + (DATA_LATENCY + byte) * CLK2G_PS + CLK2G_PS // 2
            if at not in serial:
                return [f"no d8 sample at {at} ps"]
            for bit in range(8):
                if (serial[at] >> bit) & 1 != (word >> (8 * byte + bit)) & 1:
                    wrong.append(f"bit {8 * byte + bit} of {word:08x} on d8[{bit}]")
    if wrong:
        return [f"{len(wrong)} of {32 * len(DATA_WORDS)} serial bits wrong, first {wrong[0]}"]
    return []


async def drive_checker(lane, words, masks=None):
    dut = lane.dut
    for word, mask in zip(words, masks or [0] * len(words)):
        await FallingEdge(dut.clk500)
        dut.chk_word.value = word ^ mask
        dut.chk_valid.value = 1
    await FallingEdge(dut.clk500)
    dut.chk_valid.value = 0
    await lane.cycles(2)


def checker_words(count, skip):
    return stream_words(prbs7(count * WORD_BITS + skip)[skip:])


def stream_words(bits):
    return [word_of(bits[index * WORD_BITS:(index + 1) * WORD_BITS]) for index in range(len(bits) // WORD_BITS)]


async def checker_state(lane):
    status = await lane.read("STATUS")
    return (status >> STATUS_BITS["chk_locked"]) & 1, await lane.read("ERRORS")


def expect_checker(problems, state, locked, errors, when):
    if state != (locked, errors):
        problems.append(f"{when}: locked {state[0]} with {state[1]} errors, not locked {locked} with {errors}")


LOCK_WORDS = 4     # error-free words after the seed word
SLIP_BITS = 8      # wrong bits in one word that drop lock


async def prbs_checker_clean(lane):
    problems = []
    await drive_checker(lane, checker_words(40, 13))
    expect_checker(problems, await checker_state(lane), 1, 0, "40 clean words")
    return problems


async def prbs_checker_single(lane):
    masks = [0] * 40
    masks[20] = 1 << 17
    problems = []
    await drive_checker(lane, checker_words(40, 29), masks)
    expect_checker(problems, await checker_state(lane), 1, 1, "one wrong bit in 40 words")
    return problems


async def prbs_checker_dead(lane):
    problems = []
    await drive_checker(lane, [0] * 40)
    expect_checker(problems, await checker_state(lane), 0, 0, "40 all-zero words")
    await drive_checker(lane, checker_words(10, 51))
    expect_checker(problems, await checker_state(lane), 1, 0, "10 clean words after the dead input")
    return problems


async def prbs_checker_seed_error(lane):
    # a wrong bit inside the seed window (bits 25 to 31) costs one more word than one outside it
    problems = []
    for bit, lock_after in ((28, LOCK_WORDS + 2), (3, LOCK_WORDS + 1)):
        await lane.write("CONTROL", 0x04)
        words = checker_words(30, 70 + bit)
        masks = [1 << bit] + [0] * (len(words) - 1)
        await drive_checker(lane, words[:lock_after - 1], masks)
        expect_checker(problems, await checker_state(lane), 0, 0, f"{lock_after - 1} words, seed bit {bit} wrong")
        await drive_checker(lane, words[lock_after - 1:lock_after])
        expect_checker(problems, await checker_state(lane), 1, 0, f"{lock_after} words, seed bit {bit} wrong")
        await drive_checker(lane, words[lock_after:])
        expect_checker(problems, await checker_state(lane), 1, 0, f"{len(words)} words, seed bit {bit} wrong")
    return problems


def wrong_bits(received, expected):
    return bin(received ^ expected).count("1")


async def prbs_checker_slip(lane):
    problems = []
    bits = list(prbs7(60 * WORD_BITS + 9))[9:]
    await drive_checker(lane, stream_words(bits[:10 * WORD_BITS]))
    expect_checker(problems, await checker_state(lane), 1, 0, "10 clean words")

    # a bit lost at a word boundary: the first word after it is wrong throughout
    boundary = 10 * WORD_BITS
    lost = stream_words(bits[:boundary] + bits[boundary + 1:])
    errors = wrong_bits(lost[10], stream_words(bits)[10])
    if errors < SLIP_BITS:
        return [f"the slipped word has only {errors} wrong bits, too few to test the slip"]
    await drive_checker(lane, lost[10:11])
    expect_checker(problems, await checker_state(lane), 0, errors, "the word after a lost bit")
    await drive_checker(lane, lost[11:10 + LOCK_WORDS])
    expect_checker(problems, await checker_state(lane), 0, errors, f"{LOCK_WORDS - 1} clean words after the slip")
    await drive_checker(lane, lost[10 + LOCK_WORDS:11 + LOCK_WORDS])
    expect_checker(problems, await checker_state(lane), 1, errors, f"{LOCK_WORDS} clean words after the slip")

    # a bit repeated 20 bits into word 20: that word is wrong in its last 12 bits, the next throughout
    repeat = 20 * WORD_BITS + 20
    stream = bits[:boundary] + bits[boundary + 1:]
    doubled = stream_words(stream[:repeat] + stream[repeat - 1:])
    clean = stream_words(stream)
    await drive_checker(lane, lost[11 + LOCK_WORDS:20])
    first = wrong_bits(doubled[20], clean[20])
    second = wrong_bits(doubled[21], clean[21])
    drop = 20 if first >= SLIP_BITS else 21
    errors += first if drop == 20 else first + second
    await drive_checker(lane, doubled[20:drop + 1])
    expect_checker(problems, await checker_state(lane), 0, errors, "the words after a repeated bit")
    await drive_checker(lane, doubled[drop + 1:drop + 1 + LOCK_WORDS])
    expect_checker(problems, await checker_state(lane), 1, errors, f"{LOCK_WORDS} clean words after the repeat")
    return problems


async def prbs_checker_count(lane):
    generator = random.Random(7)
    words = checker_words(40, 37)
    masks = [0] * len(words)
    masks[5] = 1
    masks[7] = 1 << 31
    masks[8] = 0b111
    masks[11] = sum(1 << index for index in generator.sample(range(32), SLIP_BITS - 1))
    masks[14] = 0x7F << 25
    for index in range(20, 39, 3):
        masks[index] = 1 << generator.randrange(32)
    expected = sum(bin(mask).count("1") for mask in masks)
    problems = []
    await drive_checker(lane, words, masks)
    expect_checker(problems, await checker_state(lane), 1, expected, "words with up to 7 wrong bits")

    # one more wrong bit in a word drops lock, and that word's errors still count
    more = checker_words(41, 37)[40:]
    mask = sum(1 << index for index in generator.sample(range(32), SLIP_BITS))
    await drive_checker(lane, more, [mask])
    expect_checker(problems, await checker_state(lane), 0, expected + SLIP_BITS, "a word with 8 wrong bits")
    return problems


async def prbs_checker_saturate(lane):
    words = checker_words(45, 5)
    mask = 0x0101010F    # 7 wrong bits, one short of a slip
    masks = [0] * (LOCK_WORDS + 1) + [mask] * (len(words) - LOCK_WORDS - 1)
    problems = []
    await drive_checker(lane, words, masks)
    expect_checker(problems, await checker_state(lane), 1, 255, f"{7 * (len(words) - LOCK_WORDS - 1)} errors")
    await lane.write("CONTROL", 0x04)
    expect_checker(problems, await checker_state(lane), 0, 0, "a clear")
    await drive_checker(lane, checker_words(10, 90))
    expect_checker(problems, await checker_state(lane), 1, 0, "a clean stream after the clear")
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
                "CONTROL": (0xF2, 0x10)}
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
    "data_input_order": data_input_order,
    "prbs_checker_clean": prbs_checker_clean, "prbs_checker_single": prbs_checker_single,
    "prbs_checker_dead": prbs_checker_dead, "prbs_checker_seed_error": prbs_checker_seed_error,
    "prbs_checker_slip": prbs_checker_slip,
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
