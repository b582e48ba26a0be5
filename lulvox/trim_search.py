# ----------------------------------------------------------------------------
# trim_search.py    Trim search bench: every code, tester log, pick
# ----------------------------------------------------------------------------
"""Command bench trim_search. Simulates the output stage at every TRIM code
from benches/trim_search.sp at the corner that signoff gives, writes the
tester's log into the run folder and runs the trim procedure on it. Run as
``python3 -m lulvox.trim_search`` from the project's root."""

import csv
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import zlib
from pathlib import Path

import numpy as np

from lulvox import trim
from lulvox.measure import (PERIOD_S, MeasureError, column, logic_levels, read_table, rising_edge, stage_figures,
                            window_mean)

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- bench settings
DECK            = ROOT / "benches/trim_search.sp"
COMMITTED       = ROOT / "benches/lulvox_bench.inc"
SPICEINIT       = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
WINDOW_START    = 200     # clocks after RUN
WINDOW_CLOCKS   = 40      # ten 0111 patterns
DENSITY         = 0.75
INPUT_FS        = 0.5
RESOLUTION_UA   = 0.01
SAMPLE_S        = 50e-9   # Q is read half a period after each rising clock edge
MIN_SUPPLY_V    = 0.5
WORKERS         = 4       # ngspice runs at once
SPICE_FAILURES  = ("timestep too small", "simulation(s) aborted", "error:", "singular matrix")


class SearchError(Exception):
    """The search cannot give a pick."""


# ---------------------------------------------------------------- committed code
def committed_code(path=COMMITTED):
    """The .param code line of the efficiency bench's include."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no such file, so the committed code is unknown")
    found = re.findall(r"^\s*\.param\s+code\s*=\s*(\S+)\s*$", path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise SearchError(f"{path}: expected one .param code line, found {len(found)}")
    if not re.fullmatch(r"[0-9]+", found[0]) or int(found[0]) not in trim.CODES:
        raise SearchError(f"{path}: committed code {found[0]!r} is not a code of 0 to 15")
    return int(found[0])


# ---------------------------------------------------------------- one code's record
def window_bits(time, q, high, start, count):
    """Q half a period after the last rising clock edge before the window and
    after each edge inside it. The deck's clock rises at whole periods from
    time 0."""
    first_edge = np.ceil(start / PERIOD_S - 1e-9) * PERIOD_S
    instants = first_edge + PERIOD_S * np.arange(-1, count) + SAMPLE_S
    if instants[0] < time[0]:
        raise MeasureError("the record starts after the clock before the window")
    return logic_levels(time, q, high, instants)


def signature(bits):
    """CRC-32 of the window's bits, first bit first, as 8 hex digits."""
    return f"{zlib.crc32(''.join(str(bit) for bit in bits).encode()):08x}"


def code_reading(table, start_clock=WINDOW_START, count=WINDOW_CLOCKS):
    """Window, bitstream and supply figures of one code's record."""
    time = column(table, "time")
    vddo = column(table, "v(vddo)")
    supply = float(np.median(vddo))
    if supply < MIN_SUPPLY_V:
        raise MeasureError("no VDDO supply")

    run_at = rising_edge(time, column(table, "v(run)"), supply / 2)
    start = run_at + PERIOD_S * start_clock
    stop = start + PERIOD_S * count
    before, *bits = window_bits(time, column(table, "v(q)"), supply, start, count)
    load = window_mean(time, column(table, "i(vsense)"), start, stop)
    figures = stage_figures(time, vddo, column(table, "i(vddo)"), load, start, stop)
    return {
        "start": start_clock,
        "clocks": count,
        "ones": int(sum(bits)),
        "rises": trim.rising_edges(bits, before),
        "signature": signature(bits),
        "vddo_v": window_mean(time, vddo, start, stop),
        **figures,
    }


# ---------------------------------------------------------------- tester log
def log_text(readings, vdd, input_fs=INPUT_FS, resolution=RESOLUTION_UA):
    """The tester's log: the header, then one line a code at the resolution.
    A simulated code repeats its bitstream, so each code has one attempt."""
    digits = max(0, -int(np.floor(np.log10(resolution) + 1e-9)))
    lines = [f"{trim.HEADER_WORD} vdd_v={vdd:.3f} input_fs={input_fs:.3f} resolution_ua={resolution:g}"]
    for code, reading in sorted(readings.items()):
        lines.append(f"code={code} attempt=1 start={reading['start']} clocks={reading['clocks']} "
                     f"ones={reading['ones']} rises={reading['rises']} signature={reading['signature']} "
                     f"iddo_ua={reading['iddo_ua']:.{digits}f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- simulation
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SearchError(f"{', '.join(missing)} not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / SPICEINIT
    if not spiceinit.is_file():
        raise SearchError(f"{spiceinit}: no such file")
    return Path(os.environ["SIGNOFF_DIR"]), spiceinit


def write_deck(folder, code, header, netlist):
    title, *body = DECK.read_text().split("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f".param code = {code}", *body]
    (folder / "trim_search.sp").write_text("\n".join(lines))


def simulate(folder, spiceinit):
    """One ngspice run in its own folder. Any ngspice failure is fatal."""
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "trim_search.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text().lower()
    if result.returncode != 0:
        raise SearchError(f"{folder.name}: ngspice exited with {result.returncode}")
    failed = [failure for failure in SPICE_FAILURES if failure in text]
    if failed:
        raise SearchError(f"{folder.name}: ngspice reports {failed[0]!r}")
    return read_table(folder / "trim.data")


def one_code(code, run_folder, spiceinit, header, netlist):
    folder = run_folder / f"code_{code:02d}"
    folder.mkdir(exist_ok=True)
    write_deck(folder, code, header, netlist)
    try:
        reading = code_reading(simulate(folder, spiceinit))
    except MeasureError as error:
        raise SearchError(f"code {code}: {error}") from None
    if reading["ones"] != round(DENSITY * WINDOW_CLOCKS):
        raise SearchError(f"code {code}: {reading['ones']} ones in {WINDOW_CLOCKS} clocks, "
                          f"the 0111 pattern gives {round(DENSITY * WINDOW_CLOCKS)}")
    return reading


def search():
    committed = committed_code()
    run_folder, spiceinit = environment()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Codes run side by side, one ngspice thread each, and the first failure
    # in code order is the one reported.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {code: pool.submit(one_code, code, run_folder, spiceinit, header, netlist) for code in trim.CODES}
    readings = {code: run.result() for code, run in runs.items()}
    check_repeats(readings)
    return committed, run_folder, readings


def check_repeats(readings):
    """The deck feeds every code the same bits, so a window that differs from
    code 0's is a solver fault, which the procedure would let through when
    its counts agree."""
    reference = readings[trim.REFERENCE]
    for code, reading in sorted(readings.items()):
        if reading["signature"] != reference["signature"]:
            raise SearchError(f"code {code}: bitstream {reading['signature']} differs from "
                              f"{reference['signature']} of code {trim.REFERENCE}")


def write_table(path, readings, pick):
    names = ["code", "iddo_ua", "eff_pct", "iload_ma", "vddo_v", "ones", "rises", "signature", "picked"]
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(names)
        for code, reading in sorted(readings.items()):
            writer.writerow([code, f"{reading['iddo_ua']:.4f}", f"{reading['eff_pct']:.4f}",
                             f"{reading['iload_ma']:.5f}", f"{reading['vddo_v']:.4f}", reading["ones"],
                             reading["rises"], reading["signature"], int(code == pick)])


# ---------------------------------------------------------------- command line
def main():
    try:
        committed, run_folder, readings = search()
    except SearchError as error:
        print(f"error: {error}")
        return 1

    for code, reading in sorted(readings.items()):
        print(f"iddo_ua_code_{code} = {reading['iddo_ua']:.6g}")
        print(f"eff_pct_code_{code} = {reading['eff_pct']:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"16 codes took {cpu.ru_utime + cpu.ru_stime:.0f} s of ngspice CPU time")

    log = run_folder / "trim.log"
    log.write_text(log_text(readings, float(os.environ["SIGNOFF_VDD"])))
    procedure = subprocess.run([sys.executable, "-m", "lulvox.trim", str(log)], cwd=ROOT,
                               capture_output=True, text=True)
    answer = re.fullmatch(r"pick = ([0-9]+)\n", procedure.stdout)
    if procedure.returncode != 0 or not answer:
        write_table(run_folder / "trim.csv", readings, None)
        print(f"the trim procedure refused {log.name}: {procedure.stdout.strip() or procedure.stderr.strip()}")
        return 1

    pick = int(answer[1])
    write_table(run_folder / "trim.csv", readings, pick)
    print(f"pick = {pick}")
    print(f"pick_offset = {pick - committed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
