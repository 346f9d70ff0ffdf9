# ==============================================================================
# test_logic.py  tests of the logic bench's result parsing
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def results_file(path, cases):
    """A cocotb results file; each case is (name, outcome) with outcome pass, failure, error or skipped."""
    rows = []
    for name, outcome in cases:
        body = "" if outcome == "pass" else f'<{outcome} message="{name} went wrong" type="AssertionError">trace</{outcome}>'
        rows.append(f'<testcase classname="test_controller" name="{name}" time="0.2">{body}'
                    f'<properties><property name="cocotb" value="True" /></properties></testcase>')
    path.write_text("<?xml version='1.0' encoding='utf-8'?>\n<testsuites name=\"cocotb tests\">"
                    f"<testsuite name=\"test_controller\">{''.join(rows)}</testsuite></testsuites>\n")
    return path


# ------------------------------------------------------------------ reset test log

def test_reset_log_known_count():
    text = "unknown output band at 35000 ns\nunknown output hold at 35000 ns\nchecked_edges = 390\nunknown_outputs = 2\n"
    assert logic.parse_reset_log(text) == 2


def test_reset_log_clean_run():
    assert logic.parse_reset_log("checked_edges = 390\nunknown_outputs = 0\n$finish called\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "checked_edges = 390\n",
    "unknown_outputs = 0\n",
    "checked_edges = 390\nunknown_outputs = x\n",
    "checked_edges = 390\nunknown_outputs = -1\n",
    "checked_edges = 0\nunknown_outputs = 0\n",
    "checked_edges = 390\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_reset_log_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset_log(text)


# ------------------------------------------------------------------ cocotb results

def test_results_known_failures(tmp_path):
    path = results_file(tmp_path / "results.xml", [
        ("cold_start_tt", "pass"), ("ratio_change", "failure"), ("loss_of_lock", "error"), ("register_writes", "pass"),
    ])
    failed, missing = logic.count_failures(path, ["cold_start_tt", "ratio_change", "loss_of_lock", "register_writes"])
    assert failed == ["loss_of_lock", "ratio_change"]
    assert missing == []


def test_results_skip_counts_as_failure(tmp_path):
    path = results_file(tmp_path / "results.xml", [("cold_start_tt", "skipped"), ("ratio_change", "pass")])
    failed, missing = logic.count_failures(path, ["cold_start_tt", "ratio_change"])
    assert failed == ["cold_start_tt"]


def test_results_case_that_never_ran(tmp_path):
    path = results_file(tmp_path / "results.xml", [("cold_start_tt", "pass")])
    failed, missing = logic.count_failures(path, ["cold_start_tt", "cold_start_slow"])
    assert failed == []
    assert missing == ["cold_start_slow"]


def test_results_missing_file(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.count_failures(tmp_path / "results.xml", ["cold_start_tt"])


def test_results_garbled_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite><testcase name=\"cold_start_tt\">")
    with pytest.raises(logic.LogicError):
        logic.count_failures(path, ["cold_start_tt"])


def test_results_without_cases(tmp_path):
    path = results_file(tmp_path / "results.xml", [])
    with pytest.raises(logic.LogicError):
        logic.count_failures(path, ["cold_start_tt"])


# ------------------------------------------------------------------ test module

def test_expected_cases(tmp_path):
    module = tmp_path / "test_module.py"
    module.write_text("import cocotb\n\n"
                      "async def helper(dut):\n    pass\n\n"
                      "@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "@cocotb.test\nasync def second(dut):\n    pass\n")
    assert logic.expected_cases(module) == ["first", "second"]


def test_expected_cases_of_the_bench():
    names = logic.expected_cases(logic.TEST_MODULE)
    assert "target_above_every_band" in names and "cold_start_slow" in names


@pytest.mark.parametrize("text", ["def broken(:\n", "async def helper(dut):\n    pass\n"])
def test_expected_cases_garbled(tmp_path, text):
    module = tmp_path / "test_module.py"
    module.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.expected_cases(module)
