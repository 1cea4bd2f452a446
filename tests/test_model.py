import json
from dataclasses import replace

import numpy as np
import pytest

from donbridge import channel, measure, model
from donbridge.model import ModelError, Parameters
from donbridge.prbs import prbs7

UI = model.UI
STEP = UI / model.STEPS_PER_UI
FLAT = 50.0                     # ohm, far-end volts per ampere of a flat test transfer
BITS = prbs7(208)

VALUES = dict(corner="tt", cell_current=125e-6, edge=20e-12, frequency=(1e6, 1e11), conductance=(0.01, 0.01),
              capacitance=(150e-15, 150e-15), capacitance_scale=1.0, ripple=5e-3, supply_sensitivity=0.5)


def network(resistance, capacitance):
    return dict(conductance=(1 / resistance, 1 / resistance), capacitance=(capacitance, capacitance))


def parameters(**changes):
    return Parameters(**(VALUES | changes))


def flat(f):
    return np.full(len(f), FLAT, dtype=complex)


def level_at_bit(time, volts, k, edge):
    """Sample in the middle of bit k's current pulse on a flat transfer."""
    return np.interp(edge + (k + 0.5) * UI, time, volts)


# LEVELS ON A FLAT TRANSFER

@pytest.mark.parametrize("code", [0, 4, 11])
def test_levels_of_runs_and_transitions(code):
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0])
    time, volts = model.waveform(parameters(), bits, code, transfer=flat)
    unit = VALUES["cell_current"] * FLAT
    b = 2 * bits - 1
    for k in range(len(bits)):
        previous = b[k - 1] if k else -1
        expected = unit * ((32 - code) * b[k] - code * previous)
        assert level_at_bit(time, volts, k, VALUES["edge"]) == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_post_tap_sign_and_size_at_code_11():
    bits = np.array([0, 0, 1, 1, 1, 1, 0, 0])
    time, volts = model.waveform(parameters(), bits, 11, transfer=flat)
    unit = VALUES["cell_current"] * FLAT
    transition = level_at_bit(time, volts, 2, VALUES["edge"])
    run = level_at_bit(time, volts, 4, VALUES["edge"])
    assert transition == pytest.approx(32 * unit, rel=1e-6)
    assert run == pytest.approx(10 * unit, rel=1e-6)
    assert level_at_bit(time, volts, 7, VALUES["edge"]) == pytest.approx(-10 * unit, rel=1e-6)


def test_pulse_sits_in_its_own_unit_interval():
    time, pulse = model.pulse_response(parameters(edge=10e-12), transfer=flat)
    half = FLAT * 0.5
    above = time[pulse > half]
    assert above[0] == pytest.approx(10e-12, abs=STEP)
    assert above[-1] == pytest.approx(10e-12 + UI, abs=STEP)
    assert pulse.max() == pytest.approx(FLAT, rel=1e-3)


def test_first_bit_starts_from_rest():
    bits = np.ones(6, dtype=int)
    time, volts = model.waveform(parameters(), bits, 5, transfer=flat)
    unit = VALUES["cell_current"] * FLAT
    assert volts[0] == pytest.approx(-(32 - 10) * unit, rel=1e-3)
    assert level_at_bit(time, volts, 0, VALUES["edge"]) == pytest.approx(32 * unit, rel=1e-6)


def test_waveform_spans_the_pattern():
    time, volts = model.waveform(parameters(), BITS[:40], 3, transfer=flat)
    assert time[0] == 0
    assert time[-1] == pytest.approx(40 * UI, rel=1e-9)
    assert len(time) == len(volts) == 40 * model.STEPS_PER_UI + 1


# CHANNEL AND OUTPUT NETWORK

def test_far_end_transfer_at_low_frequency():
    # 100 ohm at the near end, 2.5 ohm of line, 100 ohm at the far end, odd mode
    line = channel.DC_RESISTANCE * channel.LENGTH
    near = 50.0
    one_side = (near * (50 + line) / (near + 50 + line)) * 50 / (50 + line)
    value = model.far_end_transfer(np.array([1e3]), parameters(**network(100.0, 150e-15)))[0]
    assert value.real == pytest.approx(2 * one_side, rel=2e-3)
    assert abs(value.imag) < 1e-3 * abs(value)


def test_output_admittance_interpolates_on_log_frequency():
    p = parameters(frequency=(1e8, 1e10), conductance=(1 / 100, 1 / 80), capacitance=(400e-15, 200e-15))
    low, middle, high = model.output_admittance(np.array([1e3, 1e9, 1e12]), p)
    assert low.real == pytest.approx(1 / 100)
    assert middle.real == pytest.approx((1 / 100 + 1 / 80) / 2)
    assert middle.imag == pytest.approx(2 * np.pi * 1e9 * 300e-15)
    assert high.real == pytest.approx(1 / 80)
    assert high.imag == pytest.approx(2 * np.pi * 1e12 * 200e-15)
    scaled = model.output_admittance(np.array([1e9]), replace(p, capacitance_scale=0.5))[0]
    assert scaled.imag == pytest.approx(2 * np.pi * 1e9 * 150e-15)
    assert scaled.real == pytest.approx(middle.real)


def test_pulse_area_and_arrival():
    p = parameters()
    time, pulse = model.pulse_response(p)
    dc = model.far_end_transfer(np.array([1e3]), p)[0].real
    assert np.sum(pulse) * STEP == pytest.approx(dc * UI, rel=0.02)
    peak = time[np.argmax(pulse)]
    delay = channel.LENGTH * np.sqrt(channel.INDUCTANCE * channel.CAPACITANCE)
    assert delay < peak < delay + 3 * UI


def test_more_capacitance_lowers_the_eye():
    small = model.model_eye(parameters(**network(100.0, 100e-15)), BITS, 10)["height"]
    large = model.model_eye(parameters(**network(100.0, 400e-15)), BITS, 10)["height"]
    assert large < small


def test_far_end_constants_match_the_bench():
    text = (channel.ROOT / "bench/farend.spice").read_text()
    assert "Rterm inp inn 100" in text
    assert "Cpadp inp vss 200f" in text and "Cpadn inn vss 200f" in text
    assert model.FAR_RESISTANCE == 100.0 and model.FAR_CAPACITANCE == 200e-15


# EYE BY THE LANE'S MEASUREMENT

def test_model_eye_is_the_lane_measurement():
    p = parameters()
    time, volts = model.waveform(p, BITS, 10)
    result = measure.check_prbs(time, volts, BITS, UI, 0.0, 32)
    direct = measure.eye(time, volts, BITS, UI, 0.0, result["latency_ui_whole"],
                         result["first_bit"], result["last_bit"])
    ours = model.model_eye(p, BITS, 10)
    assert ours["height"] == direct["height"]
    assert ours["width_ui"] == direct["width_ui"]
    assert ours["first_bit"] == result["first_bit"] and ours["last_bit"] == result["last_bit"]


def test_model_eye_on_the_lanes_window():
    p = parameters()
    whole = model.model_eye(p, BITS, 10)
    short = model.model_eye(p, BITS, 10, window=(32, 100))
    assert short["first_bit"] == 32 and short["last_bit"] == 100
    assert short["height"] >= whole["height"]


def test_model_eye_known_ideal_pulse():
    # the ideal 2-tap pulse of the design review gives 86.7 mV at code 10
    height = model.model_eye(parameters(edge=15e-12, **network(100.0, 150e-15)), BITS, 10)["height"]
    assert height == pytest.approx(0.0867, abs=0.004)


# STATISTICAL EYE

def square_levels(bits, amplitude, slope=0.0):
    """Bit k flat at +-amplitude over [k, k + 1) UI, plus a ramp of slope V/s inside each UI."""
    time = np.arange(len(bits) * 64 + 1) * (UI / 64)
    index = np.minimum((time / UI).astype(int), len(bits) - 1)
    inside = time - (index + 0.5) * UI
    return time, amplitude * (2 * np.asarray(bits)[index] - 1) + slope * inside


def test_statistical_eye_ripple_alone():
    bits = prbs7(60)
    time, volts = square_levels(bits, 0.1)
    result = model.statistical_eye(time, volts, bits, 0, 5, 50, ripple_share=0.05, jitter=0.0)
    assert result["height"] == pytest.approx(2 * 0.1 * 0.95, rel=1e-6)


def test_statistical_eye_jitter_alone():
    bits = prbs7(60)
    slope = 10e-3 / 1e-12
    time, volts = square_levels(bits, 0.1, slope)
    result = model.statistical_eye(time, volts, bits, 0, 5, 50, ripple_share=0.0, jitter=300e-15)
    assert result["depth"] == pytest.approx(7.034, abs=0.001)
    assert result["height"] == pytest.approx(0.2 - 2 * 7.034 * 300e-15 * slope, rel=2e-3)


@pytest.mark.parametrize("where", [10, 40])
def test_statistical_eye_finds_the_worst_one_anywhere(where):
    bits = prbs7(60)
    time, volts = square_levels(bits, 0.1)
    ones = np.flatnonzero(bits[5:51] == 1) + 5
    worst = ones[np.argmin(np.abs(ones - where))]
    volts = np.where((time >= worst * UI) & (time < (worst + 1) * UI), 0.06, volts)
    result = model.statistical_eye(time, volts, bits, 0, 5, 50, ripple_share=0.0, jitter=0.0)
    assert result["height"] == pytest.approx(0.16, rel=1e-6)


def test_statistical_eye_rejects_garbled_input():
    bits = prbs7(60)
    time, volts = square_levels(bits, 0.1)
    with pytest.raises(measure.MeasureError):
        model.statistical_eye(time, volts[:-1], bits, 0, 5, 50, 0.0)
    with pytest.raises(measure.MeasureError):
        model.statistical_eye(time, np.where(time > 1e-9, np.nan, volts), bits, 0, 5, 50, 0.0)
    with pytest.raises(measure.MeasureError):
        model.statistical_eye(time, volts, bits, 0, 5, 60, 0.0)
    with pytest.raises(measure.MeasureError):
        model.statistical_eye(time, volts, bits, 0, 5, 50, -0.1)


def test_estimate_at_1e12_is_below_the_eye():
    p = parameters(ripple=10e-3, supply_sensitivity=2.0)
    eye = model.model_eye(p, BITS, 10)["height"]
    estimate = model.eye_at_ber(p, BITS, 10)["height"]
    assert 0.9 * eye < estimate < eye


# AGREEMENT

@pytest.mark.parametrize("model_height, lane_height, expected", [(0.05, 0.04, 25.0), (0.04, 0.05, 20.0)])
def test_model_error_both_orders(model_height, lane_height, expected):
    assert model.model_error_pct(model_height, lane_height) == pytest.approx(expected)


def test_model_error_needs_an_open_lane_eye():
    with pytest.raises(measure.MeasureError):
        model.model_error_pct(0.05, -0.01)
    with pytest.raises(measure.MeasureError):
        model.model_error_pct("x", 0.05)


# PARAMETERS

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.json"
    parameters().save(path)
    assert Parameters.load(path) == parameters()


@pytest.mark.parametrize("name", list(VALUES))
def test_missing_parameter_fails(name, tmp_path):
    values = dict(VALUES)
    del values[name]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ModelError, match=name):
        Parameters.load(path)


@pytest.mark.parametrize("value", ["125u", None, float("nan"), -125e-6, 0.5, True])
def test_garbled_cell_current_fails(value):
    with pytest.raises(ModelError, match="cell_current"):
        Parameters.from_dict(VALUES | {"cell_current": value})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "cell_current": ')
    with pytest.raises(ModelError, match="not JSON"):
        Parameters.load(path)
    with pytest.raises(ModelError, match="missing"):
        Parameters.load(tmp_path / "absent.json")
    with pytest.raises(ModelError, match="unknown"):
        Parameters.from_dict(VALUES | {"cell_curent": 1e-4})


@pytest.mark.parametrize("changes", [dict(frequency=(1e6,)), dict(frequency=(1e11, 1e6)),
                                     dict(conductance=(0.01, float("nan"))), dict(conductance=(0.01, -0.01)),
                                     dict(capacitance="150f"), dict(frequency=(1e6, "1e11"))])
def test_garbled_network_fails(changes):
    with pytest.raises(ModelError):
        Parameters.from_dict(VALUES | changes)


@pytest.mark.parametrize("code", [-1, 12, 5.5, "3", True])
def test_tap_code_out_of_range_fails(code):
    with pytest.raises(ModelError):
        model.tap_weights([0, 1], code)
