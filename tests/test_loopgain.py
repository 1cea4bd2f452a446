import numpy as np
import pytest

from donbridge.cmfb_bench import loop_gain
from donbridge.loopgain import double_injection, margins
from donbridge.measure import MeasureError
from donbridge.spice import SimulationError

FREQUENCY = np.logspace(0, 10, 2001)


def poles(gain, *corners, frequency=FREQUENCY):
    loop = np.full(frequency.shape, gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * frequency / corner
    return loop


def shaped(decibel_points, phase_points, frequency=FREQUENCY):
    """A loop gain with piecewise-linear magnitude (dB) and phase (deg) over log frequency."""
    log_f = np.log10(frequency)
    decibel = np.interp(log_f, *zip(*decibel_points))
    phase = np.interp(log_f, *zip(*phase_points))
    return 10 ** (decibel / 20) * np.exp(1j * np.radians(phase))


# TWO POLES

def test_two_pole_crossover_and_phase_margin():
    gain, f1, f2 = 1000.0, 1e3, 2e6
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    expected = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_pm = 180 - np.degrees(np.arctan(expected / f1) + np.arctan(expected / f2))

    crossover, phase_margin, gain_margin = margins(FREQUENCY, poles(gain, f1, f2))

    assert crossover == pytest.approx(expected, rel=2e-3)
    assert phase_margin == pytest.approx(expected_pm, abs=0.2)
    assert np.isinf(gain_margin)


def test_crossover_moves_with_gain():
    low, _, _ = margins(FREQUENCY, poles(500.0, 1e3, 1e9))
    high, _, _ = margins(FREQUENCY, poles(1000.0, 1e3, 1e9))
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_three_poles_gain_margin():
    corner = 1e5
    crossover, phase_margin, gain_margin = margins(FREQUENCY, poles(2.0, corner, corner, corner))
    # phase reaches -180 at sqrt(3) corners, where |T| = 2 / 8
    assert gain_margin == pytest.approx(20 * np.log10(4.0), abs=0.05)
    assert crossover == pytest.approx(corner * np.sqrt(2 ** (2 / 3) - 1), rel=2e-3)
    expected_pm = 180 - 3 * np.degrees(np.arctan(np.sqrt(2 ** (2 / 3) - 1)))
    assert phase_margin == pytest.approx(expected_pm, abs=0.2)


# WORST OF SEVERAL PHASE CROSSINGS

@pytest.mark.parametrize("first, second", [(-30.0, -15.0), (-15.0, -30.0)])
def test_gain_margin_takes_the_worse_crossing(first, second):
    # phase passes -180 at 1e5 Hz and again at 1e7 Hz, after a swing back to -150
    phase = [(0, -90), (4, -90), (4.9, -170), (5.1, -190), (6, -150), (6.9, -170), (7.1, -190), (10, -300)]
    decibel = [(0, 60), (3, 10), (4, -10), (4.95, first), (5.05, first), (5.5, -40),
               (6.95, second), (7.05, second), (8, -80), (10, -120)]
    _, _, gain_margin = margins(FREQUENCY, shaped(decibel, phase))
    assert gain_margin == pytest.approx(-max(first, second), abs=0.5)


# FAILURES THAT MUST SHOW

def test_positive_feedback_shows_negative_phase_margin():
    _, phase_margin, _ = margins(FREQUENCY, -poles(1000.0, 1e3, 2e6))
    assert phase_margin < 0


def test_no_crossing_raises():
    with pytest.raises(MeasureError):
        margins(FREQUENCY, poles(0.5, 1e3))
    with pytest.raises(MeasureError):
        margins(FREQUENCY, poles(1e20, 1e-3))


@pytest.mark.parametrize("frequency, loop", [
    (FREQUENCY[:10], poles(100.0, 1e3)),
    (FREQUENCY[::-1], poles(100.0, 1e3)),
    (np.array([]), np.array([])),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, poles(100.0, 1e3))),
    (FREQUENCY, np.array(["x"] * FREQUENCY.size)),
    (-FREQUENCY, poles(100.0, 1e3)),
])
def test_garbled_input_raises(frequency, loop):
    with pytest.raises(MeasureError):
        margins(frequency, loop)


# DOUBLE INJECTION

def two_port_ratios(y11, y12, y21, y22):
    """What the bench reads at a break between port a (driving) and b (loaded)."""
    total = y11 + y12 + y21 + y22
    # voltage source of 1 from a to b
    va = -(y12 + y22) / total
    voltage_ratio = -va / (va + 1)
    # current of 1 into a; probe current runs from a to b
    probe = (y21 + y22) / total
    current_ratio = (1 - probe) / probe
    return voltage_ratio, current_ratio


def test_double_injection_matches_unilateral_return_ratio():
    s = 2j * np.pi * FREQUENCY
    y11 = 1e-6 + s * 40e-12
    y22 = s * 0.3e-12
    y12 = 1e-3 / (1 + s / (2 * np.pi * 1e6))
    tv, ti = two_port_ratios(y11, y12, np.zeros_like(y11), y22)
    assert np.allclose(double_injection(tv, ti), y12 / (y11 + y22), rtol=1e-9)


def test_double_injection_bilateral():
    s = 2j * np.pi * FREQUENCY
    y11 = 2e-6 + s * 40e-12
    y22 = 5e-6 + s * 0.3e-12
    y12 = 1e-3 / (1 + s / (2 * np.pi * 1e6))
    y21 = -s * 2e-12
    tv, ti = two_port_ratios(y11, y12, y21, y22)
    expected = (y12 - y21) / (y11 + y22 + 2 * y21)
    loop = double_injection(tv, ti)
    assert np.allclose(loop, expected, rtol=1e-9)
    # one injection alone is off where the break is not one-sided
    assert not np.allclose(tv, expected, rtol=1e-2)


def test_double_injection_rejects_mismatched_input():
    with pytest.raises(MeasureError):
        double_injection(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        double_injection(np.array([1.0, np.nan]), np.ones(2))


def test_bench_ratios_from_probe_vectors():
    s = 2j * np.pi * FREQUENCY
    y11, y22 = 2e-6 + s * 40e-12, 5e-6 + s * 0.3e-12
    y12, y21 = 1e-3 / (1 + s / (2 * np.pi * 1e6)), -s * 2e-12
    total = y11 + y12 + y21 + y22
    # vprobe (+ at vbn) drives 1 V; iprobe drives 1 A into vbn_ota; ngspice's i(vprobe) runs vbn to vbn_ota
    ota = -(y12 + y22) / total
    voltage = {"frequency": FREQUENCY, "v(vbn_ota)": ota, "v(vbn)": ota + 1}
    current = {"frequency": FREQUENCY, "i(vprobe)": -(y21 + y22) / total}
    frequency, loop = loop_gain(voltage, current)
    assert np.allclose(loop, (y12 - y21) / (y11 + y22 + 2 * y21), rtol=1e-9)
    # the probe current read the wrong way round breaks the match
    current["i(vprobe)"] = -current["i(vprobe)"]
    assert not np.allclose(loop_gain(voltage, current)[1], loop, rtol=1e-2)


def test_bench_ratios_need_one_sweep():
    voltage = {"frequency": FREQUENCY, "v(vbn_ota)": np.ones(FREQUENCY.size), "v(vbn)": np.ones(FREQUENCY.size)}
    current = {"frequency": FREQUENCY[:-1], "i(vprobe)": np.ones(FREQUENCY.size - 1)}
    with pytest.raises(SimulationError):
        loop_gain(voltage, current)
