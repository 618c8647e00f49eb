#!/usr/bin/env python3

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PIXELS = 8
READS = {"short": [], "long": ["+long_read"]}


class RepeatabilityError(Exception):
    pass


def amplitudes(text):
    """The eight pixel amplitudes in mV of one model scan, each printed exactly once."""
    found = []
    for pixel in range(PIXELS):
        values = re.findall(rf"^pixel{pixel}_mv = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise RepeatabilityError(f"{len(values)} lines 'pixel{pixel}_mv = X' in the log, one expected")
        try:
            value = float(values[0])
        except ValueError as error:
            raise RepeatabilityError(f"pixel{pixel}_mv reads '{values[0]}'") from error
        if not math.isfinite(value):
            raise RepeatabilityError(f"pixel{pixel}_mv reads '{values[0]}'")
        found.append(value)
    return found


def spread_percent(values):
    """Sample standard deviation over the mean, in percent."""
    if len(values) < 2:
        raise RepeatabilityError("a spread needs two amplitudes at least")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise RepeatabilityError(f"mean amplitude of {mean} mV")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return 100 * sigma / mean


def summary(spreads):
    """Mean and worst of {seed: percent}, with the seed of the worst."""
    if not spreads:
        raise RepeatabilityError("no seed was run")
    worst_seed = max(spreads, key=lambda seed: spreads[seed])
    return {"mean_percent": sum(spreads.values()) / len(spreads),
            "worst_percent": spreads[worst_seed], "worst_seed": worst_seed}


def scan(image, work, read, seed):
    """Runs one model scan and returns its log text."""
    log = work / f"{read}_seed{seed}.log"
    done = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}", *READS[read]],
                          capture_output=True, text=True, cwd=work)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RepeatabilityError(f"the {read} scan with seed {seed} failed with exit code {done.returncode}, see {log}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spread of the pixel amplitudes of the model's test scan over seeds.")
    parser.add_argument("image", help="the compiled scan top of the slice model (scan_sim.vvp)")
    parser.add_argument("--work", default="build/repeatability", help="folder for the logs")
    parser.add_argument("--seeds", type=int, default=8, help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2, help="scans run at once")
    args = parser.parse_args(argv)

    image = Path(args.image).resolve()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not image.is_file():
        print(f"repeatability: {image} is missing", file=sys.stderr)
        return 1

    runs = [(read, seed) for read in READS for seed in range(1, args.seeds + 1)]
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            logs = list(pool.map(lambda run: scan(image, work, *run), runs))
        spreads = {read: {} for read in READS}
        for (read, seed), text in zip(runs, logs):
            spreads[read][seed] = spread_percent(amplitudes(text))
        totals = {read: summary(spreads[read]) for read in READS}
    except RepeatabilityError as error:
        print(f"repeatability: {error}", file=sys.stderr)
        return 1

    for read in READS:
        for seed, percent in spreads[read].items():
            print(f"{read}_seed{seed}_percent = {percent:.3f}")
    for read in READS:
        print(f"{read}_mean_percent = {totals[read]['mean_percent']:.3f}")
        print(f"{read}_worst_percent = {totals[read]['worst_percent']:.3f}")
        print(f"{read}_worst_seed = {totals[read]['worst_seed']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
