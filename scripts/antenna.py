#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

METALS = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
          "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2"}
CUTS = {"Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
        "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2"}

# The cumulative ratio that each rule judges, by rule name
RATIOS = {f"Ant.{rule}_{layer}": tag for rules, layers in (("be", METALS), ("df", CUTS))
          for rule in rules for layer, tag in layers.items()}

# A report that lacks one of these was not written by a whole run of the deck.
RULES = {"Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i", *RATIOS}

VALUE = re.compile(r"\[#(\w+)\] float: (\S+)$")
LIMIT = re.compile(r"[=:]\s*([0-9.]+?)\.?$")


class AntennaError(Exception):
    pass


# REPORT

def read_report(path, cell):
    """{rule: [ratio of each flagged net or None]} from the deck's result database for one
    top cell. Every rule must have its category, and every item a known rule."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"there is no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path} is not a result database: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is not a result database")
    if "antenna" not in (root.findtext("generator") or ""):
        raise AntennaError(f"{path} was not written by the antenna deck")
    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{path} is the report of cell {top}, not {cell}")

    limits = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None and category.find("description") is not None:
            match = LIMIT.search(category.findtext("description").strip())
            limits[name.strip("'")] = float(match.group(1)) if match else None
    missing = sorted(RULES - set(limits))
    if missing:
        raise AntennaError(f"{path} has no result for {', '.join(missing)}, so the deck did not finish")

    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path} has no item list")
    violations = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in limits:
            raise AntennaError(f"{path} flags an unknown rule '{rule}'")
        values = {}
        for text in item.iterfind("values/value"):
            match = VALUE.match((text.text or "").strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise AntennaError(f"{path}: unreadable value '{text.text}' under {rule}") from None
        tag = RATIOS.get(rule)
        if tag is not None and tag not in values:
            raise AntennaError(f"{path}: an item of {rule} lacks its ratio {tag}")
        violations.setdefault(rule, []).append(values.get(tag))
    return violations, limits


def summary(violations, limits):
    """One phrase a violated rule, in the deck's order of rules: how many items and the worst ratio."""
    phrases = []
    for rule in sorted(violations, key=lambda name: list(limits).index(name)):
        ratios = [ratio for ratio in violations[rule] if ratio is not None]
        phrase = f"{rule} on {len(violations[rule])} item{'s' if len(violations[rule]) > 1 else ''}"
        if ratios:
            phrase += f", cumulative ratio up to {max(ratios):.1f}"
            if limits.get(rule) is not None:
                phrase += f" against {limits[rule]:g}"
        phrases.append(phrase)
    return "; ".join(phrases)


def verdict(cell, status, report):
    """(passed, line) from the deck's exit status and its report. The status and the report
    must agree: a clean report with status 1 is a deck that failed, not a clean layout."""
    try:
        violations, limits = read_report(report, cell)
    except AntennaError as error:
        return False, f"{cell}: FAIL, the deck did not run (exit status {status}): {error}"
    if status == 0 and not violations:
        return True, f"{cell}: pass, no antenna violation"
    if status == 1 and violations:
        return False, f"{cell}: FAIL, {summary(violations, limits)}"
    found = summary(violations, limits) if violations else "no violation"
    return False, f"{cell}: FAIL, exit status {status} disagrees with the report ({found})"


# DECK

def run_deck(python, deck, layout, run_dir):
    """Runs the deck on one layout in a fresh run folder; returns its exit status and report."""
    layout = Path(layout)
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [python, str(deck), f"--path={layout}", "--antenna_only", f"--run_dir={run_dir}", "--mp=1"]
    with open(run_dir / "deck.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    return status, run_dir / f"{layout.stem}_{layout.stem}_antenna.lyrdb"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The kit's antenna deck on each drawn block.")
    parser.add_argument("cells", nargs="+", help="drawn blocks, each in LAYOUTS/CELL.gds")
    parser.add_argument("--layouts", default="build/layout")
    parser.add_argument("--runs", default="build/antenna", help="one run folder a cell under it")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE"), help="default: $PYTHON_EXE")
    parser.add_argument("--deck", help=f"default: $PDK_ROOT/{DECK}")
    args = parser.parse_args(argv)

    deck = args.deck or (Path(os.environ["PDK_ROOT"]) / DECK if os.environ.get("PDK_ROOT") else None)
    if not args.python or not deck or not Path(deck).is_file():
        print(f"antenna: error: no deck ({deck}) or no Python for it ({args.python})", file=sys.stderr)
        return 1

    failed = 0
    for cell in args.cells:
        layout = Path(args.layouts) / f"{cell}.gds"
        if not layout.is_file():
            passed, line = False, f"{cell}: FAIL, there is no layout {layout}"
        else:
            status, report = run_deck(args.python, deck, layout, Path(args.runs) / cell)
            passed, line = verdict(cell, status, report)
        print(f"antenna {line}")
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
