#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from amplitude import WaveformError, amplitude, column, phasor, read_table  # noqa: E402
from scan_check import GUARD, output_column, pulses  # noqa: E402


def isolation(table, vdd, channels, injected=0):
    """{channel: highest leak over the measured slots in dB against the injected channel's
    own amplitude}, every output demodulated against the injected row's injector."""
    time = column(table, "time")
    inj = column(table, f"v(inj{injected})")
    reference = column(table, output_column(injected))
    others = {k: column(table, output_column(k)) for k in range(channels) if k != injected}
    windows = pulses(time, column(table, "v(measure)"), 0.5 * vdd)
    if not windows:
        raise WaveformError("no measure window in the table")
    worst = {}
    for start, stop in windows:
        signal = abs(amplitude(time, reference, inj, start + GUARD, stop))
        if not signal > 0:
            raise WaveformError(f"the injected row reads nothing in the slot at {start * 1e6:.3f} us")
        for channel, out in others.items():
            leak = 20 * math.log10(max(abs(phasor(time, out, inj, start + GUARD, stop)), 1e-15) / signal)
            worst[channel] = max(worst.get(channel, -np.inf), leak)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leak from the injected row into the other rows of an isolation scan.")
    parser.add_argument("table", help="ngspice wrdata table of the scan deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply for the logic levels, V")
    parser.add_argument("--channels", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        if not args.vdd > 0:
            raise WaveformError(f"vdd of {args.vdd} V")
        worst = isolation(read_table(args.table), args.vdd, args.channels)
    except WaveformError as error:
        print(f"isolation: error: {error}", file=sys.stderr)
        return 1
    for channel, value in sorted(worst.items()):
        print(f"channel {channel}:")
        print(f"isolation_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
