import math

import numpy as np
import pytest

from donbridge import comparator
from donbridge.comparator import ComparatorError

VDD = 0.7


def waveform(strobes, moves, stop, step=1e-12):
    """Strobe pulses at the given times, and cmp_out steps at (time, level)."""
    time = np.arange(0.0, stop, step)
    strobe = np.zeros_like(time)
    for start in strobes:
        strobe[(time >= start) & (time < start + comparator.STROBE_HIGH)] = VDD
    out = np.zeros_like(time)
    for when, level in moves:
        out[time >= when] = VDD * level
    return time, strobe, out


# DECISIONS AND DELAY

def test_decisions_and_delays_known_answer():
    times = [2e-9, 18e-9, 34e-9]
    time, strobe, out = waveform(times, [(2.1e-9, 1), (18.25e-9, 0)], 40e-9)
    results = comparator.strobe_results(time, strobe, out, VDD, times)
    assert [decision for decision, _ in results] == [1, 0, 0]
    assert results[0][1] == pytest.approx(0.1e-9, abs=2e-12)
    assert results[1][1] == pytest.approx(0.25e-9, abs=2e-12)
    assert results[2][1] is None


def test_delay_runs_from_the_rising_strobe_edge():
    # a delay taken from the falling edge would be 2 ns shorter and negative here
    times = [2e-9]
    time, strobe, out = waveform(times, [(2.5e-9, 1)], 8e-9)
    (decision, delay), = comparator.strobe_results(time, strobe, out, VDD, times)
    assert decision == 1 and delay == pytest.approx(0.5e-9, abs=2e-12)


def test_missing_strobe_fails():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 30e-9)
    with pytest.raises(ComparatorError, match="strobe edges"):
        comparator.strobe_results(time, strobe, out, VDD, [2e-9, 18e-9])


def test_run_that_ends_before_the_read_fails():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 4e-9)
    with pytest.raises(ComparatorError, match="ends before"):
        comparator.strobe_results(time, strobe, out, VDD, [2e-9])


def test_garbled_waveform_fails():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 8e-9)
    out[100] = np.nan
    with pytest.raises(Exception):
        comparator.strobe_results(time, strobe, out, VDD, [2e-9])
    with pytest.raises(ComparatorError):
        comparator.strobe_results(time, strobe, out, -VDD, [2e-9])


@pytest.mark.parametrize("order", [(90e-12, 130e-12), (130e-12, 90e-12)])
def test_worst_delay_takes_the_longest_in_either_order(order):
    results = [(1, order[0]), (0, None), (0, order[1])]
    assert comparator.worst_delay(results) == pytest.approx(130e-12)


def test_worst_delay_without_a_move_fails():
    with pytest.raises(ComparatorError):
        comparator.worst_delay([(0, None), (1, None)])


def test_wrong_decisions_follow_the_sign_of_rep_minus_rext():
    checks = [(0, 2e-3), (0, -2e-3), (1, -2e-3), (1, 2e-3)]
    assert comparator.wrong_decisions(checks, [(1, 1e-10), (0, 1e-10), (0, 1e-10), (1, 1e-10)]) == 0
    # a decision that ignores the un-swap reads inverted in the swapped half
    assert comparator.wrong_decisions(checks, [(1, 1e-10), (0, 1e-10), (1, 1e-10), (0, 1e-10)]) == 2
    with pytest.raises(ComparatorError):
        comparator.wrong_decisions(checks, [(1, 1e-10)])


def test_start_state():
    time, strobe, out = waveform([2e-9], [(2.1e-9, 1)], 8e-9)
    assert comparator.start_state(time, out, VDD, 2e-9) == 0
    time, strobe, out = waveform([2e-9], [(0.5e-9, 1)], 8e-9)
    assert comparator.start_state(time, out, VDD, 2e-9) == 1
    with pytest.raises(ComparatorError):
        comparator.start_state(time, out, VDD, 0.0)


def test_start_state_from_the_end_of_the_ramp():
    time = np.linspace(0, 3e-9, 301)
    out = np.where((time > 0.2e-9) & (time < 0.4e-9), 0.6 * VDD, 0.0)
    assert comparator.start_state(time, out, VDD, 2e-9) == 1
    assert comparator.start_state(time, out, VDD, 2e-9, begin=0.5e-9) == 0
    late = np.where((time > 1.0e-9) & (time < 1.2e-9), 0.6 * VDD, 0.0)
    assert comparator.start_state(time, late, VDD, 2e-9, begin=0.5e-9) == 1
    with pytest.raises(ComparatorError):
        comparator.start_state(time, out, VDD, 2e-9, begin=2.5e-9)


# OFFSET

@pytest.mark.parametrize("trip", [1.234e-3, -0.4e-3, 7.5e-3])
def test_bisect_finds_the_trip_point(trip):
    found = comparator.bisect(lambda volts: volts > trip, -20e-3, 20e-3, 11)
    assert found == pytest.approx(trip, abs=40e-3 / 2 ** 11)


def test_bisect_counts_its_steps():
    calls = []
    comparator.bisect(lambda volts: calls.append(volts) or volts > 0.0, -1.0, 1.0, 5)
    assert len(calls) == 7


@pytest.mark.parametrize("decide", [lambda volts: True, lambda volts: False, lambda volts: volts < 0])
def test_bisect_outside_the_range_fails(decide):
    with pytest.raises(ComparatorError, match="outside"):
        comparator.bisect(decide, -20e-3, 20e-3, 4)


@pytest.mark.parametrize("low, high, steps", [(1.0, -1.0, 4), (-1.0, 1.0, 0), (-1.0, math.nan, 4), (-1.0, 1.0, 2.5)])
def test_bisect_garbled_arguments_fail(low, high, steps):
    with pytest.raises(ComparatorError):
        comparator.bisect(lambda volts: volts > 0, low, high, steps)


def test_offsets_known_answer():
    # swap low reads above at rep - rext > -offset, swap high at rep - rext > offset
    offset, residual = comparator.offsets(-3e-3 + 0.2e-3, 3e-3 + 0.2e-3)
    assert offset == pytest.approx(3e-3)
    assert residual == pytest.approx(0.2e-3)
    offset, residual = comparator.offsets(1e-3, -1e-3)
    assert offset == pytest.approx(-1e-3) and residual == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ComparatorError):
        comparator.offsets(math.inf, 0.0)


def test_offset_matches_the_plant_convention():
    from donbridge import plant as plant_model
    base = plant_model.reference()
    offset = 4e-3
    plant = plant_model.reference(comparator_offset_v=offset)
    step = base.ical_a * 1e-3

    def trip(swap):
        # rep - rext at which the plant's comparator turns, found on a fine current scale
        volts = np.arange(-20e-3, 20e-3, step)
        for value in volts:
            current = plant.ical_a
            if swap:
                above = current * (base.rext_ohm + value / current) - current * base.rext_ohm - offset > 0
            else:
                above = current * (base.rext_ohm + value / current) - current * base.rext_ohm + offset > 0
            if above:
                return value
    found, _ = comparator.offsets(trip(0), trip(1))
    assert found == pytest.approx(offset, abs=2 * step)


def test_half_step():
    assert comparator.half_step(1.0) == pytest.approx(2.1875e-3)
    assert comparator.half_step(1.2) == pytest.approx(2.1875e-3 / 1.2)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(ComparatorError):
            comparator.half_step(bad)


# DECK

def test_deck_strobes_once_for_each_check_and_exchanges_with_swap():
    checks = [(0, 2e-3), (1, -2e-3)]
    body, stop = comparator.deck_body(checks, "deck")
    times = comparator.schedule(checks)
    assert stop > times[-1] + comparator.READ
    strobe = next(line for line in body.splitlines() if line.startswith("v_strobe"))
    assert strobe.count("{vdd}") == 2 * len(checks)
    swap = next(line for line in body.splitlines() if line.startswith("v_swap"))
    assert swap.split("pwl(")[1].split()[1] == "0" and swap.rstrip(")").split()[-1] == "{vdd}"
    rep = next(line for line in body.splitlines() if line.startswith("irep"))
    assert f"{comparator.ICAL + 2e-3 / comparator.REXT:.9g}" in rep
    assert f"{comparator.ICAL - 2e-3 / comparator.REXT:.9g}" in rep
    assert "xcomp rep rext cal_en cal_swap cal_strobe cmp_out vdd 0 zq_comp" in body


def test_deck_releases_the_latch_reset_before_the_first_strobe():
    body, _ = comparator.deck_body([(0, 2e-3)], "deck")
    enable = next(line for line in body.splitlines() if line.startswith("v_enable"))
    points = enable.split("pwl(")[1].rstrip(")").split()
    levels = dict(zip(points[::2], points[1::2]))
    assert levels["0.000p"] == "0"
    rise = max(float(time.rstrip("p")) for time, level in levels.items() if level == "0") * 1e-12
    assert 0 < rise < comparator.FIRST
    assert points[-1] == "{vdd}"


def test_alters_come_before_the_transient():
    body, _ = comparator.deck_body([(0, 2e-3)], "deck", ["alter @n.xcomp.nmqp2[delvtrand] = 0.005"])
    lines = body.splitlines()
    alter = lines.index("alter @n.xcomp.nmqp2[delvtrand] = 0.005")
    assert lines.index(".control") < alter < next(index for index, line in enumerate(lines) if line.startswith("tran"))


def test_power_up_deck_ramps_both_supplies_from_zero():
    body, _ = comparator.deck_body([(0, 2e-3)], "deck", power_up=True)
    lines = body.splitlines()
    for name in ("vsupply", "vbench"):
        supply = next(line for line in lines if line.startswith(name))
        points = supply.split("pwl(")[1].rstrip(")").split()
        assert points[:2] == ["0", "0"] and points[-1] == "{vdd}"
        assert float(points[-2].rstrip("p")) * 1e-12 == pytest.approx(comparator.RAMP)
    assert next(line for line in lines if line.startswith("tran")).endswith(" uic")
    plain, _ = comparator.deck_body([(0, 2e-3)], "deck")
    assert "vsupply vdd 0 {vdd}" in plain and " uic" not in plain


# START UNDER MISMATCH

LATCH_NETLIST = """* cells
.subckt other a b
NMqp1 x y z w pmos_lvt l=20n nfin=32
.ends
.subckt zq_comp rep rext cal_en cal_swap cal_strobe cmp_out vdd vss
NMqp1 qa r vdd vdd pmos_lvt l=20n nfin=8 m=1
NMqp2 q qb qa vdd pmos_lvt l=20n nfin=8 m=1
NMqn1 q r vss vss nmos_lvt l=20n nfin=2 m=1
NMqn2 q qb vss vss nmos_lvt l=20n nfin=2 m=1
NMqbp1 qba s vdd vdd pmos_lvt l=20n nfin=8 m=1
NMqbp2 qb q qba vdd pmos_lvt l=20n nfin=8 m=1
NMqbn1 qb s vss vss nmos_lvt l=20n nfin=2 m=1
NMqbn2 qb q vss vss nmos_lvt l=20n nfin=2 m=1
NMstart q vdd vss vss nmos_lvt l=20n nfin=1 m=1
NMreset qb cal_en vdd vdd pmos_lvt l=20n nfin=8 m=1
.ends zq_comp
"""


def test_latch_offsets_known_answer():
    high = comparator.latch_offsets(LATCH_NETLIST, 1, sigmas=3, sigma=0.025)
    assert high["mqp2"] == pytest.approx(0.075 / math.sqrt(8))
    assert high["mqbn2"] == pytest.approx(0.075 / math.sqrt(2))
    assert high["mstart"] == pytest.approx(-0.075)
    assert high["mreset"] == pytest.approx(-0.075 / math.sqrt(8))
    assert high["mqp1"] == pytest.approx(0.075 / math.sqrt(8))
    low = comparator.latch_offsets(LATCH_NETLIST, -1, sigmas=3, sigma=0.025)
    assert low == {device: pytest.approx(-value) for device, value in high.items()}
    assert set(high) == set(comparator.TOWARDS_HIGH)


def test_latch_offsets_scale_with_sigmas():
    one = comparator.latch_offsets(LATCH_NETLIST, 1, sigmas=1)
    two = comparator.latch_offsets(LATCH_NETLIST, 1, sigmas=2)
    assert two["mqp2"] == pytest.approx(2 * one["mqp2"])


@pytest.mark.parametrize("text", [
    LATCH_NETLIST.replace("NMreset", "* NMreset"),
    LATCH_NETLIST.replace("nfin=8 m=1\n.ends zq_comp", "nfin=eight m=1\n.ends zq_comp"),
    LATCH_NETLIST.replace(".subckt zq_comp", ".subckt zq_other"),
    "",
])
def test_latch_offsets_of_a_missing_or_garbled_latch_fail(text):
    with pytest.raises(ComparatorError):
        comparator.latch_offsets(text, 1)


@pytest.mark.parametrize("direction", [0, 2, "1"])
def test_latch_offsets_need_a_direction(direction):
    with pytest.raises(ComparatorError):
        comparator.latch_offsets(LATCH_NETLIST, direction)


def test_empty_or_garbled_schedule_fails():
    with pytest.raises(ComparatorError):
        comparator.schedule([])
    with pytest.raises(ComparatorError):
        comparator.schedule([(2, 1e-3)])


# BISECTION STEPS

def test_halvings_keep_the_resolution():
    assert comparator.halvings(comparator.OFFSET_RANGE) == comparator.OFFSET_STEPS
    for rspread in (0.8, 1.0, 1.2):
        search = comparator.half_step(rspread)
        steps = comparator.halvings(search)
        assert 2 * search / 2 ** steps <= comparator.RESOLUTION < 2 * search / 2 ** (steps - 1)
    assert comparator.halvings(comparator.half_step(1.0)) == 8
    assert comparator.halvings(comparator.half_step(0.8)) == 9


@pytest.mark.parametrize("search", [0.0, -1e-3, float("nan")])
def test_halvings_of_an_empty_search_fail(search):
    with pytest.raises(comparator.ComparatorError):
        comparator.halvings(search)


# SOLVER RETRIES

OP_FAILURE = ("zq: ngspice failed (exit 1); Error: Transient op failed, timestep too small; "
              "Error: The operating point could not be simulated successfully.")
STEP_FAILURE = "zq: ngspice failed (exit 1); doAnalyses: TRAN:  Timestep too small; time = 2.1e-09"


def fake_runs(monkeypatch, failures):
    """spice.run that raises the given failures in turn, then returns a run that decides high."""
    tried = []

    def run(name, text, folder, tstop=None, raw=None):
        tried.append(next(line for line in text.splitlines() if line.startswith(".option")))
        if len(tried) <= len(failures):
            raise comparator.SimulationError(failures[len(tried) - 1])
        time, strobe, out = waveform([comparator.FIRST], [(comparator.FIRST + 0.1e-9, 1)], 6e-9)
        return "", {"time": time, "v(cal_strobe)": strobe, "v(cmp_out)": out}

    monkeypatch.setattr(comparator.spice, "run", run)
    return tried


def test_a_failed_operating_point_is_retried_without_plain_newton(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, [OP_FAILURE])
    (results, start) = comparator.run_checks("zq", [(0, 2e-3)], "h", "n", tmp_path, VDD)
    assert tried == [comparator.OPTIONS[0], comparator.OPTIONS[1]]
    assert "noopiter" in tried[1] and "noopiter" not in tried[0]
    assert results[0][0] == 1 and start == 0


def test_a_failed_transient_moves_to_the_next_setting(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, [STEP_FAILURE])
    comparator.run_checks("zq", [(0, 2e-3)], "h", "n", tmp_path, VDD)
    assert tried == [comparator.OPTIONS[0], comparator.OPTIONS[2]]


def test_every_setting_failing_fails(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, [OP_FAILURE] * len(comparator.OPTIONS))
    with pytest.raises(comparator.SimulationError):
        comparator.run_checks("zq", [(0, 2e-3)], "h", "n", tmp_path, VDD)
    assert tried == list(comparator.OPTIONS)
    tried = fake_runs(monkeypatch, [STEP_FAILURE] * 3)
    with pytest.raises(comparator.SimulationError):
        comparator.run_checks("zq", [(0, 2e-3)], "h", "n", tmp_path, VDD)
    assert tried == list(comparator.OPTIONS[::2])


def test_another_failure_is_not_retried(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, ["zq: ngspice failed (exit 1); Error: no such vector"])
    with pytest.raises(comparator.SimulationError):
        comparator.run_checks("zq", [(0, 2e-3)], "h", "n", tmp_path, VDD)
    assert len(tried) == 1
