# ----------------------------------------------------------------------------
# trim.py    Production dead-time trim from the tester's log
# ----------------------------------------------------------------------------
"""Reads the tester's log of one die and picks the TRIM code of least mean
VDDO current. Run as ``python3 -m lulvox.trim LOG``. It prints
``pick = N`` and exits 0, or prints one error line and exits 1."""

import math
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- log format
HEADER_WORD     = "lulvox-trim"
HEADER_FIELDS   = ("vdd_v", "input_fs", "resolution_ua")
CODE_FIELDS     = ("code", "start", "clocks", "ones", "signature", "iddo_ua")

# ---------------------------------------------------------------- trim conditions
VDD_V           = 1.1
VDD_TOLERANCE_V = 0.01
INPUT_FS        = 0.5
INPUT_TOLERANCE = 0.005
CODES           = range(16)
FIRST_CLOCK     = 200     # earliest window start, in clocks after RUN

SIGNATURE       = re.compile(r"[0-9a-f]{8}")
FIELD           = re.compile(r"([a-z_]+)=(\S+)")


class TrimError(Exception):
    """The log cannot give a trim code."""


# ---------------------------------------------------------------- reading
def fields(line, names, where):
    """The key=value words of one line, which must be exactly the names given."""
    words = line.split()
    found = {}
    for word in words:
        match = FIELD.fullmatch(word)
        if not match:
            raise TrimError(f"{where}: unreadable word {word!r}")
        key, value = match.groups()
        if key in found:
            raise TrimError(f"{where}: {key} given twice")
        found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"{where}: no {', '.join(missing)}")
    unknown = [key for key in found if key not in names]
    if unknown:
        raise TrimError(f"{where}: unknown field {unknown[0]}")
    return found


def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: {name} is not finite")
    return value


def whole(text, name, where):
    if not re.fullmatch(r"[0-9]+", text):
        raise TrimError(f"{where}: {name} is not a whole number: {text!r}")
    return int(text)


def read_log(path):
    """Conditions and one record per code. Blank lines and lines that start
    with # are skipped, and every other line must parse."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such log")
    try:
        lines = path.read_text().split("\n")
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None

    conditions, records = None, []
    for line_number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path.name}:{line_number}"
        if conditions is None:
            head, _, rest = text.partition(" ")
            if head != HEADER_WORD:
                raise TrimError(f"{where}: the first line must be the {HEADER_WORD} header")
            found = fields(rest, HEADER_FIELDS, where)
            conditions = {name: number(found[name], name, where) for name in HEADER_FIELDS}
            continue
        found = fields(text, CODE_FIELDS, where)
        record = {name: whole(found[name], name, where) for name in ("code", "start", "clocks", "ones")}
        if not SIGNATURE.fullmatch(found["signature"]):
            raise TrimError(f"{where}: signature is not 8 hex digits: {found['signature']!r}")
        record["signature"] = found["signature"]
        record["iddo_ua"] = number(found["iddo_ua"], "iddo_ua", where)
        record["line"] = where
        records.append(record)

    if conditions is None:
        raise TrimError(f"{path}: no {HEADER_WORD} header")
    return conditions, records


# ---------------------------------------------------------------- checks
def check(conditions, records):
    if abs(conditions["vdd_v"] - VDD_V) > VDD_TOLERANCE_V:
        raise TrimError(f"supply {conditions['vdd_v']:g} V, the trim runs at {VDD_V:g} V")
    if abs(conditions["input_fs"] - INPUT_FS) > INPUT_TOLERANCE:
        raise TrimError(f"input {conditions['input_fs']:g} FS, the trim runs at {INPUT_FS:g} FS")
    if not conditions["resolution_ua"] > 0:
        raise TrimError("the resolution must be above zero")

    seen = {}
    for record in records:
        code = record["code"]
        if code not in CODES:
            raise TrimError(f"{record['line']}: code {code} is outside 0 to {CODES[-1]}")
        if code in seen:
            raise TrimError(f"{record['line']}: code {code} logged twice")
        seen[code] = record
    missing = [str(code) for code in CODES if code not in seen]
    if missing:
        raise TrimError(f"no reading at code {', '.join(missing)}")

    first = seen[CODES[0]]
    for record in records:
        where = record["line"]
        if record["start"] < FIRST_CLOCK:
            raise TrimError(f"{where}: window starts {record['start']} clocks after RUN, fewer than {FIRST_CLOCK}")
        if record["clocks"] < 1:
            raise TrimError(f"{where}: empty window")
        if record["clocks"] != first["clocks"]:
            raise TrimError(f"{where}: window of {record['clocks']} clocks, code 0 has {first['clocks']}")
        if record["ones"] > record["clocks"]:
            raise TrimError(f"{where}: {record['ones']} ones in {record['clocks']} clocks")
        if record["ones"] != first["ones"] or record["signature"] != first["signature"]:
            raise TrimError(f"{where}: bitstream differs from code 0's, the readings are not comparable")
        if not record["iddo_ua"] > 0:
            raise TrimError(f"{where}: VDDO current must be above zero")
    return [seen[code] for code in CODES]


# ---------------------------------------------------------------- pick
def pick(currents, resolution):
    """Code of least current, each reading rounded to whole steps of the
    resolution. Equal steps go to the lower code, the shorter dead time."""
    steps = [math.floor(current / resolution + 0.5) for current in currents]
    return min(range(len(steps)), key=lambda code: (steps[code], code))


def trim(path):
    conditions, records = read_log(path)
    ordered = check(conditions, records)
    return pick([record["iddo_ua"] for record in ordered], conditions["resolution_ua"])


# ---------------------------------------------------------------- command line
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lulvox.trim LOG")
        return 2
    try:
        code = trim(argv[0])
    except TrimError as error:
        print(f"error: {error}")
        return 1
    print(f"pick = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
