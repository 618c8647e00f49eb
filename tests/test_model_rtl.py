import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The model testbench's own operating point, as its comments give it
MODEL_PLUSARGS = ["+noise_nv=0", "+detector_nv=0", "+rj_kohm=4", "+row_pf=0.001", "+row_v=0.5", "+gain_db=20", "+bw_mhz=10000",
                  "+hp_khz=0.001", "+vcm=0.68", "+offset_mv=0", "+reset_step_mv=0", "+inj_na=100",
                  "+powerup_us=20"]


def simulate(tmp_path, sources, plusargs=()):
    image = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=300)


def counts(text):
    checks = re.search(r"^checks = (\d+)$", text, re.M)
    failures = re.search(r"^failures = (\d+)$", text, re.M)
    assert checks and failures, text
    return int(checks[1]), int(failures[1])


def test_lockin_testbench_passes(tmp_path):
    done = simulate(tmp_path, ["model/lockin.sv", "tests/rtl/lockin_tb.sv"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert counts(done.stdout) == (14, 0)
    # the short window and the window with no edge, and nothing else
    errors = [line for line in done.stdout.splitlines() if line.startswith("ERROR")]
    assert len(errors) == 2
    assert "fewer than two injector periods" in errors[0]
    assert "no injector rising edge" in errors[1]


def test_model_testbench_passes(tmp_path):
    done = simulate(tmp_path, ["model/readout_model.sv", "model/lockin.sv", "tests/rtl/readout_model_tb.sv"],
                    MODEL_PLUSARGS)
    assert done.returncode == 0, done.stdout + done.stderr
    assert counts(done.stdout) == (13, 0)


def test_model_run_does_not_depend_on_the_step(tmp_path):
    image = tmp_path / "top.vvp"
    sources = ["model/readout_model.sv", "model/lockin.sv", "model/model_check_top.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    found = []
    for step in ("1000", "250"):
        done = subprocess.run(["vvp", "-n", str(image), "+noise_nv=0", "+detector_nv=0", "+periods=4", f"+step_ps={step}"],
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
        found.append({name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)})
    for name in ("model_out_mv", "model_row_mv"):
        assert found[1][name] == pytest.approx(found[0][name], rel=0.002)
    assert found[0]["model_out_mv"] > 0 > found[0]["model_row_mv"]


def test_model_refuses_a_zero_bandwidth(tmp_path):
    done = simulate(tmp_path, ["model/readout_model.sv", "model/lockin.sv", "model/model_check_top.sv"],
                    ["+bw_mhz=0"])
    assert done.returncode != 0
    assert "zero or negative" in done.stdout + done.stderr
