# ----------------------------------------------------------------------------
# blocks.py    Figures of the block benches from ngspice data
# ----------------------------------------------------------------------------
"""The integrator gain, stability and start-up decks write their sweeps and
waveforms with wrdata into the run folder, and this module turns them into
figures. Run as ``python3 -m lulvox.blocks BENCH``."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lulvox.measure import MeasureError, column, read_table, report

# ---------------------------------------------------------------- bench settings
RAMP_END_S  = 10e-6   # end of the supply ramp in startup.sp
SETTLE_BAND = 0.01    # of VDD

# Injection files and vectors of each loop in stability.sp
LOOPS = {
    "integrator": ("stability_int", "v(x_copy)", "v(gate_int)", "vzint#branch"),
    "replica":    ("stability_rep", "v(net_rep)", "v(gate_rep)", "vzrep#branch"),
}


# The integrator's X as the schematic names it, and as the extracted core does
X_PROBES = ("v(xdut.xint.x)", "v(xdut.xint_x)")


# ---------------------------------------------------------------- reading
def first_present(table, names):
    found = [name for name in names if name in table]
    if len(found) != 1:
        raise MeasureError(f"expected exactly one of {', '.join(names)} in the data")
    return found[0]


def complex_column(table, name):
    values = column(table, name)
    if not np.iscomplexobj(values):
        raise MeasureError(f"vector {name} has no imaginary column")
    return values


def constant_column(table, name):
    values = column(table, name)
    if np.any(values != values[0]):
        raise MeasureError(f"{name} is not constant over the record")
    return float(values[0])


# ---------------------------------------------------------------- crossings
def crossings(scale, values, level):
    """Scale points where values pass level, interpolated linearly as ngspice's
    meas does, and the direction of each (+1 rising, -1 falling)."""
    before, after = values[:-1], values[1:]
    rising = (before < level) & (after >= level)
    falling = (before > level) & (after <= level)
    index = np.nonzero(rising | falling)[0]
    at = scale[index] + (level - before[index]) * (scale[index + 1] - scale[index]) / (after[index] - before[index])
    return at, np.where(rising[index], 1, -1)


# ---------------------------------------------------------------- integrator gain
def integrator_gain(table):
    """Slope of OUT against X at the first point of the sweep where they are
    equal, which is the trip point of the running loop."""
    sweep = column(table, "v-sweep")
    out = column(table, "v(int)")
    x = column(table, first_present(table, X_PROBES))

    trips, _ = crossings(sweep, out - x, 0.0)
    if len(trips) == 0:
        raise MeasureError("OUT never equals X over the sweep")

    # Both derivatives are taken against the sweep, as ngspice's deriv does
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.gradient(out, sweep, edge_order=2) / np.gradient(x, sweep, edge_order=2)
    gain = float(np.interp(trips[0], sweep, slope))
    if not gain < 0:
        raise MeasureError("no inverting gain where OUT equals X")
    return {
        "x_trip": float(np.interp(trips[0], sweep, x)),
        "gain": gain,
        "gain_db": 20 * math.log10(-gain),
    }


# ---------------------------------------------------------------- stability
def loop_gain(voltage, current, node, gate, branch):
    """Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and the
    current injection, positive at low frequency for negative feedback."""
    frequency = column(voltage, "frequency")
    if not np.array_equal(frequency, column(current, "frequency")):
        raise MeasureError("the voltage and current injections have different frequencies")
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -complex_column(voltage, node) / complex_column(voltage, gate)
        iv = complex_column(current, branch)
        ti = iv / (1 - iv)
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite at every frequency")
    return frequency, gain


def phase_margin(frequency, gain):
    """Unity frequency and phase margin at the last falling unity crossing."""
    at, direction = crossings(frequency, np.abs(gain), 1.0)
    falls = at[direction < 0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through unity")
    unity = float(falls[-1])
    phase = 180 + np.degrees(np.unwrap(np.angle(gain)))
    return unity, float(np.interp(unity, frequency, phase))


def stability(folder):
    figures = {}
    for loop, (stem, node, gate, branch) in LOOPS.items():
        voltage = read_table(Path(folder) / f"{stem}_v.data", "frequency")
        current = read_table(Path(folder) / f"{stem}_i.data", "frequency")
        try:
            unity, margin = phase_margin(*loop_gain(voltage, current, node, gate, branch))
        except MeasureError as error:
            raise MeasureError(f"{loop} loop: {error}") from None
        figures[f"{loop}_unity_hz"] = unity
        figures[f"{loop}_pm_deg"] = margin
    return figures


# ---------------------------------------------------------------- start-up
STARTUP_NODES = {"vmid": "v(vmid)", "bal": "v(xdut.bal)"}


def settling(time, values, final, band, name):
    """Last time values are outside the band around final."""
    if not abs(values[-1] - final) <= band:
        raise MeasureError(f"{name} is outside the 1% band at the end of the run")
    edges, _ = crossings(time, np.abs(values - final), band)
    if len(edges) == 0:
        raise MeasureError(f"{name} never crosses into the 1% band")
    return float(edges[-1])


def startup(table):
    """Settling of VMID, the input bias, and of BAL, the balance loop's
    output, into a band around their operating points, counted from the end
    of the supply ramp and never below zero. The later of the two is the
    figure."""
    time = column(table, "time")
    vdd_final = constant_column(table, "vdd_final")
    band = SETTLE_BAND * vdd_final
    figures = {}
    for name, vector in STARTUP_NODES.items():
        final = constant_column(table, f"{name}_final")
        last = settling(time, column(table, vector), final, band, name.upper())
        figures[f"{name}_final"] = final
        figures[f"{name}_settle_us"] = max(0.0, (last - RAMP_END_S) * 1e6)
    figures["settle_us"] = max(figures[f"{name}_settle_us"] for name in STARTUP_NODES)
    return figures


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lulvox.blocks")
    parser.add_argument("bench", choices=["integrator_gain", "stability", "startup"])
    parser.add_argument("--folder", help="run folder holding the data (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    compute = {
        "integrator_gain": lambda: integrator_gain(read_table(folder / "integrator_gain.data", "v-sweep")),
        "stability": lambda: stability(folder),
        "startup": lambda: startup(read_table(folder / "startup.data")),
    }[args.bench]
    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
