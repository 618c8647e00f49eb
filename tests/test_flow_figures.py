import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return flow_figures.read_text(CASES / name)


# ROUTE DRC

def test_clean_route_counts_zero():
    assert flow_figures.route_drc_count(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_each_violation_record_counts():
    assert flow_figures.route_drc_count(case("route_drc_three.rpt"), case("route_three.log")) == 3


def test_empty_report_against_a_dirty_log_fails():
    with pytest.raises(FlowError, match="its log 3"):
        flow_figures.route_drc_count(case("route_drc_clean.rpt"), case("route_three.log"))


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="no violation records"):
        flow_figures.route_drc_count(case("route_drc_garbled.rpt"), case("route_clean.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_figures.route_drc_count("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_figures.read_text(tmp_path / "5_route_drc.rpt")


# SLACKS

@pytest.mark.parametrize("name, setup, hold", [
    ("timing_async_first.log", 198.5181, 0.2442),
    ("timing_clk_first.log", 196.7505, 0.5117),
])
def test_worst_group_in_either_order(name, setup, hold):
    assert flow_figures.worst_slacks(case(name)) == (setup, hold)


def test_negative_slacks_keep_their_sign():
    assert flow_figures.worst_slacks(case("timing_negative.log")) == (-0.3125, -0.0731)


@pytest.mark.parametrize("name", ["timing_truncated.log", "timing_unconstrained.log"])
def test_unreadable_slacks_fail(name):
    with pytest.raises(FlowError):
        flow_figures.worst_slacks(case(name))


def test_empty_slack_table_fails():
    text = "setup slacks\nGroup  Slack\n---\nend of setup slacks\nhold slacks\nend of hold slacks\n"
    with pytest.raises(FlowError, match="no path group"):
        flow_figures.worst_slacks(text)


# LAYOUT SESSION

def test_layout_figures():
    text = case("layout.log")
    assert flow_figures.single_count(text, r"^antenna nets (\d+)$", "antenna") == 0
    assert flow_figures.single_count(text, r"^unrouted nets (\d+)$", "unrouted") == 0
    assert flow_figures.design_area(text) == 3424
    assert flow_figures.die_area(text) == pytest.approx(127.605 ** 2)
    assert flow_figures.total_power(text) == pytest.approx(16.54206e-6)


def test_layout_violations_and_offset_die():
    text = case("layout_violations.log")
    assert flow_figures.single_count(text, r"^antenna nets (\d+)$", "antenna") == 2
    assert flow_figures.single_count(text, r"^unrouted nets (\d+)$", "unrouted") == 1
    assert flow_figures.die_area(text) == pytest.approx(100 * 80)


@pytest.mark.parametrize("old, new", [
    ("unrouted nets 0\n", ""),
    ("Design area 3424", "Design area nan"),
    ("die box 0.0 0.0 127.605 127.605", "die box 0.0 0.0 127.605"),
    ("1.654206e-05 100.0%", "1.654206e-04 100.0%"),
    ("1.654206e-05 100.0%", "1.654206e-05"),
])
def test_garbled_layout_fails(old, new):
    text = case("layout.log")
    assert old in text
    text = text.replace(old, new)
    with pytest.raises(FlowError):
        flow_figures.single_count(text, r"^unrouted nets (\d+)$", "unrouted")
        flow_figures.design_area(text)
        flow_figures.die_area(text)
        flow_figures.total_power(text)


# WHOLE BENCH

def test_missing_run_fails(tmp_path, capsys):
    assert flow_figures.main(["--work", str(tmp_path), "--reuse"]) == 1
    assert "6_final.odb" in capsys.readouterr().err
