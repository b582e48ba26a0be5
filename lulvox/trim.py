# ----------------------------------------------------------------------------
# trim.py    Production dead-time trim from the tester's log
# ----------------------------------------------------------------------------
"""Reads the tester's log of one die and picks the TRIM code of least mean
VDDO current. Run as ``python3 -m lulvox.trim LOG``. It prints
``pick = N`` and exits 0, or prints one error line and exits 1.

A decision near the comparator's threshold is random on silicon, so the
tester may run a code up to three times. The first attempt whose counts of
ones and of rising edges equal those of code 0 gives the code's current,
and a code with no such attempt refuses the die. The CRC signature is kept
for failure analysis and checked for form only."""

import math
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- log format
HEADER_WORD     = "lulvox-trim"
HEADER_FIELDS   = ("vdd_v", "input_fs", "resolution_ua")
CODE_FIELDS     = ("code", "attempt", "start", "clocks", "ones", "rises", "signature", "iddo_ua")
WHOLE_FIELDS    = ("code", "attempt", "start", "clocks", "ones", "rises")

# ---------------------------------------------------------------- trim conditions
VDD_V           = 1.1
VDD_TOLERANCE_V = 0.01
INPUT_FS        = 0.5
INPUT_TOLERANCE = 0.005
CODES           = range(16)
REFERENCE       = 0
ATTEMPTS        = 3
FIRST_CLOCK     = 200     # earliest window start, in clocks after RUN

SIGNATURE       = re.compile(r"[0-9a-f]{8}")
FIELD           = re.compile(r"([a-z_]+)=(\S+)")


class TrimError(Exception):
    """The log cannot give a trim code."""


# ---------------------------------------------------------------- rising edges
def rising_edges(bits, before):
    """Rising edges of the window's bits. ``before`` is the bit of the clock
    before the window, so an edge into the first clock counts, because its
    switching charge falls inside the window."""
    count, previous = 0, before
    for bit in bits:
        if bit and not previous:
            count += 1
        previous = bit
    return count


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
    """Conditions and one record per code line, in the order of the log.
    Blank lines and lines that start with # are skipped, and every other
    line must parse."""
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
        record = {name: whole(found[name], name, where) for name in WHOLE_FIELDS}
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
def check_conditions(conditions):
    if abs(conditions["vdd_v"] - VDD_V) > VDD_TOLERANCE_V:
        raise TrimError(f"supply {conditions['vdd_v']:g} V, the trim runs at {VDD_V:g} V")
    if abs(conditions["input_fs"] - INPUT_FS) > INPUT_TOLERANCE:
        raise TrimError(f"input {conditions['input_fs']:g} FS, the trim runs at {INPUT_FS:g} FS")
    if not conditions["resolution_ua"] > 0:
        raise TrimError("the resolution must be above zero")


def attempts_by_code(records):
    """Each code's attempts in the order of the log, checked for numbering."""
    attempts = {}
    for record in records:
        code, attempt, where = record["code"], record["attempt"], record["line"]
        if code not in CODES:
            raise TrimError(f"{where}: code {code} is outside 0 to {CODES[-1]}")
        mine = attempts.setdefault(code, [])
        if code == REFERENCE and mine:
            raise TrimError(f"{where}: code {REFERENCE} logged twice, its run is the reference")
        if len(mine) == ATTEMPTS:
            raise TrimError(f"{where}: code {code} logged more than {ATTEMPTS} times")
        if any(earlier["attempt"] == attempt for earlier in mine):
            raise TrimError(f"{where}: code {code} logged twice as attempt {attempt}")
        if attempt != len(mine) + 1:
            raise TrimError(f"{where}: attempt {attempt} of code {code} out of order, "
                            f"attempt {len(mine) + 1} expected")
        mine.append(record)
    missing = [str(code) for code in CODES if code not in attempts]
    if missing:
        raise TrimError(f"no reading at code {', '.join(missing)}")
    return attempts


def check_reading(record, reference):
    where = record["line"]
    if record["start"] < FIRST_CLOCK:
        raise TrimError(f"{where}: window starts {record['start']} clocks after RUN, fewer than {FIRST_CLOCK}")
    if record["clocks"] < 1:
        raise TrimError(f"{where}: empty window")
    if record["clocks"] != reference["clocks"]:
        raise TrimError(f"{where}: window of {record['clocks']} clocks, code {REFERENCE} has {reference['clocks']}")
    if record["ones"] > record["clocks"]:
        raise TrimError(f"{where}: {record['ones']} ones in {record['clocks']} clocks")
    if record["rises"] > min(record["ones"], record["clocks"] - record["ones"] + 1):
        raise TrimError(f"{where}: {record['rises']} rising edges cannot occur with "
                        f"{record['ones']} ones in {record['clocks']} clocks")
    if not record["iddo_ua"] > 0:
        raise TrimError(f"{where}: VDDO current must be above zero")


def matches(record, reference):
    return record["ones"] == reference["ones"] and record["rises"] == reference["rises"]


def readings(records):
    """The first matching attempt of each code, in code order. Every attempt
    must be a valid reading, and none may follow a matching one."""
    attempts = attempts_by_code(records)
    reference = attempts[REFERENCE][0]
    for record in records:
        check_reading(record, reference)

    taken = []
    for code in CODES:
        match = None
        for record in attempts[code]:
            if match is not None:
                raise TrimError(f"{record['line']}: attempt {record['attempt']} of code {code} "
                                f"follows its matching attempt {match['attempt']}")
            if matches(record, reference):
                match = record
        if match is None:
            raise TrimError(f"code {code}: no attempt of {len(attempts[code])} has the {reference['ones']} ones "
                            f"and {reference['rises']} rising edges of code {REFERENCE}, "
                            f"so the readings are not comparable")
        taken.append(match)
    return taken


def check(conditions, records):
    check_conditions(conditions)
    return readings(records)


# ---------------------------------------------------------------- pick
def pick(currents, resolution):
    """Code of least current, each reading rounded to whole steps of the
    resolution. Equal steps go to the lower code, the shorter dead time."""
    steps = [math.floor(current / resolution + 0.5) for current in currents]
    return min(range(len(steps)), key=lambda code: (steps[code], code))


def trim(path):
    conditions, records = read_log(path)
    taken = check(conditions, records)
    return pick([record["iddo_ua"] for record in taken], conditions["resolution_ua"])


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
