# ----------------------------------------------------------------------------
# logic.py    Sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Compiles and runs the self-checking bench of lulvox_seq around the loop
model, and the reset test on the RTL and on the stock flow's synthesised
netlist with the kit's cell models. Prints the total count of failures.
Run as ``python3 -m lulvox.logic``.

Under signoff the loop model takes its parameters from the drawn core,
characterised in $SIGNOFF_NETLIST at the run's corner. Outside it, --params
names a settings file."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from lulvox import model
from lulvox.characterise import characterise

# ---------------------------------------------------------------- sources
ROOT       = Path(__file__).resolve().parent.parent
RTL        = ROOT / "rtl/lulvox_seq.sv"
MODEL      = ROOT / "model/lulvox_loop.sv"
BENCH      = ROOT / "tb/lulvox_seq_tb.sv"
RESET_TEST = ROOT / "tb/lulvox_seq_reset_tb.sv"
PARAMS     = ROOT / "tests/cases/logic_loop_tt.params"
FLOW       = ROOT / "scripts/flow.sh"
CELL_DIR   = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
NETLIST    = "results/ihp-sg13g2/lulvox_seq/base/1_2_yosys.v"

FULL_SCALE  = 10 / 22  # of VDD
RUN_LIMIT_S = 900    # guard against a hung simulator, far above the 40 s a run takes

SUMMARY = re.compile(r"^SUMMARY bench (\S+) checks (\d+) failures (\d+)\s*$")


class LogicError(Exception):
    """A bench could not be built or run, or gave no verdict."""


# ---------------------------------------------------------------- verdict
def summary(text, bench):
    """Checks and failures from the one SUMMARY line of a bench's output."""
    found = [SUMMARY.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogicError(f"{bench}: {len(found)} summary lines, one expected")
    name, checks, failures = found[0].group(1), int(found[0].group(2)), int(found[0].group(3))
    if name != bench:
        raise LogicError(f"{bench}: summary of {name}")
    if checks == 0:
        raise LogicError(f"{bench}: no checks were made")
    if failures > checks:
        raise LogicError(f"{bench}: more failures than checks")
    return checks, failures


# ---------------------------------------------------------------- runs
def run(command, cwd, what):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise LogicError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what}: no end within {RUN_LIMIT_S} s") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise LogicError(f"{what}: exit status {done.returncode}\n{tail}")
    return done.stdout


def simulate(work, name, top, sources, plusargs=()):
    """Compiles one bench and runs it, returning (checks, failures)."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{name}: missing source {source}")
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], work, f"{name} compile")
    output = run(["vvp", "-n", str(image), *plusargs], work, f"{name} run")
    (work / f"{name}.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    return summary(output, top)


def synthesise(work):
    """The stock flow's synthesis step alone, a few seconds."""
    flow_dir = work / "flow"
    run(["bash", str(FLOW), str(flow_dir), "synth"], ROOT, "synthesis")
    netlist = flow_dir / NETLIST
    if not netlist.is_file():
        raise LogicError(f"synthesis wrote no {netlist}")
    return netlist


def loop_parameters(work, given):
    """Settings file of the loop model: the one given, or the core's own."""
    if given:
        if not Path(given).is_file():
            raise LogicError(f"no settings file {given}")
        return Path(given).resolve()
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise LogicError("no $SIGNOFF_NETLIST to characterise the core from, and no --params")
    try:
        parameters, _ = characterise(work)
    except (model.ModelError, KeyError, ValueError) as error:
        raise LogicError(f"core characterisation: {error}") from None
    # The bench drives a DC level, as at the shortest hold, which is meant
    # for a DC-coupled input
    parameters["cc"] = 0.0
    path = work / "loop.params"
    model.write_parameters(path, parameters)
    return path


def benches(work, params):
    cells = [CELL_DIR / "sg13g2_udp.v", CELL_DIR / "sg13g2_stdcell.v"]
    results = {
        "bench_rtl": simulate(work, "bench_rtl", "lulvox_seq_tb", [RTL, MODEL, BENCH],
                              [f"+params={params}", f"+vin={input_level(params):.9g}"]),
        "reset_rtl": simulate(work, "reset_rtl", "lulvox_seq_reset_tb", [RTL, RESET_TEST]),
    }
    netlist = synthesise(work)
    results["reset_netlist"] = simulate(work, "reset_netlist", "lulvox_seq_reset_tb",
                                        [*cells, netlist, RESET_TEST])
    return results


def input_level(params):
    """Source level of +0.5 FS above the settings' VMID, DC-coupled."""
    try:
        values = model.read_parameters(params)
    except model.ModelError as error:
        raise LogicError(f"loop settings: {error}") from None
    return values["vmid"] + 0.5 * FULL_SCALE * values["vdd"]


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lulvox.logic")
    parser.add_argument("--params", help=f"loop model settings, for runs outside signoff (such as {PARAMS.relative_to(ROOT)})")
    parser.add_argument("--check", action="store_true", help="exit with status 1 when a bench fails")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        results = benches(work, loop_parameters(work, args.params))
    except LogicError as error:
        print("error: " + str(error).replace(" = ", ": "))
        return 1
    for name, (checks, failures) in results.items():
        print(f"{name}: {checks} checks, {failures} failures")
    total = sum(failures for _, failures in results.values())
    print(f"failures = {total}")
    return 1 if args.check and total else 0


if __name__ == "__main__":
    sys.exit(main())
