import pytest

from donbridge.lane import analysis_times
from donbridge.spice import SimulationError

REPORT = """Total iterations = 1204
Transient iterations = 116
Transient timepoints = 59
Total analysis time (seconds) = 169.938
Matrix load time = 158.109
Transient analysis time = 2.61567
Transient load time = 1.7154
"""


def test_operating_point_is_the_rest_of_the_analysis():
    times = analysis_times(REPORT)
    assert times["op_s"] == pytest.approx(169.938 - 2.61567)
    assert times["tran_s"] == pytest.approx(2.61567)
    assert times["op_iterations"] == 1088
    assert times["tran_iterations"] == 116


def test_operating_point_alone():
    text = REPORT.replace("Transient iterations = 116", "Transient iterations = 0").replace(
        "Transient analysis time = 2.61567", "Transient analysis time = 0")
    times = analysis_times(text, transient=False)
    assert times["op_s"] == pytest.approx(169.938)
    assert times["op_iterations"] == 1204
    with pytest.raises(SimulationError):
        analysis_times(text)
    with pytest.raises(SimulationError):
        analysis_times(REPORT, transient=False)


def test_swapped_totals_fail():
    text = REPORT.replace("Total iterations = 1204", "Total iterations = 100")
    with pytest.raises(SimulationError):
        analysis_times(text)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Transient analysis time = 2.61567\n", ""),
    REPORT.replace("= 169.938", "= n/a"),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(SimulationError):
        analysis_times(text)
