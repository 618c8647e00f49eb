#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from coupling_check import CouplingError, read_netlist  # noqa: E402

# Each channel net and the block pins that carry it inside the blocks' own extractions
NETS = {
    "row": [("core", "row"), ("feedback", "row"), ("injector", "row")],
    "inm": [("feedback", "inm"), ("ota", "inm")],
    "out": [("feedback", "out"), ("ota", "out")],
    "inj": [("injector", "inj")],
    "rst": [("feedback", "rst")],
    "vbp": [("core", "vbp")],
    "vbc": [("core", "vbc")],
    "vcm": [],
    "vcm_local": [("ota", "inp")],
    "start": [("ota", "start")],
    "ibias_ota": [("ota", "ibias")],
    "ibias_fb": [("feedback", "ibias")],
    "ibias_inj": [("injector", "ibias")],
}


def totals(path):
    """{net: every capacitance that touches it, in F} from an extracted netlist."""
    couplings, nets = read_netlist(path)
    found = {net: 0.0 for net in nets}
    for pair, farads in couplings.items():
        for net in pair:
            found[net] = found.get(net, 0.0) + farads
    return found


def added(channel, blocks):
    """{net: (channel's total, the blocks' own, added)} in F. Every net must be in the
    channel's extraction and every pin in its block's."""
    rows = {}
    for net, pins in NETS.items():
        if net not in channel:
            raise CouplingError(f"the channel's extraction has no net {net}")
        own = 0.0
        for block, pin in pins:
            if pin not in blocks[block]:
                raise CouplingError(f"the extraction of {block} has no net {pin}")
            own += blocks[block][pin]
        rows[net] = (channel[net], own, channel[net] - own)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring that the channel's assembly adds on each net, "
                                                 "beyond the drawn blocks' own extractions.")
    parser.add_argument("--dir", default="build/extracted", help="the folder of Magic's extractions")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        channel = totals(folder / "channel.spice")
        blocks = {name: totals(folder / f"{name}.spice") for name in ("core", "ota", "feedback", "injector")}
        rows = added(channel, blocks)
    except CouplingError as error:
        print(f"error: {error}")
        return 1
    print(f"{'net':10s} {'channel fF':>11s} {'blocks fF':>10s} {'added fF':>9s}")
    for net, (whole, own, extra) in rows.items():
        print(f"{net:10s} {whole * 1e15:11.2f} {own * 1e15:10.2f} {extra * 1e15:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
