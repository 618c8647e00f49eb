#!/usr/bin/env python3

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from amplitude import WaveformError, read_table  # noqa: E402
from noise_shares import NoiseError, detectors, devices, read_netlist, read_shares, remove_detector  # noqa: E402

DPI = 80
STRETCH = 4            # vertical scale of the whole-core view, which is 25 times wider than tall
PIXELS = 8
PIXEL_LINE = re.compile(r"^pixel (\d): ([-+\d.eE]+) mV, R_j ([-+\d.eE]+) kOhm$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
SAMPLE = re.compile(r"^(?P<corner>.+?)[ _]sample[ _](?P<index>\d+)$")   # "ss_cold sample 3" in values.csv, with _ in folders
NOT_RUN = "not run"
DRAWN = [("core", "core"), ("ota", "OTA"), ("feedback", "feedback network"), ("injector", "injector"),
         ("legs", "current legs"), ("bias", "bias block"), ("channel", "channel")]


class PlotError(Exception):
    pass


class DatasheetError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def note(message):
    print(f"datasheet: {message}", file=sys.stderr)


# READERS

def read_values(path, allow_empty=False):
    """Rows of a signoff values.csv as (row, where, value, unit, netlist) tuples."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    records = list(csv.reader(lines))
    if not records or [name.strip() for name in records[0]] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(records[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = (entry.strip() for entry in fields)
        if not re.fullmatch(r"[A-Za-z_]\w*", row) or not where or not netlist:
            raise DatasheetError(f"{path}:{number}: unreadable row name, place or netlist")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value '{text}' is not finite")
        values.append((row, where, value, unit, netlist))
    if not values and not allow_empty:
        raise DatasheetError(f"{path}: header but no rows")
    return values


def read_figures(folder):
    """Every 'name = number' of a run's logs, {name: [values in printed order]}. A deck
    leaves run.log and its script post.log, and a command bench leaves command.log."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def read_status(path):
    """{row description: status} from a signoff table.md."""
    path = Path(path)
    if not path.is_file():
        return {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    names = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in names or "Status" not in names:
        raise DatasheetError(f"{path}: no Row or Status column")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == len(names):
            status[cells[names.index("Row")]] = cells[names.index("Status")]
    return status


# RUN FOLDERS

@dataclass
class Source:
    tag: str
    folder: Path
    config: str
    target: str = ""
    made_in: str = ""
    needs_values: bool = True
    values: list = field(default_factory=list)
    status: dict = field(default_factory=dict)
    report: dict = field(default_factory=dict)
    absent: set = field(default_factory=set)

    @property
    def present(self):
        return (self.folder / "spec").is_dir()

    @property
    def netlist(self):
        drawn = [name for cell, name in DRAWN if (self.folder / "netlists" / f"{cell}.spice").is_file()]
        if not drawn:
            return "schematic"
        return "extracted " + (", ".join(drawn[:-1]) + " and " + drawn[-1] if len(drawn) > 1 else drawn[0])

    @property
    def benches(self):
        if not self.present:
            return []
        return sorted(path.name for path in (self.folder / "spec").iterdir() if path.is_dir())

    def corners(self, bench):
        folder = self.folder / "spec" / bench
        return sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []

    def run_folder(self, bench, where):
        return self.folder / "spec" / bench / where

    def contains(self, bench):
        return (self.folder / "spec" / bench).is_dir()

    def has(self, bench):
        found = self.contains(bench)
        if not found and self.present and bench not in self.absent:
            self.absent.add(bench)
            note(f"{relative(self.folder)} has no {bench} bench: its figures are printed as '{NOT_RUN}'")
        return found

    def ran(self, bench, where):
        if not self.has(bench):
            return False
        return where in self.corners(bench) or any(SAMPLE.match(name) and SAMPLE.match(name)["corner"] == where
                                                   for name in self.corners(bench))

    def command(self):
        if (self.folder / "report.json").is_file():
            words = ["signoff", "run", self.config]
        else:
            words = ["signoff", "sim", self.config] + self.benches
            corners = {corner for bench in self.benches for corner in self.corners(bench)}
            if len(corners) == 1:
                words += ["--corner", corners.pop()]
            if self.netlist == "schematic":
                words.append("--schematic")
        made = self.target and self.folder.resolve() == (ROOT / self.made_in).resolve()
        if not made:
            words += ["--out", relative(self.folder)]
        text = f"`{' '.join(words)}`"
        return f"{text} (`make {self.target}`)" if made else text

    def load(self):
        if not self.present:
            note(f"{relative(self.folder)} is absent: its figures are printed as '{NOT_RUN}'")
            return self
        values_path = self.folder / "spec" / "values.csv"
        if self.needs_values or values_path.is_file():
            self.values = read_values(values_path, allow_empty=not self.needs_values)
        self.status = read_status(self.folder / "spec" / "table.md")
        report = self.folder / "report.json"
        if report.is_file():
            try:
                self.report = json.loads(report.read_text())
            except json.JSONDecodeError as error:
                raise DatasheetError(f"{report}: unreadable ({error})") from None
        return self

    def value(self, row, where):
        found = [value for name, place, value, _, _ in self.values if name == row and place == where]
        return found

    def figures(self, bench, where, name):
        """Every value printed under a name, in printed order, or None where the bench or figure is absent."""
        folder = self.run_folder(bench, where)
        if not folder.is_dir():
            return None
        try:
            figures = read_figures(folder)
        except DatasheetError as error:
            note(str(error))
            return None
        if name not in figures:
            note(f"{folder}: no figure {name}")
            return None
        return figures[name]

    def figure(self, bench, where, name):
        """A printed figure's last value, or None where the bench or figure is absent."""
        found = self.figures(bench, where, name)
        return found[-1] if found else None


def signed_off(gds, report):
    """Whether the GDS is, byte for byte, the one that a sign-off run read."""
    signed = report.get("inputs", {}).get(relative(gds)) if report else None
    return bool(signed) and gds.is_file() and hashlib.sha256(gds.read_bytes()).hexdigest() == signed


def warn(message):
    print(f"plots: {message}", file=sys.stderr)


def save(figure, path):
    # Stored with a 64-colour palette, which keeps every plot well under 60 kB.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def table(path):
    try:
        return read_table(path)
    except WaveformError as error:
        raise PlotError(str(error)) from None


def figures(folder):
    try:
        return {name: values[-1] for name, values in read_figures(folder).items()}
    except DatasheetError as error:
        raise PlotError(str(error)) from None


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with real values, {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise PlotError(f"{path}: not an ASCII raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise PlotError(f"{path}: {len(numbers)} entries, not {points * (count + 1)}")
    data = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, data[:, index])
    return vectors


# GAIN AND NOISE

def gain_noise(gain_folder, noise_folder, path):
    response = table(gain_folder / "gain_sweep.txt")
    frequency, gain_db = response["frequency"], response["gain_curve"]

    sweep = read_raw(noise_folder / "noise_sweep.raw")
    row_gain = table(noise_folder / "noise_gain_sweep.txt")
    try:
        subcircuits, top = read_netlist(sorted(noise_folder.glob("*.sp")))
        groups = detectors(devices(subcircuits, top), "row")
        shares = read_shares(noise_folder / "noise_shares.txt")
        gain_1mhz = float((noise_folder / "noise_gain.txt").read_text().split()[-1])
        _, _, paths, _ = remove_detector(shares, groups, gain_1mhz)
    except (NoiseError, OSError, ValueError, IndexError) as error:
        raise PlotError(f"{noise_folder}: {error}") from None
    noise_frequency = sweep["frequency"]
    if not np.allclose(noise_frequency, row_gain["frequency"], rtol=1e-6):
        raise PlotError(f"{noise_folder}: the noise and gain sweeps have different frequencies")
    total = sweep["onoise_spectrum"]
    detector = np.sqrt(sum(sweep[f"onoise_n.{device}.nsg13_lv_nmos"] ** 2 for device in paths))
    readout = np.sqrt(np.maximum(total ** 2 - detector ** 2, 0.0))

    shown = frequency <= noise_frequency.max() * 1.001
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    upper.semilogx(frequency[shown], gain_db[shown], color="C0", label="row to out")
    upper.errorbar([1e6], [20], yerr=[[1], [1]], color="C2", capsize=4, linestyle="none", label="gain limits, 19 to 21 dB")
    upper.set_ylabel("gain (dB)")
    upper.legend(loc="lower center", fontsize=8)
    upper.grid(True, linewidth=0.3)

    lower.loglog(noise_frequency, readout / row_gain["gain_curve"] * 1e9, color="C0", label="detector removed")
    lower.loglog(noise_frequency, total / row_gain["gain_curve"] * 1e9, color="C3", label="with the detector")
    lower.plot([1e6], [8], marker="v", color="C0", linestyle="none", label="noise_in limit, 8 nV/rtHz")
    lower.plot([1e6], [12], marker="v", color="C3", linestyle="none", label="noise_total stretch limit, 12 nV/rtHz")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("input noise at the row (nV/rtHz)")
    lower.legend(fontsize=8)
    lower.grid(True, linewidth=0.3)
    save(figure, path)


# SETTLING

def settling(folder, path):
    edge = table(folder / "settling_edge.txt")
    printed = figures(folder)
    needed = ("rise_a", "rise_b", "step_mv", "settle_ns", "tight_ns")
    if missing := [name for name in needed if name not in printed]:
        raise PlotError(f"{folder}: no figure {missing[0]} in the logs")
    time, out = edge["time"], edge["v(out)"]
    slope = (printed["rise_b"] - printed["rise_a"]) / 200e-9
    line = printed["rise_b"] + slope * (time - 2.4e-6)
    band = abs(printed["step_mv"]) / 100 * 1e-3
    start = 1.5e-6
    base = np.interp(start, time, out)
    shown = time >= start - 0.1e-6
    after = time >= start
    nanoseconds = (time - start) * 1e9

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    left.plot(nanoseconds[shown], (out[shown] - base) * 1e3, color="C0")
    left.axvline(printed["tight_ns"], color="C3", linewidth=1, linestyle="--")
    left.set_xlabel("time after the injector edge (ns)")
    left.set_ylabel("out step (mV)")
    left.grid(True, linewidth=0.3)

    right.semilogy(nanoseconds[after], np.abs(out[after] - line[after]) * 1e6, color="C0", label="error from the settled line")
    right.axhline(band * 1e6, color="C2", linewidth=1, label=f"1 % of the step, {band * 1e6:.0f} uV")
    right.axvline(printed["tight_ns"], color="C3", linewidth=1, linestyle="--", label=f"settled, {printed['tight_ns']:.1f} ns")
    right.set_xlabel("time after the injector edge (ns)")
    right.set_ylabel("error (uV)")
    right.legend(fontsize=7)
    right.grid(True, linewidth=0.3)
    save(figure, path)
    return printed["tight_ns"], printed["settle_ns"]


# TEST SCAN

def scan(folder, path, vdd):
    data = table(folder / "scan.txt")
    time = data["time"]

    # The amplifier has not been reset since power-up until the scan's first slot, so the
    # view starts once that reset has brought out to vcm.
    reset = np.flatnonzero(data["v(amp_rst)"] > vdd / 2)
    if not reset.size:
        raise PlotError(f"{folder}: amp_rst never rises in scan.txt")
    start = time[reset[0]] + 1.5e-6
    shown = time >= start
    time_us = time[shown] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.2, 5.0), sharex=True, gridspec_kw={"height_ratios": [1, 1.4]})
    upper.plot(time_us, data["v(out)"][shown] * 1e3, color="C0", linewidth=0.6)
    upper.set_ylabel("out (mV)")
    upper.grid(True, linewidth=0.3)

    traces = [f"v(sel{pixel})" for pixel in range(PIXELS)] + ["v(amp_rst)", "v(inj)", "v(measure)"]
    labels = [f"sel{pixel}" for pixel in range(PIXELS)] + ["amp_rst", "inj", "measure"]
    for offset, (name, label) in enumerate(zip(traces, labels)):
        level = len(traces) - 1 - offset
        lower.plot(time_us, level + 0.8 * data[name][shown] / vdd, color="C1" if label.startswith("sel") else "C4", linewidth=0.6)
    lower.set_yticks(range(len(traces)))
    lower.set_yticklabels(list(reversed(labels)), fontsize=8)
    lower.set_xlabel("time (us)")
    lower.grid(True, axis="x", linewidth=0.3)
    save(figure, path)


# MISMATCH

def mismatch(folder, path):
    samples = sorted((int(match[1]), entry) for entry in (folder.iterdir() if folder.is_dir() else [])
                     if (match := re.fullmatch(r".+_sample_(\d+)", entry.name)))
    if not samples:
        raise PlotError(f"{folder}: no mismatch samples")
    deviations, spreads = [], []
    for _, sample in samples:
        amplitudes = {}
        log = sample / "post.log"
        if not log.is_file():
            raise PlotError(f"{sample}: no post.log")
        for line in log.read_text().splitlines():
            if match := PIXEL_LINE.match(line.strip()):
                amplitudes[int(match[1])] = float(match[2])
        if sorted(amplitudes) != list(range(PIXELS)):
            raise PlotError(f"{sample}: amplitudes for pixels {sorted(amplitudes)}")
        row = np.array([amplitudes[pixel] for pixel in range(PIXELS)])
        deviations.append(100 * (row - row.mean()) / abs(row.mean()))
        printed = figures(sample)
        if "spread_pct" not in printed or "worst_dev_pct" not in printed:
            raise PlotError(f"{sample}: no spread_pct or worst_dev_pct")
        spreads.append((printed["spread_pct"], printed["worst_dev_pct"]))
    deviations = np.array(deviations)
    spreads = np.array(spreads)

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for pixel in range(PIXELS):
        left.plot(np.full(len(samples), pixel) + np.linspace(-0.25, 0.25, len(samples)), deviations[:, pixel],
                  marker=".", linestyle="none", color="C0", markersize=3)
    left.axhline(0, color="0.5", linewidth=0.6)
    left.set_xticks(range(PIXELS))
    left.set_xlabel("pixel")
    left.set_ylabel("deviation from the row mean (%)")
    left.grid(True, linewidth=0.3)

    order = np.arange(1, len(samples) + 1)
    right.plot(order, np.sort(spreads[:, 0]), marker="o", markersize=3, color="C0", label="spread_pct (limit 5 %)")
    right.plot(order, np.sort(spreads[:, 1]), marker="s", markersize=3, color="C3", label="worst_dev_pct (limit 20 %)")
    right.set_xlabel("sample, in rising order")
    right.set_ylabel("%")
    right.legend(fontsize=8)
    right.grid(True, linewidth=0.3)
    save(figure, path)
    return len(samples)


# DRAWN CORE

VIEW = """
import sys
import klayout.db as db
import klayout.lay as lay
gds, lyp = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).cell.dbbox()
"""

RENDER = VIEW + """
full, zoom = sys.argv[3:5]
stretch = float(sys.argv[5])
view.save_image_with_options(full, 1400, int(1400 * stretch * box.height() / box.width()), 0, 0, 0, box, False)
view.save_image_with_options(zoom, 880, int(880 * box.height() / 220), 0, 0, 0,
                             db.DBox(box.left, box.bottom, box.left + 220, box.top), False)
print(f"{box.width()} {box.height()}")
"""


def core(gds, path):
    if not gds.is_file():
        raise PlotError(f"{gds}: no such file")
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    klayout_path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    lyp = klayout_path / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise PlotError(f"{lyp}: no layer properties")
    with tempfile.TemporaryDirectory() as scratch:
        full, zoom = Path(scratch) / "full.png", Path(scratch) / "zoom.png"
        # Rendered by $PYTHON_EXE, the interpreter that has klayout.lay, which need not be the one running here.
        result = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "-c", RENDER, str(gds), str(lyp), str(full), str(zoom), str(STRETCH)],
                                capture_output=True, text=True, env={**os.environ, "KLAYOUT_PATH": str(klayout_path)})
        if result.returncode != 0 or not full.is_file() or not zoom.is_file():
            raise PlotError(f"klayout render failed: {result.stderr.strip()[-300:]}")
        width, height = (float(word) for word in result.stdout.split()[-2:])
        figure, (upper, lower) = plt.subplots(2, 1, figsize=(8.0, 3.8), gridspec_kw={"height_ratios": [0.5, 1]})
        upper.imshow(plt.imread(full), extent=(0, width, 0, height), aspect=STRETCH)
        upper.set_title(f"whole core, {width:g} by {height:g} um, drawn {STRETCH} times taller", fontsize=9)
        lower.imshow(plt.imread(zoom), extent=(0, 220, 0, height))
        lower.set_title("mirror output leg and pixel 0", fontsize=9)
        for axis in (upper, lower):
            axis.set_yticks([])
            axis.tick_params(labelsize=8)
        lower.set_xlabel("um")
        save(figure, path)
    return width, height


BLOCK_RENDER = VIEW + """
image = sys.argv[3]
view.save_image_with_options(image, int(4 * box.width()), int(4 * box.height()), 0, 0, 0, box, False)
print(f"{box.left} {box.bottom} {box.right} {box.top}")
"""


def blocks(gds_files, path):
    """The drawn OTA, feedback network and injector side by side, each at its own scale."""
    missing = [str(gds) for _, gds in gds_files if not gds.is_file()]
    if missing:
        raise PlotError(f"{', '.join(missing)}: no such file")
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    klayout_path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    lyp = klayout_path / "tech" / "sg13g2.lyp"
    sizes = []
    # OTA and feedback network side by side, the long injector under them
    figure = plt.figure(figsize=(8.0, 4.6))
    grid = figure.add_gridspec(2, 2, height_ratios=[3, 1], width_ratios=[1, 1.4])
    axes = [figure.add_subplot(grid[0, 0]), figure.add_subplot(grid[0, 1]), figure.add_subplot(grid[1, :])]
    with tempfile.TemporaryDirectory() as scratch:
        for axis, (name, gds) in zip(axes, gds_files):
            image = Path(scratch) / f"{gds.stem}.png"
            result = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "-c", BLOCK_RENDER, str(gds), str(lyp), str(image)],
                                    capture_output=True, text=True, env={**os.environ, "KLAYOUT_PATH": str(klayout_path)})
            if result.returncode != 0 or not image.is_file():
                raise PlotError(f"klayout render of {gds.name} failed: {result.stderr.strip()[-300:]}")
            left, bottom, right, top = (float(word) for word in result.stdout.split()[-4:])
            axis.imshow(plt.imread(image), extent=(left, right, bottom, top))
            axis.set_title(f"{name}, {right - left:.0f} by {top - bottom:.0f} um", fontsize=9)
            axis.tick_params(labelsize=7)
            axis.set_xlabel("um", fontsize=8)
            sizes.append((name, right - left, top - bottom))
    save(figure, path)
    return sizes


# CAPTIONS

def draw(args, sources, folder):
    """Draws every plot that its run allows into folder, [(name, caption or None, reason)]."""
    folder.mkdir(parents=True, exist_ok=True)
    by_folder = {str(source.folder.resolve()): source for source in sources}
    extracted = sources[0]

    def source_of(option):
        value = getattr(args, option, None)
        return by_folder[str(Path(value).resolve())] if value else extracted

    def where(source):
        return f"run {source.tag}, {source.netlist}"

    results = []

    def attempt(name, work, caption):
        path = folder / f"{name}.png"
        try:
            extra = work(path)
        except PlotError as error:
            warn(f"{name}: not drawn ({error})")
            path.unlink(missing_ok=True)
            results.append((name, None, str(error)))
            return
        results.append((name, caption(extra), ""))

    gain_source, noise_source = source_of("gain_run"), source_of("noise_run")
    attempt("gain_noise",
            lambda path: gain_noise(gain_source.run_folder("gain", "tt"), noise_source.run_folder("noise", "tt"), path),
            lambda _: (f"Gain from row to out against frequency at tt (gain bench, {where(gain_source)}), and the input noise "
                       f"referred to the row with and without the selected detector (noise bench, {where(noise_source)}). "
                       "The marks at 1 MHz are the limit of `noise_in` and the stretch limit of `noise_total`."))

    settling_source = source_of("settling_run")
    attempt("settling",
            lambda path: settling(settling_source.run_folder("settling", "tt"), path),
            lambda times: (f"The rising injector edge at tt with R_j brought to 5.2 kOhm (settling bench, {where(settling_source)}, "
                           f"rerun with tolerances ten times tighter). It settles to 1 % in {times[0]:.1f} ns, against "
                           f"{times[1]:.1f} ns in the bench's first run and the limit of 250 ns."))

    attempt("scan",
            lambda path: scan(extracted.run_folder("scan", "tt"), path, 1.2),
            lambda _: (f"The test scan at tt: out and the controller's lines over the eight slots (scan bench, {where(extracted)}, "
                       "controller in Icarus through d_cosim). The view starts 1.5 us into the first slot's reset, because out "
                       "has not been reset since power-up before then and sits well above vcm."))

    attempt("mismatch",
            lambda path: mismatch(extracted.folder / "spec" / "mismatch", path),
            lambda count: (f"Mismatch at ss_cold and 1.08 V over {count} samples (mismatch bench, {where(extracted)}): each pixel's "
                           "test-mode amplitude against its row's mean, and each sample's spread and largest deviation."))

    gds = ROOT / "build" / "layout" / "core.gds"
    signed = [source for source in sources if source.tag == "C" and signed_off(gds, source.report)]
    attempt("core",
            lambda path: core(gds, path),
            lambda size: (f"The drawn core, {size[0]:g} by {size[1]:g} um, as `layout/core.py` draws it into `build/layout/core.gds` "
                          + (f"(the layout signed off in run {signed[0].tag})" if signed else "(a layout that no sign-off run in this datasheet has read)")
                          + ", rendered with the kit's KLayout layer properties."))
    layouts = ROOT / "build" / "layout"
    attempt("blocks",
            lambda path: blocks([("OTA", layouts / "ota.gds"), ("feedback network", layouts / "feedback.gds"),
                                 ("injector", layouts / "injector.gds")], path),
            lambda sizes: ("The drawn amplifier path as `layout/ota.py`, `layout/feedback.py` and `layout/injector.py` draw it into "
                           "`build/layout/`, each block at its own scale, rendered with the kit's KLayout layer properties."))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots alone.")
    parser.add_argument("--extracted", default="build/signoff/readout")
    parser.add_argument("--gain-run")
    parser.add_argument("--noise-run")
    parser.add_argument("--settling-run")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)
    sources = [Source("E", ROOT / args.extracted, "signoff/readout.toml")]
    for option in ("gain_run", "noise_run", "settling_run"):
        folder = getattr(args, option)
        if folder and all(source.folder.resolve() != (ROOT / folder).resolve() for source in sources):
            sources.append(Source(f"T{len(sources)}", ROOT / folder, "signoff/readout.toml"))
    results = draw(args, sources, ROOT / args.plots)
    return 0 if all(caption for _, caption, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
