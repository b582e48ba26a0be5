# ----------------------------------------------------------------------------
# vdd_good.py    Figures of the VDD-good bench
# ----------------------------------------------------------------------------
"""The vdd_good deck ramps VDD up to VDDD and back with the clock running
and EN high, and writes the waveforms of the sequencer's clear path with
wrdata into the run folder. This module turns them into figures. Run as
``python3 -m lulvox.vdd_good vdd_good``."""

import sys

import numpy as np

from lulvox.blocks import crossings
from lulvox.measure import PERIOD_S, MeasureError, column, command_line

# ---------------------------------------------------------------- bench settings
MIN_SUPPLY_V   = 0.5
SETTLE_CLOCKS  = 2        # the detector's latch is undefined until its first decision
RAMP_START_V   = 1e-3     # VDD this far from its first value has started to ramp
PLATEAU_V      = 0.5e-3   # VDD this close to its peak is on the plateau
WINDOW_CLOCKS  = 10       # fewest whole clocks in a current window


# ---------------------------------------------------------------- waveform helpers
def level_at(time, values, instant):
    return float(np.interp(instant, time, values))


def rising_after(time, values, start):
    """First rising crossing of zero after start, or None."""
    at, sense = crossings(time, values, 0.0)
    found = at[(sense > 0) & (at > start)]
    return float(found[0]) if len(found) else None


def clock_mean(time, values, edges, start, stop, where):
    """Mean over the whole clocks between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < WINDOW_CLOCKS + 1:
        raise MeasureError(f"fewer than {WINDOW_CLOCKS} whole clocks {where}")
    first, last = inside[0], inside[-1]
    keep = (time > first) & (time < last)
    t = np.concatenate(([first], time[keep], [last]))
    y = np.concatenate(([level_at(time, values, first)], values[keep], [level_at(time, values, last)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (last - first))


# ---------------------------------------------------------------- GOOD edges
def good_edges(time, good, start):
    """The one rise and the one fall of GOOD after start."""
    at, sense = crossings(time, good, 0.0)
    keep = at > start
    at, sense = at[keep], sense[keep]
    if len(at) == 0:
        raise MeasureError("GOOD never rises")
    if sense[0] < 0:
        raise MeasureError(f"GOOD is already high at the start, and falls at {at[0] * 1e6:.4g} us")
    if len(at) == 1:
        raise MeasureError("GOOD never falls")
    if len(at) > 2:
        raise MeasureError(f"GOOD changes {len(at)} times, where it should rise once and fall once")
    return float(at[0]), float(at[1])


# ---------------------------------------------------------------- figures
def vdd_good(table):
    """Ratios of VDD to VDDD at which GOOD rises and falls, RUN's clocks high
    under them, the hold from GOOD to RUN, and the detector's currents."""
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    vddd = column(table, "v(vddd)")
    if np.median(vddd) < MIN_SUPPLY_V:
        raise MeasureError("no VDDD supply")
    half = vddd / 2
    ratio = vdd / vddd
    good = column(table, "v(vddgood)") - half
    run = column(table, "v(run)") - half
    en = column(table, "v(en)") - half

    edges, senses = crossings(time, column(table, "v(clk)") - half, 0.0)
    edges = edges[senses > 0]
    if len(edges) < 2:
        raise MeasureError("fewer than two rising clock edges")

    # Thresholds, each on its own ramp
    start = edges[0] + SETTLE_CLOCKS * PERIOD_S
    rise_at, fall_at = good_edges(time, good, start)
    moved = np.nonzero(np.abs(vdd - vdd[0]) > RAMP_START_V)[0]
    if len(moved) == 0:
        raise MeasureError("VDD never ramps")
    ramp_at = float(time[moved[0]])
    peak_at = float(time[np.argmax(vdd)])
    if rise_at < ramp_at:
        raise MeasureError(f"GOOD rises at {rise_at * 1e6:.4g} us, before VDD ramps")
    if not rise_at < peak_at < fall_at:
        raise MeasureError("GOOD does not rise while VDD ramps up and fall while it ramps down")
    rise_ratio = level_at(time, ratio, rise_at)
    fall_ratio = level_at(time, ratio, fall_at)

    # RUN against the thresholds
    at_edge = np.interp(edges, time, ratio)
    high = np.interp(edges, time, run) > 0
    under = ((edges < rise_at) & (at_edge < rise_ratio)) | ((edges > fall_at) & (at_edge < fall_ratio))
    run_under = int(np.sum(under & high))

    # Hold from GOOD to RUN
    if level_at(time, en, rise_at) < 0:
        raise MeasureError("EN is low when GOOD rises")
    if level_at(time, run, rise_at) > 0:
        raise MeasureError(f"RUN is already high when GOOD rises, after {run_under} clocks high under the threshold")
    run_at = rising_after(time, run, rise_at)
    if run_at is None or run_at > fall_at:
        raise MeasureError("RUN never rises while GOOD is high")
    hold_clocks = int(np.sum((edges > rise_at) & (edges <= run_at)))

    # Detector currents with GOOD low, before the ramp, and high, on the
    # settled half of the plateau
    plateau = time[vdd >= vdd.max() - PLATEAU_V]
    settled = (plateau[0] + plateau[-1]) / 2
    detector = -column(table, "i(vdddet)")
    low = clock_mean(time, detector, edges, start, ramp_at, "before VDD ramps")
    high_current = clock_mean(time, detector, edges, settled, plateau[-1], "on the plateau")
    if low <= 0 or high_current <= 0:
        raise MeasureError("the detector draws no current from VDDD")
    core = clock_mean(time, column(table, "i(vdd)"), edges, settled, plateau[-1], "on the plateau")

    return {
        "rise_ratio": rise_ratio,
        "fall_ratio": fall_ratio,
        "hysteresis": rise_ratio - fall_ratio,
        "run_under_clocks": run_under,
        "hold_clocks": hold_clocks,
        "vddd_ua": max(low, high_current) * 1e6,
        "vdd_na": abs(core) * 1e9,
        "vddd_low_ua": low * 1e6,
        "vddd_high_ua": high_current * 1e6,
        "rise_us": rise_at * 1e6,
        "fall_us": fall_at * 1e6,
    }


# ---------------------------------------------------------------- command line
def main(argv=None):
    return command_line("python3 -m lulvox.vdd_good", {"vdd_good": vdd_good}, argv)


if __name__ == "__main__":
    sys.exit(main())
