import json
from dataclasses import asdict, replace

import numpy as np
import pytest

from donbridge import channel, measure, model
from donbridge.model import MOVING, ModelError, Parameters, Terms
from donbridge.prbs import prbs7

UI = model.UI
STEP = model.STEP
FLAT = 50.0                     # ohm, volts per ampere of a flat test transfer
BITS = prbs7(208)
GRID = tuple(np.logspace(6, np.log10(200e9), 60))


def flat(f):
    return np.full(len(f), FLAT, dtype=complex)


def rc(resistance, capacitance):
    return 1 / (1 / resistance + 2j * np.pi * np.asarray(GRID) * capacitance)


def values(resistance=100.0, capacitance=150e-15, cell_current=125e-6, edge=20e-12, **changes):
    """Parameters of the ideal two-tap driver, with the bridge straight on the pads."""
    bridge = rc(1 / (1 / resistance + 1 / model.PAD_LOAD), capacitance)
    levels = [model.linear_terms(cell_current, code, edge).levels for code in (0, 7, 11)]
    result = dict(corner="tt", level_codes=(0, 7, 11), levels=tuple(levels), fit_codes=(7, 11),
                  delays=((0.0,) * 6,) * 2, slow_shares=((0.0,) * 6,) * 2, edges=(edge, edge),
                  slow_times=(50e-12, 50e-12), excess_capacitances=(0.0, 0.0), frequency=(1e6, 1e11),
                  conductance=(1 / resistance,) * 2, capacitance=(capacitance,) * 2, bridge_frequency=GRID,
                  bridge_magnitude=tuple(np.abs(bridge)), bridge_phase=tuple(np.unwrap(np.angle(bridge))),
                  bridge_impedance_magnitude=tuple(np.abs(bridge)),
                  bridge_impedance_phase=tuple(np.unwrap(np.angle(bridge))), ripple=5e-3, supply_sensitivity=0.5)
    return result | changes


def parameters(**changes):
    return Parameters(**values(**changes))


def terms(**changes):
    base = dict(levels=(-0.2e-3, 3.0e-3, -2.8e-3, 0.4e-3), delays=(0.0,) * 6, slow_shares=(0.0,) * 6, edge=10e-12,
                slow_time=50e-12)
    return Terms(**(base | changes))


def sample(bits, term, at):
    """y at the given times after bit 0's start, on the flat transfer."""
    volts = model.bridge_waveform(term, np.concatenate(([0, 0], bits)), flat)
    time = np.arange(len(volts)) * STEP - 2 * UI
    return np.interp(at, time, volts)


# LEVELS

@pytest.mark.parametrize("code", [0, 4, 11, 12])
def test_linear_levels_of_runs_and_transitions(code):
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0])
    term = model.linear_terms(125e-6, code, 10e-12)
    b = 2 * bits - 1
    for k in range(len(bits)):
        previous = b[k - 1] if k else -1
        expected = 125e-6 * FLAT * ((32 - code) * b[k] - code * previous)
        assert sample(bits, term, (k + 0.5) * UI) == pytest.approx(expected, rel=1e-4)


def test_each_bit_sits_at_the_level_of_its_own_key():
    bits = np.array([0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0])
    term = terms()
    for k in range(len(bits)):
        key = (bits[k - 1] if k else 0, bits[k])
        assert sample(bits, term, (k + 0.6) * UI) == pytest.approx(term.level(key) * FLAT, rel=1e-4)


def test_start_from_rest_at_the_zero_run_level():
    term = terms()
    assert sample(np.ones(4, dtype=int), term, -UI) == pytest.approx(term.level((0, 0)) * FLAT, rel=1e-4)


# DELAYS AND SLOW PARTS, ONE PATTERN AT A TIME

PATTERN_BITS = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1])


def edges_by_pattern(bits):
    found = {pattern: [] for pattern in MOVING}
    padded = np.concatenate(([0, 0], bits))
    for k in range(len(bits)):
        pattern = tuple(int(bit) for bit in padded[k:k + 3])
        if pattern in found:
            found[pattern].append(k)
    return found


def test_each_pattern_takes_its_own_delay():
    delays = (3e-12, -5e-12, 9e-12, -2e-12, 6e-12, 12e-12)
    term = terms(delays=delays)
    volts = model.bridge_waveform(term, np.concatenate(([0, 0], PATTERN_BITS)), flat)
    time = np.arange(len(volts)) * STEP - 2 * UI
    found = edges_by_pattern(PATTERN_BITS)
    for index, pattern in enumerate(MOVING):
        assert found[pattern], model.name(pattern)
        middle = (term.level(pattern[:2]) + term.level(pattern[1:])) / 2 * FLAT
        for k in found[pattern]:
            near = (time > k * UI - 20e-12) & (time < k * UI + 25e-12)
            crossed = measure._series(time[near], volts[near])
            side = crossed[1] > middle
            at = np.flatnonzero(side[1:] != side[:-1])
            assert len(at) == 1
            j = at[0]
            moment = crossed[0][j] + (middle - crossed[1][j]) / (crossed[1][j + 1] - crossed[1][j]) * STEP
            assert moment - k * UI == pytest.approx(delays[index], abs=0.05e-12), model.name(pattern)


@pytest.mark.parametrize("index", range(6))
def test_slow_part_of_one_pattern(index):
    shares = [0.0] * 6
    shares[index] = 0.3
    term = terms(slow_shares=tuple(shares), slow_time=40e-12)
    pattern = MOVING[index]
    # the three bits of the pattern and nothing after, so that its edge alone moves
    bits = np.array(list(pattern))
    before, after = term.level(pattern[:2]) * FLAT, term.level(pattern[1:]) * FLAT
    # once the fast part is done the slow part lags by the edge's own weighting of exp(u / T)
    u = np.linspace(-5e-12, 5e-12, 2001)
    lag = np.trapezoid(np.pi / 20e-12 * np.cos(np.pi * u / 10e-12) * np.exp(u / 40e-12), u)
    for offset in (10e-12, 30e-12, 55e-12):
        expected = before + (after - before) * (0.7 + 0.3 * (1 - lag * np.exp(-offset / 40e-12)))
        assert sample(bits, term, 2 * UI + offset) == pytest.approx(expected, rel=1e-3)


def test_top_node_charge_by_pattern():
    assert [model.top_node_charge(pattern, 9) for pattern in MOVING] == [18, 18, 46, 46, 0, 0]
    assert [model.top_node_charge(pattern, 0) for pattern in MOVING] == [0, 0, 64, 64, 0, 0]
    with pytest.raises(ModelError):
        model.top_node_charge((0, 0, 0), 5)


# INTERPOLATION IN THE CODE

def test_levels_interpolate_between_their_codes():
    rows = ((-4e-3, 4e-3, -4e-3, 4e-3), (-2e-3, 5e-3, -5e-3, 2e-3), (-1e-3, 4.4e-3, -4.6e-3, 1.2e-3))
    p = parameters(levels=rows)
    assert p.terms(0).levels == pytest.approx(rows[0])
    assert p.terms(7).levels == pytest.approx(rows[1])
    assert p.terms(11).levels == pytest.approx(rows[2])
    assert p.terms(3).levels == pytest.approx([a + (b - a) * 3 / 7 for a, b in zip(rows[0], rows[1])])
    assert p.terms(9).levels == pytest.approx([a + (b - a) / 2 for a, b in zip(rows[1], rows[2])])


def test_linear_levels_stay_linear_at_every_code():
    top = model.TAP_CODES[-1]
    levels = tuple(model.linear_terms(125e-6, code, 20e-12).levels for code in (0, 7, top))
    p = parameters(level_codes=(0, 7, top), levels=levels, fit_codes=(7, top))
    for code in model.TAP_CODES:
        assert p.terms(code).levels == pytest.approx(model.linear_terms(125e-6, code, 20e-12).levels, rel=1e-9)


def test_fitted_terms_interpolate_and_hold_below_the_first_fit_code():
    p = parameters(delays=((1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12), (3e-12, 2e-12, 1e-12, 0.0, -1e-12, -2e-12)),
                   edges=(10e-12, 14e-12), slow_times=(60e-12, 40e-12), excess_capacitances=(200e-15, 300e-15))
    at9 = p.terms(9)
    assert at9.delays == pytest.approx((2e-12, 2e-12, 2e-12, 2e-12, 2e-12, 2e-12))
    assert at9.edge == pytest.approx(12e-12)
    assert at9.slow_time == pytest.approx(50e-12)
    assert at9.excess_capacitance == pytest.approx(250e-15)
    for code in (0, 3, 7):
        held = p.terms(code)
        assert held.delays == pytest.approx((1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12))
        assert held.edge == pytest.approx(10e-12) and held.excess_capacitance == pytest.approx(200e-15)


def test_slow_shares_follow_the_top_node_charge():
    # base 0.1 at code 7 and 0.2 at code 11; main-only 0.01 above the base per unit of charge,
    # post-only 0.002
    def row(code, base):
        return (base + 0.01 * 2 * code, base + 0.01 * 2 * code, base + 0.002 * (64 - 2 * code),
                base + 0.002 * (64 - 2 * code), base, base)

    p = parameters(slow_shares=(row(7, 0.1), row(11, 0.2)))
    assert p.terms(7).slow_shares == pytest.approx(row(7, 0.1))
    assert p.terms(11).slow_shares == pytest.approx(row(11, 0.2))
    assert p.terms(9).slow_shares == pytest.approx(row(9, 0.15))
    assert p.terms(3).slow_shares == pytest.approx(row(3, 0.1))
    # at code 0 a main-only edge is a full edge with no top-node charge, as 010 and 101 are
    assert p.terms(0).slow_shares == pytest.approx((0.1, 0.1, 0.1 + 0.128, 0.1 + 0.128, 0.1, 0.1))


# OUTPUT NETWORK AND CHANNEL

def test_far_end_transfer_at_low_frequency():
    # 100 ohm at the near end, 2.5 ohm of line, 100 ohm at the far end, odd mode
    line = channel.DC_RESISTANCE * channel.LENGTH
    near = 50.0
    one_side = (near * (50 + line) / (near + 50 + line)) * 50 / (50 + line)
    value = model.far_end_transfer(np.array([1e3]), parameters())[0]
    assert value.real == pytest.approx(2 * one_side, rel=2e-3)
    assert abs(value.imag) < 1e-3 * abs(value)


def test_far_end_follows_the_bridge_transfer():
    p = parameters()
    half = replace(p, bridge_magnitude=tuple(value / 2 for value in p.bridge_magnitude))
    f = np.array([1e8, 4e9, 12e9])
    assert model.far_end_transfer(f, half) == pytest.approx(model.far_end_transfer(f, p) / 2, rel=1e-9)


def test_bridge_transfer_interpolation():
    p = parameters(bridge_frequency=(1e6, 1e9, 1e11), bridge_magnitude=(50.0, 50.0, 5.0), bridge_phase=(0.0, -0.1, -2.0),
                   bridge_impedance_magnitude=(50.0, 50.0, 5.0), bridge_impedance_phase=(0.0, -0.1, -2.0))
    low, middle, top, above = model.bridge_transfer(np.array([1e3, 1e10, 1e11, 4e11]), p)
    assert low == pytest.approx(50.0)
    assert abs(middle) == pytest.approx(np.sqrt(50 * 5), rel=1e-9)
    assert np.angle(middle) == pytest.approx(-0.1 - 1.9 * (1e10 - 1e9) / (1e11 - 1e9), rel=1e-9)
    assert abs(above) == pytest.approx(abs(top) / 4, rel=1e-9)


def test_swing_current_gives_back_the_excess_charge():
    f = np.array([5e9])
    value = model.swing_current(f, 100e-15, np.array([50.0 + 0j]))[0]
    assert value == pytest.approx(1 / (1 - 2j * np.pi * 5e9 * 5e-12), rel=1e-12)
    assert model.swing_current(f, 0.0, np.array([50.0 + 0j]))[0] == 1


def test_output_admittance_interpolates_on_log_frequency():
    p = replace(parameters(), frequency=(1e8, 1e10), conductance=(1 / 100, 1 / 80), capacitance=(400e-15, 200e-15))
    low, middle, high = model.output_admittance(np.array([1e3, 1e9, 1e12]), p)
    assert low.real == pytest.approx(1 / 100)
    assert middle.real == pytest.approx((1 / 100 + 1 / 80) / 2)
    assert middle.imag == pytest.approx(2 * np.pi * 1e9 * 300e-15)
    assert high.imag == pytest.approx(2 * np.pi * 1e12 * 200e-15)


def test_step_area_and_arrival():
    p = parameters()
    bits = np.array([0] * 4 + [1] * 200)
    time, volts = model.waveform(p, bits, 0)
    dc = model.far_end_transfer(np.array([1e3]), p)[0].real * 125e-6 * 32
    # skin loss keeps the far end a few percent short of its DC level after 12 ns
    assert volts[0] == pytest.approx(-dc, rel=1e-3)
    assert 0.93 * dc < volts[-1] < dc
    delay = channel.LENGTH * np.sqrt(channel.INDUCTANCE * channel.CAPACITANCE)
    crossing = time[np.flatnonzero(volts > 0)[0]] - 4 * UI
    assert delay < crossing < delay + 3 * UI


def test_more_capacitance_lowers_the_eye():
    small = model.model_eye(parameters(capacitance=100e-15), BITS, 10)["height"]
    large = model.model_eye(parameters(capacitance=400e-15), BITS, 10)["height"]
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
    height = model.model_eye(parameters(edge=15e-12), BITS, 10)["height"]
    assert height == pytest.approx(0.0867, abs=0.004)


def test_excess_capacitance_opens_the_eye_as_less_capacitance_does():
    plain = model.model_eye(parameters(capacitance=400e-15), BITS, 11)["height"]
    relieved = model.model_eye(parameters(capacitance=400e-15, excess_capacitances=(200e-15, 200e-15)), BITS, 11)
    smaller = model.model_eye(parameters(capacitance=200e-15), BITS, 11)["height"]
    assert relieved["height"] > plain
    assert relieved["height"] == pytest.approx(smaller, rel=0.03)


def test_slow_parts_close_the_eye():
    plain = model.model_eye(parameters(), BITS, 11)["height"]
    slow = model.model_eye(parameters(slow_shares=((0.2,) * 6,) * 2, slow_times=(60e-12, 60e-12)), BITS, 11)["height"]
    assert slow < plain - 0.005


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


def test_heights_fall_off_the_flat_top_by_the_slope_term():
    bits = prbs7(60)
    slope = 10e-3 / 1e-12
    time, volts = square_levels(bits, 0.1, slope)
    phases, height, depth = model.statistical_heights(time, volts, bits, 0, 5, 50, 0.0, jitter=300e-15)
    bare = model.statistical_heights(time, volts, bits, 0, 5, 50, 0.0, jitter=0.0)[1]
    inside = (phases > 0.05) & (phases < 0.95)
    # both curves are flat inside the UI with the ramp, and the jitter takes the same slope term everywhere
    assert np.allclose(bare[inside] - height[inside], 2 * depth * 300e-15 * slope, rtol=2e-3)
    assert model.statistical_eye(time, volts, bits, 0, 5, 50, 0.0, jitter=300e-15)["height"] == pytest.approx(height.max())


def test_margin_scan_bare_top_is_the_model_eye():
    scan = model.margin_scan(replace(parameters(), ripple=0.01, supply_sensitivity=0.5), BITS, 11)
    eye = model.model_eye(parameters(), BITS, 11)
    assert scan["bare"].max() == pytest.approx(eye["height"], abs=2e-4)
    assert np.all(scan["at_ber"] <= scan["bare"] + 1e-12)
    assert scan["ripple_share"] == pytest.approx(0.0025)
    assert scan["at_ber"].max() < scan["bare"].max() - 0.0025 * 0.1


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


@pytest.mark.parametrize("name", list(values()))
def test_missing_parameter_fails(name, tmp_path):
    saved = json.loads(json.dumps(asdict(parameters())))
    del saved[name]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(saved))
    with pytest.raises(ModelError, match=name):
        Parameters.load(path)


@pytest.mark.parametrize("value", [((-4e-3, "4m", -4e-3, 4e-3),) * 3, ((-4e-3, 4e-3, -4e-3),) * 3,
                                   ((-4e-3, 4e-3, -4e-3, 4e-3),) * 2, ((-4e-3, float("nan"), -4e-3, 4e-3),) * 3])
def test_garbled_levels_fail(value):
    with pytest.raises(ModelError, match="levels"):
        Parameters.from_dict(values() | {"levels": value})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "levels": ')
    with pytest.raises(ModelError, match="not JSON"):
        Parameters.load(path)
    with pytest.raises(ModelError, match="missing"):
        Parameters.load(tmp_path / "absent.json")
    with pytest.raises(ModelError, match="unknown"):
        Parameters.from_dict(values() | {"levls": 1})


@pytest.mark.parametrize("changes", [dict(frequency=(1e6,), conductance=(0.01,), capacitance=(1e-13,)),
                                     dict(frequency=(1e11, 1e6)), dict(conductance=(0.01, float("nan"))),
                                     dict(conductance=(0.01, -0.01)), dict(capacitance="150f"),
                                     dict(bridge_phase=(0.0,) * 59), dict(bridge_magnitude=(-1.0,) * 60),
                                     dict(level_codes=(7, 11)), dict(level_codes=(0, 11, 7)),
                                     dict(fit_codes=(0, 11)), dict(fit_codes=(5, 11)),
                                     dict(delays=((0.0,) * 5,) * 2), dict(slow_shares=((0.0,) * 6,)),
                                     dict(edges=(1e-12, -1e-12)), dict(slow_times=(50e-12,))])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ModelError):
        Parameters.from_dict(values() | changes)


@pytest.mark.parametrize("code", [-1, 13, 5.5, "3", True])
def test_tap_code_out_of_range_fails(code):
    with pytest.raises(ModelError):
        parameters().terms(code)
    with pytest.raises(ModelError):
        model.linear_terms(125e-6, code, 2e-12)


def test_garbled_terms_fail():
    with pytest.raises(ModelError):
        terms(levels=(0.0, 1.0, 2.0))
    with pytest.raises(ModelError):
        terms(slow_shares=(0.0,) * 5 + (float("nan"),))
    with pytest.raises(ModelError):
        terms(delays=(-300e-12,) + (0.0,) * 5)
