import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import antenna  # noqa: E402
from antenna import AntennaError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "antenna"


def reordered(tmp_path):
    # The same report with its items in reverse order
    text = (CASES / "violations.lyrdb").read_text()
    items = re.findall(r"  <item>\n.*?  </item>\n", text, flags=re.S)
    start, end = text.index(items[0]), text.index(items[-1]) + len(items[-1])
    path = tmp_path / "reordered.lyrdb"
    path.write_text(text[:start] + "".join(reversed(items)) + text[end:])
    return path


# REPORT

def test_clean_report_has_no_violation():
    violations, limits = antenna.read_report(CASES / "clean.lyrdb", "feedback")
    assert violations == {}
    assert limits["Ant.b_Metal3"] == 200.0
    assert limits["Ant.e_Metal3"] == 20000.0
    assert limits["Ant.h"] is None
    assert len(limits) == 31


def test_violations_counted_with_their_cumulative_ratio():
    violations, _ = antenna.read_report(CASES / "violations.lyrdb", "feedback")
    assert sorted(violations) == ["Ant.b_Metal3", "Ant.b_TopMetal2"]
    assert violations["Ant.b_Metal3"] == pytest.approx([250.5, 366.963384615])
    assert violations["Ant.b_TopMetal2"] == pytest.approx([366.963384615])


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_summary_gives_the_worst_ratio_in_either_order(order, tmp_path):
    path = CASES / "violations.lyrdb" if order == "as written" else reordered(tmp_path)
    text = antenna.summary(*antenna.read_report(path, "feedback"))
    assert text == ("Ant.b_Metal3 on 2 items, cumulative ratio up to 367.0 against 200; "
                    "Ant.b_TopMetal2 on 1 item, cumulative ratio up to 367.0 against 200")


@pytest.mark.parametrize("case, message", [
    ("garbled.lyrdb", "not a result database"),
    ("partial.lyrdb", "no result for Ant.b_Metal3"),
    ("missing.lyrdb", "there is no report"),
])
def test_broken_report_fails(case, message):
    with pytest.raises(AntennaError, match=message):
        antenna.read_report(CASES / case, "feedback")


def test_report_of_another_cell_fails():
    with pytest.raises(AntennaError, match="report of cell feedback, not core"):
        antenna.read_report(CASES / "clean.lyrdb", "core")


def test_unknown_rule_fails(tmp_path):
    path = tmp_path / "unknown.lyrdb"
    text = (CASES / "violations.lyrdb").read_text()
    path.write_text(text.replace("'Ant.b_TopMetal2'</category>", "'Ant.x'</category>"))
    with pytest.raises(AntennaError, match="unknown rule 'Ant.x'"):
        antenna.read_report(path, "feedback")


def test_item_without_its_ratio_fails(tmp_path):
    path = tmp_path / "no_ratio.lyrdb"
    path.write_text((CASES / "violations.lyrdb").read_text().replace("[#sum_m1_tm2] float", "[#other] float"))
    with pytest.raises(AntennaError, match="lacks its ratio sum_m1_tm2"):
        antenna.read_report(path, "feedback")


# VERDICT

@pytest.mark.parametrize("status, case, passed, words", [
    (0, "clean.lyrdb", True, "pass, no antenna violation"),
    (1, "violations.lyrdb", False, "FAIL, Ant.b_Metal3 on 2 items"),
    (1, "clean.lyrdb", False, "exit status 1 disagrees with the report (no violation)"),
    (0, "violations.lyrdb", False, "exit status 0 disagrees"),
    (0, "missing.lyrdb", False, "the deck did not run (exit status 0): there is no report"),
    (0, "partial.lyrdb", False, "the deck did not run"),
])
def test_verdict_needs_status_and_report_to_agree(status, case, passed, words):
    result, line = antenna.verdict("feedback", status, CASES / case)
    assert result is passed
    assert words in line


# DECK

def write_layout(tmp_path, cell="feedback"):
    layouts = tmp_path / "layout"
    layouts.mkdir(exist_ok=True)
    (layouts / f"{cell}.gds").write_bytes(b"")
    return layouts


def run(tmp_path, monkeypatch, capsys, case, status, cells=("feedback",)):
    if case:
        monkeypatch.setenv("ANTENNA_CASE", case)
    else:
        monkeypatch.delenv("ANTENNA_CASE", raising=False)
    monkeypatch.setenv("ANTENNA_STATUS", str(status))
    code = antenna.main([*cells, "--layouts", str(write_layout(tmp_path)), "--runs", str(tmp_path / "runs"),
                         "--python", sys.executable, "--deck", str(CASES / "deck.py")])
    return code, capsys.readouterr().out


def test_clean_run_passes(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys, "clean.lyrdb", 0)
    assert code == 0
    assert out == "antenna feedback: pass, no antenna violation\n"


def test_violation_fails(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys, "violations.lyrdb", 1)
    assert code == 1
    assert "antenna feedback: FAIL, Ant.b_Metal3" in out


def test_deck_without_report_fails(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys, None, 0)
    assert code == 1
    assert "did not run" in out


def test_stale_report_is_not_read(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, capsys, "clean.lyrdb", 0)
    code, out = run(tmp_path, monkeypatch, capsys, None, 1)
    assert code == 1
    assert "there is no report" in out


def test_missing_layout_fails_and_the_others_still_run(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys, "clean.lyrdb", 0, cells=("core", "feedback"))
    assert code == 1
    assert out.splitlines() == ["antenna core: FAIL, there is no layout " + str(tmp_path / "layout" / "core.gds"),
                                "antenna feedback: pass, no antenna violation"]


def test_missing_deck_fails(tmp_path, capsys):
    code = antenna.main(["feedback", "--layouts", str(write_layout(tmp_path)), "--python", sys.executable,
                         "--deck", str(tmp_path / "nokit" / "run_drc.py")])
    assert code == 1
    assert "no deck" in capsys.readouterr().err
