# ----------------------------------------------------------------------------
# output_stage.py    Figures of the latch and bridge benches
# ----------------------------------------------------------------------------
"""The nog_gap and output_stage decks drive the non-overlap latch and the
bridge from the kit flip-flop, the reset deck runs the whole circuit into a
reset, and each writes its waveforms with wrdata into the run folder. This
module turns them into figures. Run as
``python3 -m lulvox.output_stage BENCH``."""

import sys

import numpy as np

from lulvox.blocks import crossings
from lulvox.measure import LOAD_OHM, PERIOD_S, MeasureError, column, command_line, stage_figures, window_mean

# ---------------------------------------------------------------- bench settings
# A switch counts as on once its gate is 0.3 V past its off rail. That is
# below the kit threshold of the 88 um N and 288 um P switches at every
# corner (0.32 V and 0.31 V at fast, 0.42 V and 0.43 V at typical), so any
# conduction is caught as overlap.
GATE_MARGIN_V     = 0.3
EDGES_FROM_S      = 2.05e-6          # middle of a bit, where edge counting starts
EDGE_COUNT        = 12               # of each kind, on each leg
PAIR_LIMIT_S      = 5e-9             # a farther pair belongs to another bit
GAP_SUPPLY_S      = (2e-6, 5.6e-6)
LEGS              = {"a": ("v(gpa)", "v(gna)"), "b": ("v(gpb)", "v(gnb)")}

STAGE_WINDOW_S    = (20e-6, 40e-6)   # clocks 200 to 400, once the coil has settled
DENSITY           = 0.75             # the 0111 pattern at +0.5 FS
DENSITY_TOLERANCE = 0.01
MIN_SUPPLY_V      = 0.5

RESET_GATES       = {"GPA": ("v(xdut.gpa)", "p"), "GNA": ("v(xdut.gna)", "n"),
                     "GPB": ("v(xdut.gpb)", "p"), "GNB": ("v(xdut.gnb)", "n")}
LOAD_TAIL_S       = 1e-6             # load current averaged over the end of the record


# ---------------------------------------------------------------- non-overlap
def edges(time, gate, level, direction):
    """The first EDGE_COUNT crossings of level in one direction after EDGES_FROM_S."""
    at, sense = crossings(time, gate, level)
    found = at[(sense == direction) & (at > EDGES_FROM_S)][:EDGE_COUNT]
    if len(found) < EDGE_COUNT:
        kind = "rising" if direction > 0 else "falling"
        raise MeasureError(f"{len(found)} {kind} crossings of {level:g} V, not {EDGE_COUNT}")
    return found


def leg_gaps(time, p_gate, n_gate, p_level, n_level):
    """Gaps from each switch passing its level toward off to the other
    passing its level toward on, positive when they do not overlap."""
    p_off = edges(time, p_gate, p_level, +1)
    n_on = edges(time, n_gate, n_level, +1)
    n_off = edges(time, n_gate, n_level, -1)
    p_on = edges(time, p_gate, p_level, -1)
    gaps = np.concatenate((n_on - p_off, p_on - n_off))
    if np.any(np.abs(gaps) > PAIR_LIMIT_S):
        raise MeasureError("gate edges out of order, a pair is more than 5 ns apart")
    return gaps


def nog_gap(table):
    time = column(table, "time")
    supply = window_mean(time, column(table, "v(vddo)"), *GAP_SUPPLY_S)
    if supply < MIN_SUPPLY_V:
        raise MeasureError("no VDDO supply")

    figures, longest = {}, []
    for leg, (p_name, n_name) in LEGS.items():
        try:
            gaps = leg_gaps(time, column(table, p_name), column(table, n_name),
                            supply - GATE_MARGIN_V, GATE_MARGIN_V)
        except MeasureError as error:
            raise MeasureError(f"leg {leg.upper()}: {error}") from None
        figures[f"gap_{leg}_ps"] = float(gaps.min()) * 1e12
        longest.append(gaps.max())
    figures["dead_ns"] = float(max(longest)) * 1e9
    return figures


# ---------------------------------------------------------------- efficiency
def output_stage(table):
    time = column(table, "time")
    vddo = column(table, "v(vddo)")
    supply = window_mean(time, vddo, *STAGE_WINDOW_S)
    if supply < MIN_SUPPLY_V:
        raise MeasureError("no VDDO supply in the window")

    density = window_mean(time, column(table, "v(q)"), *STAGE_WINDOW_S) / supply
    if not abs(density - DENSITY) <= DENSITY_TOLERANCE:
        raise MeasureError(f"bitstream density {density:.4f}, not {DENSITY} within {DENSITY_TOLERANCE}")

    load = window_mean(time, column(table, "i(vsense)"), *STAGE_WINDOW_S)
    return stage_figures(time, vddo, column(table, "i(vddo)"), load, *STAGE_WINDOW_S)


# ---------------------------------------------------------------- reset
def off_margin(gate, vddo, kind):
    """How far a gate is inside the band near its off rail, positive when off."""
    if kind == "p":
        return gate - (vddo - GATE_MARGIN_V)
    return GATE_MARGIN_V - gate


def settled_off_at(time, margin, name):
    """Instant from which the switch stays off to the end of the record."""
    on = np.nonzero(margin < 0)[0]
    if len(on) == 0:
        return -np.inf
    last = on[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the {name} switch is still on at the end of the record")
    before, after = margin[last], margin[last + 1]
    return float(time[last] + -before * (time[last + 1] - time[last]) / (after - before))


def reset_release(table):
    """Clocks from RESET_B falling until the last bridge switch is off, and
    the receiver current over the end of the record, which must be held in
    reset throughout."""
    time = column(table, "time")
    vddd = column(table, "v(vddd)")
    vddo = column(table, "v(vddo)")
    if np.median(vddd) < MIN_SUPPLY_V or np.median(vddo) < MIN_SUPPLY_V:
        raise MeasureError("no VDDD or VDDO supply")

    rstb = column(table, "v(rstb)") - vddd / 2
    at, sense = crossings(time, rstb, 0.0)
    falls = at[sense < 0]
    if len(falls) == 0:
        raise MeasureError("RESET_B never falls")
    if rstb[-1] >= 0:
        raise MeasureError("RESET_B is released again before the end of the record")
    reset_at = float(falls[-1])

    margins = {gate: off_margin(column(table, name), vddo, kind) for gate, (name, kind) in RESET_GATES.items()}
    running = (time >= reset_at - PERIOD_S) & (time <= reset_at)
    if not any(np.any(margin[running] < 0) for margin in margins.values()):
        raise MeasureError("no bridge switch is on in the clock before RESET_B falls")
    last_off = max(settled_off_at(time, margin, name) for name, margin in margins.items())

    stop = float(time[-1])
    start = stop - LOAD_TAIL_S
    if start < reset_at:
        raise MeasureError(f"RESET_B falls inside the last {LOAD_TAIL_S * 1e6:g} us of the record")
    drop = column(table, "v(outp)") - column(table, "v(coil)")
    load = window_mean(time, drop, start, stop) / LOAD_OHM
    return {
        "off_clocks": max(last_off - reset_at, 0.0) / PERIOD_S,
        "load_ua": abs(load) * 1e6,
    }


# ---------------------------------------------------------------- command line
def main(argv=None):
    figures = {"nog_gap": nog_gap, "output_stage": output_stage, "reset": reset_release}
    return command_line("python3 -m lulvox.output_stage", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
