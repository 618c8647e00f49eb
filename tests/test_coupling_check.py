import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import coupling_check  # noqa: E402
from coupling_check import CouplingError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "coupling"


def coupling(lines, aggressor, victim):
    prefix = f"coupling {aggressor} to {victim} = "
    found = [line for line in lines if line.startswith(prefix)]
    assert len(found) == 1
    return float(found[0][len(prefix):].split()[0])


# READING

def test_both_node_orders_are_summed():
    couplings, _ = coupling_check.read_netlist(CASES / "over.spice")
    assert couplings[frozenset(("inj", "vbp"))] == pytest.approx(12e-18)
    assert couplings[frozenset(("sel3", "vcm"))] == pytest.approx(5e-18)


def test_scale_suffix_is_read():
    couplings, _ = coupling_check.read_netlist(CASES / "under.spice")
    assert couplings[frozenset(("sel0", "vcm"))] == pytest.approx(3e-18)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "unreadable capacitance '1.2e-1x7'"),
    ("absent.spice", "there is no netlist"),
])
def test_broken_netlist_fails(case, message):
    with pytest.raises(CouplingError, match=message):
        coupling_check.read_netlist(CASES / case)


def test_capacitor_without_value_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text((CASES / "under.spice").read_text().replace("Cw0 inj vbp 5e-18", "Cw0 inj vbp"))
    with pytest.raises(CouplingError, match="unreadable capacitor 'Cw0 inj vbp'"):
        coupling_check.read_netlist(path)


# JUDGING

def test_each_limit_caught():
    passed, lines = coupling_check.check(*coupling_check.read_netlist(CASES / "over.spice"))
    assert not passed
    assert coupling(lines, "inj", "vbp") == pytest.approx(0.012)
    assert coupling(lines, "sel3", "vcm") == pytest.approx(0.005)
    assert coupling(lines, "inj", "inm") == pytest.approx(0.0015)
    assert [line for line in lines if "FAIL," in line] == [
        "coupling inj to vbp = 0.01200 fF (FAIL, over 0.01 fF)",
        "coupling inj to inm = 0.00150 fF (FAIL, over 0.001 fF)",
        "coupling sel3 to vcm = 0.00500 fF (FAIL, over 0.004 fF)",
    ]
    assert lines[-1] == "FAIL: 3 couplings over the limit"


def test_under_every_limit_passes_and_ignores_block_nets():
    passed, lines = coupling_check.check(*coupling_check.read_netlist(CASES / "under.spice"))
    assert passed
    assert coupling(lines, "inj", "vbp") == pytest.approx(0.009)
    assert coupling(lines, "inj", "inm") == pytest.approx(0.0008)
    assert coupling(lines, "sel0", "vcm") == pytest.approx(0.003)
    assert coupling(lines, "sel7", "inm") == 0.0
    assert lines[-1] == "pass: every coupling within its limit"


def test_vbc_is_printed_but_not_judged():
    passed, lines = coupling_check.check(*coupling_check.read_netlist(CASES / "under.spice"))
    assert passed
    assert "coupling sel6 to vbc = 0.04000 fF (not judged)" in lines


def test_missing_net_fails():
    passed, lines = coupling_check.check(*coupling_check.read_netlist(CASES / "missing.spice"))
    assert not passed
    assert lines == ["FAIL: no net inj, sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, vbp, vbc, vcm in the netlist"]


def test_exit_status(capsys):
    assert coupling_check.main([str(CASES / "under.spice")]) == 0
    assert coupling_check.main([str(CASES / "over.spice")]) == 1
    assert coupling_check.main([str(CASES / "garbled.spice")]) == 1
    assert coupling_check.main([str(CASES / "missing.spice")]) == 1
    assert "FAIL: " in capsys.readouterr().out
