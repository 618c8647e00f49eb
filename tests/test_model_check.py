import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_check.py"

sys.path.insert(0, str(ROOT / "scripts"))
import model_check  # noqa: E402
from model_check import CheckError  # noqa: E402


def band_pass(frequency, mid=10.0, low=2e3, high=8e6):
    s = 1j * frequency
    return np.abs(mid * (s / low) / (1 + s / low) / (1 + s / high))


def write_curve(path, frequency, gain):
    lines = [" frequency gain"] + [f" {f:.10e} {g:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def write_slice(path, out_mv, row_mv, periods=6, points=4000, lag_deg=0.0):
    time = np.linspace(0.0, periods * 1e-6, points * periods + 1)
    phase = 2 * np.pi * 1e6 * (time - 1e-6)
    inj = np.where(time >= 1e-6, np.where(np.sin(phase) >= 0, 1.2, 0.0), 0.0)
    out = 0.68 + out_mv * 1e-3 * np.sin(phase - np.radians(lag_deg))
    row = 0.5 + row_mv * 1e-3 * np.sin(phase)
    rows = [" time v(out) v(row) v(inj)"] + [f" {t:.10e} {o:.10e} {r:.10e} {i:.10e}"
                                             for t, o, r, i in zip(time, out, row, inj)]
    path.write_text("\n".join(rows) + "\n")


# LOG FIGURES
def test_figures_takes_the_last_value():
    text = "rj_kohm = 4.1\nnoise\nrj_kohm = 4.2672754194e+00\nrow_pf = 3.9\n"
    assert model_check.figures(text, ["rj_kohm", "row_pf"]) == {"rj_kohm": pytest.approx(4.2672754194),
                                                                 "row_pf": 3.9}


def test_missing_figure_fails():
    with pytest.raises(CheckError, match="row_pf"):
        model_check.figures("rj_kohm = 4.2\n", ["rj_kohm", "row_pf"])


def test_garbled_figure_fails():
    with pytest.raises(CheckError, match="unreadable"):
        model_check.figures("rj_kohm = 4.2.7\n", ["rj_kohm"])


def test_nan_figure_fails():
    with pytest.raises(CheckError, match="finite"):
        model_check.figures("rj_kohm = nan\n", ["rj_kohm"])


# GAIN CURVE
def test_band_of_a_known_band_pass(tmp_path):
    frequency = np.logspace(2, 9, 281)
    write_curve(tmp_path / "curve.txt", frequency, band_pass(frequency))
    mid, low, high = model_check.band(*model_check.read_curve(tmp_path / "curve.txt"))
    assert mid == pytest.approx(10.0, rel=1e-3)
    assert low == pytest.approx(2e3, rel=0.01)
    assert high == pytest.approx(8e6, rel=0.01)


def test_band_tells_a_doubled_gain_and_bandwidth():
    frequency = np.logspace(2, 9, 281)
    mid, _, high = model_check.band(frequency, band_pass(frequency, mid=20.0, high=16e6))
    assert mid == pytest.approx(20.0, rel=1e-3)
    assert high == pytest.approx(16e6, rel=0.01)


def test_band_needs_both_corners_in_the_sweep():
    frequency = np.logspace(4, 6, 81)
    with pytest.raises(CheckError, match="3 dB"):
        model_check.band(frequency, band_pass(frequency))


def test_garbled_curve_fails(tmp_path):
    (tmp_path / "curve.txt").write_text(" frequency gain\n 1e2 x\n")
    with pytest.raises(CheckError):
        model_check.read_curve(tmp_path / "curve.txt")


def test_missing_curve_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        model_check.read_curve(tmp_path / "absent.txt")


# TRANSISTOR AMPLITUDES
def test_slice_gain_of_a_known_table(tmp_path):
    write_slice(tmp_path / "transient.txt", out_mv=2.5, row_mv=-0.25)
    out, row = model_check.slice_amplitudes(tmp_path / "transient.txt", 2e-6, 5e-6)
    assert out.real == pytest.approx(2.5e-3, rel=0.005)
    assert row.real == pytest.approx(-0.25e-3, rel=0.005)
    gain_db, phase_deg = model_check.gain(out, row)
    assert gain_db == pytest.approx(20.0, abs=0.05)
    assert phase_deg == pytest.approx(0.0, abs=0.5)


def test_slice_with_a_halved_output_reads_six_db_less(tmp_path):
    write_slice(tmp_path / "transient.txt", out_mv=1.25, row_mv=-0.25)
    gain_db, _ = model_check.gain(*model_check.slice_amplitudes(tmp_path / "transient.txt", 2e-6, 5e-6))
    assert gain_db == pytest.approx(20.0 - 20 * math.log10(2), abs=0.05)


def test_lagging_output_keeps_its_gain_and_reads_its_lag(tmp_path):
    write_slice(tmp_path / "transient.txt", out_mv=2.5, row_mv=-0.25, lag_deg=30)
    out, row = model_check.slice_amplitudes(tmp_path / "transient.txt", 2e-6, 5e-6)
    assert out.real == pytest.approx(2.5e-3 * math.cos(math.radians(30)), rel=0.005)
    gain_db, phase_deg = model_check.gain(out, row)
    assert gain_db == pytest.approx(20.0, abs=0.05)
    assert phase_deg == pytest.approx(-30.0, abs=0.5)


def test_non_inverting_slice_fails(tmp_path):
    write_slice(tmp_path / "transient.txt", out_mv=2.5, row_mv=0.25)
    with pytest.raises(CheckError, match="not inverted"):
        model_check.gain(*model_check.slice_amplitudes(tmp_path / "transient.txt", 2e-6, 5e-6))


def test_truncated_transient_fails(tmp_path):
    write_slice(tmp_path / "transient.txt", out_mv=2.5, row_mv=-0.25, periods=4)
    with pytest.raises(CheckError, match="truncated"):
        model_check.slice_amplitudes(tmp_path / "transient.txt", 2e-6, 5e-6)


def test_transient_without_row_fails():
    with pytest.raises(CheckError, match="v\\(row\\)"):
        model_check.slice_amplitudes(ROOT / "tests" / "cases" / "sine_2p5mv.txt", 1.5e-6, 4.5e-6)


def test_zero_row_amplitude_fails():
    with pytest.raises(CheckError):
        model_check.gain(2.5e-3 + 0j, 0j)


# COMMAND
def test_outside_signoff_it_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


# OUTPUT AND TERAHERTZ ERRORS
def run_model(tmp_path, *plusargs):
    image = tmp_path / "model.vvp"
    if not image.exists():
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                                *(str(ROOT / source) for source in model_check.MODEL_SOURCES)],
                               capture_output=True, text=True)
        assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", str(image), "+periods=20", "+noise_nv=0", "+detector_nv=0", *plusargs],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = model_check.figures(done.stdout, ["model_out_mv", "model_out_quadrature_mv"])
    return complex(found["model_out_mv"], found["model_out_quadrature_mv"]) * 1e-3


def test_model_with_rj_six_percent_high_reads_half_a_db(tmp_path):
    # R_j of 4.2673 kOhm at tt against 1.06 times that; the row capacitance takes a little of the 0.506 dB
    nominal = run_model(tmp_path)
    high = run_model(tmp_path, "+rj_kohm=4.523338")
    error_db, phase_deg = model_check.output_error(high, nominal)
    assert 0.4 < error_db < 0.51
    assert abs(phase_deg) < 2
    # the other way round reads the same amount low
    assert model_check.output_error(nominal, high)[0] == pytest.approx(-error_db)


def test_output_error_reads_a_lag_and_a_halved_output():
    error_db, phase_deg = model_check.output_error(1e-3 * complex(math.cos(-0.1), math.sin(-0.1)), 2e-3 + 0j)
    assert error_db == pytest.approx(-6.0206, abs=1e-3)
    assert phase_deg == pytest.approx(-math.degrees(0.1))


def test_output_error_needs_two_outputs():
    with pytest.raises(CheckError):
        model_check.output_error(1e-3 + 0j, 0j)
    with pytest.raises(CheckError):
        model_check.output_error(complex(math.nan, 0), 1e-3 + 0j)


def test_terahertz_run_matches_the_injector_run(tmp_path):
    # 12 nW at n = 2.4 and 27 C is 96.7 nA on the row, against the injector's 102.74 nA
    injector = run_model(tmp_path, "+n_ideality=2.4")
    terahertz = run_model(tmp_path, "+n_ideality=2.4", "+thz", "+pin3_nw=12")
    current_na = 12e-9 / (2 * 2.4 * 1.380649e-23 * 300.15 / 1.602176634e-19) * 1e9
    error_db, phase_deg = model_check.terahertz_error(terahertz, current_na, injector, 102.74)
    assert abs(error_db) < 0.02 and abs(phase_deg) < 1
    # a bench-model current taken with n 10 % off reads about 0.8 dB
    wrong_db, _ = model_check.terahertz_error(terahertz, current_na / 1.1, injector, 102.74)
    assert wrong_db == pytest.approx(20 * math.log10(1.1) + error_db, abs=1e-9)


def test_ideality_from_curvature(monkeypatch):
    # 14.9 A/W is n = 1.3 at 27 C; 5.86 A/W is about n = 3.3
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_check.ideality(14.9) == pytest.approx(1.298, abs=0.002)
    assert model_check.ideality(5.86) == pytest.approx(3.30, abs=0.01)
