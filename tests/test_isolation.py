import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import isolation  # noqa: E402

VDD = 1.2
PERIOD = 1e-6


def square(time, start, stop):
    inside = (time >= start) & (time < stop)
    return np.where(inside & (((time - start) % PERIOD) < PERIOD / 2), VDD, 0.0)


def table(leaks_by_slot, signal=2.7e-3):
    """Two slots of three periods each. Channel 0 carries the signal, channels 1 to 3
    a leak in phase with it, at the given fraction of the signal in each slot."""
    time = np.linspace(0, 8e-6, 16001)
    slots = [(0.5e-6, 3.5e-6), (4.5e-6, 7.5e-6)]
    columns = {"time": time, "v(measure)": np.zeros_like(time)}
    inj = np.zeros_like(time)
    outs = {k: np.full_like(time, 0.6) for k in range(4)}
    for slot, (start, stop) in enumerate(slots):
        inj += square(time, start, stop)
        columns["v(measure)"] += np.where((time >= start) & (time < stop), VDD, 0.0)
        active = (time >= start) & (time < stop)
        wave = np.sin(2 * np.pi * (time[active] - start) / PERIOD)
        outs[0][active] += signal * wave
        for k in range(1, 4):
            outs[k][active] += leaks_by_slot[slot][k - 1] * signal * wave
    columns["v(inj0)"] = inj
    for k in range(1, 4):
        columns[f"v(inj{k})"] = np.zeros_like(time)
    columns["v(out)"] = outs[0]
    for k in range(1, 4):
        columns[f"v(out{k})"] = outs[k]
    return columns


def test_known_leak_in_db():
    worst = isolation.isolation(table([(1e-3, 1e-4, 3e-3)] * 2), VDD, 4)
    assert worst[1] == pytest.approx(-60.0, abs=0.1)
    assert worst[2] == pytest.approx(-80.0, abs=0.1)
    assert worst[3] == pytest.approx(20 * math.log10(3e-3), abs=0.1)
    assert 0 not in worst


@pytest.mark.parametrize("slots", [[(1e-3,) * 3, (2e-3,) * 3], [(2e-3,) * 3, (1e-3,) * 3]])
def test_higher_slot_counts_in_either_order(slots):
    worst = isolation.isolation(table(slots), VDD, 4)
    assert worst[2] == pytest.approx(20 * math.log10(2e-3), abs=0.1)


def test_leak_in_quadrature_counts():
    columns = table([(0.0,) * 3] * 2)
    time = columns["time"]
    active = (time >= 0.5e-6) & (time < 3.5e-6)
    columns["v(out1)"][active] += 2.7e-6 * np.cos(2 * np.pi * (time[active] - 0.5e-6) / PERIOD)
    assert isolation.isolation(columns, VDD, 4)[1] == pytest.approx(-60.0, abs=0.2)


def test_missing_output_fails():
    columns = table([(1e-3,) * 3] * 2)
    del columns["v(out2)"]
    with pytest.raises(isolation.WaveformError, match="v\\(out2\\)"):
        isolation.isolation(columns, VDD, 4)


def test_no_measure_window_fails():
    columns = table([(1e-3,) * 3] * 2)
    columns["v(measure)"][:] = 0
    with pytest.raises(isolation.WaveformError, match="no measure window"):
        isolation.isolation(columns, VDD, 4)


def test_missing_table_fails(tmp_path, capsys):
    assert isolation.main([str(tmp_path / "absent.txt"), "--vdd", "1.2"]) == 1
    assert "error" in capsys.readouterr().err
