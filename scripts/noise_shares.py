#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
DETECTOR_W = 3e-6
DETECTOR_L = 0.13e-6


class NoiseError(Exception):
    pass


def number(text):
    """A SPICE number such as 0.13u or 3e-6; None for an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().strip("{}'").lower())
    if not match:
        return None
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def cards(text):
    """Netlist lines with continuations joined, comments and control blocks dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(;|\$\s).*", "", line).rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    kept, control = [], False
    for line in joined:
        word = line.split()[0].lower()
        control = word == ".control" or control and word != ".endc"
        if not control and word != ".endc":
            kept.append(line)
    return kept


def read_netlist(paths):
    """Subcircuits {name: (ports, lines)} and the top-level lines of the given files, following .include."""
    subcircuits, top, seen = {}, [], set()

    def read(path):
        path = Path(path).resolve()
        if path in seen or not path.is_file():
            return
        seen.add(path)
        inside = None
        for line in cards(path.read_text(errors="replace")):
            words = line.split()
            first = words[0].lower()
            if first.startswith(".inc"):
                name = words[1].strip("'\"")
                read(path.parent / name if (path.parent / name).exists() else name)
            elif first == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = words[1].lower()
                subcircuits.setdefault(inside, (ports, []))
            elif first == ".ends":
                inside = None
            elif inside:
                subcircuits[inside][1].append(line)
            else:
                top.append(line)

    for path in paths:
        read(path)
    return subcircuits, top


def instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word and not word.startswith("="))
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters


def devices(subcircuits, top, model="sg13_lv_nmos"):
    """Every kit MOS of the given model, flattened: (path, nets by terminal, parameters)."""
    found = []

    def walk(lines, path, nets):
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, nodes, kind, parameters = instance(line)
            mapped = [nets.get(node, ".".join(path + [node]) if path and node not in ("0", "gnd") else node) for node in nodes]
            if kind == model:
                found.append((".".join(path + [name]), dict(zip("dgsb", mapped)), parameters))
            elif kind in subcircuits and len(path) < 20:
                ports, body = subcircuits[kind]
                walk(body, path + [name], dict(zip(ports, mapped)))

    walk(top, [], {})
    return found


def detectors(found, row):
    # Found by connections and length, never by instance name or terminal order, because
    # the extracted core is renumbered and Magic writes some fingers source first.
    """Devices with the gate and one channel terminal on the row at the detector's length,
    grouped by the other channel terminal: {net: [(path, width)]}."""
    groups = {}
    for path, nets, parameters in found:
        channel = [nets.get("d"), nets.get("s")]
        if nets.get("g") != row or channel.count(row) != 1:
            continue
        length = number(parameters.get("l", ""))
        if length is None:
            raise NoiseError(f"{path} has its gate on the row and no readable l")
        if abs(length - DETECTOR_L) > 1e-9:
            continue
        width, multiplier = number(parameters.get("w", "")), number(parameters.get("m", "1"))
        if width is None or multiplier is None:
            raise NoiseError(f"{path} has its gate on the row and no readable w or m")
        other = channel[1] if channel[0] == row else channel[0]
        groups.setdefault(other, []).append((path, width * multiplier))
    return groups


def read_shares(path):
    """{vector name: value} from 'print all' of the noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing: the noise analysis wrote no shares")
    shares = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            shares[match[1].lower()] = float(match[2])
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable value in '{line.strip()}'") from error
    if "onoise_spectrum" not in shares:
        raise NoiseError(f"{path} holds no onoise_spectrum")
    if any(math.isnan(value) or value < 0 for value in shares.values()):
        raise NoiseError(f"{path} holds a negative or NaN noise share")
    return shares


def device_totals(shares):
    """Each device's total output noise, leaving out its per-source parts."""
    names = [name for name in shares if name.startswith("onoise_") and name != "onoise_spectrum" and " " not in name]
    return {name: shares[name] for name in names if not any(name.startswith(other + "_") for other in names if other != name)}


def remove_detector(shares, groups, gain):
    """Input noise in V/rtHz referred to the row, with and without the selected detector."""
    if gain <= 0 or math.isnan(gain):
        raise NoiseError(f"the row-to-output gain {gain} is not usable")
    if not groups:
        raise NoiseError("no device with drain and gate on the row, or source and gate, at the detector's length was found")
    per_group = {}
    for net, members in groups.items():
        names = [f"onoise_n.{path}.nsg13_lv_nmos" for path, _ in members]
        if missing := [name for name in names if name not in shares]:
            raise NoiseError(f"no noise share for {missing[0]}")
        per_group[net] = math.sqrt(sum(shares[name] ** 2 for name in names))
    selected = max(per_group, key=per_group.get)

    # widths of the selected group
    paths = [path for path, _ in groups[selected]]
    width = sum(width for _, width in groups[selected])
    if abs(width - DETECTOR_W) > 0.01 * DETECTOR_W:
        raise NoiseError(f"the devices on {selected} with the largest share ({', '.join(paths)}) "
                         f"add up to {width * 1e6:.4g} um, not the detector's {DETECTOR_W * 1e6:.4g} um")

    total = shares["onoise_spectrum"]
    detector = per_group[selected]
    if detector > total:
        raise NoiseError(f"the detector's share {detector:g} exceeds the total {total:g}")
    return math.sqrt(total ** 2 - detector ** 2) / gain, total / gain, paths, selected


def channel_noise(folder, subcircuits, top, row, shares_name, gain_name):
    """Input noise with and without the detector, the removed devices and their foot, and the
    device shares, for one row."""
    groups = detectors(devices(subcircuits, top), row.lower())
    shares = read_shares(folder / shares_name)
    gain_file = folder / gain_name
    if not gain_file.is_file():
        raise NoiseError(f"{gain_file} is missing")
    words = gain_file.read_text().split()
    gain = number(words[-1]) if words else None
    if gain is None:
        raise NoiseError(f"{gain_file} holds no number")
    readout, whole, detector, foot = remove_detector(shares, groups, gain)
    return readout, whole, detector, foot, shares, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="Readout input noise at 1 MHz, detector removed.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--row", default="row", help="the top-level row net, or its prefix with --channels")
    parser.add_argument("--channels", type=int, default=0,
                        help="rows ROW0, ROW1 ... with files noise_shares0.txt, noise_gain0.txt ...; 0 for one row")
    parser.add_argument("--top", type=int, default=0, help="how many shares to list, 0 for every device")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    if args.channels:
        runs = [(f"{args.row}{k}", f"noise_shares{k}.txt", f"noise_gain{k}.txt") for k in range(args.channels)]
    else:
        runs = [(args.row, "noise_shares.txt", "noise_gain.txt")]
    try:
        decks = sorted(folder.glob("*.sp"))
        if not decks:
            raise NoiseError(f"no deck in {folder}")
        subcircuits, top = read_netlist(decks)
        results = [channel_noise(folder, subcircuits, top, *run) for run in runs]
    except NoiseError as error:
        print(f"error: {error}")
        return 1
    for (row, _, _), (readout, whole, detector, foot, shares, gain) in zip(runs, results):
        if args.channels:
            print(f"{row}:")
        print(f"detector removed: {', '.join(detector)} (on {foot})")
        print("share at the row, nV/rtHz:")
        totals = device_totals(shares)
        for name, value in sorted(totals.items(), key=lambda item: -item[1])[:args.top or None]:
            print(f"  {name.removeprefix('onoise_n.').removeprefix('onoise_'):<48} {value / gain * 1e9:8.3f}")
        print(f"input_nv = {readout * 1e9:.4f}")
        print(f"total_nv = {whole * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
