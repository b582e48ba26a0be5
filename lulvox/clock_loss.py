# ----------------------------------------------------------------------------
# clock_loss.py    Figures of the clock-loss bench
# ----------------------------------------------------------------------------
"""The clock_loss deck stops the clock of the whole circuit high and low,
with Q at each level, restarts it, and writes its waveforms with wrdata
into the run folder. This module turns them into figures. Run as
``python3 -m lulvox.clock_loss clock_loss``."""

import sys

import numpy as np

from lulvox.blocks import crossings
from lulvox.measure import LOAD_OHM, PERIOD_S, MeasureError, column, command_line, window_mean
from lulvox.output_stage import MIN_SUPPLY_V, RESET_GATES, off_margin

# ---------------------------------------------------------------- bench settings
STOP_MIN_S     = 1e-6             # a longer gap between clock edges is a stop
LOAD_AT_S      = 10e-6            # receiver current read up to this long after the last edge
LOAD_SPAN_S    = 1e-6             # and averaged over this span, which holds 10 MHz rings
UNDECIDED      = 0.1              # of VDDD either side of mid-rail, where Q has no level
CASES          = [("low", 1), ("low", 0), ("high", 1), ("high", 0)]
TIMERS         = ("v(xdut.xclkdet.low)", "v(xdut.xclkdet.high)")


# ---------------------------------------------------------------- waveform helpers
def level_at(time, values, instant):
    return float(np.interp(instant, time, values))


def rising_after(time, values, level, start):
    """First rising crossing of level after start, or None."""
    at, sense = crossings(time, values, level)
    found = at[(sense > 0) & (at > start)]
    return float(found[0]) if len(found) else None


def falling_after(time, values, level, start):
    at, sense = crossings(time, values, level)
    found = at[(sense < 0) & (at > start)]
    return float(found[0]) if len(found) else None


def rising_edges_between(edges, senses, start, stop):
    """Rising clock edges in (start, stop]."""
    return int(np.sum((senses > 0) & (edges > start) & (edges <= stop)))


def off_from(time, margins, start, stop):
    """Instant from which every switch stays off until stop, and never before start."""
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    last = int(np.searchsorted(time, stop))
    settled = start
    for name, margin in margins.items():
        if level_at(time, margin, stop) < 0:
            raise MeasureError(f"the {name} switch is still on when the clock restarts at {stop * 1e6:.4g} us")
        span = margin[first:last]
        on = np.nonzero(span < 0)[0]
        if len(on) == 0:
            continue
        index = first + on[-1]
        before, after = margin[index], margin[index + 1]
        crossing = time[index] + -before * (time[index + 1] - time[index]) / (after - before)
        settled = max(settled, float(crossing))
    return settled


# ---------------------------------------------------------------- stops
def find_stops(edges):
    """Index of the last edge of every stop."""
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    stops = np.nonzero(np.diff(edges) > STOP_MIN_S)[0]
    if len(stops) == 0:
        raise MeasureError(f"the clock never stops for more than {STOP_MIN_S * 1e6:g} us")
    return stops


def running_mask(time, edges, stops):
    """Samples between two edges of a running clock. The first interval of
    the record and of every restart are left out, because each timer is
    emptied only there."""
    interval = np.searchsorted(edges, time, side="right") - 1
    gaps = np.diff(edges)
    fresh = np.zeros(len(edges), dtype=bool)
    fresh[0] = True
    fresh[stops + 1] = True
    valid = (interval >= 0) & (interval < len(gaps))
    safe = np.clip(interval, 0, len(gaps) - 1)
    return valid & (gaps[safe] < PERIOD_S) & ~fresh[safe]


def stop_figures(table, time, vddd, edges, senses, last, restart, margins, load):
    """Figures of the stop whose last edge is edges[last] and whose restart is edges[restart]."""
    stopped_at, restart_at = float(edges[last]), float(edges[restart])
    where = f"at {stopped_at * 1e6:.4g} us"
    level = "high" if senses[last] > 0 else "low"

    q = level_at(time, column(table, "v(bs)") - vddd / 2, (stopped_at + restart_at) / 2)
    high = level_at(time, vddd, stopped_at)
    if abs(q) < UNDECIDED * high:
        raise MeasureError(f"Q is between the rails in the stop {where}")
    q_level = int(q > 0)

    if restart_at < stopped_at + LOAD_AT_S:
        raise MeasureError(f"the clock restarts {(restart_at - stopped_at) * 1e6:.3g} us after the stop {where}, "
                           f"before the receiver current is read")
    if not any(level_at(time, margin, stopped_at) < 0 for margin in margins.values()):
        raise MeasureError(f"no bridge switch is on when the clock stops {where}")

    off_at = off_from(time, margins, stopped_at, restart_at)
    good_fall = falling_after(time, column(table, "v(xdut.clkgood)") - vddd / 2, 0.0, stopped_at)
    if good_fall is None or good_fall > restart_at:
        raise MeasureError(f"CLKGOOD never falls in the stop {where}")
    current = window_mean(time, load, stopped_at + LOAD_AT_S - LOAD_SPAN_S, stopped_at + LOAD_AT_S)

    run = column(table, "v(xdut.run)") - vddd / 2
    if level_at(time, run, restart_at) >= 0:
        raise MeasureError(f"RUN is still high when the clock restarts after the stop {where}")
    run_at = rising_after(time, run, 0.0, restart_at)
    if run_at is None:
        raise MeasureError(f"RUN never rises after the restart at {restart_at * 1e6:.4g} us")

    return {
        "case": (level, q_level),
        "off_us": max(off_at - stopped_at, 0.0) * 1e6,
        "detector_us": (good_fall - stopped_at) * 1e6,
        "load_ua": abs(current) * 1e6,
        "restart_clocks": rising_edges_between(edges, senses, restart_at, run_at),
    }


def farthest(values, reference):
    """The value farthest from reference, the first one on a tie."""
    return max(values, key=lambda value: abs(value - reference))


# ---------------------------------------------------------------- figures
def clock_loss(table):
    """Turn-off time, receiver current and restart hold of every stop, each
    row's figure being the worst stop, and the highest timer level while the
    clock runs, at which CLKGOOD must never fall."""
    time = column(table, "time")
    vddd = column(table, "v(vddd)")
    vddo = column(table, "v(vddo)")
    if np.median(vddd) < MIN_SUPPLY_V or np.median(vddo) < MIN_SUPPLY_V:
        raise MeasureError("no VDDD or VDDO supply")

    edges, senses = crossings(time, column(table, "v(clk)") - vddd / 2, 0.0)
    stops = find_stops(edges)
    margins = {gate: off_margin(column(table, name), vddo, kind) for gate, (name, kind) in RESET_GATES.items()}
    load = (column(table, "v(outp)") - column(table, "v(coil)")) / LOAD_OHM

    # Hold after EN, the reference of every restart
    en_at = rising_after(time, column(table, "v(en)") - vddd / 2, 0.0, float(time[0]))
    if en_at is None:
        raise MeasureError("EN never rises")
    run_at = rising_after(time, column(table, "v(xdut.run)") - vddd / 2, 0.0, en_at)
    if run_at is None or run_at > edges[stops[0]]:
        raise MeasureError("RUN does not rise after EN before the first stop")
    en_clocks = rising_edges_between(edges, senses, en_at, run_at)

    # Every stop
    results = [stop_figures(table, time, vddd, edges, senses, last, last + 1, margins, load) for last in stops]
    found = {result["case"] for result in results}
    missing = [case for case in CASES if case not in found]
    if missing:
        level, q = missing[0]
        raise MeasureError(f"no stop with the clock {level} and Q {'high' if q else 'low'}")

    # Detector while the clock runs
    running = running_mask(time, edges, stops)
    if not np.any(running):
        raise MeasureError("the clock never runs for two edges in a row")
    good = column(table, "v(xdut.clkgood)") - vddd / 2
    acted = np.nonzero(running & (good < 0))[0]
    if len(acted):
        raise MeasureError(f"CLKGOOD falls at {time[acted[0]] * 1e6:.4g} us while the clock runs")
    timers = np.maximum(*(column(table, name) for name in TIMERS)) / vddd
    peak = float(np.max(timers[running]))

    figures = {
        "off_us": max(result["off_us"] for result in results),
        "load_ua": max(result["load_ua"] for result in results),
        "restart_clocks": farthest([result["restart_clocks"] for result in results], en_clocks),
        "en_clocks": en_clocks,
        "detector_us": max(result["detector_us"] for result in results),
        "running_timer_pct": 100 * peak,
        "stops": len(results),
    }
    for level, q in CASES:
        mine = [result for result in results if result["case"] == (level, q)]
        figures[f"off_us_{level}_q{q}"] = max(result["off_us"] for result in mine)
        figures[f"load_ua_{level}_q{q}"] = max(result["load_ua"] for result in mine)
        figures[f"restart_clocks_{level}_q{q}"] = farthest([result["restart_clocks"] for result in mine], en_clocks)
    return figures


# ---------------------------------------------------------------- command line
def main(argv=None):
    return command_line("python3 -m lulvox.clock_loss", {"clock_loss": clock_loss}, argv)


if __name__ == "__main__":
    sys.exit(main())
