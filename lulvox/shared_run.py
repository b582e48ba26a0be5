# ----------------------------------------------------------------------------
# shared_run.py    Density runs read by the agreement and efficiency benches
# ----------------------------------------------------------------------------
"""The density deck's whole-circuit transient at each corner and input level
also serves the agreement bench at that level and the efficiency bench at
+0.5 FS. signoff runs the deck, and these commands read its record from the
same sign-off folder instead of simulating the circuit again.

A record serves only where its deck ran on the command's own corner header
and cells, at the requested level, after the deck's sources last changed. A
run that is still going is waited for. Anything else fails the command, so
``signoff sim`` of either bench needs the density bench in the same call or
before it. Run as ``python3 -m lulvox.shared_run efficiency``."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from lulvox.measure import MeasureError, efficiency, read_table, report

ROOT = Path(__file__).resolve().parent.parent
DATA = "density.data"
EFFICIENCY_XFS = 0.5
POLL_S = 10
QUEUED_S = 300          # a prepared run that no worker has started yet

# The deck and what it includes, as signoff inlines them into run.sp
SOURCES = ("benches/density.sp", "benches/lulvox_bench.inc", "benches/input_level.inc", "spice/lulvox.sp")

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ")
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*")


class SharedRunError(MeasureError):
    """No density record serves this run."""


# ---------------------------------------------------------------- where and what
def record_folder(level):
    """The density run at this run's corner and the given level, beside this
    bench's folder. signoff names it CORNER_xfs_LEVEL."""
    here = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not here or not corner:
        raise SharedRunError("SIGNOFF_DIR and SIGNOFF_CORNER are not set")
    return Path(here).resolve().parent.parent / "density" / f"{corner}_xfs_{float(level)!r}"


def header_lines(text):
    """Statement lines of a corner header, without comments and the input
    level, which the two benches state apart."""
    lines = []
    for line in text.splitlines():
        words = line.strip()
        if not words or words.startswith("*") or re.match(r"(?i)\.param\s+xfs\s*=", words):
            continue
        lines.append(" ".join(words.split()))
    return lines


def cells(text):
    return {match[1].lower(): " ".join(match[0].split()) for match in SUBCKT.finditer(text)}


def check_record(folder, level):
    """Fails unless the record's deck ran on this run's header and cells,
    at the level, and after every source of the deck last changed."""
    deck = (folder / "run.sp").read_text(errors="replace")
    head, found, _ = deck.partition(".include cells.spice")
    if not found:
        raise SharedRunError(f"{folder}/run.sp: no cells include after its header")
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not header.is_file() or not netlist.is_file():
        raise SharedRunError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not a file")
    if header_lines(head) != header_lines(header.read_text(errors="replace")):
        raise SharedRunError(f"{folder}: its corner header is not this run's")

    levels = re.findall(r"(?im)^\.param\s+xfs\s*=\s*(\S+)", head)
    if len(levels) != 1 or abs(float(levels[0]) - float(level)) > 1e-9:
        raise SharedRunError(f"{folder}: not a run at {level} FS")

    theirs = cells((folder / "cells.spice").read_text(errors="replace"))
    for name, text in cells(netlist.read_text(errors="replace")).items():
        if theirs.get(name) != text:
            raise SharedRunError(f"{folder}: its {name} is not this run's")

    made = (folder / "run.sp").stat().st_mtime
    for source in SOURCES:
        if (ROOT / source).stat().st_mtime > made:
            raise SharedRunError(f"{folder}: {source} changed after the run was prepared")


def finished(folder):
    log = folder / "run.log"
    return (folder / DATA).is_file() and log.is_file() and ANALYSIS.search(log.read_text(errors="replace"))


def running(folder):
    """True while a process works in the folder, as ngspice does."""
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if Path(os.readlink(entry / "cwd")).resolve() == folder:
                return True
        except OSError:
            continue
    return False


# ---------------------------------------------------------------- waiting
def density_record(level, poll_s=POLL_S, queued_s=QUEUED_S):
    """Path of the density record at this corner and level, once its run
    has finished."""
    folder = record_folder(level)
    waited = 0.0
    while True:
        if (folder / "run.sp").is_file():
            check_record(folder, level)
            if finished(folder):
                return folder / DATA
            if not running(folder) and waited >= queued_s:
                raise SharedRunError(f"{folder}: the density run ended without a record or never started")
        elif waited >= queued_s:
            raise SharedRunError(f"{folder}: no density run of this corner and level in this sign-off folder")
        time.sleep(poll_s)
        waited += poll_s


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lulvox.shared_run")
    parser.add_argument("bench", choices=["efficiency"])
    parser.parse_args(argv)

    def compute():
        path = density_record(EFFICIENCY_XFS)
        print(f"record: {path}", file=sys.stderr)
        return efficiency(read_table(path))

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
