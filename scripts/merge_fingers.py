#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from noise_shares import number  # noqa: E402

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
RESISTOR_MODEL = re.compile(r"^(rhigh|rppd|rsil)$")
SUMMED = ("w", "ad", "as", "pd", "ps", "ng")


class NetlistError(Exception):
    pass


def value(text):
    found = number(text)
    if found is None:
        raise NetlistError(f"not a number: {text!r}")
    return found


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parameters_of(fields, line):
    parameters = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"bad parameter {field!r} in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    return parameters


def parse_mos(line):
    """Terminals, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx":
        return None
    if not MOS_MODEL.match(fields[5]):
        return None
    parameters = parameters_of(fields[6:], line)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS without {key}: {line}")
    numbers = {key: value(parameters[key]) for key in SUMMED if key in parameters}
    numbers.setdefault("ng", 1.0)
    others = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED))
    return {
        "name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
        "bulk": fields[4], "model": fields[5], "l": value(parameters["l"]),
        "numbers": numbers, "others": others, "order": list(parameters),
    }


def key_of(device):
    channel = tuple(sorted((device["drain"], device["source"])))
    others = tuple(item for item in device["others"] if item[0] != "l")
    return (device["model"], device["gate"], device["bulk"], channel, round(device["l"] * 1e12), others)


def merge(devices):
    first = devices[0]
    total = {key: 0.0 for key in SUMMED}
    present = set()
    for device in devices:
        numbers = dict(device["numbers"])
        flipped = device["drain"] != first["drain"]
        if flipped:
            numbers = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key): number
                       for key, number in numbers.items()}
        for key, number in numbers.items():
            total[key] += number
            present.add(key)
    return first, total, present


def micro(number, unit):
    scaled = number / {"u": 1e-6, "p": 1e-12}[unit]
    return f"{scaled:.6g}{unit}"


def alike(devices):
    """True when every finger has the first one's width and finger count."""
    first = devices[0]["numbers"]
    return all(abs(device["numbers"]["w"] - first["w"]) <= 1e-3 * first["w"]
               and device["numbers"]["ng"] == first["ng"] for device in devices)


def format_device(devices):
    """One instance for a group of fingers. Alike fingers become m copies of one finger, with
    the mean junction areas, because the kit's model divides its outer fringe by ng and only
    m copies keep Magic's gate capacitance. Fingers of unequal width keep the summed form."""
    first, total, _ = merge(devices)
    units = {"w": "u", "ad": "p", "as": "p", "pd": "u", "ps": "u"}
    copies = len(devices) if alike(devices) else 1
    own = {"w": first["numbers"]["w"], "ng": first["numbers"]["ng"]} if copies > 1 else {}
    fields = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
    others = dict(first["others"])
    multiplier = value(others.pop("m", "1")) * copies
    for key in first["order"]:
        if key in units:
            fields.append(f"{key}={micro(own.get(key, total[key] / copies), units[key])}")
        elif key == "ng":
            fields.append(f"ng={int(round(own.get('ng', total['ng'])))}")
        elif key in others:
            fields.append(f"{key}={others[key]}")
    if "ng" not in first["order"]:
        fields.append(f"ng={int(round(own.get('ng', total['ng'])))}")
    if multiplier != 1:
        fields.append(f"m={multiplier:g}")
    return " ".join(fields)


def parse_resistor(line):
    """Ends, body, model and parameters of a poly resistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 5 or fields[0][0] not in "Xx" or not RESISTOR_MODEL.match(fields[4]):
        return None
    parameters = parameters_of(fields[5:], line)
    if "l" not in parameters or "w" not in parameters:
        raise NetlistError(f"resistor without l or w: {line}")
    return {"name": fields[0], "ends": [fields[1], fields[2]], "body": fields[3], "model": fields[4],
            "parameters": parameters}


def join_series(lines):
    """Poly resistor pieces in series merged at joints that nothing else reaches.
    A resistance chain of OSDI models left operating points singular, where one
    resistor of the same length converges."""
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    while True:
        joint = find_joint(lines, ports)
        if joint is None:
            return lines
        net, first_index, second_index, resistors = joint
        first, second = resistors[first_index], resistors[second_index]
        outer = [end for end in first["ends"] if end != net] + [end for end in second["ends"] if end != net]
        first["parameters"]["l"] = micro(value(first["parameters"]["l"]) + value(second["parameters"]["l"]), "u")
        lines[first_index] = " ".join([first["name"], *outer, first["body"], first["model"]]
                                      + [f"{key}={text}" for key, text in first["parameters"].items()])
        lines[second_index] = ""
        split_capacitors(lines, net, outer)
        lines = [part for line in lines if line != "" for part in line.split("\n")]


def find_joint(lines, ports):
    """The first internal net that joins exactly two alike resistors and nothing else but capacitors."""
    resistors = {index: resistor for index, line in enumerate(lines) if (resistor := parse_resistor(line))}
    uses = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] in "Cc*." or fields[0].startswith("Rfloat"):
            continue
        nets = resistors[index]["ends"] + [resistors[index]["body"]] if index in resistors else fields[1:]
        for net in nets:
            uses.setdefault(net, []).append(index)
    for net in sorted({net for resistor in resistors.values() for net in resistor["ends"]} - ports):
        found = uses.get(net, [])
        if len(found) != 2 or found[0] == found[1] or not all(index in resistors for index in found):
            continue
        first, second = (resistors[index] for index in found)
        if net in (first["body"], second["body"]) or first["model"] != second["model"] or first["body"] != second["body"]:
            continue
        if any(first["parameters"].get(key) != second["parameters"].get(key) for key in ("w", "b", "m")):
            continue
        return net, found[0], found[1], resistors
    return None


def split_capacitors(lines, net, ends):
    """Each capacitor on a removed joint becomes two of half its value, one on each end."""
    for index, line in enumerate(list(lines)):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or net not in fields[1:3]:
            continue
        other = fields[2] if fields[1] == net else fields[1]
        half = value(fields[3]) / 2
        halves = [f"{fields[0]}_{k} {end} {other} {half:.6g}" for k, end in enumerate(ends) if end != other]
        lines[index] = "\n".join(halves)


def merge_netlist(text):
    """Magic's netlist with the fingers of each MOS merged into one instance (m copies of
    alike fingers, otherwise the summed width, finger count and junction areas) and resistor
    pieces in series joined. Every other line, the capacitors among them, is kept."""
    lines = join_series(logical_lines(text))
    lines = "\n".join(lines).splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    groups = {}
    slots = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            slots.append(line)
            continue
        key = key_of(device)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(device)

    output = []
    for slot in slots:
        if isinstance(slot, str):
            output.append(slot)
        else:
            output.append(format_device(groups[slot]))
    fingers = sum(len(group) for group in groups.values())
    return "\n".join(output) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of a Magic extraction.")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("output", help="the merged netlist")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, fingers, devices = merge_netlist(text)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"error: no MOS device in {args.netlist}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.output}: written by scripts/merge_fingers.py from {args.netlist}\n")
        handle.write(merged)
    print(f"merged {fingers} fingers into {devices} devices: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
