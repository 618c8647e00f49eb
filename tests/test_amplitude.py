import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "amplitude.py"

sys.path.insert(0, str(ROOT / "scripts"))
import amplitude  # noqa: E402

# three whole periods after the first injector edge at 0.5 us
WINDOW = (1.5e-6, 4.5e-6)


def measure(name, window=WINDOW):
    table = amplitude.read_table(CASES / name)
    return amplitude.amplitude(table["time"], table["v(out)"], table["v(inj)"], *window)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# KNOWN ANSWERS
def test_sine_in_phase_recovered():
    assert measure("sine_2p5mv.txt") == pytest.approx(2.5e-3, rel=0.01)


def test_steps_are_not_uniform():
    time = amplitude.read_table(CASES / "sine_2p5mv.txt")["time"]
    steps = np.diff(time)
    assert steps.max() > 10 * steps.min()


def test_sixty_degrees_late_gives_half():
    ratio = measure("sine_60deg.txt") / measure("sine_2p5mv.txt")
    assert ratio == pytest.approx(0.5, rel=0.005)
    assert measure("sine_60deg.txt") == pytest.approx(1.25e-3, rel=0.01)


def test_square_in_phase_gives_its_fundamental():
    assert measure("square_in_phase.txt") == pytest.approx(4 / math.pi * 2e-3, rel=0.005)


def test_square_with_swapped_edges_changes_sign():
    in_phase = measure("square_in_phase.txt")
    inverted = measure("square_inverted.txt")
    assert in_phase > 0 > inverted
    assert inverted == pytest.approx(-in_phase, rel=0.005)


def test_window_that_starts_mid_period_uses_whole_periods():
    assert measure("sine_2p5mv.txt", (1.3e-6, 4.9e-6)) == pytest.approx(2.5e-3, rel=0.01)


def test_command_line_prints_millivolts():
    result = run(CASES / "sine_2p5mv.txt", "--start", "1.5u", "--stop", "4.5e-6")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "amplitude_mv"
    assert float(value) == pytest.approx(2.5, rel=0.01)


# POST-RESET RAMP
# A plain demodulation over whole periods reads a slope s as -2 s / omega,
# -31.8 uV at 0.1 mV/us, which is -3.2 % of the 1 mV sine below.
RAMP = 100.0


def test_sine_on_ramp_recovered():
    assert measure("sine_on_ramp.txt") == pytest.approx(1e-3, rel=0.005)


def test_ramp_alone_reads_zero():
    assert abs(measure("ramp_only.txt")) < 1e-6


@pytest.mark.parametrize("slope", [RAMP, -RAMP])
def test_square_on_ramp_gives_its_fundamental(slope):
    table = amplitude.read_table(CASES / "square_in_phase.txt")
    out = table["v(out)"] + slope * table["time"]
    value = amplitude.amplitude(table["time"], out, table["v(inj)"], *WINDOW)
    assert value == pytest.approx(4 / math.pi * 2e-3, rel=0.005)


@pytest.mark.parametrize("slope", [RAMP, -RAMP])
def test_falling_and_rising_ramps_both_removed(slope):
    time = np.linspace(0.0, 6e-6, 6001)
    inj = np.where(((time - 0.5e-6) % 1e-6 < 0.5e-6) & (time >= 0.5e-6), 1.2, 0.0)
    out = 0.6 + slope * time + 0.5e-3 * np.sin(2 * np.pi * 1e6 * (time - 0.5e-6))
    value = amplitude.amplitude(time, out, inj, *WINDOW)
    assert value == pytest.approx(0.5e-3, rel=0.005)


# BAD INPUT
def test_truncated_table_fails():
    with pytest.raises(amplitude.WaveformError, match="truncated"):
        measure("truncated.txt")
    result = run(CASES / "truncated.txt", "--start", "1.5u", "--stop", "4.5u")
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_file_fails(tmp_path):
    with pytest.raises(amplitude.WaveformError, match="no such file"):
        amplitude.read_table(tmp_path / "absent.txt")
    result = run(tmp_path / "absent.txt", "--start", "1.5u", "--stop", "4.5u")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_table_fails():
    with pytest.raises(amplitude.WaveformError, match="non-numeric"):
        amplitude.read_table(CASES / "garbled.txt")
    result = run(CASES / "garbled.txt", "--start", "1.5u", "--stop", "4.5u")
    assert result.returncode != 0
    assert "garbled.txt:121" in result.stderr


def test_missing_column_fails():
    result = run(CASES / "sine_2p5mv.txt", "--start", "1.5u", "--stop", "4.5u", "--out", "v(row)")
    assert result.returncode != 0
    assert "v(row)" in result.stderr


@pytest.mark.parametrize("entry", ["nan", "inf"])
def test_nan_entry_fails(tmp_path, entry):
    lines = (CASES / "sine_2p5mv.txt").read_text().splitlines()
    fields = lines[50].split()
    fields[1] = entry
    lines[50] = " ".join(fields)
    path = tmp_path / "nan.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(amplitude.WaveformError, match="NaN"):
        amplitude.read_table(path)


def test_short_row_fails(tmp_path):
    lines = (CASES / "sine_2p5mv.txt").read_text().splitlines()
    lines[80] = " ".join(lines[80].split()[:2])
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(amplitude.WaveformError, match="fields"):
        amplitude.read_table(path)


def test_time_not_increasing_fails():
    table = amplitude.read_table(CASES / "sine_2p5mv.txt")
    time = table["time"].copy()
    time[100] = time[99]
    with pytest.raises(amplitude.WaveformError, match="not increasing"):
        amplitude.amplitude(time, table["v(out)"], table["v(inj)"], *WINDOW)


def test_window_shorter_than_a_period_fails():
    with pytest.raises(amplitude.WaveformError, match="whole injector period"):
        measure("sine_2p5mv.txt", (1.5e-6, 2.2e-6))


def test_injector_that_stops_fails():
    table = amplitude.read_table(CASES / "sine_2p5mv.txt")
    inj = np.where(table["time"] > 2.8e-6, 0.0, table["v(inj)"])
    with pytest.raises(amplitude.WaveformError, match="do not repeat"):
        amplitude.amplitude(table["time"], table["v(out)"], inj, *WINDOW)


def test_one_period_is_too_few_for_the_slope():
    with pytest.raises(amplitude.WaveformError, match="two whole injector periods"):
        measure("sine_2p5mv.txt", (1.5e-6, 3.2e-6))


def test_window_before_the_data_fails():
    with pytest.raises(amplitude.WaveformError, match="runs past the data"):
        measure("sine_2p5mv.txt", (-1e-6, 2e-6))


# PHASOR
def test_phasor_of_a_late_sine():
    table = amplitude.read_table(CASES / "sine_60deg.txt")
    value = amplitude.phasor(table["time"], table["v(out)"], table["v(inj)"], *WINDOW)
    assert abs(value) == pytest.approx(2.5e-3, rel=0.01)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-60.0, abs=1.0)
    assert value.real == pytest.approx(measure("sine_60deg.txt"))


def test_phasor_of_an_early_sine():
    time = np.linspace(0.0, 6e-6, 6001)
    inj = np.where((time >= 1e-6) & ((time - 1e-6) % 1e-6 < 0.5e-6), 1.2, 0.0)
    out = 0.6 + 2e-3 * np.sin(2 * np.pi * 1e6 * (time - 1e-6) + np.pi / 6)
    value = amplitude.phasor(time, out, inj, *WINDOW)
    assert abs(value) == pytest.approx(2e-3, rel=0.01)
    assert math.degrees(cmath.phase(value)) == pytest.approx(30.0, abs=1.0)
