import pytest

from donbridge import tapscan, train


def log(folder, tap, eye, model_eye, trained=None):
    lines = [f"tap_code = {tap}", f"eye_height_mv = {eye}", "eye_width_ui = 0.7", "bit_errors = 0",
             "bits_checked = 142", f"model_eye_lane_bits_mv = {model_eye}",
             f"model_error_pct = {abs(model_eye - eye) / eye * 100}"]
    if trained is not None:
        lines += [f"trained_tap_code = {trained}", f"tap_offset = {tap - trained}"]
    path = folder / "spec" / "lane" / "tt_wire_scale_1.0"
    path.mkdir(parents=True)
    (path / "command.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("eyes, best", [((70.0, 74.0, 60.0), 10), ((74.0, 70.0, 60.0), 11), ((60.0, 70.0, 74.0), 9)])
def test_best_code_either_way(tmp_path, eyes, best):
    rows = [tapscan.run_figures(log(tmp_path / f"below{below}", 11 - below, eye, eye + 1, 11 if below else None))
            for below, eye in enumerate(eyes)]
    result = tapscan.summary(rows)
    assert result["trained"] == 11
    assert result["lane_best"] == best
    assert result["within_one"] == (abs(best - 11) <= 1)


def test_model_error_is_the_worst_of_the_codes(tmp_path):
    rows = [tapscan.run_figures(log(tmp_path / "a", 11, 50.0, 55.0)),
            tapscan.run_figures(log(tmp_path / "b", 10, 50.0, 51.0, 11))]
    assert tapscan.summary(rows)["worst_error_pct"] == pytest.approx(10.0)
    assert tapscan.summary(rows[::-1])["worst_error_pct"] == pytest.approx(10.0)


def test_missing_or_garbled_runs_fail(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(tapscan.ScanError):
        tapscan.run_figures(tmp_path / "empty")
    folder = log(tmp_path / "short", 11, 50.0, 52.0)
    log_path = next(folder.rglob("command.log"))
    log_path.write_text(log_path.read_text().replace("eye_height_mv = 50.0", "eye_height_mv = nan"))
    with pytest.raises(tapscan.ScanError):
        tapscan.run_figures(folder)
    with pytest.raises(tapscan.ScanError):
        tapscan.summary([])


def test_runs_of_different_trainings_are_not_compared(tmp_path):
    rows = [tapscan.run_figures(log(tmp_path / "a", 11, 50.0, 51.0)),
            tapscan.run_figures(log(tmp_path / "b", 10, 50.0, 51.0, 12))]
    with pytest.raises(tapscan.ScanError):
        tapscan.summary(rows)


@pytest.mark.parametrize("text, expected", [(None, 0), ("", 0), ("-2", -2), ("1", 1)])
def test_tap_offset(text, expected):
    assert train.tap_offset(text, 11) == expected


@pytest.mark.parametrize("text", ["2", "-12", "one", "1.5"])
def test_tap_offset_rejects(text):
    with pytest.raises(train.TrainError):
        train.tap_offset(text, 11)
