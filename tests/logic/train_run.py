import json
import os

import cocotb

from donbridge import plant as plant_model
from lane_harness import Lane, train


@cocotb.test(name="train_run")
async def train_run(dut):
    plant = plant_model.load(os.environ["DONBRIDGE_PLANT"])
    outcome = await train(Lane(dut), plant)
    found_a = outcome["cal_done"] or 1 in outcome["swaps"]
    result = {
        "corner": plant.corner,
        "plant_source": plant.source,
        "trim_code": outcome["trim_code"],
        "tap_code": outcome["tap_code"],
        "cal_done": outcome["cal_done"],
        "cal_timeout": outcome["cal_timeout"],
        "seq_timeout": outcome["seq_timeout"],
        "code_a": outcome["code_a"] if found_a else None,
        "code_b": outcome["code_b"] if outcome["cal_done"] else None,
        "trace": outcome["trace"],
        "answers": outcome["answers"],
        "protocol": outcome["protocol"] + outcome["far_end_errors"],
    }
    with open(os.environ["DONBRIDGE_TRAIN_OUT"], "w") as handle:
        json.dump(result, handle, indent=1)
    assert outcome["finished"], "training did not end within its cycle limit"
