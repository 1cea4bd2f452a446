import numpy as np
import pytest

from donbridge import driver_bench as bench
from donbridge import stimulus
from donbridge.spice import SimulationError

TIME = np.linspace(0, bench.TSTOP, 1001)


def pads(one_diff, zero_diff, one_cm=0.35, zero_cm=0.35):
    """txp and txn for the bench's slow pattern, stepping at FALL and RISE."""
    zero = (TIME > bench.FALL) & (TIME <= bench.RISE)
    diff = np.where(zero, zero_diff, one_diff)
    common = np.where(zero, zero_cm, one_cm)
    return {"v(txp)": common + diff / 2, "v(txn)": common - diff / 2}


# TRIM

def test_choose_trim_takes_the_nearest_code():
    ohms = {code: 17e3 - 150.0 * code for code in range(64)}
    assert stimulus.choose_trim(ohms, 10e3) == round(7e3 / 150)


@pytest.mark.parametrize("ohms", [
    {code: 9e3 - 10.0 * code for code in range(64)},
    {code: 17e3 - 150.0 * code for code in range(63)},
    {code: 17e3 - 150.0 * code + (300.0 if code == 20 else 0) for code in range(64)},
])
def test_choose_trim_rejects_a_bad_sweep(ohms):
    with pytest.raises(SimulationError):
        stimulus.choose_trim(ohms, 10e3)


# SWING AND COMMON MODE

def test_swing_is_one_minus_zero():
    swing, _ = bench.swing_and_common_mode(bench.settled_states(TIME, pads(0.2, -0.2)))
    assert swing == pytest.approx(0.4, abs=1e-9)
    swing, _ = bench.swing_and_common_mode(bench.settled_states(TIME, pads(0.15, -0.15)))
    assert swing == pytest.approx(0.3, abs=1e-9)


def test_swapped_polarity_fails():
    with pytest.raises(SimulationError):
        bench.swing_and_common_mode(bench.settled_states(TIME, pads(-0.2, 0.2)))


@pytest.mark.parametrize("one_cm, zero_cm, worst", [(0.340, 0.355, 0.340), (0.355, 0.340, 0.340),
                                                    (0.362, 0.345, 0.362), (0.345, 0.362, 0.362)])
def test_common_mode_reports_the_state_farther_from_350(one_cm, zero_cm, worst):
    _, common = bench.swing_and_common_mode(bench.settled_states(TIME, pads(0.2, -0.2, one_cm, zero_cm)))
    assert common == pytest.approx(worst, abs=1e-9)


def test_unsettled_pad_fails():
    data = pads(0.2, -0.2)
    ramp = 0.02 * (TIME - bench.TSTOP + bench.WINDOW) / bench.WINDOW
    data["v(txp)"] = data["v(txp)"] + np.clip(ramp, 0, None)
    with pytest.raises(SimulationError):
        bench.swing_and_common_mode(bench.settled_states(TIME, data))


def test_too_few_points_fails():
    coarse = np.linspace(0, bench.TSTOP, 20)
    with pytest.raises(SimulationError):
        bench.window_mean(coarse, np.zeros(20), bench.TSTOP, "pad")


# SATURATION MARGINS

def margin_data(top_margins, bottom_margins):
    data = {}
    for cell in range(bench.CELLS):
        path = f"xdrv.xcore.xcell{cell}"
        data[f"v({path}.ps)"] = np.full(TIME.shape, 0.62)
        data[f"v({path}.top)"] = np.full(TIME.shape, 0.47)
        data[f"v(@n.{path}.nmsrcpb[vdssat])"] = np.full(TIME.shape, -(0.15 - top_margins.get(cell, 0.05)))
        data[f"v({path}.bot)"] = np.full(TIME.shape, 0.22)
        data[f"v({path}.ns)"] = np.full(TIME.shape, 0.05)
        data[f"v(@n.{path}.nmsrcnb[vdssat])"] = np.full(TIME.shape, 0.17 - bottom_margins.get(cell, 0.06))
    return data


@pytest.mark.parametrize("first, last", [(0.010, -0.020), (-0.020, 0.010)])
def test_margins_take_the_worst_cell(first, last):
    data = margin_data({0: first, 31: last}, {3: last, 30: first})
    top, bottom = bench.saturation_margins(TIME, data, [bench.TSTOP, bench.RISE])
    assert top == pytest.approx(-0.020, abs=1e-9)
    assert bottom == pytest.approx(-0.020, abs=1e-9)


def test_margin_uses_vds_minus_vdsat():
    top, bottom = bench.saturation_margins(TIME, margin_data({}, {}), [bench.TSTOP])
    assert top == pytest.approx(0.05, abs=1e-9)
    assert bottom == pytest.approx(0.06, abs=1e-9)


def test_merged_run_reads_the_cells_it_holds():
    data = margin_data({0: 0.030, 5: -0.010}, {})
    for cell in range(1, bench.CELLS):
        for name in [key for key in data if f"xcell{cell}." in key]:
            del data[name]
    top, _ = bench.saturation_margins(TIME, data, [bench.TSTOP], cells=[0])
    assert top == pytest.approx(0.030, abs=1e-9)
    assert bench.probes([0]) == [name for name in bench.probes() if ".xcell0." in name]
    with pytest.raises((KeyError, SimulationError)):
        bench.saturation_margins(TIME, data, [bench.TSTOP], cells=[0, 5])


def test_missing_device_vector_fails():
    data = margin_data({}, {})
    del data["v(@n.xdrv.xcore.xcell7.nmsrcnb[vdssat])"]
    with pytest.raises(SimulationError):
        bench.saturation_margins(TIME, data, [bench.TSTOP])


# PRBS BRIDGE CURRENT

UI = stimulus.UI
START = 0.2e-9


def prbs_data(tap_code, pulse=0.0, moment=None):
    """Raw vectors of a PRBS run: 4 mA with one UI of pulse amps from moment, and a quiet die."""
    start, stop = bench.prbs_window()
    time = np.linspace(0, stop, 20001)
    amps = np.full(time.shape, 4e-3)
    if moment is not None:
        amps[(time >= moment) & (time < moment + UI)] += pulse
    return {"time": time, "i(vmeas_vddb)": amps, "v(die)": np.full(time.shape, 0.7),
            "v(xdrv.xcore.vbp)": np.full(time.shape, 0.3), "v(txp)": time * 0, "v(txn)": time * 0}


def fake_prbs(monkeypatch, data, fail=0):
    decks = []

    def run(name, text, folder, tstop=None, raw=None):
        decks.append(text)
        if len(decks) <= fail:
            raise SimulationError("no convergence")
        return "", data

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.segments, "includes", lambda folder, netlist, tap_code, levels: (
        [f"merged_tap{tap_code}.spice"], [[0]]))
    return decks


def test_prbs_run_reads_the_worst_window_phase(monkeypatch):
    # A pulse from the middle of a UI is split over two UI averages at phase 0 and fills one at phase 4.
    start, _ = bench.prbs_window()
    fake_prbs(monkeypatch, prbs_data(12, 0.4e-3, start + 10.5 * UI))
    monkeypatch.setattr(bench.spice, "retries", [])
    found = bench.prbs_run("header", "netlist", "folder", 40, 12, 0.7)
    assert bench.spice.retries == []
    assert found["variation"] == pytest.approx(0.4e-3 / 4e-3 * 100, rel=0.01)
    assert found["best_phase"] == pytest.approx(0.2e-3 / 4e-3 * 100, rel=0.01)
    assert found["current"] == pytest.approx(4e-3 + 0.4e-3 / bench.PRBS_BITS, rel=1e-3)


def test_prbs_deck_is_merged_at_its_tap_code_and_split(monkeypatch):
    decks = fake_prbs(monkeypatch, prbs_data(12), fail=1)
    monkeypatch.setattr(bench.spice, "retries", [])
    bench.prbs_run("header", "netlist", "folder", 40, 12, 0.7, -0.035)
    assert len(bench.spice.retries) == 1 and len(decks) == 2
    assert bench.TRANSIENT_OPTIONS[0] in decks[0] and bench.TRANSIENT_OPTIONS[1] in decks[1]
    assert "merged_tap12.spice" in decks[1]
    assert "vmeas_vddb die vddb_pin dc 0.035" in decks[1]
    assert all(f"v_tap{cell} tap{cell} 0 {{vdd}}" in decks[1] for cell in range(12))


def test_prbs_run_without_the_bridge_current_fails(monkeypatch):
    data = prbs_data(0)
    del data["i(vmeas_vddb)"]
    fake_prbs(monkeypatch, data)
    with pytest.raises(SimulationError, match="vmeas_vddb"):
        bench.prbs_run("header", "netlist", "folder", 40, 0, 0.7)


def test_prbs_run_that_never_converges_fails(monkeypatch):
    fake_prbs(monkeypatch, prbs_data(0), fail=len(bench.TRANSIENT_OPTIONS))
    with pytest.raises(SimulationError):
        bench.prbs_run("header", "netlist", "folder", 40, 0, 0.7)


@pytest.mark.parametrize("vdd, runs", [(0.70, True), (0.665, False), (0.735, False)])
def test_prbs_runs_at_the_own_supply_alone(vdd, runs):
    assert bench.runs_prbs(vdd, 0.70) is runs


def result(variation, ripple):
    return {"variation": variation, "best_phase": variation / 2, "ripple": ripple, "gate": 1e-4, "current": 4e-3}


@pytest.mark.parametrize("tap0, tap12", [(1.0, 3.0), (3.0, 1.0)])
def test_prbs_figures_keep_the_worst_tap_code(tap0, tap12):
    figures = bench.prbs_figures({0: result(tap0, tap0 * 1e-3), 12: result(tap12, tap12 * 1e-3)})
    assert figures["bridge_var_pct"] == pytest.approx(3.0)
    assert figures["ripple_mvpp"] == pytest.approx(3.0)
    assert figures["bridge_var_tap0_pct"] == pytest.approx(tap0)
    assert figures["bridge_var_tap12_pct"] == pytest.approx(tap12)
    assert figures["bridge_var_tap12_best_phase_pct"] == pytest.approx(tap12 / 2)


def test_prbs_figures_need_a_run():
    with pytest.raises(SimulationError):
        bench.prbs_figures({})


# SWITCH GATES

def ramp(time, begin, length, low, high):
    return low + (high - low) * np.clip((time - begin) / length, 0, 1)


def pulse(time, moment, late, low, high):
    """low to high from moment and back from moment + 80 ps, 10 ps edges, each late by 6 ps where asked."""
    first, second = (6e-12, 0.0) if late else (0.0, 6e-12)
    return ramp(time, moment + first, 10e-12, low, high) - ramp(time, moment + 80e-12 + second, 10e-12, 0, high - low)


def gate_data(time, moment, top_bump=0.020, bot_bump=0.040, cell=0):
    """Two data edges from moment: at each the switch that turns on moves first and the other 6 ps later.

    The pairs cross at 0.14 V and 0.56 V of a 0.7 V supply, and top and bot carry one bump each."""
    core = "xdrv.xcore"
    bump = np.where(abs(time - moment - 8e-12) < 1e-12, 1.0, 0.0)
    return {
        "time": time, "v(die)": np.full(time.shape, 0.7),
        f"v({core}.gp{cell})": pulse(time, moment, True, 0.0, 0.7),
        f"v({core}.gpb{cell})": pulse(time, moment, False, 0.7, 0.0),
        f"v({core}.gn{cell})": pulse(time, moment, False, 0.0, 0.7),
        f"v({core}.gnb{cell})": pulse(time, moment, True, 0.7, 0.0),
        f"v({core}.xcell{cell}.top)": 0.48 + top_bump * bump,
        f"v({core}.xcell{cell}.bot)": 0.23 + bot_bump * bump,
    }


def test_gate_figures_known_answer():
    time = np.linspace(0, 200e-12, 4001)
    figures = bench.gate_figures(gate_data(time, 50e-12), 0, 0, 200e-12)
    assert figures["pmos_crossing_low_v"] == pytest.approx(0.14, abs=1e-3)
    assert figures["pmos_crossing_high_v"] == pytest.approx(0.14, abs=1e-3)
    assert figures["nmos_crossing_low_v"] == pytest.approx(0.56, abs=1e-3)
    assert figures["gate_edge_2080_ps"] == pytest.approx(6.0, rel=1e-3)
    assert figures["top_rise_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["bot_rise_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["inner_cm_rise_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["top_fall_mv"] == pytest.approx(0.0, abs=1e-6)


def test_opposite_excursions_leave_the_mean_still():
    time = np.linspace(0, 200e-12, 4001)
    figures = bench.gate_figures(gate_data(time, 50e-12, top_bump=-0.030, bot_bump=0.030), 0, 0, 200e-12)
    assert figures["top_fall_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["bot_rise_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["inner_cm_rise_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["inner_cm_fall_mv"] == pytest.approx(0.0, abs=1e-6)


def test_gate_figures_read_the_named_cell():
    time = np.linspace(0, 200e-12, 4001)
    data = gate_data(time, 50e-12, cell=12)
    assert bench.gate_figures(data, 12, 0, 200e-12)["bot_rise_mv"] == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(SimulationError, match="gp0"):
        bench.gate_figures(data, 0, 0, 200e-12)


@pytest.mark.parametrize("net", ["v(die)", "v(xdrv.xcore.gnb0)", "v(xdrv.xcore.xcell0.bot)"])
def test_gate_figures_without_a_vector_fail(net):
    time = np.linspace(0, 200e-12, 4001)
    data = gate_data(time, 50e-12)
    del data[net]
    with pytest.raises(SimulationError):
        bench.gate_figures(data, 0, 0, 200e-12)


def test_tap0_prbs_run_saves_the_gates_and_reads_them(monkeypatch):
    start, _ = bench.prbs_window()
    data = prbs_data(0)
    data.update({name: values for name, values in gate_data(data["time"], start + 10 * UI).items() if name != "time"})
    decks = fake_prbs(monkeypatch, data)
    found = bench.prbs_run("header", "netlist", "folder", 40, 0, 0.7)
    assert "v(xdrv.xcore.gn0)" in decks[0] and "v(xdrv.xcore.xcell0.top)" in decks[0]
    figures = bench.prbs_figures({0: found})
    assert figures["nmos_crossing_high_v"] == pytest.approx(0.56, abs=2e-3)
    assert figures["bot_rise_mv"] == pytest.approx(40.0, abs=0.5)


def test_tap12_prbs_run_saves_no_gates(monkeypatch):
    decks = fake_prbs(monkeypatch, prbs_data(12))
    found = bench.prbs_run("header", "netlist", "folder", 40, 12, 0.7)
    assert "gn0" not in decks[0]
    assert "nmos_crossing_low_v" not in bench.prbs_figures({12: found})


def test_tap0_prbs_run_without_the_gates_fails(monkeypatch):
    fake_prbs(monkeypatch, prbs_data(0))
    with pytest.raises(SimulationError):
        bench.prbs_run("header", "netlist", "folder", 40, 0, 0.7)


# PRBS STIMULUS

def edges(points):
    """Mid-point times and new levels of the ramps in a list of PWL points."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append(((t0 + t1) / 2, v1))
    return found


def test_bit_k_is_held_from_start_plus_k_ui():
    points = stimulus.bit_stream_points([1, 0, 0, 1], START, 0.7)
    assert points[0] == (0.0, 0.7)
    got = edges(points)
    want = [(START + 1 * UI + stimulus.EDGE / 2, 0.0), (START + 3 * UI + stimulus.EDGE / 2, 0.7)]
    assert [time for time, _ in got] == pytest.approx([time for time, _ in want], abs=1e-15)
    assert [level for _, level in got] == [level for _, level in want]


def pwl_points(line):
    values = [float(token) for token in line[line.index("pwl(") + 4:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def test_post_is_main_one_ui_later_and_the_complements_invert():
    lines = stimulus.serial_data_lines([1, 0, 0, 1, 1, 0], START, 0.7)
    sources = {line.split()[0]: pwl_points(line) for line in lines if line.startswith("v_")}
    main = edges(sources["v_main_src"])
    post = edges(sources["v_post_src"])
    assert [time + UI for time, _ in main[:-1]] == pytest.approx([time for time, _ in post], abs=1e-15)
    assert [level for _, level in main[:-1]] == [level for _, level in post]
    for name in ("main", "post"):
        true, complement = sources[f"v_{name}_src"], sources[f"v_{name}b_src"]
        assert [t for t, _ in true] == [t for t, _ in complement]
        assert all(a + b == pytest.approx(0.7) for (_, a), (_, b) in zip(true, complement))


@pytest.mark.parametrize("sent", [[], [1, 2, 0]])
def test_bad_bit_stream_fails(sent):
    with pytest.raises(SimulationError):
        stimulus.serial_data_lines(sent, START, 0.7)


@pytest.mark.parametrize("split", [0.035, -0.035])
def test_split_puts_vddb_split_volts_above_the_die(split):
    lines = stimulus.split_supply_lines(split)
    fields = next(line for line in lines if line.startswith("vmeas_vddb")).split()
    plus, minus, value = fields[1], fields[2], float(fields[-1])
    assert (plus, minus) == ("die", "vddb_pin")
    assert -value == pytest.approx(split)


def test_tap_pins_follow_the_thermometer_code():
    lines = stimulus.tapped_driver_lines(32, 3)
    levels = {line.split()[1]: line.split()[3] for line in lines if line.startswith("v_tap")}
    assert [levels[f"tap{cell}"] for cell in range(12)] == ["{vdd}"] * 3 + ["0"] * 9
    assert any(line.startswith("xdrv") and " tap0 tap1 " in line for line in lines)
    with pytest.raises(SimulationError):
        stimulus.tapped_driver_lines(32, 13)


# STACK HEADROOM AT THE TAPS

@pytest.mark.parametrize("die, taps", [([0.70, 0.68], [(0.45, 0.25), (0.26, 0.44)]),
                                       ([0.68, 0.70], [(0.26, 0.44), (0.45, 0.25)])])
def test_stacks_take_the_worst_state(die, taps):
    top, bottom = bench.stack_headroom(die, taps)
    assert top == pytest.approx(0.24, abs=1e-12)
    assert bottom == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("split", [0.035, -0.035])
def test_top_stack_follows_the_split(split):
    top, bottom = bench.stack_headroom([0.70], [(0.45, 0.25)], split)
    assert top == pytest.approx(0.25 + split, abs=1e-12)
    assert bottom == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("die, taps", [([], []), ([0.7, 0.7], [(0.45, 0.25)]), ([0.7], [(0.45,)]),
                                       ([0.7], [(float("nan"), 0.25)])])
def test_garbled_stack_levels_fail(die, taps):
    with pytest.raises(SimulationError):
        bench.stack_headroom(die, taps)


# TAP CAPACITANCE

TAP_FREQUENCY = np.logspace(8, np.log10(20e9), 60)


def tap_run(c_p, c_n, frequency=TAP_FREQUENCY):
    """Tap vectors for 1 A into ctrp and out of ctrn, with c_p and c_n to ground at the taps.

    The taps swing equal and opposite, and the coils carry arbitrary currents that KCL balances."""
    omega = 2 * np.pi * frequency
    v_p = (0.8 - 0.3j) * np.ones_like(frequency)
    v_n = -v_p
    pad_p, pad_n = 0.3 + 0.1j * frequency / 1e9, -0.2 + 0.05j
    data = {"frequency": frequency, f"v({bench.TAP}.ctrp)": v_p, f"v({bench.TAP}.ctrn)": v_n,
            f"i(l.{bench.TAP}.xcoilp.l1)": pad_p * np.ones_like(frequency),
            f"i(l.{bench.TAP}.xcoiln.l1)": pad_n * np.ones_like(frequency)}
    data[f"i(l.{bench.TAP}.xcoilp.l2)"] = 1.0 + pad_p - 1j * omega * c_p * v_p
    data[f"i(l.{bench.TAP}.xcoiln.l2)"] = -1.0 + pad_n - 1j * omega * c_n * v_n
    return data


def test_tap_capacitance_known_answer():
    found = bench.tap_capacitance(tap_run(730e-15, 730e-15))
    assert sorted(found) == [4e9, 8e9]
    assert [found[point] for point in (4e9, 8e9)] == pytest.approx([730e-15, 730e-15], rel=1e-6)


@pytest.mark.parametrize("c_p, c_n", [(700e-15, 760e-15), (760e-15, 700e-15)])
def test_unequal_taps_give_their_mean(c_p, c_n):
    found = bench.tap_capacitance(tap_run(c_p, c_n))
    assert found[8e9] == pytest.approx(730e-15, rel=1e-6)


def test_swapped_coil_current_is_caught():
    data = tap_run(730e-15, 730e-15)
    for side in "pn":
        data[f"i(l.{bench.TAP}.xcoil{side}.l2)"] = -data[f"i(l.{bench.TAP}.xcoil{side}.l2)"]
    assert bench.tap_capacitance(data)[8e9] != pytest.approx(730e-15, rel=0.1)


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "flat"])
def test_garbled_tap_run_fails(garble):
    data = tap_run(730e-15, 730e-15)
    if garble == "missing":
        del data[f"i(l.{bench.TAP}.xcoiln.l1)"]
    elif garble == "nan":
        data[f"v({bench.TAP}.ctrp)"] = data[f"v({bench.TAP}.ctrp)"].copy()
        data[f"v({bench.TAP}.ctrp)"][10] = np.nan
    elif garble == "short":
        data = tap_run(730e-15, 730e-15, np.logspace(8, 9.5, 20))
    else:
        data[f"v({bench.TAP}.ctrn)"] = data[f"v({bench.TAP}.ctrp)"]
    with pytest.raises(SimulationError):
        bench.tap_capacitance(data)


def resistive_tap_run(r_diff):
    """The tap run with a resistance r_diff between the taps beside 730 fF at each."""
    data = tap_run(730e-15, 730e-15)
    volts = data[f"v({bench.TAP}.ctrp)"] - data[f"v({bench.TAP}.ctrn)"]
    data[f"i(l.{bench.TAP}.xcoilp.l2)"] = data[f"i(l.{bench.TAP}.xcoilp.l2)"] - volts / r_diff
    data[f"i(l.{bench.TAP}.xcoiln.l2)"] = data[f"i(l.{bench.TAP}.xcoiln.l2)"] + volts / r_diff
    return data


@pytest.mark.parametrize("r_diff", [200.0, 900.0])
def test_tap_resistance_known_answer(r_diff):
    data = resistive_tap_run(r_diff)
    found = bench.tap_resistance(data)
    assert [found[point] for point in (4e9, 8e9)] == pytest.approx([r_diff, r_diff], rel=1e-6)
    assert bench.tap_capacitance(data)[4e9] == pytest.approx(730e-15, rel=1e-6)


def test_tap_resistance_without_conductance_or_of_the_wrong_sign_fails():
    with pytest.raises(SimulationError, match="positive"):
        bench.tap_resistance(tap_run(730e-15, 730e-15))
    with pytest.raises(SimulationError, match="positive"):
        bench.tap_resistance(resistive_tap_run(-200.0))


def test_garbled_tap_run_fails_for_the_resistance_too():
    data = resistive_tap_run(200.0)
    del data[f"v({bench.TAP}.ctrn)"]
    with pytest.raises(SimulationError):
        bench.tap_resistance(data)


def test_tap_deck_takes_the_divider_lines_before_the_ac():
    lines = bench.tap_body(32, 0.7, divider=bench.divider_lines(0.2, 0.7, 1.0)).splitlines()
    alters = [index for index, line in enumerate(lines) if line.startswith("alter ")]
    assert len(alters) == 2 and lines.index(".control") < min(alters) and max(alters) < lines.index(bench.TAP_AC)


def test_deck_injects_at_the_taps_and_saves_the_coil_currents():
    body = bench.tap_body(32, 0.7)
    assert f"iac_tap {bench.TAP}.ctrn {bench.TAP}.ctrp dc 0 ac 1" in body
    written = next(line for line in body.splitlines() if line.startswith("write tap.raw"))
    assert written.split()[2:] == bench.TAP_VECTORS
    assert "rshunt" not in body and "rshunt=1e12" in bench.tap_body(32, 0.7, options=bench.TAP_OPTIONS[1])


# TAP RUN ONCE A CORNER

LIMITS_TEXT = """
[[corner]]
name = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
vdd = 0.665
temp = 100
"""


def test_corner_value_known_answer(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    assert bench.corner_value("tt", "vdd", limits) == pytest.approx(0.70)
    assert bench.corner_value("ss", "vdd", limits) == pytest.approx(0.665)
    assert bench.corner_value("tt", "temp", limits) == pytest.approx(25)
    assert bench.corner_value("ss", "temp", limits) == pytest.approx(100)


@pytest.mark.parametrize("corner, key, text", [
    ("ff", "vdd", LIMITS_TEXT),
    ("", "vdd", LIMITS_TEXT),
    ("tt", "vdd", LIMITS_TEXT + '\n[[corner]]\nname = "tt"\nvdd = 0.72\n'),
    ("tt", "vdd", LIMITS_TEXT.replace("vdd = 0.70", 'vdd = "0.70"')),
    ("tt", "vdd", LIMITS_TEXT.replace("[[corner]]", "[[corner]", 1)),
    ("tt", "temp", LIMITS_TEXT.replace("temp = 25", "")),
    ("ss", "temp", LIMITS_TEXT.replace("temp = 100", "temp = true")),
])
def test_corner_value_missing_or_garbled_fails(tmp_path, corner, key, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SimulationError):
        bench.corner_value(corner, key, limits)


def test_corner_value_without_a_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench.corner_value("tt", "vdd", tmp_path / "none.toml")


def test_the_project_limits_give_every_corner():
    corners = ("tt", "ss", "ff")
    assert [bench.corner_value(corner, "vdd") for corner in corners] == pytest.approx([0.70, 0.665, 0.735])
    assert [bench.corner_value(corner, "temp") for corner in corners] == pytest.approx([25, 100, 0])


# BIAS CODE AND POINTS AWAY FROM THE CORNER

@pytest.mark.parametrize("value, code", [(0.0, 0), (8.0, 8), (15.0, 15)])
def test_bias_code_known_answer(value, code):
    assert bench.bias_code(value) == code


@pytest.mark.parametrize("value", [-1.0, 16.0, 7.5])
def test_bias_code_out_of_range_fails(value):
    with pytest.raises(SimulationError):
        bench.bias_code(value)


def bias_levels(body):
    levels = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0] in {f"v_b{bit}" for bit in range(4)}:
            levels[fields[1]] = fields[3] != "0"
    return levels


@pytest.mark.parametrize("code, levels", [(8, [False, False, False, True]), (15, [True] * 4),
                                          (1, [True, False, False, False])])
def test_bench_body_sets_the_bias_pins(code, levels):
    found = bias_levels(bench.bench_body(32, 0.735, bias=code))
    assert [found[f"b{bit}"] for bit in range(4)] == levels


def test_bench_body_keeps_the_default_bias_code():
    assert bias_levels(bench.bench_body(32, 0.70)) == bias_levels(bench.bench_body(32, 0.70, bias=8))


@pytest.mark.parametrize("temp, bias, home", [(0.0, 8, True), (100.0, 8, False), (0.0, 15, False),
                                              (100.0, 15, False)])
def test_only_the_corner_temperature_and_default_code_are_home(temp, bias, home):
    assert bench.at_home(temp, bias, 0.0) is home


@pytest.mark.parametrize("vdd, split, runs", [(0.70, 0.0, True), (0.665, 0.0, False), (0.735, 0.0, False),
                                              (0.70, 0.035, False), (0.70, -0.035, False)])
def test_tap_runs_at_the_own_supply_alone(vdd, split, runs):
    assert bench.runs_tap(vdd, split, 0.70) is runs
