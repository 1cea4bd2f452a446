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


def test_missing_device_vector_fails():
    data = margin_data({}, {})
    del data["v(@n.xdrv.xcore.xcell7.nmsrcnb[vdssat])"]
    with pytest.raises(SimulationError):
        bench.saturation_margins(TIME, data, [bench.TSTOP])
