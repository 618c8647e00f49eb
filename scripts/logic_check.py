#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCH_SOURCES = ["rtl/scan_ctrl.sv", "model/readout_model.sv", "model/array_model.sv", "model/lockin.sv",
                 "tests/rtl/scan_ctrl_tb.sv"]
RESET_SOURCES = ["rtl/scan_ctrl.sv", "tests/rtl/scan_ctrl_reset_tb.sv"]

# The array model steps at 5 ns, as the testbench's readers sample, so that
# the long read stays within the bench's CPU time.
BENCH_PLUSARGS = ["+step_ps=5000"]

# Icarus prints $error and $fatal messages with these words first.
ERROR_LINE = re.compile(r"^(ERROR|FATAL):")


class LogicError(Exception):
    pass


def figures(text, names):
    """{name: int} from exactly one 'name = N' line for each name."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise LogicError(f"{len(values)} lines '{name} = N' in the log, one expected")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogicError(f"'{name} = {values[0]}' is not a count")
        found[name] = int(values[0])
    return found


def bench_figures(text):
    """failures and checks of the testbench log, an $error line counting as a failure."""
    found = figures(text, ["checks", "failures"])
    errors = sum(1 for line in text.splitlines() if ERROR_LINE.match(line))
    if found["failures"] > found["checks"]:
        raise LogicError(f"{found['failures']} failures of {found['checks']} checks")
    return {"failures": found["failures"] + errors, "checks": found["checks"] + errors,
            "model_errors": errors}


def reset_figures(text):
    """Samples and unknown outputs of the reset test, with its own checks and failures."""
    found = figures(text, ["reset_samples", "reset_unknowns"])
    if found["reset_samples"] == 0:
        raise LogicError("the reset test took no sample")
    checked = bench_figures(text)
    found["reset_checks"] = checked["checks"]
    found["reset_failures"] = checked["failures"]
    return found


def logic_figures(bench_text, reset_text):
    """The printed figures: failures and checks summed over both testbenches."""
    bench = bench_figures(bench_text)
    reset = reset_figures(reset_text)
    return {"failures": bench["failures"] + reset["reset_failures"],
            "checks": bench["checks"] + reset["reset_checks"],
            "model_errors": bench["model_errors"],
            "reset_samples": reset["reset_samples"],
            "reset_unknowns": reset["reset_unknowns"]}


def simulate(sources, work, name, plusargs=()):
    """Compile and run one testbench in Icarus; its log text."""
    binary = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=work)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {name} with exit code {ran.returncode}, see {log}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="The scan controller's testbench and reset test in Icarus.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder for the binaries and logs")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit 1 when a check fails or an output is unknown after reset")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        found = logic_figures(simulate(BENCH_SOURCES, work, "scan_ctrl_tb", BENCH_PLUSARGS),
                              simulate(RESET_SOURCES, work, "scan_ctrl_reset_tb"))
    except LogicError as error:
        print(f"logic_check: error: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value}")
    if args.require_pass and (found["failures"] or found["reset_unknowns"]):
        print("logic_check: the testbench or the reset test failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
