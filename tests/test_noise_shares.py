import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_shares  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise"


def run_case(tmp_path, capsys, deck, shares, gain="10"):
    return run_deck(tmp_path, capsys, (CASES / deck).read_text(), shares, gain)


def run_deck(tmp_path, capsys, deck, shares, gain="10"):
    (tmp_path / "run.sp").write_text(deck)
    if shares is not None:
        (tmp_path / "noise_shares.txt").write_text(shares)
    if gain is not None:
        (tmp_path / "noise_gain.txt").write_text(gain + "\n")
    code = noise_shares.main(["--dir", str(tmp_path)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines() if line.endswith(tuple("0123456789")) and " = " in line)
    return code, {name: float(value) for name, value in values.items()}, printed


def test_decoy_with_the_largest_share_fails_the_width_check(tmp_path, capsys):
    # The decoy has its gate and drain on the row at the detector's length and the largest share,
    # so it is taken as the selected detector, and its 2 um stop the run.
    code, values, printed = run_case(tmp_path, capsys, "hierarchy.sp", (CASES / "hierarchy_shares.txt").read_text())
    assert code == 1 and "input_nv" not in values
    assert "error:" in printed and "xdut.xdecoy" in printed and "2 um" in printed


def quiet_decoy():
    return (CASES / "hierarchy_shares.txt").read_text().replace("xdecoy.nsg13_lv_nmos = 9.0e-08", "xdecoy.nsg13_lv_nmos = 2.0e-08")


def test_selected_detector_removed_from_hierarchy(tmp_path, capsys):
    code, values, printed = run_case(tmp_path, capsys, "hierarchy.sp", quiet_decoy())
    assert code == 0
    assert values["input_nv"] == pytest.approx(8.0, rel=1e-3)
    assert values["total_nv"] == pytest.approx(10.0, rel=1e-3)
    assert "detector removed: xdut.xpix1.xdet (on xdut.xpix1.source)" in printed


def test_gain_divides_once(tmp_path, capsys):
    code, values, _ = run_case(tmp_path, capsys, "hierarchy.sp", quiet_decoy(), gain="20")
    assert code == 0
    assert values["input_nv"] == pytest.approx(4.0, rel=1e-3)


def test_renumbered_fingers_found_by_connection(tmp_path, capsys):
    code, values, printed = run_case(tmp_path, capsys, "flat.sp", (CASES / "flat_shares.txt").read_text())
    assert code == 0
    assert values["input_nv"] == pytest.approx(7.2111, rel=1e-3)
    assert "xm1" in printed and "xm5" not in printed.split("share")[0]


def test_selected_detector_last_in_order(tmp_path, capsys):
    swapped = (CASES / "flat_shares.txt").read_text()
    for low, high in (("xm5", "xm1"), ("xm6", "xm2"), ("xm7", "xm3")):
        swapped = swapped.replace(f"{high}.", "TMP.").replace(f"{low}.", f"{high}.").replace("TMP.", f"{low}.")
    code, values, printed = run_case(tmp_path, capsys, "flat.sp", swapped)
    assert code == 0
    assert values["input_nv"] == pytest.approx(7.2111, rel=1e-3)
    assert "detector removed: xm5, xm6, xm7" in printed


def test_missing_shares_fail(tmp_path, capsys):
    code, values, printed = run_case(tmp_path, capsys, "hierarchy.sp", None)
    assert code == 1 and "input_nv" not in values and "error:" in printed


def test_garbled_shares_fail(tmp_path, capsys):
    text = (CASES / "hierarchy_shares.txt").read_text().replace("6.0e-08", "6.0e-0x8")
    code, values, printed = run_case(tmp_path, capsys, "hierarchy.sp", text)
    assert code == 1 and "input_nv" not in values and "unreadable" in printed


def test_missing_gain_fails(tmp_path, capsys):
    code, values, printed = run_case(tmp_path, capsys, "hierarchy.sp", (CASES / "hierarchy_shares.txt").read_text(), gain=None)
    assert code == 1 and "input_nv" not in values


def test_no_detector_fails(tmp_path, capsys):
    shutil.copy(CASES / "flat.sp", tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text((tmp_path / "run.sp").read_text().replace("w=1u l=0.13u\n", "w=1u l=0.5u\n"))
    (tmp_path / "noise_shares.txt").write_text((CASES / "flat_shares.txt").read_text())
    (tmp_path / "noise_gain.txt").write_text("10\n")
    assert noise_shares.main(["--dir", str(tmp_path)]) == 1
    assert "no device with drain and gate on the row" in capsys.readouterr().out


# MAGIC'S TERMINAL ORDER
# Pixel 1 is selected. Its fingers x0 and x9 are source first and x4 drain first, x7 is a
# 3 um decoy at L = 0.5 um with the largest share. Removing x0, x4 and x9 leaves sqrt(144 - 45).
MAGIC_NV = 9.9499


def magic_case(tmp_path, capsys, deck=None, shares=None):
    deck = deck if deck is not None else (CASES / "magic.sp").read_text()
    shares = shares if shares is not None else (CASES / "magic_shares.txt").read_text()
    return run_deck(tmp_path, capsys, deck, shares)


def set_shares(text, values):
    lines = []
    for line in text.splitlines():
        name = line.split(" = ")[0]
        lines.append(f"{name} = {values[name]}" if name in values else line)
    return "\n".join(lines) + "\n"


def share(device):
    return f"onoise_n.xcore.{device}.nsg13_lv_nmos"


def reorder(deck, order):
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 5 and words[2] == "row" and words[5] == "sg13_lv_nmos" and (words[1] == "row") != (words[3] == "row"):
            foot = words[3] if words[1] == "row" else words[1]
            words[1], words[3] = ("row", foot) if order == "drain first" else (foot, "row")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def test_magic_order_removes_every_finger(tmp_path, capsys):
    code, values, printed = magic_case(tmp_path, capsys)
    assert code == 0, printed
    assert values["input_nv"] == pytest.approx(MAGIC_NV, rel=1e-3)
    assert values["total_nv"] == pytest.approx(12.0, rel=1e-3)
    assert "detector removed: xcore.x0, xcore.x4, xcore.x9 (on xcore.a_210_n96#)" in printed


@pytest.mark.parametrize("order", ["drain first", "source first"])
def test_terminal_order_does_not_matter(tmp_path, capsys, order):
    deck = reorder((CASES / "magic.sp").read_text(), order)
    assert deck != (CASES / "magic.sp").read_text()
    code, values, printed = magic_case(tmp_path, capsys, deck=deck)
    assert code == 0, printed
    assert values["input_nv"] == pytest.approx(MAGIC_NV, rel=1e-3)
    assert "detector removed: xcore.x0, xcore.x4, xcore.x9 (on" in printed


@pytest.mark.parametrize("first, second, foot", [
    ("x2", "x8", "xcore.a_40_n96#"),    # w=2u ng=2 beside a 1 um finger
    ("x5", "x10", "xcore.a_380_n96#"),  # 1 um beside w=1u m=2
])
def test_other_pixel_selected(tmp_path, capsys, first, second, foot):
    changed = {share(name): "1.0e-12" for name in ("x0", "x4", "x9")}
    changed.update({share(first): "6.0e-08", share(second): "3.0e-08"})
    shares = set_shares((CASES / "magic_shares.txt").read_text(), changed)
    code, values, printed = magic_case(tmp_path, capsys, shares=shares)
    assert code == 0, printed
    assert values["input_nv"] == pytest.approx(MAGIC_NV, rel=1e-3)
    assert f"detector removed: xcore.{first}, xcore.{second} (on {foot})" in printed


@pytest.mark.parametrize("old, new, width", [
    pytest.param("X9 a_210_n96# row row vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u m=1\n", "", "2 um", id="finger missing"),
    pytest.param("w=1e-06 l=1.3e-07\nX5", "w=2e-06 l=1.3e-07\nX5", "4 um", id="finger too wide"),
    pytest.param("w=1u l=0.13u m=1", "w=1u l=0.13u m=2", "4 um", id="finger doubled by m"),
])
def test_selected_group_of_the_wrong_width_fails(tmp_path, capsys, old, new, width):
    deck = (CASES / "magic.sp").read_text()
    assert old in deck
    code, values, printed = magic_case(tmp_path, capsys, deck=deck.replace(old, new))
    assert code == 1 and "input_nv" not in values
    assert "error:" in printed and width in printed


def test_unreadable_finger_width_fails(tmp_path, capsys):
    deck = (CASES / "magic.sp").read_text().replace("w=1e-06 l=1.3e-07\nX5", "w={wf} l=1.3e-07\nX5")
    code, values, printed = magic_case(tmp_path, capsys, deck=deck)
    assert code == 1 and "input_nv" not in values
    assert "error:" in printed and "xcore.x4" in printed


# ARRAY OF FOUR ROWS
# Each channel's file holds every device of the array. Channels 0 and 2 have pixel 1
# selected, channels 1 and 3 pixel 0, and each row gain differs.
ARRAY_GAINS = ["10", "20", "10", "12"]
ARRAY_NV = [8.0, 6.0, 4.0, 5.0]


def run_array(tmp_path, capsys, gains=ARRAY_GAINS, skip=(), channels=4):
    (tmp_path / "run.sp").write_text((CASES / "array.sp").read_text())
    for channel in range(4):
        if ("shares", channel) not in skip:
            shutil.copy(CASES / f"array_shares{channel}.txt", tmp_path / f"noise_shares{channel}.txt")
        if ("gain", channel) not in skip:
            (tmp_path / f"noise_gain{channel}.txt").write_text(gains[channel] + "\n")
    code = noise_shares.main(["--dir", str(tmp_path), "--channels", str(channels)])
    printed = capsys.readouterr().out
    values = [float(line.split(" = ")[1]) for line in printed.splitlines() if line.startswith("input_nv = ")]
    return code, values, printed


def test_array_removes_each_rows_own_detector(tmp_path, capsys):
    code, values, printed = run_array(tmp_path, capsys)
    assert code == 0, printed
    assert values == pytest.approx(ARRAY_NV, rel=1e-3)
    removed = [line for line in printed.splitlines() if line.startswith("detector removed")]
    assert removed == [f"detector removed: xdut.xchannel{k}.xpix{pixel}.xdet (on xdut.xchannel{k}.xpix{pixel}.foot)"
                       for k, pixel in enumerate([1, 0, 1, 0])]


def test_array_gain_read_per_channel(tmp_path, capsys):
    code, values, _ = run_array(tmp_path, capsys, gains=["20", "20", "20", "20"])
    assert code == 0
    assert values == pytest.approx([4.0, 6.0, 2.0, 3.0], rel=1e-3)


@pytest.mark.parametrize("missing", [("shares", 2), ("gain", 3)])
def test_array_missing_channel_file_fails(tmp_path, capsys, missing):
    code, values, printed = run_array(tmp_path, capsys, skip=[missing])
    assert code == 1 and values == [] and "error:" in printed


def test_array_row_without_detector_fails(tmp_path, capsys):
    shutil.copy(CASES / "array_shares0.txt", tmp_path / "noise_shares4.txt")
    (tmp_path / "noise_gain4.txt").write_text("10\n")
    code, values, printed = run_array(tmp_path, capsys, channels=5)
    assert code == 1 and values == [] and "no device with drain and gate on the row" in printed
