import json
import shutil

import pytest

from donbridge import rows_table

CASE = rows_table.Path(__file__).parent / "cases" / "rows"


def build(folder=CASE):
    rows = rows_table.read_rows([folder / "limits.toml"])
    return rows_table.table(rows, rows_table.read_values(folder / "values.csv"),
                            rows_table.read_statuses(folder / "report.json"))


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_figures_land_under_their_corner():
    text = build()
    assert line_of(text, "swing") == "| swing | >= 300 | mV | 397.7 | 293 | 405.2 |  | missed |"
    assert line_of(text, "ripple") == "| ripple | <= 35 | mV | 8.021 | 6.971 | 10.02 |  | met |"


def test_points_off_the_corner_go_to_other_points():
    line = line_of(build(), "common_mode")
    assert line == ("| common_mode | 325 to 375 | mV |  |  |  | tt vdd=0.665: 334.6; ss vdd=0.735: 371 | met |")


def test_stretch_and_pending_rows():
    text = build()
    assert line_of(text, "energy_stretch").endswith("| 0.3122 |  |  |  | met (stretch) |")
    assert line_of(text, "setup_slack") == "| setup_slack | >= 0 | ns | not measured |  |  |  | missed, pending |"


def test_status_follows_the_report_not_the_limit(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    report = json.loads((tmp_path / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["status"] = "pass"
    report["checks"]["spec"]["items"][1]["status"] = "fail"
    (tmp_path / "report.json").write_text(json.dumps(report))
    text = build(tmp_path)
    assert line_of(text, "swing").endswith("| met |")
    assert line_of(text, "ripple").endswith("| missed |")


@pytest.mark.parametrize("name", ["values.csv", "report.json", "limits.toml"])
def test_a_missing_file_fails(tmp_path, name):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(rows_table.RowsError):
        build(tmp_path)


def test_a_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    text = (tmp_path / "values.csv").read_text().replace("397.7", "39x.7")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(rows_table.RowsError):
        build(tmp_path)


def test_a_row_without_status_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    report = json.loads((tmp_path / "report.json").read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(rows_table.RowsError, match="swing"):
        build(tmp_path)


def test_a_value_of_an_unknown_row_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    with open(tmp_path / "values.csv", "a") as handle:
        handle.write("nokit_row,tt,1.0,mV,schematic\n")
    with pytest.raises(rows_table.RowsError, match="nokit_row"):
        build(tmp_path)


def test_an_unknown_status_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    report = json.loads((tmp_path / "report.json").read_text())
    report["checks"]["spec"]["items"][1]["status"] = "maybe"
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(rows_table.RowsError):
        build(tmp_path)
