# ==============================================================================
# test_logic_tb.py   Result reading of the logic_tb bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_tb  # noqa: E402


def outcomes(name):
    return logic_tb.read_results(CASES / f"logic_results_{name}.xml")


def record(name):
    return logic_tb.read_record(CASES / f"logic_checks_{name}.json")


def test_cases_list_every_test():
    for name in ("start_pass", "start_fail"):
        assert tuple(outcomes(name)) == logic_tb.TESTS
        assert tuple(record(name)) == logic_tb.TESTS


# ---- known counts --------------------------------------------------------------

def test_passing_run_counts_nothing():
    assert logic_tb.tally(outcomes("start_pass"), record("start_pass")) == (0, 0)


def test_failed_checks_add_up_over_tests():
    failed = {"test_reset", "test_edge_inputs", "test_start_during_conversion"}
    assert outcomes("start_fail") == {test: "failed" if test in failed else "passed" for test in logic_tb.TESTS}
    assert logic_tb.tally(outcomes("start_fail"), record("start_fail")) == (15, 2)


# ---- unreadable or missing files -----------------------------------------------

def test_garbled_results_fail():
    with pytest.raises(logic_tb.BenchError, match="garbled"):
        outcomes("garbled")


def test_garbled_record_fails():
    with pytest.raises(logic_tb.BenchError, match="garbled"):
        record("garbled")


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic_tb.BenchError, match="missing"):
        logic_tb.read_results(tmp_path / "results.xml")


def test_missing_record_fails(tmp_path):
    with pytest.raises(logic_tb.BenchError, match="missing"):
        logic_tb.read_record(tmp_path / "logic_checks.json")


def test_record_of_wrong_shape_fails(tmp_path):
    path = tmp_path / "logic_checks.json"
    path.write_text("[1, 2]\n")
    with pytest.raises(logic_tb.BenchError, match="one entry"):
        logic_tb.read_record(path)


# ---- results that are read but do not add up -----------------------------------

def test_no_test_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="cocotb tests"><testsuite name="sar_ctrl_tb" tests="0" /></testsuites>\n')
    with pytest.raises(logic_tb.BenchError, match="no test ran"):
        logic_tb.tally(logic_tb.read_results(path), record("start_pass"))


def test_missing_test_fails():
    found = outcomes("start_pass")
    del found["test_reset"]
    with pytest.raises(logic_tb.BenchError, match="missing"):
        logic_tb.tally(found, record("start_pass"))


def test_skipped_test_fails():
    found = outcomes("start_pass")
    found["test_random_inputs"] = "skipped"
    with pytest.raises(logic_tb.BenchError, match="skipped"):
        logic_tb.tally(found, record("start_pass"))


def test_failure_without_failed_check_is_a_crash():
    found = outcomes("start_pass")
    found["test_edge_inputs"] = "failed"
    with pytest.raises(logic_tb.BenchError, match="crashed"):
        logic_tb.tally(found, record("start_pass"))


def test_test_without_record_is_a_crash():
    checks = record("start_pass")
    del checks["test_random_inputs"]
    with pytest.raises(logic_tb.BenchError, match="crashed"):
        logic_tb.tally(outcomes("start_pass"), checks)


def test_pass_with_failed_checks_fails():
    with pytest.raises(logic_tb.BenchError, match="passed with"):
        logic_tb.tally(outcomes("start_pass"), record("start_fail"))


@pytest.mark.parametrize("value", [True, -1, 1.5, "3", None])
def test_count_that_is_no_count_fails(value):
    checks = record("start_pass")
    checks["test_edge_inputs"]["failures"] = value
    with pytest.raises(logic_tb.BenchError, match="not a count"):
        logic_tb.tally(outcomes("start_pass"), checks)


def test_missing_unknown_bits_fails():
    checks = record("start_pass")
    del checks["test_reset"]["unknown_bits"]
    with pytest.raises(logic_tb.BenchError, match="unknown_bits"):
        logic_tb.tally(outcomes("start_pass"), checks)


def test_zero_checks_fails():
    checks = record("start_pass")
    checks["test_reset"]["checks"] = 0
    with pytest.raises(logic_tb.BenchError, match="no check"):
        logic_tb.tally(outcomes("start_pass"), checks)
