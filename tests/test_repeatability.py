import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "repeatability"
sys.path.insert(0, str(ROOT / "scripts"))

from repeatability import RepeatabilityError, amplitudes, spread_percent, summary  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# SCAN LOG
def test_amplitudes_in_pixel_order():
    assert amplitudes(case("alternating.log")) == [2.6, 2.8] * 4


@pytest.mark.parametrize("name", ["missing_pixel.log", "garbled.log", "nan.log"])
def test_unreadable_log_fails(name):
    with pytest.raises(RepeatabilityError):
        amplitudes(case(name))


def test_pixel_printed_twice_fails():
    with pytest.raises(RepeatabilityError):
        amplitudes(case("alternating.log") * 2)


def test_empty_log_fails():
    with pytest.raises(RepeatabilityError):
        amplitudes("")


# SPREAD
def test_sample_sigma_over_the_mean():
    # 2.7 mV with 0.1 mV either way: sigma sqrt(8 * 0.01 / 7) over 2.7 mV
    assert spread_percent(amplitudes(case("alternating.log"))) == pytest.approx(3.9594, abs=1e-4)


def test_equal_amplitudes_have_no_spread():
    assert spread_percent([2.7] * 8) == pytest.approx(0, abs=1e-9)


def test_spread_needs_a_positive_mean():
    with pytest.raises(RepeatabilityError):
        spread_percent([-2.7, -2.6])


def test_spread_needs_two_amplitudes():
    with pytest.raises(RepeatabilityError):
        spread_percent([2.7])


# SUMMARY OVER SEEDS
@pytest.mark.parametrize("spreads", [{1: 2.0, 2: 5.0}, {1: 5.0, 2: 2.0}])
def test_worst_seed_in_either_order(spreads):
    found = summary(spreads)
    assert found["worst_percent"] == 5.0
    assert spreads[found["worst_seed"]] == 5.0
    assert found["mean_percent"] == pytest.approx(3.5)


def test_no_seed_fails():
    with pytest.raises(RepeatabilityError):
        summary({})
