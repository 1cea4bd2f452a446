import re

import numpy as np
import pytest

from donbridge import train
from donbridge.train import TrainError

UI = train.UI


# REPLICA SWEEP

def sweep_output(volts, extra=()):
    lines = ["Doing analysis at TEMP = 25.000000"]
    lines += [f"replica {code} {value:.6g}" for code, value in enumerate(volts)]
    return "\n".join(lines + list(extra))


def falling_volts(start=0.59, stop=0.23):
    return np.linspace(start, stop, 64)


def test_replica_known_answer():
    ohms = train.replica_ohms(sweep_output(falling_volts()))
    assert len(ohms) == 64
    # 0.59 V at 350 uA on the 1 kohm calibration replica is 1686 ohm
    assert ohms[0] == pytest.approx(1685.714, rel=1e-6)
    assert ohms[-1] == pytest.approx(0.23 / 350e-6, rel=1e-6)


@pytest.mark.parametrize("damage", ["drop", "repeat", "garble", "negative"])
def test_replica_sweep_damage_fails(damage):
    volts = falling_volts()
    lines = sweep_output(volts).splitlines()
    if damage == "drop":
        del lines[20]
    elif damage == "repeat":
        lines.append(lines[20])
    elif damage == "garble":
        lines[20] = "replica 19 0.4x"
    else:
        lines[20] = "replica 19 -0.4"
    with pytest.raises(TrainError):
        train.replica_ohms("\n".join(lines))


@pytest.mark.parametrize("other", [51.5, 48.5])
def test_term_ratio_spread_known_answer(other):
    replica = [1000.0] * 64
    lines = [f"term {code} {-train.TERM_SWING / 54.0:.8g}" for code in range(64)]
    lines[7] = f"term 7 {-train.TERM_SWING / other:.8g}"
    expected = (max(54.0, other) / min(54.0, other) - 1) * 100
    assert train.term_ratio_spread_pct("\n".join(lines), replica) == pytest.approx(expected, rel=1e-5)


def test_term_ratios_are_the_half_against_a_twentieth_of_the_replica():
    replica = [1000.0] * 64
    replica[9] = 1100.0
    lines = [f"term {code} {-train.TERM_SWING / 54.0:.8g}" for code in range(64)]
    ratios = train.term_ratios("\n".join(lines), replica)
    assert ratios[0] == pytest.approx(1.08, rel=1e-6)
    assert ratios[9] == pytest.approx(54.0 / 55.0, rel=1e-6)


def test_term_ratio_spread_damage_fails():
    replica = [1000.0] * 64
    lines = [f"term {code} {-train.TERM_SWING / 54.0:.8g}" for code in range(64)]
    with pytest.raises(TrainError):
        train.term_ratio_spread_pct("\n".join(lines[:-1]), replica)
    with pytest.raises(TrainError):
        train.term_ratio_spread_pct("\n".join(lines + ["term 3 0.001"]), replica)
    with pytest.raises(TrainError):
        train.term_ratio_spread_pct("\n".join(lines[:-1] + ["term 63 zero"]), replica)


# CALIBRATION CODE

def test_calibration_code_first_below_after_above():
    replica = np.linspace(1500, 700, 64)
    expected = int(np.flatnonzero(replica < 1000)[0])
    assert train.calibration_code(replica) == expected
    assert replica[expected - 1] > 1000 > replica[expected]


def test_calibration_code_out_of_range_fails():
    with pytest.raises(TrainError, match="already reads below"):
        train.calibration_code(np.linspace(900, 500, 64))
    with pytest.raises(TrainError, match="never falls"):
        train.calibration_code(np.linspace(1900, 1100, 64))
    with pytest.raises(TrainError):
        train.calibration_code(np.linspace(1500, 700, 63))


# OUTPUT NETWORK

def network_impedance(frequency, resistance=95.0, capacitance=200e-15, load=100.0):
    return 1 / (1 / resistance + 2j * np.pi * frequency * capacitance + 1 / load)


FREQUENCY = np.logspace(6, np.log10(40e9), 93)


def test_output_network_known_answer():
    result = train.output_network(FREQUENCY, network_impedance(FREQUENCY))
    assert np.allclose(result["conductance"], 1 / 95.0, rtol=1e-9)
    assert np.allclose(result["capacitance"], 200e-15, rtol=1e-9)
    assert result["zdiff"] == pytest.approx(95.0, rel=1e-4)
    assert result["resistance_8g"] == pytest.approx(95.0, rel=1e-9)
    assert result["capacitance_8g"] == pytest.approx(200e-15, rel=1e-9)
    assert result["load_impedance"].real == pytest.approx(95 * 100 / 195, rel=1e-4)


def test_return_loss_of_a_plain_resistor():
    result = train.output_network(FREQUENCY, network_impedance(FREQUENCY, 80.0, 1e-18))
    # 80 ohm against 100 ohm: |gamma| = 20 / 180
    assert result["rl_4g"] == pytest.approx(-20 * np.log10(20 / 180), abs=0.01)
    assert result["rl_8g"] == pytest.approx(-20 * np.log10(20 / 180), abs=0.01)


def test_return_loss_bands_take_their_worst():
    result = train.output_network(FREQUENCY, network_impedance(FREQUENCY, 100.0, 300e-15))

    def loss(f):
        z = 1 / (1 / 100 + 2j * np.pi * f * 300e-15)
        return -20 * np.log10(abs((z - 100) / (z + 100)))

    grid = FREQUENCY
    assert result["rl_4g"] == pytest.approx(loss(grid[grid <= 4e9][-1]), rel=1e-6)
    assert result["rl_8g"] == pytest.approx(loss(grid[grid <= 8e9][-1]), rel=1e-6)


def test_output_network_garbled_fails():
    z = network_impedance(FREQUENCY)
    with pytest.raises(TrainError):
        train.output_network(FREQUENCY, z[:-1])
    with pytest.raises(TrainError):
        train.output_network(FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, z))
    with pytest.raises(TrainError):
        train.output_network(FREQUENCY[FREQUENCY < 5e9], z[FREQUENCY < 5e9])
    with pytest.raises(TrainError):
        train.output_network(FREQUENCY, -z)


# SUPPLY SENSITIVITY

def test_supply_sensitivity_known_answer():
    assert train.supply_sensitivity(complex(0.1, 0.001), 0.2) == pytest.approx(0.5)
    assert train.supply_sensitivity(complex(-0.1, 0.0), 0.2) == pytest.approx(-0.5)


def test_supply_sensitivity_garbled_fails():
    with pytest.raises(TrainError):
        train.supply_sensitivity(complex(0.1, 0.0), -0.2)
    with pytest.raises(TrainError):
        train.supply_sensitivity(complex(0.1, 0.1), 0.2)
    with pytest.raises(TrainError):
        train.supply_sensitivity(complex(np.nan, 0.0), 0.2)


def test_echoed_lines():
    output = "Note: x\nstatic 0.45 0.25\nsupply 1e-3 -2e-6\n"
    assert train.echoed(output, "static", 2) == [0.45, 0.25]
    assert train.echoed(output, "supply", 2) == [1e-3, -2e-6]
    with pytest.raises(TrainError):
        train.echoed(output + "static 0.45 0.25\n", "static", 2)
    with pytest.raises(TrainError):
        train.echoed(output, "static", 3)
    with pytest.raises(TrainError):
        train.echoed("static 0.45 x\n", "static", 2)
    with pytest.raises(TrainError):
        train.echoed("", "static", 2)


# STEP

def test_cell_current_known_answer():
    # 200 mV across 100 ohm || 100 ohm is 4 mA, 125 uA a cell
    assert train.cell_current(0.2, complex(50.0, 0.1)) == pytest.approx(125e-6, rel=1e-9)
    with pytest.raises(TrainError):
        train.cell_current(-0.2, 50.0)
    with pytest.raises(TrainError):
        train.cell_current(0.2, -50.0)


def test_step_levels_known_answer():
    time = np.linspace(0, 600e-12, 601)
    diff = np.where(time < 300e-12, 0.2, -0.2)
    assert train.step_levels(time, diff, (250e-12, 600e-12)) == pytest.approx([0.2, -0.2])
    with pytest.raises(TrainError):
        train.step_levels(time, diff, (1e-12,))


def near(f, scale=1.0, resistance=45.0, capacitance=300e-15):
    return resistance / (1 + 2j * np.pi * np.asarray(f) * resistance * capacitance * scale)


def synthetic_edge(edge, scale=1.0, centre=200e-12, falling=False):
    grid, volts = train.edge_step(edge, lambda f: near(f, scale))
    time = np.arange(0, 500e-12, 0.25e-12)
    shifted = np.interp(time - centre, grid, volts)
    before = np.interp(-edge / 2, grid, volts)
    normal = (shifted - before) / (45.0 - before)
    volts = 0.2 * (2 * normal - 1)
    return time, (-volts if falling else volts)


def test_edge_step_levels_and_timing():
    grid, volts = train.edge_step(20e-12, near)
    assert np.interp(0.5e-9, grid, volts) == pytest.approx(45.0, rel=1e-3)
    assert np.interp(-0.2e-9, grid, volts) == pytest.approx(0.0, abs=0.05)
    bare, current = train.edge_step(20e-12, lambda f: np.ones(len(f), dtype=complex))
    assert np.interp(0.0, bare, current) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(-10e-12, bare, current) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(10e-12, bare, current) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("edge, scale", [(5e-12, 1.0), (20e-12, 0.7), (30e-12, 0.5)])
def test_fit_edge_known_answer(edge, scale):
    time, volts = synthetic_edge(edge, scale)
    found, found_scale, error = train.fit_edge(time, volts, -0.2, 0.2, near, 250e-12)
    assert found == pytest.approx(edge, abs=1.1e-12)
    assert found_scale == pytest.approx(scale, abs=0.051)
    assert error < 0.01
    time, volts = synthetic_edge(edge, scale, falling=True)
    found, found_scale, _ = train.fit_edge(time, -volts, -0.2, 0.2, near, 250e-12)
    assert found == pytest.approx(edge, abs=1.1e-12)
    assert found_scale == pytest.approx(scale, abs=0.051)


def test_fit_edge_garbled_fails():
    time, volts = synthetic_edge(20e-12)
    with pytest.raises(TrainError, match="crosses"):
        train.fit_edge(time, np.where(time > 350e-12, -0.2, volts), -0.2, 0.2, near, 250e-12)
    with pytest.raises(TrainError, match="swing"):
        train.fit_edge(time, volts, 0.2, 0.2, near, 250e-12)
    with pytest.raises(TrainError, match="window"):
        train.fit_edge(time[time > 170e-12], volts[time > 170e-12], -0.2, 0.2, near, 250e-12)


def test_worst_variation_both_orders():
    assert train.worst_variation(3.0, 24.0) == 24.0
    assert train.worst_variation(24.0, 3.0) == 24.0


def test_source_names_the_commit():
    text = train.source("make plants")
    assert text.startswith("make plants at ")
    assert re.search(r" at [0-9a-f]{40}", text)


def test_the_last_attempt_drops_only_the_shunt():
    assert "rshunt" in train.OPTIONS and "rshunt" not in train.UNSHUNTED_OPTIONS
    assert train.UNSHUNTED_OPTIONS.split() == [word for word in train.OPTIONS.split() if not word.startswith("rshunt")]
    assert train.KLU_OPTIONS.split()[1] == "klu"


def test_attempts_go_on_until_one_runs_and_fail_after_the_last(monkeypatch, tmp_path):
    tried = []

    def fake_run(name, text, folder, tstop=None, raw=None):
        option = next(line for line in text.splitlines() if line.startswith(".option"))
        tried.append(option)
        if option != train.UNSHUNTED_OPTIONS:
            raise train.SimulationError("no operating point")
        return "output", {"time": [0.0]}

    monkeypatch.setattr(train.spice, "run", fake_run)
    monkeypatch.setattr(train.segments, "includes", lambda folder, netlist, tap_code, levels: ([], []))
    monkeypatch.setattr(train, "solver_retries", [])
    lines = ["* deck", train.OPTIONS, ".tran 1p 10p"]
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    result = train.attempts("run", "title", lines, header, netlist, tmp_path, 0,
                            (train.KLU_OPTIONS, train.OPTIONS, train.UNSHUNTED_OPTIONS))
    assert result[0] == "output"
    assert tried == [train.KLU_OPTIONS, train.OPTIONS, train.UNSHUNTED_OPTIONS]
    assert train.solver_retries == ["run", "run"]
    tried.clear()
    with pytest.raises(train.SimulationError):
        train.attempts("run", "title", lines, header, netlist, tmp_path, 0, (train.KLU_OPTIONS, train.OPTIONS))
    assert tried == [train.KLU_OPTIONS, train.OPTIONS]


# SEQUENCER FLAGS

def test_a_clean_training_passes_its_flags():
    train.check_flags({"cal_done": 1, "cal_timeout": 0, "seq_timeout": 0})


@pytest.mark.parametrize("flags", [
    {"cal_done": 0, "cal_timeout": 1, "seq_timeout": 0},
    {"cal_done": 1, "cal_timeout": 0, "seq_timeout": 1},
    {"cal_done": 0, "cal_timeout": 0, "seq_timeout": 0},
])
def test_a_time_out_stops_the_bench(flags):
    with pytest.raises(TrainError, match="timed out"):
        train.check_flags(flags)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_trained_codes_need_every_flag(monkeypatch, tmp_path, damage):
    from donbridge import rtl
    result = {"trim_code": 33, "tap_code": 10, "cal_done": 1, "cal_timeout": 0, "seq_timeout": 0}
    if damage == "missing":
        del result["cal_done"]
    else:
        result["seq_timeout"] = "no"
    monkeypatch.setattr(rtl, "train", lambda plant, folder: dict(result))
    with pytest.raises(TrainError):
        train.trained_codes(tmp_path / "plant.json", tmp_path)


def test_trained_codes_return_the_flags(monkeypatch, tmp_path):
    from donbridge import rtl
    result = {"trim_code": 33, "tap_code": 10, "cal_done": 1, "cal_timeout": 0, "seq_timeout": 0}
    monkeypatch.setattr(rtl, "train", lambda plant, folder: dict(result))
    assert train.trained_codes(tmp_path / "plant.json", tmp_path) == (
        33, 10, {"cal_done": 1, "cal_timeout": 0, "seq_timeout": 0})
