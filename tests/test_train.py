import re
from dataclasses import replace

import numpy as np
import pytest

from donbridge import lane, measure, stimulus, train
from donbridge.train import TrainError

UI = train.UI
LOW, HIGH = lane.PAD_CODES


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


def test_code0_levels_from_the_step_over_the_bridge_transfer(monkeypatch, tmp_path):
    network = dict(load_impedance=complex(50.0, 0.0), bridge_transfer=np.array([40.0 + 0j, 30.0 - 1j]), rl_4g=30.0,
                   rl_8g=20.0)
    monkeypatch.setattr(train, "static_run", lambda *args: (network, 0.4))
    monkeypatch.setattr(train, "return_loss_run", lambda *args: (25.0, 15.0))
    time = np.linspace(0, train.STEP_STOP, 2001)
    diff = np.where((time > train.STEP_FALL) & (time < train.STEP_RISE), -0.18, 0.2)
    monkeypatch.setattr(train, "step_run", lambda *args: (time, diff))
    driver = train.driver_model("header", "netlist", tmp_path, 32)
    assert driver["code0_levels"] == pytest.approx((-0.18 / 40, 0.2 / 40, -0.18 / 40, 0.2 / 40))
    assert driver["current"] == pytest.approx(0.4 / 50 / 32)
    monkeypatch.setattr(train, "step_run", lambda *args: (time, -diff))
    with pytest.raises(TrainError, match="data 1"):
        train.driver_model("header", "netlist", tmp_path, 32)


# BRIDGE-TO-PAD TRANSFER

def write_raw(path, frequency, vectors):
    lines = ["Title: test", "Date: now", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for row, f in enumerate(frequency):
        lines.append(f"{row}\t{f:.12e},0")
        lines += [f"\t{value[row].real:.12e},{value[row].imag:.12e}" for value in vectors.values()]
    path.write_text("\n".join(lines) + "\n")
    return path


SWEEP = np.logspace(6, np.log10(200e9), 200)


def pads(f, resistance=50.0, capacitance=300e-15):
    return 1 / (1 / resistance + 2j * np.pi * f * capacitance)


def test_bridge_network_known_answer(tmp_path, monkeypatch):
    # with the bridge on the pads, as before the output coils, both are the pads' impedance
    monkeypatch.setattr(train, "BRIDGE_NETS", ("txp", "txn"))
    transfer = pads(SWEEP)
    path = write_raw(tmp_path / "bridge.raw", SWEEP, {"v(txp)": transfer / 2, "v(txn)": -transfer / 2})
    found = train.bridge_network(path)
    assert found["bridge_transfer"] == pytest.approx(transfer, rel=1e-9)
    assert found["bridge_impedance"] == pytest.approx(transfer, rel=1e-9)
    assert found["bridge_frequency"] == pytest.approx(SWEEP)


def test_bridge_impedance_is_read_at_the_bridge_nets(tmp_path, monkeypatch):
    monkeypatch.setattr(train, "BRIDGE_NETS", ("ctrp", "ctrn"))
    transfer, inside = pads(SWEEP), pads(SWEEP, 60.0, 200e-15)
    path = write_raw(tmp_path / "bridge.raw", SWEEP, {"v(txp)": transfer, "v(txn)": 0 * transfer,
                                                      "v(ctrp)": inside / 2, "v(ctrn)": -inside / 2})
    found = train.bridge_network(path)
    assert found["bridge_transfer"] == pytest.approx(transfer, rel=1e-9)
    assert found["bridge_impedance"] == pytest.approx(inside, rel=1e-9)


def test_the_bridge_nets_are_the_coils_centre_taps():
    assert train.BRIDGE_NETS == ("xdrv.xcore.ctrp", "xdrv.xcore.ctrn")
    assert train.bridge_vectors() == ["v(txp)", "v(txn)", "v(xdrv.xcore.ctrp)", "v(xdrv.xcore.ctrn)"]
    core = (train.ROOT / "spice/driver.spice").read_text()
    assert "Xcoilp txp ctrp termp vss tcoil" in core and "Xcoiln txn ctrn termn vss tcoil" in core


@pytest.mark.parametrize("damage", ["missing", "no_txn", "no_centre_tap", "short_sweep", "negative", "nan"])
def test_bridge_network_garbled_fails(tmp_path, damage):
    transfer = pads(SWEEP)
    vectors = {"v(txp)": transfer, "v(txn)": 0 * transfer, "v(xdrv.xcore.ctrp)": transfer,
               "v(xdrv.xcore.ctrn)": 0 * transfer}
    sweep = SWEEP
    if damage == "missing":
        with pytest.raises(TrainError, match="not written"):
            train.bridge_network(tmp_path / "bridge.raw")
        return
    if damage == "no_txn":
        del vectors["v(txn)"]
    elif damage == "no_centre_tap":
        del vectors["v(xdrv.xcore.ctrn)"]
    elif damage == "short_sweep":
        sweep = SWEEP[SWEEP < 40e9]
        vectors = {name: value[SWEEP < 40e9] for name, value in vectors.items()}
    elif damage == "negative":
        vectors["v(txp)"] = -transfer
    else:
        vectors["v(txp)"] = np.where(SWEEP > 1e9, np.nan, transfer)
    with pytest.raises((TrainError, train.SimulationError)):
        train.bridge_network(write_raw(tmp_path / "bridge.raw", sweep, vectors))


# PAD FIT IN THE BENCH

def pad_driver():
    transfer = pads(SWEEP)
    return dict(bridge_frequency=SWEEP, bridge_transfer=transfer, bridge_impedance=transfer,
                code0_levels=(-4e-3, 4e-3, -4e-3, 4e-3), frequency=SWEEP[::10], conductance=np.full(20, 0.01),
                capacitance=np.full(20, 300e-15))


def pad_run_of(terms_by_code):
    from donbridge import model
    bits, windows = lane.pad_layout()
    transfer = pad_driver()["bridge_transfer"]
    volts = np.zeros(len(bits) * model.STEPS_PER_UI + 1 + 600)
    for first, last, code in windows:
        terms = terms_by_code[code]
        through = lambda f: (model.interpolated(f, SWEEP, np.abs(transfer), np.unwrap(np.angle(transfer)))
                             * model.swing_current(f, terms.excess_capacitance,
                                                   model.interpolated(f, SWEEP, np.abs(transfer),
                                                                      np.unwrap(np.angle(transfer)))))
        wave = model.bridge_waveform(terms, bits, through, 8e-9, len(volts))
        # the second code takes over in the middle of the gap as the pads see it
        start = 0 if code == windows[0][2] else lane.pad_switch(windows) * model.STEPS_PER_UI
        volts[start:] = wave[start:]
    time = np.arange(len(volts)) * model.STEP
    die = 0.7 + 1e-3 * np.sin(2 * np.pi * time / 2e-9)
    return dict(time=time, diff=volts, die=die, bits=bits, first_launch=0.0, windows=windows, groups=3, cpu_s=150.0,
                start=(2.3e-9, {}, {}))


def known_terms(code):
    from donbridge import model
    low = code == LOW
    shift = 0.0 if low else 1e-12
    return model.Terms(levels=(-2.4e-3, 5.2e-3, -5.1e-3, 2.4e-3) if low else (-1.3e-3, 4.7e-3, -4.8e-3, 1.3e-3),
                       delays=tuple(380e-12 + shift + delay for delay in (4.5e-12, -0.7e-12, 7e-12, 1e-12, -3e-12, -1e-12)),
                       slow_shares=(0.32, 0.31, 0.37, 0.36, 0.33, 0.32) if low else (0.38, 0.39, 0.26, 0.25, 0.31, 0.3),
                       edge=13e-12, slow_time=70e-12 if low else 45e-12,
                       excess_capacitance=300e-15 if low else 330e-15)


def test_pad_model_fits_each_window_at_its_code(monkeypatch, tmp_path):
    run = pad_run_of({LOW: known_terms(LOW), HIGH: known_terms(HIGH)})
    monkeypatch.setattr(train.lane, "pad_run", lambda *args, **options: run)
    fits, cpu, start, ripple = train.pad_model("header", "netlist", tmp_path, 0.7, 32, pad_driver())
    assert cpu == 150.0 and sorted(fits) == [LOW, HIGH] and start == run["start"]
    # each window spans 2.5 ns or more, more than a period of the 2 ns sine
    assert ripple == pytest.approx(2e-3, rel=1e-3)
    for code in (LOW, HIGH):
        terms, rms = fits[code]
        assert terms.levels == pytest.approx(known_terms(code).levels, rel=0.03)
        assert terms.slow_shares == pytest.approx(known_terms(code).slow_shares, abs=0.03)
        assert rms < 1e-3
    assert (tmp_path / "pad_waves.npz").is_file()


def test_pad_model_with_too_few_bits_fails(monkeypatch, tmp_path):
    run = pad_run_of({LOW: known_terms(LOW), HIGH: known_terms(HIGH)})
    run["windows"] = [(8, 30, LOW), run["windows"][1]]
    monkeypatch.setattr(train.lane, "pad_run", lambda *args, **options: run)
    with pytest.raises(TrainError, match=f"tap code {LOW}"):
        train.pad_model("header", "netlist", tmp_path, 0.7, 32, pad_driver())


def test_relative_delays_known_answer():
    from donbridge import model
    terms = model.Terms(levels=(0.0,) * 4, delays=(10e-12, 20e-12, 99e-12, -50e-12, 30e-12, 40e-12), slow_shares=(0.0,) * 6,
                        edge=10e-12, slow_time=50e-12)
    # the mean of 001, 110, 010 and 101 is 25 ps
    assert train.relative_delays(terms) == pytest.approx((-15e-12, -5e-12, 74e-12, -75e-12, 5e-12, 15e-12))


def test_parameters_and_figures_of_the_fits():
    fits = {LOW: (known_terms(LOW), 1e-3), HIGH: (known_terms(HIGH), 2e-3)}
    p = train.parameters_of("tt", pad_driver(), fits, 0.0, 0.5)
    assert p.level_codes == (0, LOW, HIGH) and p.fit_codes == (LOW, HIGH)
    assert p.levels[0] == pytest.approx((-4e-3, 4e-3, -4e-3, 4e-3))
    assert p.levels[2] == pytest.approx(known_terms(HIGH).levels)
    assert p.terms(HIGH).slow_shares == pytest.approx(known_terms(HIGH).slow_shares)
    assert p.terms(LOW).excess_capacitance == pytest.approx(300e-15)
    figures = train.fit_figures(p, fits)
    assert figures[f"tap{HIGH}_level_01_ua"] == pytest.approx(4700.0)
    assert figures[f"tap{LOW}_delay_011_ps"] == pytest.approx(7.05)
    assert figures[f"tap{HIGH}_slow_100_pct"] == pytest.approx(25.0)
    assert figures[f"tap{HIGH}_fit_rms_mv"] == pytest.approx(2.0)
    assert figures["tap0_level_10_ua"] == pytest.approx(-4000.0)


# RETURN LOSS IN BOTH DRIVER STATES

@pytest.mark.parametrize("tap0, tap12", [((21.4, 16.6), (30.0, 24.0)), ((30.0, 24.0), (21.4, 16.6)),
                                         ((21.4, 24.0), (30.0, 16.6))])
def test_return_loss_rows_take_the_worse_state(tap0, tap12):
    figures = train.return_loss_figures({0: tap0, 12: tap12})
    assert figures["rl_4g_db"] == min(tap0[0], tap12[0])
    assert figures["rl_8g_db"] == min(tap0[1], tap12[1])
    assert figures["rl_4g_tap0_db"] == tap0[0] and figures["rl_8g_tap0_db"] == tap0[1]
    assert figures["rl_4g_tap12_db"] == tap12[0] and figures["rl_8g_tap12_db"] == tap12[1]


@pytest.mark.parametrize("states", [{0: (21.4, 16.6)}, {0: (21.4, 16.6), 11: (30.0, 24.0)},
                                    {0: (21.4, float("nan")), 12: (30.0, 24.0)}, {}])
def test_return_loss_with_a_state_missing_or_garbled_fails(states):
    with pytest.raises(TrainError):
        train.return_loss_figures(states)


def test_driver_model_reads_return_loss_at_tap_codes_0_and_12(monkeypatch):
    network = dict(rl_4g=21.4, rl_8g=16.6, load_impedance=50.0, bridge_transfer=np.array([100.0 + 0j]))
    calls = []
    monkeypatch.setattr(train, "static_run", lambda *args: (dict(network), 0.4))
    monkeypatch.setattr(train, "return_loss_run", lambda *args: calls.append(args[-1]) or (30.0, 13.0))
    monkeypatch.setattr(train, "step_run", lambda *args: (np.linspace(0, 1e-9, 10), np.zeros(10)))
    monkeypatch.setattr(train, "step_levels", lambda *args: (0.2, -0.2, 0.2))
    driver = train.driver_model("header", "netlist", "folder", 32)
    assert calls == [12]
    assert driver["return_loss"] == {0: (21.4, 16.6), 12: (30.0, 13.0)}
    assert driver["rl_8g"] == 16.6


def test_return_loss_run_holds_the_top_code_and_equal_bits(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    seen = {}

    def attempts(name, title, lines, header, netlist, folder, tap_code, options, stop=None, raw=None):
        seen.update(lines="\n".join(lines), tap_code=tap_code)
        return "", {"frequency": FREQUENCY, "v(txp)": network_impedance(FREQUENCY, 80.0, 1e-18) / 2,
                    "v(txn)": -network_impedance(FREQUENCY, 80.0, 1e-18) / 2}

    monkeypatch.setattr(train, "attempts", attempts)
    low, high = train.return_loss_run("header", "netlist", "folder", 32, 12)
    assert low == pytest.approx(-20 * np.log10(20 / 180), abs=0.01) and high == pytest.approx(low, abs=0.01)
    assert seen["tap_code"] == 12
    for cell in range(12):
        assert f"v_tap{cell} tap{cell} 0 {{vdd}}" in seen["lines"]
    # main and post both at 1 from time zero, with no edge
    for name, level in (("main", 0.7), ("post", 0.7), ("mainb", 0), ("postb", 0)):
        assert f"v_{name}_src {name}_src 0 pwl(0 {level:g})" in seen["lines"]
    assert "iac txn txp dc 0 ac 1" in seen["lines"]


# RIPPLE FROM THE PAD RUN

RIPPLE_TIME = np.linspace(0, 12e-9, 12001)
RIPPLE_WINDOW = (64, 111, 12)


def bumped(*bumps):
    """0.7 V with (time, volts) bumps of 50 ps."""
    die = np.full(RIPPLE_TIME.shape, 0.7)
    for moment, volts in bumps:
        die[(RIPPLE_TIME >= moment) & (RIPPLE_TIME < moment + 50e-12)] += volts
    return die


def at_bit(bit, delay=380e-12):
    return 1e-9 + delay + bit * UI


@pytest.mark.parametrize("rise, dip", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_pad_ripple_spans_both_extremes(rise, dip):
    die = bumped((at_bit(70), rise), (at_bit(100), -dip))
    assert train.pad_ripple(RIPPLE_TIME, die, 1e-9, RIPPLE_WINDOW, 380e-12) == pytest.approx(rise + dip, rel=1e-9)


def test_pad_ripple_reads_the_window_as_the_pads_see_it():
    # 9 mV at launch bit 66, which the pads see before the window opens, and 1 mV inside it
    die = bumped((at_bit(66, 0.0), 9e-3), (at_bit(80), 1e-3))
    assert train.pad_ripple(RIPPLE_TIME, die, 1e-9, RIPPLE_WINDOW, 380e-12) == pytest.approx(1e-3, rel=1e-9)
    assert train.pad_ripple(RIPPLE_TIME, die, 1e-9, RIPPLE_WINDOW, 0.0) == pytest.approx(9e-3, rel=1e-9)
    # a bump in the pads' view of the last bit is in, one a bit later is out
    assert train.pad_ripple(RIPPLE_TIME, bumped((at_bit(111.1), 3e-3)), 1e-9, RIPPLE_WINDOW, 380e-12) == \
        pytest.approx(3e-3, rel=1e-9)
    assert train.pad_ripple(RIPPLE_TIME, bumped((at_bit(112.1), 3e-3)), 1e-9, RIPPLE_WINDOW, 380e-12) == 0


def test_pad_ripple_garbled_fails():
    die = bumped((at_bit(80), 1e-3))
    with pytest.raises(measure.MeasureError):
        train.pad_ripple(RIPPLE_TIME, np.where(RIPPLE_TIME > 6e-9, np.nan, die), 1e-9, RIPPLE_WINDOW, 380e-12)
    with pytest.raises(measure.MeasureError):
        train.pad_ripple(RIPPLE_TIME[:5000], die[:5000], 1e-9, RIPPLE_WINDOW, 380e-12)
    with pytest.raises(measure.MeasureError):
        train.pad_ripple(RIPPLE_TIME, die[:-1], 1e-9, RIPPLE_WINDOW, 380e-12)


def test_source_names_the_commit():
    text = train.source("make plants")
    assert text.startswith("make plants at ")
    assert re.search(r" at [0-9a-f]{40}", text)


def test_klu_comes_first_without_the_shunt_and_the_driver_options_follow():
    first, second, third, fourth = stimulus.DRIVER_ATTEMPTS
    assert second == train.OPTIONS == stimulus.DRIVER_OPTIONS and "rshunt=1e12" in second
    assert first.split()[1] == "klu" and "rshunt" not in first
    assert [word for word in first.split() if word != "klu"] == [word for word in second.split() if "rshunt" not in word]
    # then SPARSE bare and KLU with a lighter shunt, each otherwise the same options
    assert third == second.replace(" rshunt=1e12", "")
    assert fourth == first + " rshunt=1e10"


KLU = stimulus.DRIVER_KLU
UNSHUNTED = stimulus.DRIVER_OPTIONS.replace(" rshunt=1e12", "")


def test_attempts_go_on_until_one_runs_and_count_each_retry(monkeypatch, tmp_path):
    tried = []

    def fake_run(name, text, folder, tstop=None, raw=None):
        option = next(line for line in text.splitlines() if line.startswith(".option"))
        tried.append(option)
        if option != UNSHUNTED:
            raise train.SimulationError("no operating point")
        return "output", {"time": [0.0]}

    monkeypatch.setattr(train.spice, "run", fake_run)
    monkeypatch.setattr(train.spice, "retries", [])
    monkeypatch.setattr(train.segments, "includes", lambda folder, netlist, tap_code, levels: ([], []))
    lines = ["* deck", train.OPTIONS, ".tran 1p 10p"]
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    result = train.attempts("run", "title", lines, header, netlist, tmp_path, 0, (KLU, train.OPTIONS, UNSHUNTED))
    assert result[0] == "output"
    assert tried == [KLU, train.OPTIONS, UNSHUNTED]
    assert [name for name, _ in train.spice.retries] == ["run", "run"]
    tried.clear()
    with pytest.raises(train.SimulationError):
        train.attempts("run", "title", lines, header, netlist, tmp_path, 0, (KLU, train.OPTIONS))
    assert tried == [KLU, train.OPTIONS]


def test_a_tap_step_inside_a_window_fails():
    _, windows = lane.pad_layout()
    terms = {LOW: known_terms(LOW), HIGH: known_terms(HIGH)}
    train.check_tap_step(windows, terms)
    late = {code: replace(term, delays=tuple(delay + 10 * UI for delay in term.delays)) for code, term in terms.items()}
    with pytest.raises(TrainError, match="tap step"):
        train.check_tap_step(windows, late)
    early = {code: replace(term, delays=tuple(delay - 5.5 * UI for delay in term.delays)) for code, term in terms.items()}
    with pytest.raises(TrainError, match="tap step"):
        train.check_tap_step(windows, early)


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
