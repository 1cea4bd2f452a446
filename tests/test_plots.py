import numpy as np
import pytest

from donbridge import plots

TRACE = [(4, "cal_a", 0), (8, "cal_a", 1), (12, "cal_b", 0), (16, "cal_b", 1), (30, "search", 0), (40, "search", 1)]


def test_training_plot_writes_a_png(tmp_path):
    output = tmp_path / "training.png"
    plots.training_plot(TRACE, output, "training", [(0, 10), (1, 25)])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("answers", [[(0, 10, 3)], [(0, "10")], [(0.5, 10)]])
def test_training_plot_rejects_garbled_answers(answers, tmp_path):
    with pytest.raises(ValueError):
        plots.training_plot(TRACE, tmp_path / "training.png", "training", answers)


@pytest.mark.parametrize("trace", [[], [(4, "cal_a")], [(4, "cal_c", 3)]])
def test_training_plot_rejects_a_garbled_trace(trace, tmp_path):
    with pytest.raises(ValueError):
        plots.training_plot(trace, tmp_path / "training.png", "training")


def test_margin_plot_writes_a_png(tmp_path):
    phases = np.linspace(-0.5, 1.5, 9)
    scan = dict(phase_ui=phases, bare=0.05 - 0.04 * (phases - 0.5) ** 2, at_ber=0.04 - 0.05 * (phases - 0.5) ** 2)
    output = tmp_path / "margin.png"
    plots.margin_plot(scan, output, "margin")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("change", [dict(bare=np.zeros(3)), dict(bare=np.full(9, -np.inf)), dict(phase_ui=[0.5])])
def test_margin_plot_rejects_a_garbled_scan(change, tmp_path):
    phases = np.linspace(-0.5, 1.5, 9)
    scan = dict(phase_ui=phases, bare=np.full(9, 0.05), at_ber=np.full(9, 0.04))
    scan.update(change)
    with pytest.raises(ValueError):
        plots.margin_plot(scan, tmp_path / "margin.png", "margin")
