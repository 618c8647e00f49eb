#!/usr/bin/env python3

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "scan_ctrl"
SDC = ROOT / "flow" / "constraint.sdc"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT READERS

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def finite(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what} reads '{text}', not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"{what} reads '{text}'")
    return value


def single_count(text, pattern, what):
    """The one integer that a line of the given pattern carries."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return int(found[0])


def route_drc_count(report, log):
    """Violations in the detailed router's DRC report, checked against its last count in the log.

    The router leaves the report empty when it ends clean, so an empty report
    only counts as zero when the log's last iteration says so too.
    """
    records = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    if report.strip() and records == 0:
        raise FlowError("the route DRC report holds no violation records")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != records:
        raise FlowError(f"the route DRC report lists {records} violations, its log {counts[-1]}")
    return records


def worst_slacks(text):
    """(setup, hold) worst slacks over every path group, from the timing session's tables."""
    worst = {}
    for check in ("setup", "hold"):
        match = re.search(rf"^{check} slacks\n(.*?)^end of {check} slacks$", text, flags=re.MULTILINE | re.DOTALL)
        if not match:
            raise FlowError(f"no {check} slack table")
        slacks = []
        for line in match.group(1).splitlines():
            words = line.split()
            if not words or words[0] == "Group" or set(line.strip()) == {"-"}:
                continue
            if len(words) != 2:
                raise FlowError(f"unreadable {check} slack line '{line}'")
            slacks.append(finite(words[1], f"{check} slack of group {words[0]}"))
        if not slacks:
            raise FlowError(f"the {check} slack table has no path group")
        worst[check] = min(slacks)
    return worst["setup"], worst["hold"]


def design_area(text):
    match = re.findall(rf"^Design area ({NUMBER}) um\^2", text, flags=re.MULTILINE)
    if len(match) != 1:
        raise FlowError("no single design area line")
    area = finite(match[0], "design area")
    if area <= 0:
        raise FlowError(f"design area of {area} um2")
    return area


def die_area(text):
    match = re.findall(r"^die box (.*)$", text, flags=re.MULTILINE)
    if len(match) != 1:
        raise FlowError("no single die box line")
    corners = match[0].split()
    if len(corners) != 4:
        raise FlowError(f"die box '{match[0]}' is not four coordinates")
    x0, y0, x1, y1 = (finite(value, "die box") for value in corners)
    if x1 <= x0 or y1 <= y0:
        raise FlowError(f"die box '{match[0]}' is empty")
    return (x1 - x0) * (y1 - y0)


def total_power(text):
    """Total power in W, from the Total row of report_power."""
    rows = re.findall(r"^Total\s+(.*)$", text, flags=re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    words = rows[0].split()
    if len(words) != 5 or not words[4].endswith("%"):
        raise FlowError(f"unreadable Total row '{rows[0]}'")
    internal, switching, leakage, total = (finite(word, "power") for word in words[:4])
    if min(internal, switching, leakage) < 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-3):
        raise FlowError(f"the Total row '{rows[0]}' does not add up")
    if total <= 0:
        raise FlowError("zero total power")
    return total


# OPENROAD SESSIONS

def openroad(script, results, corner, log):
    environment = dict(os.environ)
    environment.update(
        FLOW_RESULTS=str(results),
        FLOW_LIBERTY=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        FLOW_SDC=str(SDC),
    )
    done = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / script)],
        env=environment, capture_output=True, text=True,
    )
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or re.search(r"^\[ERROR", output, flags=re.MULTILINE):
        raise FlowError(f"openroad {script} at {corner} failed, see {log}")
    return output


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed with exit code {done.returncode}, see {log}")
    return seconds


# FIGURES

def figures(work, seconds):
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    values = {}
    values["drc_violations"] = route_drc_count(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))

    layout = openroad("layout.tcl", results, "typ", work / "layout.log")
    values["antenna_violations"] = single_count(layout, r"^antenna nets (\d+)$", "antenna nets")
    values["unrouted_nets"] = single_count(layout, r"^unrouted nets (\d+)$", "unrouted nets")
    values["route_violations"] = values["drc_violations"] + values["antenna_violations"] + values["unrouted_nets"]

    for corner in ("slow", "fast"):
        setup, hold = worst_slacks(openroad("timing.tcl", results, corner, work / f"timing_{corner}.log"))
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold

    values["ctrl_area_um2"] = design_area(layout)
    values["ctrl_die_um2"] = die_area(layout)
    values["ctrl_power_uw"] = total_power(layout) * 1e6
    values["flow_wall_s"] = seconds
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the stock flow on the scan controller and prints its figures.")
    parser.add_argument("--work", help="the flow's work folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--reuse", action="store_true", help="read the figures of a finished run in the work folder")
    args = parser.parse_args(argv)

    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        seconds = math.nan if args.reuse else run_flow(work)
        values = figures(work, seconds)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif not math.isnan(value):
            print(f"{name} = {value:.4f}")
    print("Power is taken at the typical Liberty (1.20 V, 25 C), 0.1 transitions per clock and duty 0.5 at every input.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
