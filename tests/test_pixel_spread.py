import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pixel_spread  # noqa: E402

SLOT = 2.6e-6


def test_spread_of_known_row():
    spread, worst = pixel_spread.spread([1.0] * 7 + [1.2])
    assert spread == pytest.approx(6.8986, rel=1e-4)
    assert worst == pytest.approx(17.073, rel=1e-4)


@pytest.mark.parametrize("row", [[1.2] + [1.0] * 7, [1.0] * 7 + [1.2], [1.0] * 3 + [1.2] + [1.0] * 4])
def test_worst_found_in_any_order(row):
    assert pixel_spread.spread(row)[1] == pytest.approx(17.073, rel=1e-4)


@pytest.mark.parametrize("row", [[0.8] + [1.0] * 7, [1.0] * 7 + [0.8]])
def test_low_pixel_counts_as_deviation(row):
    assert pixel_spread.spread(row)[1] == pytest.approx(17.949, rel=1e-4)


def test_sign_of_row_does_not_matter():
    assert pixel_spread.spread([-1.0] * 7 + [-1.2]) == pytest.approx(pixel_spread.spread([1.0] * 7 + [1.2]))


def test_rj_read_and_extremes(tmp_path):
    path = tmp_path / "mismatch_rj.txt"
    path.write_text("".join(f"{pixel} 0 {4000 + 10 * ((pixel * 5) % 8)} 1e-06 3e-06\n" for pixel in range(8)))
    rj = {key: value[0] for key, value in pixel_spread.read_rows(path, 1).items()}
    assert min(rj.values()) == 4000 and max(rj.values()) == 4070


@pytest.mark.parametrize("text", ["0 0 4000 1e-06 3e-06\n1 0 four 1e-06 3e-06\n", "0 0 -4000 1e-06 3e-06\n", "0\n"])
def test_garbled_rj_fails(tmp_path, text):
    path = tmp_path / "mismatch_rj.txt"
    path.write_text(text)
    with pytest.raises(pixel_spread.SpreadError):
        pixel_spread.read_rows(path, 1)


def test_missing_run_fails(tmp_path, capsys):
    assert pixel_spread.main(["--dir", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_single_pixel_fails():
    with pytest.raises(pixel_spread.SpreadError):
        pixel_spread.spread([1.0])


def write_row(folder, amplitudes, sign=1.0):
    """The slice's one table: the eight columns in slots of 2.6 us, two injector periods
    each on inj, the output on out, and the deck's R_j and window lines."""
    import numpy as np

    time = np.linspace(0, 8 * SLOT + 0.1e-6, 24001)
    inj = np.zeros_like(time)
    out = np.full_like(time, 0.65)
    for pixel, value in enumerate(amplitudes):
        start = pixel * SLOT + 0.6e-6
        active = (time >= start) & (time < start + 2e-6)
        inj[active & (((time - start) % 1e-6) < 0.5e-6)] = 1.2
        out[active] += sign * value * np.sin(2 * np.pi * 1e6 * (time[active] - start))
    rows = "\n".join(f"{t:.12e} {o:.12e} {i:.6e}" for t, o, i in zip(time, out, inj))
    (folder / "mismatch.txt").write_text(" time v(out) v(inj)\n" + rows + "\n")
    (folder / "mismatch_rj.txt").write_text("".join(
        f"{pixel} 0 {4000 + pixel} {pixel * SLOT + 0.55e-6:.6e} {pixel * SLOT + 2.65e-6:.6e}\n" for pixel in range(8)))


def figures(printed):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("amplitudes", [[2.5e-3] * 7 + [3.0e-3], [3.0e-3] + [2.5e-3] * 7])
def test_row_from_tables(tmp_path, capsys, amplitudes):
    write_row(tmp_path, amplitudes)
    assert pixel_spread.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    found = figures(printed)
    assert found["spread_pct"] == pytest.approx(6.8986, rel=2e-3)
    assert found["worst_dev_pct"] == pytest.approx(17.073, rel=2e-3)
    assert found["rj_min_kohm"] == pytest.approx(4.0) and found["rj_max_kohm"] == pytest.approx(4.007)
    assert f"pixel {amplitudes.index(3.0e-3)}: 3.0000 mV" in printed


def test_missing_pixel_line_fails(tmp_path, capsys):
    write_row(tmp_path, [2.5e-3] * 8)
    path = tmp_path / "mismatch_rj.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("5 ")))
    assert pixel_spread.main(["--dir", str(tmp_path)]) == 1
    assert "(5, 0)" in capsys.readouterr().out


def test_missing_injector_column_fails(tmp_path, capsys):
    write_row(tmp_path, [2.5e-3] * 8)
    path = tmp_path / "mismatch.txt"
    path.write_text(path.read_text().replace("v(inj)", "v(inj0)", 1))
    assert pixel_spread.main(["--dir", str(tmp_path)]) == 1
    assert "v(inj)" in capsys.readouterr().out


# ARRAY OF FOUR CHANNELS


def write_array(folder, amplitudes, rj=None, drop=None):
    """One table for the 32 pixels: channel 0 on v(out), the others on v(out1) to v(out3),
    two injector periods in each column's slot, and the deck's R_j and window lines."""
    import numpy as np

    time = np.linspace(0, 8 * SLOT + 0.1e-6, 24001)
    columns = {"time": time}
    for channel in range(4):
        inj = np.zeros_like(time)
        out = np.full_like(time, 0.65)
        for pixel in range(8):
            start = pixel * SLOT + 0.6e-6
            active = (time >= start) & (time < start + 2e-6)
            inj[active & (((time - start) % 1e-6) < 0.5e-6)] = 1.2
            out[active] += amplitudes[channel][pixel] * np.sin(2 * np.pi * 1e6 * (time[active] - start))
        columns["v(out)" if channel == 0 else f"v(out{channel})"] = out
        columns[f"v(inj{channel})"] = inj
    columns.pop(drop, None)
    names = list(columns)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(list(columns.values())))
    (folder / "array_mismatch.txt").write_text(" " + " ".join(names) + "\n" + rows + "\n")
    rj = rj or {(pixel, channel): 4000 + 10 * pixel + channel for pixel in range(8) for channel in range(4)}
    lines = [f"{pixel} {channel} {value} {pixel * SLOT + 0.55e-6:.6e} {pixel * SLOT + 2.65e-6:.6e}"
             for (pixel, channel), value in rj.items()]
    (folder / "array_mismatch_rj.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("high", [(0, 0), (3, 7)])
def test_array_spread_over_the_32(tmp_path, capsys, high):
    amplitudes = [[2.5e-3] * 8 for _ in range(4)]
    amplitudes[high[0]][high[1]] = 3.0e-3
    write_array(tmp_path, amplitudes)
    assert pixel_spread.main(["--dir", str(tmp_path), "--channels", "4", "--name", "array_mismatch"]) == 0
    printed = capsys.readouterr().out
    found = figures(printed)
    expected_spread, expected_worst = pixel_spread.spread([2.5] * 31 + [3.0])
    assert found["spread_pct"] == pytest.approx(expected_spread, rel=2e-3)
    assert found["worst_dev_pct"] == pytest.approx(expected_worst, rel=2e-3)
    assert found["rj_min_kohm"] == pytest.approx(4.0) and found["rj_max_kohm"] == pytest.approx(4.073)
    assert f"pixel {high[1]} of channel {high[0]}: 3.0000 mV" in printed


def test_array_channels_kept_apart(tmp_path, capsys):
    amplitudes = [[value * 1e-3] * 8 for value in (2.0, 2.5, 3.0, 3.5)]
    write_array(tmp_path, amplitudes)
    assert pixel_spread.main(["--dir", str(tmp_path), "--channels", "4", "--name", "array_mismatch"]) == 0
    printed = capsys.readouterr().out
    for channel, value in enumerate((2.0, 2.5, 3.0, 3.5)):
        assert f"pixel 5 of channel {channel}: {value:.4f} mV" in printed


def test_array_missing_pixel_line_fails(tmp_path, capsys):
    rj = {(pixel, channel): 4000.0 for pixel in range(8) for channel in range(4)}
    del rj[(6, 2)]
    write_array(tmp_path, [[2.5e-3] * 8] * 4, rj=rj)
    assert pixel_spread.main(["--dir", str(tmp_path), "--channels", "4", "--name", "array_mismatch"]) == 1
    assert "(6, 2)" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["0 0 4000 5e-07\n", "0 0 four 5e-07 2e-06\n", "0 0 -4000 5e-07 2e-06\n"])
def test_array_garbled_line_fails(tmp_path, text):
    path = tmp_path / "array_mismatch_rj.txt"
    path.write_text(text)
    with pytest.raises(pixel_spread.SpreadError):
        pixel_spread.read_rows(path, 1)


def test_array_missing_output_fails(tmp_path, capsys):
    write_array(tmp_path, [[2.5e-3] * 8] * 4, drop="v(out2)")
    assert pixel_spread.main(["--dir", str(tmp_path), "--channels", "4", "--name", "array_mismatch"]) == 1
    assert "v(out2)" in capsys.readouterr().out


def test_no_channels_fails(tmp_path, capsys):
    write_row(tmp_path, [2.5e-3] * 8)
    assert pixel_spread.main(["--dir", str(tmp_path), "--channels", "0"]) == 1
    assert "--channels is 0" in capsys.readouterr().out
