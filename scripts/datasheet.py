#!/usr/bin/env python3

import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from noise_shares import NoiseError, read_shares  # noqa: E402
from plots import DRAWN, FIGURE, NOT_RUN, SAMPLE, DatasheetError, Source, draw, relative, signed_off  # noqa: E402
from plots import note as warn  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ETA = 1.0              # RF power-transfer efficiency of the bench model
MISSING = "missing"


# IMAGING-MODE ARITHMETIC

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"{name} of {value!r} is not a positive number")
    return float(value)


def current_responsivity(temp_c, ideality, eta=ETA):
    """Detector current per watt of detected power, A/W (the bench model eta/(2 n VT))."""
    return positive("eta", eta) / (2.0 * positive("n", ideality) * thermal_voltage(temp_c))


def voltage_responsivity(transimpedance, temp_c, ideality, eta=ETA):
    """Peak of the 1 MHz fundamental at out per watt of detected power, V/W, for a
    source square-modulated between 0 and Pin, whose fundamental is 2/pi of the step."""
    transimpedance = positive("transimpedance", transimpedance)
    return 2.0 / math.pi * current_responsivity(temp_c, ideality, eta) * transimpedance


def noise_equivalent_power(input_density, row_gain, transimpedance, temp_c, ideality, eta=ETA):
    """Detected power, W/rtHz, whose 1 MHz fundamental at out (rms) equals the output
    noise density; input_density is referred to the row, row_gain is out over row."""
    output_density = positive("input noise", input_density) * positive("row gain", row_gain)
    rms_responsivity = voltage_responsivity(transimpedance, temp_c, ideality, eta) / math.sqrt(2.0)
    return output_density / rms_responsivity


def read_limits(config):
    """The [[spec]] rows and corners of a configuration and the files it includes."""
    rows, corners = [], []
    seen = set()

    def read(path):
        path = (ROOT / path).resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: cannot read ({error})") from None
        if "include" in data:
            for included in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                read(included)
        rows.extend(data.get("spec", []))
        corners.extend(data.get("corner", []))

    read(config)
    return rows, corners


def holder(bench, extracted, added):
    """The run that gives a bench's figures: the sign-off run, else the first added run that has it."""
    if extracted.contains(bench):
        return extracted
    return next((source for source in added if source.contains(bench)), extracted)


# FORMATTING

def number(value, digits=4):
    if value is None:
        return MISSING
    if isinstance(value, str):
        return value
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:,.{decimals}f}" if abs(value) >= 1e4 else f"{value:.{decimals}f}"


def limit_text(row):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        parts.append(f"at least {row['min']:g}")
    elif "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    return text


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def verdict(source, row):
    """signoff's own status of a row, in the datasheet's words."""
    if not source.present or not source.has(row["figure"].split(".")[0]):
        return NOT_RUN
    status = source.status.get(row.get("about", ""), "")
    if not status:
        return "no status"
    if status.startswith("met"):
        return "pass"
    if "stretch" in status:
        return "unmet, stretch row"
    if "pending" in status or "not measured" in status:
        return "open, not measured"
    if "missed" in status or "fail" in status:
        return "FAIL"
    return status


def cell(source, row, where):
    bench = row["figure"].split(".")[0]
    if not source.present or not source.has(bench) or not source.ran(bench, where):
        return NOT_RUN
    found = source.value(row["name"], where)
    if not found:
        warn(f"{source.folder}: no value of {row['name']} at {where}")
        return MISSING
    if not row.get("unit") and all(value.is_integer() for value in found):
        found = [int(value) for value in found]
        return str(found[0]) if len(set(found)) == 1 else f"{min(found)} to {max(found)}"
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


# SECTIONS

DIAGRAM = """```
 iref (10 uA) --> bias, legs --vbp, vbc-----------------+
                   | vcm, OTA and injector bias         |
                   v                                    v
 inj --> injector --100 nA, 1 MHz--> row <-- mirror output leg (core)
                                      | <-- 8 x [detector, 200 fF RF short, column switch] (core)
                                      v
                    Cin -- OTA -- out    Cf, reset path and DC element across Cf
 clk --> scan_ctrl --> sel[7:0], amp_rst, inj[0], start    (through kit buffers)
```"""

SLICE_PORTS = [
    ("vdd", "supply", "power", "input", "1.08 to 1.32 V"),
    ("vss", "ground", "ground", "input", "0 V"),
    ("iref", "reference current, drawn from the pin to vss by the imager's bias chip", "signal", "input", "10 uA, about 10 MOhm source resistance"),
    ("start", "fast start, high to bypass the vbp, vbc, vcm_local and OTA bias filters", "signal", "input", "CMOS, 0 and vdd"),
    ("row", "row bus, brought out for the antenna feed and probing", "signal", "inout", "0.42 to 0.57 V DC with a pixel selected"),
    ("sel0 to sel7", "column selects, one high at a time", "signal", "input", "CMOS, 0 and vdd"),
    ("rst", "amplifier reset, high to reset", "signal", "input", "CMOS, 0 and vdd"),
    ("inj", "test injector enable, the 1 MHz square", "signal", "input", "CMOS, 0 and vdd"),
    ("out", "amplifier output, inverting, at vcm after reset", "signal", "output", "0.61 to 0.74 V DC, 1 pF load"),
]

CONTROLLER_PORTS = [
    ("clk", "tester clock", "signal", "input", "4 MHz, CMOS"),
    ("rst_n", "asynchronous reset, low to reset, which selects pixel 0 with reset held and raises start", "signal", "input", "CMOS"),
    ("scan", "starts a test scan of pixels 0 to 7, ignored while busy or while start is high", "signal", "input", "CMOS"),
    ("long_read", "64 measured injector periods a pixel in place of 3, taken at the scan request", "signal", "input", "CMOS"),
    ("inj_rows[3:0]", "which rows' injectors a scan gates, taken at the scan request", "signal", "input", "CMOS, 0001 for the slice"),
    ("addr[2:0]", "pixel address in imaging mode", "signal", "input", "CMOS"),
    ("sel[7:0]", "column selects, through kit buffers to sel0 to sel7", "signal", "output", "CMOS"),
    ("amp_rst", "amplifier reset, to rst", "signal", "output", "CMOS"),
    ("inj[3:0]", "each row's injector enable, to inj (the slice takes inj[0])", "signal", "output", "CMOS"),
    ("start", "fast start, high while rst_n is low and for 128 clocks after", "signal", "output", "CMOS"),
    ("pixel[2:0]", "pixel under test", "signal", "output", "CMOS"),
    ("measure", "high over the last three (long read: 64) injector periods of each slot", "signal", "output", "CMOS"),
    ("busy", "high during a scan", "signal", "output", "CMOS"),
]


def corner_text(corner):
    text = f"{corner['process']}, {number(corner['vdd'], 3)} V, {corner['temp']} C"
    if corner.get("res"):
        text += f", passives {corner['res']}"
    return text


def design_section():
    return f"""# ostler-readout datasheet

This file is generated by `scripts/datasheet.py` (`make datasheet`) from the sign-off runs listed under Runs, with its plots from `scripts/plots.py`. Edit the generator, not this file.

ostler-readout is the baseband readout slice of a handheld terahertz skin-hydration imager, in IHP SG13G2 at 1.2 V. One row bus carries eight passive pixels. Each pixel is a forward-biased, diode-connected sg13_lv_nmos detector (3 um, minimum length) with a 200 fF cap_cmim RF short and an NMOS column switch in its source leg. The row current of about 14.5 uA sets the selected detector's dynamic resistance R_j near 4 kOhm, so the detector drives the row bus with no in-pixel amplifier. A capacitive-feedback amplifier with a gain of ten reads the row. A switched 100 nA, 1 MHz current injector lets a production tester check every pixel without a terahertz source, and a test-scan controller steps through the pixels in that mode.

{DIAGRAM}

In imaging mode the controller selects the pixel on `addr` and holds the amplifier in reset for 8 clocks after every change of select. The terahertz signal, square-modulated at 1 MHz, then appears at out with a gain of ten over the row. In test mode a `scan` request steps through pixels 0 to 7. Each slot selects the pixel, holds reset for 8 clocks, waits 4 clocks and gates the injector for 16 clocks (four 1 MHz periods), with `measure` high over the last three. While `start` is high (rst_n low, and 128 clocks after its release) the bias filters are bypassed, so a scan may be requested as soon as start falls.
"""


def ports_section():
    header = ["Name", "Description", "Type", "Direction", "Levels"]
    return f"""## Ports

The slice (`readout`):

{table(header, SLICE_PORTS)}

The test-scan controller (`scan_ctrl`), whose outputs reach the slice through kit buffers:

{table(header, CONTROLLER_PORTS)}
"""


def conditions_section(corners):
    lines = [
        ("Supply vdd", "1.08", "1.2", "1.32", "V"),
        ("Ambient temperature", "0", "27", "70", "C"),
        ("Reference current into iref", "", "10", "", "uA"),
        ("Clock clk", "", "4", "", "MHz"),
        ("Injector square (clk / 4)", "", "1", "", "MHz"),
        ("Load on out (the next on-chip stage)", "", "1", "", "pF"),
        ("Row current", "", "14.5", "", "uA"),
    ]
    corner_lines = [(corner["name"], corner_text(corner)) for corner in corners]
    return f"""## Operating conditions

{table(["Condition", "Min", "Typ", "Max", "Unit"], lines)}

The corners are:

{table(["Corner", "Process, supply, temperature, passives"], corner_lines)}
"""


def runs_section(sources):
    lines = []
    for source in sources:
        if source.present:
            lines.append((source.tag, source.command(), f"`{relative(source.folder)}`", source.netlist))
        else:
            lines.append((source.tag, NOT_RUN, f"`{relative(source.folder)}`", ""))
    return f"""## Runs

Every figure names the run that made it by the tag below. In the extracted runs the core, the OTA, the feedback network, the injector, the bias block and the current legs are Magic's extraction of their drawn layouts (capacitance only), with the parallel fingers of each device merged back into m copies of one finger by `scripts/merge_fingers.py`, and the wiring that the drawn channel adds between its blocks is written in as estimated loads. In the schematic runs every block is a transistor schematic, and the drawn blocks carry no wire load.

{table(["Tag", "Command", "Folder", "Netlist"], lines)}
"""


def results_section(rows, corners, schematic, extracted, added):
    names = [corner["name"] for corner in corners]
    model_source = holder("model_check", extracted, added)
    shown = [row for row in rows if not row.get("samples") and row["figure"].split(".")[0] not in ("logic", "flow")]
    lines = []
    for row in shown:
        bench = row["figure"].split(".")[0]
        for index, where in enumerate(row.get("corners") or names):
            judged = extracted
            if bench == "model_check":
                transistor = ("n/a", "n/a")
                model = cell(model_source, row, where)
                judged = model_source
            else:
                transistor = (cell(schematic, row, where), cell(extracted, row, where))
                model = model_cell(model_source, where, "model_gain_db") if row["name"] == "gain" else "n/a"
            first = index == 0
            lines.append((
                row["name"] + (" (stretch)" if row.get("stretch") else "") if first else "",
                limit_text(row) if first else "",
                where, *transistor, model,
                f"{verdict(judged, row)} ({judged.tag})" if first else "",
            ))
    about = "\n".join(f"- `{row['name']}`: {row['about']} (`{row['figure']}`)." for row in shown)
    header = ["Row", "Limit", "Corner", f"Schematic ({schematic.tag})", f"Extracted ({extracted.tag})",
              f"Model ({model_source.tag})", "Result"]
    return f"""## Results

Schematic figures are from run {schematic.tag}, extracted figures from run {extracted.tag}, and model figures from the `model_check` bench of run {model_source.tag}. The result is signoff's own verdict on the row in the run named beside it, over every corner of that run. A stretch row gates nothing. The mismatch rows follow in their own section, and the controller's rows in theirs.

{table(header, lines)}

{about}
"""


MODEL_FIGURES = [
    ("R_j taken from the block runs", "rj_kohm", "kOhm"),
    ("Row capacitance", "row_pf", "pF"),
    ("Mid-band gain", "gain_mid_db", "dB"),
    ("Bandwidth", "bw_mhz", "MHz"),
    ("Input noise density, detector removed", "noise_nv", "nV/rtHz"),
    ("Selected detector's noise, at the input", "detector_nv", "nV/rtHz"),
    ("Gain at 1 MHz, model", "model_gain_db", "dB"),
    ("Gain at 1 MHz, transistor transient", "tran_gain_db", "dB"),
    ("Gain error", "gain_error_db", "dB"),
    ("Phase of out against the inverted row, model", "model_phase_deg", "deg"),
    ("Phase of out against the inverted row, transistor transient", "tran_phase_deg", "deg"),
    ("Output amplitude in phase with the injector, model", "model_out_mv", "mV"),
    ("Output amplitude in phase with the injector, transistor transient", "tran_out_mv", "mV"),
]


def model_section(corners, extracted, added):
    names = [corner["name"] for corner in corners]
    extracted = holder("model_check", extracted, added)
    if not extracted.has("model_check"):
        return f"""### Model

The `model_check` bench of the real-number model was not run in run {extracted.tag}, so the datasheet has no model figures.
"""
    lines = []
    for label, name, unit in MODEL_FIGURES:
        lines.append((label, unit, *(number(extracted.figure("model_check", where, name)) if extracted.ran("model_check", where)
                                     else NOT_RUN for where in names)))
    return f"""### Model

The `model_check` bench of run {extracted.tag} takes the model's parameters from block runs at each corner and compares the model's 1 MHz gain with a transistor transient of the whole slice. Both gains are the magnitude of out over row from the 1 MHz phasors of the same fit, and the phase is printed beside them.

{table(["Figure", "Unit"] + names, lines)}
"""


OPERATING_FIGURES = [
    ("R_j of the selected detector, kOhm", "gain", "rj_kohm"),
    ("Row voltage, V", "gain", "row_v"),
    ("Output offset from vcm at the operating point, mV", "gain", "offset_mv"),
    ("Largest output offset from vcm in a 1 ms imaging dwell, mV", "gain", "dwell_mv"),
    ("Phase margin of the amplifying loop, deg", "stability", "margin_amplifying_deg"),
    ("Phase margin of the reset loop, deg", "stability", "margin_reset_deg"),
    ("Test-mode output step at R_j = 5.2 kOhm, mV", "settling", "step_mv"),
    ("Supply power in imaging mode, mW", "power", "power_mw"),
]


def operating_section(corners, schematic, extracted):
    names = [corner["name"] for corner in corners]
    lines = []
    for label, bench, name in OPERATING_FIGURES:
        for source in (schematic, extracted):
            values = []
            for where in names:
                if bench == "power" and where != "tt":
                    values.append("n/a")
                elif not source.ran(bench, where):
                    values.append(NOT_RUN)
                else:
                    values.append(number(source.figure(bench, where, name)))
            lines.append((label if source is schematic else "", f"{source.tag}, {source.netlist}", *values))
    return f"""### Operating point and loops

The same benches print these figures at each corner (runs {schematic.tag} and {extracted.tag}). The gain bench takes R_j from the row's impedance at 10 kHz. Every linearising bench stops unless out is within 50 mV of vcm.

{table(["Figure", "Run"] + names, lines)}
"""


def model_cell(model, where, name):
    if not model.has("model_check") or not model.ran("model_check", where):
        return NOT_RUN
    return number(model.figure("model_check", where, name))


def samples_of(source, row):
    """{corner: [values of every sample]} for a mismatch row."""
    found = {}
    for name, where, value, _, _ in source.values:
        match = SAMPLE.match(where)
        if name == row["name"] and match:
            found.setdefault(match["corner"], []).append(value)
    return found


def mismatch_section(rows, extracted, schematic):
    lines = []
    for row in rows:
        if not row.get("samples"):
            continue
        bench = row["figure"].split(".")[0]
        for index, corner in enumerate(row.get("corners", [])):
            label = (row["name"], limit_text(row)) if index == 0 else ("", "")
            nominal = "n/a"
            if row["name"] in ("rj_low", "rj_high"):
                nominal = number(extracted.figure("gain", corner, "rj_kohm")) if extracted.has("gain") else NOT_RUN
            if not extracted.present or not extracted.has(bench):
                lines.append((*label, corner, nominal, NOT_RUN, "", "", "", "", NOT_RUN))
                continue
            values = samples_of(extracted, row).get(corner, [])
            if len(values) != row["samples"]:
                warn(f"{extracted.folder}: {len(values)} samples of {row['name']} at {corner}, not {row['samples']}")
            if not values:
                lines.append((*label, corner, nominal, "0", MISSING, "", "", "", verdict(extracted, row)))
                continue
            lines.append((*label, corner, nominal, str(len(values)), number(statistics.fmean(values)),
                          number(statistics.stdev(values)) if len(values) > 1 else "n/a",
                          number(min(values)), number(max(values)), f"{verdict(extracted, row)} ({extracted.tag})"))
    header = ["Row", "Limit", "Corner", "Nominal", "Samples", "Mean", "Sigma", "Least", "Greatest", "Result"]
    note = "" if schematic.has("mismatch") else f" Run {schematic.tag} did not include the mismatch bench, so these rows have no schematic figures."
    return f"""## Mismatch

The mismatch rows hold at ss_cold (slow, 1.08 V, 0 C) over the fixed-seed samples of run {extracted.tag} ({extracted.netlist}), where every device has its own draw (the fingers of one device, merged into m copies, share one draw, so these figures can read low against the drawn layout). The spread is sigma over mean across the eight pixels of one sample for the slice's rows and across the 32 pixels of one sample for the array's, which is what a tester sees on one chip, and every sample must meet the limit. The nominal column is the R_j that the gain bench of the same run reads at the corner without mismatch.{note}

{table(header, lines)}
"""


def scan_section(corners, extracted):
    if not extracted.has("scan"):
        return f"""## Test scan

The scan bench was not run in run {extracted.tag}.
"""
    lines = []
    for corner in corners:
        where = corner["name"]
        if not extracted.ran("scan", where):
            lines.append([where] + [NOT_RUN] + [""] * 8)
            continue
        amplitudes = [extracted.figure("scan", where, f"pixel{pixel}_mv") for pixel in range(8)]
        lines.append([where] + [number(value, 3) for value in amplitudes] + [number(extracted.figure("scan", where, "pixels_ok"), 1)])
    return f"""## Test scan

The whole slice runs a test scan with the controller in the loop (run {extracted.tag}, {extracted.netlist}, controller in Icarus through d_cosim, kit buffers on its outputs). The table gives each pixel's 1 MHz output amplitude in mV peak, signed against the injector, and the pixels read correctly, of 8. A pixel passes between 1.4 and 4.1 mV.

{table(["Corner"] + [f"pixel {pixel}" for pixel in range(8)] + ["Read correctly"], lines)}
"""


def transimpedance(source, where):
    """out over the terahertz bench current at 1 MHz, Ohm, from the noise bench's .noise."""
    try:
        shares = read_shares(source.run_folder("noise", where) / "noise_shares.txt")
    except NoiseError as error:
        raise DatasheetError(str(error)) from None
    if shares.get("inoise_spectrum", 0) <= 0:
        raise DatasheetError(f"{source.run_folder('noise', where)}: no inoise_spectrum")
    return shares["onoise_spectrum"] / shares["inoise_spectrum"]


def imaging_figures(corner, extracted):
    """Transimpedance, responsivities and both NEPs at one corner, or None where a figure is missing."""
    where = corner["name"]
    input_nv = extracted.value("noise_in", where)
    total_nv = extracted.value("noise_total", where)
    gain = extracted.figure("noise", where, "row_gain")
    curvature = extracted.figure("noise", where, "curvature_apw")
    ideality = extracted.figure("noise", where, "n_ideality")
    try:
        resistance = transimpedance(extracted, where)
    except DatasheetError as error:
        warn(str(error))
        return None
    if gain is None or curvature is None or ideality is None or len(input_nv) != 1 or len(total_nv) != 1:
        warn(f"{relative(extracted.folder)}: noise figures at {where} are missing or repeated")
        return None
    temp = corner["temp"]
    current = current_responsivity(temp, ideality)
    if abs(current / curvature - 1) > 1e-3:
        warn(f"{relative(extracted.folder)}: n = {ideality:g} at {where} does not give the curvature {curvature:g} A/W")
        return None
    return {
        "transimpedance": resistance,
        "ideality": ideality,
        "current": current,
        "voltage": voltage_responsivity(resistance, temp, ideality),
        "nep_readout": noise_equivalent_power(input_nv[0] * 1e-9, gain, resistance, temp, ideality),
        "nep_total": noise_equivalent_power(total_nv[0] * 1e-9, gain, resistance, temp, ideality),
    }


def extreme(found, key, pick):
    """(value, corner) of the largest or smallest figure over the corners."""
    present = [(figures[key], where) for where, figures in found.items() if figures]
    return pick(present) if present else (None, NOT_RUN)


def imaging_section(corners, extracted, powerup, core):
    found = {}
    lines = []
    for corner in corners:
        where = corner["name"]
        if not extracted.ran("noise", where):
            found[where] = None
            lines.append((where, NOT_RUN, "", "", "", "", ""))
            continue
        figures = found[where] = imaging_figures(corner, extracted)
        if not figures:
            lines.append((where, MISSING, MISSING, MISSING, MISSING, MISSING, MISSING))
            continue
        lines.append((where, number(figures["transimpedance"] / 1e3), number(figures["current"]), number(figures["ideality"], 3),
                      number(figures["voltage"] / 1e3), number(figures["nep_readout"] * 1e12, 3),
                      number(figures["nep_total"] * 1e12, 3)))

    power_lines, powerup_times = [], {}
    for corner in corners:
        where = corner["name"]
        if not powerup.ran("powerup", where):
            power_lines.append((where, NOT_RUN, "", "", "", "", ""))
            continue
        settle = [powerup.figure("powerup", where, name)
                  for name in ("vcm_settle_us", "vbp_settle_us", "local_vcm_settle_us", "powerup_us", "release_us")]
        if settle[3] is not None:
            powerup_times[where] = settle[3]
        scan = powerup.figure("powerup_scan", where, "pixels_ok") if powerup.ran("powerup_scan", where) else None
        power_lines.append((where, *(number(value, 3) for value in settle), NOT_RUN if scan is None else number(scan, 1)))

    typical = found.get("tt")
    low_voltage, low_at = extreme(found, "voltage", min)
    nep_readout, readout_at = extreme(found, "nep_readout", max)
    nep_total, total_at = extreme(found, "nep_total", max)
    slowest_at = max(powerup_times, key=powerup_times.get) if powerup_times else NOT_RUN
    power = extracted.value("power", "tt") if extracted.ran("power", "tt") else []
    area = core.report.get("figures", {}).get("core.area_um2") if core.report else None
    summary = [
        ("Responsivity at tt, eta = 1", number(typical["voltage"] / 1e3) if typical else NOT_RUN, "kV/W", f"{extracted.tag}, noise bench"),
        ("Responsivity, lowest over the corners", f"{number(low_voltage / 1e3) if low_voltage else NOT_RUN} ({low_at})", "kV/W", f"{extracted.tag}, noise bench"),
        ("NEP, detector removed, highest over the corners (estimate)", f"{number(nep_readout * 1e12, 3) if nep_readout else NOT_RUN} ({readout_at})", "pW/rtHz", f"{extracted.tag}, noise bench"),
        ("NEP with the detector, highest over the corners (estimate)", f"{number(nep_total * 1e12, 3) if nep_total else NOT_RUN} ({total_at})", "pW/rtHz", f"{extracted.tag}, noise bench"),
        ("Power-up time, longest over the corners", f"{number(powerup_times[slowest_at], 3)} ({slowest_at})" if powerup_times else NOT_RUN, "us", f"{powerup.tag}, powerup bench"),
        ("Supply power in imaging mode at tt", number(power[0]) if power else NOT_RUN, "mW", f"{extracted.tag}, power bench"),
        ("Core area", number(area) if area else NOT_RUN, "um2", f"{core.tag}, LVS"),
    ]
    return f"""## Imaging mode

In imaging mode the terahertz signal is modelled as the bench model of the specification, a current eta Pin / (2 n VT) from the row to vss beside the selected detector, square-modulated at 1 MHz between 0 and its full value (Pin is the detected power while the source is on). The current responsivity 1/(2 n VT) is that of Kim et al., Design and Demonstration of 820-GHz Array Using Diode-Connected NMOS Transistors in 130-nm CMOS for Active Imaging, Section III.A. We take eta = {ETA:g}. The current responsivity is not assumed: the noise bench sweeps the sink at the row by 1 uA either side of the selected detector's bias and takes the detector's own curvature I''/(2 I') from the kit's model, which is the current responsivity of a square-law detector at that bias. The n printed beside it is the one that gives that curvature in eta Pin / (2 n VT), with VT = kT/q at the corner's temperature, and the bench model of the model_check bench uses the same n. The detector runs in moderate inversion, so n is well above a weak-inversion figure. Every figure scales with eta, so a user multiplies the responsivity, and divides the NEP, by the antenna's own coupling efficiency.

- The transimpedance is out over the bench current at 1 MHz (onoise over inoise of the noise bench).
- The responsivity is the peak of the 1 MHz fundamental at out per watt of Pin, which is 2/pi of the square's step.
- The NEP is the Pin whose fundamental at out, in rms, equals the output noise density at 1 MHz, without the detector's own noise (`noise_in`) and with it (`noise_total`).

ngspice has no periodic noise analysis, so the NEP is an estimate from .noise at the imaging-mode operating point, with the injector idle and reset open. The noise folded by the reset and select switching is not in it. The detector's own noise is part of every real measurement, so the NEP with the detector is the one that the imager will see. Every figure below is from run {extracted.tag} ({extracted.netlist}).

{table(["Figure", "Value", "Unit", "Run"], summary)}

At each corner (noise bench, run {extracted.tag}):

{table(["Corner", "Transimpedance kOhm", "Current responsivity A/W", "n", "Responsivity kV/W", "NEP, detector removed, pW/rtHz", "NEP with the detector, pW/rtHz"], lines)}

### Power-up

From a 10 us ramp of the supply and the reference, with reset held, rst_n released at 12 us and start high until 128 clocks after that, the bias lines take the times below to come within 0.1 mV of their final values (run {powerup.tag}, {powerup.netlist if powerup.present else NOT_RUN}). The slowest of the three sets the power-up time, and a test scan or an image read before it has passed is not valid. The last column is the scan of the powerup_scan bench of the same run, requested right after start falls from the same ramp, in pixels read correctly of 8.

{table(["Corner", "vcm settled, us", "vbp settled, us", "Amplifier's vcm settled, us", "Power-up time, us", "After rst_n's release, us", "Scan from the ramp"], power_lines)}
"""


def drawn_size(gds, report):
    """Width and height of the top cell in um, or None where the GDS is not the one signed off."""
    if not signed_off(gds, report):
        warn(f"{relative(gds)} is missing or not the GDS of its sign-off run, so its width and height are left out")
        return None
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


ROWS_OF_BLOCKS = {"core": "rj", "ota": "phase_margin", "feedback": "gain", "injector": "settling",
                  "legs": "noise_in", "bias": "scan", "channel": "gain"}


def layout_section(blocks):
    lines = []
    for cell, name, source in blocks:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not source.present or not source.report:
            warn(f"{source.folder}: no sign-off run of the {name}")
            lines.append((name, NOT_RUN, "", "", "", "", "", ""))
            continue
        checks = source.report.get("checks", {})

        def status(check):
            entry = checks.get(check)
            if not entry:
                warn(f"{source.folder}/report.json: no check {check}")
                return MISSING
            return entry.get("status", MISSING)

        figures = source.report.get("figures", {})
        size = drawn_size(gds, source.report)
        row = ROWS_OF_BLOCKS[cell]
        found = [value for row_name, _, value, _, _ in source.values if row_name == row]
        lines.append((name, number(figures.get(f"{cell}.area_um2")), f"{number(size[0])} by {number(size[1])}" if size else MISSING,
                      status("drc"), status("lvs"), number(figures.get(f"{cell}.wiring_fF")),
                      f"`{row}` {number(min(found))} to {number(max(found))}" if found else MISSING,
                      f"{source.tag} ({source.report.get('verdict', MISSING)})"))
    return f"""## Layout

The core (row bus, eight pixels at a 170 um pitch and the mirror's output leg), the OTA, the feedback network, the injector, the current legs and the bias block are drawn, each by its own klayout.db script, and the channel places the first four and is extracted as one. Each is signed off on its own with DRC in the kit's deck, LVS by Magic and netgen, and one row over the five corners on its extracted netlist, with the other blocks as schematics. Every block fits a strip 170 um tall. Area is the LVS figure, the size is the bounding box of the signed-off GDS, and the wiring is the capacitance of Magic's extraction.

{table(["Block", "Area um2", "Size um", "DRC", "LVS", "Wiring fF", "Row on the block alone, over the corners", "Run (verdict)"], lines)}
"""


CHANNELS = 4

ARRAY_PORTS = [
    ("vdd, vss", "supply and ground", "power", "input", "1.08 to 1.32 V"),
    ("iref", "reference current of the shared bias column", "signal", "input", "10 uA"),
    ("start", "fast start, high to bypass the vbp, vbc, vcm_local and OTA bias filters", "signal", "input", "CMOS, from the controller"),
    ("row0 to row3", "the four row buses", "signal", "inout", "as the slice's row"),
    ("sel0 to sel7", "column selects, each buffered once and run across the four rows", "signal", "input", "CMOS, one high at a time"),
    ("rst", "amplifier reset of the four channels, buffered once", "signal", "input", "CMOS"),
    ("inj0 to inj3", "each row's injector enable", "signal", "input", "CMOS"),
    ("out0 to out3", "the four amplifier outputs", "signal", "output", "as the slice's out, 1 pF load each"),
]

ARRAY_ROWS = [
    ("array_noise_in", "array_noise", "input_nv"),
    ("array_gain", "array_gain", "gain_db"),
    ("array_phase_margin", "array_stability", "phase_margin_deg"),
    ("array_settling", "array_settling", "settle_ns"),
]


def channel_figures(source, bench, where, name, count=CHANNELS):
    """The values that a bench printed under a name, one a channel, or None."""
    if not source.ran(bench, where):
        return None
    found = source.figures(bench, where, name)
    if found is None:
        return None
    if len(found) != count:
        warn(f"{source.folder}: {len(found)} values of {name} at {where}, not {count}")
        return None
    return found


def read_repeatability(path):
    """{name: value} of the repeatability log, or {} where it is absent."""
    path = Path(path)
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise DatasheetError(f"{path}: no figure")
    return found


def array_section(rows, corners, extracted, crosstalk, repeatability_path):
    names = [corner["name"] for corner in corners]
    limits = {row["name"]: row for row in rows}
    lines = []
    for row_name, bench, name in ARRAY_ROWS:
        row = limits.get(row_name)
        if row is None:
            raise DatasheetError(f"no row {row_name} in the limits")
        for index, where in enumerate(names):
            found = channel_figures(extracted, bench, where, name)
            cells = [number(value) for value in found] if found else [NOT_RUN if not extracted.ran(bench, where) else MISSING] * CHANNELS
            first = index == 0
            lines.append((row_name if first else "", limit_text(row) if first else "", where, *cells,
                          f"{verdict(extracted, row)} ({extracted.tag})" if first else ""))

    scan_lines = []
    for where in names:
        if not extracted.ran("array_scan", where):
            scan_lines.append((where, NOT_RUN, "", "", "", ""))
            continue
        spans = []
        for channel in range(CHANNELS):
            amplitudes = [extracted.figure("array_scan", where, f"channel{channel}_pixel{pixel}_mv") for pixel in range(8)]
            amplitudes = [value for value in amplitudes if value is not None]
            spans.append(f"{number(min(amplitudes), 3)} to {number(max(amplitudes), 3)}" if len(amplitudes) == 8 else MISSING)
        scan_lines.append((where, number(extracted.figure("array_scan", where, "pixels_ok"), 2), *spans))

    power = extracted.value("array_power", "tt") if extracted.ran("array_power", "tt") else []

    talk_lines = []
    for where in names:
        ac = channel_figures(extracted, "array_gain", where, "crosstalk_db", CHANNELS - 1)
        scan = channel_figures(crosstalk, "array_isolation", where, "isolation_db", CHANNELS - 1) if crosstalk.present else None
        talk_lines.append((where, *([number(value, 3) for value in ac] if ac else [NOT_RUN] * (CHANNELS - 1)),
                           *([number(value, 3) for value in scan] if scan else [NOT_RUN] * (CHANNELS - 1))))

    repeatability = read_repeatability(repeatability_path)
    read_lines = []
    for read, label in (("short", "short, 3 periods a pixel"), ("long", "long, 64 periods a pixel")):
        if f"{read}_mean_percent" in repeatability:
            read_lines.append((label, number(repeatability[f"{read}_mean_percent"], 3),
                               f"{number(repeatability[f'{read}_worst_percent'], 3)} (seed {int(repeatability[f'{read}_worst_seed'])})"))
        else:
            read_lines.append((label, NOT_RUN, ""))
    header = ["Row", "Limit", "Corner"] + [f"channel {channel}" for channel in range(CHANNELS)] + ["Result"]
    return f"""## 4 by 8 array

The array holds four channels, each the slice's row and amplifier with its own vcm isolation, on one bias column with one set of current legs for each channel. The column selects and the reset are buffered once at the column and run across the four rows, so one select line reaches the same pixel of every row and four amplifiers read four pixels at once. In a parallel test scan (`inj_rows` = 1111) the controller's eight slots cover all 32 pixels, and with one bit of `inj_rows` set the three other rows read what leaks across (the isolation scan). `start` closes the fast-start switches of the bias column and of each channel while rst_n is low and for 128 clocks after.

{table(["Name", "Description", "Type", "Direction", "Levels"], ARRAY_PORTS)}

Each channel's figure at each corner, from run {extracted.tag} ({extracted.netlist}, the bias block and the legs as schematics). Every channel must meet the slice's limit.

{table(header, lines)}

The parallel test scan with the controller in the loop reads the pixels below, of 32, with each channel's eight amplitudes in mV peak, where run {extracted.tag} holds it. The scan runs outside CI (`make array`), and its rows stand open in `signoff/pending` with their reasons. The array's mismatch rows are in the section Mismatch. The array draws {number(power[0]) if power else NOT_RUN} mW at tt in imaging mode (limit 4.0 mW, run {extracted.tag}, array_power bench).

{table(["Corner", "Read correctly"] + [f"channel {channel}, mV" for channel in range(CHANNELS)], scan_lines)}

Crosstalk from row 0 into each other channel at 1 MHz, as the output of that channel over row 0's own, in dB. The `.ac` figures are from the array_gain bench of run {extracted.tag} with the terahertz bench model on row 0 alone. The isolation-scan figures are from the array_isolation bench of run {crosstalk.tag} (`make crosstalk`), a test scan with only row 0's injector on. The target is -60 dB.

{table(["Corner"] + [f".ac, channel {channel}" for channel in range(1, CHANNELS)] + [f"scan, channel {channel}" for channel in range(1, CHANNELS)], talk_lines)}

The transistor benches judge a noiseless read, because ngspice's devices are silent in a transient. On a chip each read carries the readout's and the detector's noise. The model's test scan with its noise on (`make repeatability`, seeds 1 to 8) gives the spread of the eight amplitudes of one scan below, sigma over mean, from the model and not from transistors.

{table(["Read", "Mean over the seeds, %", "Worst, %"], read_lines)}
"""


CONTROLLER_FIGURES = [
    ("Standard-cell area", "flow", "ctrl_area_um2", "um2"),
    ("Die area", "flow", "ctrl_die_um2", "um2"),
    ("Power at typical", "flow", "ctrl_power_uw", "uW"),
]


def controller_section(rows, extracted, added):
    sources = {bench: holder(bench, extracted, added) for bench in ("logic", "flow")}

    def printed(bench, name):
        source = sources[bench]
        if not source.has(bench):
            return NOT_RUN
        places = source.corners(bench)
        return number(source.figure(bench, places[0], name)) if places else NOT_RUN

    lines = []
    for row in rows:
        bench, name = row["figure"].split(".")
        if bench in sources:
            lines.append((row["name"], row["about"], limit_text(row), printed(bench, name),
                          f"{verdict(sources[bench], row)} ({sources[bench].tag})"))
    for label, bench, name, unit in CONTROLLER_FIGURES:
        value = printed(bench, name)
        lines.append(("", label, "", f"{value} {unit}" if value not in (NOT_RUN, MISSING) else value, f"({sources[bench].tag})"))
    return f"""## Controller

The controller's figures come from the `logic` bench of run {sources['logic'].tag} (its self-checking bench around the model and the reset test in Icarus) and the `flow` bench of run {sources['flow'].tag} (the kit's stock OpenROAD flow, timed at its slow and fast corners with a 5 % derate). Neither depends on a transistor corner.

{table(["Row", "Figure", "Limit", "Value", "Result"], lines)}
"""


def plots_section(results):
    parts = ["## Plots\n"]
    for name, caption, reason in results:
        if caption:
            parts.append(f"![{name}](plots/{name}.png)\n\n{caption}\n")
        else:
            parts.append(f"The {name} plot is not drawn, because its run is missing ({reason.replace(str(ROOT) + '/', '')}).\n")
    return "\n".join(parts)


# MAIN

def build(args):
    rows, corners = read_limits(args.config)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{args.config}: repeated row names")

    extracted = Source("E", Path(args.extracted), args.config, "signoff", "build/signoff/readout").load()
    schematic = Source("S", Path(args.schematic), args.config, "datasheet", "build/schematic").load()
    powerup = Source("P", Path(args.powerup), args.config, "powerup", "build/powerup", needs_values=False).load()
    core = Source("C", Path(args.core), args.core_config, "layout", "build/signoff/core").load()
    crosstalk = Source("X", Path(args.crosstalk), "benches/crosstalk.toml", "crosstalk", "build/array/crosstalk", needs_values=False).load()
    blocks = [("core", "core", core)] + [
        (cell, name, Source(tag, Path(args.blocks) / cell, f"signoff/{cell}.toml", "layout", f"build/signoff/{cell}").load())
        for (cell, name), tag in zip(DRAWN[1:], ("A", "F", "I", "L", "B", "H"))]
    sources = [extracted, schematic, powerup, crosstalk] + [source for _, _, source in blocks]
    reruns = []
    for option in ("gain_run", "noise_run", "settling_run"):
        folder = getattr(args, option)
        if folder and all(source.folder.resolve() != Path(folder).resolve() for source in [extracted] + reruns):
            reruns.append(Source(f"T{len(reruns) + 1}", Path(folder), args.config, needs_values=False).load())
    added = [Source(f"T{len(reruns) + index + 1}", Path(folder), args.config).load() for index, folder in enumerate(args.add_run)]
    sources += reruns + added
    if not extracted.present:
        raise DatasheetError(f"{extracted.folder}: no sign-off run of the slice, the datasheet has no figures")

    captions = []
    if not args.no_plots:
        captions = draw(args, sources, Path(args.plots))

    text = "\n".join([
        design_section(),
        ports_section(),
        conditions_section(corners),
        runs_section(sources),
        results_section(rows, corners, schematic, extracted, added),
        operating_section(corners, schematic, extracted),
        model_section(corners, extracted, added),
        mismatch_section(rows, extracted, schematic),
        scan_section(corners, extracted),
        imaging_section(corners, extracted, powerup, core),
        array_section(rows, corners, extracted, crosstalk, Path(args.repeatability)),
        layout_section(blocks),
        controller_section(rows, extracted, added),
        plots_section(captions),
    ])
    return re.sub(r"\n{3,}", "\n\n", text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off runs.")
    parser.add_argument("--config", default="signoff/readout.toml")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--extracted", default="build/signoff/readout", help="signoff run of the slice")
    parser.add_argument("--schematic", default="build/schematic", help="signoff sim --schematic of the slice")
    parser.add_argument("--powerup", default="build/powerup", help="signoff sim of the powerup bench")
    parser.add_argument("--core", default="build/signoff/core", help="signoff run of the core")
    parser.add_argument("--crosstalk", default="build/array/crosstalk", help="signoff sim of benches/crosstalk.toml")
    parser.add_argument("--repeatability", default="build/repeatability/repeatability.txt", help="log of make repeatability")
    parser.add_argument("--blocks", default="build/signoff", help="folder of the sign-off runs of the other drawn blocks")
    parser.add_argument("--gain-run", help="folder with the gain bench's sweep, default the extracted run")
    parser.add_argument("--noise-run", help="folder with the noise bench's sweep, default the extracted run")
    parser.add_argument("--settling-run", help="folder with the settling bench's edge, default the extracted run")
    parser.add_argument("--add-run", action="append", default=[], metavar="FOLDER",
                        help="a further signoff folder whose benches stand in where the sign-off run has none")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--no-plots", action="store_true")
    parser.add_argument("--output", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    for name in ("extracted", "schematic", "powerup", "crosstalk", "repeatability", "core", "blocks", "plots", "output", "gain_run", "noise_run", "settling_run"):
        value = getattr(args, name)
        if value and not Path(value).is_absolute():
            setattr(args, name, str(ROOT / value))
    args.add_run = [str(ROOT / folder) for folder in args.add_run]
    try:
        text = build(args)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
