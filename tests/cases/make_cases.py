#!/usr/bin/env python3
import math
from pathlib import Path

import numpy as np

FREQUENCY = 1e6
PERIOD = 1.0 / FREQUENCY
FIRST_EDGE = 0.5e-6
END = 6e-6
VDD = 1.2
VCM = 0.6
EDGE = 0.2e-9
RAMP = 100.0  # V/s, the relaxation after a reset release

HERE = Path(__file__).resolve().parent


def time_axis(seed):
    # non-uniform steps as in a transient, with points on every injector edge
    generator = np.random.default_rng(seed)
    steps = generator.uniform(PERIOD / 80, PERIOD / 25, size=400)
    base = np.concatenate([[0.0], np.cumsum(steps)])
    base = base[base < END]
    edges = np.arange(FIRST_EDGE, END, PERIOD / 2)
    points = np.concatenate([base, edges, edges + EDGE, [END]])
    return np.unique(points)


def injector(time):
    corners_t = [0.0]
    corners_v = [0.0]
    for index, edge in enumerate(np.arange(FIRST_EDGE, END, PERIOD / 2)):
        level_before = 0.0 if index % 2 == 0 else VDD
        corners_t += [edge, edge + EDGE]
        corners_v += [level_before, VDD - level_before]
    return np.interp(time, corners_t, corners_v)


def square(time, height):
    # out high while inj is high, with the same edges
    return VCM + height * (injector(time) / VDD * 2.0 - 1.0) * (time >= FIRST_EDGE)


def write(name, time, columns, mangle=None):
    header = "time" + "".join(f" {column_name}" for column_name in columns)
    lines = [" " + " ".join(f"{value:<15s}" for value in header.split())]
    data = np.column_stack([time] + list(columns.values()))
    for row in data:
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    if mangle:
        mangle(lines)
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    time = time_axis(seed=7)
    phase = 2 * math.pi * FREQUENCY * (time - FIRST_EDGE)
    inj = injector(time)

    sine = VCM + 2.5e-3 * np.sin(phase) + 0.4e-3 * np.sin(3 * phase)
    write("sine_2p5mv.txt", time, {"v(out)": sine, "v(inj)": inj})

    # 60 degrees late, so the in-phase part is exactly half
    late = VCM + 2.5e-3 * np.sin(phase - math.pi / 3)
    write("sine_60deg.txt", time, {"v(out)": late, "v(inj)": inj})

    write("square_in_phase.txt", time, {"v(out)": square(time, 2e-3), "v(inj)": inj})
    write("square_inverted.txt", time, {"v(out)": square(time, -2e-3), "v(inj)": inj})

    # small sine on the post-reset ramp, and the ramp alone
    ramp = VCM - 0.3e-3 + RAMP * time
    write("sine_on_ramp.txt", time, {"v(out)": ramp + 1e-3 * np.sin(phase), "v(inj)": inj})
    write("ramp_only.txt", time, {"v(out)": ramp, "v(inj)": inj})

    cut = time <= 3.2e-6
    write("truncated.txt", time[cut], {"v(out)": sine[cut], "v(inj)": inj[cut]})

    def garble(lines):
        lines[120] = lines[120].replace("e-01", "e-O1", 1)

    write("garbled.txt", time, {"v(out)": sine, "v(inj)": inj}, mangle=garble)


if __name__ == "__main__":
    main()
