import numpy as np
import pytest

from donbridge import deemph

UI = deemph.UI
STEP = UI / 16


def cursor_train(cursors, first=20):
    """A response that is piecewise linear through the given cursors, one UI apart."""
    time = np.arange(0, 200 * UI, STEP)
    points = (first + np.arange(len(cursors))) * UI
    return time, np.interp(time, points, cursors, left=0.0, right=0.0)


def test_eye_of_known_cursors():
    time, response = cursor_train([0.0, 0.1, 1.0, 0.3, -0.2, 0.0])
    height, phase = deemph.worst_eye(time, response)
    assert height == pytest.approx(2 * (1.0 - 0.1 - 0.3 - 0.2), abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1 / 64)


@pytest.mark.parametrize("cursors", [[0.0, 0.4, 1.0, 0.1, 0.0], [0.0, 0.1, 1.0, 0.4, 0.0]])
def test_worst_isi_counted_either_side(cursors):
    time, response = cursor_train(cursors)
    height, _ = deemph.worst_eye(time, response)
    assert height == pytest.approx(2 * (1.0 - 0.5), abs=1e-9)


def test_negative_isi_counts_as_loss():
    assert deemph.worst_eye(*cursor_train([0.0, 1.0, 0.25, 0.0]))[0] == pytest.approx(1.5, abs=1e-9)
    assert deemph.worst_eye(*cursor_train([0.0, 1.0, -0.25, 0.0]))[0] == pytest.approx(1.5, abs=1e-9)


def test_tap_response_weights():
    time, pulse = cursor_train([0.0, 1.0, 0.0])
    shaped = deemph.tap_response(time, pulse, 8)
    main = np.interp(21 * UI, time, shaped)
    post = np.interp(22 * UI, time, shaped)
    assert main == pytest.approx(24 / 32)
    assert post == pytest.approx(-8 / 32)


@pytest.mark.parametrize("code", [0, 1, 5, 8, 11, 12])
def test_tap_cursors_of_a_known_pulse(code):
    time, pulse = cursor_train([0.0, 0.5, 0.0])
    shaped = deemph.tap_response(time, pulse, code)
    cursors = np.interp((20 + np.arange(5)) * UI, time, shaped)
    assert cursors == pytest.approx([0.0, 0.5 * (32 - code) / 32, -0.5 * code / 32, 0.0, 0.0], abs=1e-12)


def test_transition_and_repeated_bits_match_the_table():
    # a transition bit sees main and post add, a repeated bit sees them cancel
    time, pulse = cursor_train([0.0, 1.0, 0.0])
    _, table = deemph.choose()
    for code, decibel, _ in table:
        shaped = deemph.tap_response(time, pulse, code)
        main, post = np.interp([21 * UI, 22 * UI], time, shaped)
        assert main - post == pytest.approx(1.0)
        assert 20 * np.log10((main - post) / (main + post)) == pytest.approx(decibel)


@pytest.mark.parametrize("code", [0, 6, 12])
def test_eye_of_a_lossless_pulse(code):
    time, pulse = cursor_train([0.0, 1.0, 0.0])
    height, _ = deemph.worst_eye(time, deemph.tap_response(time, pulse, code))
    assert height == pytest.approx(2 * (32 - 2 * code) / 32, abs=1e-9)


def test_pulse_carries_both_lines():
    # the pulse area over one UI is the level of a long run: 4 mA into each line, in opposite directions
    time, pulse = deemph.pulse_response()
    level = np.sum(pulse) * (time[1] - time[0]) / UI
    one_line = 32 * 125e-6 * 50 * 50 / (50 + 2.5 + 50)
    assert level == pytest.approx(2 * one_line, rel=0.005)


def test_eye_table_is_the_note():
    # doc/notes/deemphasis_code.md
    _, table = deemph.choose()
    heights = {code: height * 1e3 for code, _, height in table}
    for code, height in {0: -61.2, 5: 2.8, 7: 28.8, 8: 41.9, 9: 55.0, 10: 65.9, 11: 70.0, 12: 64.9}.items():
        assert heights[code] == pytest.approx(height, abs=0.05)


def test_low_frequency_swing():
    # at DC each line is the near 50 ohm against 2.5 ohm of line and the far 50 ohm
    transfer = deemph.far_end_transfer(np.array([1e3]))
    assert 2 * 4e-3 * abs(transfer[0]) == pytest.approx(2 * 4e-3 * 50 * 50 / (50 + 52.5), rel=0.01)


def test_choice_covers_every_code():
    _, table = deemph.choose()
    assert [row[0] for row in table] == list(range(13))


@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "short", "dead"])
def test_garbled_response_fails(case):
    time, response = cursor_train([0.0, 1.0, 0.2, 0.0])
    if case == "empty":
        time, response = np.array([]), np.array([])
    elif case == "nan":
        response = response.copy()
        response[100] = np.nan
    elif case == "backwards":
        time = time[::-1]
    elif case == "short":
        response = response[:-1]
    elif case == "dead":
        response = np.zeros_like(response)
    with pytest.raises(ValueError):
        deemph.worst_eye(time, response)
