import math

import numpy as np
import pytest

from donbridge import deemph_bench as bench
from donbridge.measure import MeasureError
from donbridge.spice import SimulationError

CELLS = 32
CELL_VOLTS = 6.2e-3  # differential volts of one cell's current at the pads


def linear_driver(taps, offset=0.0, post_sign=-1):
    """Differential pad voltage of every state of an ideal driver: 32 - k cells on main, k on the post tap."""
    states = {}
    for code in range(taps + 1):
        for main, post in bench.STATES:
            weight = (CELLS - code) * (2 * main - 1) + post_sign * code * (2 * post - 1)
            states[(code, main, post)] = CELL_VOLTS * weight + offset
    return states


def ideal_db(code):
    return 20 * math.log10(CELLS / (CELLS - 2 * code))


def waveform(states, order, step=5e-12, ripple=0.0):
    """Pad voltages that hold each state's level for one HOLD, with an overshoot early in each hold."""
    time = np.arange(0, len(order) * bench.HOLD + step / 2, step)
    # a state's hold ends at its last instant, where the next edge starts
    index = np.clip(np.ceil(time / bench.HOLD).astype(int) - 1, 0, len(order) - 1)
    target = np.array([states[order[k]] for k in index])
    into = time - index * bench.HOLD
    settled = target + 0.05 * np.exp(-into / 30e-12) + ripple * np.sin(2 * np.pi * time / 2.4e-9)
    common = 0.35
    return {"time": time, "v(txp)": common + settled / 2, "v(txn)": common - settled / 2}


# TAP PINS

def core_text(pins):
    header = ".subckt driver_core main mainb post postb " + " ".join(pins[:6])
    rest = "\n".join("+ " + " ".join(pins[start:start + 6]) for start in range(6, len(pins), 6))
    return f"* core\n{header}\n{rest}\n+ txp txn vdd vss\nXpre0 main mainb post postb tap0 a b c d vdd vss predrv\n.ends\n"


@pytest.mark.parametrize("count", [11, 12])
def test_tap_count_reads_the_pins(count):
    assert bench.tap_count(core_text([f"tap{cell}" for cell in range(count)] + ["t0", "t1"])) == count


def test_tap_count_of_the_driver():
    text = bench.CORE.read_text()
    pins = bench.subckt_pins(text, "driver_core")
    assert bench.tap_count(text) == sum(1 for pin in pins if pin.startswith("tap"))


@pytest.mark.parametrize("pins", [["tap0", "tap1", "tap3"], ["tap1", "tap2"], ["t0", "t1"]])
def test_tap_pins_with_a_gap_fail(pins):
    with pytest.raises(SimulationError):
        bench.tap_count(core_text(pins))


def test_missing_core_fails():
    with pytest.raises(SimulationError):
        bench.tap_count(".subckt driver main mainb tap0\n.ends\n")


# SCHEDULE AND DECK

@pytest.mark.parametrize("taps", [11, 12])
def test_schedule_holds_every_state_once_and_moves_one_line(taps):
    order = bench.schedule(taps)
    assert sorted(order) == sorted((code, main, post) for code in range(taps + 1) for main, post in bench.STATES)
    for before, after in zip(order, order[1:]):
        moved = sum(1 for old, new in zip(before, after) if old != new)
        assert moved == 1, (before, after)


def test_pwl_holds_each_level_through_its_hold():
    levels = [1, 0, 0, 1, 1, 0]
    text = bench.pwl_levels(levels, 0.7)
    values = [float(field) for field in text[4:-1].split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    for index, level in enumerate(levels):
        for share in (0.5, 0.99):
            assert np.interp((index + share) * bench.HOLD, times, volts) == pytest.approx(0.7 * level)


def test_deck_drives_every_tap_pin():
    body = bench.bench_body(32, 0.7, 12)
    driver = next(line for line in body.splitlines() if line.startswith("xdrv "))
    assert " tap11 " in driver and " tap12 " not in driver
    assert "v_tap11 tap11 0 pwl(" in body
    tran = next(line for line in body.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(52 * bench.HOLD)


# LEVELS AND DECIBELS

@pytest.mark.parametrize("offset", [0.0, 0.012, -0.03])
def test_known_ladder(offset):
    taps = 11
    found = bench.figures(linear_driver(taps, offset), taps)
    for code in range(taps + 1):
        assert found[f"db_code{code}"] == pytest.approx(ideal_db(code), abs=1e-9)
    assert found["min_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["max_db"] == pytest.approx(ideal_db(11), abs=1e-9)
    assert found["max_step_db"] == pytest.approx(ideal_db(11) - ideal_db(10), abs=1e-9)
    assert found["reversals"] == 0
    assert found["swing_mvppd_code0"] == pytest.approx(2 * CELLS * CELL_VOLTS * 1e3)


def test_half_level_is_six_db():
    assert bench.decibels(0.2, 0.1) == pytest.approx(6.0206, abs=1e-4)
    assert bench.decibels(0.2, 0.05) == pytest.approx(12.0412, abs=1e-4)


def test_levels_pair_the_states():
    states = {(3, 1, 0): 0.50, (3, 0, 1): -0.30, (3, 1, 1): 0.20, (3, 0, 0): -0.04}
    transition, deemphasized = bench.levels(states, 3)
    assert transition == pytest.approx(0.40)
    assert deemphasized == pytest.approx(0.12)


def test_wrong_sign_of_the_post_tap_shows():
    # cells that add the post bit instead of subtracting it give negative de-emphasis
    found = bench.figures(linear_driver(11, post_sign=1), 11)
    assert all(found[f"db_code{code}"] < 0 for code in range(1, 12))
    assert found["reversals"] == 11
    assert found["max_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("transition, deemphasized", [(0.2, 0.0), (0.2, -0.1), (-0.2, -0.1), (0.0, 0.1),
                                                      (float("nan"), 0.1)])
def test_levels_that_are_not_positive_fail(transition, deemphasized):
    with pytest.raises(MeasureError):
        bench.decibels(transition, deemphasized)


def test_a_missing_state_fails():
    states = linear_driver(11)
    del states[(7, 0, 0)]
    with pytest.raises(MeasureError):
        bench.figures(states, 11)


# SUMMARY

@pytest.mark.parametrize("ladder, reversals", [
    ([0.0, 1.0, 2.5, 2.0, 3.0], 1),
    ([0.0, 1.0, 2.0, 2.5, 3.0], 0),
    ([0.0, 1.0, 1.0, 2.0], 1),
    ([0.0, 2.0, 1.0, 0.5, 3.0], 2),
])
def test_reversals(ladder, reversals):
    assert bench.summary(ladder)["reversals"] == reversals


@pytest.mark.parametrize("ladder, step", [
    ([0.0, 0.5, 2.3, 3.0], 1.8),
    ([0.0, 1.8, 2.3, 3.0], 1.8),
    ([0.0, 1.0, -1.5], 2.5),
    ([0.0, 1.0, 3.5], 2.5),
])
def test_largest_step_either_way(ladder, step):
    assert bench.summary(ladder)["max_step_db"] == pytest.approx(step)


def test_min_is_code_zero_and_max_is_largest():
    found = bench.summary([0.3, 1.0, -0.2, 2.0, 1.5])
    assert found["min_db"] == pytest.approx(0.3)
    assert found["max_db"] == pytest.approx(2.0)
    assert bench.summary([0.0, 2.0, 1.5])["max_db"] == pytest.approx(2.0)
    assert bench.summary([0.0, 1.5, 2.0])["max_db"] == pytest.approx(2.0)


@pytest.mark.parametrize("ladder", [[0.0], [], [0.0, float("nan"), 2.0]])
def test_short_or_garbled_ladder_fails(ladder):
    with pytest.raises(MeasureError):
        bench.summary(ladder)


# SETTLED STATES FROM THE RUN

def test_states_read_from_the_run():
    taps = 11
    order = bench.schedule(taps)
    states = linear_driver(taps, offset=0.004)
    found = bench.settled_states(waveform(states, order, ripple=3e-5), order)
    for key, level in states.items():
        assert found[key] == pytest.approx(level, abs=5e-5)
    ladder = bench.figures(found, taps)
    assert ladder["db_code11"] == pytest.approx(ideal_db(11), abs=0.01)


def test_states_in_another_order_are_told_apart():
    order = bench.schedule(11)
    states = linear_driver(11)
    data = waveform(states, order)
    swapped = list(order)
    swapped[5], swapped[6] = swapped[6], swapped[5]
    found = bench.settled_states(data, swapped)
    assert found[order[5]] == pytest.approx(states[order[6]], abs=1e-6)


@pytest.mark.parametrize("case", ["no txn", "no time", "short", "nan", "backwards", "moving", "sparse"])
def test_broken_run_fails(case):
    order = bench.schedule(11)
    data = waveform(linear_driver(11), order)
    if case == "no txn":
        del data["v(txn)"]
    elif case == "no time":
        del data["time"]
    elif case == "short":
        keep = data["time"] < 40 * bench.HOLD
        data = {name: values[keep] for name, values in data.items()}
    elif case == "nan":
        data["v(txp)"][500] = np.nan
    elif case == "backwards":
        data["time"] = data["time"][::-1].copy()
    elif case == "moving":
        data["v(txp)"] = data["v(txp)"] + 2e-3 * np.sin(2 * np.pi * data["time"] / 0.3e-9)
    elif case == "sparse":
        keep = np.arange(len(data["time"])) % 20 == 0
        keep[-1] = True
        data = {name: values[keep] for name, values in data.items()}
    with pytest.raises((SimulationError, MeasureError)):
        bench.settled_states(data, order)
