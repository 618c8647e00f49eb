import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def merged_case():
    text, fingers, count = merge_fingers.merge_netlist((CASES / "fingers.spice").read_text())
    return devices(text), text, fingers, count


def test_fingers_in_either_terminal_order_merge():
    found, _, fingers, count = merged_case()
    assert fingers == 7 and count == 4
    nodes, parameters = found["X0"]
    assert nodes == ["a", "g", "out", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == "1u" and parameters["ng"] == "1" and parameters["m"] == "3"
    assert parameters["l"] == "0.13u" and "X1" not in found and "X2" not in found


def test_areas_follow_the_terminal_they_belong_to():
    # X1 is written source first, so its as joins X0's ad and its ad joins X0's as. Each of
    # the m copies carries the mean of the three.
    found, *_ = merged_case()
    _, parameters = found["X0"]
    assert merge_fingers.value(parameters["ad"]) == pytest.approx((0.19 + 0.21 + 0.19) / 3 * 1e-12, rel=1e-5)
    assert merge_fingers.value(parameters["as"]) == pytest.approx((0.34 + 0.29 + 0.19) / 3 * 1e-12, rel=1e-5)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx((1.38 + 1.42 + 1.38) / 3 * 1e-6, rel=1e-5)
    assert merge_fingers.value(parameters["ps"]) == pytest.approx((2.68 + 2.18 + 1.38) / 3 * 1e-6, rel=1e-5)


def test_another_length_or_net_does_not_merge():
    found, *_ = merged_case()
    assert found["X3"][1]["l"] == "0.5u" and found["X3"][1]["w"] == "1u"
    assert found["X4"][0][0] == "b" and found["X4"][1]["ng"] == "1"


def test_pmos_fingers_merge_apart_from_nmos():
    found, *_ = merged_case()
    nodes, parameters = found["X5"]
    assert nodes[-1] == "sg13_lv_pmos" and parameters["w"] == "2u" and parameters["m"] == "2"


def test_capacitors_and_resistors_are_kept():
    _, text, *_ = merged_case()
    for line in ("X7 a vss cap_cmim l=11.5u w=11.5u", "X8 vdd a vss rppd l=69.7u w=1.45u b=0",
                 "Cw0 a out 5.12454e-15", "Cw1 a vss 1.2e-16", ".subckt pair a b g out vdd vss", ".ends pair"):
        assert line in text.splitlines()


def test_floating_net_keeps_its_tie():
    _, text, *_ = merged_case()
    lines = text.splitlines()
    assert "Rfloat0 net_6_3_34_2 0 1e15" in lines and "Cw2 net_6_3_34_2 vss 1.5e-14" in lines


def test_wide_device_becomes_copies_of_its_finger():
    text = "\n".join([".subckt wide d g s b"] + [
        f"X{k} d g s b sg13_lv_pmos ad=0.627p pd=3.68u as=0.627p ps=3.68u w=3.3u l=2u pre_layout=0"
        for k in range(29)] + [".ends wide"])
    found = devices(merge_fingers.merge_netlist(text)[0])
    assert list(found) == ["X0"]
    parameters = found["X0"][1]
    assert merge_fingers.value(parameters["w"]) == pytest.approx(3.3e-6)
    assert parameters["ng"] == "1" and parameters["m"] == "29" and parameters["pre_layout"] == "0"
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(0.627e-12)


def test_multi_finger_pieces_keep_their_finger_count():
    text = "\n".join([".subckt pieces d g s b"] + [
        f"X{k} d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u ng=2"
        for k in range(3)] + [".ends pieces"])
    parameters = devices(merge_fingers.merge_netlist(text)[0])["X0"][1]
    assert parameters["w"] == "4u" and parameters["ng"] == "2" and parameters["m"] == "3"


@pytest.mark.parametrize("widths", [(1.0, 2.0, 1.0), (2.0, 1.0, 1.0)])
def test_unequal_widths_keep_the_summed_form(widths):
    text = "\n".join([".subckt mixed d g s b"] + [
        f"X{k} d g s b sg13_lv_nmos ad={width * 0.29:.3f}p pd=1u as={width * 0.29:.3f}p ps=1u w={width}u l=0.13u"
        for k, width in enumerate(widths)] + [".ends mixed"])
    parameters = devices(merge_fingers.merge_netlist(text)[0])["X0"][1]
    assert merge_fingers.value(parameters["w"]) == pytest.approx(4e-6)
    assert parameters["ng"] == "3" and "m" not in parameters
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(4 * 0.29e-12)


def test_copies_of_a_device_with_m_multiply():
    text = "\n".join([".subckt copies d g s b",
                      "X0 d g s b sg13_lv_nmos w=1u l=0.13u m=2", "X1 s g d b sg13_lv_nmos w=1u l=0.13u m=2",
                      ".ends copies"])
    parameters = devices(merge_fingers.merge_netlist(text)[0])["X0"][1]
    assert parameters["w"] == "1u" and parameters["m"] == "4"


@pytest.mark.parametrize("case", ["garbled.spice", "no_length.spice", "no_subckt.spice", "missing.spice"])
def test_bad_or_missing_netlist_fails(tmp_path, case):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASES / case),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "error:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASES / "fingers.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 0 and "merged 7 fingers into 4 devices" in result.stdout
    assert "X0 a g out vss sg13_lv_nmos" in (tmp_path / "out.spice").read_text()


# SERIES RESISTORS
def merged_series():
    text, *_ = merge_fingers.merge_netlist((CASES / "series.spice").read_text())
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[4] in ("rhigh", "rppd"):
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[5:]))
    return found, text


def capacitors(text):
    return {tuple(line.split()[1:3]): merge_fingers.value(line.split()[3])
            for line in text.splitlines() if line.startswith("C")}


def test_series_pieces_become_one_resistor():
    found, _ = merged_series()
    nodes, parameters = found["X1"]
    assert sorted(nodes[:2]) == ["filtered", "ibias"] and nodes[2:] == ["vss", "rhigh"]
    assert merge_fingers.value(parameters["l"]) == pytest.approx(236e-6)
    assert parameters["w"] == "0.5u" and "X2" not in found and "X3" not in found


def test_joint_at_a_port_or_a_gate_stays():
    found, _ = merged_series()
    assert {"X4", "X5", "X6", "X7"} <= set(found)
    assert found["X4"][1]["l"] == "15u" and found["X6"][1]["l"] == "3u"


def test_another_width_does_not_join():
    found, _ = merged_series()
    assert found["X9"][1]["w"] == "1u" and found["X10"][1]["w"] == "2u"
    assert found["X9"][1]["l"] == "5u" and found["X10"][1]["l"] == "5u"


def test_joint_capacitors_split_between_the_ends():
    _, text = merged_series()
    caps = capacitors(text)
    assert "joint_a" not in text and "joint_b" not in text
    # 4 fF to vss in halves on both ends; 2 fF to ibias: half lands across the resistor, half on ibias itself
    assert caps[("ibias", "vss")] == pytest.approx(2e-15) and caps[("filtered", "vss")] == pytest.approx(2e-15)
    assert caps[("filtered", "ibias")] == pytest.approx(1e-15)
    assert caps[("ibias", "mirror")] + caps[("filtered", "mirror")] == pytest.approx(1e-15)
