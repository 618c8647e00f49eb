#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from amplitude import WaveformError, amplitude, check_time, column, crossings, read_table  # noqa: E402

PIXELS = 8
WINDOW_MV = (1.4, 4.1)

# The old and new select, and measure against both, switch on the same clock
# edge through different gates, so every line is judged from this long after
# a slot edge.
GUARD = 2e-9

COLUMNS = (["time", "v(out)", "v(inj)"] + [f"v(sel{k})" for k in range(PIXELS)]
           + ["v(amp_rst)", "v(measure)"] + [f"v(pixel{k})" for k in range(3)])


def pulses(time, signal, level):
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    found = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            found.append((start, later[0]))
    return found


def check_slot(table, vdd, pixel, start, stop, slot_start):
    time = table["time"]
    level = 0.5 * vdd
    high = {name: table[name] > level for name in table if name != "time"}
    reasons = []

    # select alone over the whole slot
    span = (time >= slot_start + GUARD) & (time <= stop - GUARD)
    for k in range(PIXELS):
        wanted = k == pixel
        if not np.all(high[f"v(sel{k})"][span] == wanted):
            reasons.append(f"sel{k} {'low' if wanted else 'high'} during the slot")

    # reset held after the select change and released before the injector
    inj_rises = crossings(time, table["v(inj)"], level, rising=True)
    inj_rises = inj_rises[(inj_rises > slot_start) & (inj_rises <= stop)]
    if inj_rises.size == 0:
        reasons.append("no injector edge in the slot")
    else:
        first = inj_rises[0]
        before = (time >= slot_start) & (time < first)
        if not np.any(high["v(amp_rst)"][before]):
            reasons.append("amp_rst not held after the select change")
        after = (time >= first) & (time <= stop - GUARD)
        if np.any(high["v(amp_rst)"][after]):
            reasons.append("amp_rst high after the injector started")

    try:
        value = amplitude(time, table["v(out)"], table["v(inj)"], start, stop)
    except WaveformError as error:
        reasons.append(f"no amplitude ({error})")
        value = math.nan
    if not WINDOW_MV[0] <= value * 1e3 <= WINDOW_MV[1]:
        reasons.append(f"amplitude {value * 1e3:.4g} mV outside {WINDOW_MV[0]} to {WINDOW_MV[1]} mV")
    return value, reasons


def check_scan(table, vdd):
    for name in COLUMNS:
        column(table, name)
    time = check_time(table["time"])
    level = 0.5 * vdd

    found = []
    previous_stop = time[0]
    for start, stop in pulses(time, table["v(measure)"], level):
        inside = (time > start + GUARD) & (time < stop - GUARD)
        codes = sum((table[f"v(pixel{bit})"][inside] > level).astype(int) << bit for bit in range(3))
        middle = 0.5 * (start + stop)
        code = sum(int(np.interp(middle, time, table[f"v(pixel{bit})"]) > level) << bit
                   for bit in range(3))
        steady = bool(np.all(codes == code))

        rises = crossings(time, table[f"v(sel{code})"], level, rising=True)
        rises = rises[(rises >= previous_stop) & (rises < start)]
        slot_start = rises[-1] if rises.size else previous_stop
        value, reasons = check_slot(table, vdd, code, start, stop, slot_start)
        if not steady:
            reasons.append("pixel address changes during measure")
        found.append((code, value, reasons))
        previous_stop = stop

    results = {k: (math.nan, [f"pixel {k} not measured"]) for k in range(PIXELS)}
    order = [code for code, _, _ in found]
    for position, (code, value, reasons) in enumerate(found):
        if order.count(code) > 1:
            reasons = reasons + [f"pixel {code} measured {order.count(code)} times"]
        if position != code:
            reasons = reasons + [f"pixel {code} measured in place {position}"]
        if order.count(code) > 1 and position != order.index(code):
            continue
        results[code] = (value, reasons)
    return results


def output_column(channel):
    """Channel 0 of the array drives the net out, which carries the bench's next-stage load."""
    return "v(out)" if channel == 0 else f"v(out{channel})"


def check_array(table, vdd, channels):
    """{(channel, pixel): (amplitude, reasons)}, each channel judged as a slice on its own
    output and injector."""
    results = {}
    for channel in range(channels):
        view = dict(table)
        view["v(out)"] = column(table, output_column(channel))
        view["v(inj)"] = column(table, f"v(inj{channel})")
        for pixel, result in check_scan(view, vdd).items():
            results[(channel, pixel)] = result
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pixels read correctly in a whole-slice or array test scan.")
    parser.add_argument("table", help="ngspice wrdata table of the scan deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply for the logic levels, V")
    parser.add_argument("--channels", type=int, default=0,
                        help="the array's channel count, with columns v(out), v(out1) ... and v(inj0) ...; 0 for the slice")
    args = parser.parse_args(argv)

    try:
        if not args.vdd > 0:
            raise WaveformError(f"vdd of {args.vdd} V")
        table = read_table(args.table)
        if args.channels:
            results = check_array(table, args.vdd, args.channels)
        else:
            results = check_scan(table, args.vdd)
    except WaveformError as error:
        print(f"scan_check: error: {error}", file=sys.stderr)
        return 1

    passed = 0
    for key, (value, reasons) in sorted(results.items()):
        ok = not reasons
        passed += ok
        name = f"channel{key[0]}_pixel{key[1]}" if args.channels else f"pixel{key}"
        label = f"channel {key[0]} pixel {key[1]}" if args.channels else f"pixel {key}"
        print(f"{name}_mv = {value * 1e3:.4f}")
        print(f"{name}_ok = {int(ok)}")
        for reason in reasons:
            print(f"{label}: {reason}", file=sys.stderr)
    print(f"pixels_ok = {passed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
