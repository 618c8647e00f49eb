import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "scan_check.py"

VDD = 1.2
VCM = 0.6
CLOCK = 250e-9
LEAD_IN = 1e-6
SLOT = 28 * CLOCK
EDGE = 1e-9


# SYNTHETIC SCAN
def slot_start(pixel):
    return LEAD_IN + pixel * SLOT


def logic(time, intervals):
    high = np.zeros_like(time)
    for start, stop in intervals:
        high = np.maximum(high, np.clip((time - start) / EDGE, 0, 1) * np.clip((stop - time) / EDGE + 1, 0, 1))
    return VDD * high


def scan_table(path, amplitudes=(2.5e-3,) * 8, extra_select=None, late_reset=None,
               drop=None, end=None, order=tuple(range(8))):
    scan_end = slot_start(8)
    end = end or scan_end + 2.5e-6
    edges = [slot_start(0) + k * CLOCK for k in range(8 * 28 + 1)]

    generator = np.random.default_rng(3)
    base = np.cumsum(generator.uniform(15e-9, 25e-9, size=int(end / 15e-9)))
    time = np.unique(np.concatenate([[0.0], base, edges, np.add(edges, EDGE)]))
    time = time[time <= end]

    selects = {k: [] for k in range(8)}
    selects[0].append((0.0, slot_start(0)))
    resets = [(0.0, slot_start(0) + 8 * CLOCK)]
    inj, measure, pixel_bits = [], [], {bit: [] for bit in range(3)}
    out = np.full_like(time, VCM)
    for slot, pixel in enumerate(order):
        start = slot_start(slot)
        stop = start + SLOT
        selects[pixel].append((start, stop))
        if extra_select and extra_select[0] == pixel:
            selects[extra_select[1]].append((start, stop))
        release = 13 if late_reset == slot else 8
        resets.append((start, start + release * CLOCK))
        first = start + 12 * CLOCK
        inj += [(first + k * 4 * CLOCK, first + (k * 4 + 2) * CLOCK) for k in range(4)]
        measure.append((start + 16 * CLOCK, stop))
        for bit in range(3):
            if pixel >> bit & 1:
                pixel_bits[bit].append((start, stop))
        active = (time >= first) & (time < stop)
        phase = 2 * math.pi * 1e6 * (time[active] - first)
        out[active] += amplitudes[pixel] * np.sin(phase) + 0.3e-3 * np.sin(3 * phase)
    selects[0].append((scan_end, end + 1e-6))
    resets.append((scan_end, scan_end + 8 * CLOCK))

    columns = {"v(out)": out, "v(inj)": logic(time, inj)}
    columns.update({f"v(sel{k})": logic(time, selects[k]) for k in range(8)})
    columns["v(amp_rst)"] = logic(time, resets)
    columns["v(measure)"] = logic(time, measure)
    columns.update({f"v(pixel{bit})": logic(time, pixel_bits[bit]) for bit in range(3)})
    columns.pop(drop, None)

    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, vdd=VDD):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(vdd)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# GOOD AND BAD SLOTS
def test_eight_good_slots(tmp_path):
    path = scan_table(tmp_path / "scan.txt")
    assert 2000 < len(path.read_text().splitlines()) < 5000
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["pixels_ok"] == 8
    for k in range(8):
        assert figures[f"pixel{k}_ok"] == 1
        assert figures[f"pixel{k}_mv"] == pytest.approx(2.5, rel=0.01)


def test_two_selects_high(tmp_path):
    result, figures = run(scan_table(tmp_path / "scan.txt", extra_select=(3, 6)))
    assert figures["pixels_ok"] == 7
    assert figures["pixel3_ok"] == 0
    assert figures["pixel6_ok"] == 1


@pytest.mark.parametrize("bad_mv", [4.5, 1.2])
@pytest.mark.parametrize("bad_pixel", [0, 7])
def test_amplitude_outside_window(tmp_path, bad_mv, bad_pixel):
    amplitudes = [2.5e-3] * 8
    amplitudes[bad_pixel] = bad_mv * 1e-3
    result, figures = run(scan_table(tmp_path / "scan.txt", amplitudes=amplitudes))
    assert figures["pixels_ok"] == 7
    assert figures[f"pixel{bad_pixel}_ok"] == 0
    assert figures[f"pixel{bad_pixel}_mv"] == pytest.approx(bad_mv, rel=0.01)


@pytest.mark.parametrize("low_first", [True, False])
def test_window_edges_in_both_orders(tmp_path, low_first):
    amplitudes = [2.5e-3] * 8
    amplitudes[0], amplitudes[7] = (1.45e-3, 4.05e-3) if low_first else (4.05e-3, 1.45e-3)
    result, figures = run(scan_table(tmp_path / "scan.txt", amplitudes=amplitudes))
    assert figures["pixels_ok"] == 8


def test_reset_released_after_injector(tmp_path):
    result, figures = run(scan_table(tmp_path / "scan.txt", late_reset=5))
    assert figures["pixels_ok"] == 7
    assert figures["pixel5_ok"] == 0


def test_inverted_output(tmp_path):
    result, figures = run(scan_table(tmp_path / "scan.txt", amplitudes=(-2.5e-3,) * 8))
    assert result.returncode == 0
    assert figures["pixels_ok"] == 0
    assert figures["pixel4_mv"] == pytest.approx(-2.5, rel=0.01)


def test_pixel_missing_from_table(tmp_path):
    result, figures = run(scan_table(tmp_path / "scan.txt", end=slot_start(7) + 20 * CLOCK))
    assert result.returncode == 0
    assert figures["pixels_ok"] == 7
    assert figures["pixel7_ok"] == 0
    assert math.isnan(figures["pixel7_mv"])


def test_pixels_out_of_order(tmp_path):
    result, figures = run(scan_table(tmp_path / "scan.txt", order=(0, 1, 2, 4, 3, 5, 6, 7)))
    assert figures["pixels_ok"] == 6
    assert figures["pixel3_ok"] == 0 and figures["pixel4_ok"] == 0


def test_pixel_measured_twice(tmp_path):
    result, figures = run(scan_table(tmp_path / "scan.txt", order=(0, 1, 2, 3, 4, 5, 5, 7)))
    assert figures["pixels_ok"] == 6
    assert figures["pixel5_ok"] == 0 and figures["pixel6_ok"] == 0


def test_logic_levels_follow_vdd(tmp_path):
    # at 2.6 V every 1.2 V line reads low, so nothing is measured
    result, figures = run(scan_table(tmp_path / "scan.txt"), vdd=2.6)
    assert figures["pixels_ok"] == 0


# BAD TABLES
def test_missing_column_fails(tmp_path):
    result, figures = run(scan_table(tmp_path / "scan.txt", drop="v(amp_rst)"))
    assert result.returncode != 0
    assert "v(amp_rst)" in result.stderr
    assert "pixels_ok" not in figures


def test_missing_table_fails(tmp_path):
    result, _ = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_table_fails(tmp_path):
    path = scan_table(tmp_path / "scan.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(path)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


# ARRAY OF FOUR CHANNELS
CHANNEL_MV = (2.0, 2.5, 3.0, 3.5)


def array_table(path, channel_amplitudes, quiet=None, drop=None):
    """One scan with a column pair per channel: channel 0 on v(out), the others on
    v(out1) to v(out3), each with its own injector column."""
    tables = []
    for channel, amplitudes in enumerate(channel_amplitudes):
        scan_table(path, amplitudes=amplitudes)
        lines = path.read_text().splitlines()
        tables.append((lines[0].split(), np.array([[float(v) for v in line.split()] for line in lines[1:]])))
    names, data = tables[0]
    columns = {name: data[:, k] for k, name in enumerate(names)}
    for channel, (names, data) in enumerate(tables):
        out = "v(out)" if channel == 0 else f"v(out{channel})"
        columns[out] = data[:, names.index("v(out)")]
        inj = data[:, names.index("v(inj)")]
        columns[f"v(inj{channel})"] = np.zeros_like(inj) if channel == quiet else inj
    columns.pop("v(inj)")
    columns.pop(drop, None)
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_array(path, channels=4):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD), "--channels", str(channels)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_array_reads_each_channel_on_its_own_output(tmp_path):
    path = array_table(tmp_path / "array_scan.txt", [(value * 1e-3,) * 8 for value in CHANNEL_MV])
    result, figures = run_array(path)
    assert result.returncode == 0, result.stderr
    assert figures["pixels_ok"] == 32
    for channel, value in enumerate(CHANNEL_MV):
        for pixel in range(8):
            assert figures[f"channel{channel}_pixel{pixel}_mv"] == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("channel, pixel", [(0, 7), (3, 0)])
def test_array_bad_pixel_in_one_channel(tmp_path, channel, pixel):
    amplitudes = [[2.5e-3] * 8 for _ in range(4)]
    amplitudes[channel][pixel] = 4.5e-3
    result, figures = run_array(array_table(tmp_path / "array_scan.txt", amplitudes))
    assert figures["pixels_ok"] == 31
    assert figures[f"channel{channel}_pixel{pixel}_ok"] == 0
    assert figures[f"channel{3 - channel}_pixel{pixel}_ok"] == 1


def test_array_channel_without_injector_fails_its_pixels(tmp_path):
    path = array_table(tmp_path / "array_scan.txt", [(2.5e-3,) * 8] * 4, quiet=1)
    result, figures = run_array(path)
    assert result.returncode == 0
    assert figures["pixels_ok"] == 24
    assert all(figures[f"channel1_pixel{pixel}_ok"] == 0 for pixel in range(8))
    assert "channel 1 pixel 0: no injector edge in the slot" in result.stderr


def test_array_missing_output_fails(tmp_path):
    path = array_table(tmp_path / "array_scan.txt", [(2.5e-3,) * 8] * 4, drop="v(out3)")
    result, figures = run_array(path)
    assert result.returncode != 0
    assert "v(out3)" in result.stderr and "pixels_ok" not in figures
