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


# ----------------------------------------------------------------------------
# Every case of the bench ran
# ----------------------------------------------------------------------------

BENCH = Path(__file__).parent / "logic" / "decim_bench.py"
BENCH_CASES = ["reset_outputs_known", "constant_streams", "step_response", "random_streams", "valid_pulse_and_hold",
               "holdoff_settings", "power_down_mid_conversion", "second_reading_after_wake", "short_power_down_pulse"]


def test_defined_cases_of_the_bench():
    assert logic_bench.defined_cases(BENCH) == BENCH_CASES


def test_defined_cases_known_answer(tmp_path):
    module = tmp_path / "bench.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "@cocotb.test\nasync def second(dut):\n    pass\n\nasync def helper(dut):\n    pass\n\n"
                      "@other.test()\nasync def third(dut):\n    pass\n")
    assert logic_bench.defined_cases(module) == ["first", "second"]


@pytest.mark.parametrize("text", ["import cocotb\n", "@cocotb.test(\nasync def a(dut):\n"], ids=["no_case", "syntax"])
def test_garbled_bench_fails(tmp_path, text):
    module = tmp_path / "bench.py"
    module.write_text(text)
    with pytest.raises(MeasureError):
        logic_bench.defined_cases(module)
    with pytest.raises(MeasureError):
        logic_bench.defined_cases(tmp_path / "none.py")


def test_results_with_every_case_pass():
    assert logic_bench.read_results(CASES / "logic_results_pass.xml", ["constant_streams", "reset_outputs_known"]) == (2, [])


def test_results_with_fewer_cases_than_the_bench_fail():
    with pytest.raises(MeasureError, match="2 of the bench's 9 cases"):
        logic_bench.read_results(CASES / "logic_results_pass.xml", BENCH_CASES)
    with pytest.raises(MeasureError):
        logic_bench.read_results(CASES / "logic_results_cut.xml", BENCH_CASES)


def test_results_with_an_unknown_or_repeated_case_fail(tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.read_results(CASES / "logic_results_pass.xml", ["reset_outputs_known"])
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite tests="2"><testcase name="a"/><testcase name="a"/></testsuite></testsuites>')
    with pytest.raises(MeasureError):
        logic_bench.read_results(path, ["a"])
