#!/usr/bin/env python3

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from amplitude import amplitude, read_table  # noqa: E402

PIXELS = 8
WINDOW = (2.4e-6, 5.6e-6)


class SpreadError(Exception):
    pass


def spread(amplitudes):
    """Sigma over mean and the largest deviation from the mean, both in percent of the mean."""
    if len(amplitudes) < 2:
        raise SpreadError("a spread needs two pixels or more")
    mean = sum(amplitudes) / len(amplitudes)
    if mean == 0 or any(math.isnan(value) for value in amplitudes):
        raise SpreadError(f"the amplitudes {amplitudes} have no usable mean")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in amplitudes) / (len(amplitudes) - 1))
    worst = max(abs(value - mean) for value in amplitudes)
    return 100 * sigma / abs(mean), 100 * worst / abs(mean)


def read_rj(path):
    """{pixel: R_j in Ohm} from the deck's lines 'pixel value'."""
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            pixel, value = int(words[0]), float(words[1])
        except (ValueError, IndexError) as error:
            raise SpreadError(f"{path}: unreadable line '{line}'") from error
        if not value > 0:
            raise SpreadError(f"{path}: R_j of pixel {pixel} is {value}")
        found[pixel] = value
    return found


def read_array_rows(path, channels):
    """{(pixel, channel): (R_j in Ohm, window start, window stop)} from the array deck's lines
    'pixel channel R_j start stop', one for every pixel of every channel."""
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            pixel, channel = int(words[0]), int(words[1])
            rj, start, stop = (float(word) for word in words[2:5])
        except (ValueError, IndexError) as error:
            raise SpreadError(f"{path}: unreadable line '{line}'") from error
        if len(words) != 5:
            raise SpreadError(f"{path}: unreadable line '{line}'")
        if not rj > 0:
            raise SpreadError(f"{path}: R_j of pixel {pixel} in channel {channel} is {rj}")
        if (pixel, channel) in found:
            raise SpreadError(f"{path}: pixel {pixel} of channel {channel} is given twice")
        found[(pixel, channel)] = (rj, start, stop)
    wanted = {(pixel, channel) for pixel in range(PIXELS) for channel in range(channels)}
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        raise SpreadError(f"{path}: pixels (pixel, channel) {missing or sorted(set(found) - wanted)} "
                          f"{'missing' if missing else 'not expected'}")
    return found


def output_column(channel):
    """Channel 0 drives the net out, which carries the bench's next-stage load."""
    return "v(out)" if channel == 0 else f"v(out{channel})"


def array_figures(folder, channels):
    rows = read_array_rows(folder / "array_mismatch_rj.txt", channels)
    table = read_table(folder / "array_mismatch.txt")
    for channel in range(channels):
        for name in (output_column(channel), f"v(inj{channel})"):
            if name not in table:
                raise SpreadError(f"array_mismatch.txt lacks {name}")
    amplitudes = {}
    for (pixel, channel), (_, start, stop) in sorted(rows.items()):
        amplitudes[(pixel, channel)] = amplitude(table["time"], table[output_column(channel)],
                                                 table[f"v(inj{channel})"], start, stop)
    rj = {key: value[0] for key, value in rows.items()}
    return amplitudes, rj


def row_figures(folder):
    rj = read_rj(folder / "mismatch_rj.txt")
    if sorted(rj) != list(range(PIXELS)):
        raise SpreadError(f"R_j is given for pixels {sorted(rj)}, not 0 to {PIXELS - 1}")
    amplitudes = {}
    for pixel in range(PIXELS):
        table = read_table(folder / f"mismatch{pixel}.txt")
        if "v(out)" not in table or "v(inj)" not in table:
            raise SpreadError(f"mismatch{pixel}.txt lacks v(out) or v(inj)")
        amplitudes[pixel] = amplitude(table["time"], table["v(out)"], table["v(inj)"], *WINDOW)
    return amplitudes, rj


def main(argv=None):
    parser = argparse.ArgumentParser(description="Test-mode spread across the pixels of one row or of the array.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--channels", type=int, default=0,
                        help="the array's channel count, read from array_mismatch.txt; 0 for one row")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        amplitudes, rj = array_figures(folder, args.channels) if args.channels else row_figures(folder)
        spread_pct, worst_pct = spread(list(amplitudes.values()))
    except Exception as error:  # every failure to read or measure voids the run
        print(f"error: {error}")
        return 1
    for key, value in amplitudes.items():
        label = f"pixel {key[0]} of channel {key[1]}" if args.channels else f"pixel {key}"
        print(f"{label}: {value * 1e3:.4f} mV, R_j {rj[key] / 1e3:.4f} kOhm")
    print(f"spread_pct = {spread_pct:.4f}")
    print(f"worst_dev_pct = {worst_pct:.4f}")
    print(f"rj_min_kohm = {min(rj.values()) / 1e3:.4f}")
    print(f"rj_max_kohm = {max(rj.values()) / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
