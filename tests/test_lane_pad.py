import numpy as np
import pytest

from donbridge import lane, model, padfit
from donbridge.spice import SimulationError

UI = lane.UI


def test_pad_layout_known_answer():
    bits, windows = lane.pad_layout()
    assert windows == [(8, 47, 8), (64, 111, 12)]
    assert len(bits) == 120 and len(bits) % lane.WORD_BITS == 0
    # the lane's PRBS7 from its bit 16
    assert np.array_equal(bits, lane.prbs7(136)[16:])
    assert list(bits[:3]) == [0, 0, 0]
    # the step sits in the gap between the windows, 6 UI of latency included
    assert windows[0][1] + 1 + 6 < lane.pad_switch(windows) < windows[1][0] + 6


def test_every_moving_pattern_fills_each_window():
    bits, windows = lane.pad_layout()
    for first, last, _ in windows:
        window = [tuple(bits[k - 2:k + 1]) for k in range(first, last + 1)]
        for pattern in model.MOVING:
            assert window.count(pattern) >= padfit.LEAST_EDGES + 1
        assert last - first + 1 >= padfit.LEAST_BITS
    assert len(bits) >= windows[1][1] + 1 + padfit.FUTURE_BITS and windows[0][0] >= padfit.HISTORY_BITS + 2


@pytest.mark.parametrize("codes", [(0, 4), (3, 8), (8, 12)])
def test_pad_layout_is_the_same_for_any_rising_codes(codes):
    bits, windows = lane.pad_layout(codes)
    reference, expected = lane.pad_layout()
    assert np.array_equal(bits, reference)
    assert [(first, last) for first, last, _ in windows] == [(first, last) for first, last, _ in expected]
    assert [code for _, _, code in windows] == list(codes)


@pytest.mark.parametrize("codes", [(12, 8), (8, 8), (8, 13), (-1, 12)])
def test_pad_codes_must_rise_within_range(codes):
    with pytest.raises(SimulationError):
        lane.pad_layout(codes)


def fake_lane(monkeypatch, vectors):
    decks = []

    def run(name, text, folder, tstop=None, raw=None):
        decks.append(text)
        time = np.linspace(0, tstop, 50)
        data = {"time": time}
        data.update({vector: np.zeros(50) for vector in vectors})
        return "Total iterations = 10\nTransient iterations = 8\nTotal analysis time (seconds) = 2\n" \
               "Transient analysis time = 1\n", data

    delays = {"rise": [5e-12] * 8, "fall": [5e-12] * 8}
    monkeypatch.setattr(lane, "serializer_start", lambda *args: (2.3e-9, delays, {}))
    monkeypatch.setattr(lane, "operating_point", lambda *args, **options: ({}, {}))
    monkeypatch.setattr(lane.segments, "includes", lambda *args: ([], [[0], [1], [2]]))
    monkeypatch.setattr(lane, "measure_edges", lambda *args: 0.0)
    monkeypatch.setattr(lane.spice, "run", run)
    return decks


def test_pad_run_deck(monkeypatch, tmp_path):
    decks = fake_lane(monkeypatch, ["v(txp)", "v(txn)", "v(clk2g)", "v(die)"])
    result = lane.pad_run("header", "netlist", tmp_path, 0.7, 32)
    text = decks[0]
    assert "rload txp txn 100" in text and "xchannel" not in text and "xfarend" not in text
    for cell in range(8):
        assert f"v_tap{cell} tap{cell} 0 {{vdd}}" in text
    step = (2.3e-9 - 1e-9 + lane.LAUNCH + lane.pad_switch(result["windows"]) * UI) * 1e12
    for cell in range(8, 12):
        assert f"v_tap{cell} tap{cell} 0 pwl(0.000p 0 {step:.3f}p 0 {step + 10:.3f}p {{vdd}})" in text
    assert result["windows"] == [(8, 47, 8), (64, 111, 12)]
    assert "vrstb src_rstb 0 pwl(0 0 1000p 0 1010p {vdd})" in text
    assert result["first_launch"] == pytest.approx(2.3e-9 - 1e-9 + lane.LAUNCH)


def test_reset_shift_keeps_the_clk2g_phase():
    assert lane.reset_shift() == pytest.approx(1e-9)
    assert lane.reset_shift(lane.stimulus.RESET_END) == 0
    for reset_end in (1.25e-9, 1.1e-9, 2.5e-9, -1e-9):
        with pytest.raises(SimulationError):
            lane.reset_shift(reset_end)


@pytest.mark.parametrize("missing", ["v(txp)", "v(txn)", "v(clk2g)", "v(die)"])
def test_pad_run_without_a_vector_fails(monkeypatch, tmp_path, missing):
    fake_lane(monkeypatch, [vector for vector in ("v(txp)", "v(txn)", "v(clk2g)", "v(die)") if vector != missing])
    with pytest.raises(SimulationError, match=missing.replace("(", r"\(").replace(")", r"\)")):
        lane.pad_run("header", "netlist", tmp_path, 0.7, 32)


def test_pad_run_with_an_unreadable_report_fails(monkeypatch, tmp_path):
    fake_lane(monkeypatch, ["v(txp)", "v(txn)", "v(clk2g)", "v(die)"])
    run = lane.spice.run

    def garbled(*args, **options):
        output, data = run(*args, **options)
        return output.replace("= 2", "= two"), data

    monkeypatch.setattr(lane.spice, "run", garbled)
    with pytest.raises(SimulationError, match="rusage"):
        lane.pad_run("header", "netlist", tmp_path, 0.7, 32)


def test_pad_run_reuses_a_given_start(monkeypatch, tmp_path):
    fake_lane(monkeypatch, ["v(txp)", "v(txn)", "v(clk2g)", "v(die)"])
    given = lane.serializer_start()

    def again(*args):
        raise AssertionError("the serializer ran again")

    monkeypatch.setattr(lane, "serializer_start", again)
    result = lane.pad_run("header", "netlist", tmp_path, 0.7, 32, start=given)
    assert result["start"] is given
