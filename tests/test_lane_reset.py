import numpy as np
import pytest

from donbridge.lane import AT_REST_LEVELS, check_at_rest, quietest, start_levels
from donbridge.spice import SimulationError

VDD = 0.7


def ramp(time, at, rising, width=10e-12):
    level = np.clip((time - at) / width, 0, 1)
    return VDD * (level if rising else 1 - level)


def test_start_levels_are_two_high_and_complements():
    levels = start_levels()
    assert sum(levels[f"k{j}"] for j in range(4)) == 2
    for j in range(4):
        assert levels[f"kb{j}"] == levels[f"k{(j + 2) % 4}"]


def test_picks_the_still_moment_with_the_right_clocks():
    time = np.linspace(0, 200e-12, 2001)
    clocks = {"k0": ramp(time, 20e-12, False), "k1": ramp(time, 150e-12, False)}
    levels = {"k0": False, "k1": True}
    # A node that settles by 100 ps; k1 leaves its level at 150 ps.
    node = VDD * np.exp(-time / 10e-12)
    moment = quietest(time, [node, clocks["k0"], clocks["k1"]], clocks, levels, VDD, 0.0)
    assert 100e-12 < moment <= 140e-12
    # The same moment when the node list comes in the other order
    assert quietest(time, [clocks["k1"], clocks["k0"], node], clocks, levels, VDD, 0.0) == moment


def test_wrong_clock_levels_fail():
    time = np.linspace(0, 200e-12, 201)
    clocks = {"k0": np.full_like(time, VDD)}
    with pytest.raises(SimulationError):
        quietest(time, [clocks["k0"]], clocks, {"k0": False}, VDD, 0.0)


def test_start_time_is_kept():
    time = np.linspace(0, 200e-12, 2001)
    clocks = {"k0": np.zeros_like(time)}
    node = VDD * np.exp(-time / 10e-12)
    assert quietest(time, [node], clocks, {"k0": False}, VDD, 50e-12) >= 50e-12


def outputs_at_rest(time):
    return {f"v({net})": np.full_like(time, VDD if high else 0.0) for net, high in AT_REST_LEVELS.items()}


def test_outputs_where_the_stand_in_holds_them_pass():
    time = np.linspace(0, 200e-12, 201)
    check_at_rest(time, outputs_at_rest(time), 100e-12, VDD)


@pytest.mark.parametrize("net", sorted(AT_REST_LEVELS))
def test_an_output_at_the_other_rail_fails(net):
    time = np.linspace(0, 200e-12, 201)
    data = outputs_at_rest(time)
    data[f"v({net})"] = VDD - data[f"v({net})"]
    with pytest.raises(SimulationError):
        check_at_rest(time, data, 100e-12, VDD)


def test_an_output_that_moves_away_after_the_moment_passes_and_before_it_fails():
    time = np.linspace(0, 200e-12, 2001)
    data = outputs_at_rest(time)
    data["v(clk2g)"] = ramp(time, 150e-12, True)
    check_at_rest(time, data, 100e-12, VDD)
    with pytest.raises(SimulationError):
        check_at_rest(time, data, 190e-12, VDD)


def test_a_missing_output_fails():
    time = np.linspace(0, 200e-12, 201)
    data = outputs_at_rest(time)
    del data["v(post)"]
    with pytest.raises(SimulationError):
        check_at_rest(time, data, 100e-12, VDD)


# STATE FROM THE SERIALIZER RUN

def serializer_run(stop=2.7e-9):
    from donbridge.lane import RESET_STOP
    time = np.linspace(0, stop, int(stop / 0.5e-12) + 1)
    data = {"time": time}
    data.update({f"v(xser.{net})": np.full_like(time, VDD if high else 0.0) for net, high in start_levels().items()})
    data.update(outputs_at_rest(time))
    # a node that holds 0.3 V through the reset span and moves when the data toggle after it
    data["v(xser.q0)"] = np.where(time <= RESET_STOP + 50e-12, 0.3, 0.6)
    data["v(xser.xmux.n1#internal)"] = np.zeros_like(time)
    return data


def test_reset_state_ignores_what_follows_the_reset_span():
    from donbridge.lane import reset_state
    state = reset_state(serializer_run(), VDD)
    assert state["xlane.xserializer.q0"] == pytest.approx(0.3)
    assert state["xlane.xserializer.k0"] == pytest.approx(VDD if start_levels()["k0"] else 0.0)
    assert not any("#" in net for net in state)


def test_a_serializer_run_short_of_the_reset_span_fails():
    from donbridge.lane import RESET_STOP, reset_state
    with pytest.raises(SimulationError):
        reset_state(serializer_run(stop=RESET_STOP - 20e-12), VDD)
    late = {name: values[200:] for name, values in serializer_run(stop=RESET_STOP).items()}
    assert late["time"][0] > 0
    reset_state(late, VDD)
    with pytest.raises(SimulationError):
        reset_state({name: values[2200:] for name, values in serializer_run().items()}, VDD)


def test_a_serializer_run_without_a_clock_fails():
    from donbridge.lane import reset_state
    data = serializer_run()
    del data["v(xser.kb2)"]
    with pytest.raises(SimulationError, match="kb2"):
        reset_state(data, VDD)
