#!/usr/bin/env python3

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from amplitude import amplitude, read_table  # noqa: E402

PIXELS = 8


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


def read_rows(path, channels):
    """{(pixel, channel): (R_j in Ohm, window start, window stop)} from the deck's lines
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


def injector_column(channel, channels):
    """The slice's one injector gate is inj; the array's are inj0 to inj3."""
    return "v(inj)" if channels == 1 else f"v(inj{channel})"


def figures(folder, channels, name):
    """Each pixel's amplitude and R_j from the deck's one transient, NAME.txt, and its lines
    in NAME_rj.txt."""
    rows = read_rows(folder / f"{name}_rj.txt", channels)
    table = read_table(folder / f"{name}.txt")
    for channel in range(channels):
        for column in (output_column(channel), injector_column(channel, channels)):
            if column not in table:
                raise SpreadError(f"{name}.txt lacks {column}")
    amplitudes = {}
    for (pixel, channel), (_, start, stop) in sorted(rows.items()):
        amplitudes[(pixel, channel)] = amplitude(table["time"], table[output_column(channel)],
                                                 table[injector_column(channel, channels)], start, stop)
    rj = {key: value[0] for key, value in rows.items()}
    return amplitudes, rj


def main(argv=None):
    parser = argparse.ArgumentParser(description="Test-mode spread across the pixels of one row or of the array.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--channels", type=int, default=1, help="1 for the slice's row, 4 for the array")
    parser.add_argument("--name", default="mismatch", help="the deck's file stem: NAME.txt and NAME_rj.txt")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        if args.channels < 1:
            raise SpreadError(f"--channels is {args.channels}")
        amplitudes, rj = figures(folder, args.channels, args.name)
        spread_pct, worst_pct = spread(list(amplitudes.values()))
    except Exception as error:  # every failure to read or measure voids the run
        print(f"error: {error}")
        return 1
    for key, value in amplitudes.items():
        label = f"pixel {key[0]} of channel {key[1]}" if args.channels > 1 else f"pixel {key[0]}"
        print(f"{label}: {value * 1e3:.4f} mV, R_j {rj[key] / 1e3:.4f} kOhm")
    print(f"spread_pct = {spread_pct:.4f}")
    print(f"worst_dev_pct = {worst_pct:.4f}")
    print(f"rj_min_kohm = {min(rj.values()) / 1e3:.4f}")
    print(f"rj_max_kohm = {max(rj.values()) / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
