import pytest

from donbridge import cm_study
from donbridge import driver_bench as bench
from donbridge.spice import SimulationError


# DIVIDER

def test_divider_taps_200_mv_from_0v7():
    top, bottom = bench.divider_resistors(0.2, 0.7, 1.0)
    assert top == pytest.approx(142.857e3, rel=1e-5)
    assert bottom == pytest.approx(57.143e3, rel=1e-5)
    assert 0.7 * bottom / (top + bottom) == pytest.approx(0.2)


def test_divider_keeps_its_sum_and_scales_with_the_spread():
    top, bottom = bench.divider_resistors(0.35, 0.7, 1.2)
    assert top == pytest.approx(120e3) and bottom == pytest.approx(120e3)
    top, bottom = bench.divider_resistors(0.25, 0.7, 0.8)
    assert top + bottom == pytest.approx(160e3)
    assert bottom < top


@pytest.mark.parametrize("vcmref, vdd, rspread", [(0.0, 0.7, 1.0), (0.7, 0.7, 1.0), (-0.2, 0.7, 1.0),
                                                  (0.2, 0.7, 0.0), (float("nan"), 0.7, 1.0), ("0.2", 0.7, 1.0)])
def test_divider_rejects_a_tap_it_cannot_make(vcmref, vdd, rspread):
    with pytest.raises(SimulationError):
        bench.divider_resistors(vcmref, vdd, rspread)


def test_knob_reads_millivolts_and_is_off_when_unset():
    assert bench.vcmref_target("200") == pytest.approx(0.2)
    assert bench.vcmref_target(None) is None
    assert bench.vcmref_target("") is None


@pytest.mark.parametrize("text", ["two hundred", "nan", "200mV"])
def test_garbled_knob_fails(text):
    with pytest.raises(SimulationError):
        bench.vcmref_target(text)


def test_divider_lines_alter_both_resistors_of_the_driver_divider():
    lines = bench.divider_lines(0.2, 0.7, 1.0)
    assert lines == ["alter @r.xdrv.xcore.xvcmref.rtop[resistance] = 142857",
                     "alter @r.xdrv.xcore.xvcmref.rbottom[resistance] = 57142.9"]
    assert bench.divider_lines(None, 0.7, 1.0) == []


def test_alter_lines_come_before_the_transient():
    body = bench.bench_body(32, 0.7, divider=bench.divider_lines(0.2, 0.7, 1.0))
    lines = body.splitlines()
    control = lines.index(".control")
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    alters = [index for index, line in enumerate(lines) if line.startswith("alter ")]
    assert len(alters) == 2 and all(control < index < tran for index in alters)
    assert not any(line.startswith("alter ") for line in bench.bench_body(32, 0.7).splitlines())


# CROSSINGS

def test_crossing_known_answer():
    assert cm_study.crossing([200, 250, 300], [-60, -10, 40]) == pytest.approx(260)


def test_crossing_in_either_order_of_the_points():
    xs, ys = [200, 250, 300, 350], [-80, -20, 30, 70]
    assert cm_study.crossing(xs, ys) == pytest.approx(270)
    assert cm_study.crossing(xs[::-1], ys[::-1]) == pytest.approx(270)


def test_crossing_of_a_falling_line_and_a_point_on_zero():
    assert cm_study.crossing([300, 350, 400], [20, -30, -80]) == pytest.approx(320)
    assert cm_study.crossing([300, 350, 400], [20, 0, -80]) == pytest.approx(350)


def test_no_crossing_gives_none():
    assert cm_study.crossing([200, 300], [10, 20]) is None


@pytest.mark.parametrize("xs, ys", [([200], [1]), ([200, 300], [1]), ([200, 200], [-1, 1]),
                                    ([200, 300], [float("nan"), 1])])
def test_garbled_crossing_input_fails(xs, ys):
    with pytest.raises(cm_study.StudyError):
        cm_study.crossing(xs, ys)


# RUN FOLDERS

POINT = "tt_vdd_0.7_vddb_split_0.0_wire_scale_1.0"


def run(folder, target, bottom, top, swing=400.0, corner="tt", vcmref=None, point=None, drop=()):
    values = {"swing_mvppd": swing, "vcm_mv": target + 1.2, "top_sat_margin_mv": top, "bottom_sat_margin_mv": bottom,
              "bridge_current_ma": 4.1, "vcmref_mv": target - 0.1 if vcmref is None else vcmref, "vbn_mv": 300.0,
              "tap_rdiff_4g_ohm": 900.0, "trim_code": 32, "vcmref_target_mv": target, "driver_cpu_s": 30.0}
    path = folder / "spec" / "driver" / (point or POINT.replace("tt", corner, 1))
    path.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in values.items() if name not in drop]
    (path / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_run_figures_reads_corner_supply_and_figures(tmp_path):
    row = cm_study.run_figures(run(tmp_path / "a", 200.0, -60.0, 200.0, corner="ss"))
    assert row["corner"] == "ss" and row["vdd"] == pytest.approx(0.7)
    assert row["bottom_sat_margin_mv"] == -60.0 and row["top_sat_margin_mv"] == 200.0


def test_summary_finds_the_limits_and_the_balance(tmp_path):
    rows = [cm_study.run_figures(run(tmp_path / str(target), target, bottom, top))
            for target, bottom, top in ((300.0, 40.0, 120.0), (200.0, -60.0, 220.0), (400.0, 140.0, 20.0))]
    groups = cm_study.grouped(rows)
    assert [row["vcmref_target_mv"] for row in groups["tt"]] == [200.0, 300.0, 400.0]
    found = cm_study.corner_summary(groups["tt"])
    assert found["bottom_limit"] == pytest.approx(260.0 - 0.1, abs=1e-6)
    assert found["top_limit"] is None
    assert found["balance"] == pytest.approx(340.0 - 0.1, abs=1e-6)
    text = cm_study.report(groups)
    assert "study_cpu_s = 90" in text and "| tt | 199.9 |" in text
    assert "bottom source saturated above 260 mV, top source saturated over the whole range" in text


def test_report_says_where_a_source_is_never_saturated(tmp_path):
    rows = [cm_study.run_figures(run(tmp_path / str(target), target, bottom, 50.0))
            for target, bottom in ((200.0, -60.0), (250.0, -10.0))]
    text = cm_study.report(cm_study.grouped(rows))
    assert "bottom source saturated nowhere in the range" in text and "margins equal nowhere" in text


def test_missing_or_garbled_runs_fail(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(cm_study.StudyError):
        cm_study.run_figures(tmp_path / "empty")
    with pytest.raises(cm_study.StudyError, match="vbn_mv"):
        cm_study.run_figures(run(tmp_path / "short", 200.0, -60.0, 200.0, drop=("vbn_mv",)))
    folder = run(tmp_path / "nan", 200.0, -60.0, 200.0)
    log = next(folder.rglob("command.log"))
    log.write_text(log.read_text().replace("swing_mvppd = 400.0", "swing_mvppd = nan"))
    with pytest.raises(cm_study.StudyError):
        cm_study.run_figures(folder)
    with pytest.raises(cm_study.StudyError, match="names no corner"):
        cm_study.run_figures(run(tmp_path / "point", 200.0, -60.0, 200.0, point="somewhere"))
    with pytest.raises(cm_study.StudyError):
        cm_study.grouped([])


def test_a_run_whose_vcmref_missed_its_target_fails(tmp_path):
    with pytest.raises(cm_study.StudyError, match="target"):
        cm_study.run_figures(run(tmp_path / "a", 200.0, -60.0, 200.0, vcmref=350.0))


def test_runs_at_two_supplies_or_a_repeated_vcmref_fail(tmp_path):
    first = cm_study.run_figures(run(tmp_path / "a", 200.0, -60.0, 200.0))
    second = cm_study.run_figures(run(tmp_path / "b", 300.0, 40.0, 120.0, point="tt_vdd_0.665_vddb_split_0.0"))
    with pytest.raises(cm_study.StudyError, match="supplies"):
        cm_study.grouped([first, second])
    again = cm_study.run_figures(run(tmp_path / "c", 200.0, -50.0, 200.0))
    with pytest.raises(cm_study.StudyError, match="twice"):
        cm_study.grouped([first, again])


def test_plot_is_written(tmp_path):
    rows = [cm_study.run_figures(run(tmp_path / f"{corner}{target}", target, target - 260.0, 460.0 - target,
                                     corner=corner))
            for corner in ("tt", "ss") for target in (200.0, 300.0)]
    output = tmp_path / "cm.png"
    cm_study.plot(cm_study.grouped(rows), output)
    assert output.stat().st_size > 1000
