import numpy as np
import pytest

from donbridge import lane, model, padfit
from donbridge.model import MOVING, STEP, UI, Terms
from donbridge.padfit import PadFitError

LATENCY = 380e-12
LOAD = 50.0                    # ohm, the pad load in parallel with the driver
PAD = 300e-15                  # F, differential at the pads


def transfer(f):
    return 1 / (1 / LOAD + 2j * np.pi * np.asarray(f) * PAD)


def known(**changes):
    base = dict(levels=(-1.3e-3, 4.7e-3, -4.8e-3, 1.35e-3),
                delays=tuple(LATENCY + delay for delay in (4.5e-12, -0.7e-12, 6.7e-12, 0.5e-12, -2.7e-12, -1.2e-12)),
                slow_shares=(0.36, 0.37, 0.24, 0.22, 0.30, 0.28), edge=13e-12, slow_time=45e-12,
                excess_capacitance=120e-15)
    return Terms(**(base | changes))


def pads(terms, bits, step_out=3):
    """The pads' difference for these terms, on a coarser and uneven grid as a simulator gives."""
    through = lambda f: transfer(f) * model.swing_current(f, terms.excess_capacitance, transfer(f))
    volts = model.bridge_waveform(terms, bits, through, padfit.FIT_SPAN)
    time = np.arange(len(volts)) * STEP
    uneven = np.unique(np.concatenate((time[::step_out], time[1::7] + 0.2e-12)))
    uneven = uneven[uneven <= time[-1]]
    return uneven, np.interp(uneven, time, volts)


BITS, WINDOWS = lane.pad_layout()


def fitted(terms, window=1, bits=BITS, **options):
    time, volts = pads(terms, bits, **options)
    first, last, _ = WINDOWS[window]
    return padfit.fit(time, volts, bits, 0.0, first, last, transfer, transfer)


def check(found, terms):
    assert found.levels == pytest.approx(terms.levels, rel=0.01)
    assert np.array(found.delays) == pytest.approx(np.array(terms.delays), abs=0.6e-12)
    assert found.slow_shares == pytest.approx(terms.slow_shares, abs=0.03)
    assert found.slow_time == pytest.approx(terms.slow_time, rel=0.1)
    assert found.excess_capacitance == pytest.approx(terms.excess_capacitance, abs=25e-15)
    assert found.edge == pytest.approx(terms.edge, abs=2e-12)


# KNOWN ANSWERS

def test_fit_recovers_known_terms():
    terms = known()
    found, rms = fitted(terms)
    check(found, terms)
    assert rms < 1e-3


def test_fit_recovers_terms_with_the_keys_swapped():
    # main-only and post-only shares and delays exchanged, levels of other signs and sizes
    terms = known(levels=(-2.4e-3, 5.2e-3, -5.1e-3, 2.5e-3),
                  delays=tuple(LATENCY + delay for delay in (6.7e-12, 0.5e-12, 4.5e-12, -0.7e-12, -1.2e-12, -2.7e-12)),
                  slow_shares=(0.22, 0.24, 0.37, 0.36, 0.05, 0.12), slow_time=75e-12, excess_capacitance=250e-15)
    found, _ = fitted(terms, window=0)
    check(found, terms)


def test_fit_tells_the_slow_part_from_none():
    terms = known(slow_shares=(0.0,) * 6, excess_capacitance=0.0)
    found, _ = fitted(terms)
    assert max(found.slow_shares) < 0.03
    assert abs(found.excess_capacitance) < 25e-15


def test_fitted_levels_follow_a_doubled_current():
    terms = known()
    doubled = known(levels=tuple(2 * level for level in terms.levels))
    assert fitted(doubled)[0].levels == pytest.approx(tuple(2 * level for level in terms.levels), rel=0.01)


def test_latency_known_answer():
    terms = known()
    time, volts = pads(terms, BITS)
    first, last, _ = WINDOWS[1]
    # a coarse figure, from the phase that slices best, which the fit then refines
    assert padfit.latency(time, volts, BITS, 0.0, first, last) == pytest.approx(LATENCY, abs=UI / 3)


# GARBLED OR MISSING RUNS

def test_too_few_bits_fail():
    time, volts = pads(known(), BITS)
    with pytest.raises(PadFitError, match="fewer"):
        padfit.fit(time, volts, BITS, 0.0, 72, 90, transfer, transfer)


def test_a_window_without_room_before_it_fails():
    time, volts = pads(known(), BITS)
    with pytest.raises(PadFitError, match="room"):
        padfit.fit(time, volts, BITS, 0.0, 2, 60, transfer, transfer)
    with pytest.raises(PadFitError, match="room"):
        padfit.fit(time, volts, BITS, 0.0, 72, len(BITS) - 1, transfer, transfer)


def test_a_waveform_that_stops_early_fails():
    time, volts = pads(known(), BITS)
    short = time < 100 * UI
    with pytest.raises(PadFitError, match="outside the pad record|every bit"):
        padfit.fit(time[short], volts[short], BITS, 0.0, *WINDOWS[1][:2], transfer, transfer)


def test_a_pattern_that_never_occurs_fails():
    bits = np.array(([0, 0, 1, 1] * 40)[:136])
    time, volts = pads(known(), bits)
    with pytest.raises(PadFitError, match="pattern 010"):
        padfit.fit(time, volts, bits, 0.0, 72, 127, transfer, transfer)


def test_inverted_pads_fail():
    time, volts = pads(known(), BITS)
    with pytest.raises(PadFitError, match="every bit"):
        padfit.fit(time, -volts, BITS, 0.0, *WINDOWS[1][:2], transfer, transfer)


def test_pads_that_do_not_match_the_terms_fail():
    time, volts = pads(known(), BITS)
    ringing = 0.04 * np.sin(2 * np.pi * 2.3e9 * time)
    with pytest.raises(PadFitError, match="rms"):
        padfit.fit(time, volts + ringing, BITS, 0.0, *WINDOWS[1][:2], transfer, transfer)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_garbled_waveform_fails(damage):
    time, volts = pads(known(), BITS)
    if damage == "nan":
        volts = np.where(time > 6e-9, np.nan, volts)
    elif damage == "short":
        volts = volts[:-1]
    else:
        time = time[::-1]
    with pytest.raises(padfit.measure.MeasureError):
        padfit.fit(time, volts, BITS, 0.0, *WINDOWS[1][:2], transfer, transfer)


def test_every_moving_pattern_is_in_each_window():
    for first, last, _ in WINDOWS:
        keys = {tuple(BITS[k - 2:k + 1]) for k in range(first, last + 1)}
        assert set(MOVING) <= keys
