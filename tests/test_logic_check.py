import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))

from logic_check import LogicError, bench_figures, logic_figures, reset_figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# TESTBENCH LOG
def test_passing_log():
    assert bench_figures(case("passing.log")) == {"failures": 0, "checks": 3120, "model_errors": 0}


def test_failures_and_model_errors_add_up():
    assert bench_figures(case("failing.log")) == {"failures": 3, "checks": 3121, "model_errors": 1}


@pytest.mark.parametrize("name", ["no_summary.log", "garbled.log", "twice.log", "more_failures.log"])
def test_unreadable_log_fails(name):
    with pytest.raises(LogicError):
        bench_figures(case(name))


def test_empty_log_fails():
    with pytest.raises(LogicError):
        bench_figures("")


# RESET TEST LOG
def test_clean_reset():
    assert reset_figures(case("reset_clean.log")) == {"reset_samples": 162826, "reset_unknowns": 0,
                                                      "reset_checks": 73533, "reset_failures": 0}


def test_unknown_outputs_counted():
    assert reset_figures(case("reset_unknown.log"))["reset_unknowns"] == 2


def test_reset_without_samples_fails():
    with pytest.raises(LogicError):
        reset_figures(case("reset_no_samples.log"))


def test_reset_figures_missing_fails():
    with pytest.raises(LogicError):
        reset_figures(case("passing.log"))


def test_reset_checks_missing_fails():
    with pytest.raises(LogicError):
        reset_figures(case("reset_without_checks.log"))


# BOTH TESTBENCHES
def test_clean_logs_add_up():
    assert logic_figures(case("passing.log"), case("reset_clean.log")) == {
        "failures": 0, "checks": 3120 + 73533, "model_errors": 0, "reset_samples": 162826, "reset_unknowns": 0}


def test_failures_of_either_testbench_count():
    assert logic_figures(case("failing.log"), case("reset_clean.log"))["failures"] == 3
    assert logic_figures(case("passing.log"), case("reset_failing.log"))["failures"] == 2
    assert logic_figures(case("failing.log"), case("reset_failing.log"))["failures"] == 5


def test_logs_in_the_wrong_places_fail():
    with pytest.raises(LogicError):
        logic_figures(case("reset_clean.log"), case("passing.log"))
