import pytest

from donbridge import plots

TRACE = [(4, "cal_a", 0), (8, "cal_a", 1), (12, "cal_b", 0), (16, "cal_b", 1), (30, "search", 0), (40, "search", 1)]


def test_training_plot_writes_a_png(tmp_path):
    output = tmp_path / "training.png"
    plots.training_plot(TRACE, output, "training")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("trace", [[], [(4, "cal_a")], [(4, "cal_c", 3)]])
def test_training_plot_rejects_a_garbled_trace(trace, tmp_path):
    with pytest.raises(ValueError):
        plots.training_plot(trace, tmp_path / "training.png", "training")
