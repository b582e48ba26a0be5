# ----------------------------------------------------------------------------
# run_table.py    CPU time of every transistor run of a sign-off
# ----------------------------------------------------------------------------
"""Reads the run folders that ``signoff run`` leaves (build/signoff/NAME by
default) and tables every transistor run: bench, corners, runs, clocks
simulated in each and the CPU minutes that ngspice's own ``rusage all``
reports in the run's logs. Writes reStructuredText for the datasheet with
--rst. A run folder whose decks ran a transient but whose logs give no
analysis time fails the script, because its cost would be missing."""

import argparse
import collections
import re
import sys
from pathlib import Path

PERIOD_S = 100e-9

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
TRAN     = re.compile(r"(?im)^\s*\.?tran\s+(\S+)\s+(\S+)")
# A deck whose stop time is a variable takes it from a line of its own or of
# a point file that its command writes: "set stop = T" or ".param stop = T"
STOP     = re.compile(r"(?im)^\s*(?:set|\.param)\s+stop\s*=\s*(\S+)")
SUFFIX   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class TableError(Exception):
    """A run folder cannot give its cost."""


def seconds(text):
    """A SPICE time such as 28.9u or 1.6e-3, in seconds; None for an
    expression that the deck computes."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def record_end(folder):
    """Last time of the run's wrdata records, for a deck that computes its
    stop time. Their first column is time."""
    ends = []
    for path in folder.glob("*.data"):
        with open(path, "rb") as handle:
            handle.seek(0, 2)
            handle.seek(max(0, handle.tell() - 4096))
            last = handle.read().decode(errors="replace").strip().split("\n")[-1].split()
        try:
            ends.append(float(last[0]))
        except (IndexError, ValueError):
            raise TableError(f"{path}: no time on its last line") from None
    if not ends:
        raise TableError(f"{folder}: the deck computes its stop time and wrote no record to read it from")
    return max(ends)


def folder_cost(folder, inner=()):
    """CPU seconds of every ngspice log in a run folder and the clocks of its
    transients, or None where no ngspice deck ran there. Files under the
    inner run folders are theirs, not this folder's."""
    def own(path):
        return path.is_file() and not any(inside in path.parents for inside in inner)
    logs = [path for path in folder.rglob("*.log") if own(path)]
    decks = [path for path in folder.rglob("*.sp") if own(path)]
    times = [float(value) for path in logs for value in ANALYSIS.findall(path.read_text(errors="replace"))]
    given = [seconds(stop) for path in [path for path in folder.rglob("*.inc") if own(path)] + decks
             for stop in STOP.findall(path.read_text(errors="replace"))]
    stops = [seconds(stop) for path in decks for _, stop in TRAN.findall(path.read_text(errors="replace"))]
    stops += [stop for stop in given if stop]
    # A stop given as {stop} counts by its .param line; one that the control
    # block computes is read from the record.
    if None in stops and not any(given):
        stops.append(record_end(folder))
    ran_spice = any("ngspice" in path.read_text(errors="replace")[:4000].lower() or "Circuit:" in path.read_text(errors="replace")[:4000]
                    for path in logs)
    if not times and (inner or not ran_spice):
        return None
    if not times:
        raise TableError(f"{folder}: ngspice ran, but no log gives its analysis time (rusage all)")
    clocks = sum(stop for stop in stops if stop) / PERIOD_S
    return sum(times), clocks


def run_folders(top):
    """(group, bench, point, folder) of every run: spec runs, and those of
    each planted fault."""
    found = []
    for log in sorted(top.rglob("run.log")) + sorted(top.rglob("command.log")):
        folder = log.parent
        parts = folder.relative_to(top).parts
        if "spec" not in parts:
            continue
        where = parts.index("spec")
        # a fault's runs lie in faults/NAME/spec or faults/NAME/run/spec
        group = "spec"
        if "faults" in parts[:where]:
            group = "faults/" + parts[parts.index("faults") + 1]
        if len(parts) < where + 3:
            continue
        found.append((group, parts[where + 1], parts[where + 2], folder))
    unique = {}
    for entry in found:
        unique.setdefault(entry[3], entry)
    return list(unique.values())


def corner_of(point):
    return point.split("_")[0]


def table(top):
    rows = collections.OrderedDict()
    found = run_folders(top)
    folders = [entry[3] for entry in found]
    for group, bench, point, folder in found:
        cost = folder_cost(folder, [other for other in folders if folder in other.parents])
        if cost is None:
            continue
        cpu, clocks = cost
        row = rows.setdefault((group, bench), {"corners": set(), "runs": 0, "clocks": [], "cpu": 0.0})
        row["corners"].add(corner_of(point))
        row["runs"] += 1
        row["clocks"].append(clocks)
        row["cpu"] += cpu
    if not rows:
        raise TableError(f"{top}: no transistor run found")
    return rows


def lines(rows):
    order = ["tt", "slow", "fast", "sf", "fs"]
    out = []
    for (group, bench), row in sorted(rows.items(), key=lambda item: (item[0][0] != "spec", -item[1]["cpu"])):
        corners = " ".join(sorted(row["corners"], key=lambda name: order.index(name) if name in order else 9))
        clocks = f"{min(row['clocks']):.0f}" if min(row["clocks"]) == max(row["clocks"]) else \
            f"{min(row['clocks']):.0f} to {max(row['clocks']):.0f}"
        name = bench if group == "spec" else f"{bench} ({group.split('/')[1]})"
        out.append((name, corners, str(row["runs"]), clocks, f"{row['cpu'] / 60:.1f}"))
    return out


def rst(rows, source):
    body = lines(rows)
    total_runs = sum(row["runs"] for row in rows.values())
    total_cpu = sum(row["cpu"] for row in rows.values()) / 60
    body.append(("Total", "", str(total_runs), "", f"{total_cpu:.1f}"))
    heads = ("Bench", "Corners", "Runs", "Clocks a run", "CPU minutes")
    widths = [max(len(text) for text in column) for column in zip(heads, *body)]
    rule = "  ".join("=" * width for width in widths)
    text = [f".. Written by scripts/run_table.py from {source}", "", rule,
            "  ".join(head.ljust(width) for head, width in zip(heads, widths)), rule]
    # A simple table has one rule below its body, so the total is its last row
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    text += [rule]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/run_table.py")
    parser.add_argument("folder", nargs="?", default="build/signoff/lulvox")
    parser.add_argument("--rst", help="write the table here")
    args = parser.parse_args(argv)
    try:
        rows = table(Path(args.folder))
    except TableError as error:
        print(f"error: {error}")
        return 1
    text = rst(rows, args.folder)
    if args.rst:
        Path(args.rst).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
