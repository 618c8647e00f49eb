#!/usr/bin/env python3
import argparse
import os
import shutil
import sys
from pathlib import Path

# Stands in for the kit's run_drc.py: copies the report named by ANTENNA_CASE into the run
# folder under the deck's own file name, or writes none, and exits with ANTENNA_STATUS.
parser = argparse.ArgumentParser()
parser.add_argument("--path", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--antenna_only", action="store_true", required=True)
parser.add_argument("--mp", required=True)
args = parser.parse_args()

case = os.environ.get("ANTENNA_CASE")
if case:
    stem = Path(args.path).stem
    shutil.copy(Path(__file__).parent / case, Path(args.run_dir) / f"{stem}_{stem}_antenna.lyrdb")
sys.exit(int(os.environ["ANTENNA_STATUS"]))
