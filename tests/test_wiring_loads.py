import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wiring_loads  # noqa: E402

PORTS = {"core": "row sel0 vbp vbc vdd vss", "ota": "inp inm out ibias start vdd vss",
         "feedback": "row inm out rst ibias vdd vss", "injector": "row inj ibias vdd vss"}


def write(folder, name, ports, capacitors):
    lines = [f".subckt {name} {ports}"] + [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(capacitors)]
    (folder / f"{name}.spice").write_text("\n".join(lines + [f".ends {name}"]) + "\n")


def write_case(folder, channel_row="30f", skip=None):
    for block, ports in PORTS.items():
        pins = [pin for pin in ports.split() if pin != skip]
        write(folder, block, " ".join(pins), [(pin, "vss", "1f") for pin in pins if pin != "vss"])
    nets = [net for net in wiring_loads.NETS]
    caps = [(net, "vss", "5f") for net in nets if net != "row"] + [("row", "vss", channel_row), ("inm", "row", "2f")]
    write(folder, "channel", "row sel0 vbp vbc vcm ibias_ota ibias_fb ibias_inj start rst inj out vdd vss", caps)


def test_added_wiring_is_the_channel_less_its_blocks(tmp_path, capsys):
    write_case(tmp_path)
    assert wiring_loads.main(["--dir", str(tmp_path)]) == 0
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]]
            for line in capsys.readouterr().out.splitlines()[1:]}
    # row: 30 fF to vss and 2 fF to inm in the channel, 1 fF in each of three blocks
    assert rows["row"] == pytest.approx([32.0, 3.0, 29.0])
    assert rows["inm"] == pytest.approx([7.0, 2.0, 5.0])
    assert rows["vcm"] == pytest.approx([5.0, 0.0, 5.0])


def test_a_smaller_channel_shows_a_negative_addition(tmp_path, capsys):
    write_case(tmp_path, channel_row="1f")
    assert wiring_loads.main(["--dir", str(tmp_path)]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("row"))
    assert float(row.split()[3]) == pytest.approx(0.0)


def test_missing_pin_in_a_block_fails(tmp_path, capsys):
    write_case(tmp_path, skip="inj")
    assert wiring_loads.main(["--dir", str(tmp_path)]) == 1
    assert "injector has no net inj" in capsys.readouterr().out


def test_missing_extraction_fails(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / "ota.spice").unlink()
    assert wiring_loads.main(["--dir", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_garbled_capacitor_fails(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "channel.spice"
    path.write_text(path.read_text().replace("C0 ", "C0 broken ", 1))
    assert wiring_loads.main(["--dir", str(tmp_path)]) == 1
