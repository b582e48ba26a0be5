#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block and density benches at the specification's crossings
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/crossings/lulvox_crossings.toml"
MAIN      = "signoff/lulvox.toml"
OUTPUT    = ROOT / "doc" / "crossings.csv"
RUNS      = "build/signoff"
WORKERS   = 2

# ---------------------------------------------------------------- cases
COLD_SLOW   = ["ss_bcs_cold"]
LOW_HOT     = ["ff_low_hot", "ss_low_hot"]
SKEWED      = [f"{process}_{supply}_{temp}" for process in ("sf", "fs")
               for supply in ("low", "high") for temp in ("cold", "hot")]
FULL_SWEEP  = COLD_SLOW + LOW_HOT

BLOCKS = [
    ("integrator_gain", None),
    ("stability",       None),
    ("startup",         None),
    ("nog_gap",         ("code", 0)),
    ("nog_gap",         ("code", 15)),
    ("output_stage",    ("code", 15)),
]

FIGURES = {
    "integrator_gain": ["gain_db"],
    "stability":       ["integrator_pm_deg", "replica_pm_deg"],
    "startup":         ["settle_us"],
    "nog_gap":         ["gap_a_ps", "gap_b_ps", "dead_ns"],
    "output_stage":    ["eff_pct"],
    "density":         ["error", "ones", "edges", "vmid"],
    "efficiency":      ["eff_pct"],
}

# Whole-circuit density runs take minutes each, the block benches seconds.
TIMEOUT_S = {"density": 1800, "efficiency": 1800}
BLOCK_TIMEOUT_S = 900

COLUMNS = ["crossing", "process", "vdd", "temp", "passives", "bench", "case",
           "figure", "value", "limit", "met", "run"]


def cases():
    found = []
    for crossing in FULL_SWEEP + SKEWED:
        for bench, at in BLOCKS:
            found.append((CONFIG, crossing, bench, at))
        for xfs in ([-0.5, 0, 0.5] if crossing in FULL_SWEEP else [0]):
            found.append((CONFIG, crossing, "density", ("xfs", xfs)))
    found.append((MAIN, "slow", "efficiency", None))
    return found


# ---------------------------------------------------------------- configuration
def tables(config):
    """The configuration and every file it includes, innermost first."""
    text = tomllib.loads((ROOT / config).read_text())
    included = text.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += tables(name)
    return found + [text]


def corners(config):
    return {corner["name"]: corner for text in tables(config) for corner in text.get("corner", [])}


def limits(config):
    """Bars of each figure from the plain rows. A row restricted to other
    corners still gives its bar, because the crossings replace the corners."""
    bars = {}
    for text in tables(config):
        for row in text.get("spec", []):
            if row.get("stretch") or row.get("samples"):
                continue
            if row["figure"] not in bars or "corners" not in row:
                bars[row["figure"]] = (row.get("min"), row.get("max"))
    return bars


def passives(corner):
    kinds = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else "/".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))


# ---------------------------------------------------------------- one run
def folder(crossing, bench, at):
    name = f"lulvox_crossings.{crossing}.{bench}"
    if at:
        name += f".{at[0]}_{at[1]:g}"
    return Path(RUNS) / name


# Every run uses the schematics, so that a drawn block does not put some
# benches on its layout netlist and leave others on the schematic.
def command(config, crossing, bench, at):
    words = ["signoff", "sim", config, bench, "--corner", crossing, "--samples", "0", "-j", "1",
             "--schematic", "--out", str(folder(crossing, bench, at))]
    if at:
        words += ["--at", f"{at[0]}={at[1]:g}"]
    return words


def run(case):
    config, crossing, bench, at = case
    out = ROOT / folder(crossing, bench, at)
    words = command(*case)

    # signoff starts ngspice as its own child, so a time-out must end the
    # whole process group to keep the core count bounded.
    process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        printed, _ = process.communicate(timeout=TIMEOUT_S.get(bench, BLOCK_TIMEOUT_S))
        status = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        printed, _ = process.communicate()
        printed += f"time-out after {TIMEOUT_S.get(bench, BLOCK_TIMEOUT_S)} s\n"
        status = "time-out"

    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(f"$ {' '.join(words)}\n{printed}exit {status}\n")
    print(f"{folder(crossing, bench, at)}: exit {status}", flush=True)


# ---------------------------------------------------------------- reading a run
SUMMARY = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (\w+=\S+(?:, \w+=\S+)*)$")
CAUSE   = re.compile(r"error|fail|abort|singular|too small|time-out|not converge|no such", re.IGNORECASE)
FIGURE  = re.compile(r"^\w+ = \S+$")


def printed_figures(text, bench):
    figures = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench:
            for pair in match.group(3).split(", "):
                name, value = pair.split("=", 1)
                try:
                    figures[name] = float(value)
                except ValueError:
                    pass
    return figures


def row_figures(out, config, bench):
    """Values of the rows from spec/values.csv, at full precision."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        return {}
    figure_of = {row["name"]: row["figure"] for text in tables(config) for row in text.get("spec", [])}
    figures = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            kind, _, name = figure_of.get(row["row"], "").partition(".")
            if kind == bench and row["value"]:
                figures[name] = float(row["value"])
    return figures


def cause(out, printed):
    """First line of the run's output or logs that names a failure."""
    logs = [printed] + [path.read_text(errors="replace") for path in sorted(out.glob("spec/*/*/*.log"))]
    for text in logs:
        for line in map(str.strip, text.splitlines()):
            if CAUSE.search(line) and not FIGURE.match(line) and not SUMMARY.match(line):
                return line
    lines = [line.strip() for line in printed.splitlines() if line.strip()]
    return lines[-2] if len(lines) > 1 else "no output"


def limit_text(bar):
    if bar is None:
        return "none"
    low, high = bar
    words = [f">= {low:g}"] if low is not None else []
    words += [f"<= {high:g}"] if high is not None else []
    return " and ".join(words)


def met(value, bar):
    if bar is None:
        return "n/a"
    low, high = bar
    return "yes" if (low is None or value >= low) and (high is None or value <= high) else "no"


def collect(case):
    config, crossing, bench, at = case
    out = ROOT / folder(crossing, bench, at)
    corner = corners(config)[crossing]
    bars = limits(config)
    log = out / "signoff.log"
    printed = log.read_text(errors="replace") if log.is_file() else ""
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(log.stat().st_mtime)) if log.is_file() else "never"
    figures = printed_figures(printed, bench)
    figures.update(row_figures(out, config, bench))

    rows = []
    for name in FIGURES[bench]:
        line = {
            "crossing": crossing,
            "process":  corner["process"],
            "vdd":      f"{corner['vdd']:g}",
            "temp":     f"{corner['temp']:g}",
            "passives": passives(corner),
            "bench":    bench,
            "case":     f"{at[0]}={at[1]:g}" if at else "",
            "figure":   f"{bench}.{name}",
            "run":      f"{folder(crossing, bench, at)} ({when})",
        }
        bar = bars.get(line["figure"])
        line["limit"] = limit_text(bar)
        if not log.is_file():
            line.update(value="", met="not run: no run folder")
        elif name not in figures:
            line.update(value="", met=f"not run: {cause(out, printed)}")
        else:
            line.update(value=f"{figures[name]:.6g}", met=met(figures[name], bar))
        rows.append(line)
    return rows


# ---------------------------------------------------------------- table
def write(rows):
    with OUTPUT.open("w", newline="") as handle:
        handle.write("# Generated by scripts/crossings.py from the runs under build/signoff. Do not edit by hand.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/crossings.py")
    parser.add_argument("--collect", action="store_true", help="read the existing runs, run nothing")
    parser.add_argument("--only", metavar="PATTERN", help="run only the runs whose folder name matches")
    parser.add_argument("-j", "--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1))
    args = parser.parse_args(argv)

    every = cases()
    chosen = [case for case in every if not args.only or re.search(args.only, folder(*case[1:]).name)]
    if not args.collect:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            list(pool.map(run, chosen))

    rows = [row for case in every for row in collect(case)]
    write(rows)
    missed = [row for row in rows if row["met"] not in ("yes", "n/a")]
    for row in missed:
        print(f"{row['crossing']} {row['figure']} {row['case']}: {row['value'] or '-'} {row['met']}")
    print(f"{len(rows)} figures from {len(every)} runs, {len(missed)} missed or not run; wrote {OUTPUT.relative_to(ROOT)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
