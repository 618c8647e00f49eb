#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# Nets are matched by their whole name, case aside. The channel's own nets keep their
# schematic names in its extraction, while a net inside a block carries the block's prefix
# (xota_, xfb_, xinj_, xcore_), so xfb_inm or xinj_inj_buffered are never taken for inm or inj.
AGGRESSORS = ["inj"] + [f"sel{index}" for index in range(8)]
LIMITS_FF = {"vbp": 0.01, "vbc": None, "vcm": 0.004, "inm": 0.001}  # None: printed, not judged

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class CouplingError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    # Continuation lines joined to the line they continue, with the first line's number
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append([number, stripped])
    return lines


def read_netlist(path):
    """({frozenset of two nets: summed capacitance in F}, set of every net) from a netlist.
    Every capacitor must read as C<name> <net> <net> <value>."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"there is no netlist {path}")
    couplings = {}
    nets = set()
    capacitors = 0
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        first = fields[0].lower()
        if first.startswith(".subckt"):
            nets.update(field.lower() for field in fields[2:] if "=" not in field)
        elif first.startswith("c"):
            if len(fields) != 4:
                raise CouplingError(f"{path}:{number}: unreadable capacitor '{line}'")
            try:
                farads = value(fields[3])
            except ValueError:
                raise CouplingError(f"{path}:{number}: unreadable capacitance '{fields[3]}'") from None
            a, b = fields[1].lower(), fields[2].lower()
            nets.update((a, b))
            capacitors += 1
            if a != b:
                pair = frozenset((a, b))
                couplings[pair] = couplings.get(pair, 0.0) + farads
        elif not first.startswith("."):
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    if not capacitors:
        raise CouplingError(f"{path} holds no capacitor, so it is no extraction")
    return couplings, nets


def check(couplings, nets):
    """(passed, lines): one line for each aggressor and victim, and a verdict line."""
    missing = [net for net in AGGRESSORS + list(LIMITS_FF) if net not in nets]
    if missing:
        return False, [f"FAIL: no net {', '.join(missing)} in the netlist"]
    lines = []
    failures = 0
    for aggressor in AGGRESSORS:
        for victim, limit in LIMITS_FF.items():
            femtofarads = couplings.get(frozenset((aggressor, victim)), 0.0) * 1e15
            if limit is None:
                verdict = "not judged"
            elif femtofarads > limit:
                verdict = f"FAIL, over {limit:g} fF"
                failures += 1
            else:
                verdict = f"limit {limit:g} fF"
            lines.append(f"coupling {aggressor} to {victim} = {femtofarads:.5f} fF ({verdict})")
    if failures:
        lines.append(f"FAIL: {failures} coupling{'s' if failures > 1 else ''} over the limit")
    else:
        lines.append("pass: every coupling within its limit")
    return not failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling from inj and the selects to the channel's bias and input nets.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/channel.spice",
                        help="the channel's extraction, Magic's or the merged one")
    args = parser.parse_args(argv)
    try:
        passed, lines = check(*read_netlist(args.netlist))
    except CouplingError as error:
        passed, lines = False, [f"FAIL: {error}"]
    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
