import re

import cocotb
from cocotb.triggers import RisingEdge, Timer

from donbridge.rtl import ROOT
from lane_harness import Lane, record

UNKNOWN = set("xXzZuUwW-")


def top_outputs():
    text = (ROOT / "rtl" / "tx_top.sv").read_text()
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]+\]\s*)?(\w+)", text, re.MULTILINE)
    if not names:
        raise AssertionError("no output found in rtl/tx_top.sv")
    return names


def unknown_bits(dut):
    counts = {}
    for name in top_outputs():
        text = str(getattr(dut, name).value)
        count = sum(character in UNKNOWN for character in text)
        if count:
            counts[name] = count
    return counts


def finish(name, counts, problems=()):
    total = sum(counts.values())
    problems = [f"{port} has {count} unknown bit(s)" for port, count in counts.items()] + list(problems)
    record({"case": name, "kind": "reset", "passed": not problems, "unknown_bits": total, "problems": problems})
    assert not problems, "; ".join(problems)


@cocotb.test(name="reset_clock_stopped")
async def reset_clock_stopped(dut):
    # clk2g never toggles: rstb alone must define every output
    Lane(dut).idle_inputs()
    await Timer(5, unit="ns")
    finish("reset_clock_stopped", unknown_bits(dut))


@cocotb.test(name="reset_clock_stopped_after_run")
async def reset_clock_stopped_after_run(dut):
    lane = Lane(dut)
    await lane.reset()
    await lane.write("TAP", 4)
    await lane.write("CONTROL", 0x09)
    await lane.cycles(40)
    await RisingEdge(dut.clk2g)
    lane.clock.stop()
    dut.clk2g.value = 1
    dut.rstb.value = 0
    await Timer(5, unit="ns")
    counts = unknown_bits(dut)
    problems = []
    if not counts:
        state = {"tap": int(dut.tap.value), "d8": int(dut.d8.value), "word": int(dut.word.value)}
        if state != {"tap": 0x1FF, "d8": 0, "word": 0}:
            problems.append(f"with the clock stopped, reset left {state}")
    finish("reset_clock_stopped_after_run", counts, problems)
