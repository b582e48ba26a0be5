# ----------------------------------------------------------------------------
# results_table.py    Results table of a sign-off run, in Markdown
# ----------------------------------------------------------------------------
"""Prints one line a row of the specification, with the worst value at each
corner, from the values that `signoff run` or `signoff sim` leaves in
build/signoff/<name>/spec/values.csv; several files add up."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes."""
    text = tomllib.loads((ROOT / config).read_text())
    found = list(text.get("spec", []))
    for included in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        found = rows(included) + found
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def worst(values, row):
    """The value farthest past the middle of the limits, or the lowest or highest."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return min(values) if "min" in row else max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/results_table.py")
    parser.add_argument("--config", default="signoff/lulvox.toml")
    parser.add_argument("--values", nargs="+", default=["build/signoff/lulvox/spec/values.csv"])
    parser.add_argument("--measured-only", action="store_true", help="leave out rows with no value")
    args = parser.parse_args(argv)

    measured, sources = {}, {}
    for path in (ROOT / name for name in args.values):
        if not path.is_file():
            print(f"error: {path} not found: run the benches first", file=sys.stderr)
            return 1
        with open(path) as file:
            for entry in csv.DictReader(file):
                corner = entry["where"].split()[0]
                measured.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
                sources.setdefault(entry["row"], set()).add(entry["netlist"])

    print("| Row | Limit | Unit | tt | slow | fast | From |")
    print("|---|---|---|---|---|---|---|")
    for row in rows(args.config):
        if args.measured_only and row["name"] not in measured:
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = []
        for corner in CORNERS:
            values = measured.get(row["name"], {}).get(corner)
            cells.append(f"{worst(values, row):.4g}" if values else "")
        source = ", ".join(sorted(sources.get(row["name"], []))) or "not measured"
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
