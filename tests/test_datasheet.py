import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


# IMAGING-MODE FIGURES

def test_thermal_voltage_at_27_c():
    assert datasheet.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)


def test_current_responsivity_at_27_c():
    # 1 / (2 * 1.3 * 25.8649 mV)
    assert datasheet.current_responsivity(27, eta=1.0, ideality=1.3) == pytest.approx(14.8702, rel=1e-4)


def test_current_responsivity_follows_temperature():
    assert datasheet.current_responsivity(70, eta=1.0, ideality=1.3) == pytest.approx(13.0068, rel=1e-4)


def test_voltage_responsivity_is_fundamental_peak():
    # 2/pi of a 0-to-I square, times 14.8702 A/W, times 40 kOhm
    assert datasheet.voltage_responsivity(40e3, 27, eta=1.0, ideality=1.3) == pytest.approx(378665, rel=1e-4)


def test_responsivity_scales_with_eta_and_n():
    base = datasheet.voltage_responsivity(40e3, 27, eta=1.0, ideality=1.3)
    assert datasheet.voltage_responsivity(40e3, 27, eta=0.5, ideality=1.3) == pytest.approx(base / 2, rel=1e-9)
    assert datasheet.voltage_responsivity(40e3, 27, eta=1.0, ideality=2.6) == pytest.approx(base / 2, rel=1e-9)


def test_nep_known_answer():
    # 6 nV/rtHz at the row, gain 10, over the rms fundamental of 378665 V/W
    nep = datasheet.noise_equivalent_power(6e-9, 10.0, 40e3, 27, eta=1.0, ideality=1.3)
    assert nep == pytest.approx(2.2408e-13, rel=1e-4)


def test_nep_does_not_depend_on_how_the_gain_is_split():
    # The same transimpedance with the gain halved halves the output noise, and so the NEP.
    full = datasheet.noise_equivalent_power(6e-9, 10.0, 40e3, 27, ideality=1.3)
    assert datasheet.noise_equivalent_power(6e-9, 5.0, 40e3, 27, ideality=1.3) == pytest.approx(full / 2, rel=1e-9)
    assert datasheet.noise_equivalent_power(12e-9, 10.0, 40e3, 27, ideality=1.3) == pytest.approx(2 * full, rel=1e-9)


@pytest.mark.parametrize("arguments", [(6e-9, 10.0, 0.0, 27, 1.3), (6e-9, 10.0, -40e3, 27, 1.3), (6e-9, 0.0, 40e3, 27, 1.3),
                                       (math.nan, 10.0, 40e3, 27, 1.3), (6e-9, 10.0, math.inf, 27, 1.3),
                                       (6e-9, 10.0, 40e3, 27, 0.0)])
def test_nep_refuses_unusable_inputs(arguments):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.noise_equivalent_power(*arguments)


# VALUES TABLE

def test_values_read():
    values = plots.read_values(CASES / "values.csv")
    assert values[1] == ("gain", "tt", pytest.approx(20.039437038), "dB", "schematic")
    assert [where for row, where, *_ in values if row == "pixel_spread"] == ["ss_cold sample 1", "ss_cold sample 2"]


@pytest.mark.parametrize("name", ["garbled_value.csv", "nan_value.csv", "short_row.csv", "wrong_header.csv",
                                  "header_only.csv", "empty.csv", "absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        plots.read_values(CASES / name)


# RUN FOLDERS

def case_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def test_transimpedance_from_noise_shares(tmp_path):
    source = datasheet.Source("E", case_run(tmp_path), "signoff/readout.toml").load()
    assert datasheet.transimpedance(source, "tt") == pytest.approx(40e3, rel=1e-9)


def test_transimpedance_needs_both_spectra(tmp_path):
    folder = case_run(tmp_path)
    (folder / "spec" / "noise" / "tt" / "noise_shares.txt").write_text("onoise_spectrum = 2.0e-07\n")
    source = datasheet.Source("E", folder, "signoff/readout.toml").load()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transimpedance(source, "tt")


def test_printed_figures_keep_every_value(tmp_path):
    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / "run.log").write_text("offset_mv = 3.1\nrise_a              =  6.7e-01 from=  2.1e-06 to=  2.3e-06\n"
                                    "offset_mv = 4.3\nOSDI(debug) n.x: WARNING: V(i1,c) voltage\n")
    figures = plots.read_figures(folder)
    assert figures == {"offset_mv": [3.1, 4.3], "rise_a": [0.67]}


def test_no_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        plots.read_figures(tmp_path)


# WHOLE DATASHEET

def run(tmp_path, extracted):
    output = tmp_path / "datasheet.md"
    code = datasheet.main(["--extracted", str(extracted), "--schematic", str(tmp_path / "none"),
                           "--powerup", str(tmp_path / "none"), "--core", str(tmp_path / "none"), "--blocks", str(tmp_path / "none"),
                           "--crosstalk", str(tmp_path / "none"), "--repeatability", str(tmp_path / "none.txt"),
                           "--no-plots", "--output", str(output)])
    return code, output


def line_of(text, start):
    return [cell.strip() for cell in next(line for line in text.splitlines() if line.startswith(start)).split("|")[1:-1]]


def test_imaging_figures_of_known_run(tmp_path):
    code, output = run(tmp_path, case_run(tmp_path))
    assert code == 0
    # n = 3.4129 is the curvature 5.664 A/W at 27 C, 2.625 times the NEP that n = 1.3 would give
    assert line_of(output.read_text(), "| tt | 40.00 |") == ["tt", "40.00", "5.664", "3.41", "144.2", "0.588", "1.76"]


def test_imaging_figures_need_the_detector_curvature(tmp_path, capsys):
    folder = case_run(tmp_path)
    log = folder / "spec" / "noise" / "tt" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("curvature_apw")))
    code, output = run(tmp_path, folder)
    assert code == 0
    assert line_of(output.read_text(), "| tt | missing |")[1:4] == ["missing"] * 3


def test_absent_runs_are_printed_as_not_run(tmp_path, capsys):
    code, output = run(tmp_path, case_run(tmp_path))
    assert code == 0
    text = output.read_text()
    assert line_of(text, "| gain | 19 to 21 dB | tt |")[3:5] == ["not run", "20.04"]
    assert line_of(text, "|  |  | ss_cold |")[3:5] == ["not run", "not run"]
    assert line_of(text, "| phase_margin |")[3:5] == ["not run", "not run"]
    assert line_of(text, "| route_violations |")[3] == "not run"
    error = capsys.readouterr().err
    assert "has no stability bench" in error and "has no flow bench" in error


def test_added_run_stands_in_for_absent_benches(tmp_path):
    output = tmp_path / "datasheet.md"
    code = datasheet.main(["--extracted", str(case_run(tmp_path)), "--add-run", str(CASES / "controller"),
                           "--schematic", str(tmp_path / "none"), "--powerup", str(tmp_path / "none"),
                           "--core", str(tmp_path / "none"), "--blocks", str(tmp_path / "none"),
                           "--crosstalk", str(tmp_path / "none"), "--repeatability", str(tmp_path / "none.txt"),
                           "--no-plots", "--output", str(output)])
    assert code == 0
    text = output.read_text()
    assert line_of(text, "| setup_slow |")[3] == "198.0"
    assert line_of(text, "| hold_fast |")[3] == "missing"
    assert line_of(text, "|  | Standard-cell area |")[3] == "2820 um2"
    assert line_of(text, "| logic_reset |")[3] == "not run"


def test_garbled_values_stop_the_datasheet(tmp_path, capsys):
    folder = case_run(tmp_path)
    shutil.copy(CASES / "garbled_value.csv", folder / "spec" / "values.csv")
    code, output = run(tmp_path, folder)
    assert code == 1
    assert not output.exists()
    assert "not a number" in capsys.readouterr().err


def test_missing_values_stop_the_datasheet(tmp_path):
    folder = case_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    code, output = run(tmp_path, folder)
    assert code == 1
    assert not output.exists()


def test_missing_run_stops_the_datasheet(tmp_path):
    code, output = run(tmp_path, tmp_path / "nothing")
    assert code == 1
    assert not output.exists()


# ARRAY

def test_repeatability_log_read(tmp_path):
    path = tmp_path / "repeatability.txt"
    path.write_text("short_seed1_percent = 3.740\nshort_mean_percent = 3.680\nlong_mean_percent = 0.840\n"
                    "long_worst_percent = 1.330\nlong_worst_seed = 5\n")
    found = datasheet.read_repeatability(path)
    assert found["long_mean_percent"] == pytest.approx(0.84)
    assert found["short_mean_percent"] == pytest.approx(3.68)
    assert found["long_worst_seed"] == 5


def test_absent_repeatability_log_is_empty(tmp_path):
    assert datasheet.read_repeatability(tmp_path / "absent.txt") == {}


def test_garbled_repeatability_log_fails(tmp_path):
    path = tmp_path / "repeatability.txt"
    path.write_text("repeatability: the short scan with seed 3 failed\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_repeatability(path)


def test_channel_figures_keep_the_printed_order(tmp_path):
    folder = tmp_path / "run" / "spec" / "array_gain" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("gain_db = 20.1\ncrosstalk_db = -81.0\ngain_db = 19.9\ngain_db = 20.3\ngain_db = 20.0\n")
    source = plots.Source("E", tmp_path / "run", "signoff/readout.toml")
    assert datasheet.channel_figures(source, "array_gain", "tt", "gain_db") == [20.1, 19.9, 20.3, 20.0]
    # three values where four channels are expected, and a figure that is absent
    (folder / "run.log").write_text("gain_db = 20.1\ngain_db = 19.9\ngain_db = 20.3\n")
    assert datasheet.channel_figures(source, "array_gain", "tt", "gain_db") is None
    assert datasheet.channel_figures(source, "array_gain", "tt", "settle_ns") is None
    assert datasheet.channel_figures(source, "array_gain", "ss_cold", "gain_db") is None
