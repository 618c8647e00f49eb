#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from amplitude import WaveformError, column, phasor, read_table  # noqa: E402
from noise_shares import NoiseError, detectors, devices, read_netlist, read_shares, remove_detector  # noqa: E402

PIXEL = 3             # the pixel that benches/drive.spice selects
MODEL_PERIODS = 300   # the model's noise, the detector's included, then moves its gain by about 0.05 dB rms
WINDOW = (5e-6, 9e-6)  # transistor measure window, s
THZ_NA = 100.0        # terahertz bench-model current of the model's own terahertz run, nA
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MINUTES = 10

MODEL_SOURCES = ["model/readout_model.sv", "model/lockin.sv", "model/model_check_top.sv"]
SUBSTITUTED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "ROOT", "PDK_ROOT")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


# LOG FIGURES
def figures(text, names):
    """The last value of each named 'name = number' line; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise CheckError(f"unreadable figure in '{line.strip()}'") from None
    if missing := [name for name in names if name not in found]:
        raise CheckError(f"no figure {', '.join(missing)} in the log")
    if bad := [name for name in names if not math.isfinite(found[name])]:
        raise CheckError(f"figure {', '.join(bad)} is not a finite number")
    return found


# GAIN CURVE
def read_curve(path):
    """Frequency and magnitude from wrdata of a real vector."""
    table = read_table_checked(path)
    frequency = column(table, "frequency")
    gain = column(table, "gain")
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or np.any(gain <= 0):
        raise CheckError(f"{path}: not a rising sweep of positive gains")
    return frequency, gain


def read_table_checked(path):
    try:
        return read_table(path)
    except WaveformError as error:
        raise CheckError(str(error)) from None


def crossing(frequency, gain, level, rising):
    """First frequency, on a log scale, where the gain passes level upward or downward."""
    above = gain >= level
    steps = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if steps.size == 0:
        return None
    k = steps[0]
    x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
    y0, y1 = np.log(gain[k]), np.log(gain[k + 1])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def band(frequency, gain):
    """Mid-band gain and the lower and upper -3 dB frequencies of a band-pass curve.
    The mid-band gain is read at the geometric mean of the corners found from the peak."""
    peak = int(np.argmax(gain))
    if peak in (0, gain.size - 1):
        raise CheckError("the gain curve peaks at an end of the sweep, so it has no mid-band")
    mid = float(gain[peak])
    for _ in range(2):
        level = mid / math.sqrt(2)
        low = crossing(frequency[:peak + 1], gain[:peak + 1], level, rising=True)
        high = crossing(frequency[peak:], gain[peak:], level, rising=False)
        if low is None or high is None:
            raise CheckError("the gain curve does not fall by 3 dB on both sides inside the sweep")
        centre = math.sqrt(low * high)
        mid = float(np.exp(np.interp(np.log(centre), np.log(frequency), np.log(gain))))
    return mid, low, high


# TRANSISTOR AMPLITUDES
def slice_amplitudes(path, start, stop):
    """1 MHz phasors of out and row against the injector, V (see amplitude.phasor)."""
    table = read_table_checked(path)
    try:
        time, inj = column(table, "time"), column(table, "v(inj)")
        out = phasor(time, column(table, "v(out)"), inj, start, stop)
        row = phasor(time, column(table, "v(row)"), inj, start, stop)
    except WaveformError as error:
        raise CheckError(f"{path}: {error}") from None
    return out, row


def gain(out, row):
    """Gain from row to out in dB, and the phase of out against the inverted row in degrees
    (negative is a lag), from their 1 MHz phasors. The slice inverts, so a ratio whose real
    part is not negative fails."""
    if not (cmath.isfinite(out) and cmath.isfinite(row)) or row == 0:
        raise CheckError(f"no gain from out {out!r} and row {row!r}")
    ratio = -out / row
    if ratio.real <= 0:
        raise CheckError(f"out ({abs(out) * 1e3:.4g} mV) is not inverted against row ({abs(row) * 1e3:.4g} mV), "
                         "but the amplifier inverts")
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


# RUNS
def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise CheckError(f"{', '.join(missing)} not set: run this through signoff")
    return {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
            "SIGNOFF_VDD": os.environ["SIGNOFF_VDD"], "ROOT": str(ROOT), "PDK_ROOT": os.environ.get("PDK_ROOT", "")}


def write_deck(source, folder, values):
    text = (ROOT / source).read_text()
    for name in SUBSTITUTED:
        text = text.replace("$" + name, values[name])
    path = folder / Path(source).name
    path.write_text(text)
    return path


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{command[0]} timed out after {MINUTES} minutes") from None
    except FileNotFoundError:
        raise CheckError(f"{command[0]} is not installed") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line
              or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        raise CheckError(f"{command[0]} failed ({errors[0] if errors else f'exit code {done.returncode}'}); "
                         f"see {folder / log}")
    if "Transient op finished" in text:
        raise CheckError(f"an operating point fell back to a transient one; see {folder / log}")
    return text


def block_runs(folder, values):
    deck = write_deck("model/blocks.sp", folder, values)
    text = run(["ngspice", "-b", deck.name], folder, "blocks.log")
    found = figures(text, ["offset_mv", "vcm", "row_v", "rj_kohm", "row_pf", "ac_gain_db", "inj_row_v", "noise_gain",
                           "curvature_apw"])
    if found["curvature_apw"] <= 0:
        raise CheckError(f"the detector's curvature is {found['curvature_apw']:.4g} A/W, not positive")
    frequency, gain = read_curve(folder / "gain_curve.txt")
    mid, low, high = band(frequency, gain)
    try:
        groups = detectors(devices(*read_netlist([deck])), "row")
        noise, total, _, _ = remove_detector(read_shares(folder / "noise_shares.txt"), groups,
                                             float((folder / "noise_gain.txt").read_text().split()[-1]))
    except (NoiseError, ValueError, IndexError) as error:
        raise CheckError(f"noise: {error}") from None
    inj_na = (found["row_v"] - found["inj_row_v"]) / (found["rj_kohm"] * 1e3) * 1e9
    return {"rj_kohm": found["rj_kohm"], "row_pf": found["row_pf"], "row_v": found["row_v"], "vcm": found["vcm"],
            "gain_mid_db": 20 * math.log10(mid), "bw_mhz": high / 1e6, "hp_khz": low / 1e3,
            "noise_nv": noise * 1e9, "detector_nv": math.sqrt(total ** 2 - noise ** 2) * 1e9, "inj_na": inj_na, "ac_gain_db": found["ac_gain_db"],
            "offset_mv": found["offset_mv"], "noise_gain": found["noise_gain"],
            "curvature_apw": found["curvature_apw"], "n_ideality": ideality(found["curvature_apw"])}


def thermal_voltage():
    return BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15) / CHARGE


def ideality(curvature_apw):
    """The n of the bench model's eta Pin / (2 n VT) that gives the detector's I''/(2 I') in A/W."""
    return 1.0 / (2.0 * thermal_voltage() * curvature_apw)


def output_error(model_out, transistor_out):
    """Error of the model's 1 MHz output phasor against the transistors', both driven by the injector
    and signed against it: magnitude in dB and phase in degrees (positive is a model lead)."""
    if not (cmath.isfinite(model_out) and cmath.isfinite(transistor_out)) or transistor_out == 0 or model_out == 0:
        raise CheckError(f"no output error from model {model_out!r} and transistors {transistor_out!r}")
    ratio = model_out / transistor_out
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


def terahertz_error(thz_out, thz_na, inj_out, inj_na):
    """The model's output per terahertz bench-model current against its output per injector
    current, both squares on the row at 1 MHz: magnitude in dB and phase in degrees."""
    return output_error(thz_out / thz_na, inj_out / inj_na)


def transient(folder, values):
    deck = write_deck("model/transient.sp", folder, values)
    text = run(["ngspice", "-b", deck.name], folder, "transient.log")
    step = figures(text, ["reset_step_mv"])["reset_step_mv"]
    out, row = slice_amplitudes(folder / "transient.txt", *WINDOW)
    gain_db, phase_deg = gain(out, row)
    return {"tran_out_mv": out.real * 1e3, "tran_row_mv": row.real * 1e3, "tran_gain_db": gain_db,
            "tran_phase_deg": phase_deg, "tran_out": out,
            "reset_step_mv": step}


def model_run(folder, blocks, step_mv, extra=(), log="model.log"):
    image = folder / "model.vvp"
    if not image.exists():
        run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in MODEL_SOURCES)], folder,
            "model_build.log")
    plusargs = {"rj_kohm": blocks["rj_kohm"], "row_pf": blocks["row_pf"], "row_v": blocks["row_v"],
                "gain_db": blocks["gain_mid_db"], "bw_mhz": blocks["bw_mhz"], "hp_khz": blocks["hp_khz"],
                "offset_mv": blocks["offset_mv"], "noise_nv": blocks["noise_nv"], "detector_nv": blocks["detector_nv"],
                "vcm": blocks["vcm"], "inj_na": blocks["inj_na"], "noise_gain": blocks["noise_gain"],
                "n_ideality": blocks["n_ideality"],
                "reset_step_mv": step_mv, "temp_c": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    arguments = [f"+{name}={value:.9g}" for name, value in plusargs.items()]
    arguments += [f"+pixel={PIXEL}", f"+periods={MODEL_PERIODS}", f"+seed={os.environ.get('SIGNOFF_SEED') or 1}"]
    text = run(["vvp", "-n", str(image), *arguments, *extra], folder, log)
    found = figures(text, ["model_out_mv", "model_row_mv", "model_out_quadrature_mv", "model_row_quadrature_mv"])
    out = complex(found["model_out_mv"], found["model_out_quadrature_mv"]) * 1e-3
    row = complex(found["model_row_mv"], found["model_row_quadrature_mv"]) * 1e-3
    gain_db, phase_deg = gain(out, row)
    return {"model_out_mv": out.real * 1e3, "model_row_mv": row.real * 1e3, "model_gain_db": gain_db,
            "model_phase_deg": phase_deg, "out": out}


def terahertz_run(folder, blocks, step_mv):
    """The model once more with the terahertz bench model on the selected pixel in place of the
    injector, at a power that gives THZ_NA."""
    pin_nw = THZ_NA * 1e-9 * 2 * blocks["n_ideality"] * thermal_voltage() * 1e9
    run_figures = model_run(folder, blocks, step_mv, ("+thz", f"+pin{PIXEL}_nw={pin_nw:.9g}"), "model_thz.log")
    return run_figures["out"]


def main():
    try:
        values = environment()
        folder = Path(os.environ["SIGNOFF_DIR"])
        blocks = block_runs(folder, values)
        slice_run = transient(folder, values)
        model = model_run(folder, blocks, slice_run["reset_step_mv"])
        thz_out = terahertz_run(folder, blocks, slice_run["reset_step_mv"])
        out_error_db, out_phase_error_deg = output_error(model["out"], slice_run["tran_out"])
        thz_error_db, thz_phase_error_deg = terahertz_error(thz_out, THZ_NA, model["out"], blocks["inj_na"])
    except CheckError as error:
        print(f"model_check: error: {error}", file=sys.stderr)
        return 1

    results = {**blocks, **slice_run, **model}
    results["gain_error_db"] = abs(model["model_gain_db"] - slice_run["tran_gain_db"])
    results["out_error_db"] = out_error_db
    results["out_phase_error_deg"] = out_phase_error_deg
    results["thz_error_db"] = thz_error_db
    results["thz_phase_error_deg"] = thz_phase_error_deg
    results["model_out_per_na_uv"] = abs(model["out"]) * 1e6 / blocks["inj_na"]
    results["tran_out_per_na_uv"] = abs(slice_run["tran_out"]) * 1e6 / blocks["inj_na"]
    for name in ("rj_kohm", "row_pf", "gain_mid_db", "bw_mhz", "hp_khz", "noise_nv", "detector_nv", "inj_na", "vcm", "row_v",
                 "offset_mv", "reset_step_mv", "noise_gain", "curvature_apw", "n_ideality", "ac_gain_db",
                 "model_gain_db", "tran_gain_db", "gain_error_db",
                 "model_phase_deg", "tran_phase_deg", "model_out_mv", "tran_out_mv", "model_row_mv", "tran_row_mv",
                 "model_out_per_na_uv", "tran_out_per_na_uv", "out_error_db", "out_phase_error_deg",
                 "thz_error_db", "thz_phase_error_deg"):
        print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
