#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

# Edges up to this fraction of a period outside the window still count,
# because the measure and injector lines reach the table through different
# gate delays.
EDGE_TOLERANCE = 0.02

POINTS_PER_PERIOD = 2000

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WaveformError(ValueError):
    pass


# TABLE INPUT
def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty table")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in header")
    if not lines[1:]:
        raise WaveformError(f"{path}: header but no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric entry") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: NaN or infinite entry")
        rows.append(values)

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise WaveformError(
            f"no column {name!r} in table (columns: {' '.join(table)})")
    return table[name]


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError("time needs at least two points")
    if not np.all(np.isfinite(time)):
        raise WaveformError("time has NaN or infinite entries")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"time not increasing at row {index} (t = {time[index]:.9g} s)")
    return time


# EDGES
def crossings(time, signal, level, rising=True):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# DEMODULATION
def amplitude(time, out, inj, start, stop, frequency=1e6):
    """Signed 1 MHz amplitude of out, in phase with the injector, V."""
    return phasor(time, out, inj, start, stop, frequency).real


def phasor(time, out, inj, start, stop, frequency=1e6):
    """1 MHz part of out as a complex amplitude: in phase with the injector as
    the real part, a quarter period ahead of it as the imaginary part, V."""
    time = check_time(time)
    out = np.asarray(out, dtype=float)
    inj = np.asarray(inj, dtype=float)
    if out.shape != time.shape or inj.shape != time.shape:
        raise WaveformError("time, out and inj differ in length")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(inj))):
        raise WaveformError("out or inj has NaN or infinite entries")
    if not stop > start:
        raise WaveformError(f"window stop {stop:.9g} s is not after start {start:.9g} s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:.9g} to {stop:.9g} s runs past the data "
            f"({time[0]:.9g} to {time[-1]:.9g} s), table truncated")

    period = 1.0 / frequency
    tolerance = EDGE_TOLERANCE * period
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveformError("no data points inside the window")
    low, high = inj[inside].min(), inj[inside].max()
    if not high > low:
        raise WaveformError("injector does not switch inside the window")
    half = 0.5 * (low + high)

    rises = crossings(time, inj, half, rising=True)
    falls = crossings(time, inj, half, rising=False)
    rises = rises[(rises >= start - tolerance) & (rises <= stop)]
    if rises.size == 0:
        raise WaveformError("no injector rising edge inside the window")
    edge = rises[0]
    periods = int(math.floor((stop - edge) / period + EDGE_TOLERANCE))
    if periods < 2:
        raise WaveformError("fewer than two whole injector periods inside the window, "
                            "too few to separate the slope from the signal")
    end = edge + periods * period
    if end > time[-1]:
        raise WaveformError(f"last period ends at {end:.9g} s, after the data, table truncated")

    # one rising and one falling edge in every period, at the expected rate
    span = (edge - tolerance, end - tolerance)
    rises_in = np.count_nonzero((rises >= span[0]) & (rises < span[1]))
    falls_in = np.count_nonzero((falls >= span[0]) & (falls < span[1]))
    if rises_in != periods or falls_in != periods:
        raise WaveformError(
            f"injector edges do not repeat at {frequency:.6g} Hz: "
            f"{rises_in} rising and {falls_in} falling edges in {periods} periods")

    # midpoint grid over whole periods
    count = periods * POINTS_PER_PERIOD
    grid = edge + (np.arange(count) + 0.5) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, out)
    phase = 2.0 * np.pi * frequency * (grid - edge)
    centred = grid - 0.5 * (edge + end)

    # The fit holds an offset, a slope and the whole periodic part (every
    # harmonic of the injector), not the 1 MHz terms alone. Over three periods a
    # square's odd harmonics would otherwise leak through the slope and read
    # 1.7 % low. The least-squares slope is then the regression of the period
    # means on time, and the 1 MHz terms are the demodulation of the rest.
    means = samples.reshape(periods, POINTS_PER_PERIOD).mean(axis=1)
    centres = centred.reshape(periods, POINTS_PER_PERIOD).mean(axis=1)
    slope = float(np.sum(centres * (means - means.mean())) / np.sum(centres * centres))
    detrended = samples - slope * centred
    return complex(2.0 * float(np.sum(detrended * np.sin(phase))) / count,
                   2.0 * float(np.sum(detrended * np.cos(phase))) / count)


# COMMAND LINE
def parse_time(text):
    text = text.strip()
    scale = SUFFIXES.get(text[-1:].lower(), None) if text else None
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Signed 1 MHz amplitude of out against the injector phase.")
    parser.add_argument("table", help="ngspice wrdata table with a header line")
    parser.add_argument("--start", type=parse_time, required=True)
    parser.add_argument("--stop", type=parse_time, required=True)
    parser.add_argument("--out", default="v(out)")
    parser.add_argument("--inj", default="v(inj)")
    parser.add_argument("--frequency", type=float, default=1e6)
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        value = amplitude(column(table, "time"), column(table, args.out),
                          column(table, args.inj), args.start, args.stop,
                          args.frequency)
    except WaveformError as error:
        print(f"amplitude: error: {error}", file=sys.stderr)
        return 1
    print(f"amplitude_mv = {value * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
