import sys

import pytest

from donbridge.follow import FollowError, follow, pending_keys, rows, summary

OUTPUT = """lane tt: bit_errors=0, eye_height_mv=59.6
row prbs, met: 0 bits (at most 0) at tt
row bridge_current, missed: 11.83 % (at most 5) at tt
stretch row energy_stretch, met: 0.31 pJ/bit (at most 0.5) at tt
row model_agreement, missed: 35.8 % (at most 20) at tt
Not a sign-off.
"""


def test_rows_reads_each_judged_row():
    assert rows(OUTPUT) == [("prbs", "met", "0 bits (at most 0) at tt"),
                            ("bridge_current", "missed", "11.83 % (at most 5) at tt"),
                            ("model_agreement", "missed", "35.8 % (at most 20) at tt")]


def test_a_garbled_row_line_fails():
    with pytest.raises(FollowError):
        rows("row prbs met 0 bits\n")


def test_summary_names_the_missed_rows_and_counts_the_pending_ones():
    line = summary("lane at tt", OUTPUT, 1, {"tx:spec:model_agreement"})
    assert line.startswith("lane at tt ran and missed 2 of 3 rows, 1 of them listed in signoff/pending")
    assert "bridge_current (11.83 % (at most 5))" in line
    assert "model_agreement (35.8 % (at most 20))" in line
    assert "prbs" not in line


def test_summary_of_a_clean_run_and_of_a_crash():
    clean = "row prbs, met: 0 bits (at most 0) at tt\n"
    assert summary("lane at ss", clean, 0, set()) == "lane at ss ran and met all 1 rows"
    assert "signoff exited 1" in summary("lane at ss", clean, 1, set())
    assert summary("lane at ff", "train: the RTL training failed\n", 1, set()).startswith("lane at ff did not run")


def test_a_row_not_measured_counts_as_missed():
    line = summary("lane at tt", "row prbs, not measured: the bench failed\n", 1, set())
    assert "missed 1 of 1 rows" in line


def test_pending_keys_skip_blank_lines_and_comments():
    assert pending_keys("# note\n\ntx:spec:ripple   reason here\nzq_comp  not built\n") == {"tx:spec:ripple", "zq_comp"}


def test_follow_shows_steps_output_and_summary(tmp_path, capsys):
    script = ("import os; open(os.environ['DONBRIDGE_PROGRESS'], 'a').write('step one\\n'); "
              "print('row prbs, missed: 2 bits (at most 0) at tt'); raise SystemExit(1)")
    status = follow([sys.executable, "-c", script], tmp_path / "progress.txt", tmp_path / "run.log", "lane at tt")
    shown = capsys.readouterr().out.splitlines()
    assert status == 1
    assert shown[0] == "lane at tt: step one"
    assert shown[-1].startswith("lane at tt ran and missed 1 of 1 rows")
