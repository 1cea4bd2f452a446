import pytest

from donbridge import logic_bench, rtl

TRAINING = logic_bench.MODULES["training_cases"]
RESET = logic_bench.MODULES["reset_cases"]


def clean():
    results = {"training_cases": {name: (True, "") for name in TRAINING},
               "reset_cases": {name: (True, "") for name in RESET}}
    records = {"training_cases": {name: {"case": name, "passed": True} for name in TRAINING},
               "reset_cases": {name: {"case": name, "passed": True, "unknown_bits": 0} for name in RESET}}
    for name in ("rext_high", "rext_low", "rext_open"):
        records["training_cases"][name].update(out_of_range=True, cal_timeout=1)
    return results, records


def test_clean_run():
    figures, failures = logic_bench.tally(*clean())
    assert figures == {"failures": 0, "cal_timeouts": 3, "reset_unknown_bits": 0,
                       "cases": len(TRAINING) + len(RESET)}
    assert failures == []


def test_failed_and_missing_cases_are_counted_and_named():
    results, records = clean()
    results["training_cases"]["offset_20_6_p0_45"] = (False, "trim 22 is outside")
    records["training_cases"]["offset_20_6_p0_45"]["passed"] = False
    del results["training_cases"]["search_tie"]
    figures, failures = logic_bench.tally(results, records)
    assert figures["failures"] == 2
    assert [name for name, _ in failures] == ["offset_20_6_p0_45", "search_tie"]


def test_only_out_of_range_timeouts_count():
    results, records = clean()
    records["training_cases"]["rext_open"]["cal_timeout"] = 0
    records["training_cases"]["cycle_limit"].update(cal_timeout=1, out_of_range=True)
    assert logic_bench.tally(results, records)[0]["cal_timeouts"] == 2


def test_out_of_range_cases_are_the_three_rext_cases():
    assert logic_bench.OUT_OF_RANGE == {"rext_high", "rext_low", "rext_open"}


@pytest.mark.parametrize("name", ["rext_high", "rext_low", "rext_open"])
def test_a_failed_timeout_case_does_not_count(name):
    results, records = clean()
    results["training_cases"][name] = (False, "tap 4 (port 4), the plant's best is 9")
    records["training_cases"][name]["passed"] = False
    figures, failures = logic_bench.tally(results, records)
    assert (figures["cal_timeouts"], figures["failures"]) == (2, 1)
    assert [failed for failed, _ in failures] == [name]


def test_a_timeout_case_counts_only_while_it_passes():
    results, records = clean()
    results["training_cases"]["rext_low"] = (False, "ports still high")
    records["training_cases"]["rext_low"]["passed"] = False
    assert logic_bench.tally(results, records)[0]["cal_timeouts"] == 2
    results["training_cases"]["rext_low"] = (True, "")
    records["training_cases"]["rext_low"]["passed"] = True
    assert logic_bench.tally(results, records)[0]["cal_timeouts"] == 3


def test_unknown_bits_add_up():
    results, records = clean()
    records["reset_cases"][RESET[0]]["unknown_bits"] = 8
    records["reset_cases"][RESET[1]]["unknown_bits"] = 3
    assert logic_bench.tally(results, records)[0]["reset_unknown_bits"] == 11


@pytest.mark.parametrize("damage", ["no reset record", "no record for a pass", "disagreeing record", "extra case"])
def test_unreadable_outcomes_fail(damage):
    results, records = clean()
    if damage == "no reset record":
        del records["reset_cases"][RESET[0]]
    elif damage == "no record for a pass":
        del records["training_cases"]["plant_tt"]
    elif damage == "disagreeing record":
        records["training_cases"]["plant_ss"]["passed"] = False
    else:
        results["training_cases"]["surprise"] = (True, "")
    with pytest.raises(rtl.RtlError):
        logic_bench.tally(results, records)


def test_results_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="wrong tap"/></testcase></testsuite></testsuites>')
    assert rtl.parse_results(path) == {"a": (True, ""), "b": (False, "wrong tap")}


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite>", "<testsuites/>"])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rtl.RtlError):
        rtl.parse_results(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text('{"case": "a", "passed": true}\n{"case": \n')
    with pytest.raises(rtl.RtlError):
        rtl.read_records(path)


def test_build_refuses_the_source_tree():
    with pytest.raises(rtl.RtlError, match="source tree"):
        rtl.build(rtl.ROOT / "rtl" / "build")
