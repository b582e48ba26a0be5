# ----------------------------------------------------------------------------
# receiver.py    SNDR of the receiver current against the bitstream
# ----------------------------------------------------------------------------
"""Command bench receiver. Characterises the core at the corner that signoff
gives, runs the loop model for a -6 dBFS tone, drives the output stage from
its bitstream at the committed trim code (or at SIGNOFF_CODE, which
``--at code=N`` sets) and compares the SNDR of the clock-mean receiver
current with that of the bitstream. Run as ``python3 -m lulvox.receiver``
from the project's root."""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from lulvox import model
from lulvox.characterise import shared_characterise
from lulvox.measure import PERIOD_S, MeasureError, column, logic_levels, read_table, report
from lulvox.trim_search import SearchError, committed_code

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- record
DECK          = ROOT / "benches/receiver.sp"
SPICEINIT     = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
SETTLE_CLOCKS = 64
CLOCKS        = 16384
TONE_BIN      = 3
LEVEL_DBFS    = -6.0

# ---------------------------------------------------------------- source timing
FIRST_EDGE_S  = 100e-9    # rising clock edge of bit 0
Q_DELAY_S     = 0.15e-9   # about the kit flip-flop's clock to Q
EDGE_S        = 0.2e-9
GATE_SAMPLE_S = 60e-9     # gates are read this long after each clock edge

SPICE_FAILURES = ("timestep too small", "simulation(s) aborted", "error:", "singular matrix")


class ReceiverError(MeasureError):
    """The run cannot give the receiver figures."""


# ---------------------------------------------------------------- bitstream source
def bitstream_sources(bits, vdd, first_edge=FIRST_EDGE_S, period=PERIOD_S):
    """PWL sources vq_src and vqb_src of a bitstream, a point pair at
    every change of Q."""
    bits = np.asarray(bits)
    if len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ReceiverError("the bitstream must hold only 0 and 1")
    sources = []
    for name, levels in (("vq_src", bits), ("vqb_src", 1 - bits)):
        points = [(0.0, levels[0])]
        for index in np.flatnonzero(np.diff(levels)) + 1:
            start = first_edge + index * period + Q_DELAY_S
            points += [(start, levels[index - 1]), (start + EDGE_S, levels[index])]
        # Times carry 12 digits, because at 1.6 ms seven would round the
        # 0.2 ns edges to whole ns and move every pulse.
        words = [f"{instant:.12e} {vdd * level:.4g}" for instant, level in points]
        lines = [f"{name} {name.removeprefix('v')} 0 pwl("]
        lines += ["+ " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
        lines.append("+ )")
        sources.append("\n".join(lines))
    return "\n".join(sources) + "\n"


# ---------------------------------------------------------------- figures
def clock_means(time, charge, count, first_edge=FIRST_EDGE_S, period=PERIOD_S):
    """Mean current over each clock from first_edge, from the running
    charge read at the clock edges."""
    edges = first_edge + period * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1] + 1e-15:
        raise ReceiverError("the record does not cover every clock")
    return np.diff(np.interp(edges, time, charge)) / period


def harmonic_dbc(samples, tone_bin, order):
    """Power of harmonic order of a coherent tone against the tone, Hann
    window, each with its lobe."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if order < 2 or order * tone_bin + model.TONE_LOBE >= count // 2:
        raise ReceiverError(f"harmonic {order} of bin {tone_bin} is not inside a record of {count}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2

    def lobe(centre):
        return float(power[centre - model.TONE_LOBE:centre + model.TONE_LOBE + 1].sum())

    tone, harmonic = lobe(tone_bin), lobe(order * tone_bin)
    if not tone > 0 or not harmonic > 0:
        raise ReceiverError("no tone or no harmonic in the record")
    return 10 * math.log10(harmonic / tone)


def gate_bits(time, gate, high, count, first_edge=FIRST_EDGE_S, period=PERIOD_S):
    """A gate read GATE_SAMPLE_S after each clock edge, as 0 or 1."""
    instants = first_edge + period * np.arange(count) + GATE_SAMPLE_S
    return logic_levels(time, gate, high, instants, name="a gate")


def receiver_figures(table, bits, settle=SETTLE_CLOCKS, tone_bin=TONE_BIN):
    """SNDR of the bitstream and of the clock-mean receiver current over the
    clocks after settle. Each clock's N gates must follow its bit."""
    bits = np.asarray(bits)
    time = column(table, "time")
    vddo = float(np.median(column(table, "v(vddo)")))
    gnb = gate_bits(time, column(table, "v(gnb)"), vddo, len(bits))
    gna = gate_bits(time, column(table, "v(gna)"), vddo, len(bits))
    missed = int(np.count_nonzero((gnb != bits) | (gna != 1 - bits)))
    if missed:
        raise ReceiverError(f"the gates do not follow the bitstream at {missed} of {len(bits)} clocks")

    current = clock_means(time, column(table, "recv_charge"), len(bits))[settle:]
    levels = model.bits_to_levels(bits[settle:])
    bitstream = model.sndr_db(levels, tone_bin, model.BAND_HZ, PERIOD_S)
    receiver = model.sndr_db(current, tone_bin, model.BAND_HZ, PERIOD_S)
    return {
        "bitstream_sndr_db": bitstream,
        "receiver_sndr_db": receiver,
        "sndr_diff_db": receiver - bitstream,
        "bitstream_hd3_dbc": harmonic_dbc(levels, tone_bin, 3),
        "receiver_hd3_dbc": harmonic_dbc(current, tone_bin, 3),
        "receiver_peak_ma": float(np.max(np.abs(current))) * 1e3,
    }


# ---------------------------------------------------------------- simulation
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ReceiverError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise ReceiverError(f"{folder}: no run folder")
    spiceinit = Path(os.environ["PDK_ROOT"]) / SPICEINIT
    if not spiceinit.is_file():
        raise ReceiverError(f"{spiceinit}: no such file")
    return folder, spiceinit


def write_deck(folder, code, header, netlist, clocks):
    stop = FIRST_EDGE_S + PERIOD_S * (clocks + 1)
    title, *body = DECK.read_text().split("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f".param code = {code}",
             f".param stop = {stop:.6e}", '.include "receiver_bits.inc"', *body]
    (folder / "receiver.sp").write_text("\n".join(lines))


def simulate(folder, spiceinit):
    """One ngspice run of receiver.sp. Any ngspice failure is fatal."""
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    data = folder / "receiver.data"
    if data.exists():
        data.unlink()
    with open(folder / "receiver.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "receiver.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "receiver.log").read_text(errors="replace").lower()
    if result.returncode != 0:
        raise ReceiverError(f"ngspice exited with {result.returncode}, see {folder / 'receiver.log'}")
    failed = [failure for failure in SPICE_FAILURES if failure in text]
    if failed:
        raise ReceiverError(f"ngspice reports {failed[0]!r}, see {folder / 'receiver.log'}")
    return read_table(data)


def trim_code():
    """The committed code, or the one that the run names in SIGNOFF_CODE."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        try:
            return committed_code()
        except SearchError as error:
            raise ReceiverError(str(error)) from None
    try:
        code = float(text)
    except ValueError:
        raise ReceiverError(f"SIGNOFF_CODE {text!r} is not a number") from None
    if not code.is_integer() or int(code) not in range(16):
        raise ReceiverError(f"SIGNOFF_CODE {text!r} is not a code of 0 to 15")
    return int(code)


def bench(clocks=CLOCKS):
    folder, spiceinit = environment()
    code = trim_code()
    vdd = float(os.environ["SIGNOFF_VDD"])

    started = clock.monotonic()
    parameters, _ = shared_characterise(folder)
    total = SETTLE_CLOCKS + clocks
    frequency = TONE_BIN / (clocks * parameters["period"])
    amplitude, phase = model.sine_drive(parameters, LEVEL_DBFS, frequency)
    bits, _ = model.run_model(folder, parameters, total, parameters["vmid"], amplitude, frequency, phase,
                              name="receiver")
    (folder / "receiver_bits.inc").write_text(bitstream_sources(bits, vdd))
    np.savetxt(folder / "receiver.bits", bits, fmt="%d")
    model_s = clock.monotonic() - started

    write_deck(folder, code, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], total)
    started = clock.monotonic()
    table = simulate(folder, spiceinit)
    stage_s = clock.monotonic() - started

    figures = {"code": code, **receiver_figures(table, bits)}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"code {code}, {clocks} clocks after {SETTLE_CLOCKS}: characterisation and model {model_s:.0f} s, "
          f"output stage {stage_s:.0f} s, {cpu.ru_utime + cpu.ru_stime:.0f} s of child CPU time")
    return figures


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lulvox.receiver")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    args = parser.parse_args(argv)
    return report(lambda: bench(args.clocks))


if __name__ == "__main__":
    sys.exit(main())
