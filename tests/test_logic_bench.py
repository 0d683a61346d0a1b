# ----------------------------------------------------------------------------
# test_logic_bench.py    Results of the decimator's cocotb bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from olats import logic_bench
from olats.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_passing_results():
    assert logic_bench.read_results(CASES / "logic_results_pass.xml") == (2, [])


def test_failed_and_skipped_cases_count():
    cases, failed = logic_bench.read_results(CASES / "logic_results_fail.xml")
    assert cases == 3
    assert failed == ["constant_streams", "holdoff_settings"]


def test_cut_results_fail():
    with pytest.raises(MeasureError):
        logic_bench.read_results(CASES / "logic_results_cut.xml")


def test_missing_results_fail(tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.read_results(tmp_path / "results.xml")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "<testsuites></testsuites>",
        '<testsuites><testsuite tests="3"><testcase name="a"/><testcase name="b"/></testsuite></testsuites>',
        '<testsuites><testsuite tests="1"><testcase/></testsuite></testsuites>',
        "failures = 0",
    ],
    ids=["empty", "no_case", "fewer_cases_than_listed", "no_name", "not_xml"],
)
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        logic_bench.read_results(path)


def test_error_case_counts_as_failed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite tests="2"><testcase name="a"><error/></testcase>'
                    '<testcase name="b"/></testsuite></testsuites>')
    assert logic_bench.read_results(path) == (2, ["a"])
